# filam_aicm — active input mirror

The input mirror holds the photodiode node IN at VREF and hands 4 x the photocurrent to the
transimpedance stage at SUM; during calibration it keeps the input loop closed and settled under
light while the stage sees no signal current. Netlists: `spice/filam_aicm_core.spice` (the drawn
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
and to VDD while CAL = 1, so calibration runs with the input loop closed and settled under
light. The CAL-side switch is an NMOS, so D4 rises only to VDD - V_T during calibration; the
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
cap high); ff_hot (ff, 70 C, 1.98 V, res and cap low). All runs on 2026-12-22.

| Figure | tt | ss_cold | ff_hot | Netlist | Command |
|---|---|---|---|---|---|
| dark residual resid_na, 30 samples: mean / sigma | 0.024 / 0.086 nA | | | schematic | `signoff sim signoff/filam_aicm.toml aicm_mc --corner tt --schematic --samples 30 -j 2` |
| the same, sigma (row aicm_resid_sigma, at most 0.13 nA) | 0.098 nA | | | extracted | `signoff run signoff/filam_aicm.toml -j 2` |
| resid_na without mismatch | 0.009 nA | 0.006 nA | 0.014 nA | schematic | `signoff sim signoff/filam_aicm.toml aicm_mc --corner tt,ss_cold,ff_hot --schematic` |
| ratio error at 1 uA, 30 samples: mean / sigma | 0.22 / 0.51 % | | | schematic | as the first row |
| pm_input_10n | 61.6 deg | 66.6 deg | 55.5 deg | schematic | `signoff sim signoff/filam.toml loop_input --corner tt,ss_cold,ff_hot --schematic -j 2` |
| pm_input_10u | 89.3 deg | 89.4 deg | 89.1 deg | schematic | as above |
| pm_input_10n / 10u | 58.3 / 85.8 deg | 63.7 / 86.4 deg | 51.7 / 85.1 deg | extracted core in the channel | `signoff sim build/aicm/try.toml loop_input --corner tt` (then `ss_cold,ff_hot`) `-j 2` |
| dark_pkpk_na (row dark_stable, at most 0.1) | 1.7e-5 nA | 1.7e-5 nA | 1.7e-5 nA | schematic | `signoff sim signoff/filam.toml dark --corner tt,ss_cold,ff_hot --schematic -j 2` |
| dark_pkpk_na | 5e-5 nA | | | extracted core in the channel | `signoff sim build/aicm/try.toml dark --corner tt -j 2` |
| tia_headroom (the mirror's and op-amp's devices) | 78.9 mV | 84.9 mV | 73.0 mV | schematic | `signoff sim signoff/filam.toml tia_op --corner tt,ss_cold,ff_hot --schematic -j 2` |
| offset r1_na, 10 samples: largest; signed mean / sigma | 0.366 nA; 0.042 / 0.185 nA | | | schematic | `signoff sim signoff/filam.toml offset --corner tt --schematic --samples 10 -j 2` |
| offset r1_na, samples 1 to 10: largest; signed mean / sigma | 0.465 nA; 0.008 / 0.308 nA | | | extracted core in the channel | `signoff sim build/aicm/try.toml offset --corner tt -j 2` (stopped after sample 10) |
| start-up at 10 uA: t_first_us; first hold against settled | | 859 us; -0.5 % | | schematic | `signoff sim signoff/filam.toml channel --corner ss_cold --at iph=10u --schematic` |

The 10-sample offset runs above were made before the comparator stored its offset (design
review B1): they put offset_r1 at |mean| + 3 sigma = 0.60 nA (schematic) and 0.93 nA (extracted
core; every sample within the 1 nA row, the extracted netlist's devices draw their mismatch in
another order). With the comparator's fix, over 30 samples with the extracted core
(`make mismatch`, 2026-12-23, `doc/runs/offset_mc.md`): signed mean -0.012 nA, sigma
0.084 nA, |mean| + 3 sigma 0.265 nA, largest 0.193 nA, inside the 0.5 nA that design review
B2 asked. The mirror core alone reads 0.098 nA sigma on its own bench (aicm_resid_sigma); the
channel run draws its samples separately, and 30 samples bound a sigma only to about +-13 %.

The larger mirror gate slows the start-up slew at 10 uA: at ss_cold the first calibrated hold
is 0.5 % from the settled value (0.0 % with the first mirror), inside the start-up row's 1 %.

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

Figures on this extraction (the input mirror and transimpedance cores extracted, the other
blocks from their schematic; signoff prints "on the schematic" for these runs since four
blocks are not drawn), 2026-12-23:

| Figure | tt | ss_cold | ff_hot | Command |
|---|---|---|---|---|
| pm_input_10n / pm_input_10u, bench's 2 pF | 68.8 / 88.8 deg | 73.2 / 89.0 deg | 63.5 / 88.6 deg | `signoff sim signoff/filam.toml loop_input --corner tt,ss_cold,ff_hot -j 2` |
| the same, 5 pF photodiode | 59.9 / 88.8 deg | 65.9 / 89.0 deg | 53.2 / 88.5 deg | as above with `--at cpd=5p` |
| release kick on G at 10 nA: g_kick_mv / g_kick_signed_mv | 4.40 / -4.40 mV | 2.75 / -2.75 mV | 6.40 / -6.40 mV | `signoff sim signoff/filam.toml channel --corner tt,ss_cold,ff_hot --at iph=10n -j 2` |
| first calibrated hold against the settled third at 10 nA, first_err_pct | 0.013 % | 0.009 % | 0.085 % | as above |
| dark_pkpk_na (row dark_stable, at most 0.1) | 0 nA | 1.7e-5 nA | 0 nA | `signoff sim signoff/filam.toml dark --corner tt,ss_cold,ff_hot -j 2` |
| tia_headroom (row, at least 50 mV); smallest in this core (MNa4) | 106.9 mV; 352.7 mV | 97.4 mV; 399.2 mV | 79.8 mV; 286.7 mV | `signoff sim signoff/filam.toml tia_op --corner tt,ss_cold,ff_hot -j 2` |
| dark residual resid_na, 30 samples: range; sigma | -0.168 to 0.186 nA; 0.075 nA | | | `signoff sim signoff/filam_aicm.toml aicm_mc --corner tt --samples 30 -j 2` |
| ratio error at 1 uA, 30 samples: range; sigma | -0.94 to 1.00 %; 0.56 % | | | as above |

These replace the extracted rows of the Figures table above, which were run on the layout
before. On the schematic the release kick is -3.0 / -1.9 / -4.5 mV and first_err_pct 0.02 /
0.01 / 0.13 % (tt / ss_cold / ff_hot): with RUN's couplings gone the extracted kick keeps the
schematic's sign and is 1.4 to 1.5 times its size, the rest of D4's coupling to G (8.2 fF
beside MN_out's own C_gd) adding to it; it stays under 10 mV and the first hold's error under
0.3 % at every corner. The phase margins are within 0.3 deg of the schematic's (63.8 and
53.0 deg at ff_hot for 2 and 5 pF). The same 30-sample draw gave 0.099 nA sigma on an earlier
state of this layout without the VSS track over the mirror: the extracted netlist's devices draw
their mismatch in another order when the geometry changes, and 30 samples bound a sigma only to
about +-13 %.
