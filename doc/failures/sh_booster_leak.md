# filam_sh: booster drained through its charging PMOS at ff, 70 C

- Symptom: in `droop` at ff_hot the switch's V_GS fell from 1.79 V to 1.42 V over a 30 us
  track at OUT = 1.16 V (`vgs_sag_mv_100us` = 1151); a 600 us calibration track would have
  turned the switch off.
- Cause: MPct (VDD to CT, gate on G) sits at V_GS = 0 with 1.16 V across it while tracking.
  At L = 0.15 um a pfet_01v8 leaks ~4 nA there at ff, 70 C, which the 0.2 pF booster cannot
  hold for long.
- Fix: MPct at L = 1 um (~1 pA at the same bias). `vgs_sag_mv_100us` is now 2.2 to 4.5 at every
  corner.
- Run: `signoff sim signoff/filam.toml droop --corner ff_hot`, before and after.
