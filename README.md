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
 | keep-alive 5 nA into IN, 20 nA into MN_out      RUN: SUM       |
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

All figures are from the **schematic** (no block is drawn yet), simulated in ngspice by
`signoff run signoff/filam.toml` on 2026-12-22 (21:47 to 21:52 UTC), at the corners tt (1.8 V,
27 C), ss_cold (ss, 1.62 V, 0 C, passives high) and ff_hot (ff, 1.98 V, 70 C, passives low);
offset rows over 10 fixed-seed mismatch samples at tt. "Worst" is the worst over the corners
and currents that the row names.

| Row | Limit | Worst (schematic) | Where |
|---|---|---|---|
| Log-log slope, half-decade pairs, 10 nA to 10 uA, range changes included | within 4 % | 0.93 % | ff_hot |
| Gain at 1 uA on 150 kOhm, typical (gain_typ) | 582 to 618 kOhm | 598.2 kOhm | tt |
| Gain at 1 uA on 150 kOhm, every corner | 480 to 720 kOhm | 526.2 to 667.8 kOhm | ff_hot, ss_cold |
| Offset after calibration, 1.5 MOhm range | within 1 nA | 0.58 nA | tt, sample 10 of 10 |
| Offset after calibration, 15 kOhm range | within 60 nA | 39.9 nA | tt, sample 7 of 10 |
| Offset before calibration (reported) | none | 0.80 nA (R1), 80.3 nA (R3) | tt, sample 2 |
| Phase margin, input loop at 10 nA / 10 uA | at least 45 deg | 62.1 / 89.2 deg | ff_hot |
| Phase margin, transimpedance loop R1 / R2 / R3 | at least 45 deg | 75.9 / 66.6 / 77.5 deg | ff_hot |
| Held-value droop over 100 us, both ends | at most 1 mV | 0.088 mV | ss_cold |
| Supply ramp to first calibrated sample, 10 nA, 1 uA, 10 uA | within 1000 us | 859 us | every corner and current |
| Power, typical, 1.8 V, 1 uA, photodiode included | at most 90 uW | 49.0 uW | tt |
| Noise 10 Hz to 2.5 kHz at 10 nA on R1 (stretch, .noise) | 6 pA | 10.4 pA, **missed** | ff_hot |

The noise row is a stretch row: it gates nothing and stays listed in `signoff/pending`. Its bench
also prints an estimate of one held sample's noise (tracking band plus kT/C_H): 38 to 57 pA
over the corners; ngspice has no periodic noise analysis, so that figure is an estimate.

Not built yet, and listed in `signoff/pending`: the real-number model and its agreement row, the
self-checking logic bench, the reset test as a sign-off bench, the logic's OpenROAD flow, the
layout of the input mirror and the transimpedance stage, and the planted faults that wait on
those parts. Two planted circuit faults are in (`tests/faults/`): the mirror drawn 1:3 (caught
by gain_typ) and the op-amp's Miller capacitor drawn 100 times too small (caught by pm_tia_r2).

The project's own rows (design-review runs, same run): trim DAC DNL under mismatch 0.17 LSB
(at most 0.5, 30 samples); every saturated device of the input mirror and op-amp keeps at least
73 mV above V_DSsat (at least 50, ff_hot); R2/R3 ratio sigma 0.22 % (at most 0.5, 30 samples);
the input loop in the dark settles with no burst (0 nA peak-to-peak, at most 0.1).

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

Other tools the checks run: ngspice 45 with XSPICE d_cosim, Icarus Verilog, Python 3 with
pytest, numpy and matplotlib, the SKY130 kit under `$PDK_ROOT`. `.ci/run` installs what is
missing and fails on any tool it cannot find.

## Layout of the repository

- `spice/`: one block a file, hand-written subcircuits with the reasons for their sizes.
- `rtl/filam_ctrl.sv`: the power-up sequence, trim search and range logic.
- `benches/`: ngspice decks, one a bench; `benches/lib/`: the shared bench pieces (the channel's
  bench fixture, the logic through d_cosim, the photodiode and ADC models).
- `signoff/`: the sign-off configuration, the locked limits and the pending list.
- `tests/`: the logic's Icarus test and its cases, the measurement scripts' tests, the planted
  faults.
- `doc/`: interfaces, design review record, recorded runs, block datasheets, design failures.
