# Gain trim: the two concepts on trial netlists

The plan (architecture, "Absolute gain: the ratio-trimmed ladder") keeps R1 in parallel with R2
or R3 (99 : 11 : 1 units, ranges exactly 100 : 10 : 1) and scales every range alike by a tap of
R1's string. It leaves open where the tap goes. Both places were built as trial netlists and run
on the schematic (every block from its netlist), at the three corners and the crossings, at both
ends of the code.

- Trial netlists: two scratch copies of the project at commit 91d44e6 with the ladder in
  `filam_tia_core` (a unit of l = 80.21 um, 18.71 kOhm at tt; 64 half units of l = 39.55 um with
  a tap between each in R1's string; a two-level tree of transmission gates, 8 x 9 one-hot lines;
  join switches K1 to K2 and K3) and the benches' instances changed to match. Not committed; the
  chosen one became `spice/filam_tia_core.spice`.
- Commands: `signoff sim benches/crossings.toml loop_tia tia_op --schematic --corner
  tt,ss_cold,ff_hot,ff_hot_lowv,ss_cold_highv,ss_cold_plow,ff_hot_phigh --at gt=0,64 -j 8`, the
  same with a scratch deck of the input mirror's ratio at 11 uA with SUM held lower
  (`aicm_mc`'s circuit, `--at vsum=0.5,0.35,0.25,0.19`), and a scratch deck of the gain at TAP
  against the code.
- Date: 2026-12-23, 13:05 to 13:35 UTC. Code 0 is the lowest gain (the tap 32 units below the
  top of R1), code 64 the highest (no tap: f = 0).

## Sense tap: the op-amp senses the tap

The tree's output is the op-amp's inverting input; the S/H and the comparator read OUT.

| Figure | tt | ss_cold | ff_hot | ff_hot_lowv | ff_hot_phigh |
|---|---|---|---|---|---|
| pm_tia R1 / R2 / R3 at code 0, deg | 27.0 / 23.1 / 23.6 | 32.5 / 28.7 / 27.0 | 27.3 / 23.2 / 24.9 | 29.5 / 25.2 / 26.7 | 24.0 / 20.5 / 21.3 |
| the same with 2 pF from the sense node to K1 (design review P1) | 77.2 / 74.3 / 80.1 | 90.7 / 88.3 / 86.3 | 70.5 / 67.4 / 74.6 | 71.0 / 67.9 / 75.6 | 78.8 / 75.8 / 79.3 |
| tia_headroom at code 0 (with the 2 pF), mV | 42.5 | 29.2 | 47.7 | 45.7 | **-15.6** |
| SUM at 11 uA on R3, code 0, V | | 0.209 | | | 0.204 |

The input mirror's ratio at 11 uA with SUM held at 0.50 / 0.35 / 0.25 / 0.19 V: -0.01 / -0.63 /
-1.93 / -5.45 % at tt, -0.03 / -0.63 / -1.71 / -4.41 % at ss_cold, 0.00 / -0.68 / -2.57 / -7.81 %
at ff_hot. At the code that trims each corner SUM sits 0.25 V (ss_cold) to 0.29 V (ff_hot_phigh)
below V_REF at the top of each range: MN_out leaves saturation at ff_hot_phigh and the ratio
moves by 1.7 to 5 % between a range's bottom and top, a slope error of the same order as the
slope row's 4 % (design review P4). Fixing it needs both mirror sides at one fixed low V_DS, a
redesign of the drawn input mirror.

## Output tap: the S/H and the comparator read the tap

The op-amp senses K_k as today, SUM stays at V_REF, the tree's output TAP feeds the S/H and the
comparator. OUT = V_REF + 4 IPH (R_k || R1) does not follow the code: at the top of R3 at ss_cold
(+11.7 % of resistance, 1.62 V) OUT reaches 1.410 V.

| Figure | tt | ss_cold | ff_hot | ff_hot_lowv | ss_cold_highv | ss_cold_plow | ff_hot_phigh |
|---|---|---|---|---|---|---|---|
| tia_headroom, output device 8 fingers (today's), mV | | **29.4** | | | | | |
| tia_headroom, 16 fingers, mV | | 76.5 | | | | | |
| tia_headroom, 24 fingers, mV | 107.6 | 96.7 | 100.4 | 97.3 | 119.0 | 115.0 | 100.4 |
| pm_tia R1 / R2 / R3, code 0, 24 fingers, deg | 92.3 / 89.6 / 90.7 | 95.8 / 93.2 / 94.0 | 88.8 / 85.5 / 86.9 | 88.5 / 85.0 / 86.5 | 96.3 / 94.1 / 95.0 | 90.6 / 86.9 / 88.0 | 93.5 / 91.2 / 92.5 |
| pm_tia R1 / R2 / R3, code 64, deg | 86.9 / 83.6 / 85.9 | 95.5 / 92.9 / 93.8 | 79.8 / **75.7** / 79.2 | 83.3 / 79.1 / 82.3 | 90.4 / 87.8 / 89.8 | 90.0 / 86.2 / 87.4 | 85.2 / 82.3 / 85.2 |
| gain at TAP, code 0 / 26 / 64, kOhm (core alone) | 502.5 / 600.1 / 742.6 | 560.6 / 669.3 / 828.2 | 442.1 / 527.9 / 653.3 | | | 419.9 / 501.3 / 620.4 | 590.2 / 704.8 / 872.2 |

With 24 fingers the output device keeps 0.21 V of V_SD at 50 uA and its lower V_SG lifts X, so
the smallest headroom is where it was (97.4 mV before, the NMOS cascode at ss_cold). The phase
margins rise by 10 to 25 degrees against today's (the S/H and the comparator now hang on TAP,
behind ~0.3 MOhm, not on OUT); code 64, where TAP is OUT, is the lower end. SUM and the input
mirror do not see the code, so `aicm_mc` is unchanged. Every corner and crossing reaches
600 kOhm inside the span (ss_cold_plow needs 620.4 at the top code, ff_hot_phigh 590.2 at the
lowest).

## Span and step

A step is one half unit, 1/198 of R1, over (1 - f): gain(t) is proportional to 1 - (64 - t)/198,
so the step from code t is 1/(134 + t): 0.746 % at code 0 and 0.505 % at code 64. Exact half
units and a 0.75 % step allow a span ratio of at most 198 x 0.0075 = 1.485, so -20 to +20 %
(a ratio of 1.5) cannot be had with exact half units: the ladder takes 64 half units and a unit
that puts 600 kOhm on the top code at -19 % and on code 0 at +19.7 % of the unit's resistance
(the plan's 65th and 66th half units would step 0.752 and 0.758 %). The crossings need -16 to
+18 % (501.9 to 706.1 kOhm untrimmed), inside it.

## Choice

The output tap, with the output device at 24 fingers: every row that the trial ran holds with
margin at both code ends, every corner and crossing; the sense tap breaks the input mirror at
ff_hot_phigh and moves its ratio with the output, which only a redesign of the drawn mirror
would repair.
