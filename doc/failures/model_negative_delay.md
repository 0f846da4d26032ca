# model runner: a negative delay held the simulation for good

- Symptom: `python3 scripts/model_bench.py --params ...` printed nothing, and its `vvp` process
  ran for ten minutes at full CPU in the first run of `+mode=agree`.
- Cause: `model/filam_run.sv` held RST_N low for two CLK_CAL periods, after waiting
  `t_rst - 2 t_cal`. With the fixture's t_rst = 50 us and t_cal = 40 us that wait is -30 us.
  Icarus took it as a huge unsigned delay while the clocks kept running.
- Fix: `power_up(low_ns)` holds RST_N low for a given time. The agreement run and the sweep
  pass `t_rst - $realtime`, which releases at the fixture's time. The calibration draws pass two
  CLK_CAL periods. The whole model run (agreement, sweep, 1,000 draws) now takes 4.5 s.
- Run: `python3 scripts/model_bench.py --params build/mdev/pp/params.txt --out build/mdev/pp`,
  2026-12-23 (the process was ended after ten minutes).
