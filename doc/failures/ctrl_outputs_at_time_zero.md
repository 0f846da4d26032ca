# Control logic outputs wrong until the first CLK_CAL edge in co-simulation

**Symptom.** In `benches/ctrl_cosim.sp` (`signoff sim signoff/filam.toml ctrl_cosim --corner tt`),
with RST_N low from time 0, RSEL1 and TRIM[5] rose only at 40 us, the first CLK_CAL falling
edge: for the first 40 us every RSEL was 0 (no feedback resistor selected, R7's open-loop case)
and TRIM was 000000, not R1 and 100000. A measure of `v(rsel1)` rising gave 40.008 us.

**Cause.** Verilog's asynchronous clears act on an edge of RST_N. d_cosim sets the module's
inputs to 0 when the simulation starts, before the flops' processes wait on their events, so no
falling edge of RST_N is ever seen; the flops stayed unknown until the reset synchroniser took
RST_N = 0 on the first CLK_CAL fall. d_cosim shows an output that has never changed as 0. In
silicon the clears are level-sensitive and this does not happen; channel benches would still
have started with the summing amplifier open.

**Fix.** `rtl/filam_ctrl.sv` forces every output to its reset value through RST_N itself
(AND, OR or a mux), so the outputs are right from the first instant whatever the flops hold. The
rerun gives RSEL1 rising at 7 ns. `tests/rtl/tb_filam_ctrl.sv` now starts with RST_N low from
time 0 and checks the reset values at 10 us, before any clock edge; with the gating on TRIM
removed it reports 5 misses.
