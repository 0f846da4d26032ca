# filam_comp: preamplifier offset under mismatch over budget (open)

- Symptom: the preamplifier's input-referred offset (DC sweep of INP until DP = DN, tt,
  mismatch models on, seeds 1 to 12) was 1.76, 0.56, -1.03, -0.28, 2.32, -0.66, 0.39, 0.17,
  -0.07, 2.30, -1.48, 2.46 mV: sigma ~1.35 mV, 3 sigma ~4 mV against the 1.5 mV budget for the
  whole comparator.
- Cause: the nfet loads and sinks, not the pair: with the pair 16 times larger (m = 16) the
  figures moved by less than 0.2 mV. The diode and cross-coupled loads run in weak inversion,
  so their gm/I equals the pair's and their V_T mismatch refers to the input almost 1:1.
- Fix: not yet made. Candidates: loads with lower gm/I (a folded first stage whose NMOS sinks
  and PMOS loads run at V_OV ~ 0.3 V), much larger load devices (slower settling), or offset
  storage on the preamplifier's outputs.
- Run: a scratch DC deck around spice/filam_comp.spice with MC_MM_SWITCH = 1; the `comp`
  bench has no mismatch row.
