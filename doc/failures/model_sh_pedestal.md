# model S/H deck: a pedestal 0.08 to 0.14 mV smaller than the channel's

- Symptom: on the transistors' code the model reads 0.07 to 0.14 mV above the transistor
  channel on every range (0.14 % of the 60 mV at 10 nA on R1 at tt), while OUT itself agrees
  within 5 uV. In the channel's runs the hold edge leaves -0.27 to -0.28 mV on HOLD at tt and
  -0.38 mV at ff_hot (10 nA on R1); model_sh gives -0.19 / -0.20 mV at tt and -0.25 / -0.26 mV
  at ff_hot (bottom / top of the swing).
- Cause: not traced. The pedestal is a charge balance of ~1.5 fC and moves with the solver:
  with gear integration, the channel fixture's method, model_sh reads -0.30 mV at the bottom of
  the swing at tt (closer to the channel) but -0.99 mV at ff_hot (further). A track of 100 us
  instead of 50, the fixture's step controls (tran 1u, largest step 1 us), a level of 1.10 V
  and the ADC precharged to 0.5 V each left model_sh's figure unchanged.
- Fix: none yet. model_sh stays trapezoidal with a 100 ns largest step, as the S/H's own droop
  bench, whose figures it repeats; the difference is the larger part of the agreement error at
  10 nA on R1 (row model_agree_r1), which misses 0.2 % at ff_hot.
- Run: scratch copies of model_sh's run deck at tt and ff_hot (trapezoidal and gear, largest
  step 20 ns, 100 ns and 1 us; track 50 and 100 us), against `startup.txt` of the channel runs
  of the model benches, `signoff sim signoff/filam.toml model_agree --corner tt` and
  `--corner ff_hot`, 2026-12-23.
- Further attempts, scratch copies of benches/model/sh.sp through a scratch configuration,
  2026-12-23, tt and ff_hot (ped_lo_mv): on R1 at 10 nA instead of R2 at 100 nA, -0.190 and
  -0.245 mV, the R2 figures to the last digit (the range's output impedance plays no part);
  SAMPLE driven straight from its source, as the logic's bridge drives it in the channel,
  instead of through 1 kOhm, unchanged; gear with the fixture's 1 us largest step, -0.420 and
  -1.029 mV. The trapezoidal figures do not move with the step (20 ns to 100 ns) and the gear
  ones do, so the channel's own gear-integrated pedestal (-0.38 mV at ff_hot) is the less
  certain of the two; the row stays pending with its best figure, 0.243 % at ff_hot.

