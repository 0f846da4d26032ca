* offset: input-referred offset in the dark, before and after calibration
* The channel in benches/lib/channel_fixture.inc at IPH = 0 (the photodiode model's junction
* alone); OUT - V_REF or HOLD - V_REF over 4 x the nominal range resistor:
* raw_r1_na, raw_r3_na: OUT before calibration (trim at mid-code, R1), over R1 and over R3
* r1_na, r1_signed_na: held on R1 at hold 4, the first calibrated sample, the one a user receives
*   (+: above V_REF)
* r3_na, r3_signed_na: held on R3 at hold 7, the first on R3; all four void when HRANGE is not the
*   range planned
* trim_code: the calibrated code
* .param holds: the last hold read, 7 (R1 at hold 4, R3 at hold 7) or 4 (R1 alone: the run stops
*   11 us after hold 4, and r3_na, r3_signed_na and raw_r3_na are not printed)
.include benches/lib/channel_fixture.inc
.param cpd=2p holds=7
Xpd IN VDD filam_pd iph=0 cpd={cpd}
* RANGE to 11 (R3) 1 us before hold 4; the logic takes it at hold 6, so hold 7 is on R3 (holds 4
* to 6 stay on R1)
Vrg1 NRG1 0 pwl(0 0 {ts0+4*ts-1u} 0 {ts0+4*ts-1u+tedge} {vdd})
Vrg0 NRG0 0 {vdd}
* dark values sit near VREF: the ADC arrives carrying the top of the swing
Voth VOTH 0 1.16
* before calibration: 5 us before the MSB trial, the CLK_CAL rise at 6.5 tcal (trst = 50 us);
* after: 10 us after holds 4 and 7; run to 1 us after the last read
.csparam traw = {6.5*tcal - 5u}
.csparam th4 = {ts0 + 4*ts + 10u}
.csparam th7 = {ts0 + 7*ts + 10u}
.csparam tstop = {ts0 + holds*ts + 11u}
.csparam nholds = {holds}

.save v(HOLD) v(VREF) v(VDD) v(xch.OUT) v(HRANGE1) v(HRANGE0) v(T0) v(T1) v(T2) v(T3) v(T4) v(T5)

.control
set num_threads=1
tran $&tmax $&tstop
let vddv = v(VDD)[length(v(VDD))-1]
let vo_raw = -10
let vr_raw = -10
let vh1 = -10
let vh3 = -10
let vr = -10
meas tran vo_raw find v(xch.OUT) at=$&traw
meas tran vr_raw find v(VREF) at=$&traw
meas tran vh1 find v(HOLD) at=$&th4
let hr = 2*v(HRANGE1)/vddv + v(HRANGE0)/vddv
let r_a = -1
let r_b = 3
meas tran r_a find hr at=$&th4
if nholds > 4
  meas tran vh3 find v(HOLD) at=$&th7
  meas tran vr find v(VREF) at=$&th7
  let r_b = -1
  meas tran r_b find hr at=$&th7
else
  meas tran vr find v(VREF) at=$&th4
end
echo "held ranges: $&r_a $&r_b (expected 1 3)"
let raw_r1_na = abs(vo_raw - vr_raw)/(4*1.5e6)*1e9
let raw_r3_na = abs(vo_raw - vr_raw)/(4*1.5e4)*1e9
let r1_signed_na = (vh1 - vr)/(4*1.5e6)*1e9
let r3_signed_na = (vh3 - vr)/(4*1.5e4)*1e9
let r1_na = abs(r1_signed_na)
let r3_na = abs(r3_signed_na)
* a value held on the wrong range voids the figures
if (r_a <> 1) | (r_b <> 3)
  let r1_na = 1000
  let r3_na = 100000
  let r1_signed_na = 1000
  let r3_signed_na = 100000
end
let code = (v(T0) + 2*v(T1) + 4*v(T2) + 8*v(T3) + 16*v(T4) + 32*v(T5))/vddv
let trim_code = floor(code[length(code)-1] + 0.5)
echo "OUT - VREF before calibration: $&vo_raw - $&vr_raw V; held R1 $&vh1 V, R3 $&vh3 V, VREF $&vr V"
echo "raw_r1_na = $&raw_r1_na"
echo "r1_na = $&r1_na"
echo "r1_signed_na = $&r1_signed_na"
if nholds > 4
  echo "raw_r3_na = $&raw_r3_na"
  echo "r3_na = $&r3_na"
  echo "r3_signed_na = $&r3_signed_na"
end
echo "trim_code = $&trim_code"
.endc
.end
