* filam_tia: transimpedance stage (doc/datasheet/tia.md)
* SUM: summing node, the input mirror sinks 4 x IPH from it; FA, FB: folding nodes (trim DAC);
* TAP: the gain-trimmed output for the S/H and the comparator; GA0..GA8, GB0..GB7: GTRIM's
* one-hot lines from the logic
.subckt filam_tia VDD VSS SUM VREF OUT FA FB RSEL1 RSEL2 RSEL3 IB_OP1 IB_OP2 TAP
+ GA0 GA1 GA2 GA3 GA4 GA5 GA6 GA7 GA8 GB0 GB1 GB2 GB3 GB4 GB5 GB6 GB7
* the product ties the sense network to the op-amp's inverting input; the loop bench opens
* this one wire (SNS) to inject, which is why the core has it as two ports
XCORE VDD VSS SUM VREF OUT FA FB RSEL1 RSEL2 RSEL3 IB_OP1 IB_OP2 SNS SNS TAP
+ GA0 GA1 GA2 GA3 GA4 GA5 GA6 GA7 GA8 GB0 GB1 GB2 GB3 GB4 GB5 GB6 GB7 filam_tia_core
.ends filam_tia
