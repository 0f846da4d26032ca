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

## Block diagram

```
 VDD (photodiode cathode)
  |
 [PD]  IPH || 2 pF || junction (bench model)
  | IN (held at VREF)
 +-- filam_aicm -------------------------------------------------+
 | OTA (lvt PMOS pair, ~1.5 nA) --G--> MN_in (1) sinks IPH at IN   |
 |   Cc = 3 pF G-IN           MN_out (4) --4 IPH--> steering pair |
 | keep-alive ~8 nA into IN, 4 x that into MN_out   RUN: SUM       |
 |                                                  CAL: VDD       |
 +-------------------------------------------------|--------------+
                                                   v SUM
 +-- filam_tia ---------------------------------------------------+
 | folded-cascode op-amp (lvt pair, NMOS folding sinks FA/FB,      |
 |   low-voltage PMOS cascode mirror) -> PMOS common-source output |
 | R1 1.5 MOhm / R2 150 kOhm / R3 15 kOhm: one array of 15 kOhm    |
 |   res_high_po units, Kelvin force (to SUM) and sense switches   |
 +---- FA FB ^ ------------------------------------------ OUT ----+
             | trim current                              |
 filam_trimdac (6 bits + CAL half-LSB)      +------------+----------+
             ^ TRIM, CAL                    v                       v
 rtl/filam_ctrl.sv (sequence, SAR,     filam_sh: bootstrapped   filam_comp: lvt preamp
   RANGE sync, HRANGE)                 NMOS, C_H = 4 pF -> HOLD  + StrongARM, OUT vs VREF
 filam_bias: 1 uA in -> one mirrored current per block
```

Blocks, ports and signal conventions: `doc/interfaces.md`. Top netlist (wires only):
`spice/filam_channel.spice`. Design review record: `doc/design_review.rst`.

## Results

Run: `signoff run signoff/filam.toml` (and the two block configurations) in `.ci/run` on a
clean clone, 2026-12-23 02:26 to 02:42 UTC, at the corners tt (1.8 V, 27 C), ss_cold (ss,
1.62 V, 0 C, passives high) and ff_hot (ff, 1.98 V, 70 C, passives low); the mismatch rows
draw fixed-seed samples at tt. "Worst" is the worst over the corners, currents and samples
that the row names. Source: **extracted** means the channel (or the block) simulated with the
input mirror and transimpedance cores extracted from their drawn layout (Magic, capacitance
only) and the bias, trim DAC, S/H and comparator from their schematic (signoff prints "on the
schematic" for these runs, since those four blocks are not drawn); **schematic** means a
bench of an undrawn block alone.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Log-log slope, half-decade pairs, 10 nA to 10 uA, range changes included | within 4 % | 0.81 % | ff_hot, pair BD | extracted |
| Gain at 1 uA on 150 kOhm, typical (gain_typ) | 582 to 618 kOhm | 601.1 kOhm | tt | extracted |
| Gain at 1 uA on 150 kOhm, every corner | 480 to 720 kOhm | 528.7 to 670.3 kOhm | ff_hot, ss_cold | extracted |
| Offset after calibration, 1.5 MOhm range, 10 samples | within 1 nA | 0.156 nA | tt, sample 2 | extracted |
| Offset after calibration, 15 kOhm range, 10 samples | within 60 nA | 9.36 nA | tt, sample 1 | extracted |
| Offset before calibration (reported) | none | 0.83 nA (R1), 82.9 nA (R3) | tt, sample 8 | extracted |
| Phase margin, input loop at 10 nA / 10 uA | at least 45 deg | 51.7 / 85.1 deg | ff_hot | extracted |
| Phase margin, transimpedance loop R1 / R2 / R3 | at least 45 deg | 72.9 / 59.2 / 71.9 deg | ff_hot | extracted |
| Held-value droop over 100 us, both ends | at most 1 mV | 0.088 mV | ss_cold | schematic (S/H) |
| Supply ramp to first calibrated sample, 10 nA, 1 uA, 10 uA | within 1000 us | 859.0 us (measured) | every corner and current | extracted |
| Power, typical, 1.8 V, 1 uA, photodiode included | at most 90 uW | 47.3 uW | tt | extracted |
| Noise 10 Hz to 2.5 kHz at 10 nA on R1 (stretch, .noise) | 6 pA | 8.6 pA, **missed** | ff_hot | extracted |

The project's own rows, same run:

| Row | Limit | Worst | Source |
|---|---|---|---|
| comp_offset_sigma: comparator offset, latch included, 30 samples | sigma at most 0.4 mV | 0.131 mV | schematic |
| comp_az_start: comparator's start-up auto-zero after PRE_EN | at most 120 us | 51.1 us (ss_cold) | schematic |
| comp_az_resid: offset a +-10 mV decision leaves stored | at most 40 uV | 2.4 uV (ss_cold) | schematic |
| trim_dnl: trim DAC DNL under mismatch, 30 samples | at most 0.5 LSB | 0.17 LSB | schematic |
| tia_headroom: every saturated device of the mirror and op-amp | at least 50 mV | 79.8 mV (ff_hot) | extracted |
| r_ratio_sigma: R2/R3 ratio of the array alone, 30 samples | sigma at most 0.5 % | 0.22 % | schematic (array) |
| dark_stable: input loop in the dark, peak-to-peak | at most 0.1 nA | 0.0002 nA (ss_cold) | extracted |
| range_edge_hold: the hold at the edge that takes a range change | at most 0.5 % | 0.0056 % (ss_cold) | extracted |
| aicm_resid_sigma (`signoff/filam_aicm.toml`): mirror core's dark residual, 30 samples | sigma at most 0.13 nA | 0.098 nA | extracted |
| r23_ratio (`signoff/filam_tia.toml`): R2/R3 of the core | 9.9 to 10.1 | 10.001 | extracted |

Both drawn cores pass DRC (KLayout and Magic) and LVS: `signoff/filam_aicm.toml` and
`signoff/filam_tia.toml` end SIGNOFF PASS. `signoff/filam.toml` ends SIGNOFF OPEN: the rows of
the model, the logic bench, the reset test and the logic's flow are not built yet and stand
in `signoff/pending` with the stretch noise row.

Outside CI (its CPU budget), recorded: `make mismatch` runs the offset over 30 and the slope
over 10 mismatch samples at tt (`benches/mismatch.toml`, rows offset_r1_30, offset_r3_30,
slope_mc; every sample met: R1 at most 0.193 nA, abs(mean) + 3 sigma 0.265 nA; R3 at most
10.6 nA; slope at most 0.84 %; extracted; `doc/runs/offset_mc.md`). `make crossings` runs each
block's shortest bench and the channel at the four crossings beyond the corners; every row
for those corners holds (`doc/runs/crossings.md`).

The noise row is a stretch row: it gates nothing and stays listed in `signoff/pending`. Its bench
also prints an estimate of one held sample's noise (tracking band plus kT/C_H): 31 to 48 pA
over the corners; ngspice has no periodic noise analysis, so that figure is an estimate.

Planted faults (`tests/faults/`), each a patch applied to a copy and caught in the same run: the
trim DAC's MSB group one stack short (caught by trim_dnl), the op-amp sinks' bias reference
drawn as one unit instead of ten (tia_headroom), the op-amp's Miller capacitor drawn as 47 fF
instead of 4.1 pF in the layout script (pm_tia_r2, on the extracted core), and one unit of the
input mirror left unconnected in the layout script (LVS, `signoff/filam_aicm.toml`). Not written
yet: the logic fault and the model fault (they wait for the logic bench and the model) and the
Kelvin-sense fault (no row would catch it; `signoff/pending`).

## Two commands

Run the channel at typical (supply ramp, calibration and the first calibrated samples at 1 uA
on the 150 kOhm range; prints the held values, the gain, the power and the start-up time):

    make channel

Run the tests (the logic's Icarus test, the measurement scripts' tests, then `signoff run` on
every configuration in `signoff/`, as CI does):

    make test

## Sign-off

The project needs `signoff`, the sign-off tool installed on these machines (`signoff help`);
it judges every row of the specification (`signoff/filam.limits.toml`, a locked copy) from the
project's benches at the typical, slow-cold and fast-hot corners. The last line of a run is its
verdict, and only **SIGNOFF PASS** is signed off. Until then the run ends SIGNOFF OPEN, and
`signoff/pending` lists every row, block and planted fault that is not met or not built yet,
each with its reason; CI prints that list.

Other tools the checks run: ngspice 45 with XSPICE d_cosim, Icarus Verilog, Magic, Netgen,
KLayout (and its Python module in `$PYTHON_EXE`, for the layout pictures), Python 3 with
pytest, numpy and matplotlib, the SKY130 kit under `$PDK_ROOT`. `.ci/run` installs what is
missing and fails on any tool it cannot find.

## Layout of the repository

- `spice/`: one block a file, hand-written subcircuits with the reasons for their sizes.
- `layout/`: the drawn cores, one Magic Tcl script a cell (`make layout` writes their GDS).
- `scripts/`: the measurement and plot scripts of the datasheets.
- `rtl/filam_ctrl.sv`: the power-up sequence, trim search and range logic.
- `benches/`: ngspice decks, one a bench; `benches/lib/`: the shared bench pieces (the channel's
  bench fixture, the logic through d_cosim, the photodiode and ADC models).
- `signoff/`: the sign-off configuration, the locked limits and the pending list.
- `tests/`: the logic's Icarus test and its cases, the measurement scripts' tests, the planted
  faults.
- `doc/`: interfaces, design review record, recorded runs, block datasheets, design failures.
