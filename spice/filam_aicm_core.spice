* filam_aicm_core: the active input mirror's core (the drawn cell); the product's wrapper
* spice/filam_aicm.spice ties ING to IN, the loop bench opens that wire.
* ING: the gate of MA1 (the OTA's input), otherwise IN
.subckt filam_aicm_core VDD VSS IN VREF SUM CAL IB_A ING

* ---- bias: IB_A (100 nA sunk by filam_bias) into a 20-unit PMOS diode ------------------------
* unit W = 2, L = 16: long, 32 um2, so the 5 nA keep-alive units match to ~2% (moderate inversion)
XMPb IB_A IB_A VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=16 ad=11.6 as=11.6 pd=80.58 ps=80.58
* OTA tail: W/L = 0.6/16, ~0.3 of a unit (~1.5 nA), sets g_ma for the 4.5 kHz loop (L <= 20 in the kit)
XMPt TAIL IB_A VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=16 ad=0.174 as=0.174 pd=1.78 ps=1.78
* keep-alive into IN: 1 unit, 5 nA
XMPk0 IN IB_A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
* keep-alive into D4: 4 units, 20 nA, matched to the mirror ratio (separate instances)
XMPk1 D4 IB_A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPk2 D4 IB_A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPk3 D4 IB_A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPk4 D4 IB_A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- OTA: symmetrical (three-mirror) so G swings to ~VDD - 0.2 V at every corner ------------
* lvt pair: 0.5 V common mode leaves tail headroom at ss, 0 C, 1.62 V; W/L = 2, weak inversion
XMA1 N1 ING TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA2 N2 VREF TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* NMOS diodes and mirrors, short enough (L = 2) that their poles (~50 kHz) sit far above GBW
XMNa1 N1 N1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNa2 N2 N2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MNa3 copies the VREF side up to the PMOS mirror, MNa4 the IN side down at G:
* IN rising -> MA2 carries more -> G rises -> MN_in sinks more (negative feedback)
XMNa3 P3 N2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNa4 G N1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPa3 P3 P3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPa4 G P3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- mirror: unit W = 8, L = 4 (IC ~0.005 at 10 nA, ~10 at 10 uA); V_DS = 0.5 V on both sides
XMNin IN G VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNo1 D4 G VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNo2 D4 G VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNo3 D4 G VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNo4 D4 G VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Miller capacitor G-IN, 38.7 x 38.7 um MIM ~ 3 pF: 62 deg at 10 nA, ff_hot (loop_input)
XCc G IN sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7

* ---- steering pair -------------------------------------------------------------------------
* run: W/L = 10/0.15, ~100 Ohm at V_GS = 1.1 V: 44 uA costs MN_out ~4 mV of its V_DS
XMSr SUM RUN D4 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* cal: NMOS to VDD lifts D4 only to VDD - V_T, halving the kick on G at release (R6)
XMSc VDD CALT D4 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* CAL enters through a kit inverter on this block's VDD: RUN = not CAL, CALT = CAL
XMI1p RUN CAL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI1n RUN CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI2p CALT RUN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2n CALT RUN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* estimated wire loads
Cw_G G VSS 20f
Cw_D4 D4 VSS 20f
Cw_TAIL TAIL VSS 5f
Cw_N1 N1 VSS 3f
Cw_N2 N2 VSS 3f
Cw_P3 P3 VSS 3f
Cw_RUN RUN VSS 3f
Cw_CALT CALT VSS 3f
.ends filam_aicm_core
