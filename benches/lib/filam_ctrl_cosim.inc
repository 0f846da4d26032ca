* filam_ctrl_a: the control logic (rtl/filam_ctrl.sv) run by Icarus inside ngspice (XSPICE d_cosim).
*
* Needs build/rtl/filam_ctrl.vvp, compiled from rtl/filam_ctrl.sv (make rtl):
*   iverilog -g2012 -o build/rtl/filam_ctrl.vvp rtl/filam_ctrl.sv
* The path is written as $ROOT/build/rtl/filam_ctrl.vvp. signoff (sim and run, and the
* project copy of a fault run) replaces it with a link in the run's own folder to that file
* under the project root it is running, whatever the folder's depth; the deck changes no
* folder. ngspice alone expands no variable in a netlist: run the deck through signoff sim.
* (Icarus opens the file relative to the current folder when the first analysis starts.)

* Port order of the Verilog module fixes the bit order of the two vectors: inputs CLK_CAL,
* CLK_S, RST_N, RANGE[1], RANGE[0], COMP, GTRIM[6..0]; outputs CAL, RSEL[3], RSEL[2], RSEL[1],
* TRIM[5..0], STROBE, PRE_EN, SAMPLE, READY, HRANGE[1], HRANGE[0], STUP, GA[8..0], GB[7..0]
* (each vector MSB first).
*
* Outputs drive ground-referenced ramps from 0 to {vdd}; VSS must be the bench ground. VDD is
* not drawn from (a bench figure of the logic's supply current would come from the flow).

.subckt filam_ctrl_a VDD VSS CLK_CAL CLK_S RST_N RANGE1 RANGE0 COMP
+ GTRIM6 GTRIM5 GTRIM4 GTRIM3 GTRIM2 GTRIM1 GTRIM0
+ CAL RSEL1 RSEL2 RSEL3 T0 T1 T2 T3 T4 T5 STROBE PRE_EN SAMPLE READY HRANGE1 HRANGE0 STUP
+ GA0 GA1 GA2 GA3 GA4 GA5 GA6 GA7 GA8 GB0 GB1 GB2 GB3 GB4 GB5 GB6 GB7

* Input threshold at vdd/2 with in_low = in_high: a gap between them would give an unknown
* state on every edge, and 0 -> x -> 1 is two rising edges to Verilog.
Ain [CLK_CAL CLK_S RST_N RANGE1 RANGE0 COMP GTRIM6 GTRIM5 GTRIM4 GTRIM3 GTRIM2 GTRIM1 GTRIM0]
+   [d_clk_cal d_clk_s d_rst_n d_range1 d_range0 d_comp d_g6 d_g5 d_g4 d_g3 d_g2 d_g1 d_g0] ctrl_in
.model ctrl_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)

Actrl [d_clk_cal d_clk_s d_rst_n d_range1 d_range0 d_comp d_g6 d_g5 d_g4 d_g3 d_g2 d_g1 d_g0]
+     [d_cal d_rsel3 d_rsel2 d_rsel1 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0
+      d_strobe d_pre_en d_sample d_ready d_hrange1 d_hrange0 d_stup
+      d_ga8 d_ga7 d_ga6 d_ga5 d_ga4 d_ga3 d_ga2 d_ga1 d_ga0
+      d_gb7 d_gb6 d_gb5 d_gb4 d_gb3 d_gb2 d_gb1 d_gb0] ctrl_vvp
.model ctrl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/filam_ctrl.vvp"] delay=1n

* 5 ns output edges, about what a sky130 hd buffer gives into the analog blocks' inverters.
Aout [d_cal d_rsel3 d_rsel2 d_rsel1 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0
+     d_strobe d_pre_en d_sample d_ready d_hrange1 d_hrange0 d_stup
+     d_ga8 d_ga7 d_ga6 d_ga5 d_ga4 d_ga3 d_ga2 d_ga1 d_ga0
+     d_gb7 d_gb6 d_gb5 d_gb4 d_gb3 d_gb2 d_gb1 d_gb0]
+    [CAL RSEL3 RSEL2 RSEL1 T5 T4 T3 T2 T1 T0 STROBE PRE_EN SAMPLE READY HRANGE1 HRANGE0 STUP
+     GA8 GA7 GA6 GA5 GA4 GA3 GA2 GA1 GA0 GB7 GB6 GB5 GB4 GB3 GB2 GB1 GB0] ctrl_out
.model ctrl_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+                           t_rise=5n t_fall=5n)

.ends filam_ctrl_a
