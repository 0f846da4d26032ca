# filam_comp: preamplifier offset under mismatch over budget

- Symptom: the preamplifier's input-referred offset (DC sweep of INP until DP = DN, tt,
  mismatch models on, seeds 1 to 12) was 1.76, 0.56, -1.03, -0.28, 2.32, -0.66, 0.39, 0.17,
  -0.07, 2.30, -1.48, 2.46 mV: sigma ~1.35 mV, 3 sigma ~4 mV against the 1.5 mV budget for the
  whole comparator. The whole comparator, latch included, on `benches/comp_mc.sp`: 1.45 mV
  sigma over 10 samples at tt.
- Cause: first read as the nfet loads, because a pair made 16 times larger with `m = 16`
  moved the figures by less than 0.2 mV. But `m =` on a kit device shares one mismatch draw
  (the kit's `mult` stays 1 in the sigma), so that test left the pair's mismatch unchanged.
  The kit's mismatch model (threshold only, `delvto`) gives pfet_01v8_lvt 10.9 mV um, so the
  50 um x 3 um pair alone has 1.26 mV sigma; two such devices as diodes at 0.5 uA gave
  1.35 mV sigma over 30 samples. The weak-inversion loads add about 0.24 mV and the
  StrongARM's 2 um x 0.5 um inputs (7.7 mV) about 0.36 mV after the gain of 21 (estimates
  from the kit's coefficients). Reaching 0.3 mV with the pair alone takes ~2600 um2 a side,
  several pF on the transimpedance output.
- Fix: offset storage on the preamplifier's outputs. MIM coupling capacitors (0.51 pF) between
  the preamplifier and the StrongARM; during auto-zero the pair's INP-side gate goes to INN
  and the StrongARM's inputs are held at INN. Auto-zero runs for ~40 us after PRE_EN rises
  (an internal timer) and after each decision until just after STROBE falls (from S or R),
  so every decision of the search follows one. StrongARM inputs enlarged to 8 um x 1 um and
  its cross-coupled devices to 2 um x 0.5 um (nfet) and 2 um x 1 um (lvt pfet), since their
  offset now sets most of what remains. Bias units repeated as instances instead of `m =`.
- Run: `signoff sim build/comp/try.toml comp_mc --corner tt --samples 30 -j 2 --out
  build/comp/run_mc1` (2026-12-23, schematic): `vos_mv` sigma 0.130 mV, mean -0.018 mV
  over 30 samples (row `comp_offset_sigma`, max 0.4 mV); the first cut on the same bench
  (`--samples 10 --out build/comp/run_mc_base`): 1.45 mV sigma. In the channel, `offset`
  at tt over 10 samples (`--out build/comp/run_offset`): `r3_na` at most 9.36 nA (the first
  cut's 10-sample row saw 39.9 nA), `r1_na` at most 0.156 nA.
- Re-run through the project's configuration: `signoff sim signoff/filam.toml comp_mc --corner
  tt -j 2 --out build/signoff/rec_comp_mc` (2026-12-23 01:57 UTC, schematic): 0.131 mV sigma,
  mean -0.017 mV over 30 samples; the offset over 30 samples in the channel is in
  `doc/runs/offset_mc.md`.
