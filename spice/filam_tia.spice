* filam_tia: transimpedance stage (doc/datasheet/tia.md)
* SUM: summing node, the input mirror sinks 4 x IPH from it; FA, FB: folding nodes (trim DAC)
.subckt filam_tia VDD VSS SUM VREF OUT FA FB RSEL1 RSEL2 RSEL3 IB_OP1 IB_OP2
* the product ties the sense network to the op-amp's inverting input; the loop bench opens
* this one wire (SNS) to inject, which is why the core has it as two ports
XCORE VDD VSS SUM VREF OUT FA FB RSEL1 RSEL2 RSEL3 IB_OP1 IB_OP2 SNS SNS filam_tia_core
.ends filam_tia
