# Filam

Filam is a received-optical-power monitor channel for the digital diagnostics of an optical
transceiver chip, on SKY130 (1.8 V devices only). It turns a photodiode current of 10 nA to
10 uA into a held voltage, V_HOLD = V_REF + 4 x IPH x R_k, for the chip's shared ADC at
5 kS/s, keeps its log-log slope within 4 % of unity across three ranges, draws under 90 uW, and
cancels its own offset at power-up by a successive-approximation search of a trim code.

Its input is an active current mirror: an OTA holds the photodiode node at V_REF and drives an
NMOS mirror of ratio 4. Calibration steers the mirror's output away from the transimpedance
stage rather than opening the input, so the input loop stays closed and settled under light
while the offset is trimmed.

```
 photodiode (1 to 5 pF, cathode on VDD)
   | IN, held at VREF
 [filam_aicm]  OTA + NMOS mirror 1:4 --4 x IPH--> SUM ([filam_tia] op-amp + Rf 1.5 M / 150 k / 15 k) --> OUT
   ^ IB_A                                               ^ FA, FB            ^ RSEL     |            |
 [filam_bias] <- IBIAS 1 uA             [filam_trimdac] 6-bit trim          |          v            v
   ^ STUP                                    ^ TRIM, CAL                    |   [filam_comp]   [filam_sh] 4 pF
   |                                         |                              |     OUT vs VREF    --> HOLD (ADC)
 [rtl/filam_ctrl.sv] sequence, trim search, range, sample timing -----------+       | COMP        ^ SAMPLE
   CLK_CAL, CLK_S, RST_N, RANGE --> READY, HRANGE        <---------------------------+-------------+
```

The product datasheet, with the block diagram, pins, electrical characteristics, curves and
interface rules: `doc/datasheet/filam.md`. Blocks, ports and signal conventions:
`doc/interfaces.md`. Top netlist (wires only): `spice/filam_channel.spice`. Real-number model:
`model/filam_channel.sv` (`doc/datasheet/model.md`). Design review record:
`doc/design_review.rst`.

## Results

Run: `.ci/run` on a clean clone of commit 37d04b0 with an empty HOME, 2026-12-23 08:34 to
08:45 UTC (11 minutes on 8 cores, 70 CPU-minutes of machine busy time read from /proc/stat).
Every configuration ends **SIGNOFF PASS**: `signoff/filam.toml`, `signoff/filam_aicm.toml` and
`signoff/filam_tia.toml`. After it came documents and one measurement-script change (a shared
mean and sigma); `.ci/run` on a clean clone of c9ceae8, 08:52 to 09:03 UTC, 72 CPU-minutes, ended
SIGNOFF PASS on all three again with the same figures (the model's read to the last digit). The corners are tt
(1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, passives high) and ff_hot (ff, 1.98 V, 70 C, passives
low). The mismatch rows draw fixed-seed samples at tt, and `dark_start_r1` at ss_cold and
ff_hot. "Worst" is the worst over the corners, currents and samples that the row names.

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
| Log-log slope, half-decade pairs, 10 nA to 10 uA, range changes included | within 4 % | 0.81 % | ff_hot | extracted |
| Gain at 1 uA on 150 kOhm, typical (gain_typ) | 582 to 618 kOhm | 601.1 kOhm | tt | extracted |
| Gain at 1 uA on 150 kOhm, every corner | 480 to 720 kOhm | 528.7 to 670.3 kOhm | ff_hot, ss_cold | extracted |
| Offset after calibration, 1.5 MOhm range, at the first calibrated hold, 10 samples | within 1 nA | 0.145 nA | tt, sample 7 | extracted |
| Offset after calibration, 15 kOhm range, at the first hold on R3, 10 samples | within 60 nA | 11.95 nA | tt, sample 10 | extracted |
| Offset before calibration (reported) | none | 0.83 nA (R1), 82.6 nA (R3) | tt | extracted |
| Phase margin, input loop at 10 nA / 10 uA | at least 45 deg | 63.5 / 88.6 deg | ff_hot | extracted |
| Phase margin, transimpedance loop R1 / R2 / R3 | at least 45 deg | 72.6 / 60.5 / 72.6 deg | ff_hot | extracted |
| Held-value droop over 100 us, both ends | at most 1 mV | 0.088 mV | ss_cold, ff_hot | schematic (S/H) |
| Supply ramp to first calibrated sample, 10 nA, 1 uA, 10 uA | within 1000 us | 859.0 us (measured) | every corner and current | extracted |
| Power, typical, 1.8 V, 1 uA, photodiode included | at most 90 uW | 47.4 uW (analog); 48.8 uW with the logic's 1.42 uW (flow, slow corner) | tt | extracted, flow |
| Model against transistors, (V_HOLD - V_REF) at 1 uA on R2 (model_agreement) | at most 1 % | 0.120 % | ff_hot (own codes, a tie) | model, extracted |
| Logic bench around the model (logic_bench) | 0 failures | 0 | | RTL, model |
| Unknown outputs after reset (logic_reset) | 0 | 0 | | RTL |
| Routing and antenna violations (flow_violations) | 0 | 0 | | flow |
| Setup slack, slow and fast, 5 % derate (flow_setup_slack) | at least 0 ns | 997.4 ns | slow | flow |
| Hold slack, slow and fast, 5 % derate (flow_hold_slack) | at least 0 ns | 0.218 ns | fast | flow |
| Noise 10 Hz to 2.5 kHz at 10 nA on R1 (stretch, .noise) | 6 pA | 8.58 pA, **missed** | ff_hot | extracted |

The project's own rows, same run:

| Row | Limit | Worst | Source |
|---|---|---|---|
| dark_start_r1: R1 at the first calibrated hold after a power-up in the dark, 5 samples each at ss_cold and ff_hot, 2 and 5 pF photodiode | at most 1 nA | 0.381 nA (ss_cold, 5 pF) | extracted |
| pm_input_10n_5pf / pm_input_10u_5pf: input loop with a 5 pF photodiode | at least 45 deg | 53.2 / 88.5 deg (ff_hot) | extracted |
| release_kick: G's excursion when CAL falls, 10 nA | at most 10 mV | 6.40 mV (ff_hot) | extracted |
| release_first_hold: the first calibrated hold at 10 nA against the settled one | at most 0.3 % | 0.084 % (ff_hot) | extracted |
| model_sweep_slope: the model's worst half-decade slope over 10 nA to 10 uA, 20 points a decade, every covering range | at most 4 % | 0.59 % (tt) | model |
| model_cal_r1 / model_cal_r3: worst offset after calibration, 1,000 seeded power-ups | at most 1 / 60 nA | 0.391 (tt) / 19.4 nA (ff_hot) | model |
| model_agree_r1 / r2 / r3: model against transistors at 10 nA on R1, 1 uA on R2, 10 uA on R3, on the transistors' code | at most 0.2 % | 0.006 % (ss_cold) / 0.001 % / 0.002 % | model, extracted |
| model_trim_r2, model_trim_r1_r3: the model's calibrated code against the transistors' | at most 1 code | 1 (ff_hot, a tie) | model, extracted |
| model_params_tt: parameters in which model/params_tt.txt differs from the bench at tt | 0 | 0 | model |
| comp_offset_sigma: comparator offset, latch included, 30 samples | sigma at most 0.4 mV | 0.132 mV | schematic |
| comp_az_start: comparator's start-up auto-zero after PRE_EN | at most 120 us | 51.1 us (ss_cold) | schematic |
| comp_az_resid: offset a +-10 mV decision leaves stored | at most 40 uV | 2.4 uV (ss_cold) | schematic |
| trim_dnl: trim DAC DNL under mismatch, 30 samples | at most 0.5 LSB | 0.17 LSB | schematic |
| tia_headroom: every saturated device of the mirror and op-amp | at least 50 mV | 97.4 mV (ss_cold) | extracted |
| r_ratio_sigma: R2/R3 ratio of the array alone, 30 samples | sigma at most 0.5 % | 0.22 % | schematic (array) |
| dark_stable: input loop in the dark, peak-to-peak | at most 0.1 nA | 0 nA | extracted |
| range_edge_hold: the hold at the edge that takes a range change | at most 0.5 % | 0.079 % (ss_cold) | extracted |
| aicm_resid_sigma (`signoff/filam_aicm.toml`): mirror core's dark residual, 30 samples | sigma at most 0.13 nA | 0.075 nA | extracted |
| r23_ratio (`signoff/filam_tia.toml`): R2/R3 of the core | 9.9 to 10.1 | 10.0007 | extracted |
| kelvin_sense_r3 (`signoff/filam_tia.toml`): R3's force-switch drop kept out of the gain, 44 uA | at least 1 mV | 4.58 mV (ff_hot) | extracted |

Both drawn cores pass DRC (KLayout and Magic), LVS, and the kit's antenna rules (Magic,
`make antenna`, 0 violations each; the sign-off runs none). `signoff/pending` holds only the
stretch noise row, which gates nothing; its reason says what makes the noise
(`doc/runs/noise_breakdown.md`).

Outside CI (its CPU budget), recorded:
- `make mismatch` runs the offset over 30 mismatch samples and the slope over 10, at tt
  (`benches/mismatch.toml`, rows offset_r1_30, offset_r3_30 and slope_mc; extracted;
  `doc/runs/offset_mc.md`, 2026-12-23 08:10 UTC). Every sample met: R1 at the first
  calibrated hold at most 0.269 nA, with abs(mean) + 3 sigma 0.351 nA; R3 at most 12.0 nA;
  slope at most 0.98 %.
- `make crossings` runs each block's shortest bench, and the channel, at the four crossings
  beyond the corners, and exits 0: every row that applies there holds (`doc/runs/crossings.md`).
- `make model` runs the model alone on the committed tt parameters, in seconds.
- `make params` regenerates `model/params_tt.txt` from the model bench at tt (row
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
| R2's jumper over R3 drawn from the wrong strip, so R2 has eight units, in the layout script | model_sweep_slope: the model's figure, with the model's parameters from the extracted core |
| A range code taken from one CLK_S sample instead of two, in the RTL | logic_bench |
| One unit of the input mirror left unconnected, in the layout script | LVS, `signoff/filam_aicm.toml` |
| Every Kelvin sense switch drawn onto SUM, in the layout script | kelvin_sense_r3, `signoff/filam_tia.toml` |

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
