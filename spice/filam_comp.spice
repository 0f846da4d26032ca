* filam_comp: auto-zeroed preamplifier, StrongARM latch and SR latch (doc/datasheet/comp.md)
* COMP = 1 when INP > INN at STROBE's rise; PRE_EN = 0 powers it down and COMP keeps its value
* IB_CMP: the bias block sinks 1 uA from the diode MPd here
.subckt filam_comp VDD VSS INP INN COMP STROBE PRE_EN IB_CMP

* ---- logic inputs: one inverter each ----
* Logic pfets here are L = 0.35 um: off at V_GS = 0, a 0.15 um pfet leaks ~25 nA per um of
* width at ff, 70 C, 1.98 V (the block drew 160 nA with PRE_EN = 0); speed is no concern at
* a 25 kHz strobe.
XMs1n STB_N STROBE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs1p STB_N STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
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
* Every PMOS current here is a count of one unit, pfet_01v8_lvt W = 1 um, L = 4 um, 0.1 uA,
* each unit its own instance (its own mismatch draw). MPd is 10 units at 1 uA: V_SG 0.52 to
* 0.78 V over corners (the standard pfet needs 1.1 to 1.23 V), so PB and IB_CMP stay
* >= 0.8 V and the bias sink keeps its headroom.
XMPd1 PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPd2 PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPd3 PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPd4 PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPd5 PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPd6 PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPd7 PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPd8 PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPd9 PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPd10 PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MNsw: on at EN = VDD (V_GS = V_SG(MPd) >= 0.78 V), off at EN = 0 (the bias sink then sits
* in triode at no current)
XMNsw PB EN IB_CMP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MPoff: PB to VDD while disabled, so every PMOS mirror is off and no node floats
XMPoff PB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sink reference: MPb, 3 units (0.3 uA), into the nfet diode MNbd; MNboff grounds NB
* while disabled
XMPb1 NB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPb2 NB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPb3 NB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNbd NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNboff NB EN_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- preamplifier ----
* tail, 10 units: 1 uA; V_SD >= 0.57 V at ss, 0 C, 1.62 V against V_DSAT ~ 0.15 V
XMPt1 CS PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPt2 CS PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPt3 CS PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPt4 CS PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPt5 CS PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPt6 CS PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPt7 CS PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPt8 CS PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPt9 CS PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPt10 CS PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* input pair: W*L = 150 um2 each, so that its offset (1.26 mV sigma) times the gain stays
* well inside the outputs' linear range while AZ stores it; W/L = 17 keeps them in weak
* inversion at 0.5 uA (V_SG ~ 0.4 V), so CS (0.74 to 1.05 V over corners) leaves the tail
* >= 0.57 V. MP1's gate is GP (INP, or INN during AZ).
XMP1 DN GP CS CS sky130_fd_pr__pfet_01v8_lvt w=50 l=3 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMP2 DP INN CS CS sky130_fd_pr__pfet_01v8_lvt w=50 l=3 ad=14.5 as=14.5 pd=100.58 ps=100.58
* fixed sinks, 1:1 with MNbd (0.3 uA of each side's 0.5 uA), W*L = 40 um2
XMNs1 DN NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNs2 DP NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
* loads (the remaining 0.2 uA a side): diode 8 units, cross-coupled 7 units of W = 0.5 um,
* L = 12 um (48 and 42 um2); the loop gain of the cross pair is (7/8)^2 at any imbalance in
* weak inversion, so no hysteresis
XMNd1 DN DN VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNx1 DN DP VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=12 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMNd2 DP DP VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNx2 DP DN VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=12 ad=1.015 as=1.015 pd=7.58 ps=7.58

* ---- input selection: GP = INP, or INN during AZ ----
* MSin/MSinp: transmission gate INP-GP, on while AZ = 0; the nfet passes the calibration's
* 0.5 V (V_GS >= 1.1 V), the pfet the top of INP's range (1.16 V). R_on of a few kOhm on
* MP1's ~1 pF settles in nanoseconds.
XMSin GP AZB INP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSinp GP AZ INP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MSz: GP to INN during AZ; nfet alone (both ends at 0.5 V)
XMSz GP AZ INN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- offset storage ----
* Cc: 16 um x 16 um MIM, 0.51 pF; top plate (first terminal) on the held node LP/LN, bottom
* plate on the driven preamplifier output. Against ~60 fF at LP/LN it passes ~0.9 of the
* preamplifier's output change; its recovery after a decision sets STROBE's high time
XCc1 LP DP sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCc2 LN DN sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* MRz1/MRz2: LP/LN to INN during AZ; minimum nfets: ~0.3 mV of channel charge on 0.57 pF,
* a few uV at the input between the sides; off across a few mV, they leak nothing that
* matters over the longest hold (~140 us, timer end to the first strobe)
XMRz1 LP AZ INN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRz2 LN AZ INN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- AZ timing ----
* Start-up timer, TDN = 1 while it runs: MPtd (~1/10 of a unit, ~10 nA) charges CTd (0.5 pF)
* to the long-L inverter MTd1's ~0.7 V in ~40 us; MPtdf then pulls TD to VDD (regenerative: no
* lasting crowbar current on the slow ramp); MNtdr empties CTd while PRE_EN = 0
XMPtd TD PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCtd TD VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XMTd1n TDN TD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTd1p TDN TD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPtdf TD TDN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNtdr TD EN_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* AZN = NOT(S or R or (EN and TDN)): falls at once when a decision is taken (S or R rises)
* or during the start-up timer; rises only through three long-L pfets in series into
* CAz (50 fF), ~30 ns, so AZ outlasts the StrongARM's reset after STROBE falls.
XMa1 AZN S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMa2 AZN R VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMa3 AZN EN A3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMa4 A3 TDN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMa5 A5 S VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMa6 A6 R A5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMa7 AZN EN A6 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMa8 AZN TDN A6 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCaz AZN VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* AZ = NOT(AZN), AZB = NOT(AZ): AZB lags AZ by one gate, so MSin closes only after MRz1/2
* and MSz have opened
XMz1n AZ AZN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMz1p AZ AZN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMz2n AZB AZ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMz2p AZB AZ VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---- StrongARM latch (NMOS input) ----
* tail switch to VSS, on while LAT = 1
XMLt T LAT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* inputs: nfet_01v8_lvt 8 um x 1 um (A_VT 5.46 mV um: 1.9 mV sigma a device), gates at
* LP/LN ~0.5 V (moderate inversion at every corner); their offset divides by the
* preamplifier's gain
XML1 X1 LP T VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XML2 X2 LN T VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* cross-coupled inverters: nfet_01v8 2 um x 0.5 um (3.4 mV sigma); the PMOS pair is lvt
* (2 um x 1 um, 7.7 mV sigma): the standard pfet's |V_T| of ~1 V at ss, 0 C leaves it no
* drive at 1.62 V, and SN and RN then both hang near 0.8 V with both S and R set. Both pairs
* act after the inputs have integrated, so their offsets refer to LP/LN reduced.
XML3 SN RN X1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML4 RN SN X2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML5 SN RN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML6 RN SN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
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
Cw_EN_N EN_N VSS 1f
Cw_EN EN VSS 1f
Cw_LA LA VSS 0.5f
Cw_LAT LAT VSS 3f
Cw_PB PB VSS 3f
Cw_NB NB VSS 3f
Cw_CS CS VSS 5f
Cw_GP GP VSS 3f
Cw_DN DN VSS 5f
Cw_DP DP VSS 5f
Cw_LP LP VSS 3f
Cw_LN LN VSS 3f
Cw_TD TD VSS 1f
Cw_TDN TDN VSS 1f
Cw_AZN AZN VSS 1f
Cw_AZ AZ VSS 3f
Cw_AZB AZB VSS 1f
Cw_A3 A3 VSS 0.5f
Cw_A5 A5 VSS 0.5f
Cw_A6 A6 VSS 0.5f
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
