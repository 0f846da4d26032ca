* offset: input-referred offset in the dark, before and after calibration
* The whole channel with its logic (benches/lib/channel_fixture.inc) at IPH = 0 (the
* photodiode model's junction alone). Under mismatch the tool draws one sample per run.
* Before calibration: OUT - VREF at 255 us, in the settle cycles of CAL with the trim at
* mid-code (100000, the half-unit shift on) and R1 selected. The op-amp's offset reaches OUT
* 1:1 on every range, so it is referred to the input through 4 x R1 (raw_r1_na) and
* 4 x R3 (raw_r3_na).
* After calibration: the held value on R1 at the hold of 1059 us (the second calibrated
* sample); the RANGE pins go to 11 (R3) 1 us before the 1059 us hold edge, the logic takes the
* range at the 1459 us edge, and the R3 value is held at 1659 us. Each is referred to the input
* through 4 x the nominal range resistor: r1_na, r3_na (magnitudes) and r1_signed_na,
* r3_signed_na (+ when HOLD sits above V_REF). HRANGE confirms the range of each held value.
* Prints trim_code, the final code.
.include benches/lib/channel_fixture.inc
Xpd IN VDD filam_pd iph=0
Vrg1 NRG1 0 pwl(0 0 1058u 0 1058.005u {vdd})
Vrg0 NRG0 0 {vdd}
* dark values sit near VREF: the ADC arrives carrying the top of the swing
Voth VOTH 0 1.16

.save v(HOLD) v(VREF) v(VDD) v(xch.OUT) v(HRANGE1) v(HRANGE0) v(T0) v(T1) v(T2) v(T3) v(T4) v(T5)

.control
set num_threads=1
tran $&tmax 1.67m
let vddv = v(VDD)[length(v(VDD))-1]
let vo_raw = -10
let vr_raw = -10
let vh1 = -10
let vh3 = -10
let vr = -10
meas tran vo_raw find v(xch.OUT) at=255u
meas tran vr_raw find v(VREF) at=255u
meas tran vh1 find v(HOLD) at=1069u
meas tran vh3 find v(HOLD) at=1669u
meas tran vr find v(VREF) at=1669u
let hr = 2*v(HRANGE1)/vddv + v(HRANGE0)/vddv
let r_a = -1
let r_b = -1
meas tran r_a find hr at=1069u
meas tran r_b find hr at=1669u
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
echo "raw_r3_na = $&raw_r3_na"
echo "r1_na = $&r1_na"
echo "r3_na = $&r3_na"
echo "r1_signed_na = $&r1_signed_na"
echo "r3_signed_na = $&r3_signed_na"
echo "trim_code = $&trim_code"
.endc
.end
