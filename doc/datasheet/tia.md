# filam_tia — transimpedance stage

The transimpedance stage holds the summing node SUM at VREF and turns the 4 x IPH that the
input mirror sinks from it into OUT = VREF + 4 x IPH x R_k on one of three ranges. Netlists:
`spice/filam_tia_core.spice` (the drawn cell `filam_tia_core`, with its feedback units
`filam_runit`, one 15 kOhm res_high_po_1p41 of l = 64.1, and `filam_r10`) and the product's
wrapper `spice/filam_tia.spice` (ties SNSN to SNS). Layout: `layout/filam_tia_core.tcl`
(Magic, the kit's device generators); `make layout` writes `build/gds/filam_tia_core.gds`.
Sign-off of the block alone: `signoff/filam_tia.toml`.

## Ports

Subcircuits `filam_tia VDD VSS SUM VREF OUT FA FB RSEL1 RSEL2 RSEL3 IB_OP1 IB_OP2` and
`filam_tia_core VDD VSS SUM VREF OUT FA FB RSEL1 RSEL2 RSEL3 IB_OP1 IB_OP2 SNSN SNS`.

| Port | Role |
|---|---|
| VDD, VSS | supply, 1.62 to 1.98 V |
| SUM | summing node, held at VREF (0.5 V); the input mirror sinks 4 x IPH from it, through the selected range's force switch |
| VREF | the chip's 0.5 V reference: the op-amp's non-inverting input (gate of M2) |
| OUT | VREF + 4 x IPH x R_k, 0.5 to 1.16 V on every range; drives the S/H and the comparator |
| FA, FB | the op-amp's folding nodes (0.15 to 0.5 V): current into FA lowers OUT, into FB raises it (the trim DAC's outputs) |
| RSEL1, RSEL2, RSEL3 | one-hot range select, R1, R2, R3; each enters through two inverters on the block's VDD |
| IB_OP1 | filam_bias sinks 2 uA from the PMOS diode MPd here |
| IB_OP2 | filam_bias sources 1 uA into the NMOS diode MNd here |
| SNSN, SNS | core only: the Kelvin sense switches' common node and the gate of M1 (the op-amp's inverting input); the wrapper ties them, the loop bench opens that wire |

## Function

A two-stage Miller op-amp closes the loop through one of three ranges of one resistor array:
R1 = 100 units (1.5 MOhm), R2 = 10 (150 kOhm), R3 = 1 (15 kOhm). Each range's end K_k reaches
SUM through a force switch, which carries the 4 x IPH, and the op-amp's inverting input SNS
through a sense switch, which carries none (Kelvin), so no switch resistance is in any gain.

The op-amp: an lvt PMOS pair (4 uA tail) folded into NMOS sinks at FA and FB (3 uA each), NMOS
cascodes, and a low-voltage PMOS cascode mirror whose output X is referred to VDD (X sits at
VDD - V_SG of the mirror device MM at balance); a PMOS common-source output MPO, ratioed 10:1
to MM so that its standby current is set by the ratio at every corner, with a 6 uA NMOS sink;
Miller Cc with a nulling resistor Rz from X to OUT. Polarity: SNS is the inverting input (M1);
FA is the folding node under M2 (the VREF side) and FB the one under M1, which is why current
into FA lowers OUT and current into FB raises it.

## Sizes and their reasons

The same reasons stand, short, beside the devices in the netlist.

| Device | Size | Reason |
|---|---|---|
| bias diodes MPd, MNd | PMOS 4/2; NMOS 2/4 | IB_OP1's 2 uA at W/L = 2, L = 2 for matching; W = 2, L = 4 is the NMOS sinks' unit at IB_OP2's 1 uA |
| tail MTa, MTb | 2 fingers of 4/2 | 4 uA, twice the diode |
| lvt pair M1, M2 | four fingers of 5/1 each (W/L = 20, 20 um2), placed M1 M2 M2 M1 | sigma V_os ~2 mV, inside the +-16 mV trim span at 5 sigma; 2 uA near weak inversion, g_m1 ~45 uS; lvt leaves tail headroom at 0.5 V common mode |
| folding sinks MFA, MFB | 3 units each, two fingers of 3/4, placed MFA MFB MFB MFA | 3 uA each; about 0.65 uA is left for each cascode branch |
| NMOS cascodes MCA, MCB | 4/1 | the mirror's diode side on M1's branch, its output X on M2's |
| PMOS cascode mirror: MMD, MMX (regular V_T), MKD, MKX (lvt) | 4/1 each, whole and side by side | MM sets X = VDD - V_SG(MM); lvt cascodes keep V_SD(MK) = V_SG(MM) - V_SD(MM) positive at every corner; halves would shift both thresholds and leave the diode-side cascode under 50 mV of headroom at ff_hot (`doc/failures/tia_mirror_halves_headroom.md`) |
| VCN diode MNvc | 0.5/4 at 1 uA | ~50 x the cascodes' current density: a few hundred mV above a cascode's V_GS, which puts the folding nodes near 0.3 V, above the sinks' V_DSsat and below the pair's drain limit, tracking V_T |
| VCP diode MPvp | 1/4, regular V_T, at 1 uA | V_SD(MM) = V_SG(MPvp) - V_SG(MK), about 0.3 V |
| output MPO | 10 x MM: eight fingers of 5/1 | ~6.5 uA standby by ratio; 50 uA at OUT = 1.16 V, VDD = 1.62 V |
| output sink MNO | 6 units, two fingers of 6/4 | 6 uA |
| Cc | four 22.5 um MIM units, 2 x 2, ~4 pF | GBW = g_m1 / (2 pi Cc), about 1.8 MHz, below the output pole with the S/H tracking (g_mo / 4.5 pF); a MIM unit is at most 30 um a side |
| Rz | res_high_po_1p41, 41.8 um drawn, l = 41.96 | ~10 kOhm, about 1/g_mo |
| feedback unit | res_high_po_1p41, 1.41 um wide, 63.94 um drawn body (l = 64.1 extracted) | 254.8 Ohm of heads + 230.05 Ohm/um = 15.0 kOhm (tt); one unit repeated, so every range ratio is a count; two dummies at each end |
| Cf1 | four 15.8 um MIM units, 2 x 2, 2 pF | puts R1's time constant at 3 us (calibration needs under 8 us) and cancels SUM's pole |
| Cf2, Cf3 | one plate each, 22.4 um (1 pF) and 15.8 um (0.5 pF) | phase only |
| force switches SF1, SF2, SF3 | W = 1, 2, 10 um, L = 0.15 | scaled to each range's current (0.44, 4.4, 44 uA): 0.5 to 8.9 mV between the resistor's end and SUM at the top of each range (tia_kelvin, extracted), kept out of the gain by the sense path |
| sense switches SS1..SS3 | 0.5/0.15 | carry no current |
| range inverters | nfet 0.5/0.15, pfet 1/0.15 | two a range, RSkB then RSkT = RSELk |

## Layout

![layout](tia_layout.png)

(Generated: `$PYTHON_EXE scripts/layout_png.py build/gds/filam_tia_core.gds
doc/datasheet/tia_layout.png --size 1000`, from the GDS that `make layout` writes.)

378 x 111 um (41,813 um2). From the top:

- One row of the 41 generated transistors (54 fingers), every guard ring's lower edge on one
  line. Each source/drain strip, gate contact and guard ring drops a metal2 stub straight down
  to the channel.
- A routing channel of 31 metal3 tracks, one a net, 0.8 um apart; every port is labelled on its
  own track, in the schematic's port order.
- The feedback array: 115 identical res_high_po_1p41 units (1.41 um wide, 63.94 um drawn body,
  extracted l = 64.1) in one row under one guard ring: two dummies at each end (both heads and
  the ring on VSS), R1's hundred in two halves of fifty, R2's ten in the middle as five, R3's
  unit, five. Every range thus shares one centroid, and all K ends (strips 51, 57, 62) and the
  OUT ends of R1 and R2 (63, 52) are in the middle, under the Kelvin switches and the range
  inverters, which sit in the transistor row just above. Series joins are metal1 between heads;
  R1's halves and R2's halves are joined by metal2 over the heads.
- Rz (one res_high_po_1p41, 41.8 um drawn, l = 41.96) and the MIMs: Cc as a 2 x 2 array of
  22.5 um units, Cf1 as a 2 x 2 array of 15.8 um units (a cap_mim_m3_1 unit is at most 30 um a
  side, so these two are arrays by necessity), Cf2 (22.4 um) and Cf3 (15.8 um) as single
  plates: Cf1..Cf3 and Cc set only phase and time constants, no ratio, so plain plates serve.
  Resistor heads and MIM plates rise to the channel on metal4.

Matching: the lvt pair as halves (two fingers of W = 5 each) placed M1 M2 M2 M1; the folding
sinks as halves (W = 3) placed MFA MFB MFB MFA; the PMOS cascode mirror's pairs whole (W = 4)
and side by side, MKD MKX then MMX MMD (`doc/failures/tia_mirror_halves_headroom.md` gives why
they are not split). The substrate has one ground (VSS): every NMOS ring, the array's ring and
Rz's ring; every PMOS ring (its n-well) is on VDD.

The schematic is written one instance a drawn finger (Magic extracts one device a finger and the
models' thresholds follow a finger's W), so the schematic and the extracted core have the same
operating point: `tia_op` gives 97.435 mV (ss_cold) and 79.84 mV (ff_hot) on both.

Extracted capacitance (`parasitics = "c"`): 1.25 pF of wiring in all, most of it the MIMs' own
fringe (X to ZC 188 fF beside Cc's 4.1 pF, OUT to K1 118 fF beside Cf1's 2 pF); SUM 30 fF,
SNS 11 fF, SNSN 23 fF, X 244 fF in all.

## Sign-off of the block alone

`signoff run signoff/filam_tia.toml -j 2 --out build/tia/signoff_run`, 2026-12-22 23:52 UTC,
**extracted**: `SIGNOFF PASS filam_tia: 5 passed; not applicable: lef, rebuilt, goals, faults`
(DRC clean in KLayout and Magic, LVS match, extraction, the row met at every corner).

Row `r23_ratio` (bench `benches/tia_gain.sp`: the core alone, bench bias 2 uA and 1 uA, VREF
through 10 kOhm, each range's resistance as the slope of OUT between two currents drawn from
SUM, OUT 0.56 to 1.1 V on every range):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| R1, kOhm | 1504.05 | 1677.32 | 1323.14 |
| R2, kOhm | 150.404 | 167.730 | 132.312 |
| R3, kOhm | 15.0397 | 16.772 | 13.2305 |
| R1/R2 | 10.0001 | 10.0001 | 10.0002 |
| R2/R3 (row: 9.9 to 10.1) | 10.0005 | 10.0006 | 10.0005 |

Row `kelvin_sense_r3` (bench `benches/tia_kelvin.sp`: the wrapper, the same bias, each range at
the top of its current, OUT ~1.16 V) reads V(SNS) - V(SUM), the force switch's drop that the
sense switch keeps out of the gain. **Extracted**, `signoff sim signoff/filam_tia.toml
tia_kelvin --corner tt` (and `ss_cold`, `ff_hot`), 2026-12-23 03:25 UTC, tt / ss_cold / ff_hot:
R3 at 44 uA 5.40 / 8.87 / 4.58 mV (SF3 123 / 202 / 104 Ohm, all of it outside the gain), R2 at 4.4 uA 2.97 / 5.14 / 2.29 mV, R1 at
0.44 uA 0.64 / 1.21 / 0.47 mV. The row's bound, 1 mV, is under the 2.84 mV of ff at 1.98 V and
0 C (`--corner ff_hot --at temp=0`), the least seen, and far above the planted fault
`layout_kelvin_sense_to_sum` (every sense switch's drain on SUM), which reads -1e-5 mV at every
corner; under that fault R3 reads 0.8 to 1.2 % high and R2/R3 9.948 to 9.964, inside
`r23_ratio` (`tia_gain` on a patched scratch copy). `signoff run signoff/filam_tia.toml -j 2`,
2026-12-23 03:28 UTC: `SIGNOFF PASS filam_tia: 6 passed; not applicable: lef, rebuilt, goals`,
the row met at every corner and the fault caught.

## The extracted core in the channel

All through a scratch configuration that includes `signoff/filam.toml` and gives the core its
layout (`[[cell]] name = "filam_tia_core"`, `layout = "build/gds/filam_tia_core.gds"`,
`parasitics = "c"`); every other block is its schematic. 2026-12-22, 23:46 to 23:55 UTC.

| Bench, command | Corner | Figures (extracted core) |
|---|---|---|
| channel, `signoff sim build/tia/try.toml channel --corner tt --at iph=1u -j 1` | tt, 1 uA | gain 601.67 kOhm (gain_typ 582 to 618), first calibrated sample 859.0 us, power 47.35 uW, trim code 31 |
| channel, same with `--corner ss_cold` / `ff_hot` | ss_cold, ff_hot, 1 uA | gain 670.27 / 528.68 kOhm (gain_corners 480 to 720; gain_typ holds at tt alone), first sample 859.0 us at both, power 42.45 / 52.41 uW, trim code 32 / 32 |
| loop_tia, `signoff sim build/tia/try.toml loop_tia --corner tt -j 1` | tt | phase margin R1 79.3, R2 68.8, R3 79.6 deg; crossover 0.83 to 1.16 MHz |
| loop_tia, same with `--corner ss_cold` | ss_cold | R1 92.9, R2 83.1, R3 91.5 deg; 0.85 to 1.08 MHz |
| loop_tia, same with `--corner ff_hot` | ff_hot | R1 72.5, R2 61.4, R3 73.1 deg; 0.89 to 1.22 MHz |
| tia_op, `signoff sim build/tia/try.toml tia_op --corner tt -j 1` | tt | smallest headroom 106.9 mV |
| tia_op, same with `--corner ss_cold` / `ff_hot` | ss_cold, ff_hot | 97.4 mV (folding cascode MCA at 11 uA), 79.8 mV (MKD) |
| rarray_mc, `signoff sim build/tia/try.toml rarray_mc --corner tt -j 2` | tt, 30 samples | sigma of R2/R3 error 0.218 % (row 0.5 %) |

Each phase margin is the worse of the range's two ends; the worst, R2 at 100 nA at ff_hot,
was 66.6 deg on the first cut's schematic with estimated wire loads. The gain at 1 uA was 598.2
kOhm on the first cut (units of 14.94 kOhm; 667.8 and 526.2 at ss_cold and ff_hot); the drawn
unit is 15.0 kOhm.

`rarray_mc` reads `filam_r10` and `filam_runit` from this block's netlist: with the core drawn
the sign-off drops `filam_tia_core` from that include and keeps the units, which are the drawn
device and size.

## Benches

- `benches/tia_gain.sp` (row `r23_ratio`, above): the core alone with the bench bias.
- `benches/loop_tia.sp`: the loop gain by double injection (a series voltage, then a shunt
  current) at the one wire between the Kelvin sense network SNSN and the op-amp's inverting
  input SNS, T = (Tv Ti - 1)/(Tv + Ti + 2), at both ends of each range (R1 10 and 110 nA, R2
  100 nA and 1.1 uA, R3 1 and 11 uA), with the real loads: the S/H tracking with the ADC's
  0.3 pF connected, the comparator's input, the trim DAC at mid-code, the input mirror carrying
  4 x IPH into SUM.
- `benches/tia_op.sp`: the channel with static logic (CAL = 0, trim at mid-code, S/H tracking,
  comparator off) at both ends of the output swing, 10 nA on R1 (OUT ~0.56 V) and 11 uA on R3
  (OUT ~1.16 V, the output device at its largest current). Each device of the input mirror and
  the op-amp meant to be saturated is read through a replica: one finger of it (the kit device
  of the same model and finger size) held by voltage-controlled sources at the original's four
  terminal voltages, so that its V_DS and V_DSsat are the original's while no current is taken
  from the channel; the replicas hold where the cores are extracted, since extraction renumbers
  their devices but keeps their nets. Of each series keep-alive stack the drain-side device is
  read, the one that can leave saturation.
- `benches/rarray_mc.sp`: the array's own units (`filam_r10`, `filam_runit`), R1, R2 and R3
  each carrying 1 uA from a bench source into its far end, the common end at 0.5 V as SUM is
  (body on VSS). Where the core is drawn the sign-off drops `filam_tia_core` from the include
  and keeps the units, so the bench reads the same units either way (above).

## Not run

The channel's other benches with the extracted core (slope, offset, droop, noise, dark,
loop_input); `channel` at 10 nA and 10 uA; mismatch of the drawn core;
resistance extraction (`rc`); the crossings outside the three corners.
