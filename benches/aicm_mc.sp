* aicm_mc: the input mirror core's uncalibrated residual and ratio, under mismatch
* The core alone (cell filam_aicm_core, ING tied to IN as the product's wrapper does) with the
* real bias (filam_bias from the 1 uA reference), the bench photodiode on IN, VREF through its
* 10 kOhm, CAL = 0, and SUM held at 0.5 V by a source, as the transimpedance stage holds it.
* Under mismatch the tool draws one sample per run, kept across alterparam.
* resid_na: current sunk from SUM in the dark, referred to the input (/ 4), signed; positive
*   reads as light. Calibration steers D4 to VDD and cannot see it (design review B2).
* ratio_err_pct: current sunk from SUM at IPH = 1 uA against 4 x 1 uA, in %.
.include benches/lib/static_sources.inc
.include benches/lib/photodiode.inc
.include spice/filam_bias.spice
.param iph=0
Xb VDD 0 IBIAS IB_A IB_OP1 IB_OP2 IB_DAC IB_CMP filam_bias
* the other blocks' bias branches end on the supply rails
Vop1 IB_OP1 VDD 0
Vdac IB_DAC VDD 0
Vcmp IB_CMP VDD 0
Vop2 IB_OP2 0 0
Xpd IN VDD filam_pd iph={iph}
Xa VDD 0 IN VREF SUM 0 IB_A IN filam_aicm_core
Vsum SUM 0 0.5
.control
set num_threads=1
op
let isum0 = -i(vsum)
let resid_na = isum0/4*1e9
let vin0 = v(in)
echo "dark: sunk from SUM $&isum0 A, IN $&vin0 V"
echo "resid_na = $&resid_na"
alterparam iph = 1u
reset
op
let isum1 = -i(vsum)
let ratio_err_pct = 100*(isum1/4u - 1)
echo "1 uA: sunk from SUM $&isum1 A"
echo "ratio_err_pct = $&ratio_err_pct"
.endc
.end
