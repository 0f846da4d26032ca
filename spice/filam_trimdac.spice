* filam_trimdac: 6-bit current-steering trim DAC into the op-amp's folding nodes FA, FB
* (doc/datasheet/trimdac.md)
* T5..T0: code k steers k units of 10 nA into FA, 63 - k into FB; CAL = 1 adds one unit to FB

.subckt filam_trimdac VDD VSS FA FB T0 T1 T2 T3 T4 T5 CAL IB_DAC

* ---- reference: 50 diode-connected unit stacks (0.5 uA from the bias block) ----
* stacks identical to the units: a unit is exactly 1/50 of IB_DAC, in the same model bin
* (wider devices fell in another bin: doc/failures/trimdac_reference_bin.md)
XMR01a mR01 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR01b IB_DAC IB_DAC mR01 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR02a mR02 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR02b IB_DAC IB_DAC mR02 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR03a mR03 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR03b IB_DAC IB_DAC mR03 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR04a mR04 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR04b IB_DAC IB_DAC mR04 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR05a mR05 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR05b IB_DAC IB_DAC mR05 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR06a mR06 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR06b IB_DAC IB_DAC mR06 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR07a mR07 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR07b IB_DAC IB_DAC mR07 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR08a mR08 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR08b IB_DAC IB_DAC mR08 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR09a mR09 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR09b IB_DAC IB_DAC mR09 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR10a mR10 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR10b IB_DAC IB_DAC mR10 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR11a mR11 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR11b IB_DAC IB_DAC mR11 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR12a mR12 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR12b IB_DAC IB_DAC mR12 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR13a mR13 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR13b IB_DAC IB_DAC mR13 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR14a mR14 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR14b IB_DAC IB_DAC mR14 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR15a mR15 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR15b IB_DAC IB_DAC mR15 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR16a mR16 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR16b IB_DAC IB_DAC mR16 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR17a mR17 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR17b IB_DAC IB_DAC mR17 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR18a mR18 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR18b IB_DAC IB_DAC mR18 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR19a mR19 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR19b IB_DAC IB_DAC mR19 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR20a mR20 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR20b IB_DAC IB_DAC mR20 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR21a mR21 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR21b IB_DAC IB_DAC mR21 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR22a mR22 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR22b IB_DAC IB_DAC mR22 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR23a mR23 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR23b IB_DAC IB_DAC mR23 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR24a mR24 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR24b IB_DAC IB_DAC mR24 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR25a mR25 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR25b IB_DAC IB_DAC mR25 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR26a mR26 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR26b IB_DAC IB_DAC mR26 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR27a mR27 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR27b IB_DAC IB_DAC mR27 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR28a mR28 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR28b IB_DAC IB_DAC mR28 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR29a mR29 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR29b IB_DAC IB_DAC mR29 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR30a mR30 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR30b IB_DAC IB_DAC mR30 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR31a mR31 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR31b IB_DAC IB_DAC mR31 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR32a mR32 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR32b IB_DAC IB_DAC mR32 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR33a mR33 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR33b IB_DAC IB_DAC mR33 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR34a mR34 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR34b IB_DAC IB_DAC mR34 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR35a mR35 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR35b IB_DAC IB_DAC mR35 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR36a mR36 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR36b IB_DAC IB_DAC mR36 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR37a mR37 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR37b IB_DAC IB_DAC mR37 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR38a mR38 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR38b IB_DAC IB_DAC mR38 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR39a mR39 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR39b IB_DAC IB_DAC mR39 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR40a mR40 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR40b IB_DAC IB_DAC mR40 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR41a mR41 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR41b IB_DAC IB_DAC mR41 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR42a mR42 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR42b IB_DAC IB_DAC mR42 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR43a mR43 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR43b IB_DAC IB_DAC mR43 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR44a mR44 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR44b IB_DAC IB_DAC mR44 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR45a mR45 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR45b IB_DAC IB_DAC mR45 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR46a mR46 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR46b IB_DAC IB_DAC mR46 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR47a mR47 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR47b IB_DAC IB_DAC mR47 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR48a mR48 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR48b IB_DAC IB_DAC mR48 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR49a mR49 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR49b IB_DAC IB_DAC mR49 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR50a mR50 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR50b IB_DAC IB_DAC mR50 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58

* unit stack: two pfet_01v8 of 1.5/20 in series (1.5/40, 60 um2; the kit's bins end at L = 20):
* ~1 % sigma a unit at 10 nA, and within 0.05 % for FA, FB from 0.15 to 0.5 V, so no cascode
* switch pairs: pfet_01v8_lvt, W = 0.42 um a unit, so every group's D sits at one voltage; lvt
* leaves ~1 V across the stack at ss_cold with FA = 0.5 V; L = 0.5 um for small gate charge

* ---- bit 0: 1 unit stack into D0, switch pair W = 1 x 0.42 um ----
XMU0_00a mU0_00 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU0_00b D0 IB_DAC mU0_00 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMSA0 FA T0_n D0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSB0 FB T0_p D0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- bit 1: 2 unit stacks into D1, switch pair W = 2 x 0.42 um ----
XMU1_00a mU1_00 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU1_00b D1 IB_DAC mU1_00 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU1_01a mU1_01 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU1_01b D1 IB_DAC mU1_01 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMSA1 FA T1_n D1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSB1 FB T1_p D1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---- bit 2: 4 unit stacks into D2, switch pair W = 4 x 0.42 um ----
XMU2_00a mU2_00 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU2_00b D2 IB_DAC mU2_00 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU2_01a mU2_01 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU2_01b D2 IB_DAC mU2_01 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU2_02a mU2_02 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU2_02b D2 IB_DAC mU2_02 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU2_03a mU2_03 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU2_03b D2 IB_DAC mU2_03 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMSA2 FA T2_n D2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMSB2 FB T2_p D2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* ---- bit 3: 8 unit stacks into D3, switch pair W = 8 x 0.42 um ----
XMU3_00a mU3_00 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU3_00b D3 IB_DAC mU3_00 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU3_01a mU3_01 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU3_01b D3 IB_DAC mU3_01 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU3_02a mU3_02 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU3_02b D3 IB_DAC mU3_02 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU3_03a mU3_03 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU3_03b D3 IB_DAC mU3_03 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU3_04a mU3_04 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU3_04b D3 IB_DAC mU3_04 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU3_05a mU3_05 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU3_05b D3 IB_DAC mU3_05 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU3_06a mU3_06 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU3_06b D3 IB_DAC mU3_06 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU3_07a mU3_07 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU3_07b D3 IB_DAC mU3_07 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMSA3 FA T3_n D3 VDD sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.5 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMSB3 FB T3_p D3 VDD sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.5 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* ---- bit 4: 16 unit stacks into D4, switch pair W = 16 x 0.42 um ----
XMU4_00a mU4_00 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU4_00b D4 IB_DAC mU4_00 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU4_01a mU4_01 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU4_01b D4 IB_DAC mU4_01 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU4_02a mU4_02 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU4_02b D4 IB_DAC mU4_02 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU4_03a mU4_03 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU4_03b D4 IB_DAC mU4_03 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU4_04a mU4_04 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU4_04b D4 IB_DAC mU4_04 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU4_05a mU4_05 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU4_05b D4 IB_DAC mU4_05 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU4_06a mU4_06 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU4_06b D4 IB_DAC mU4_06 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU4_07a mU4_07 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU4_07b D4 IB_DAC mU4_07 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU4_08a mU4_08 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU4_08b D4 IB_DAC mU4_08 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU4_09a mU4_09 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU4_09b D4 IB_DAC mU4_09 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU4_10a mU4_10 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU4_10b D4 IB_DAC mU4_10 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU4_11a mU4_11 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU4_11b D4 IB_DAC mU4_11 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU4_12a mU4_12 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU4_12b D4 IB_DAC mU4_12 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU4_13a mU4_13 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU4_13b D4 IB_DAC mU4_13 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU4_14a mU4_14 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU4_14b D4 IB_DAC mU4_14 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU4_15a mU4_15 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU4_15b D4 IB_DAC mU4_15 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMSA4 FA T4_n D4 VDD sky130_fd_pr__pfet_01v8_lvt w=6.72 l=0.5 ad=1.949 as=1.949 pd=14.02 ps=14.02
XMSB4 FB T4_p D4 VDD sky130_fd_pr__pfet_01v8_lvt w=6.72 l=0.5 ad=1.949 as=1.949 pd=14.02 ps=14.02

* ---- bit 5: 32 unit stacks into D5, switch pair W = 32 x 0.42 um ----
XMU5_00a mU5_00 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU5_00b D5 IB_DAC mU5_00 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU5_01a mU5_01 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU5_01b D5 IB_DAC mU5_01 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU5_02a mU5_02 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU5_02b D5 IB_DAC mU5_02 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU5_03a mU5_03 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU5_03b D5 IB_DAC mU5_03 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU5_04a mU5_04 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU5_04b D5 IB_DAC mU5_04 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU5_05a mU5_05 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU5_05b D5 IB_DAC mU5_05 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU5_06a mU5_06 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU5_06b D5 IB_DAC mU5_06 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU5_07a mU5_07 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU5_07b D5 IB_DAC mU5_07 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU5_08a mU5_08 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU5_08b D5 IB_DAC mU5_08 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU5_09a mU5_09 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU5_09b D5 IB_DAC mU5_09 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU5_10a mU5_10 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU5_10b D5 IB_DAC mU5_10 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU5_11a mU5_11 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU5_11b D5 IB_DAC mU5_11 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU5_12a mU5_12 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU5_12b D5 IB_DAC mU5_12 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU5_13a mU5_13 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU5_13b D5 IB_DAC mU5_13 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU5_14a mU5_14 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU5_14b D5 IB_DAC mU5_14 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU5_15a mU5_15 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU5_15b D5 IB_DAC mU5_15 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU5_16a mU5_16 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU5_16b D5 IB_DAC mU5_16 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU5_17a mU5_17 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU5_17b D5 IB_DAC mU5_17 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU5_18a mU5_18 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU5_18b D5 IB_DAC mU5_18 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU5_19a mU5_19 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU5_19b D5 IB_DAC mU5_19 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU5_20a mU5_20 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU5_20b D5 IB_DAC mU5_20 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU5_21a mU5_21 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU5_21b D5 IB_DAC mU5_21 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU5_22a mU5_22 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU5_22b D5 IB_DAC mU5_22 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU5_23a mU5_23 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU5_23b D5 IB_DAC mU5_23 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU5_24a mU5_24 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU5_24b D5 IB_DAC mU5_24 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU5_25a mU5_25 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU5_25b D5 IB_DAC mU5_25 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU5_26a mU5_26 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU5_26b D5 IB_DAC mU5_26 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU5_27a mU5_27 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU5_27b D5 IB_DAC mU5_27 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU5_28a mU5_28 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU5_28b D5 IB_DAC mU5_28 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU5_29a mU5_29 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU5_29b D5 IB_DAC mU5_29 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU5_30a mU5_30 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU5_30b D5 IB_DAC mU5_30 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU5_31a mU5_31 IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU5_31b D5 IB_DAC mU5_31 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMSA5 FA T5_n D5 VDD sky130_fd_pr__pfet_01v8_lvt w=13.44 l=0.5 ad=3.898 as=3.898 pd=27.46 ps=27.46
XMSB5 FB T5_p D5 VDD sky130_fd_pr__pfet_01v8_lvt w=13.44 l=0.5 ad=3.898 as=3.898 pd=27.46 ps=27.46

* ---- calibration unit: to FB while CAL = 1, to VSS while CAL = 0 ----
XMUCa mUC IB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMUCb DC IB_DAC mUC VDD sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMSCB FB CAL_n DC VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSCV VSS CAL_p DC VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- input inverters: X -> X_n -> X_p, kit devices on this block's VDD ----
* X_n drives the FA switch (on for X = 1), X_p the FB switch, so a rising bit turns FA on before
* FB off; L = 0.5 um: minimum length leaked ~150 nA from the 14 inverters at ff, 70 C
XMIT01p T0_n T0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIT01n T0_n T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIT02p T0_p T0_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIT02n T0_p T0_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIT11p T1_n T1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIT11n T1_n T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIT12p T1_p T1_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIT12n T1_p T1_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIT21p T2_n T2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIT21n T2_n T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIT22p T2_p T2_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIT22n T2_p T2_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIT31p T3_n T3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIT31n T3_n T3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIT32p T3_p T3_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIT32n T3_p T3_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIT41p T4_n T4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIT41n T4_n T4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIT42p T4_p T4_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIT42n T4_p T4_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIT51p T5_n T5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIT51n T5_n T5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIT52p T5_p T5_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIT52n T5_p T5_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMICAL1p CAL_n CAL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMICAL1n CAL_n CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMICAL2p CAL_p CAL_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMICAL2n CAL_p CAL_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- estimated wire loads (the stack midpoints are shared diffusion, no wire; IB_DAC
* ---- is a port and carries ~55 pF of gate) ----
Cw_D0 D0 VSS 3f  $ estimated wire load
Cw_D1 D1 VSS 4f  $ estimated wire load
Cw_D2 D2 VSS 5f  $ estimated wire load
Cw_D3 D3 VSS 8f  $ estimated wire load
Cw_D4 D4 VSS 12f  $ estimated wire load
Cw_D5 D5 VSS 20f  $ estimated wire load
Cw_DC DC VSS 3f  $ estimated wire load
Cw_T0_n T0_n VSS 3f  $ estimated wire load
Cw_T0_p T0_p VSS 3f  $ estimated wire load
Cw_T1_n T1_n VSS 3f  $ estimated wire load
Cw_T1_p T1_p VSS 3f  $ estimated wire load
Cw_T2_n T2_n VSS 3f  $ estimated wire load
Cw_T2_p T2_p VSS 3f  $ estimated wire load
Cw_T3_n T3_n VSS 3f  $ estimated wire load
Cw_T3_p T3_p VSS 3f  $ estimated wire load
Cw_T4_n T4_n VSS 3f  $ estimated wire load
Cw_T4_p T4_p VSS 3f  $ estimated wire load
Cw_T5_n T5_n VSS 3f  $ estimated wire load
Cw_T5_p T5_p VSS 3f  $ estimated wire load
Cw_CAL_n CAL_n VSS 3f  $ estimated wire load
Cw_CAL_p CAL_p VSS 3f  $ estimated wire load
.ends filam_trimdac
