# Crossings beyond the three sign-off corners

`make crossings`: each block's shortest bench, and the channel at 1 uA on R2, at the four
corners that `benches/crossings.toml` adds (the specification's supply and temperature
ranges crossed the other way, and the passives against the transistors). Figures from the
channel and blocks with the **extracted** input mirror and transimpedance cores (the other
blocks schematic).

- Commands (the target's two): `signoff sim benches/crossings.toml tia_op loop_input loop_tia
  dark trimdac droop comp --corner ff_hot_lowv,ss_cold_highv,ss_cold_plow,ff_hot_phigh -j 8
  --out build/crossings/blocks` and `signoff sim benches/crossings.toml channel --corner
  (the same) --at iph=1u -j 8 --out build/crossings/channel`
- Date: 2026-12-23, 02:21 to 02:25 UTC

| Corner | process | VDD | temp | res, cap |
|---|---|---|---|---|
| ff_hot_lowv | ff | 1.62 V | 70 C | low |
| ss_cold_highv | ss | 1.98 V | 0 C | high |
| ss_cold_plow | ss | 1.62 V | 0 C | low |
| ff_hot_phigh | ff | 1.98 V | 70 C | high |

| Row (figure) | limit | ff_hot_lowv | ss_cold_highv | ss_cold_plow | ff_hot_phigh |
|---|---|---|---|---|---|
| tia_headroom (`tia_op.min_headroom_mv`) | >= 50 mV | 84.6 | 118.5 | 98.7 | **79.8** |
| pm_input_10n (`loop_input.pm_10n_deg`) | >= 45 deg | **53.4** | 62.0 | 59.0 | 56.9 |
| pm_input_10u (`loop_input.pm_10u_deg`) | >= 45 deg | **85.3** | 86.2 | 85.5 | 86.0 |
| pm_tia_r1 (`loop_tia.pm_r1_deg`) | >= 45 deg | **74.3** | 83.8 | 86.3 | 78.7 |
| pm_tia_r2 (`loop_tia.pm_r2_deg`) | >= 45 deg | **61.1** | 71.8 | 73.1 | 66.5 |
| pm_tia_r3 (`loop_tia.pm_r3_deg`) | >= 45 deg | **73.8** | 82.2 | 83.5 | 77.8 |
| dark_stable (`dark.dark_pkpk_na`) | <= 0.1 nA | 0.00008 | 0.00015 | **0.0002** | 0.00002 |
| droop (`droop.droop_mv`) | <= 1 mV | **0.117** | 0.066 | 0.112 | 0.069 |
| comp_az_start (`comp.t_az_us`) | <= 120 us | 27.1 | **60.7** | 40.0 | 40.8 |
| comp_az_resid (`comp.az_resid_uv`) | <= 40 uV | 0.89 | 1.72 | 0.92 | **1.82** |
| gain_corners (`channel.gain_kohm`, 1 uA) | 480 to 720 kOhm | 528.6 | 670.5 | **501.9** | **706.1** |
| startup (`channel.t_first_us`, 1 uA) | <= 1000 us | 859.0 | 859.0 | 859.0 | 859.0 |
| power (`channel.power_uw`, 1 uA) | <= 90 uW | 41.8 | **53.3** | 42.4 | 52.5 |

Bold: the worst of the row over the four crossings. Every row holds at every crossing.

Other figures of the same runs: the trim DAC's LSB 19.99 to 20.05 nA, DNL at most 0.0032 LSB
(no mismatch), CAL's shift -9.997 to -10.029 nA; the comparator decides +-0.1 mV right at every
crossing, systematic offset +-0.01 mV, preamplifier gain 20.4 to 21.4; the S/H pedestal 0.18 to
0.205 mV; the input loop in the dark settles in 692 to 854 us; the channel's trim code is 32
(no mismatch) and READY rises at 660 us at every crossing.

`make crossings` exits with an error: `signoff sim` judges every row of the bench at the
corners it is given, and `gain_typ` (the typical gain, 582 to 618 kOhm, a row of tt alone) is
outside its band at all four crossings (501.9 to 706.1 kOhm), as the process and resistor
corners move it; `gain_corners` is the row for these corners, and it holds. The crossings
run no mismatch; `trim_dnl`, the offset rows and the mismatch rows are not judged here.
