# model against transistors at 10 nA: a one-code tie at ff_hot

- Symptom: the first run of model_agree at ff_hot read 1.46 % at 10 nA on R1 against the 0.2 %
  row, and 0.14 % at 10 uA on R3; the model calibrated to code 31, the transistors to 32.
- Cause: without mismatch the channel's offset in calibration is the op-amp's own, about 1 uV:
  with CAL = 1 the half unit balances the DAC's 32 against 32 units, so the last decision of the
  search compares about 1 uV with the comparator's 4 uV, which comp_mc resolves to 7.8 uV (its
  bisection step). Either code is a right answer, and the held values a code apart differ by
  one DAC step, 0.64 mV, which is 1.2 % of the 53 mV at 10 nA.
- Fix: the agreement rows compare the held values with the model running on the transistors'
  calibrated code from READY on (`+trim_force`), and the rows model_trim_r2 and
  model_trim_r1_r3 hold the two calibrated codes within one. The model's own-code figures are
  still printed (error_own_r<k>_pct; error_pct for the locked row). On the transistors' code
  the ff_hot figures read 0.244 % at 10 nA (the S/H pedestal, `model_sh_pedestal.md`) and
  0.020 % at 10 uA.
- Run: `signoff sim signoff/filam.toml model_agree --corner ff_hot -j 2`, 2026-12-23.
