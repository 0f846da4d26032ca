* filam_tia_core: transimpedance stage core, the drawn cell, with its feedback units
* (doc/datasheet/tia.md)

* one 15 kOhm unit, named as drawn (layout/filam_tia_core.tcl): the 1.41 um res_high_po whose
* drawn body of 63.94 um extracts as l = 64.1; 254.8 Ohm of heads + 230.05 Ohm/um = 15.0 kOhm (tt)
.subckt filam_runit A B VSS
XR A B VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=64.1
.ends filam_runit

* ten units in series (150 kOhm)
.subckt filam_r10 A B VSS
XU1 A n1 VSS filam_runit
XU2 n1 n2 VSS filam_runit
XU3 n2 n3 VSS filam_runit
XU4 n3 n4 VSS filam_runit
XU5 n4 n5 VSS filam_runit
XU6 n5 n6 VSS filam_runit
XU7 n6 n7 VSS filam_runit
XU8 n7 n8 VSS filam_runit
XU9 n8 n9 VSS filam_runit
XU10 n9 B VSS filam_runit
.ends filam_r10

* SNSN: the Kelvin sense switches' common node; SNS: the gate of M1 (the wrapper
* spice/filam_tia.spice ties them, the loop bench opens that wire)
.subckt filam_tia_core VDD VSS SUM VREF OUT FA FB RSEL1 RSEL2 RSEL3 IB_OP1 IB_OP2 SNSN SNS

* one instance a drawn finger (layout/filam_tia_core.tcl): Magic extracts one device a
* finger, and the models' threshold and bins follow a finger's W

* ---- bias references ----------------------------------------------------------------------
* IB_OP1: filam_bias sinks 2 uA from this PMOS diode; W/L = 2, L = 2 for matching
XMPd IB_OP1 IB_OP1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* IB_OP2: filam_bias sources 1 uA into this NMOS diode; W = 2, L = 4 is the sinks' unit
XMNd IB_OP2 IB_OP2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- first stage: folded cascode ------------------------------------------------------------
* tail 4 uA (2 x the diode); drawn as two fingers of W = 4
XMTa TL IB_OP1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTb TL IB_OP1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt pair: W*L = 20 um2 each (sigma V_os ~2 mV, inside the +-16 mV trim span at 5 sigma);
* W/L = 20 puts 2 uA near weak inversion, g_m1 33.6 uS (tia_op, tt); lvt leaves tail headroom
* at 0.5 V common mode
* drawn as four fingers of W = 5 each, in two halves placed M1 M2 M2 M1
XM1a FB SNS TL VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1b FB SNS TL VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1c FB SNS TL VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1d FB SNS TL VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2a FA VREF TL VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2b FA VREF TL VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2c FA VREF TL VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2d FA VREF TL VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* folding sinks: 3 uA each (3 units); about 0.65 uA is left for each cascode branch
* drawn as halves of W = 3, placed MFA MFB MFB MFA
XMFAa FA IB_OP2 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMFAb FA IB_OP2 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMFBa FB IB_OP2 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMFBb FB IB_OP2 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
* NMOS cascodes, W/L = 4: the diode side of the mirror is on M1's branch, the output X on M2's
XMCB YD VCN FB VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCA X VCN FA VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* low-voltage PMOS cascode mirror: MM (regular V_T, W/L = 4) sets X = VDD - V_SG(MM) at balance;
* lvt cascodes MK keep V_SD(MK) = V_SG(MM) - V_SD(MM) positive at every corner
* each pair drawn whole and side by side (halves of W = 2 would shift both thresholds and take
* the diode-side cascode under 50 mV of headroom at ff_hot)
XMMD YS YD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMMX XS YD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMKD YD VCP YS VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMKX X VCP XS VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cascode gate biases, 1 uA each
* VCN: one diode of W/L = 1/8 at 1 uA, ~50 x the cascodes' current density: it sits a few
* hundred mV above a cascode's V_GS, which puts the folding nodes near 0.3 V, above the sinks'
* V_DSsat and well below the pair's drain limit, tracking V_T at every corner
XMPvn VCN IB_OP1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNvc VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
* VCP: one lvt diode of W/L = 1/4 at 1 uA: V_SD(MM) = V_SG(this) - V_SG(MK), 0.27 to 0.34 V
* (tia_op), 0.18 to 0.25 V above MM's V_DSsat; a regular-V_T diode gave 0.58 to 0.75 V and left
* MKD 80 mV of headroom at ff_hot
XMNvp VCP IB_OP2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPvp VCP VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- second stage ----------------------------------------------------------------------------
* MPO: 10 x MM (W = 40, L = 1): ~6.5 uA standby by ratio, 50 uA at OUT = 1.16 V, VDD = 1.62 V
* drawn as eight fingers of W = 5
XMPOa OUT X VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPOb OUT X VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPOc OUT X VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPOd OUT X VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPOe OUT X VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPOf OUT X VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPOg OUT X VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPOh OUT X VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* sink 6 uA (6 units)
* drawn as two fingers of W = 6
XMNOa OUT IB_OP2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNOb OUT IB_OP2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
* Miller Cc ~4 pF (four 22.5 um MIM units, 2 x 2: a unit is at most 30 um a side):
* GBW = g_m1 / (2 pi Cc) ~ 1.3 MHz, below the output pole with the S/H tracking (g_mo / 4.5 pF)
XCc1 X ZC sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
XCc2 X ZC sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
XCc3 X ZC sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
XCc4 X ZC sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
* nulling resistor ~10 kOhm ~ 1/g_mo: drawn body 41.8 um, extracted l = 41.96
XRz ZC OUT VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=41.96

* ---- feedback array with dummies -------------------------------------------------------------
* R1: 10 decades; R2: 1 decade; R3: 1 unit; 2 dummy units at each end of the array
XR1a OUT r1a VSS filam_r10
XR1b r1a r1b VSS filam_r10
XR1c r1b r1c VSS filam_r10
XR1d r1c r1d VSS filam_r10
XR1e r1d r1e VSS filam_r10
XR1f r1e r1f VSS filam_r10
XR1g r1f r1g VSS filam_r10
XR1h r1g r1h VSS filam_r10
XR1i r1h r1i VSS filam_r10
XR1j r1i K1 VSS filam_r10
XR2 OUT K2 VSS filam_r10
XR3 OUT K3 VSS filam_runit
XRd1 VSS VSS VSS filam_runit
XRd2 VSS VSS VSS filam_runit
XRd3 VSS VSS VSS filam_runit
XRd4 VSS VSS VSS filam_runit
* feedback capacitors: Cf1 (2 pF, four 15.8 um units, 2 x 2) puts R1's tau at 3 us (< 8 us for
* calibration) and cancels SUM's pole; Cf2 (1 pF) and Cf3 (0.5 pF) are for phase only, so
* they are single plates; K on the top plate (first terminal), the bottom plate's capacitance to
* the substrate on OUT, which the output drives
XCf1a K1 OUT sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCf1b K1 OUT sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCf1c K1 OUT sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCf1d K1 OUT sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCf2 K2 OUT sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCf3 K3 OUT sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* ---- Kelvin range switches ------------------------------------------------------------------
* force switches, widths scaled to each range's current (0.44, 4.4, 44 uA): at most 9 mV between K_k and
* SUM at the top of a range (R3 at ss_cold, tia_kelvin), kept out of the gain by the sense switch
XSF1 K1 RS1T SUM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSF2 K2 RS2T SUM VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSF3 K3 RS3T SUM VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* sense switches carry no current: minimum size; each reads its range's end on the resistor's
* head by its own path, apart from the force switch's (layout/filam_tia_core.tcl)
XSS1 K1 RS1T SNSN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSS2 K2 RS2T SNSN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSS3 K3 RS3T SNSN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* RSELk enters through two kit inverters on this block's VDD (RSkB, then RSkT = RSELk)
XI1p RS1B RSEL1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1n RS1B RSEL1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI2p RS1T RS1B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2n RS1T RS1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI3p RS2B RSEL2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI3n RS2B RSEL2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI4p RS2T RS2B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI4n RS2T RS2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI5p RS3B RSEL3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI5n RS3B RSEL3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI6p RS3T RS3B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI6n RS3T RS3B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends filam_tia_core
