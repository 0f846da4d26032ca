* tia_kelvin: the Kelvin connection of each range, through the product's wrapper (SNSN tied to SNS)
* The stage with bench bias, no trim (doc/datasheet/tia.md, Sign-off of the block alone); each
* range at the top of its current, 4 x 11 uA on R3, 4.4 uA on R2, 0.44 uA on R1 (OUT ~1.16 V).
* drop_r3_mv, drop_r2_mv, drop_r1_mv: V(SNS) - V(SUM), the selected force switch's drop that the
* sense switch keeps out of the gain (near zero if a range's sense were on SUM)
.include spice/filam_tia.spice
.include benches/lib/gtrim_lines.inc
Vdd VDD 0 {vdd}
Vref VREF0 0 0.5
Rref VREF0 VREF 10k
Iop1 IB_OP1 0 2u
Iop2 VDD IB_OP2 1u
Xt VDD 0 SUM VREF OUT FA FB R1 R2 R3 IB_OP1 IB_OP2 TAP
+ GA0 GA1 GA2 GA3 GA4 GA5 GA6 GA7 GA8 GB0 GB1 GB2 GB3 GB4 GB5 GB6 GB7 filam_tia
* the input mirror's 4 x IPH
Iin SUM 0 0
Vr1 R1 0 0
Vr2 R2 0 0
Vr3 R3 0 0
.control
set num_threads=1
op
let vsup = v(VDD)
set vsup = "$&vsup"
foreach rg 3 2 1
  if $rg = 3
    alter vr3 dc = $vsup
    alter iin dc = 44u
  end
  if $rg = 2
    alter vr3 dc = 0
    alter vr2 dc = $vsup
    alter iin dc = 4.4u
  end
  if $rg = 1
    alter vr2 dc = 0
    alter vr1 dc = $vsup
    alter iin dc = 0.44u
  end
  op
  let t = (v(xt.sns) - v(SUM))*1000
  set d$rg = "$&t"
  echo "range R$rg: SUM $&v(SUM) V, SNS $&v(xt.sns) V, OUT $&v(OUT) V"
end
echo "drop_r3_mv = $d3"
echo "drop_r2_mv = $d2"
echo "drop_r1_mv = $d1"
.endc
.end
