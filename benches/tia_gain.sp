* tia_gain: range ratios of the transimpedance core alone (the drawn cell filam_tia_core)
* The stage with bench bias, no trim (doc/datasheet/tia.md, Sign-off of the block alone).
* r1_kohm, r2_kohm, r3_kohm: each range's resistance, the slope of OUT between two currents
* r12_ratio, r23_ratio: R1/R2 and R2/R3, 10 each by count
.include spice/filam_tia.spice
.include benches/lib/gtrim_lines.inc
Vdd VDD 0 {vdd}
Vref VREF0 0 0.5
Rref VREF0 VREF 10k
Iop1 IB_OP1 0 2u
Iop2 VDD IB_OP2 1u
Xt VDD 0 SUM VREF OUT FA FB R1 R2 R3 IB_OP1 IB_OP2 TAP
+ GA0 GA1 GA2 GA3 GA4 GA5 GA6 GA7 GA8 GB0 GB1 GB2 GB3 GB4 GB5 GB6 GB7 filam_tia
* the input mirror's 4 x IPH; two currents a range take the op-amp's offset out
Iin SUM 0 0
Vr1 R1 0 0
Vr2 R2 0 0
Vr3 R3 0 0
.control
set num_threads=1
op
let vsup = v(VDD)
set vsup = "$&vsup"
* each range: OUT at two currents, kept as shell variables (every op is a new plot)
foreach rg 1 2 3
  if $rg = 1
    alter vr1 dc = $vsup
    set ia = 40n
    set ib = 400n
  end
  if $rg = 2
    alter vr1 dc = 0
    alter vr2 dc = $vsup
    set ia = 0.4u
    set ib = 4u
  end
  if $rg = 3
    alter vr2 dc = 0
    alter vr3 dc = $vsup
    set ia = 4u
    set ib = 40u
  end
  alter iin dc = $ia
  op
  let t = v(OUT)
  set va = "$&t"
  alter iin dc = $ib
  op
  let t = (v(OUT) - $va)/($ib - $ia)
  set r$rg = "$&t"
  echo "range R$rg: OUT $va V at $ia, $&v(OUT) V at $ib"
end
let r1_kohm = $r1/1k
let r2_kohm = $r2/1k
let r3_kohm = $r3/1k
let r12_ratio = $r1/$r2
let r23_ratio = $r2/$r3
echo "r1_kohm = $&r1_kohm"
echo "r2_kohm = $&r2_kohm"
echo "r3_kohm = $&r3_kohm"
echo "r12_ratio = $&r12_ratio"
echo "r23_ratio = $&r23_ratio"
.endc
.end
