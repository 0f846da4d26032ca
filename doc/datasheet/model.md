# filam_channel model (real numbers)

`model/filam_channel.sv` is the channel as equations, in SystemVerilog reals (Icarus). It has the
ports of the transistor channel's top (`spice/filam_channel.spice`), with the photocurrent and
V_REF as real inputs and OUT and HOLD as real outputs. `rtl/filam_ctrl.sv` itself drives it:
the calibration search, the range handling and the sample timing are the logic's own.
`model/filam_run.sv` runs the pair with the clocks and reset of the bench fixture
(`benches/lib/channel_fixture.inc`, read by `scripts/model_bench.py`).

Settling is not modelled. OUT is the settled output for the inputs at that instant, so the
model keeps the logic's timing and no transient of the analog blocks. Noise, the supply and
temperature within a run are not in the model. A run is at one corner: the one whose block
simulations wrote its parameters.

## Parameter decks

Every deck simulates through the corner's `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`: the input
mirror and transimpedance cores extracted from their layout, the bias, trim DAC, S/H and
comparator from their schematics. `benches/model/front.inc` is the channel's analog blocks as
the top netlist connects them: `filam_bias` from the chip's 1 uA reference, the wrappers
`filam_aicm` and `filam_tia` with the drawn cores inside, `filam_trimdac`, `filam_sh` and
`filam_comp`, and the top netlist's wire loads. Three 0 V sources split SUM (mirror to stage),
FA and FB (DAC to stage) so that a deck reads those currents; they carry no voltage. The logic's
pins are static bench sources (running: CAL = 0, trim code 32, comparator off, STUP = 0);
`tests/scripts/test_model_bench.py` holds front.inc's instances and wire loads to
`spice/filam_channel.spice`, so a block moved or added at the top fails the test until the
front end follows.

| Deck | What it simulates | Prints |
|---|---|---|
| `benches/model/aicm.sp` | front.inc, S/H tracking into the ADC's 0.3 pF, IPH on the range that the channel bench selects for it (R1 below 99 nA, R2 to 1.05 uA, R3 above) | `i0_na` (dark, R1), `ratio_0..6` at 10 nA x 10^(n/2), `ical_na` (CAL = 1, 1 uA) |
| `benches/model/tia.sp` | the same front end; the sense point is the wrapper's SNS; I(SUM) read by the ammeter; two bench sources add +-50 nA to FA and FB for the trim slope; one pushes 0.2 uA into SUM for the bottom of the swing | `r_ohm_k`, `a_k`, `vos_uv_k`, `kt_uv_na_k`, `vhi_v`, `vlo_v`, and `vfa_v`, `vfb_v` (FA, FB at code 32 on R1) |
| `benches/model/dac.sp` | `filam_trimdac` biased by `filam_bias` (IB_DAC), FA and FB held at model_tia's `vfa_v`, `vfb_v` | `dac0_na_c`, `dac1_na_c`: I(FA) - I(FB) at every code, CAL = 0 and 1 |
| `benches/model/sh.sp` | front.inc on R2, HOLD loaded by the shared ADC (`benches/lib/adc_load.inc`) precharged to the other end; two transients from the operating point, IPH = 100 nA and 1.1 uA; then on R1 at 10 nA and 110 nA, each twice: the ADC precharged to the other end, and precharged to the level the first run held (no charge) | `ped_lo_mv`, `ped_hi_mv` (10 us after the edge), `drift_lo_mv`, `drift_hi_mv` (per 100 us), the levels `sh_lo_v`, `sh_hi_v`; `adc_lo_r1_mv`, `adc_hi_r1_mv` (HOLD 0.02 us before the edge, the first run's minus the second's) |
| `benches/model/tap.sp` | the wrapper `filam_tia` biased by `filam_bias` alone (no DAC, S/H or comparator: the taps carry no current), R2, 4 uA sunk from SUM; GTRIM's lines altered code by code as the decode sets them | `tapf_0..64`: (OUT - TAP)/(OUT - V_SNS) at each tap |
| `benches/comp_mc.sp` | `filam_comp` biased by `filam_bias` (IB_CMP), INP from a bench source through 200 Ohm, INN = V_REF through 10 kOhm; two strobes in the calibration's order, each bisected over 9 transients; no mismatch at a corner | `vos_first_mv` (first decision after PRE_EN), `vos_mv` (every later one) |

The DAC is simulated alone because an operating point of the whole front end takes about a
second (each needs gmin stepping), 128 codes about three minutes. Held at the stage's folding-node
voltages it gives the whole front end's I(FA) - I(FB) within 0.011 nA at codes 0, 1, 31, 32 and
63 (scratch dc sweep of the code on front.inc, tt, 2026-12-23). The comparator's INP is a bench
source so that comp_mc can bisect its threshold; the same deck is the bench of the row
comp_offset_sigma (30 samples at tt). Before these decks, `dac.sp` took an ideal 0.5 uA (the
bias block gives 489 nA at tt), `comp_mc.sp` its own mirror and `tia.sp` the bare core fed by
ideal sources (`doc/failures/model_decks_bench_bias.md`).

`scripts/model_bench.py` writes the figures to `params.txt` in its run folder as `name = value`
lines. The model reads them with `+params=FILE` and stops if one is missing or a line is
garbled. No block figure is typed into the model.

## Equations

| Block | Equation | Parameters |
|---|---|---|
| input mirror | I_SUM = ratio(IPH) IPH + I_0, and 0 with CAL = 1 | `ratio_0..6`, interpolated in log IPH; `i0_na` (model_aicm) |
| transimpedance stage | V_SNS = OUT - I_SUM R_k and V_SNS = V_REF + V_os - (OUT - V_REF)/A_k, so OUT - V_REF = (V_os + I_SUM R_k) A_k/(1 + A_k), clamped to [v_lo, v_hi] | `r_ohm_k`, `a_k`, `vos_uv_k` (V_os with the DAC at code 32), `kt_uv_na_k`, `vhi_v`, `vlo_v` (model_tia) |
| trim DAC | V_os = vos_k + kt_k (I_trim(code, CAL) - I_trim(32, 0)), I_trim read from the code's own simulation | `dac0_na_c`, `dac1_na_c` (model_dac); LSB, DNL and the CAL half unit are in the table itself |
| gain trim | TAP = OUT - f_t I_SUM R_k rs, t the tap that GA and GB select (none or two lines high: TAP at v_lo, the open tree); rs = 1 except in the production records, which draw it | `tapf_0..64` (model_tap) |
| comparator | COMP = (TAP - V_REF - V_os,cmp > 0) at STROBE's rise with PRE_EN = 1; V_os,cmp is `vos_cmp_first` at the first strobe after PRE_EN rises (the MSB trial) and `vos_cmp` at the five later ones | `vos_cmp_first_mv`, `vos_cmp_mv` (comp_mc) |
| sample-and-hold | HOLD = TAP while SAMPLE = 1; at SAMPLE's fall TAP + ped(TAP) + adc(TAP) on R1 (the shared ADC's charge not yet settled through R1's tap; 0 on R2 and R3, whose taps settle it), then drift(TAP) per 100 us; ped, adc and drift linear between the two levels model_sh held | `ped_lo_mv`, `ped_hi_mv`, `drift_lo_mv`, `drift_hi_mv`, `sh_lo_v`, `sh_hi_v`, `adc_lo_r1_mv`, `adc_hi_r1_mv` (model_sh) |

## The production gain trim over 1,000 parts

`+mode=gtrim` draws each part's feedback-unit resistance, rs = 1 + N(0, 3.45 %) (the kit's
process spread of res_high_po: its Monte Carlo draws 1.25 x ic_res with ic_res of sigma 1 and
its corners set 5.0, 4 sigma, +13.8 % of sheet resistance; `tests/cases/model_mismatch.txt`),
and prints each part's gain at 100 nA on R1, 1 uA on R2 and 10 uA on R3 at every tap, static.
`scripts/model_bench.py` runs on them the production test's own search
(`scripts/gtrim_search.py`: successive approximation on R2, then the neighbouring code) and
prints the worst error of the trimmed gain, rows `model_gtrim_r2` (0.5 %) and
`model_gtrim_r1_r3` (1 %). Only the resistance is drawn: the search's result on a part with
mismatch of the other blocks differs by their gain terms, which the calibration records below
carry.

## Mismatch in the calibration records

`tests/cases/model_mismatch.txt` gives each sigma with its run; all are 30-sample runs of the
product's blocks at tt with the tool's fixed seeds, `make model-sigmas` (2026-12-23, 08:20 UTC;
`doc/runs/model_sigmas.md`), the sigma taken by `scripts/sample_stats.py` over the samples' logs.

| Term | Sigma | Block run | How it is drawn |
|---|---|---|---|
| op-amp offset, DAC at code 32 | 3.72 mV | `vos_uv_1` of `benches/model/tia.sp` (front end, extracted cores): `signoff sim benches/mismatch.toml model_tia --corner tt --samples 30` | normal, added to vos_k; the DAC's code-32 share (~0.02 mV) is inside it and drawn again in the units |
| comparator, later decisions | 0.132 mV | `vos_mv` of `benches/comp_mc.sp` (row comp_offset_sigma): `signoff sim signoff/filam.toml comp_mc --corner tt --samples 30` | normal |
| comparator, first decision | difference 0.0058 mV | `vos_first_mv - vos_mv`, sample by sample, same run (the bisection's step is 0.0078 mV) | the later decisions' draw plus a normal difference |
| dark residual at SUM | 0.075 nA at the input | `resid_na` of `benches/aicm_mc.sp` (extracted core with filam_bias; row aicm_resid_sigma): `signoff sim signoff/filam_aicm.toml aicm_mc --corner tt --samples 30` | normal, times ratio_0 |
| mirror ratio | 0.56 % | `ratio_err_pct` of the same run | normal, relative, on every current |
| one DAC unit | 1.0 % | the 31 -> 32 step of `benches/trimdac_mc.sp` (row trim_dnl; `doc/runs/dac_dnl.md`), 0.079 LSB over sqrt(63) | each bit's 2^b units: sqrt(2^b) unit sigmas |

Not drawn, and why: the DAC's bias (IB_DAC, one mirror of five units against the reference's ten)
scales every unit alike, so the search follows it and the residual stays within half of the
step it has; the trim slope kt (0.62 uV/nA sigma over the 30 model_tia samples, 2.1 %) likewise
scales the step; the op-amp gain and R_k mismatch move the gain, which no calibration row reads.

Each record powers the channel up in the dark on R1 (the calibration), holds on R1, changes to
R3 and holds, then changes to R2 at 1 uA and holds: the residuals on R1 and R3 are the offset
rows' figures, and the gain at 1 uA against a power-up with no mismatch exercises the ratio term
under light.

## What the benches print

Two command benches of `signoff/filam.toml`, each of which runs the decks at its corner:

- `model` (`python3 scripts/model_bench.py --points 10n,1u,10u --no-records`): the decks, the
  model and the transistor channel (`benches/channel.sp`) at 10 nA on R1, 1 uA on R2 and 10 uA
  on R3.
- `model_records` (`python3 scripts/model_bench.py --no-channel`): the decks, the sweep, the
  calibration records and the gain-trim records, with no channel transient. The planted model
  faults rerun this one.

A deck that both benches run at a corner on the same inputs runs once: the second copies the
first's run folder from `build/sim_cache` (`scripts/sim_cache.py`, keyed by the deck, the
corner's header and netlist, the kit files' sizes and times and ngspice's version), and its run
folder says so in `cached_from.txt`.

Figures:

- `error_pct`: |model - transistors| / transistors for V_HOLD - V_REF at 1 uA on R2, each on its
  own calibrated code. The model's value is the third held value after READY, read 10 us after
  its hold edge, as `benches/channel.sp` reads the transistors'. Row `model_agreement` (locked):
  at most 1 %.
- `error_r<k>_pct`: the same at each point, with the model running on the transistors'
  calibrated code from READY on (`+trim_force`). Without mismatch the calibration ends on a tie
  (the offset it trims is about 1 uV, the comparator's a few uV), so either code is right and two
  codes a step apart differ by 0.64 mV, 1.2 % at 10 nA (`doc/failures/model_trim_tie.md`). Rows
  `model_agree_r1`, `model_agree_r2`, `model_agree_r3`: at most 0.2 %. `error_own_r<k>_pct` is the
  same on the model's own code, printed only.
- `trim_diff_r<k>`: codes between the model's calibrated code and the transistors' at each
  point; `trim_diff` the worst of the points and `trim_diff_r13` the worse of R1's and R3's.
  Rows `model_trim_r2` and `model_trim_r1_r3`: at most 1.
- `sweep_slope_pct`: the worst |slope - 1| over 10 nA to 10 uA. Points are 20 a decade on every
  range that covers them (R1 10 to 110 nA, R2 100 nA to 1.1 uA, R3 1 to 11 uA). Every pair half
  a decade apart is judged, including pairs across a change of range, with each held value
  divided by its range's nominal resistance. Row `model_sweep_slope`: at most 4 %.
- `cal_r1_na`, `cal_r3_na`: the worst input-referred offset after calibration over 1,000
  power-ups with seeded mismatch: (HOLD - V_REF) at IPH = 0 over the range's model
  transimpedance. Rows `model_cal_r1` (at most 1 nA) and `model_cal_r3` (at most 60 nA).
- `cal_gain_pct`, `cal_gain_sigma_pct`: worst |gain error| and its sigma at 1 uA on R2 over the
  same power-ups; printed only.
- `cal_code_miss`: draws whose code lies more than one code from the model's ideal (the code
  that brings the later decisions' comparator input nearest zero on R1 with no mirror current);
  printed only.
- `gtrim_r1_pct`, `gtrim_r2_pct`, `gtrim_r3_pct`, `gtrim_r13_pct`: the production gain trim
  over 1,000 parts (The production gain trim, above): the worst |gain error| after the search
  at 100 nA on R1 (against 6 MOhm), 1 uA on R2 (600 kOhm) and 10 uA on R3 (60 kOhm), and the
  worse of R1 and R3. Rows `model_gtrim_r2` (at most 0.5 %) and `model_gtrim_r1_r3` (at most
  1 %).
- `params_tt_stale` (tt only): parameters in which the committed `model/params_tt.txt` differs
  from this run's `params.txt` by more than 1e-6 of the larger, or that only one of them has.
  Row `model_params_tt`: 0. `make params` regenerates the file (the model bench at tt, its
  `params.txt` copied over the committed one).

## Figures

Model, parameters from the extracted cores and the schematic blocks at each corner, against
the transistor channel with the extracted cores. Run: the benches `model` and `model_records`
in `signoff run signoff/filam.toml`, `.ci/run` on a clean clone of e4fa4f1 on two cores,
2026-12-24 02:08 to 03:38 UTC (every configuration SIGNOFF PASS).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| model on the transistors' code / transistors, V_HOLD - V_REF at 10 nA on R1, mV | 60.175 / 60.238 | 67.134 / 67.200 | 52.638 / 52.621 |
| error_r1_pct (row model_agree_r1, at most 0.2) | 0.1058 | 0.0989 | 0.0321 |
| model / transistors at 1 uA on R2, mV | 599.923 / 599.880 | 668.600 / 668.561 | 527.679 / 527.674 |
| error_r2_pct (row model_agree_r2) | 0.0072 | 0.0058 | 0.0009 |
| error_pct, each on its own code (row model_agreement, at most 1) | 0.0898 | 0.0058 | 0.1199 |
| model / transistors at 10 uA on R3, mV | 599.670 / 599.609 | 668.302 / 668.244 | 527.431 / 527.420 |
| error_r3_pct (row model_agree_r3) | 0.0102 | 0.0087 | 0.0020 |
| calibrated code, model / transistors (rows model_trim_r2, model_trim_r1_r3) | 32 / 31 at every point | 32 / 31 (R1), 32 / 32 (R2, R3) | 32 / 31 at every point |
| sweep_slope_pct | 0.85 | 0.56 | 1.13 |
| cal_r1_na, worst of 1,000 | 0.379 | 0.314 | 0.404 |
| cal_r3_na, worst of 1,000 | 18.7 | 13.3 | 24.0 |
| cal_gain_pct / cal_gain_sigma_pct | 2.16 / 0.532 | 2.17 / 0.531 | 2.14 / 0.533 |
| codes more than one from the ideal | 0 | 0 | 0 |
| gtrim_r2_pct / gtrim_r13_pct, 1,000 parts (rows model_gtrim_r2, model_gtrim_r1_r3, judged at tt) | 0.330 / 0.400 | 3.00 / 3.08 | 2.49 / 2.53 |
| params_tt_stale | 0 | | |

The gain-trim records draw each part's resistance about the typical process; at ss_cold and
ff_hot they are printed, not judged (the row's reason: those corners already are the process's
4-sigma ends, where the bench gtrim runs the search on the transistors), and there a part at
the span's end misses. The agreement rows compare the model run on the transistors' calibrated
code, since without mismatch the calibration ends on a tie (the comparator's input within a few
uV of zero between two codes), and one code is 0.64 mV, about 1 % at 10 nA; each side's own code
is printed too (`error_own_*`). The S/H deck integrates with gear and chgtol = 1e-17 C so that
its pedestal agrees with the channel's (`doc/failures/model_sh_pedestal.md`), and carries R1's
ADC residual (`doc/failures/gtrim_tap_adc_settle_r1.md`).

CPU: in that run the decks of each corner ran once, in `model_records` or `model`, whichever
reached them first; the other copied them (`cached_from.txt` in 6 of 6 of `model_records`'
deck folders at each corner). `doc/failures/ci_cpu_budget.md` has the benches' CPU time.

The worst slope pair at tt (same run) is 31.6 nA on R1 to 100 nA on R2, a change of range. At
tt, 992 of the 1,000 draws land on the ideal code and 8 land one code off, from the DAC units'
mismatch.

![transfer](model_transfer.png)

The model's full sweep at tt (lines and small marks) with the transistor channel's nine points
(black), from `signoff run signoff/filam.toml` in `.ci/run`, 2026-12-23
(`benches/slope.sp`, extracted cores; the CI run of 08:34 UTC), with the parameters of that
run's decks. The pairs that cross a change of
range (triangles) carry the ranges' resistor ratio.

![calibration](cal_record.png)

The search's code at each step for the first 40 draws, and the residuals of all 1,000 (model,
tt, the CI run of 08:34 UTC, the sigmas of `make model-sigmas` at 08:20 UTC).

Plots: `make model` writes both into `build/model`. The datasheet's copies add the transistor
points: `python3 scripts/model_plots.py --model build/model/model --slope
<run>/spec/slope/tt/run.log --offset <mismatch run>/spec/offset --startup
<model run>/channel_1u/startup.txt --out doc/datasheet`.

## Committed parameters

`model/params_tt.txt` is the `params.txt` of `signoff sim signoff/filam.toml model --corner tt`
(`make params`, 2026-12-23 08:31 UTC, on this design), which `make params` regenerates. `make model` and the logic bench
(`tests/rtl/`) run on it, and row `model_params_tt` fails when a circuit change moves any of
its values. The CI run of 08:34 UTC on a clean clone reproduced every value (params_tt_stale =
0).

## Planted faults

`tests/faults/bias_dac_one_unit.patch` draws the bias block's IB_DAC branch as one unit instead
of five, in `spice/filam_bias.spice`: 100 nA instead of 500 nA, so the DAC's units shrink to
2 nA and its range to a fifth. model_dac, now biased by filam_bias, prints the smaller table,
and the model's records leave the larger offsets untrimmed: row model_cal_r3 (at most 60 nA).
Run: the model bench at tt on a patched copy of the project (`patch -p1`, `make rtl layout`,
`signoff sim signoff/filam.toml model --corner tt -j 2`), 2026-12-23: the DAC's full scale
reads +-89.6 nA (+-616.3 nA without the fault), cal_r3_na 191.7 nA (13.8) and cal_r1_na
1.95 nA (0.39), so model_cal_r3 and model_cal_r1 both miss; model_params_tt misses too (153
parameters moved). The agreement stays at 0.013 % (601.40 against 601.32 mV), because the model
follows the circuit, and both sides calibrate to code 32.

`tests/faults/layout_r2_jumper_from_55.patch` draws R2's jumper over R3 from strip 55 instead of
56 in `layout/filam_tia_core.tcl`, which leaves R2 with eight units. With the patch, the
extracted core gives the model R2 = 120 kOhm, and `sweep_slope_pct` read 20.07 % at tt (row: at
most 4 %) in the CI run of 03:37 UTC, before these decks. In the CI run of 08:34 UTC both
faults of this page were caught (signoff's faults check, 6 of 6 caught); their figures under the
fault are in that run's fault logs, not recorded here. On the gain-trimmed core the patch draws
the jumper from strip -2 (R2 nine units, 154.7 kOhm), and the production trim then sets R2's
gain on a code on which R1 and R3 read 20 % high: the fault's row is model_gtrim_r1_r3, whose
records run at tt alone, so signoff reruns one corner for it (20.41 % against 1 %;
model_sweep_slope 16.9 % and model_gtrim_r2 7.64 % miss too; `signoff sim signoff/filam.toml
model_records --corner tt` on a patched copy, 2026-12-24, model).
