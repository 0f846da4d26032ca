* filam_aicm_core: active input mirror core, the drawn cell (doc/datasheet/aicm.md)
* ING: the gate of MA1, the OTA's input; the wrapper spice/filam_aicm.spice ties it to IN
.subckt filam_aicm_core VDD VSS IN VREF SUM CAL IB_A ING

* ---- bias and keep-alive: one PMOS unit, W = 8, L = 16 (128 um2), 15 of them in one array ----
* IB_A (70.6 nA at tt, sunk by filam_bias) into a diode of 5 units: 14 nA a unit
XMPb1 IB_A IB_A VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPb2 IB_A IB_A VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPb3 IB_A IB_A VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPb4 IB_A IB_A VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPb5 IB_A IB_A VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
* OTA tail: four units in series, 0.32 of a unit by the ratio of like devices: 4.5 nA at tt (3.7
* ss_cold, 5.3 ff_hot), g_ma 59 nS, GBW ~3.1 kHz with Cc, so that the input loop keeps its phase
* margin with a 5 pF photodiode (one column of the layout's PMOS unit array, beside the diode's)
XMPt1 T1 IB_A VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPt2 T2 IB_A T1 VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPt3 T3 IB_A T2 VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPt4 TAIL IB_A T3 VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
* keep-alive: each source is two units in series (XMPkNt at VDD, XMPkN at the drain): W/L = 8/32,
* ~8.2 nA at tt (6.9 ss_cold, 9.8 ff_hot), 256 um2 of gate, so the sources match to ~1 %; the
* current keeps g_m5 ~2.5 x g_ma in the dark (the loop's zero and second pole above GBW)
* into IN: 1 source
XMPk0t K0 IB_A VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPk0 IN IB_A K0 VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
* into D4: 4 sources, matched to the mirror ratio, so the keep-alive cancels at SUM
XMPk1t K1 IB_A VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPk1 D4 IB_A K1 VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPk2t K2 IB_A VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPk2 D4 IB_A K2 VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPk3t K3 IB_A VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPk3 D4 IB_A K3 VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPk4t K4 IB_A VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPk4 D4 IB_A K4 VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58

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

* ---- mirror: unit W = 16, L = 8 (128 um2: the dark residual's NMOS share, keep-alive x ratio
* error, ~0.05 nA sigma at the input); W/L = 2 keeps IC ~0.005 at 10 nA, ~10 at 10 uA;
* V_DS = 0.5 V on both sides
XMNin IN G VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNo1 D4 G VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNo2 D4 G VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNo3 D4 G VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNo4 D4 G VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
* Miller capacitor G-IN, ~3 pF: two 27.4 um MIM squares in parallel (the generator's largest
* side is 30 um); 62 deg at 10 nA, ff_hot, with the first mirror (loop_input)
XCc1 G IN sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
XCc2 G IN sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4

* ---- steering pair -------------------------------------------------------------------------
* run: W/L = 10/0.15, 109 Ohm at tt (183 ss_cold): 44 uA costs MN_out 4.8 mV (8.0) of its V_DS
XMSr SUM RUN D4 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* cal: NMOS to VDD lifts D4 only to VDD - V_T, halving the kick on G at release (R6)
XMSc VDD CALT D4 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* CAL enters through a kit inverter on this block's VDD: RUN = not CAL, CALT = CAL
XMI1p RUN CAL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI1n RUN CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI2p CALT RUN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2n CALT RUN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* no estimated wire loads: the cell is drawn (layout/filam_aicm_core.tcl) and extracted
.ends filam_aicm_core
