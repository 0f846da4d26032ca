* rarray_mc: ratio spread of the feedback resistor array alone (design review R9)
* The array's own units, 1 uA into each range's far end (doc/datasheet/tia.md, Benches).
* r12_err_pct: (range 1 / range 2)/10 - 1, %, with R1 in parallel on R2 and R3 as in the core
* r23_err_pct: (range 2 / range 3)/10 - 1, %
.include spice/filam_tia_core.spice
* the common end at 0.5 V, as SUM is
Vc C 0 0.5
I1 C A1 1u
I2 C A2 1u
I3 C A3 1u
* R1: 64 half units and 67 units; R2: 11 units; R3: 1 unit
XG7 A1 p63 p62 p61 p60 p59 p58 p57 p56 0 filam_rh8
XG6 p56 p55 p54 p53 p52 p51 p50 p49 p48 0 filam_rh8
XG5 p48 p47 p46 p45 p44 p43 p42 p41 p40 0 filam_rh8
XG4 p40 p39 p38 p37 p36 p35 p34 p33 p32 0 filam_rh8
XG3 p32 p31 p30 p29 p28 p27 p26 p25 p24 0 filam_rh8
XG2 p24 p23 p22 p21 p20 p19 p18 p17 p16 0 filam_rh8
XG1 p16 p15 p14 p13 p12 p11 p10 p9 p8 0 filam_rh8
XG0 p8 p7 p6 p5 p4 p3 p2 p1 p0 0 filam_rh8
XR1a p0 n1 0 filam_r10
XR1b n1 n2 0 filam_r10
XR1c n2 n3 0 filam_r10
XR1d n3 n4 0 filam_r10
XR1e n4 n5 0 filam_r10
XR1f n5 n6 0 filam_r10
XR1g n6 n7 0 filam_runit
XR1h n7 n8 0 filam_runit
XR1i n8 n9 0 filam_runit
XR1j n9 n10 0 filam_runit
XR1k n10 n11 0 filam_runit
XR1l n11 n12 0 filam_runit
XR1m n12 C 0 filam_runit
XR2a A2 m1 0 filam_r10
XR2b m1 C 0 filam_runit
XR3 A3 C 0 filam_runit
.control
set num_threads=1
op
let r1 = (v(A1) - v(C))/1u
let r2 = (v(A2) - v(C))/1u
let r3 = (v(A3) - v(C))/1u
* each range as the core connects it: R1 alone, R1 || R2, R1 || R3
let rg1 = r1
let rg2 = r1*r2/(r1 + r2)
let rg3 = r1*r3/(r1 + r3)
let r12_err_pct = 100*(rg1/rg2/10 - 1)
let r23_err_pct = 100*(rg2/rg3/10 - 1)
echo "R1 $&r1 R2 $&r2 R3 $&r3 Ohm"
echo "r12_err_pct = $&r12_err_pct"
echo "r23_err_pct = $&r23_err_pct"
.endc
.end
