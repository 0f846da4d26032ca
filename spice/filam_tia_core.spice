* filam_tia_core: transimpedance stage core, the drawn cell, with its feedback units and the
* gain trim's ladder (doc/datasheet/tia.md)

* one unit, named as drawn (layout/filam_tia_core.tcl): the 1.41 um res_high_po whose drawn
* body extracts as l = 80.21; 254.8 Ohm of heads + 230.05 Ohm/um = 18.71 kOhm (tt). Its length
* puts the gain at 1 uA on R2 at 600 kOhm with the tap 0.81 of the way down R1 (code 26) at tt,
* and at 740.7 kOhm on the top code, so that the lowest code reaches the unit's +19.7 % and the
* top code its -19 % (doc/runs/gtrim_study.md)
.subckt filam_runit A B VSS
XR A B VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=80.21
.ends filam_runit

* half a unit's resistance, heads included: (18706 / 2 - 254.8) / 230.05 = 39.55 um, so each tap
* step is exactly half a unit of R1's 99 (not half the length, which keeps a whole head)
.subckt filam_rhalf A B VSS
XR A B VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=39.55
.ends filam_rhalf

* ten units in series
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

* eight half units from A down to B; Q1 .. Q7 the taps between them
.subckt filam_rh8 A Q1 Q2 Q3 Q4 Q5 Q6 Q7 B VSS
XH1 A Q1 VSS filam_rhalf
XH2 Q1 Q2 VSS filam_rhalf
XH3 Q2 Q3 VSS filam_rhalf
XH4 Q3 Q4 VSS filam_rhalf
XH5 Q4 Q5 VSS filam_rhalf
XH6 Q5 Q6 VSS filam_rhalf
XH7 Q6 Q7 VSS filam_rhalf
XH8 Q7 B VSS filam_rhalf
.ends filam_rh8

* one tap switch: a transmission gate, since a tap lies anywhere from V_REF to ~1.5 V; it
* carries no current (the S/H and comparator gates behind TAP), so it is small, and L = 0.5 um
* keeps its off leakage at ff_hot far below what moves a tap through ~0.3 MOhm
.subckt filam_tg A B EN ENB VDD VSS
XN A EN B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP A ENB B VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends filam_tg

* the tree's first level for one group: tap T<j> to the group node NG on line <j>
.subckt filam_tg8 T0 T1 T2 T3 T4 T5 T6 T7 NG E0 E1 E2 E3 E4 E5 E6 E7 F0 F1 F2 F3 F4 F5 F6 F7
+ VDD VSS
XS0 T0 NG E0 F0 VDD VSS filam_tg
XS1 T1 NG E1 F1 VDD VSS filam_tg
XS2 T2 NG E2 F2 VDD VSS filam_tg
XS3 T3 NG E3 F3 VDD VSS filam_tg
XS4 T4 NG E4 F4 VDD VSS filam_tg
XS5 T5 NG E5 F5 VDD VSS filam_tg
XS6 T6 NG E6 F6 VDD VSS filam_tg
XS7 T7 NG E7 F7 VDD VSS filam_tg
.ends filam_tg8

* one logic line in through two kit inverters on this block's VDD (B = not IN, T = IN); pfets
* at L = 0.35 um, since a 0.15 um pfet leaks ~25 nA per um off at ff, 70 C, 1.98 V
.subckt filam_lin IN B T VDD VSS
XIap B IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIan B IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIbp T B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIbn T B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends filam_lin

* SNSN: the Kelvin sense switches' common node; SNS: the gate of M1 (the wrapper
* spice/filam_tia.spice ties them, the loop bench opens that wire); TAP: the tap of R1 that
* GTRIM selects, read by the S/H and the comparator; GA0..GA8, GB0..GB7: the logic's one-hot
* lines of GTRIM's tap index t = 8 a + b (rtl/filam_ctrl.sv)
.subckt filam_tia_core VDD VSS SUM VREF OUT FA FB RSEL1 RSEL2 RSEL3 IB_OP1 IB_OP2 SNSN SNS TAP
+ GA0 GA1 GA2 GA3 GA4 GA5 GA6 GA7 GA8 GB0 GB1 GB2 GB3 GB4 GB5 GB6 GB7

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
* MPO: 40 x MM (W = 160, L = 1). OUT = V_REF + 4 IPH (R_k || R1) does not follow the trim: at
* the top of R3 it reaches 1.41 V at ss_cold and 1.444 V at ss, 70 C, 1.62 V with high passives,
* so MPO must carry 50 uA with V_SD ~0.18 V (24 fingers left 44.9 mV of headroom there, 32 leave
* 58.5 mV); its standby current is the sink's 6 uA, and its V_SG lower than MM's raises X and
* gives the NMOS cascode headroom. Drawn as 32 fingers of W = 5
XMPO1 OUT X VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPO2 OUT X VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPO3 OUT X VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPO4 OUT X VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPO5 OUT X VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPO6 OUT X VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPO7 OUT X VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPO8 OUT X VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPO9 OUT X VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPO10 OUT X VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPO11 OUT X VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPO12 OUT X VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPO13 OUT X VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPO14 OUT X VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPO15 OUT X VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPO16 OUT X VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPO17 OUT X VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPO18 OUT X VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPO19 OUT X VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPO20 OUT X VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPO21 OUT X VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPO22 OUT X VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPO23 OUT X VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPO24 OUT X VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPO25 OUT X VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPO26 OUT X VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPO27 OUT X VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPO28 OUT X VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPO29 OUT X VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPO30 OUT X VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPO31 OUT X VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPO32 OUT X VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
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
* R1 (99 units) stays in every range, joined to R2's (11) or R3's (1) K end by SJ2 or SJ3, so the
* ranges are R1 = 99, R1 || R2 = 9.9, R1 || R3 = 0.99 units: exactly 100 : 10 : 1.
* R1's upper 32 units are 64 half units with a tap between each; GTRIM's tap t (0 .. 64) lies
* (64 - t) half units below OUT (tap 64 is OUT). With f the fraction of R1 above the tap,
* TAP - V_REF = (1 - f) (OUT - V_REF) = (1 - f) 4 IPH (R_k || R1) on every range alike.
* A step is 1/198 of R1 over (1 - f): 0.746 % of gain at t = 0, 0.505 % at t = 64.
XG7 OUT P63 P62 P61 P60 P59 P58 P57 P56 VSS filam_rh8
XG6 P56 P55 P54 P53 P52 P51 P50 P49 P48 VSS filam_rh8
XG5 P48 P47 P46 P45 P44 P43 P42 P41 P40 VSS filam_rh8
XG4 P40 P39 P38 P37 P36 P35 P34 P33 P32 VSS filam_rh8
XG3 P32 P31 P30 P29 P28 P27 P26 P25 P24 VSS filam_rh8
XG2 P24 P23 P22 P21 P20 P19 P18 P17 P16 VSS filam_rh8
XG1 P16 P15 P14 P13 P12 P11 P10 P9 P8 VSS filam_rh8
XG0 P8 P7 P6 P5 P4 P3 P2 P1 P0 VSS filam_rh8
* R1's lower 67 units, P0 to K1
XR1a P0 r1a VSS filam_r10
XR1b r1a r1b VSS filam_r10
XR1c r1b r1c VSS filam_r10
XR1d r1c r1d VSS filam_r10
XR1e r1d r1e VSS filam_r10
XR1f r1e r1f VSS filam_r10
XR1g r1f r1g VSS filam_runit
XR1h r1g r1h VSS filam_runit
XR1i r1h r1i VSS filam_runit
XR1j r1i r1j VSS filam_runit
XR1k r1j r1k VSS filam_runit
XR1l r1k r1l VSS filam_runit
XR1m r1l K1 VSS filam_runit
* R2: 11 units; R3: 1 unit
XR2a OUT r2a VSS filam_r10
XR2b r2a K2 VSS filam_runit
XR3 OUT K3 VSS filam_runit
* two dummy units at each end of the array
XRd1 VSS VSS VSS filam_runit
XRd2 VSS VSS VSS filam_runit
XRd3 VSS VSS VSS filam_runit
XRd4 VSS VSS VSS filam_runit
* two dummy half units at each end of the trim row
XRhd1 VSS VSS VSS filam_rhalf
XRhd2 VSS VSS VSS filam_rhalf
XRhd3 VSS VSS VSS filam_rhalf
XRhd4 VSS VSS VSS filam_rhalf
* feedback capacitors: Cf1 (2 pF, four 15.8 um units, 2 x 2) puts R1's tau at 3.7 us (< 8 us for
* calibration) and cancels SUM's pole, and lies beside Cf2 or Cf3 through SJ2 or SJ3 on R2 and R3; Cf2 (1 pF) and Cf3 (0.5 pF) are for phase only, so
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

* ---- R1's join to R2 and R3 ----------------------------------------------------------------
* SJ2, SJ3 carry R1's share, a tenth of R2's current and a hundredth of R3's (at most 0.44 uA):
* their resistance (a few kOhm) is in R1's branch alone, under 0.3 % of R1, so under 0.03 % of
* either range's gain
XSJ2 K1 RS2T K2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSJ3 K1 RS3T K3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- gain trim: the tap tree ----------------------------------------------------------------
* each line through two inverters on this block's VDD (GAkB = not GAk, GAkT = GAk)
XLA0 GA0 GA0B GA0T VDD VSS filam_lin
XLA1 GA1 GA1B GA1T VDD VSS filam_lin
XLA2 GA2 GA2B GA2T VDD VSS filam_lin
XLA3 GA3 GA3B GA3T VDD VSS filam_lin
XLA4 GA4 GA4B GA4T VDD VSS filam_lin
XLA5 GA5 GA5B GA5T VDD VSS filam_lin
XLA6 GA6 GA6B GA6T VDD VSS filam_lin
XLA7 GA7 GA7B GA7T VDD VSS filam_lin
XLA8 GA8 GA8B GA8T VDD VSS filam_lin
XLB0 GB0 GB0B GB0T VDD VSS filam_lin
XLB1 GB1 GB1B GB1T VDD VSS filam_lin
XLB2 GB2 GB2B GB2T VDD VSS filam_lin
XLB3 GB3 GB3B GB3T VDD VSS filam_lin
XLB4 GB4 GB4B GB4T VDD VSS filam_lin
XLB5 GB5 GB5B GB5T VDD VSS filam_lin
XLB6 GB6 GB6B GB6T VDD VSS filam_lin
XLB7 GB7 GB7B GB7T VDD VSS filam_lin
* first level: group a's taps 8a .. 8a + 7 to NG<a> on GB<b>; group 8 is tap 64 (OUT) alone
XT0 P0 P1 P2 P3 P4 P5 P6 P7 NG0 GB0T GB1T GB2T GB3T GB4T GB5T GB6T GB7T
+ GB0B GB1B GB2B GB3B GB4B GB5B GB6B GB7B VDD VSS filam_tg8
XT1 P8 P9 P10 P11 P12 P13 P14 P15 NG1 GB0T GB1T GB2T GB3T GB4T GB5T GB6T GB7T
+ GB0B GB1B GB2B GB3B GB4B GB5B GB6B GB7B VDD VSS filam_tg8
XT2 P16 P17 P18 P19 P20 P21 P22 P23 NG2 GB0T GB1T GB2T GB3T GB4T GB5T GB6T GB7T
+ GB0B GB1B GB2B GB3B GB4B GB5B GB6B GB7B VDD VSS filam_tg8
XT3 P24 P25 P26 P27 P28 P29 P30 P31 NG3 GB0T GB1T GB2T GB3T GB4T GB5T GB6T GB7T
+ GB0B GB1B GB2B GB3B GB4B GB5B GB6B GB7B VDD VSS filam_tg8
XT4 P32 P33 P34 P35 P36 P37 P38 P39 NG4 GB0T GB1T GB2T GB3T GB4T GB5T GB6T GB7T
+ GB0B GB1B GB2B GB3B GB4B GB5B GB6B GB7B VDD VSS filam_tg8
XT5 P40 P41 P42 P43 P44 P45 P46 P47 NG5 GB0T GB1T GB2T GB3T GB4T GB5T GB6T GB7T
+ GB0B GB1B GB2B GB3B GB4B GB5B GB6B GB7B VDD VSS filam_tg8
XT6 P48 P49 P50 P51 P52 P53 P54 P55 NG6 GB0T GB1T GB2T GB3T GB4T GB5T GB6T GB7T
+ GB0B GB1B GB2B GB3B GB4B GB5B GB6B GB7B VDD VSS filam_tg8
XT7 P56 P57 P58 P59 P60 P61 P62 P63 NG7 GB0T GB1T GB2T GB3T GB4T GB5T GB6T GB7T
+ GB0B GB1B GB2B GB3B GB4B GB5B GB6B GB7B VDD VSS filam_tg8
XT8 OUT NG8 GB0T GB0B VDD VSS filam_tg
* second level: NG<a> to TAP on GA<a>
XV0 NG0 TAP GA0T GA0B VDD VSS filam_tg
XV1 NG1 TAP GA1T GA1B VDD VSS filam_tg
XV2 NG2 TAP GA2T GA2B VDD VSS filam_tg
XV3 NG3 TAP GA3T GA3B VDD VSS filam_tg
XV4 NG4 TAP GA4T GA4B VDD VSS filam_tg
XV5 NG5 TAP GA5T GA5B VDD VSS filam_tg
XV6 NG6 TAP GA6T GA6B VDD VSS filam_tg
XV7 NG7 TAP GA7T GA7B VDD VSS filam_tg
XV8 NG8 TAP GA8T GA8B VDD VSS filam_tg

.ends filam_tia_core
