# The gain trim: on R1 the shared ADC's charge at TAP is not settled at the hold

- Symptom: `.ci/run` on a clean clone of ccb9fd1 (2026-12-23 16:43 to 17:20 UTC) ended SIGNOFF
  FAIL on `signoff/filam.toml`: `model_agree_r1` 0.4589 % at tt (limit 0.2 %): the transistors
  held 60.2384 mV at 10 nA on R1 on code 31, the model 59.9619 mV on the same code;
  `model_trim_r1_r3` 2 codes at ss_cold (the transistors calibrated to 31, the model to 32 at
  10 nA and 10 uA). `model_gtrim_r2` read 3.0 % at ss_cold because its draw counted the process
  twice (fixed: judged at tt only).
- Cause: two, both the shared ADC's charge, which the model did not carry.
  1. During calibration the S/H tracked, so the ADC's connections reached OUT, which the
     comparator reads; a strobe 1 us after one could decide a bit the other way. That was
     `model_trim_r1_r3` (`doc/failures/gtrim_cal_adc_kick_hold.md`; fixed in the logic).
  2. At the hold on R1 the ADC's charge, dumped 20 us before it, is still not settled: TAP jumps
     ~22 mV, part of the charge reaches K1 through the ladder and sits on Cf1, and OUT recovers
     through R1 and Cf1 with an undershoot. Probe of the extracted channel at ss_cold, 10 nA
     (with the trial Ct below drawn), the bench's ADC (precharged to 1.16 V) against the same ADC
     precharged to the held level (no charge): TAP +21.7 mV 0.5 us after the connection, -4.1 mV
     at 11 us, -0.37 mV at the hold edge; +0.18 mV at tt. Without that charge the transistors and
     the model agreed within 0.03 % on R1 (66.573 against 66.59 mV at ss_cold, 60.167 against
     60.177 mV at tt, same codes).
- Tried and not kept:
  - A 2 pF MIM from TAP to OUT (Ct), which a schematic probe had shown taking TAP's residual
    from +0.30 to -0.03 mV at tt. Drawn and extracted (DRC and LVS clean), the residual at the
    hold stayed at +0.18 mV (tt) and -0.37 mV (ss_cold), as above; Ct also moved the S/H
    pedestal on R2 from -0.46 to -0.25 mV (tt) and R1's held value at 10 nA on code 31 from
    60.245 to 60.343 mV (tt). The model deck below reads R1's residual at the hold, with
    Ct, at -0.398 / +0.793 mV (10 nA / 110 nA, ss_cold) and +0.113 / +0.203 mV (tt); without Ct,
    +0.111 / +0.147 mV (ss_cold), +0.206 / -0.156 mV (tt) and +0.016 / -0.042 mV (ff_hot): Ct
    made the residual larger where it was largest. With the model carrying the residual
    `model_agree_r1` passes with Ct (worst 0.0923 %) and without it (0.1058 %); Ct and its
    ~1000 um2 of MIM were not kept.
  - Cf1 halved (1 pF; schematic, with Ct): the transistors' held value at 10 nA on R1 against
    the model's (then without the ADC's charge) went from -0.23 to +0.38 mV at ss_cold, no
    smaller; `loop_tia` moved by at most 1.4 deg. Not kept.
- Fix: the model carries R1's residual: `benches/model/sh.sp` holds R1 at 10 nA and 110 nA with
  the bench's ADC and again with the ADC precharged to the held level, and prints the difference
  at the hold edge (`adc_lo_r1_mv`, `adc_hi_r1_mv`); `model/filam_channel.sv` adds it to a value
  held on R1 (R2's tap settles it to 0.0125 mV, design review G1; R3's faster).
  `model_agree_r1` then read 0.1058 % (tt), 0.0989 % (ss_cold), 0.032 % (ff_hot) and
  `model_trim_r1_r3` 1 code at each, on the extracted cores without Ct, after the logic fix.
- Run: the CI run above; `signoff sim signoff/filam.toml model_agree --corner tt,ss_cold,ff_hot
  -j 3` with and without Ct (build/ma3, and a scratch copy without Ct), and the probes of
  `benches/channel.sp` on scratch copies of its run folder (ADC precharge set to the held level;
  TAP saved), 2026-12-23 19:40 to 21:30 UTC, extracted input-mirror and transimpedance cores.
