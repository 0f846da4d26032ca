* channel: supply ramp, power-on reset, calibration and the first calibrated samples
* The whole channel (spice/filam_channel.spice) with the logic (rtl/filam_ctrl.sv) in Icarus
* through d_cosim. VDD, VREF (through the chip's 10 kOhm) and IBIAS ramp up in 20 us; RST_N
* releases at 50 us; clocks come through 1 kOhm with 5 ns edges. The logic releases reset on
* the CLK_CAL fall at 80 us, calibrates from 100 us and raises READY at 660 us; CLK_S falls at
* 659 us, so READY lands just after a hold edge (the worst phase) and the first calibrated
* sample is held at 859 us. Later holds at 1059 and 1259 us; the 1259 us one is the settled
* value. The ADC (benches/lib/adc_load.inc) connects 20 us before each hold edge, carrying
* the far end of the swing, and stays through a 30 us conversion.
* Prints: t_first_us (supply start to the hold edge of the first sample within 1% of the
* settled held value, both taken from V_REF), gain_kohm ((V_HOLD - V_REF)/IPH, settled),
* power_uw (mean over 1059..1259 us of every bench source's power), trim_code.
.include benches/lib/channel_fixture.inc
.param iph=1u
* the range the user selects for this current, and the ADC's precharge: the far end of the swing
.param rk = {iph < 99n ? 1.5e6 : (iph < 1.05u ? 1.5e5 : 1.5e4)}
.param rg1 = {iph < 99n ? 0 : 1}
.param rg0 = {(iph < 99n) || (iph > 1.05u) ? 1 : 0}
.param voth = {0.5 + 4*iph*rk > 0.83 ? 0.5 : 1.16}
Xpd IN VDD filam_pd iph={iph}
Vrg1 NRG1 0 {rg1*vdd}
Vrg0 NRG0 0 {rg0*vdd}
Voth VOTH 0 {voth}
* IPH as a vector for .control, which sees no .param
Vpiph PIPH 0 {iph}
Rpiph PIPH 0 1G

.save v(HOLD) v(SAMPLE) v(READY) v(VREF) v(VDD) v(VREF0) v(NCAL) v(NS) v(NRST) v(NRG1) v(NRG0)
+ v(CAL) v(T0) v(T1) v(T2) v(T3) v(T4) v(T5) v(xch.OUT) i(Vdd) i(Vref) i(Vcal) i(Vs) i(Vrst)
+ i(Vrg1) i(Vrg0) i(Voth) v(PIPH)

.control
set num_threads=1
tran 100n 1.27m
* every figure is preset, so a failed measure leaves -1, never an older value
let vh1 = -1
let vh2 = -1
let vh3 = -1
let vr = -1
meas tran vh1 find v(HOLD) at=869u
meas tran vh2 find v(HOLD) at=1069u
meas tran vh3 find v(HOLD) at=1269u
meas tran vr find v(VREF) at=1269u
let th1 = -1
let th3 = -1
let iphv = v(PIPH)[length(v(PIPH))-1]
let vddv = v(VDD)[length(v(VDD))-1]
let vhalf = vddv/2
meas tran th1 when v(SAMPLE)=vhalf fall=1 from=700u
meas tran th3 when v(SAMPLE)=vhalf fall=3 from=700u
let sig = vh3 - vr
let t_first_us = -1
if abs(vh3 - vh2) <= 0.01*abs(sig)
  let t_first_us = 1059
end
if abs(vh1 - vh3) <= 0.01*abs(sig)
  let t_first_us = 859
end
let gain_kohm = sig/iphv/1e3
* power of every bench source over one sample period
let p_src = v(VDD)*(-i(Vdd)) + v(VREF0)*(-i(Vref)) + v(NCAL)*(-i(Vcal)) + v(NS)*(-i(Vs)) + v(NRST)*(-i(Vrst)) + v(NRG1)*(-i(Vrg1)) + v(NRG0)*(-i(Vrg0))
let pw = -1
meas tran pw avg p_src from=1059u to=1259u
let power_uw = pw*1e6
let code = (v(T0) + 2*v(T1) + 4*v(T2) + 8*v(T3) + 16*v(T4) + 32*v(T5))/vddv
let trim_code = floor(code[length(code)-1] + 0.5)
echo "held values $&vh1 $&vh2 $&vh3 V, VREF $&vr V, hold edges from $&th1 to $&th3 s"
echo "t_first_us = $&t_first_us"
echo "gain_kohm = $&gain_kohm"
echo "power_uw = $&power_uw"
echo "trim_code = $&trim_code"
.endc
.end
