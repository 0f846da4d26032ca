* The channel's analog blocks as spice/filam_channel.spice connects them, for the model's parameter
* decks: filam_bias from the chip's 1 uA reference, the wrappers filam_aicm and filam_tia (the drawn
* cores inside), filam_trimdac, filam_sh and filam_comp, with the top netlist's wire loads. Three
* 0 V ammeters split nets that a deck reads a current on:
*   Vm_sum   SUM (the stage's side) to SUM_M (the mirror's): + is current the mirror sinks
*   Vm_fa    FA_D (the DAC's side) to FA, Vm_fb FB_D to FB: + is current the DAC drives in
* The logic's pins are static bench sources (CAL = 0, no range, trim code 32, comparator off,
* STUP = 0: running after calibration; GTRIM's lines at .param gtrim, benches/lib/gtrim_lines.inc); a deck alters them, and drives SAMPLE and loads HOLD
* itself. The photocurrent is Iph, beside the bench photodiode's 2 pF and junction.
* tests/scripts/test_model_bench.py checks these lines against spice/filam_channel.spice.
* KLU, ngspice's other linear solver: the decks' figures agree with the default one's to 1e-5 of
* each (tt, 2026-12-24) in 20 to 30 % less CPU time. noopiter: every operating point of these
* decks needs gmin stepping, so the direct iteration that it skips only ever failed (every
* parameter unchanged to 1e-6 at tt)
.option klu noopiter
.include benches/lib/static_sources.inc
.include benches/lib/photodiode.inc
.include spice/filam_aicm.spice
.include spice/filam_tia.spice
.include benches/lib/gtrim_lines.inc
Xpd IN VDD filam_pd iph=0
Iph VDD IN 0
Xbias VDD 0 IBIAS IB_A IB_OP1 IB_OP2 IB_DAC IB_CMP STUP filam_bias
Xaicm VDD 0 IN VREF SUM_M CAL IB_A filam_aicm
Xtia VDD 0 SUM VREF OUT FA FB RSEL1 RSEL2 RSEL3 IB_OP1 IB_OP2 TAP
+ GA0 GA1 GA2 GA3 GA4 GA5 GA6 GA7 GA8 GB0 GB1 GB2 GB3 GB4 GB5 GB6 GB7 filam_tia
Xdac VDD 0 FA_D FB_D T0 T1 T2 T3 T4 T5 CAL IB_DAC filam_trimdac
Xsh VDD 0 TAP HOLD SAMPLE filam_sh
Xcmp VDD 0 TAP VREF COMP STROBE PRE_EN IB_CMP filam_comp
Vm_sum SUM SUM_M 0
Vm_fa FA_D FA 0
Vm_fb FB_D FB 0
* the top netlist's estimated wire loads
Cw_SUM SUM 0 20f
Cw_OUT OUT 0 30f
Cw_TAP TAP 0 30f
Cw_FA FA 0 10f
Cw_FB FB 0 10f
Cw_IB_A IB_A 0 10f
Cw_IB_OP1 IB_OP1 0 10f
Cw_IB_OP2 IB_OP2 0 10f
Cw_IB_DAC IB_DAC 0 10f
Cw_IB_CMP IB_CMP 0 10f
* the logic's static pins
VCAL CAL 0 0
VR1 RSEL1 0 0
VR2 RSEL2 0 0
VR3 RSEL3 0 0
* the trim code as one number on TCODE (default 32, mid-code), each bit at 0 or VDD
VTC TCODE 0 32
BT0 T0 0 V = {vdd}*(floor((floor(v(TCODE) + 0.25))/1) - 2*floor((floor(v(TCODE) + 0.25))/2))
BT1 T1 0 V = {vdd}*(floor((floor(v(TCODE) + 0.25))/2) - 2*floor((floor(v(TCODE) + 0.25))/4))
BT2 T2 0 V = {vdd}*(floor((floor(v(TCODE) + 0.25))/4) - 2*floor((floor(v(TCODE) + 0.25))/8))
BT3 T3 0 V = {vdd}*(floor((floor(v(TCODE) + 0.25))/8) - 2*floor((floor(v(TCODE) + 0.25))/16))
BT4 T4 0 V = {vdd}*(floor((floor(v(TCODE) + 0.25))/16) - 2*floor((floor(v(TCODE) + 0.25))/32))
BT5 T5 0 V = {vdd}*(floor((floor(v(TCODE) + 0.25))/32) - 2*floor((floor(v(TCODE) + 0.25))/64))
VSTB STROBE 0 0
VPEN PRE_EN 0 0
VSTUP STUP 0 0
