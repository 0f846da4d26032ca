# Crossings beyond the three sign-off corners

`make crossings`: each block's shortest bench, and the channel at 1 uA on R2, at the four
corners that `benches/crossings.toml` adds (the specification's supply and temperature
ranges crossed the other way, and the passives against the transistors). Figures from the
channel and blocks with the **extracted** input mirror and transimpedance cores (the other
blocks schematic).

- Commands (the target's two): `signoff sim benches/crossings.toml tia_op loop_input loop_tia
  dark trimdac droop comp --corner ff_hot_lowv,ss_cold_highv,ss_cold_plow,ff_hot_phigh -j 8
  --out build/crossings/blocks` and `signoff sim benches/crossings.toml channel_x --corner (the
  same) --at iph=1u -j 8 --out build/crossings/channel`; `make crossings` exited 0
- Date: 2026-12-23, 08:10 to 08:16 UTC, on the design with the input start-up (STUP), the OTA
  tail of four bias units, the redrawn input mirror and the transimpedance core's own Kelvin
  tracks

| Corner | process | VDD | temp | res, cap |
|---|---|---|---|---|
| ff_hot_lowv | ff | 1.62 V | 70 C | low |
| ss_cold_highv | ss | 1.98 V | 0 C | high |
| ss_cold_plow | ss | 1.62 V | 0 C | low |
| ff_hot_phigh | ff | 1.98 V | 70 C | high |

| Row (figure) | limit | ff_hot_lowv | ss_cold_highv | ss_cold_plow | ff_hot_phigh |
|---|---|---|---|---|---|
| tia_headroom (`tia_op.min_headroom_mv`) | >= 50 mV | **96.5** | 118.5 | 98.7 | 99.8 |
| pm_input_10n (`loop_input.pm_10n_deg`) | >= 45 deg | **64.9** | 72.0 | 70.0 | 67.5 |
| pm_input_10u (`loop_input.pm_10u_deg`) | >= 45 deg | **88.7** | 89.0 | 88.8 | 88.9 |
| pm_input_10n_5pf (the same, 5 pF photodiode) | >= 45 deg | **54.7** | 64.4 | 61.0 | 58.7 |
| pm_input_10u_5pf | >= 45 deg | **88.6** | 88.9 | 88.7 | 88.8 |
| pm_tia_r1 (`loop_tia.pm_r1_deg`) | >= 45 deg | **74.2** | 83.7 | 86.4 | 78.5 |
| pm_tia_r2 (`loop_tia.pm_r2_deg`) | >= 45 deg | **62.5** | 72.9 | 74.6 | 67.5 |
| pm_tia_r3 (`loop_tia.pm_r3_deg`) | >= 45 deg | **74.6** | 83.2 | 84.5 | 78.7 |
| dark_stable (`dark.dark_pkpk_na`) | <= 0.1 nA | 0 | 0 | 0 | 0 |
| droop (`droop.droop_mv`) | <= 1 mV | **0.117** | 0.066 | 0.112 | 0.069 |
| comp_az_start (`comp.t_az_us`) | <= 120 us | 27.1 | **60.7** | 40.0 | 40.8 |
| comp_az_resid (`comp.az_resid_uv`) | <= 40 uV | 0.89 | 1.72 | 0.92 | **1.82** |
| crossing_gain (`channel_x.gain_kohm`, 1 uA; gain_corners' limit) | 480 to 720 kOhm | 528.6 | 670.4 | **501.9** | **706.1** |
| crossing_startup (`channel_x.t_first_us`, 1 uA) | <= 1000 us | 859.0 | 859.0 | 859.0 | 859.0 |
| power (`channel_x.power_uw`, 1 uA; no row here) | <= 90 uW at tt | 41.9 | **53.3** | 42.4 | 52.6 |

Bold: the worst of the row over the four crossings. Every row holds at every crossing.

Other figures of the same runs: the trim DAC's LSB 19.99 to 20.05 nA, DNL at most 0.0032 LSB
(no mismatch), CAL's shift -9.997 to -10.029 nA; the comparator decides +-0.1 mV right at every
crossing, systematic offset +-0.01 mV, preamplifier gain 20.4 to 21.4; the S/H pedestal 0.18 to
0.205 mV; the input loop in the dark (started 50 mV below VREF) settles in 565 to 797 us; the
channel's trim code is 32 (no mismatch) and READY rises at 660 us at every crossing.

`make crossings` runs the channel under the bench name `channel_x` of
`benches/crossings.toml`, whose rows restate the limits that apply beyond the sign-off corners
(gain_corners' band, startup): the bench `channel` would also be judged on `gain_typ` and
`power`, rows of tt alone, and `gain_typ`'s band (582 to 618 kOhm) is not the crossings' (they
move res_high_po). The crossings run no mismatch; `trim_dnl`, the offset rows and the mismatch
rows are not judged here, and the channel ran at 1 uA only.

## The gain trim at the crossings

The production trim search (bench `gtrim`, `scripts/gtrim_search.py`) and the ladder on the core
alone (`tia_ladder`, as `tia_ladder_x`) at the four crossings and the corner that design review
G2 added (ss, 1.62 V, 70 C, passives high). **Extracted** input mirror and transimpedance core
(with the ladder drawn), the other blocks schematic.

- Command: `signoff sim benches/crossings.toml gtrim tia_ladder_x --corner
  ff_hot_lowv,ss_cold_highv,ss_cold_plow,ff_hot_phigh,ss_hot_lowv_phigh -j 2 --out
  build/crossings/gtrim` (the gain-trim part of `make crossings`), 2026-12-23 16:43 to 17:05 UTC.
  The rest of `make crossings` (the blocks' benches and `channel_x`) was not rerun on the
  gain-trimmed core; the tables above are of the core before it.

| Corner | code | gain R2, kOhm (err) | R1 at 100 nA, kOhm (err) | R3 at 10 uA, kOhm (err) | step max / min, % | span, code 0 / 64, kOhm |
|---|---|---|---|---|---|---|
| ff_hot_lowv | 48 | 600.48 (0.080 %) | 6008.1 (0.135 %) | 60.018 (0.030 %) | 0.7461 / 0.5077 | 442.2 / 653.3 |
| ss_cold_highv | 9 | 598.06 (0.323 %) | 5983.8 (0.271 %) | 59.782 (0.364 %) | 0.7467 / 0.5080 | 560.4 / 828.2 |
| ss_cold_plow | 58 | 601.38 (0.231 %) | 6018.0 (0.300 %) | 60.108 (0.181 %) | 0.7454 / 0.5076 | 419.9 / 620.4 |
| ff_hot_phigh | 2 | 599.13 (0.144 %) | 5993.8 (0.104 %) | 59.888 (0.186 %) | 0.7463 / 0.5080 | 590.2 / 872.2 |
| ss_hot_lowv_phigh | 4 | 598.61 (0.232 %) | 5985.8 (0.237 %) | 59.829 (0.284 %) | 0.7455 / 0.5076 | 581.4 / 858.8 |

Every crossing trims within the rows' 0.5 % (R2) and 1 % (R1, R3); the codes run from 2 to 58,
inside the span (0 to 64) at both ends.

The output device's headroom at design review G2's corner, on the 32-finger core:
`signoff sim benches/crossings.toml tia_op --corner ss_hot_lowv_phigh --out build/g2_tia_op`,
2026-12-23 21:33 UTC, **extracted** transimpedance and input-mirror cores: `tia_headroom`
58.49 mV (limit 50 mV), set by MPO; gm1 31.3 uS. The other benches were not rerun at this corner.
