model_aicm: the input mirror's parameters for the channel model
* The channel's blocks as the top netlist connects them (benches/model/front.inc), running: CAL = 0,
* trim code 32, comparator off, S/H tracking into the ADC's 0.3 pF. I(SUM) is read by the ammeter
* between the mirror's SUM and the transimpedance stage's, on the range that covers the current
* (the channel bench's choice: R1 below 99 nA, R2 up to 1.05 uA, R3 above). Model:
* I(SUM) = ratio(IPH) x IPH + I_0 with CAL = 0, 0 with CAL = 1. Prints:
*   i0_na           current sunk from SUM in the dark, on R1 (keep-alive residual and dark current)
*   ratio_<n>       (I(SUM) - I_0)/IPH at IPH = 10 nA x 10^(n/2), n = 0..6 (10 nA to 10 uA)
*   ical_na         current sunk from SUM with CAL = 1 at 1 uA, on R1 (calibration sees none)
.include benches/model/front.inc
VSMP SAMPLE 0 {vdd}
XCadc HOLD 0 sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
.csparam vddp = {vdd}
.control
set num_threads=1
let t = vddp
set vdv = "$&t"
alter vr1 dc = $vdv
op
let t = i(vm_sum)
set i0 = "$&t"
let t = $i0*1e9
echo "i0_na = $&t"
setplot const
let n = 0
while n < 7
  let ip = 10n*10^(n/2)
  alter vr1 dc = 0
  alter vr2 dc = 0
  alter vr3 dc = 0
  if ip < 99n
    alter vr1 dc = $vdv
  else
    if ip < 1.05u
      alter vr2 dc = $vdv
    else
      alter vr3 dc = $vdv
    end
  end
  alter iph dc = $&ip
  op
  let t = (i(vm_sum) - $i0)/$&ip
  set ns = "$&n"
  echo "ratio_$ns = $&t"
  let n = n + 1
end
* calibration: CAL = 1 on R1, the mirror's output steered to VDD
alter vr2 dc = 0
alter vr3 dc = 0
alter vr1 dc = $vdv
alter iph dc = 1u
alter vcal dc = $vdv
op
let t = i(vm_sum)*1e9
echo "ical_na = $&t"
.endc
.end
