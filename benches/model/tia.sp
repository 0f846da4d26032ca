model_tia: the transimpedance stage's parameters for the channel model, each range
* filam_tia_core with its sense network tied to the op-amp's input (SNS, as the product's
* wrapper ties it), biased by filam_bias from the 1 uA reference, VREF through the chip's
* 10 kOhm. The trim DAC is two bench sources into FA and FB at its code-32 currents (ifa_na,
* ifb_na: set by the model bench from model_dac); I is drawn from SUM (the mirror's output).
* Model: V_SNS = VREF + V_os - (OUT - VREF)/A, V_SNS = OUT - I R_k. Prints for k = 1..3:
*   r_ohm_<k>     OUT to the sense point: slope of OUT - V_SNS against I, between two currents
*   a_<k>         the op-amp's gain, -dOUT/dV_SNS between the same two currents
*   vos_uv_<k>    V_os at the lower current, with the DAC at code 32, CAL = 0
*   kt_uv_na_<k>  change of V_os per nA of I(FA) - I(FB), from -100 to +100 nA about code 32
*   vhi_v, vlo_v  OUT on R1 with 2 uA drawn from SUM and with 0.2 uA pushed into it
.option reltol=1e-6 vntol=1e-10
.include benches/lib/static_sources.inc
.include spice/filam_bias.spice
Xb VDD 0 IBIAS IB_A IB_OP1 IB_OP2 IB_DAC IB_CMP 0 filam_bias
* the other blocks' bias branches end on the supply rails
Va IB_A VDD 0
Vdac IB_DAC VDD 0
Vcmp IB_CMP VDD 0
Xt VDD 0 SUM VREF OUT FA FB R1 R2 R3 IB_OP1 IB_OP2 SNS SNS filam_tia_core
Iin SUM 0 0
Ifa 0 FA {ifa_na*1n}
Ifb 0 FB {ifb_na*1n}
Vr1 R1 0 0
Vr2 R2 0 0
Vr3 R3 0 0
.control
set num_threads=1
op
let vsup = v(VDD)
set vsup = "$&vsup"
let ifa0 = @ifa[dc]
let ifb0 = @ifb[dc]
set ifa0 = "$&ifa0"
set ifb0 = "$&ifb0"
foreach rg 1 2 3
  alter vr1 dc = 0
  alter vr2 dc = 0
  alter vr3 dc = 0
  alter vr$rg dc = $vsup
  if $rg = 1
    set ia = 40n
    set ib = 400n
  end
  if $rg = 2
    set ia = 0.4u
    set ib = 4u
  end
  if $rg = 3
    set ia = 4u
    set ib = 40u
  end
  * every operating point is a new plot: results are kept as shell variables
  alter iin dc = $ia
  op
  let t = v(OUT)
  set oa = "$&t"
  let t = v(SNS)
  set sa = "$&t"
  let t = v(VREF)
  set vr = "$&t"
  alter iin dc = $ib
  op
  let t = -(v(OUT) - $oa)/(v(SNS) - $sa)
  set av = "$&t"
  let t = ((v(OUT) - v(SNS)) - ($oa - $sa))/($ib - $ia)
  echo "r_ohm_$rg = $&t"
  echo "a_$rg = $av"
  let t = 1e6*($sa - $vr + ($oa - $vr)/$av)
  echo "vos_uv_$rg = $&t"
  * trim: I(FA) - I(FB) moved by +-100 nA about code 32, at the lower current
  alter iin dc = $ia
  alter ifa dc = $ifa0 + 50n
  alter ifb dc = $ifb0 - 50n
  op
  let t = v(SNS) - v(VREF) + (v(OUT) - v(VREF))/$av
  set vp = "$&t"
  alter ifa dc = $ifa0 - 50n
  alter ifb dc = $ifb0 + 50n
  op
  let t = ($vp - (v(SNS) - v(VREF) + (v(OUT) - v(VREF))/$av))*1e6/200
  echo "kt_uv_na_$rg = $&t"
  alter ifa dc = $ifa0
  alter ifb dc = $ifb0
end
* the output's swing on R1
alter vr1 dc = $vsup
alter vr2 dc = 0
alter vr3 dc = 0
alter iin dc = 2u
op
let t = v(OUT)
echo "vhi_v = $&t"
alter iin dc = -0.2u
op
let t = v(OUT)
echo "vlo_v = $&t"
.endc
.end
