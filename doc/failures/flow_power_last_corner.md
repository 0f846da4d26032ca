# filam_ctrl flow: the final report's power is the last corner's only

- Symptom: in the first run of the stock flow (`build/flow_dev`, 2026-12-23),
  `6_report.json` gave `finish__power__total` = 2.84e-07 W, while the same step's
  `reports/.../6_finish.rpt` showed 1.51e-06 W at the slow corner and 2.84e-07 W at fast.
  The file also holds one setup and one hold slack for both corners together.
- Cause: with `CORNERS = slow fast` the flow's report loops over the corners and writes each
  corner's power under the same keys; the last corner, fast, stays.
- Fix: `flow/filam_ctrl/figures.tcl` runs after the final report (`POST_FINAL_REPORT_TCL`) and
  adds keys per corner (`finish__power__total__corner:slow`, `finish__timing__setup__ws__corner:slow`
  and so on); `scripts/flow_figures.py` reads those, and fails when one is missing. The rerun
  (`NUM_CORES=2 bash scripts/flow.sh build/flow_dev`, 2026-12-23) printed 1.39 uW on the slow
  corner's Liberty.
