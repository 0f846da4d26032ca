# filam_bias — bias distribution

One mirrored current for each block from the chip's 1 uA reference. Subcircuit
`filam_bias VDD VSS IBIAS IB_A IB_OP1 IB_OP2 IB_DAC IB_CMP` in `spice/filam_bias.spice`
(schematic, estimated wire loads; not drawn).

## Ports

| Port | Direction | Current | Served |
|---|---|---|---|
| IBIAS | into this block | 1 uA from the chip's reference, into the diode Mref (10 units) | |
| IB_A | sinks from the block | 100 nA | filam_aicm's PMOS diode (divided further there) |
| IB_OP1 | sinks from the block | 2 uA | filam_tia's PMOS references |
| IB_OP2 | sources into the block | 1 uA | filam_tia's NMOS diode, the unit of its sinks |
| IB_DAC | sinks from the block | 0.5 uA | filam_trimdac's reference (a trim unit is 1/50 of it) |
| IB_CMP | sinks from the block | 1 uA | filam_comp's diode, whose branch opens while the comparator is off |

`doc/interfaces.md` gives the same table as a convention for every block.

## How it works and its sizes

Every mirror is built from one NMOS unit, W = 1 um, L = 4 um, which carries 100 nA when the
1 uA reference sits in 10 of them: the long L gives output resistance and matching, and the
same unit everywhere makes every ratio a count (IB_A 1 unit, IB_DAC 5, IB_CMP 10, IB_OP1 20).
IB_OP2 is the one sourced current: 10 units sink 1 uA from a PMOS diode of W/L = 4/2, mirrored
1:1 out (W/L = 2 keeps V_SG near 0.6 V at 1 uA, L = 2 for matching). Since IB_DAC and IB_OP1 come from the same reference and
unit, the trim DAC's unit tracks the op-amp's own bias.

A block that powers down (filam_comp while PRE_EN = 0) opens its own diode branch; the output
that serves it then sits in triode at no current.

## Figures

The block has no bench of its own; its currents are those every channel bench runs on. The
planted fault `tests/faults/bias_op2_one_unit.patch` (IB_OP2 drawn as one unit, 100 nA) is
one that `signoff/filam.toml` expects the row `tia_headroom` to catch.

## Not yet done

A bench of the block alone (each output current over the corners and its supply headroom,
mismatch of the ratios); layout.
