# filam_tia_core: with the gain trim's output tap the output device ran out of V_SD

- Symptom: on the trial netlist of the output tap, `tia_op` at ss_cold read 29.4 mV of headroom
  for the output device MPO at 11 uA on R3 (V_SD 0.209 V, V_DSsat 0.180 V), against the row's
  50 mV; every other device kept 93 mV or more.
- Cause: the S/H and the comparator read the tap; OUT itself carries the untrimmed
  4 x IPH x (R_k || R1), and the unit is sized so that the top code reaches 600 kOhm at -19 % of
  resistance. At ss_cold (+11.7 %) OUT reaches 1.41 V at the top of R3, with 50 uA through MPO
  from a 1.62 V supply; eight fingers of 5/1 needed more V_SG than X could give.
- Fix: MPO of 24 fingers (30 x MM): 96.7 mV at ss_cold, and the smallest headroom of the stage
  back where it was (MCA at 11 uA, X lifted by MPO's lower V_SG). 16 fingers gave 76.5 mV. The
  standby current stays the sink's 6 uA.
- Run: `signoff sim benches/crossings.toml tia_op --schematic --corner ss_cold --at gt=0` on the
  trial copies, then every corner and crossing (`doc/runs/gtrim_study.md`), 2026-12-23.
