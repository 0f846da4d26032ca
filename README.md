# Filam

Filam is a received-optical-power monitor channel for the digital diagnostics of an optical
transceiver chip, on SKY130 (1.8 V devices only). It turns a photodiode current of 10 nA to
10 uA into a held voltage, V_HOLD = V_REF + 4 x IPH x R_k, for the chip's shared ADC at
5 kS/s, keeps its log-log slope within 4 % of unity across three ranges, draws under 90 uW, and
cancels its own offset at power-up by a successive-approximation search of a trim code. A
static gain-trim code GTRIM, found at production test with a known 1 uA, sets R_k to 1.5 MOhm,
150 kOhm and 15 kOhm within 0.5 % at every corner: a tap of the feedback ladder that scales
every range alike.

Its input is an active current mirror: an OTA holds the photodiode node at V_REF and drives an
NMOS mirror of ratio 4. Calibration steers the mirror's output away from the transimpedance
stage rather than opening the input, so the input loop stays closed under light while the
offset is trimmed.

```
 photodiode (1 to 5 pF, cathode on VDD)
   | IN, held at VREF
 [filam_aicm]  OTA + NMOS mirror 1:4 --4 x IPH--> SUM ([filam_tia] op-amp, R1 || R_k, tap of R1) --> TAP
   ^ IB_A                                               ^ FA, FB      ^ RSEL, GA/GB       |         |
 [filam_bias] <- IBIAS 1 uA             [filam_trimdac] 6-bit trim    |                   v         v
   ^ STUP                                    ^ TRIM, CAL              |          [filam_comp]   [filam_sh] 4 pF
   |                                         |                        |         TAP vs VREF     --> HOLD (ADC)
 [rtl/filam_ctrl.sv] sequence, offset search, range, sample timing, GTRIM decode       | COMP      ^ SAMPLE
   CLK_CAL, CLK_S, RST_N, RANGE, GTRIM --> READY, HRANGE  <----------------------------+-----------+
```

The product datasheet, with the block diagram, pins, electrical characteristics, curves and
interface rules: `doc/datasheet/filam.md`. Blocks, ports and signal conventions:
`doc/interfaces.md`. Top netlist (wires only): `spice/filam_channel.spice`. Real-number model:
`model/filam_channel.sv` (`doc/datasheet/model.md`). Design review record:
`doc/design_review.rst`.

## Results

Run: `.ci/run` on a clean clone of commit e4fa4f1 with an empty HOME, pinned to two cores
(`taskset -c 0,1`, so `nproc` is 2, as on a 2-core CI machine), 2026-12-24 02:08 to 03:38 UTC,
exit 0. Every configuration ends **SIGNOFF PASS**: `signoff/filam.toml` (49 of 49 rows, 7 of 7
planted faults), `signoff/filam_aicm.toml` and `signoff/filam_tia.toml` (the clone had no
`../shared`, so signoff's lock check was not applicable there; in the project's checkout it
compares the locked limits). It took 90 minutes on the two cores, inside CI's 120, and
**172.5 CPU-minutes** of busy time on them (/proc/stat), **over the project's 150**: the
`signoff/pending` row ci_cpu_budget, with the three attempts that cut it from 312
(`doc/failures/ci_cpu_budget.md`). On 8 cores, `.ci/run` on a clean clone of a7285af (one
script refactor later, figures unchanged), empty HOME, 2026-12-24 03:49 to 04:22 UTC, exit 0,
every configuration SIGNOFF PASS, took 33 minutes and 200 CPU-minutes of machine busy time
(/proc/stat, all 8 cores; CPU time per run grows when all 8 are busy). The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V,
0 C, passives high) and ff_hot (ff, 1.98 V, 70 C, passives low). The channel's benches run at
GTRIM = 26, the nominal code, unless a row says otherwise; `gtrim` runs the production search
(codes 26, 9 and 48 at tt, ss_cold and ff_hot). The mismatch rows draw fixed-seed samples at
tt, and `dark_start_r1` at ss_cold and ff_hot. "Worst" is the worst over the corners, currents
and samples that the row names. After that commit came documents only (this README,
datasheets, failure notes) and the pending row.

Sources:
- **extracted**: the channel (or the block) simulated with the input mirror and
  transimpedance cores extracted from their drawn layout (Magic, capacitance only), and the
  bias, trim DAC, S/H and comparator from their schematic. signoff prints "on the schematic"
  for these runs, since four blocks are not drawn.
- **schematic**: a bench of an undrawn block alone.
- **model**: `model/filam_channel.sv` on the parameters that the block decks printed at that
  corner.
- **RTL**: the logic in Icarus.
- **flow**: the logic routed by OpenROAD.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Log-log slope, half-decade pairs, 10 nA to 10 uA, range changes included | within 4 % | 0.32 % | ss_cold | extracted |
| Gain at 1 uA on 150 kOhm, typical (gain_typ) | 582 to 618 kOhm | 599.9 kOhm | tt | extracted |
| Gain at 1 uA on 150 kOhm, every corner, nominal code | 480 to 720 kOhm | 527.7 to 668.6 kOhm | ff_hot, ss_cold | extracted |
| Offset after calibration, 1.5 MOhm range, at the first calibrated hold, 10 samples | within 1 nA | 0.159 nA | tt, sample 2 | extracted |
| Offset after calibration, 15 kOhm range, at the first hold on R3, 10 samples | within 60 nA | 14.85 nA | tt, sample 6 | extracted |
| Offset before calibration (reported) | none | 0.86 nA (R1), 86.0 nA (R3) | tt | extracted |
| Phase margin, input loop at 10 nA / 10 uA | at least 45 deg | 63.5 / 88.6 deg | ff_hot | extracted |
| Phase margin, transimpedance loop R1 / R2 / R3 | at least 45 deg | 85.5 / 81.2 / 82.0 deg | ff_hot | extracted |
| Held-value droop over 100 us, both ends | at most 1 mV | 0.088 mV | ss_cold | schematic (S/H) |
| Supply ramp to first calibrated sample, 10 nA, 1 uA, 10 uA | within 1000 us | 859.0 us (measured) | every corner and current | extracted |
| Power, typical, 1.8 V, 1 uA, photodiode included | at most 90 uW | 47.5 uW (analog); 49.1 uW with the logic's 1.67 uW (flow, slow corner) | tt | extracted, flow |
| Model against transistors, (V_HOLD - V_REF) at 1 uA on R2 (model_agreement) | at most 1 % | 0.120 % | ff_hot | model, extracted |
| Logic bench around the model (logic_bench) | 0 failures | 0 | | RTL, model |
| Unknown outputs after reset (logic_reset) | 0 | 0 | | RTL |
| Routing and antenna violations (flow_violations) | 0 | 0 | | flow |
| Setup slack, slow and fast, 5 % derate (flow_setup_slack) | at least 0 ns | 997.4 ns | slow | flow |
| Hold slack, slow and fast, 5 % derate (flow_hold_slack) | at least 0 ns | 0.226 ns | fast | flow |
| Noise 10 Hz to 2.5 kHz at 10 nA on R1 (stretch, .noise) | 6 pA | 8.59 pA, **missed** | ff_hot | extracted |

The project's own rows, same run:

| Row | Limit | Worst | Source |
|---|---|---|---|
| gtrim_r2: the production search's trimmed gain at 1 uA on R2 against 600 kOhm | within 0.5 % | 0.327 % (ss_cold) | extracted |
| gtrim_r1 / gtrim_r3: R1 at 100 nA and R3 at 10 uA on R2's code, against 6 MOhm and 60 kOhm | within 1 % | 0.310 / 0.372 % (ss_cold) | extracted |
| ladder_step_max / ladder_step_min (`signoff/filam_tia.toml`): the ladder's steps | at most 0.75 % / at least 0.25 % | 0.7465 % (ff_hot) / 0.5076 % (ss_cold) | extracted |
| pm_tia_r1 / r2 / r3_code_ends: the transimpedance loop at GTRIM 0 and 64 | at least 45 deg | 77.3 / 72.2 / 74.9 deg (ff_hot, code 64) | extracted |
| model_gtrim_r2 / model_gtrim_r1_r3: the model's production search over 1,000 seeded parts | within 0.5 / 1 % | 0.330 / 0.400 % (tt) | model |
| dark_start_r1: R1 at the first calibrated hold after a power-up in the dark, 5 samples each at ss_cold and ff_hot, 2 and 5 pF photodiode | at most 1 nA | 0.364 nA (ss_cold, 5 pF) | extracted |
| pm_input_10n_5pf / pm_input_10u_5pf: input loop with a 5 pF photodiode | at least 45 deg | 53.2 / 88.5 deg (ff_hot) | extracted |
| release_kick: G's excursion when CAL falls, 10 nA | at most 10 mV | 6.40 mV (ff_hot) | extracted |
| release_first_hold: the first calibrated hold at 10 nA against the settled one | at most 0.3 % | 0.077 % (ff_hot) | extracted |
| model_sweep_slope: the model's worst half-decade slope over 10 nA to 10 uA, 20 points a decade, every covering range | at most 4 % | 1.13 % (ff_hot) | model |
| model_cal_r1 / model_cal_r3: worst offset after calibration, 1,000 seeded power-ups | at most 1 / 60 nA | 0.404 / 24.0 nA (ff_hot) | model |
| model_agree_r1 / r2 / r3: model against transistors at 10 nA on R1, 1 uA on R2, 10 uA on R3, on the transistors' code | at most 0.2 % | 0.106 / 0.007 / 0.010 % (tt) | model, extracted |
| model_trim_r2, model_trim_r1_r3: the model's calibrated code against the transistors' | at most 1 code | 1 / 1 (tt) | model, extracted |
| model_params_tt: parameters in which model/params_tt.txt differs from the bench at tt | 0 | 0 | model |
| comp_offset_sigma: comparator offset, latch included, 30 samples | sigma at most 0.4 mV | 0.131 mV | schematic |
| comp_az_start: comparator's start-up auto-zero after PRE_EN | at most 120 us | 51.1 us (ss_cold) | schematic |
| comp_az_resid: offset a +-10 mV decision leaves stored | at most 40 uV | 2.4 uV (ss_cold) | schematic |
| trim_dnl: trim DAC DNL under mismatch, 30 samples | at most 0.5 LSB | 0.17 LSB | schematic |
| tia_headroom: every saturated device of the mirror and op-amp | at least 50 mV | 100.5 mV (ff_hot) | extracted |
| r_ratio_sigma: R2/R3 ratio of the array alone, 30 samples | sigma at most 0.5 % | 0.21 % | schematic (array) |
| dark_stable: input loop in the dark, peak-to-peak | at most 0.1 nA | 0.00002 nA (ss_cold) | extracted |
| range_edge_hold: the hold at the edge that takes a range change | at most 0.5 % | 0.082 % (ss_cold) | extracted |
| aicm_resid_sigma (`signoff/filam_aicm.toml`): mirror core's dark residual, 30 samples | sigma at most 0.13 nA | 0.075 nA | extracted |
| r23_ratio (`signoff/filam_tia.toml`): R2/R3 of the core | 9.9 to 10.1 | 10.0019 (ss_cold) | extracted |
| kelvin_sense_r3 (`signoff/filam_tia.toml`): R3's force-switch drop kept out of the gain, 44 uA | at least 1 mV | 4.58 mV (ff_hot) | extracted |

Both drawn cores pass DRC (KLayout and Magic), LVS, and the kit's antenna rules (Magic,
`make antenna`, 0 violations each; the sign-off runs none). `signoff/pending` holds the
stretch noise row, which gates nothing (its reason says what makes the noise,
`doc/runs/noise_breakdown.md`), ci_cpu_budget, the CI run's CPU time over the project's
150 CPU-minutes, and review_F1 to review_F3, the design review's faults in the start-up and the
READY phase that are not mended yet.

Outside CI (its CPU budget), recorded:
- `make mismatch` runs the offset over 30 mismatch samples and the slope over 10, at tt
  (`benches/mismatch.toml`, rows offset_r1_30, offset_r3_30 and slope_mc; extracted;
  `doc/runs/offset_mc.md`, 2026-12-23 08:10 UTC). Every sample met: R1 at the first
  calibrated hold at most 0.269 nA, with abs(mean) + 3 sigma 0.351 nA; R3 at most 12.0 nA;
  slope at most 0.98 %. That run was of the channel before the gain trim and the logic's S/H
  hold during calibration; it was not rerun.
- `make crossings` runs each block's shortest bench, and the channel, at the four crossings
  beyond the corners, and exits 0: every row that applies there holds (`doc/runs/crossings.md`;
  its block and channel tables are of the core before the gain trim, its gain-trim table of the
  trimmed core, 2026-12-23 16:43 UTC; neither rerun after the logic's S/H hold during
  calibration, now in 731d209).
- `make model` runs the model alone on the committed tt parameters, in seconds.
- `make params` regenerates `model/params_tt.txt` from the bench model_records at tt (row
  model_params_tt fails until a circuit change is followed by it).
- `make model-sigmas` runs the block mismatch runs behind the model's calibration sigmas
  (`doc/runs/model_sigmas.md`).
- `make flow` runs the logic's flow alone; `make antenna` the antenna check alone.
- A wire-resistance extraction of the transimpedance core (scratch, never a gate):
  `doc/runs/tia_kelvin_rx.md`, R2/R3 within 0.018 % of the capacitance-only figure.

The noise row is a stretch row. Its bench also prints an estimate of one held sample's noise
(tracking band plus kT/C_H): 31 to 48 pA over the corners. ngspice has no periodic noise
analysis, so that figure is an estimate.

Planted faults (`tests/faults/`), each a patch applied to a copy, all caught in the run above:

| Fault | Caught by |
|---|---|
| The trim DAC's MSB group one stack short | trim_dnl |
| The op-amp sinks' bias reference drawn as one unit instead of ten | tia_headroom |
| The bias block's IB_DAC branch one unit instead of five | model_cal_r3: the model's figure, with model_dac's table from the bias block |
| The Miller capacitor drawn as 47 fF instead of 4.1 pF, in the layout script | pm_tia_r2, on the extracted core |
| R2's jumper over R3 drawn from the wrong strip, so R2 has nine units, in the layout script | model_gtrim_r1_r3 (a tt row): the model's figure, with the model's parameters from the extracted core |
| A range code taken from one CLK_S sample instead of two, in the RTL | logic_bench |
| GTRIM taken as the tap index without the clamp to tap 64, in the RTL | logic_bench |
| One unit of the input mirror left unconnected, in the layout script | LVS, `signoff/filam_aicm.toml` |
| Every Kelvin sense switch drawn onto SUM, in the layout script | kelvin_sense_r3, `signoff/filam_tia.toml` |
| Two taps of the gain trim's tree swapped (P20 and P22's gates on each other's lines), in the layout script | ladder_step_min, `signoff/filam_tia.toml` |

## Two commands

Run the channel at typical (supply ramp, calibration and the first calibrated samples at 1 uA
on the 150 kOhm range; prints the held values, the gain, the power and the start-up time):

    make channel

Run the tests (the logic's Icarus benches, the measurement scripts' tests, the antenna check
on each drawn cell, then `signoff run` on every configuration in `signoff/`, as CI does; the
model, the logic bench and the logic's OpenROAD flow run there as benches):

    make test

## Sign-off

The project needs `signoff`, the sign-off tool installed on these machines (`signoff help`);
it judges every row of the specification (`signoff/filam.limits.toml`, a locked copy) from the
project's benches at the typical, slow-cold and fast-hot corners. The last line of a run is its
verdict, and only **SIGNOFF PASS** is signed off. Until then the run ends SIGNOFF OPEN, and
`signoff/pending` lists every row, block and planted fault that is not met or not built yet,
each with its reason; CI prints that list.

Other tools the checks run: ngspice 45 with XSPICE d_cosim, Icarus Verilog, Magic, Netgen,
KLayout (and its Python module in `$PYTHON_EXE`, for the layout pictures), OpenROAD, Yosys and
OpenROAD-flow-scripts (`$FLOW_HOME`, platform sky130hd), Python 3 with pytest, numpy and
matplotlib, the SKY130 kit under `$PDK_ROOT`. `.ci/run` installs what is
missing and fails on any tool it cannot find.

## Layout of the repository

- `spice/`: one block a file, hand-written subcircuits with the reasons for their sizes.
- `layout/`: the drawn cores, one Magic Tcl script a cell (`make layout` writes their GDS).
- `scripts/`: the measurement and plot scripts of the datasheets.
- `rtl/filam_ctrl.sv`: the power-up sequence, trim search and range logic.
- `model/`: the channel's real-number model, its runner, and the tt parameters that the model
  bench generated.
- `flow/`: the logic's configuration for the stock OpenROAD flow.
- `benches/`: ngspice decks, one a bench; `benches/lib/`: the shared bench pieces (the channel's
  bench fixture, the logic through d_cosim, the photodiode and ADC models); `benches/model/`:
  the block decks that print the model's parameters.
- `signoff/`: the sign-off configuration, the locked limits and the pending list.
- `tests/`: the logic's Icarus benches and their cases, the measurement scripts' tests, the
  planted faults.
- `doc/`: interfaces, design review record, recorded runs, block datasheets, design failures.
