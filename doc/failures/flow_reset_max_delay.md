# filam_ctrl flow: a bound from RST_N to the outputs read as -98 us of setup slack

- Symptom: the first run of the stock flow (`flow/filam_ctrl/config.mk` by hand, work folder
  `build/flow_dev`, 2026-12-23) ended with `make` exit 0 and `finish__timing__setup__ws` =
  -98001.2 ns; the worst path ran from RST_N through one gate to SAMPLE, required at
  1000 - 99000 ns.
- Cause: the SDC bounded RST_N and RANGE together with `set_max_delay 1000 -from {RST_N RANGE}`.
  RST_N also reaches every output through its reset gate, and OpenSTA still subtracts an
  output port's `set_output_delay` (99000 ns against CLK_S) from a path-delay bound.
- Fix: RANGE keeps the 1 us bound (it reaches only the flops c1 and s1); RST_N, asynchronous
  to both clocks and released through rst_n_s on a CLK_CAL fall, is a false path
  (`flow/filam_ctrl/constraint.sdc`). The rerun (`NUM_CORES=2 bash scripts/flow.sh
  build/flow_dev`, 2026-12-23) gave setup slack 997.374 ns, worst at HRANGE against CLK_S.
