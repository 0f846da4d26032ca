# filam_tia — transimpedance stage

The transimpedance stage holds the summing node SUM at VREF and turns the 4 x IPH that the
input mirror sinks from it into OUT = VREF + 4 x IPH x R_k on one of three ranges, and into
TAP = VREF + (1 - f) 4 x IPH x R_k, the tap of R1 that the gain trim GTRIM selects, which the
S/H and the comparator read. Netlists: `spice/filam_tia_core.spice` (the drawn cell
`filam_tia_core`, with its feedback units `filam_runit`, one 18.71 kOhm res_high_po_1p41 of
l = 80.21, the half unit `filam_rhalf`, the tap tree's `filam_tg`, and `filam_lin`, a logic
line's two inverters) and the product's wrapper `spice/filam_tia.spice` (ties SNSN to SNS). Layout: `layout/filam_tia_core.tcl`
(Magic, the kit's device generators); `make layout` writes `build/gds/filam_tia_core.gds`.
Sign-off of the block alone: `signoff/filam_tia.toml`.

## Ports

Subcircuits `filam_tia VDD VSS SUM VREF OUT FA FB RSEL1 RSEL2 RSEL3 IB_OP1 IB_OP2 TAP GA0..GA8
GB0..GB7` and `filam_tia_core VDD VSS SUM VREF OUT FA FB RSEL1 RSEL2 RSEL3 IB_OP1 IB_OP2 SNSN SNS
TAP GA0..GA8 GB0..GB7`.

| Port | Role |
|---|---|
| VDD, VSS | supply, 1.62 to 1.98 V |
| SUM | summing node, held at VREF (0.5 V); the input mirror sinks 4 x IPH from it, through the selected range's force switch |
| VREF | the chip's 0.5 V reference: the op-amp's non-inverting input (gate of M2) |
| OUT | VREF + 4 x IPH x R_k: 0.5 V to 1.41 V at the top of R3 at ss_cold, 1.47 V at the crossing ff_hot_phigh (it does not follow the trim) |
| TAP | VREF + (1 - f) (OUT - VREF): 0.5 to 1.16 V on every range once trimmed; drives the S/H and the comparator through the tap tree, from ~0.3 MOhm of R1 |
| GA0..GA8, GB0..GB7 | GTRIM's one-hot lines from the logic (`doc/datasheet/ctrl.md`, Gain trim): tap t = 8 a + b; each enters through two inverters on the block's VDD |
| FA, FB | the op-amp's folding nodes (0.15 to 0.5 V): current into FA lowers OUT, into FB raises it (the trim DAC's outputs) |
| RSEL1, RSEL2, RSEL3 | one-hot range select, R1, R2, R3; each enters through two inverters on the block's VDD |
| IB_OP1 | filam_bias sinks 2 uA from the PMOS diode MPd here |
| IB_OP2 | filam_bias sources 1 uA into the NMOS diode MNd here |
| SNSN, SNS | core only: the Kelvin sense switches' common node and the gate of M1 (the op-amp's inverting input); the wrapper ties them, the loop bench opens that wire |

## Function

A two-stage Miller op-amp closes the loop through one of three ranges of one resistor array:
R1 = 99 units alone, R1 || R2 (11 units) = 9.9 units, R1 || R3 (1 unit) = 0.99 units: R1 stays in
every range, its K1 end joined to K2 or K3 by SJ2 or SJ3, so the ranges keep exactly
100 : 10 : 1 (1.857 MOhm, 185.7 kOhm, 18.57 kOhm at tt). Each range's end K_k reaches
SUM through a force switch, which carries the 4 x IPH, and the op-amp's inverting input SNS
through a sense switch, which carries none (Kelvin), so no switch resistance is in any gain. In
the layout each sense path, and the OUT port's, leaves the resistor's head on its own, so no wire
that carries a range's current is in its gain either (Layout, below).

The op-amp: an lvt PMOS pair (4 uA tail) folded into NMOS sinks at FA and FB (3 uA each), NMOS
cascodes, and a low-voltage PMOS cascode mirror whose output X is referred to VDD (X sits at
VDD - V_SG of the mirror device MM at balance); a PMOS common-source output MPO, ratioed 10:1
to MM so that its standby current is set by the ratio at every corner, with a 6 uA NMOS sink;
Miller Cc with a nulling resistor Rz from X to OUT.

The gain trim (Absolute gain, below): R1's upper 32 units are 64 half units with a tap between
each; a two-level tree of transmission gates, which carry no current, connects tap t (0 .. 64,
(64 - t) half units below OUT; tap 64 is OUT) to TAP. With f = (64 - t)/198, the fraction of R1
above the tap, TAP - VREF = (1 - f)(OUT - V_K), the same ratio on every range. Polarity: SNS is the inverting input (M1);
FA is the folding node under M2 (the VREF side) and FB the one under M1, which is why current
into FA lowers OUT and current into FB raises it.

## Sizes and their reasons

The same reasons stand, short, beside the devices in the netlist.

| Device | Size | Reason |
|---|---|---|
| bias diodes MPd, MNd | PMOS 4/2; NMOS 2/4 | IB_OP1's 2 uA at W/L = 2, L = 2 for matching; W = 2, L = 4 is the NMOS sinks' unit at IB_OP2's 1 uA |
| tail MTa, MTb | 2 fingers of 4/2 | 4 uA, twice the diode |
| lvt pair M1, M2 | four fingers of 5/1 each (W/L = 20, 20 um2), placed M1 M2 M2 M1 | sigma V_os ~2 mV, inside the +-16 mV trim span at 5 sigma; 2 uA near weak inversion, g_m1 33.6 uS at tt (34.3 ss_cold, 32.2 ff_hot: `gm1_us` of `tia_op`, below); lvt leaves tail headroom at 0.5 V common mode |
| folding sinks MFA, MFB | 3 units each, two fingers of 3/4, placed MFA MFB MFB MFA | 3 uA each; about 0.65 uA is left for each cascode branch |
| NMOS cascodes MCA, MCB | 4/1 | the mirror's diode side on M1's branch, its output X on M2's |
| PMOS cascode mirror: MMD, MMX (regular V_T), MKD, MKX (lvt) | 4/1 each, whole and side by side | MM sets X = VDD - V_SG(MM); lvt cascodes keep V_SD(MK) = V_SG(MM) - V_SD(MM) positive at every corner; halves would shift both thresholds and leave the diode-side cascode under 50 mV of headroom at ff_hot (`doc/failures/tia_mirror_halves_headroom.md`) |
| VCN diode MNvc | 0.5/4 at 1 uA | ~50 x the cascodes' current density: a few hundred mV above a cascode's V_GS, which puts the folding nodes near 0.3 V, above the sinks' V_DSsat and below the pair's drain limit, tracking V_T |
| VCP diode MPvp | 1/4, lvt, at 1 uA | V_SD(MM) = V_SG(MPvp) - V_SG(MK): 0.27 / 0.30 / 0.34 V at ss_cold / tt / ff_hot (`tia_op`), MM 183 mV or more above its V_DSsat and V_SD(MK) 0.60 V or more; the regular-V_T diode of the same size gave 0.58 to 0.75 V and left MKD 80 mV of headroom at ff_hot (`doc/failures/tia_vcp_diode.md`) |
| output MPO | 40 x MM: 32 fingers of 5/1 | OUT does not follow the trim: at 11 uA on R3 it reaches 1.41 V at ss_cold and 1.444 V at ss, 1.62 V, 70 C with high passives, so MPO carries 50 uA with about 0.18 V of V_SD; its standby current is the sink's 6 uA, and its lower V_SG lifts X, which gives MCA its headroom. Eight fingers left 29.4 mV at ss_cold, 24 fingers 44.9 mV at that hot corner (`doc/runs/gtrim_study.md`, `doc/failures/tia_output_tap_headroom.md`, design review G2) |
| output sink MNO | 6 units, two fingers of 6/4 | 6 uA |
| Cc | four 22.5 um MIM units, 2 x 2, 4.05 pF (and 0.19 pF of extracted fringe) | GBW = g_m1 / (2 pi Cc), about 1.3 MHz (33.6 uS, tt), below the output pole with the S/H tracking (g_mo / 4.5 pF); a MIM unit is at most 30 um a side |
| Rz | res_high_po_1p41, 41.8 um drawn, l = 41.96 | ~10 kOhm, about 1/g_mo |
| feedback unit | res_high_po_1p41, 1.41 um wide, l = 80.21 | 254.8 Ohm of heads + 230.05 Ohm/um = 18.71 kOhm (tt): 600 kOhm at 1 uA on R2 on code 26 at tt, 740.7 kOhm on the top code (Absolute gain); one unit repeated, so every range ratio is a count; two dummies at each end |
| half unit | res_high_po_1p41, l = 39.55 | half a unit's resistance with its heads: (18706 / 2 - 254.8) / 230.05 um, so every tap step is 1/198 of R1 (a unit of half the length would keep a whole head, +0.41 % on R1:R2) |
| tap tree | transmission gates nfet 0.42/0.5, pfet 0.84/0.5; 65 on the first level, 9 on the second | a tap lies anywhere from VREF to ~1.5 V, so both devices; no current flows (gates behind TAP), so small; L = 0.5 um keeps the off gates' leakage at ff_hot small against ~0.3 MOhm |
| join switches SJ2, SJ3 | 1/0.15 | carry R1's share, a tenth of R2's and a hundredth of R3's current (at most 0.44 uA); a few kOhm in R1's branch alone is under 0.03 % of either range's gain |
| line inverters | nfet 0.42/0.15, pfet 0.84/0.35 | two a GTRIM line; L = 0.35 um for the pfets, which leak ~25 nA/um at 0.15 um at ff, 70 C |
| Cf1 | four 15.8 um MIM units, 2 x 2, 2 pF | puts R1's time constant at 3.7 us (calibration needs under 8 us) and cancels SUM's pole; on R2 and R3 it lies beside Cf2 or Cf3 through SJ2 or SJ3 |
| Cf2, Cf3 | one plate each, 22.4 um (1 pF) and 15.8 um (0.5 pF) | phase only |
| Cf1..Cf3 plates | K_k on the top plate, OUT on the bottom plate | the bottom plate's capacitance to the substrate lands on OUT, which the output drives, not on the range's end (K1 to VSS 23.6 fF, was 34.2) |
| force switches SF1, SF2, SF3 | W = 1, 2, 10 um, L = 0.15 | scaled to each range's current (0.44, 4.4, 44 uA): 0.5 to 8.9 mV between the resistor's end and SUM at the top of each range (tia_kelvin, extracted), kept out of the gain by the sense path |
| sense switches SS1..SS3 | 0.5/0.15 | carry no current |
| range inverters | nfet 0.5/0.15, pfet 1/0.15 | two a range, RSkB then RSkT = RSELk |

## Layout

![layout](tia_layout.png)

(Generated: `$PYTHON_EXE scripts/layout_png.py build/gds/filam_tia_core.gds
doc/datasheet/tia_layout.png --size 1000`, from the GDS that `make layout` writes, 2026-12-23.)

382.8 x 238.5 um (91,290 um2, the `area_um2` figure of `signoff run signoff/filam_tia.toml
-j 3`, 2026-12-23 15:18 UTC, with the output device at 32 fingers; 372.5 x 238.5 um with 24;
378 x 114 um, 43,023 um2, before the gain trim). The resistor array and trim row hold 83 units of
80.2 um and 68 half units of 39.5 um against 115 units of 63.9 um before: 1.27 times the
resistor length. From the top:

- One row of the 43 generated transistors of the op-amp and the range switches (80 fingers:
  MPO is 32 of them), every guard ring's lower edge on one line. Each source/drain strip, gate
  contact and guard ring drops a metal2 stub straight down to the channel.
- A routing channel of 35 metal3 tracks, 0.8 um apart: one a net, and two for each range's end
  and for OUT (below); the first 14 ports are labelled on their own tracks, in the schematic's
  port order. X, the Miller node, lies between ZC and VSS, beside no K net (a capacitance from X
  to a K end is positive feedback around the second stage:
  `doc/failures/tia_mim_plates_x_coupling.md`). The join switches SJ2 and SJ3 sit with the
  range switches and take the force tracks K1F, K2F, K3F.
- The feedback array: 83 identical res_high_po_1p41 units (1.41 um wide, l = 80.21 drawn and
  extracted) in one row under one guard ring. With q the strip's place from the middle: dummies
  at +-40 and +-41 (both heads and the ring on VSS), R3 at 0, R2 at -8, -7, -3 .. -1 and
  1 .. 6, R1's 67 full units at -39 .. -9, -6 .. -4 and 7 .. 39. Each range's places sum to
  zero, so R1, R2 and R3 share one centroid (an odd count can't sit symmetrically about R3; this
  set can). K1, K2, K3 are at the tops of -4, -8 and 0, under the Kelvin switches; R2's OUT end
  at the bottom of 6 and R1's P0 end at the bottom of 39. Series joins are metal1 between heads;
  the jumps between a range's groups are metal2 over the heads (R2 over R1's -6 .. -4 and over
  R3, R1 over R2's -8, -7), and R1's one long jump, from -39 to 7 across the middle, is metal3
  beside R2's metal2 jumper, 0.3 um from the heads' stacks.
- Rz (one res_high_po_1p41, 41.8 um drawn, l = 41.96) and the MIMs, right of the array: Cc as a
  2 x 2 array of 22.5 um units, Cf1 as a 2 x 2 array of 15.8 um units (a cap_mim_m3_1 unit is
  at most 30 um a side, so these two are arrays by necessity), Cf2 (22.4 um) and Cf3 (15.8 um)
  as single plates: Cf1..Cf3 and Cc set only phase and time constants, no ratio, so plain
  plates serve. Resistor heads and MIM plates rise to the channel on metal4.
- The gain trim, under the array: R1's trim row, 64 half units (l = 39.55 drawn and extracted)
  in one serpentine under its own guard ring, with two half-unit dummies at each end, centred
  under the array (R1's centroid stays the array's). P0 is the bottom of its right-hand strip,
  tap k the join of strips k - 1 and k (the top for odd k, the bottom for even), OUT the bottom
  of the left-hand strip. Each tap leaves its head at the join's middle on metal2 straight to
  its first-level transmission gate: the odd taps' gates stand above the row, the even taps'
  and OUT's below, one column a tap at 3.78 um (two strips), each column the NFET next to the
  row and the PFET beyond a small channel that both reach (NG<a>, the GB lines, VDD, VSS). Each
  side's four line receivers close its rows on the left. Each group node NG<a> crosses the row
  on one metal4 riser to the second level below: V<a> and GA<a>'s line receiver under group a,
  and the TAP track, from which alone TAP is taken. TAP, GA0..GA8 and GB0..GB7 are labelled on
  their tracks there. P0 rises on metal4 and jogs on metal3 to R1's P0 head; R1's OUT end (the
  trim row's) rises on metal4 to OUTF; VSS and VDD rise on two metal4 spines left of the tree to
  the channel's tracks, and the trim row's ring is on the VSS spine. 216 transistors (74
  transmission gates, 17 line receivers) in all.
- The Kelvin connection, drawn: each range's end K_k has two tracks that meet only on the
  resistor's head, K_kF (the force switch SF_k, the join switches and the feedback capacitor
  Cf_k) and K_k (the sense switch SS_k, no current). OUT has two that meet only on R3's OUT head
  (the bottom of strip 0): OUTF (the output devices MPO and MNO, and the OUT ends of R1 and R2)
  and OUT (the port, Rz, the capacitors' bottom plates). On each of these heads the force stack
  sits on the left and the sense stack on the right, 0.82 um apart, each with three cuts at
  every via level, each with its own metal4 riser; R3's two OUT risers jog on metal4 to the gaps
  one strip either side and rise there, clear of K3's. R3's 44 uA thus shares with a sense path
  only the head's own metal1. With wire resistance extracted (scratch, `doc/runs/tia_kelvin_rx.md`,
  tt, on the layout before the gain trim; not rerun on this one) R2/R3 read 9.9987 against
  10.0005 with capacitance only (-0.018 %); the layout before that, with one K3 track for both
  switches, read 9.9705 (-0.30 %).

Matching: the lvt pair as halves (two fingers of W = 5 each) placed M1 M2 M2 M1; the folding
sinks as halves (W = 3) placed MFA MFB MFB MFA; the PMOS cascode mirror's pairs whole (W = 4)
and side by side, MKD MKX then MMX MMD (`doc/failures/tia_mirror_halves_headroom.md` gives why
they are not split). The substrate has one ground (VSS): every NMOS ring, the array's ring and
Rz's ring; every PMOS ring (its n-well) is on VDD.

The schematic is written one instance a drawn finger (Magic extracts one device a finger and the
models' thresholds follow a finger's W), so the schematic and the extracted core have the same
operating point: `tia_op` gives 106.94 / 97.436 / 99.811 mV (tt / ss_cold / ff_hot) on both
(`signoff sim signoff/filam.toml tia_op --corner tt,ss_cold,ff_hot --schematic -j 2`, 2026-12-23).

Extracted capacitance on the layout with the gain trim (`parasitics = "c"`, `signoff run
signoff/filam_tia.toml -j 2`, 2026-12-23 14:55 UTC): 2.69 pF of wiring in all (`wiring_fF`
2685.8); its breakdown by net was not read. On the layout before the gain trim (`signoff run
signoff/filam_tia.toml`, 2026-12-23): 1.26 pF of wiring in all, most of it the MIMs' own fringe (X to ZC 188 fF beside Cc's 4.05 pF,
OUT to K1 95 fF beside Cf1's 2 pF); SUM 31 fF, SNS 11 fF, SNSN 21 fF, X 254 fF in all; K1, K2,
K3 to VSS 23.6, 13.3, 15.7 fF (34.2, 20.8, 36.3 with K on the MIMs' bottom plates).

Antenna rules: `make antenna` (`scripts/antenna.tcl`: Magic's `antennacheck`, the kit's rules in
`sky130A.tech`, after `extract all` on `build/gds/filam_tia_core.gds`), 2026-12-23 15:25 UTC,
on the layout with the gain trim and 32 output fingers: **antenna_violations = 0** (Magic's feedback entries) on both
drawn cells, as on the layout before. The check was seen
to work on a scratch cell, a 3 mm metal1 line on one 0.15 um gate: 7 entries. No net of the
cell reaches the rules' ratio, so no diode is drawn.

## Absolute gain

The ladder scales every range alike: TAP - VREF = (1 - f) 4 IPH (R_k || R1) with
f = (64 - t)/198 on GTRIM's tap t. Gain at TAP at 1 uA on R2 against the code, and each step,
at the three corners (`scripts/gtrim_plots.py` on the `tia_ladder` runs of `signoff run
signoff/filam_tia.toml`, 2026-12-23 15:11 UTC, extracted core):

![gain against GTRIM](gtrim_gain.png)

- **Span.** The top code gives 742.6 kOhm at tt and the lowest 502.5 (1.4776 : 1, 198 : 134):
  600 kOhm is reached for the unit's resistance from -19.2 % to +19.4 % of its tt value. The
  corners and crossings need -16 to +18 %. The plan's -20 to +20 % would need a step of
  1/132 = 0.758 % at the lowest code with exact half units; the ladder keeps the step instead
  (`doc/runs/gtrim_study.md`).
- **Step.** 1/(134 + t) of the gain: 0.746 % at code 0, 0.505 % at code 64, every step positive
  (rows `ladder_step_max`, `ladder_step_min`; 0.7458 to 0.7465 % and 0.5076 to 0.5080 % on the
  extracted core at the three corners).
- **Nominal code.** 26 trims tt (600.06 kOhm on the core alone). The channel's benches run at
  code 26 (`benches/lib/channel_fixture.inc`, `benches/lib/gtrim_lines.inc`) unless a row says
  otherwise: at ss_cold and ff_hot their gains are therefore the untrimmed corner's (+11.4 and
  -12.2 % at 1 uA), as the locked gain_corners row expects of a channel with one code.

**Production trim.** The chip is set in operation (READY = 1) on R2 with a known 1 uA into IN;
the tester reads HOLD in the dark and at 1 uA and sets GTRIM by successive approximation over
its seven bits, MSB first, keeping a bit while the gain is at most 600 kOhm, then compares the
code found with the next one up and keeps the nearer (design review P3). Each trial needs the
new tap to settle (tau ~1 us) and one held sample at each current: 7 or 8 codes, two CLK_S
periods each, about 3.2 ms after READY. The code goes into the chip's trim register; codes 65
to 127 select tap 64 (`doc/datasheet/ctrl.md`, Gain trim). The bench `gtrim`
(`scripts/gtrim_search.py`, `benches/gtrim.sp`: the channel's blocks, static, the change of TAP
that the S/H tracks) runs the same search at each corner; figures in the README's results and
`doc/runs/crossings.md`.

**Drift.** Trimmed at 27 C, the gain moves with res_high_po's own temperature coefficient:
-1.27 % at 0 C and +2.39 % at 70 C at tt, alike on every range (`doc/runs/gtrim_drift.md`,
schematic). The trim, a ratio of like units, adds no drift of its own.

**What the tap costs.** OUT itself carries the untrimmed output (1.41 to 1.47 V at the top of R3
at the high-resistance corners), which is why MPO has 32 fingers. TAP sits behind
f (1 - f) R1, 0.3 to 0.45 MOhm: the shared ADC's charge at its connection needs 20 us to settle
there (the ADC connection rule, `doc/interfaces.md`; design review G1), and during calibration
the logic selects tap 64, OUT itself, so that the comparator reads a driven node (G3). Power:
+0.07 uW at tt, 1 uA (the line receivers and the tree's leakage; design review G rows).

## Sign-off of the block alone

With the gain trim drawn: `signoff run signoff/filam_tia.toml -j 2`, 2026-12-23 14:55 to 15:05
UTC, **extracted**: `SIGNOFF PASS filam_tia: 6 passed; not applicable: lef, rebuilt, goals`
(DRC clean in KLayout and Magic, LVS match, extraction, every row met at every corner, both
planted layout faults of this configuration caught). Its figures, tt / ss_cold / ff_hot. Run
again with the output device at 32 fingers (`signoff run signoff/filam_tia.toml -j 3`, 15:11 to
15:18 UTC): SIGNOFF PASS, the same figures to the digits shown (r23_ratio 10.001 to 10.002,
ladder steps 0.7458 to 0.7465 and 0.5076 to 0.5079 %, kelvin_sense_r3 4.584 to 8.876 mV).

| Row (bench) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| r23_ratio (`tia_gain`) | 9.9 to 10.1 | 10.0014 | 10.0019 | 10.0013 |
| the ranges R1 / R2 / R3, kOhm (`tia_gain`) | | 1857.17 / 185.654 / 18.5628 | 2071.14 / 207.052 / 20.7012 | 1633.78 / 163.321 / 16.3299 |
| ladder_step_max (`tia_ladder`), % | at most 0.75 | 0.7464 | 0.7458 | 0.7465 |
| ladder_step_min (`tia_ladder`), % | at least 0.25 | 0.5079 | 0.5076 | 0.5080 |
| gain at TAP, code 0 / 64, kOhm (`tia_ladder`) | | 502.53 / 742.62 | 560.59 / 828.21 | 442.06 / 653.28 |
| kelvin_sense_r3 (`tia_kelvin`), mV | at least 1 | 5.400 | 8.876 | 4.584 |

Faults in that run: `layout_kelvin_sense_to_sum`, drop_r3_mv -4.4e-6 to -1.06e-5 mV
(kelvin_sense_r3 fails, caught); `layout_taps_swapped` (the first-level gates of P20 and P22 on
each other's GB lines), step_min_pct -0.6448 to -0.6453 % (ladder_step_min fails, caught). On a
patched copy, `layout_r2_jumper_from_55` (now from strip -2, R2 nine units) read at tt
R2 range 154.71 kOhm and R2/R3 8.334 (`signoff sim signoff/filam_tia.toml tia_gain --corner tt`,
2026-12-23; it fails r23_ratio too); `layout_miller_cc_small` was checked only to apply and
build. The paragraphs below are the layout before the gain trim.

`signoff run signoff/filam_tia.toml -j 2 --out build/tia/signoff_final`, 2026-12-23 07:11 UTC,
**extracted**: `SIGNOFF PASS filam_tia: 6 passed; not applicable: lef, rebuilt, goals` (DRC
clean in KLayout and Magic, LVS match, extraction, both rows met at every corner, the planted
Kelvin fault caught). The figures below are from that run.

Row `r23_ratio` (bench `benches/tia_gain.sp`: the core alone, bench bias 2 uA and 1 uA, VREF
through 10 kOhm, each range's resistance as the slope of OUT between two currents drawn from
SUM, OUT 0.56 to 1.1 V on every range):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| R1, kOhm | 1504.05 | 1677.32 | 1323.14 |
| R2, kOhm | 150.404 | 167.730 | 132.313 |
| R3, kOhm | 15.0396 | 16.7719 | 13.2305 |
| R1/R2 | 10.0001 | 10.0001 | 10.0001 |
| R2/R3 (row: 9.9 to 10.1) | 10.0005 | 10.0007 | 10.0006 |

Before the Kelvin tracks (`signoff sim signoff/filam_tia.toml tia_kelvin tia_gain --corner
tt,ss_cold,ff_hot -j 2` on a scratch copy of the commit before, 2026-12-23): R2/R3 10.0005 /
10.0006 / 10.0005, within 0.0001 of today's, since capacitance-only extraction sees no wire
resistance; the repair shows in the scratch extraction with wire resistance (Layout, above).

Row `kelvin_sense_r3` (bench `benches/tia_kelvin.sp`: the wrapper, the same bias, each range at
the top of its current, OUT ~1.16 V) reads V(SNS) - V(SUM), the force switch's drop that the
sense switch keeps out of the gain. **Extracted**, the run above, tt / ss_cold / ff_hot: R3 at
44 uA 5.40 / 8.87 / 4.58 mV (SF3 123 / 202 / 104 Ohm, all of it outside the gain), R2 at 4.4 uA
2.97 / 5.14 / 2.29 mV, R1 at 0.44 uA 0.64 / 1.21 / 0.47 mV; before the Kelvin tracks (the same
scratch copy) R3 read 5.3995 / 8.8748 / 4.5842 mV. The row's bound, 1 mV, is under the 2.84 mV
of ff at 1.98 V and 0 C (`--corner ff_hot --at temp=0`, 2026-12-23 03:25 UTC, the layout
before), the least seen, and far above the planted fault `layout_kelvin_sense_to_sum` (every
sense switch's drain on SUM), which reads -1e-5 mV at every corner in the run above; on the
layout before, under that fault R3 read 0.8 to 1.2 % high and R2/R3 9.948 to 9.964, inside
`r23_ratio` (`tia_gain` on a patched scratch copy).

## The extracted core in the channel

The figures of this section are from the core **before the gain trim** (15 kOhm units, the S/H
on OUT, eight output fingers), kept as the record of that layout; the channel's figures on the
gain-trimmed core are the README's results table (the CI run it names) and the gain-trim study
(`doc/runs/gtrim_study.md`, schematic).

`signoff/filam.toml` gives the core its layout (`parasitics = "c"`); every block not drawn is
its schematic. Runs of 2026-12-23, 07:08 to 07:12 UTC, on the layout of that time; "before"
is the same bench on the commit before the Kelvin tracks and the lvt MPvp (a scratch copy of it
in `build/`, 06:52 to 07:06 UTC).

| Bench, command | Corner | Figures (extracted core) | Before |
|---|---|---|---|
| channel, `signoff sim signoff/filam.toml channel --corner tt --at iph=1u -j 1` | tt, 1 uA | gain 601.06 kOhm (gain_typ 582 to 618), first calibrated sample 859.0 us, power 47.39 uW, trim code 32 | 601.1 kOhm (CI run of the README) |
| loop_tia, `signoff sim signoff/filam.toml loop_tia --corner tt,ss_cold,ff_hot -j 2` | tt | phase margin R1 79.4, R2 66.8, R3 78.2 deg; crossover 0.79 to 1.14 MHz | 79.4, 66.6, 78.2 |
| the same | ss_cold | R1 92.6, R2 80.9, R3 89.9 deg; 0.79 to 1.06 MHz | 92.6, 80.7, 89.8 |
| the same | ff_hot | R1 72.9, R2 59.4, R3 72.0 deg; 0.84 to 1.19 MHz | 72.9, 59.2, 71.9 |
| tia_op, `signoff sim signoff/filam.toml tia_op --corner tt,ss_cold,ff_hot -j 2` | tt | smallest headroom 106.9 mV (folding sink MFA at 11 uA); g_m1 33.6 uS | 106.9 mV (MFA) |
| the same | ss_cold | 97.4 mV (X-side NMOS cascode MCA at 11 uA); g_m1 34.3 uS | 97.4 mV (MCA) |
| the same | ff_hot | 99.8 mV (MFA at 11 uA); g_m1 32.2 uS | 79.8 mV (MKD) |
| rarray_mc, `signoff sim build/tia/try.toml rarray_mc --corner tt -j 2`, 2026-12-22 | tt, 30 samples | sigma of R2/R3 error 0.218 % (row 0.5 %), the array's units, which did not change | |

The channel at ss_cold and ff_hot was not rerun on this layout: 670.27 / 528.68 kOhm, power
42.45 / 52.41 uW on the layout before (2026-12-22). The lvt MPvp takes MKD from 79.8 to 497 mV
of headroom at ff_hot; the smallest headroom is now the folding sinks' (V_DSsat 0.13 to 0.14 V
on FA and FB near 0.24 V) at tt and ff_hot and MCA's at ss_cold (X at 0.385 V with the output at
its largest current), none of which MPvp sets. The aim of 120 mV at every corner is not reached:
at ss_cold X leaves 0.21 V above the two devices' V_DSsat for MCA and MFA together, about 106 mV
each at best, so 120 mV would need a wider output device (a higher X) or folding sinks of lower
V_DSsat (a larger W/L for the NMOS bias unit), a change of the op-amp beyond the cascode bias.

At the four crossings of `benches/crossings.toml` (`signoff sim benches/crossings.toml tia_op
loop_tia --corner ff_hot_lowv,ss_cold_highv,ss_cold_plow,ff_hot_phigh -j 2`, 2026-12-23 07:19
UTC, extracted): smallest headroom 96.5 / 118.5 / 98.7 / 99.8 mV (the review read 69.8 mV at ff,
1.62 V, 70 C before), worst phase margin R2 61.3 / 72.0 / 73.3 / 66.7 deg.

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
  read, the one that can leave saturation. It also prints g_m1 (`gm1_us`, four times the g_m of
  M1's one-finger replica at 10 nA), the figure behind the op-amp's GBW.
- `benches/rarray_mc.sp`: the array's own units (`filam_r10`, `filam_runit`), R1, R2 and R3
  each carrying 1 uA from a bench source into its far end, the common end at 0.5 V as SUM is
  (body on VSS). Where the core is drawn the sign-off drops `filam_tia_core` from the include
  and keeps the units, so the bench reads the same units either way (above).

## Planted faults on this layout

Each patch of `tests/faults/` that touches this block, applied to a scratch copy of the project
(`patch -p1`, then `make layout`), 2026-12-23, extracted core:

| Fault | Run on the copy | Figures (tt / ss_cold / ff_hot) |
|---|---|---|
| `layout_taps_swapped` (the gain trim's layout) | `signoff run signoff/filam_tia.toml -j 2` (its `[[fault]]`), 2026-12-23 14:55 UTC | step_min_pct -0.6448 to -0.6453 %: ladder_step_min fails, caught (`signoff sim` on the copy at tt, 14:42 UTC: -0.645 %, step_max 1.96 %) |
| `layout_kelvin_sense_to_sum` | `signoff run signoff/filam_tia.toml -j 2` (its `[[fault]]`) | drop_r3_mv -5.1e-6 / -1.1e-5 / -4.4e-6: kelvin_sense_r3 fails, caught |
| `layout_miller_cc_small` | `signoff sim signoff/filam.toml loop_tia --corner tt,ss_cold,ff_hot -j 2` | pm_r2_deg -12.7 / -20.4 / -24.7 (R1 and R3 negative too): pm_tia_r2 fails |
| `layout_r2_jumper_from_55` | `signoff sim signoff/filam_tia.toml tia_gain --corner tt,ss_cold,ff_hot -j 2` | R2 120.32 / 134.18 / 105.85 kOhm, eight units; R2/R3 8.0003 to 8.0005 (the sign-off catches it by model_sweep_slope) |
| `bias_op2_one_unit` (filam_bias) | `signoff sim signoff/filam.toml tia_op --corner tt,ss_cold,ff_hot -j 2` | min_headroom_mv -1083.9 / -812.6 / -1372.7: tia_headroom fails |

The rows after the first three are the layout before the gain trim. Their patches were
regenerated against the script with the gain trim (the same slips; R2's jumper now from strip -2,
nine units of eleven) and each applies with `patch -p1` to a copy and builds with `make layout`.

## Not run

On the gain-trimmed core: the wire-resistance extraction (the scratch record
`doc/runs/tia_kelvin_rx.md` is of the layout before), mismatch of the drawn ladder beyond
`rarray_mc`'s array (schematic units), and the channel's benches at the crossings beyond the
gain-trim search and the ladder (`doc/runs/crossings.md`). Before the gain trim:
The channel's other benches with the extracted core (slope, offset, droop, noise, dark,
loop_input); `channel` at 10 nA and 10 uA, and at ss_cold and ff_hot on this layout; mismatch of
the drawn core; wire-resistance extraction beyond the scratch `tia_gain` at tt
(`doc/runs/tia_kelvin_rx.md`); the crossings outside the three corners.

On the layout with the gain trim, only `signoff/filam_tia.toml` was run (above): none of
`signoff/filam.toml`'s benches (the channel, the loops, tia_op, the model), no crossings, no
mismatch and no wire-resistance extraction.
