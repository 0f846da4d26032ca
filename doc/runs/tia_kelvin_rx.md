# R3's Kelvin connection with wire resistance extracted (scratch check)

The sign-off extracts capacitance only (`parasitics = "c"`), so no route's resistance is in any
row. This record compares the range ratios of `benches/tia_gain.sp` (the core alone, bench bias,
each range's resistance as the slope of OUT between two currents drawn from SUM) on the core
extracted with wire resistance against the same bench on the capacitance-only extraction that
the sign-off simulates. It is a scratch check, never a gate, and its netlists are not committed.

- Corner: tt (1.8 V, 27 C)
- Date: 2026-12-23, 07:12 UTC (after), 06:51 UTC (before)
- Layout: `build/gds/filam_tia_core.gds` from `make layout`; "before" is the same script at the
  commit before the Kelvin tracks (one K3 track for SF3 and SS3, single-cut stacks)

## Commands

Capacitance only:
`signoff sim signoff/filam_tia.toml tia_gain --corner tt --out build/tia/new2_gain`.

Wire resistance: Magic, in a scratch folder holding a copy of the GDS, the recipe of the kit
notes with the subcircuit written:

    gds read filam_tia_core.gds ; load filam_tia_core ; select top cell
    flatten filam_tia_coreflat ; load filam_tia_coreflat ; select top cell
    extract do resistance ; extract all ; ext2sim labels on ; ext2sim
    extresist tolerance 1 ; extresist all
    ext2spice lvs ; ext2spice cthresh 1000 ; ext2spice extresist on
    ext2spice subcircuit top on ; ext2spice -o filam_tia_core_rx.spice

(`magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc rx.tcl`),
then the subcircuit renamed `filam_tia_core` and simulated by the deck that the command above
wrote (`build/tia/new2_gain/spec/tia_gain/tt/run.sp`, the kit's tt corner and the bench), its
`.include cells.spice` pointed at the resistive netlist: `ngspice -b run_rx.sp`.

## Figures

| Layout | Extraction | R1, kOhm | R2, kOhm | R3, kOhm | R2/R3 |
|---|---|---|---|---|---|
| before | capacitance only | 1504.05 | 150.404 | 15.0397 | 10.0005 |
| before | wire resistance | 1505.83 | 150.612 | 15.1058 | 9.97047 |
| after | capacitance only | 1504.05 | 150.404 | 15.0396 | 10.0005 |
| after | wire resistance | 1505.80 | 150.585 | 15.0605 | 9.99867 |

R2/R3 between the two extractions: **-0.300 %** before, **-0.018 %** after (the aim: within
0.05 %). The design review, with its own extraction of the old layout, read R2/R3 9.978.

Every unit reads about 18 to 21 Ohm more with wire resistance: the metal1 of its two heads and
the contacts down to the poly, which the model's 254.8 Ohm of heads already holds, so R1, R2 and
R3 move together (+0.12, +0.12 and +0.14 %). Before, R3 read 66 Ohm more, about 45 Ohm of it in the
shared K3 riser and track and in the OUT riser, which carried R3's 44 uA between the sense
points and the resistor; after, the force and sense paths meet on each head
(`doc/datasheet/tia.md`, Layout), and R3's excess is 21 Ohm, as a unit's.

Not run: the other corners; R1 and R2's own figures in the channel; the ranges' phase margins
with wire resistance.
