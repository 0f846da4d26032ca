* filam_channel: the received-optical-power channel, wires only (doc/datasheet/filam.md)
* IN: photodiode anode (cathode on VDD); HOLD: the held voltage for the chip's shared ADC;
* CAL .. SAMPLE and STUP come from and COMP goes to the logic rtl/filam_ctrl.sv
* the wrappers around the drawn cores filam_aicm_core and filam_tia_core
.include spice/filam_aicm.spice
.include spice/filam_tia.spice
.subckt filam_channel VDD VSS IN VREF IBIAS HOLD CAL RSEL1 RSEL2 RSEL3 T0 T1 T2 T3 T4 T5
+ STROBE PRE_EN SAMPLE COMP STUP
Xbias VDD VSS IBIAS IB_A IB_OP1 IB_OP2 IB_DAC IB_CMP STUP filam_bias
Xaicm VDD VSS IN VREF SUM CAL IB_A filam_aicm
Xtia VDD VSS SUM VREF OUT FA FB RSEL1 RSEL2 RSEL3 IB_OP1 IB_OP2 filam_tia
Xdac VDD VSS FA FB T0 T1 T2 T3 T4 T5 CAL IB_DAC filam_trimdac
Xsh VDD VSS OUT HOLD SAMPLE filam_sh
Xcmp VDD VSS OUT VREF COMP STROBE PRE_EN IB_CMP filam_comp
* estimated wire loads of the top-level nets
Cw_SUM SUM VSS 20f
Cw_OUT OUT VSS 30f
Cw_FA FA VSS 10f
Cw_FB FB VSS 10f
Cw_IB_A IB_A VSS 10f
Cw_IB_OP1 IB_OP1 VSS 10f
Cw_IB_OP2 IB_OP2 VSS 10f
Cw_IB_DAC IB_DAC VSS 10f
Cw_IB_CMP IB_CMP VSS 10f
.ends filam_channel
