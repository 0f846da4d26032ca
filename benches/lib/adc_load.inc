* The chip's shared ADC as a load on HOLD: its 0.3 pF sampling capacitor, precharged to
* another channel's voltage VOTHER while it is away, connected through a kit transmission
* gate (CONN high) from before the hold edge through the conversion, and 1 pA of input leakage.
* CONN and PRE are bench logic levels (0 / VDD), never high together.
.subckt filam_adc_load HOLD VDD VSS CONN CONNB PRE PREB VOTHER
XCs CS VSS sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
XTn HOLD CONN CS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTp HOLD CONNB CS VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPn VOTHER PRE CS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPp VOTHER PREB CS VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Ileak HOLD VSS 1p
.ends filam_adc_load
