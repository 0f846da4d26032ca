# filam_bias — bias distribution

One mirrored current for each block from the chip's 1 uA reference. Subcircuit
`filam_bias VDD VSS IBIAS IB_A IB_OP1 IB_OP2 IB_DAC IB_CMP STUP` in `spice/filam_bias.spice`
(schematic, estimated wire loads; not drawn).

## Ports

| Port | Direction | Current | Served |
|---|---|---|---|
| IBIAS | into this block | 1 uA from the chip's reference, into the diode Mref (10 units) | |
| IB_A | sinks from the block | 70.6 nA (327 nA while STUP = 1) | filam_aicm's PMOS diode (divided further there) |
| IB_OP1 | sinks from the block | 2 uA | filam_tia's PMOS references |
| IB_OP2 | sources into the block | 1 uA | filam_tia's NMOS diode, the unit of its sinks |
| IB_DAC | sinks from the block | 0.5 uA | filam_trimdac's reference (a trim unit is 1/50 of it) |
| IB_CMP | sinks from the block | 1 uA | filam_comp's diode, whose branch opens while the comparator is off |
| STUP | logic input | | 1 = the input start-up: IB_A x 4 units; enters through two kit inverters |

`doc/interfaces.md` gives the same table as a convention for every block.

## How it works and its sizes

Every mirror is built from one NMOS unit, W = 1 um, L = 4 um, nominally 100 nA when the
1 uA reference sits in 10 of them: the long L gives output resistance and matching, and the
same unit everywhere makes every ratio a count (IB_A 1 unit, IB_DAC 5, IB_CMP 10, IB_OP1 20).
IB_OP2 is the one sourced current: 10 units sink 1 uA from a PMOS diode of W/L = 4/2, mirrored
1:1 out (W/L = 2 keeps V_SG near 0.6 V at 1 uA, L = 2 for matching). Since IB_DAC and IB_OP1 come from the same reference and
unit, the trim DAC's unit tracks the op-amp's own bias.

A lone 1 um unit carries less than a tenth of the 10 um reference: the narrow-width threshold
shift costs IB_A ~30 % (70.6 nA at tt, 59.7 ss_cold, 82.7 ff_hot; the input mirror's ratios
divide it further, so only its value, not a ratio, moves).

A block that powers down (filam_comp while PRE_EN = 0) opens its own diode branch; the output
that serves it then sits in triode at no current.

### The input start-up (STUP)

While the logic holds STUP = 1 (from reset to the fourth CLK_CAL edge of its sequence,
`doc/datasheet/ctrl.md`), a branch of 3 more units (W = 3 um, behind an NMOS switch of W/L =
2/0.15) joins IB_A: 327 nA at tt (298 ss_cold, 360 ff_hot). It does three things for the input
mirror, whose every PMOS copies IB_A:

- The mirror's PMOS bias gates (the diode, keep-alive and tail units, ~9 pF) follow the supply
  ramp up to near VDD. One unit alone pulls them down to where the keep-alive conducts only at
  ~90 us (ss_cold, schematic, supply ramp from 0 to 20 us); with the branch, at ~30 us. Before this
  branch, that delay and the keep-alive's ~7 nA into ~5 pF left IN below VREF until ~495 us in
  the dark at ss_cold, and the first calibrated hold read up to 8 nA on R1 (design review E1).
- The keep-alive into IN is ~4.6 x larger, so IN reaches VREF from 0 V in the dark within the
  start-up: by ~95 us with the bench's 2 pF, ~155 us with 5 pF (ss_cold, schematic).
- The OTA's tail is ~4.6 x larger, so G slews to its operating point under 10 uA of light
  within the start-up. IN does not settle with it: under light the photocurrent drives IN above
  VDD during the ramp, and the loop brings IN back to VREF only at the OTA's slew rate into Cc,
  which at ss_cold under full light is not complete by READY, so the first calibrated samples
  read low until it is (`doc/datasheet/aicm.md`, Start-up).

The ratio is 4, not more: when STUP falls, the keep-alive into IN steps down by the same
ratio and the input loop, in the dark, settles that step before the first calibrated hold (the
larger the ratio, the larger the step; the dark loop is slowest with a 5 pF photodiode).
Schematic sweeps of the ratio (4, 8) and of STUP's last edge (k = 3, 4, 5) at ss_cold, tt and
ff_hot with 5 pF and at ss_cold with 2 pF, 2026-12-23, read the first calibrated hold in the
dark within 0.02 nA of the settled value with 2 pF at every point, and within 0.3 nA with 5 pF
at a ratio of 4 and k = 4, the chosen pair; a ratio of 8 left up to 0.6 nA. The rows that judge it are
`dark_start_r1` and the start-up rows (`doc/datasheet/aicm.md`).

## Figures

The block has no bench of its own; its currents are those every channel bench runs on. The
planted fault `tests/faults/bias_op2_one_unit.patch` (IB_OP2 drawn as one unit, 100 nA) is
one that `signoff/filam.toml` expects the row `tia_headroom` to catch.

The IB_A figures above: a scratch operating point of filam_bias with the input mirror core's
diode as the load, schematic, at tt, ss_cold and ff_hot, STUP = 0 and 1, 2026-12-23.

## Not yet done

A bench of the block alone (each output current over the corners and its supply headroom,
mismatch of the ratios); layout.
