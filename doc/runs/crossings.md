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
