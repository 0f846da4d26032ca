* filam_comp: static preamplifier, StrongARM latch and SR latch. COMP = 1 when INP > INN
* at the strobe. STROBE = 1 evaluates, 0 resets. PRE_EN = 1 powers the preamplifier and
* lets the latch strobe; PRE_EN = 0 opens the bias diode's branch (no static current) and
* keeps the StrongARM in reset, so the SR latch holds COMP at its last value.
* IB_CMP: the bias block sinks 1 uA from the diode MPd here.
*
* Preamplifier: pfet_01v8_lvt pair (own n-well on its source) at 0.5 V common mode, 1 uA
* tail. Each output carries a fixed nfet sink of 0.3 uA (of the side's 0.5 uA) and,
* for the rest, an nfet_01v8 diode (8 units) with a cross-coupled nfet_01v8 (7 units) of one
* length: the cross device cancels 7/8 of the diode's conductance and the sink leaves it
* 2/5 of the current, so gain ~ (gm/I)_pair/(gm/I)_load x 15 x 2.5, set by ratios of like
* devices (20.4 to 21.7 simulated over corners); the output common mode stays one
* weak-inversion V_GS (0.51 to 0.59 V over corners).
* StrongARM: nfet inputs (lvt, for the low common mode), NMOS tail switch, PMOS resets to
* VDD; its outputs SN/RN are high in reset and one falls on evaluation: SN falls when DP is
* above DN, that is when INP > INN. Equal inverters turn SN/RN into S/R for an SR latch of
* two NOR gates, which sets on S = 1.
* Junction areas: ad = as = 0.29*W, pd = ps = 2*(W + 0.29).
.subckt filam_comp VDD VSS INP INN COMP STROBE PRE_EN IB_CMP

* ---- logic inputs: one inverter each, then true copies ----
* Logic pfets here are L = 0.35 um: off at V_GS = 0, a 0.15 um pfet leaks ~25 nA per um of
* width at ff, 70 C, 1.98 V (the block drew 160 nA with PRE_EN = 0); speed is no concern at
* a 25 kHz strobe.
XMs1n STB_N STROBE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs1p STB_N STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMs2n STB STB_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs2p STB STB_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMe1n EN_N PRE_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMe1p EN_N PRE_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMe2n EN EN_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMe2p EN EN_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* LAT = NOR(STB_N, EN_N) = STROBE and PRE_EN: high evaluates the StrongARM
XMl1n LAT STB_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMl2n LAT EN_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMl1p LA STB_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMl2p LAT EN_N LA VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* ---- bias: diode MPd takes IB_CMP's 1 uA through the enable switch MNsw ----
* Every PMOS current here is a count of one unit, pfet_01v8_lvt W = 1 um, L = 4 um, 0.1 uA
* (m= on the kit device: the bias units need no separate mismatch draws). MPd is 10 units at
* 1 uA: V_SG 0.52 to 0.78 V over corners (the standard pfet needs 1.1 to 1.23 V), so PB and
* IB_CMP stay >= 0.8 V and the bias sink keeps its headroom.
XMPd PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MNsw: on at EN = VDD (V_GS = V_SG(MPd) >= 0.78 V), off at EN = 0 (the bias sink then sits
* in triode at no current)
XMNsw PB EN IB_CMP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MPoff: PB to VDD while disabled, so every PMOS mirror is off and no node floats
XMPoff PB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sink reference: MPb, 3 units (0.3 uA), into the nfet diode MNbd; MNboff grounds NB
* while disabled
XMPb NB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNbd NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNboff NB EN_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- preamplifier ----
* tail, 10 units: 1 uA; V_SD >= 0.57 V at ss, 0 C, 1.62 V against V_DSAT ~ 0.15 V
XMPt CS PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
* input pair: W*L = 150 um2 each for offset; W/L = 17 keeps them in weak inversion at
* 0.5 uA (V_SG ~ 0.4 V), so CS (0.74 to 1.05 V over corners) leaves the tail >= 0.57 V
XMP1 DN INP CS CS sky130_fd_pr__pfet_01v8_lvt w=50 l=3 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMP2 DP INN CS CS sky130_fd_pr__pfet_01v8_lvt w=50 l=3 ad=14.5 as=14.5 pd=100.58 ps=100.58
* fixed sinks, 1:1 with MNbd (0.3 uA of each side's 0.5 uA): W*L = 40 um2 and V_OV ~ 0.25 V,
* so their current mismatch (sigma ~1%) refers to the input as ~0.2 mV
XMNs1 DN NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNs2 DP NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
* loads (the remaining 0.2 uA a side): diode 8 units, cross-coupled 7 units of W = 0.5 um,
* L = 12 um (48 and 42 um2); the loop gain of the cross pair is (7/8)^2 at any imbalance in
* weak inversion, so no hysteresis
XMNd1 DN DN VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNx1 DN DP VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=12 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMNd2 DP DP VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNx2 DP DN VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=12 ad=1.015 as=1.015 pd=7.58 ps=7.58

* ---- StrongARM latch (NMOS input) ----
* tail switch to VSS, on while LAT = 1
XMLt T LAT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* inputs: nfet_01v8_lvt 2 um x 0.5 um, gates at the preamplifier's ~0.5 V outputs (moderate
* inversion at every corner); their offset (~5 mV sigma) divides by the preamplifier's gain
XML1 X1 DP T VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML2 X2 DN T VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cross-coupled inverters; the PMOS pair is lvt (L = 0.35 um, its minimum): the standard
* pfet's |V_T| of ~1 V at ss, 0 C leaves it no drive at 1.62 V, and SN and RN then both
* hang near 0.8 V for ~50 ns with both S and R set
XML3 SN RN X1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML4 RN SN X2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML5 SN RN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML6 RN SN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* resets to VDD while LAT = 0
XMR1 X1 LAT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR2 X2 LAT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR3 SN LAT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR4 RN LAT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- SN/RN buffers: two equal inverters; both sit at the same state (inputs high) at
* every strobe, so the SR latch's stored state puts no memory on the StrongARM. Skewed
* (nfet 1 um, pfet 0.42 um x 0.3 um) to a low threshold, so S or R rises only once its
* StrongARM output has fallen well below mid-supply
XMin1 S SN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMip1 S SN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMin2 R RN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMip2 R RN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- SR latch of two NOR gates: Q = NOR(R, QB), QB = NOR(S, Q); holds while S = R = 0
XMq1 Q R VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMq2 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMq3 QP R VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMq4 Q QB QP VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMb1 QB S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMb2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMb3 QBP S VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMb4 QB Q QBP VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* output inverter from QB: COMP = Q, and the 10 fF load stays off the latch
XMon COMP QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMop COMP QB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* dummy inverter on Q: both latch nodes carry the same load
XMdn QD Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMdp QD Q VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* ---- estimated wire loads ----
Cw_STB_N STB_N VSS 1f
Cw_STB STB VSS 1f
Cw_EN_N EN_N VSS 1f
Cw_EN EN VSS 1f
Cw_LA LA VSS 0.5f
Cw_LAT LAT VSS 3f
Cw_PB PB VSS 3f
Cw_NB NB VSS 3f
Cw_CS CS VSS 5f
Cw_DN DN VSS 5f
Cw_DP DP VSS 5f
Cw_T T VSS 1f
Cw_X1 X1 VSS 1f
Cw_X2 X2 VSS 1f
Cw_SN SN VSS 1f
Cw_RN RN VSS 1f
Cw_Q Q VSS 1f
Cw_QB QB VSS 1f
Cw_S S VSS 1f
Cw_R R VSS 1f
Cw_QP QP VSS 0.5f
Cw_QBP QBP VSS 0.5f
Cw_QD QD VSS 0.5f
.ends filam_comp
