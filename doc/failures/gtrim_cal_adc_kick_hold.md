# filam_ctrl: with the S/H tracking during calibration, the shared ADC's charge still moved a decision

- Symptom: `signoff sim signoff/filam.toml model_agree --corner tt,ss_cold -j 2` (extracted
  cores, 2026-12-23 19:41 UTC) missed `model_trim_r1_r3` at ss_cold: the transistors calibrated
  to code 34 at 10 nA on R1 and to 32 at 10 uA on R3, the model to 32 at both. The two channel
  runs tracked each other to the microvolt through the search until the ADC's connection at
  439 us: 1 us later OUT was 0.32 mV low in the 10 nA run (the ADC precharged to 1.16 V, far
  from HOLD) and not in the 10 uA run (precharged to 0.5 V), and a later bit was decided the
  other way.
- Cause: design review G3 put the tap at OUT while CAL = 1 so that OUT's driver takes the ADC's
  charge, but the S/H still tracked then, so HOLD and the ADC stayed on OUT; on R1 OUT's driver
  is still 0.32 mV off 1 us after the connection, and a strobe may come then (CLK_S's phase to
  CLK_CAL is free). Whenever the search's residual at that bit is within 0.32 mV, the code moves.
- Fix: the logic holds the S/H while CAL = 1 (SAMPLE rises at k = 11, the edge that ends CAL),
  so the ADC's connections during calibration land on HOLD alone. HOLD's charge reaches TAP once,
  at CAL's fall, four CLK_CAL periods before READY and more before the first hold. The same run
  after the fix: code 32 at ss_cold at both points (`model_trim_r1_r3` 0 codes there, 1 at tt,
  where the search lands at 31 without any ADC charge in the search).
- Run: the `model_agree` runs above, before (build/ma) and after (build/ma2) the fix, read from
  each channel run's `startup.txt`; logic test `make rtl-test` (SAMPLE rises at k = 11).
