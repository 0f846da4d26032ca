* aicm_mc: the input mirror core's uncalibrated residual and ratio, under mismatch
* The core with the real bias and CAL = 0 (doc/datasheet/aicm.md, Benches).
* resid_na: current sunk from SUM in the dark over 4 (input-referred), signed; + reads as light
* ratio_err_pct: current sunk from SUM at IPH = 1 uA against 4 x 1 uA, %
.include benches/lib/static_sources.inc
.include benches/lib/photodiode.inc
.include spice/filam_bias.spice
.param iph=0
Xb VDD 0 IBIAS IB_A IB_OP1 IB_OP2 IB_DAC IB_CMP 0 filam_bias
* the other blocks' bias branches end on the supply rails
Vop1 IB_OP1 VDD 0
Vdac IB_DAC VDD 0
Vcmp IB_CMP VDD 0
Vop2 IB_OP2 0 0
Xpd IN VDD filam_pd iph={iph}
* ING tied to IN, as the product's wrapper does
Xa VDD 0 IN VREF SUM 0 IB_A IN filam_aicm_core
* SUM at 0.5 V, as the transimpedance stage holds it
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
