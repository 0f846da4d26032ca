# model S/H deck: a pedestal 0.08 to 0.14 mV smaller than the channel's (charge tolerance)

- Symptom: on the transistors' code the model reads 0.07 to 0.14 mV above the transistor
  channel on every range (0.14 % of the 60 mV at 10 nA on R1 at tt), while OUT itself agrees
  within 5 uV. In the channel's runs the hold edge leaves -0.27 to -0.28 mV on HOLD at tt and
  -0.38 mV at ff_hot (10 nA on R1); model_sh gives -0.19 / -0.20 mV at tt and -0.25 / -0.26 mV
  at ff_hot (bottom / top of the swing).
- Cause, first not traced: the pedestal is a charge balance of ~1.5 fC and moved with the solver:
  with gear integration, the channel fixture's method, model_sh read -0.30 mV at the bottom of
  the swing at tt (closer to the channel) but -0.99 mV at ff_hot (further). A track of 100 us
  instead of 50, the fixture's step controls (tran 1u, largest step 1 us), a level of 1.10 V
  and the ADC precharged to 0.5 V each left model_sh's figure unchanged. Found at the fourth
  attempt: ngspice's default charge tolerance, chgtol = 1e-14 C, is larger than the charge
  that makes the pedestal, so the step control did not resolve it. With chgtol = 1e-17 C and
  gear, model_sh reads -0.273 mV at tt and -0.372 mV at ff_hot with a largest step of 100 ns
  or 1 us and with chgtol = 1e-18 (within 3 uV), and the channel itself, gear with the same
  tolerance, -0.274 and -0.372 mV (its default-tolerance run: -0.280 and -0.380 mV). The
  trapezoidal rule does not settle with the tighter tolerance (-0.600 mV at tt, -0.248 at
  ff_hot): it rings on the hold node.
- Fix: model_sh runs gear with chgtol = 1e-17 C. model_agree_r1 reads 0.0012 % at tt, 0.006 %
  at ss_cold and 0.0012 % at ff_hot (was 0.139, 0.062, 0.243 %).
- Left as it is: `benches/droop.sp` stays trapezoidal with the default tolerance; its row's
  figure, the droop over 100 us, reads the same with chgtol = 1e-17 (0.087 / 0.088 / 0.088 mV),
  but the pedestal it also prints moves (0.196 to 0.325 mV at tt), so that printed pedestal is
  not a converged figure (`doc/datasheet/sh.md`).
- Run: scratch copies of model_sh's run deck at tt and ff_hot (trapezoidal and gear, largest
  step 20 ns, 100 ns and 1 us; track 50 and 100 us), against `startup.txt` of the channel runs
  of the model benches, `signoff sim signoff/filam.toml model_agree --corner tt` and
  `--corner ff_hot`, 2026-12-23.
- Further attempts, scratch copies of benches/model/sh.sp through a scratch configuration,
  2026-12-23, tt and ff_hot (ped_lo_mv): on R1 at 10 nA instead of R2 at 100 nA, -0.190 and
  -0.245 mV, the R2 figures to the last digit (the range's output impedance plays no part);
  SAMPLE driven straight from its source, as the logic's bridge drives it in the channel,
  instead of through 1 kOhm, unchanged; gear with the fixture's 1 us largest step, -0.420 and
  -1.029 mV. The gear figures moved with the step and the two gear decks disagreed, which
  pointed at the solver's tolerances (the attempt above that found the cause). Those runs:
  scratch decks through `signoff sim <scratch>.toml ... --corner tt,ff_hot`, and the channel
  bench with `.option chgtol=1e-17` and with `method=trap` at 10 nA (ped3 = HOLD 10 us after
  the third hold minus OUT 20 ns before it), 2026-12-23, 08:25 to 08:40 UTC.

