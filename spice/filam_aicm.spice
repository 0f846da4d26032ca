* filam_aicm: active input current mirror (doc/datasheet/aicm.md)
* IN: the photodiode node, held at VREF; SUM: sinks 4 x the photocurrent while CAL = 0
.subckt filam_aicm VDD VSS IN VREF SUM CAL IB_A
* the product ties IN to the OTA's input gate; the loop bench opens this one wire
XCORE VDD VSS IN VREF SUM CAL IB_A IN filam_aicm_core
.ends filam_aicm
