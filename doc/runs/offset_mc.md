# Offset over 30 and slope over 10 mismatch samples (design review B2, B5)

Rows `offset_r1_30`, `offset_r3_30` and `slope_mc` of `benches/mismatch.toml` (the
specification's offset and slope limits, every sample), run by `make mismatch` outside CI.
Figures from the channel with the **extracted** input mirror and transimpedance cores (the
other blocks schematic), tt, mismatch models with signoff's fixed seeds (samples 1 to 30 and
1 to 10), largest step 1 us (`benches/lib/channel_fixture.inc`).

- Command: `signoff sim benches/mismatch.toml offset slope --corner tt -j 6 --out build/mismatch`
  (the target's command with `-j 6`)
- Date: 2026-12-23, 01:50 to 02:11 UTC

## Offset after calibration (`benches/offset.sp`)

Signed values: + when HOLD sits above V_REF, referred to the input through 4 x the range's
nominal resistor.

| Figure, 30 samples | signed mean | sigma | mean - 3 sigma | mean + 3 sigma | largest magnitude | limit |
|---|---|---|---|---|---|---|
| R1 (1.5 MOhm), `r1_signed_na` | -0.012 nA | 0.084 nA | -0.265 nA | 0.241 nA | 0.193 nA (sample 26) | 1 nA |
| R3 (15 kOhm), `r3_signed_na` | -3.75 nA | 4.16 nA | -16.2 nA | 8.7 nA | 10.6 nA (sample 26) | 60 nA |

So |mean| + 3 sigma is 0.265 nA on R1 (design review B2 asked 0.5 nA or less) and 16.2 nA on
R3. Before calibration (magnitudes, trim at mid-code): `raw_r1_na` 0.026 to 1.35 nA, `raw_r3_na`
2.6 to 135 nA; the found trim codes run from 21 to 45 (mean 32.3, sigma 5.7 codes), inside
the 6-bit range with 11 codes to spare at the low end and 18 at the high end.

The same 30 samples with a largest step of 100 ns (`signoff sim signoff/filam.toml offset
--corner tt --samples 30 -j 4 --out build/signoff/me_offset30`, 00:57 to 01:35 UTC, before the
rows moved to `benches/mismatch.toml`): R1 mean -0.0121 nA, sigma 0.0844 nA, largest
0.1926 nA; R3 mean -3.752 nA, sigma 4.144 nA, largest 10.58 nA; every trim code the same.

## Slope under mismatch (`benches/slope.sp`)

`dev_pct` (worst |slope - 1| of the ten half-decade pairs, %) per sample, 1 to 10:
0.839, 0.180, 0.239, 0.363, 0.689, 0.401, 0.653, 0.397, 0.669, 0.060; mean 0.449 %, sigma
0.254 %, worst 0.839 % (sample 1, pair EG, slope 0.9916) against 4 %. Without mismatch 0.581 %.
The worst pair moves with the sample (AB, BD, EG, FH, GH, HI): no single pair dominates.
With a largest step of 100 ns (`signoff sim signoff/filam.toml slope --corner tt -j 3 --out
build/signoff/me_slope10`, 00:57 to 01:55 UTC): the same worst, 0.8387 %, range 0.059 to 0.839 %.

## Not run

Mismatch at ss_cold and ff_hot (the rows draw mismatch at tt, as the specification's offset
rows do); mismatch on the crossing corners.
