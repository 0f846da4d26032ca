# filam_ctrl — the logic through the stock OpenROAD flow

`scripts/flow.sh [WORK_DIR]` (`make flow`: WORK_DIR = build/flow) runs the kit's
OpenROAD-flow-scripts ($FLOW_HOME, sky130hd) on `rtl/filam_ctrl.sv` with
`flow/filam_ctrl/config.mk` and `constraint.sdc`: synthesis (slang front end), floorplan,
placement, clock trees, routing with the detailed router's seed fixed, OpenRCX extraction.
Every step times and repairs two corners, slow (ss, 100 C, 1.60 V) and fast (ff, -40 C,
1.95 V), at the real clocks (CLK_CAL 40 us, CLK_S 200 us) with a 5 % derate. It then prints
`scripts/flow_figures.py`'s figures from the flow's metrics, and exits non-zero when the flow
fails or a figure can't be read. In sign-off it is the command bench `flow` (rows
flow_violations, flow_setup_slack, flow_hold_slack). NUM_CORES defaults to `nproc`.

Power is on the slow corner's Liberty, where leakage (most of it) is largest, with the clocks
at 25 kHz and 5 kHz, RANGE, COMP and RST_N at 0.1 transitions a CLK_CAL period, and GTRIM at
none, since it is static (`flow/filam_ctrl/figures.tcl`). No path from GTRIM is timed: it is
a false path in the SDC, as the trim is static (`ctrl.md`, Gain trim). Setup slack is the 1 us that the SDC gives each output after
a falling edge, less the path: the logic runs at a small part of its speed.

Figures of `NUM_CORES=3 bash scripts/flow.sh build/flow` (what `make flow` runs, on 3 cores),
2026-12-23 13:42 to 13:47 UTC, on the logic with the gain-trim decode (GTRIM, GA, GB), corners
slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V). This is the flow alone, not a sign-off
run:

| Figure | slow | fast | judged |
|---|---|---|---|
| routing DRC errors + antenna-violating nets | | | 0 |
| worst setup slack, ns | 997.425 | 999.098 | 997.425 |
| worst hold slack, ns | 0.706 | 0.226 | 0.226 |
| standard-cell area (tap cells in, fill out), um2 | | | 2432.33 |
| standard cells (tap cells in, fill out) | | | 286 |
| power, uW | 1.672 | | 1.672 |

The 286 cells are 34 flops, 115 gates of more than one input, 7 inverters, 16 clock-tree
buffers and inverters, 44 buffers that the flow inserts (nearly all on the ports) and 70 tap
cells; synthesis maps 163 cells. Against the logic before the gain trim, on the same command
on 3 cores (commit 91d44e6, 2026-12-23 13:48 to 13:53 UTC; the same figures as the sign-off
bench `flow` in `.ci/run` on 37d04b0, 08:34 to 08:45 UTC, to the last digit): setup slack
997.359 ns (slow), hold slack 0.218 ns (fast), area 2064.48 um2, 237 cells (92 gates of more
than one input, 20 inserted buffers, 67 tap cells; synthesis 140), power 1.418 uW. The decode
adds 23 gates, a buffer on each of its 24 ports and 3 tap cells; its extra power is the new
cells' leakage, since GTRIM does not move. The sign-off bench `flow` was not rerun on this
logic.

Before the STUP output (the sign-off bench, 2026-12-23 03:37 UTC): setup slack 997.374 ns,
hold slack 0.226 ns (fast), area 2013.18 um2, power 1.394 uW.
