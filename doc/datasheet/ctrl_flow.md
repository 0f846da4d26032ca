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
at 25 kHz and 5 kHz and RANGE, COMP and RST_N at 0.1 transitions a CLK_CAL period
(`flow/filam_ctrl/figures.tcl`). Setup slack is the 1 us that the SDC gives each output after
a falling edge, less the path: the logic runs at a small part of its speed.

Figures of the sign-off bench `flow` in `signoff run signoff/filam.toml`, `.ci/run` on a clean
clone with NUM_CORES = 8, 2026-12-23 08:34 to 08:45 UTC, on the logic with its STUP output:

| Figure | slow | fast | judged |
|---|---|---|---|
| routing DRC errors + antenna-violating nets | | | 0 |
| worst setup slack, ns | 997.359 | 999.069 | 997.359 |
| worst hold slack, ns | 0.684 | 0.218 | 0.218 |
| standard-cell area (tap cells in, fill out), um2 | | | 2064.48 |
| power, uW | 1.418 | | 1.418 |

Before the STUP output (the same bench, 2026-12-23 03:37 UTC): setup slack 997.374 ns, hold slack
0.226 ns (fast), area 2013.18 um2, power 1.394 uW.
