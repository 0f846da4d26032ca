# Filam block interfaces

The conventions every block of the channel keeps. Port order is the subcircuit's.

## Devices and netlists

- Kit devices only: `sky130_fd_pr__nfet_01v8`, `sky130_fd_pr__pfet_01v8`, their `_lvt` forms,
  `sky130_fd_pr__res_high_po` (1.41 um wide in the feedback array), `sky130_fd_pr__cap_mim_m3_1`.
- Every MOSFET carries junction areas: `ad = as = 0.29*W`, `pd = ps = 2*(W + 0.29)` (um, um2),
  for a single finger; for nf fingers use the kit's shared-diffusion figures.
- No `m=` on a subcircuit of the project; repeat the instance. `m=`/`nf=` on a kit device is
  allowed but shares one mismatch draw: matched devices are drawn as separate instances.
- Each internal net of a block carries an estimated wire load, a plain capacitor named `Cw_<net>`
  to VSS with the comment `estimated wire load`. These go when a block is drawn and extracted.
- Each logic input enters its block through an inverter of kit 1.8 V devices on that block's own
  VDD (the block makes its own true and complement from it).

## Supplies and bias

VDD 1.62 to 1.98 V, VSS 0 V. The bench feeds IBIAS = 1 uA into `filam_bias` (a current into the
IBIAS port, diode-connected NMOS there). Bias ports:

| Port | Direction | Current | Receiving device |
|---|---|---|---|
| IB_A | bias sinks from the block | 70.6 nA at tt (59.7 ss_cold, 82.7 ff_hot); 327 / 298 / 360 nA while STUP = 1 | diode-connected PMOS in filam_aicm |
| IB_OP1 | bias sinks from the block | 2 uA | diode-connected PMOS in filam_tia |
| IB_OP2 | bias sources into the block | 1 uA | diode-connected NMOS in filam_tia |
| IB_DAC | bias sinks from the block | 0.5 uA | diode-connected PMOS in filam_trimdac |
| IB_CMP | bias sinks from the block | 1 uA | diode-connected PMOS in filam_comp |

A block that powers down (filam_comp while PRE_EN = 0) opens its own diode branch; the bias
output then sits in triode at no current.

## Signals

- IN: photodiode node, held at VREF (0.50 V) by the input loop.
- SUM: the transimpedance stage's summing node, 0.5 V; the mirror output sinks 4*IPH from it.
- OUT: the transimpedance output, VREF + 4*IPH*(R_k || R1), up to 1.47 V at the top of R3 at
  the high-resistance corners; it does not follow the gain trim and drives only R1's string.
- TAP: the gain-trimmed output, VREF + (1 - f)(OUT - VREF) on GTRIM's tap, 0.5 to 1.16 V on
  every range once trimmed; the S/H and the comparator read it. While CAL = 1 it is OUT.
- GA0..GA8, GB0..GB7: GTRIM's one-hot lines, from the logic into filam_tia through two
  inverters each on the block's VDD.
- FA, FB: the op-amp's folding nodes (0.15 to 0.5 V). Current into FA lowers OUT; current into
  FB raises it. One trim unit is 10 nA; code k steers k units to FA and 63 - k to FB, so one
  code step moves FA - FB by 20 nA, 0.5 mV at the op-amp's input. While CAL = 1 one more unit
  goes to FB (half an LSB down in code), and to VSS while CAL = 0, so that the keep-or-clear
  search rounds instead of truncating.
- COMP: 1 when INP > INN at the strobe. The channel wires INP = TAP, INN = VREF. The search keeps
  a trial bit when COMP = 1 (TAP, which is OUT during calibration, still above VREF: more trim
  into FA is needed).
- STROBE: 1 = the latch evaluates; 0 = reset (precharge). PRE_EN = 1 powers the preamplifier
  and the latch; 0 = no static current.
- SAMPLE: 1 = track (the switch is on), 0 = hold. HOLD carries C_H = 4 pF. 0 while CAL = 1:
  the S/H first tracks at CAL's fall (`doc/datasheet/ctrl.md`, Sequence).
- GA[8:0], GB[7:0]: the gain trim's two-level switch tree in the transimpedance core, one-hot
  each; 1 = the switch is on. GA selects a group of eight taps of the gain ladder, GB the tap
  within the group. Static: they follow GTRIM alone (`doc/datasheet/ctrl.md`, Gain trim).
- STUP: 1 = the input start-up: filam_bias sinks 4 x IB_A, so the input mirror's keep-alive
  charges IN from 0 V and the OTA's tail slews G (`doc/datasheet/bias.md`). The logic holds it
  from reset to the fourth CLK_CAL edge of the sequence.

## The shared ADC on HOLD

The ADC is shared, so its sampling capacitor (0.3 pF) arrives carrying another channel's
voltage. The interface rule: the ADC connects to HOLD while SAMPLE is still 1, at least 20 us
before the hold edge (the benches' `tadc`, `benches/lib/channel_fixture.inc`), and stays
connected through its conversion; it disconnects only after the hold. The transimpedance stage
recharges the ADC capacitor through the gain trim's tap during that track time, so the held
value carries no charge-sharing error. The tap sits behind ~0.3 to 0.45 MOhm of R1: 10 us left
up to 0.58 mV (1.04 %) at the bottom of R2 at ss_cold, 20 us at most 0.0125 mV (design review
G1); before the gain trim the rule was 10 us, when the S/H read OUT. Benches model the ADC as a
kit transmission gate and 0.3 pF, precharged to the other end of the swing (1.16 V for a low
input, 0.5 V for a high one) before it connects, plus 1 pA to VSS.

## Logic (rtl/filam_ctrl.sv)

Inputs CLK_CAL (25 kHz), CLK_S (5 kS/s), RST_N, RANGE[1:0], COMP, GTRIM[6:0] (the gain-trim
code from the chip's trim register, static). Outputs CAL, RSEL[3:1] (one-hot, RSEL1 = 1.5 MOhm),
TRIM[5:0], STROBE, PRE_EN, SAMPLE, READY, HRANGE[1:0] (the range of the value now on HOLD, coded
as RANGE: 01 = R1, 10 = R2, 11 = R3, 00 = no calibrated sample yet), STUP (the input start-up),
GA[8:0] and GB[7:0] (the gain ladder's switch tree, static).
The sequence in CLK_CAL edges, the range handling and the reset are in the logic's datasheet,
`doc/datasheet/ctrl.md`; so is the gain trim's decode, with the clamp of codes 65 to 127 to tap
64 (Gain trim).

## Timing the channel assumes

- Reset: RST_N is the chip's power-on reset. From its release the logic reaches its first
  calibrated hold in at most 820 us (`doc/datasheet/ctrl.md`, Reset; RTL test). The 1 ms from
  the start of the supply ramp to the first calibrated sample therefore holds when RST_N is
  released at most 180 us after the ramp starts. The channel fixture releases it at trst = 50 us; released at
  250 us the first calibrated sample came at 1059 us (`doc/runs/startup.md`).
- Range: a code is taken at a hold edge (the third CLK_S fall after the pins settle) and
  reaches RSEL at the CLK_S rise after it, never on a hold edge. The hold at the taking edge is
  still on the old range (HRANGE says so); the next hold is on the new range, after 100 us of
  tracking (`doc/datasheet/ctrl.md`, Range).
- Comparator: after PRE_EN rises the comparator stores its offset for its start-up time
  (row `comp_az_start`, at most 120 us), then the preamplifier settles for ~20 us; the first
  STROBE must come after both (the logic gives 180 us: four settle periods and half a period
  of CLK_CAL). After each decision it stores its offset again until STROBE falls, so STROBE
  must stay high at least 15 us (the logic gives 20 us, CLK_CAL's low half); figures in
  `doc/datasheet/comp.md`.
