# filam_ctrl and the gain trim: the shared ADC's charge upset the calibration through TAP

- Symptom: with the gain trim in, the channel at 10 nA on R1 (tt, schematic) calibrated to code
  34; without the shared ADC's load on HOLD it calibrated to 32. TAP after calibration sat
  1.2 mV low on every range: offset_r3 rose to 30.6 nA at tt (10 samples) and the slope row to
  2.71 % at ff_hot, the bottom pair of each range off by about 2.7 %.
- Cause: the comparator reads TAP, which sits behind f (1 - f) R1, ~0.3 MOhm, of the ladder. The
  ADC connects to HOLD 20 us before each CLK_S fall, precharged to the far end of the swing, and
  dumps ~0.18 pC into C_H and TAP; TAP jumped 33 mV and rang for ~15 us through R1 and Cf1. The
  strobe at 440 us came 1 us after a connection and decided on the disturbed TAP. With the tap
  at OUT (code 64) OUT's driver took the charge and nothing moved.
- Fix: the logic selects tap 64 (OUT) while CAL = 1. During calibration no current flows in R1,
  so OUT is every tap's value; after CAL falls GTRIM's tap is back four CLK_CAL periods before
  READY. Code 31 with the ADC's load (32 without it), TAP within 0.3 mV of settled at the hold.
- Run: `signoff sim signoff/filam.toml channel --schematic --corner tt --at iph=10n` on scratch
  copies with extra probes, and the same without the ADC load, 2026-12-23.
