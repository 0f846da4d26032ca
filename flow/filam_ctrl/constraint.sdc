# filam_ctrl timing at the channel's own clocks (doc/interfaces.md). Times in ns, loads in pF.
current_design filam_ctrl

# CLK_CAL, 25 kHz: the calibration sequence and the trim search
create_clock -name CLK_CAL -period 40000 [get_ports CLK_CAL]
# CLK_S, 5 kHz: the sample clock
create_clock -name CLK_S -period 200000 [get_ports CLK_S]
# two free-running sources with no common origin: the RTL synchronises what crosses
set_clock_groups -asynchronous -group [get_clocks CLK_CAL] -group [get_clocks CLK_S]

# 5 % on every cell and net delay: shortest paths 5 % early, longest 5 % late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# inputs come from a small kit driver (the comparator's NOR latch, the chip's buffers)
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]

# COMP: the latch decides on STROBE's rise (a CLK_CAL fall), 14 ns at tt; 1 us bounds every corner
set_input_delay -clock CLK_CAL -clock_fall -max 1000 [get_ports COMP]
# ... and COMP changes no sooner than that fall
set_input_delay -clock CLK_CAL -clock_fall -min 0 [get_ports COMP]

# RANGE: a pin from outside, asynchronous to both clocks; it reaches the first flop of each
# domain's pair (c1, s1) within 1 us and has no hold check
set_max_delay 1000 -ignore_clock_latency -from [get_ports {RANGE[*]}]
set_false_path -hold -from [get_ports {RANGE[*]}]
# RST_N: the power-on reset, asynchronous to both clocks; it clears rst_n_s, whose release on
# a CLK_CAL fall is timed to the CLK_CAL flops (the CLK_S flops reload their reset values
# whenever it lands), and gates each output to its reset value
set_false_path -from [get_ports RST_N]
# GTRIM: the trim register's code, static: it changes only while the chip is configured, before
# the channel runs, and reaches GA and GB through gates alone (no flop). No clock launches it and
# no edge samples GA or GB, so no path from it is timed
set_false_path -from [get_ports {GTRIM[*]}]

# each output drives one or two kit inverters in the analog blocks (about 6 fF each) and wire
set_load 0.02 [all_outputs]
# the logic gets 1 us of the 20 us after a CLK_CAL fall that raises STROBE (the comparator
# needs 15 us of it high): 40000/2 - 1000; outputs of the rising edge get 21 us
set_output_delay -clock CLK_CAL -max 19000 [all_outputs]
# the analog blocks sample nothing on a clock edge: an output may move from the edge on
set_output_delay -clock CLK_CAL -min 0 [all_outputs]
# the same 1 us after a CLK_S fall (SAMPLE's hold edge, HRANGE): 200000/2 - 1000
set_output_delay -clock CLK_S -max 99000 -add_delay [all_outputs]
set_output_delay -clock CLK_S -min 0 -add_delay [all_outputs]
