* rarray_mc: ratio spread of the feedback resistor array alone (design review R9)
* The array's own units, 1 uA into each range's far end (doc/datasheet/tia.md, Benches).
* r12_err_pct: (R1/R2)/10 - 1, %
* r23_err_pct: (R2/R3)/10 - 1, %
.include spice/filam_tia_core.spice
* the common end at 0.5 V, as SUM is
Vc C 0 0.5
I1 C A1 1u
I2 C A2 1u
I3 C A3 1u
XR1a A1 n1 0 filam_r10
XR1b n1 n2 0 filam_r10
XR1c n2 n3 0 filam_r10
XR1d n3 n4 0 filam_r10
XR1e n4 n5 0 filam_r10
XR1f n5 n6 0 filam_r10
XR1g n6 n7 0 filam_r10
XR1h n7 n8 0 filam_r10
XR1i n8 n9 0 filam_r10
XR1j n9 C 0 filam_r10
XR2 A2 C 0 filam_r10
XR3 A3 C 0 filam_runit
.control
set num_threads=1
op
let r1 = (v(A1) - v(C))/1u
let r2 = (v(A2) - v(C))/1u
let r3 = (v(A3) - v(C))/1u
let r12_err_pct = 100*(r1/r2/10 - 1)
let r23_err_pct = 100*(r2/r3/10 - 1)
echo "R1 $&r1 R2 $&r2 R3 $&r3 Ohm"
echo "r12_err_pct = $&r12_err_pct"
echo "r23_err_pct = $&r23_err_pct"
.endc
.end
