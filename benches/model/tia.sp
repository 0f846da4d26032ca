model_tia: the transimpedance stage's parameters for the channel model, each range
* The channel's blocks as the top netlist connects them (benches/model/front.inc), running: CAL = 0,
* trim code 32, comparator off, S/H tracking into the ADC's 0.3 pF. The stage is the product's
* wrapper filam_tia (its sense network on the op-amp's input, SNS), the trim DAC the product's,
* the current into SUM the mirror's, read by the ammeter Vm_sum. Model:
* V_SNS = VREF + V_os - (OUT - VREF)/A, V_SNS = OUT - I R_k. Prints for k = 1..3:
*   r_ohm_<k>     OUT to the sense point: slope of OUT - V_SNS against I(SUM), between two currents
*   a_<k>         the op-amp's gain, -dOUT/dV_SNS between the same two currents
*   vos_uv_<k>    V_os at the lower current, with the DAC at code 32, CAL = 0
*   kt_uv_na_<k>  change of V_os per nA of I(FA) - I(FB): bench sources Ikta, Iktb add +-50 nA
*                 beside the DAC's own currents, at the lower current
*   vhi_v, vlo_v  OUT on R1 at IPH = 0.5 uA (2 uA sunk from SUM), and with 0.2 uA pushed into SUM
*                 by the bench source Itst at IPH = 0
*   vfa_v, vfb_v  FA and FB at code 32 on R1 at 10 nA, where model_dac holds the DAC's outputs
* (GTRIM at the nominal code of benches/lib/gtrim_lines.inc; benches/model/tap.sp reads the taps)
.include benches/model/front.inc
VSMP SAMPLE 0 {vdd}
XCadc HOLD 0 sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
Ikta 0 FA 0
Iktb 0 FB 0
Itst 0 SUM 0
.csparam vddp = {vdd}
.control
set num_threads=1
let t = vddp
set vsup = "$&t"
* IPH at the lower and upper current of each range (I(SUM) is four times as much)
foreach rg 1 2 3
  alter vr1 dc = 0
  alter vr2 dc = 0
  alter vr3 dc = 0
  alter vr$rg dc = $vsup
  if $rg = 1
    set pa = 10n
    set pb = 100n
  end
  if $rg = 2
    set pa = 100n
    set pb = 1u
  end
  if $rg = 3
    set pa = 1u
    set pb = 10u
  end
  * every operating point is a new plot: results are kept as shell variables
  alter iph dc = $pa
  op
  let t = v(OUT)
  set oa = "$&t"
  let t = v(xtia.SNS)
  set sa = "$&t"
  let t = v(VREF)
  set vr = "$&t"
  let t = i(vm_sum)
  set ia = "$&t"
  if $rg = 1
    let t = v(FA)
    echo "vfa_v = $&t"
    let t = v(FB)
    echo "vfb_v = $&t"
  end
  alter iph dc = $pb
  op
  let t = -(v(OUT) - $oa)/(v(xtia.SNS) - $sa)
  set av = "$&t"
  let t = ((v(OUT) - v(xtia.SNS)) - ($oa - $sa))/(i(vm_sum) - $ia)
  echo "r_ohm_$rg = $&t"
  echo "a_$rg = $av"
  let t = $sa - $vr + ($oa - $vr)/$av
  set vos = "$&t"
  let t = 1e6*$vos
  echo "vos_uv_$rg = $&t"
  * trim: I(FA) - I(FB) moved by +100 nA about code 32, at the lower current
  alter iph dc = $pa
  alter ikta dc = 50n
  alter iktb dc = -50n
  op
  let t = (v(xtia.SNS) - v(VREF) + (v(OUT) - v(VREF))/$av - $vos)*1e6/100
  echo "kt_uv_na_$rg = $&t"
  alter ikta dc = 0
  alter iktb dc = 0
end
* the output's swing on R1
alter vr1 dc = $vsup
alter vr2 dc = 0
alter vr3 dc = 0
alter iph dc = 0.5u
op
let t = v(OUT)
echo "vhi_v = $&t"
alter iph dc = 0
alter itst dc = 0.2u
op
let t = v(OUT)
echo "vlo_v = $&t"
.endc
.end
