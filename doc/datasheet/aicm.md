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

`make layout` runs the script; it places the kit's generated single-finger devices, each with
its own tap ring, in five rows: the NMOS mirror common-centroid with dummies (d o1 o2 in o3 o4 d),
the small NMOS, the small PMOS with the lvt pair as A B B A, and the 17-unit PMOS array in two
rows (d k1 k2 b3 k0 b4 k3 k4 b5 over d k1t k2t b1 k0t b2 k3t k4t d: k0 at the centroid of
k1..k4, each series stack in one column). Metal2 runs vertically from each terminal to its
net's metal3 track; metal2 risers at the right join a net's tracks; the MIM sits at the left.
Ports are labelled on metal3 in the schematic's order. Cell area 22,098 um2 (241.7 x 91.4 um),
extracted wiring 1,638 fF (`signoff run signoff/filam_aicm.toml`, 2026-12-22: SIGNOFF PASS, DRC
clean in KLayout and Magic, LVS match). The planted fault
`tests/faults/layout_mirror_unit_open.patch` (one MN_out unit left unwired) is caught by LVS.
