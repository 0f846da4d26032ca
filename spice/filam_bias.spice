* filam_bias: one mirrored current a block from the chip's 1 uA reference (doc/datasheet/bias.md)
* IBIAS: 1 uA in; IB_OP2 sources into its block, every other output sinks from its block
* STUP: the logic's start-up enable; while it is 1, IB_A carries 4 units instead of 1
.subckt filam_bias VDD VSS IBIAS IB_A IB_OP1 IB_OP2 IB_DAC IB_CMP STUP
* reference diode: 10 units, 1 uA; gate at about 0.62 V (tt)
XMref IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* IB_A: 1 unit, the input loop's bias (filam_aicm divides it further): 70.6 nA at tt (59.7 ss_cold,
* 82.7 ff_hot), not 100: at 1 um wide it loses ~30 % to the narrow-width threshold shift
XMa IB_A IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* IB_A's start-up (doc/datasheet/bias.md): 3 units more while STUP = 1, 327 nA in all at tt
* (298 ss_cold, 360 ff_hot). The input mirror's bias gates, pulled up by the supply ramp, come
* down ~10 us after it instead of ~70, and the keep-alive into IN and the OTA's tail grow ~4.6 x;
* 4 units, not more, since the dark loop must settle the step when STUP falls
XMast ASW IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
* switch: W/L = 2/0.15, a few mV at 0.2 uA, far below the mirror's saturation voltage
XMasw IB_A STUPT ASW VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* STUP enters through two kit inverters on this block's VDD: STUPT = STUP, buffered
XMi1p STUPB STUP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi1n STUPB STUP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMi2p STUPT STUPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi2n STUPT STUPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* IB_OP1: 20 units, 2 uA, the op-amp's PMOS references
XMop1 IB_OP1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* IB_DAC: 5 units, 500 nA; the trim unit (1/50 of it) tracks the op-amp bias
XMdac IB_DAC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
* IB_CMP: 10 units, 1 uA, the comparator (its own diode branch opens when it is off)
XMcmp IB_CMP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* IB_OP2: 10 units (1 uA) into a PMOS diode, mirrored 1:1 out as a sourced current
XMop2n PD2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* PMOS diode and output: W/L = 2 at 1 uA keeps V_SG near 0.6 V, L = 2 for matching
XMop2d PD2 PD2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMop2o IB_OP2 PD2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* estimated wire loads
Cw_PD2 PD2 VSS 5f
Cw_ASW ASW VSS 2f
Cw_STUPB STUPB VSS 2f
Cw_STUPT STUPT VSS 2f
.ends filam_bias
