* filam_channel: the received-optical-power channel, wires only (doc/datasheet/filam.md)
* IN: photodiode anode (cathode on VDD); HOLD: the held voltage for the chip's shared ADC;
* CAL .. SAMPLE, STUP and GTRIM's lines GA0..GB7 come from and COMP goes to the logic
* rtl/filam_ctrl.sv; the S/H and the comparator read TAP, the gain-trimmed tap of R1
* the wrappers around the drawn cores filam_aicm_core and filam_tia_core
.include spice/filam_aicm.spice
.include spice/filam_tia.spice
.subckt filam_channel VDD VSS IN VREF IBIAS HOLD CAL RSEL1 RSEL2 RSEL3 T0 T1 T2 T3 T4 T5
+ STROBE PRE_EN SAMPLE COMP STUP
+ GA0 GA1 GA2 GA3 GA4 GA5 GA6 GA7 GA8 GB0 GB1 GB2 GB3 GB4 GB5 GB6 GB7
Xbias VDD VSS IBIAS IB_A IB_OP1 IB_OP2 IB_DAC IB_CMP STUP filam_bias
Xaicm VDD VSS IN VREF SUM CAL IB_A filam_aicm
Xtia VDD VSS SUM VREF OUT FA FB RSEL1 RSEL2 RSEL3 IB_OP1 IB_OP2 TAP
+ GA0 GA1 GA2 GA3 GA4 GA5 GA6 GA7 GA8 GB0 GB1 GB2 GB3 GB4 GB5 GB6 GB7 filam_tia
Xdac VDD VSS FA FB T0 T1 T2 T3 T4 T5 CAL IB_DAC filam_trimdac
Xsh VDD VSS TAP HOLD SAMPLE filam_sh
Xcmp VDD VSS TAP VREF COMP STROBE PRE_EN IB_CMP filam_comp
* estimated wire loads of the top-level nets
Cw_SUM SUM VSS 20f
Cw_OUT OUT VSS 30f
Cw_TAP TAP VSS 30f
Cw_FA FA VSS 10f
Cw_FB FB VSS 10f
Cw_IB_A IB_A VSS 10f
Cw_IB_OP1 IB_OP1 VSS 10f
Cw_IB_OP2 IB_OP2 VSS 10f
Cw_IB_DAC IB_DAC VSS 10f
Cw_IB_CMP IB_CMP VSS 10f
.ends filam_channel
