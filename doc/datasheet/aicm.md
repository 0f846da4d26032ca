# filam_aicm — active input mirror

The input mirror holds the photodiode node IN at VREF and hands 4 x the photocurrent to the
transimpedance stage at SUM; during calibration it keeps the input loop closed under light
while the stage sees no signal current. Netlists: `spice/filam_aicm_core.spice` (the drawn
cell) and its wrapper `spice/filam_aicm.spice` (ties the OTA's input gate ING to IN). Layout:
`layout/filam_aicm_core.tcl`. Sign-off of the cell alone: `signoff/filam_aicm.toml`.

## Ports

Subcircuits `filam_aicm VDD VSS IN VREF SUM CAL IB_A` and `filam_aicm_core VDD VSS IN VREF SUM
CAL IB_A ING`.

| Port | Role |
|---|---|
| VDD, VSS | supply, 1.62 to 1.98 V |
| IN | photodiode anode (cathode on VDD), held at VREF by the loop; the photocurrent flows in here |
| VREF | the chip's 0.5 V reference, the OTA's other input; draws no current |
| SUM | the transimpedance stage's summing node (0.5 V): sinks 4 x IPH while CAL = 0 |
| CAL | logic input: 1 steers the mirror output to VDD; enters through the block's own inverter |
| IB_A | filam_bias sinks 70.6 nA at tt from the bias diode here (59.7 ss_cold, 82.7 ff_hot), 327 nA while STUP = 1 |
| ING | core only: the gate of MA1, the OTA's input; the wrapper ties it to IN, the loop bench opens that wire |

## How it works

An OTA (lvt PMOS pair, NMOS diodes, a PMOS mirror: three mirrors, so G swings to about
VDD - 0.2 V at every corner) compares IN with VREF and drives the gate G of an NMOS mirror:
MN_in (1 unit) sinks the photocurrent and the keep-alive at IN, MN_out (4 units) sinks 4 x that
from D4. IN rising makes MA2 carry more and MA1 less: G rises (the PMOS mirror sources more
into it, MNa4 sinks less) and MN_in sinks more, which is the loop's negative feedback. A steering pair sends D4 to SUM while CAL = 0
and to VDD while CAL = 1, so calibration runs with the input loop closed under light.
The CAL-side switch is an NMOS, so D4 rises only to VDD - V_T during calibration; the
release still kicks G through the mirror's C_gd when D4 falls back to SUM (see The release
kick below).

The Miller capacitor Cc from G to IN closes a two-stage loop: GBW = g_ma/(2 pi Cc), about
3.1 kHz at tt with Cc = 3 pF (g_ma 59 nS; 2.7 kHz ss_cold, 3.5 kHz ff_hot); second pole
g_m5 Cc / (C_G C_IN + Cc (C_G + C_IN)), with C_IN the photodiode's capacitance and wiring;
right-half-plane zero g_m5/Cc. The second pole falls as C_IN grows, so the tail is set for the
largest photodiode the channel accepts, 5 pF: four bias units in series, 0.32 of a unit's
current by the ratio of like devices (4.5 nA at tt). The second pole stays above GBW from 10 nA
up (bench `loop_input`, figures below).

### Photodiode capacitance

The channel accepts a photodiode of 1 to 5 pF. The benches use 2 pF (`benches/lib/photodiode.inc`,
parameter `cpd`); the rows `pm_input_10n_5pf` and `pm_input_10u_5pf` hold the input loop's
45 degrees at 5 pF at every corner, and `dark_start_r1` reads the first calibrated hold in the
dark with 2 and 5 pF. A smaller photodiode raises the second pole, so 1 pF gains phase margin
(figures below).

### Start-up

IN starts at 0 V. While the logic's STUP is 1 (from reset to the fourth CLK_CAL edge,
`doc/datasheet/ctrl.md`) filam_bias sinks ~4.6 x IB_A (`doc/datasheet/bias.md`): the PMOS bias
gates, which the supply ramp pulls up, come down within ~10 us of the ramp; the keep-alive into
IN (~38 nA at tt) charges IN and the photodiode to VREF in the dark, and the OTA's tail slews G
under full light. When STUP falls, seven CLK_CAL periods before the release, the loop settles
the step of the keep-alive back to ~8 nA; calibration does not see any of it (D4 is at VDD).
Without the start-up, the bias gates came down only at ~90 us and the keep-alive alone charged
IN, which at ss_cold reached VREF near 495 us and left the first calibrated hold up to 8 nA off
on R1 (design review E1, `doc/failures/aicm_dark_start.md`).

Under light IN comes to VREF from above instead: the photocurrent, which the mirror cannot yet
sink, drives IN above VDD during the supply ramp, until the photodiode's own junction clamps it.
G reaches its operating point early, but the loop brings IN back to VREF only at the OTA's
slew rate into Cc (the tail current over Cc, which drops when STUP falls). At ss_cold under full
light that return is not complete by READY. While IN is still above VREF, MN_in works at a
larger V_DS than MN_out, so MN_out sinks less than 4 x IPH and the first calibrated samples read
low until IN is back at VREF. Calibration does not see it (D4 is at VDD). The start-up record
(`doc/runs/startup.md`) is read at the fixture's READY phase, the latest first hold.

### The release kick

When CAL falls, D4 moves from VDD - V_T back to SUM and kicks G through the four MN_out C_gd;
the steering switches' gate edges couple in too. A kick of dV_G changes the mirror current by
exp(dV_G/(n U_T)) - 1, 34 % for 10 mV at 10 nA, and the loop removes it with its time constant
(~60 us at 10 nA) over the 360 us from the release to the first calibrated hold, which leaves
~0.1 to 0.3 % of the signal. The row `release_kick` bounds G's excursion by 10 mV, the kick that
the release wait of four CLK_CAL periods was sized for (design review R6); the row
`release_first_hold` bounds what the first hold at 10 nA keeps of it by 0.3 %, which moves the
bottom half-decade slope by 0.26 %, a fifteenth of the slope row. The channel bench prints both
(`g_kick_mv`, `first_err_pct`).

Keep-alive: in the dark the mirror would starve (g_m5 < g_ma puts the zero below crossover and
the loop bursts through the positive feedback of Cc). One PMOS source (~8 nA at tt) feeds IN
and four matched sources feed D4 ahead of the steering pair, so g_m5 stays about 3.6 x g_ma in
the dark (212 against 59 nS at tt), and the four cancel MN_out's copy of the first at SUM. Their mismatch does not
cancel, and calibration cannot see it (D4 is at VDD then): it is the residual that
`benches/aicm_mc.sp` measures (design review B2).

## Sizes and their reasons

| Device | Size | Reason |
|---|---|---|
| PMOS unit (diode MPb1..5, keep-alive, tail) | W/L = 8/16 | one unit for the bias, every keep-alive device and the OTA tail, in one array |
| bias diode | 5 units, 14 nA each from IB_A (70.6 nA at tt) | the keep-alive and the tail copy it |
| keep-alive source (MPk0t+MPk0 ... MPk4t+MPk4) | two units in series, W/L = 8/32, 256 um2 | ~8.2 nA at tt (6.9 ss_cold, 9.8 ff_hot); the PMOS share of the residual ~0.06 nA sigma |
| OTA tail MPt1..MPt4 | four units in series | 4.5 nA at tt (3.7 ss_cold, 5.3 ff_hot) by the ratio of like devices: g_ma 59 nS, GBW ~3.1 kHz with Cc, the input loop's 45 degrees held with a 5 pF photodiode |
| lvt pair MA1, MA2 | W/L = 4/2, drawn as 2 x 2/2 each, A B B A | weak inversion; lvt for tail headroom at ss, 0 C, 1.62 V |
| OTA NMOS and PMOS mirrors | W/L = 1/2 | their poles (~50 kHz) far above GBW |
| mirror unit MN_in, MN_out (4) | W/L = 16/8, 128 um2 | the ratio error at the keep-alive current, the NMOS share of the residual, ~0.05 nA sigma; W/L = 2 keeps IC ~0.005 at 10 nA and ~10 at 10 uA |
| Cc | two 27.4 um MIM squares, ~3 pF | GBW below the second pole at 10 nA; the generator's side is at most 30 um |
| steering MSr, MSc | 10/0.15, 2/0.15 | MSr 109 Ohm at tt (183 ss_cold): 44 uA costs MN_out 4.8 mV (8.0) of V_DS; MSc lifts D4 only to VDD - V_T during CAL |

Operating points above: scratch `.op` of the core with the real bias and the transimpedance
stage at the three corners, schematic, 2026-12-23: tail 4.50 / 3.74 / 5.34 nA, g_ma 59.3 /
50.8 / 66.2 nS, keep-alive 8.25 / 6.86 / 9.81 nA at 10 nA (tt / ss_cold / ff_hot); MSr 109 / 183
/ 91 Ohm at 11 uA on R3.

## Benches

- `benches/aicm_mc.sp`: the core alone (ING tied to IN, as the wrapper does) with the real
  bias (`filam_bias` from the 1 uA reference), the bench photodiode on IN, VREF through the
  chip's 10 kOhm, CAL = 0, and SUM held at 0.5 V by a source, as the transimpedance stage holds
  it. An operating point in the dark gives `resid_na` (the current sunk from SUM over 4,
  signed, + reading as light); one at 1 uA gives `ratio_err_pct`. Under mismatch one run is one
  sample, kept across the alterparam between the two.
- `benches/loop_input.sp`: the loop gain by double injection (a series voltage, then a shunt
  current) at the one wire between IN and the OTA's input gate, T = (Tv Ti - 1)/(Tv + Ti + 2),
  with the real loads: the photodiode's 2 pF and junction, and the transimpedance stage at SUM
  on the range that covers the current (R1 at 10 nA, R3 at 10 uA).
- `benches/dark.sp`: the channel with static logic (CAL = 0, R1, trim at mid-code, comparator
  off, S/H tracking into the ADC's 0.3 pF), IPH = 0 (the photodiode model's junction alone),
  static supply, IN started 50 mV below VREF, 3 ms of transient: a mirror that starved in the
  dark would burst there; `dark_pkpk_na` is OUT's peak-to-peak over the last 1.5 ms.

## Figures

Corners as in `signoff/filam.limits.toml`: tt (27 C, 1.8 V); ss_cold (ss, 0 C, 1.62 V, res and
cap high); ff_hot (ff, 70 C, 1.98 V, res and cap low). **Extracted**: the channel (or the core)
with the input mirror and transimpedance cores extracted from their drawn layout, the other
blocks schematic; signoff prints "on the schematic" for these runs since four blocks are not
drawn. Unless a row names another command, the figures are from `signoff run
signoff/filam.toml -j 6` on this design, 2026-12-23, 07:41 to 07:52 UTC.

| Figure | tt | ss_cold | ff_hot | Netlist |
|---|---|---|---|---|
| pm_input_10n / pm_input_10u, bench's 2 pF | 68.8 / 88.8 deg | 73.2 / 89.0 deg | 63.5 / 88.6 deg | extracted |
| pm_input_10n_5pf / pm_input_10u_5pf, 5 pF photodiode | 59.9 / 88.8 deg | 65.9 / 89.0 deg | 53.2 / 88.5 deg | extracted |
| pm_input_10n / pm_input_10u, 1 pF photodiode | 72.3 / 88.9 deg | 75.9 / 89.0 deg | 68.0 / 88.7 deg | extracted |
| pm_input_10n with 5 pF, a fifth tail unit (not taken) | 63.9 deg | 69.4 deg | 57.6 deg | schematic |
| release kick on G at 10 nA, g_kick_mv (row release_kick, at most 10) | 4.40 mV | 2.75 mV | 6.40 mV | extracted |
| first hold against the settled third at 10 nA, first_err_pct (row release_first_hold, at most 0.3) | 0.013 % | 0.008 % | 0.084 % | extracted |
| the same two on the schematic | -3.0 mV; 0.02 % | -1.9 mV; 0.01 % | -4.5 mV; 0.13 % | schematic |
| first calibrated hold in the dark, 5 mismatch samples, largest (row dark_start_r1, at most 1 nA): 2 pF / 5 pF; at the fixture's READY phase (READY 1 us after a hold edge), which gives the first hold the most time to settle, not the worst phase for this figure (`filam.md`, What is not verified) | | 0.166 / 0.381 nA | 0.169 / 0.357 nA | extracted |
| offset_r1 at the first calibrated hold, 10 samples, largest | 0.145 nA | | | extracted |
| start-up t_first_us at 10 nA, 1 uA, 10 uA | 859.0 us | 859.0 us | 859.0 us | extracted |
| dark_pkpk_na (row dark_stable, at most 0.1) | 0 nA | 1.7e-5 nA | 0 nA | extracted |
| tia_headroom (row, at least 50 mV; the op-amp's devices set it) | 106.9 mV | 97.4 mV | 99.8 mV | extracted |
| dark residual resid_na, 30 samples: range; sigma (row aicm_resid_sigma, at most 0.13) | -0.168 to 0.186 nA; 0.075 nA | | | extracted core alone |
| ratio error at 1 uA, 30 samples: range; sigma | -0.94 to 1.00 %; 0.56 % | | | extracted core alone |

The 1 pF row: `signoff sim signoff/filam.toml loop_input --corner tt,ss_cold,ff_hot --at
cpd=1p`, 2026-12-23. The last two rows: `signoff run signoff/filam_aicm.toml -j 2` and `signoff sim
signoff/filam_aicm.toml aicm_mc --corner tt --samples 30 -j 2`, 2026-12-23. The schematic
figures: `signoff sim signoff/filam.toml loop_input channel --corner tt,ss_cold,ff_hot
--schematic` (with `--at cpd=5p`, `--at iph=10n`), 2026-12-23. With the RUN couplings gone
(Layout, below) the extracted kick keeps the schematic's sign and is 1.4 to 1.5 times its size;
the rest of D4's coupling to G (8.2 fF beside MN_out's own C_gd) adds to it.

With a 5 pF photodiode the dark loop settles the step at STUP's fall more slowly: the first
calibrated hold in the dark without mismatch lies within 0.3 nA of the settled value at every
corner (schematic sweep, `doc/datasheet/bias.md`), within 0.02 nA with 2 pF. The 30-sample
offset record at the first calibrated hold is `doc/runs/offset_mc.md` (`make mismatch`).

## Layout

![layout](aicm_layout.png)

(Generated: `$PYTHON_EXE scripts/layout_png.py build/gds/filam_aicm_core.gds
doc/datasheet/aicm_layout.png --size 1000`, from the GDS that `make layout` writes.)

`make layout` runs `layout/filam_aicm_core.tcl`; it places the kit's generated single-finger
devices, each with its own tap ring, in rows, bottom to top:

- the NMOS mirror, common-centroid with dummies: d o1 o2 in o3 o4 d;
- the small NMOS: the OTA's mirrors, the steering pair, then the CAL inverters' NMOS;
- the small PMOS: the lvt pair as A B B A and the PMOS mirror in the OTA's n-well; the CAL
  inverters' PMOS in an n-well of their own, 4.7 um east of it;
- the 8/16 PMOS unit array: 28 units in one n-well, four rows of seven, every unit in the same
  orientation (source east, drain west), at one pitch (20.5 um), dummy columns at both ends:

| Row | col 0 | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|---|
| R4 | d | k1t | b1 | k3t | t1 | b3 | d |
| R3 | d | k1 | k0t | k3 | t2 | b4 | d |
| R2 | d | k2t | k0 | k4t | t3 | d | d |
| R1 | d | k2 | b2 | k4 | t4 | b5 | d |

bN are the bias diode's five units, kN / kNt the keep-alive stacks (drain side / VDD side), t1 to
t4 the OTA tail's stack (t1 at VDD, t4 at TAIL), d the dummies (every terminal on VDD). Each
series stack is one column; k0 sits at the centroid of k1..k4 (columns 1 and 3); the tail's
centroid (column 4, between R2 and R3) lies within 0.2 column and 0.1 row of the diode's
(column 3.8, row 2.6), so the tail's quarter of a unit's current rests on like devices side by
side. The MIM (two 27.4 um squares, top plate G) sits at the west.

Wiring: metal2 runs vertically from each terminal to its net's metal3 track in the channel above
or below its row; each track runs only over its pins and the riser that joins its net's tracks
(G, IN and the OTA's nodes west of the rows, RUN, CAL and CALT east of the inverters, D4 in the
array's gap between columns 2 and 3, TAIL between the two n-wells, VSS east of the mirror, VDD
and IB_A east of the array). The nodes T1..T3, K0..K4 and G are labelled on metal3 with their
schematic names (benches probe `xcore.G` and `xcore.T3`); ports are labelled on metal3 in the
schematic's order.

Shield (design review E4): RUN, CAL and CALT are drawn only in the channel between the small
NMOS and PMOS rows, from x = 25 to 49 um, over the steering pair and the inverters. Below them a
VDD track lies between them and SUM (SUM's track ends 1.3 um west of RUN's); above them a VDD
track lies between them and G (G's track there ends 8.3 um west of RUN's). IN has no track in
that channel. A VSS track above the NMOS mirror lies between D4 and IN, G.

Tap rings: metal1 over one side of each ring (the side away from its gate's via) and over half
of each vertical side, with an mcon every 0.48 um or less (4 on the inverters' 0.5 um NMOS, 53
on an 8/16 PMOS unit), and two via1 at the corner where the ring is 2.4 um tall or more, one on
the smaller rings.

Checks, 2026-12-23:

- `signoff run signoff/filam_aicm.toml -j 2`: SIGNOFF PASS; DRC clean in KLayout and Magic, LVS
  match, the row aicm_resid_sigma 0.075 nA (extracted, 30 samples, at most 0.13), the planted
  fault `tests/faults/layout_mirror_unit_open.patch` (one MN_out unit left unwired) caught by LVS.
- Cell area 22,954 um2 (189.9 x 120.9 um; 22,098 um2 before the tail became a stack of units),
  extracted wiring 1,646 fF (1,638 fF before), figures of the same run.
- Antennas: 0 violations, Magic's `antennacheck` with the kit's rules after `extract all` on
  build/gds/filam_aicm_core.gds (`feedback count`). The kit has no KLayout antenna deck under
  `$PDK_ROOT/sky130A/libs.tech/klayout`. The layout before had 16, all on CAL's full-width
  tracks (`doc/failures/aicm_layout_cal_antenna.md`).

Couplings from {RUN, CAL, CALT} to {G, SUM, IN, D4} in the extracted netlist, fF
(`signoff extract signoff/filam_aicm.toml filam_aicm_core`, capacitors Cw of
build/extracted/filam_aicm_core.spice, 2026-12-23; before: the layout before the tail became a
stack of units, extracted against the schematic that still had MPt; "-": no capacitor
extracted):

| Net | G before / after | SUM before / after | IN before / after | D4 before / after |
|---|---|---|---|---|
| RUN | 17.261 / 0.069 | 17.992 / 0.333 | 0.107 / - | 0.374 / 0.199 |
| CAL | 0.109 / - | 0.055 / - | 0.100 / - | 0.120 / 0.005 |
| CALT | 0.124 / 0.002 | 0.111 / - | 0.123 / - | 0.203 / 0.085 |

RUN-SUM's 0.33 fF is at MSr, whose gate is RUN and source SUM. Of the analog nets, D4 to G
fell from 25.6 to 8.2 fF and D4 to IN from 36.4 to 0.08 fF.
