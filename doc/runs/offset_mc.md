# Offset over 30 and slope over 10 mismatch samples (design review B2, B5)

Rows `offset_r1_30`, `offset_r3_30` and `slope_mc` of `benches/mismatch.toml` (the
specification's offset and slope limits, every sample), run by `make mismatch` outside CI.
Figures from the channel with the **extracted** input mirror and transimpedance cores (the
other blocks schematic), tt, mismatch models with signoff's fixed seeds (samples 1 to 30 and
1 to 10), largest step 1 us (`benches/lib/channel_fixture.inc`).

- Command: `make mismatch` (`signoff sim benches/mismatch.toml offset slope --corner tt -j 8
  --out build/mismatch`)
- Date: 2026-12-23, 07:58 to 08:10 UTC, on the design with the input start-up (STUP), the OTA
  tail of four bias units, the redrawn input mirror and the transimpedance core's own Kelvin
  tracks. R1 is read at the first calibrated hold, the sample a user receives (design review
  E1); R3 at the first hold on R3.

## Offset after calibration (`benches/offset.sp`)

Signed values: + when HOLD sits above V_REF, referred to the input through 4 x the range's
nominal resistor.

| Figure, 30 samples | signed mean | sigma | mean - 3 sigma | mean + 3 sigma | largest magnitude | limit |
|---|---|---|---|---|---|---|
| R1 (1.5 MOhm), `r1_signed_na` | -0.050 nA | 0.100 nA | -0.351 nA | 0.251 nA | 0.269 nA (sample 15) | 1 nA |
| R3 (15 kOhm), `r3_signed_na` | -4.38 nA | 4.28 nA | -17.2 nA | 8.5 nA | 11.95 nA (sample 10) | 60 nA |

So |mean| + 3 sigma is 0.351 nA on R1 (design review B2 asked 0.5 nA or less) and 17.2 nA on
R3. Before calibration (magnitudes, trim at mid-code): `raw_r1_na` 0.009 to 1.18 nA, `raw_r3_na`
0.9 to 118 nA; the found trim codes run from 24 to 44 (mean 31.0, sigma 5.6 codes).

The run before this design (2026-12-23, 01:50 to 02:11 UTC) read R1 at the second calibrated
hold: mean -0.012 nA, sigma 0.084 nA, |mean| + 3 sigma 0.265 nA, largest 0.193 nA; R3 mean
-3.75 nA, sigma 4.16 nA, largest 10.6 nA.

The same command also ran the row `dark_start_r1` at tt (the `--corner tt` in place of the
row's ss_cold and ff_hot), 5 samples with each photodiode: largest 0.131 nA with 2 pF and
0.586 nA with 5 pF (sample 2, -0.586 nA): with 5 pF the dark loop at tt is still settling the
step at STUP's fall at the first hold (`doc/datasheet/aicm.md`). The row's own corners read
at most 0.381 nA (`doc/datasheet/aicm.md`, Figures).

## Slope under mismatch (`benches/slope.sp`)

`dev_pct` (worst |slope - 1| of the ten half-decade pairs, %) per sample, 1 to 10:
0.699, 0.720, 0.325, 0.649, 0.869, 0.925, 0.963, 0.689, 0.548, 0.977; mean 0.736 %, sigma
0.205 %, worst 0.977 % (sample 10, pair EG, slope 0.9902) against 4 %. Without mismatch
0.584 %. The run before this design read worst 0.839 %, mean 0.449 %.

## Not run

These 30- and 10-sample rows at ss_cold and ff_hot (they draw mismatch at tt, as the
specification's offset rows do; `dark_start_r1` draws 5 samples at both); mismatch on the
crossing corners.
