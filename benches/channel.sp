* channel: supply ramp, power-on reset, calibration and the first calibrated samples
* The channel in benches/lib/channel_fixture.inc (its timing) at IPH, on the range that covers it.
* t_first_us: ramp start to the first hold after READY within 1 % of the third (settled), or -1
* gain_kohm: (V_HOLD - V_REF)/IPH, settled
* power_uw: every bench source's power, mean over the sample period before the settled hold
* trim_code: the calibrated code
* g_kick_mv, g_kick_signed_mv: the release kick, G's largest excursion in the 100 us after CAL
*   falls from its value 1 us before (magnitude; signed, + upwards)
* first_err_pct: the first calibrated hold against the settled third, % of the signal
.include benches/lib/channel_fixture.inc
.param iph=1u
* the range the user selects for this current, and the ADC's precharge: the far end of the swing
.param rk = {iph < 99n ? 1.5e6 : (iph < 1.05u ? 1.5e5 : 1.5e4)}
.param rg1 = {iph < 99n ? 0 : 1}
.param rg0 = {(iph < 99n) || (iph > 1.05u) ? 1 : 0}
.param voth = {0.5 + 4*iph*rk > 0.83 ? 0.5 : 1.16}
.param cpd=2p
Xpd IN VDD filam_pd iph={iph} cpd={cpd}
Vrg1 NRG1 0 {rg1*vdd}
Vrg0 NRG0 0 {rg0*vdd}
Voth VOTH 0 {voth}
* run length: READY within 15.5 CLK_CAL periods of the reset release, then three holds
.csparam tstop = {trst + 15.5*tcal + 3*ts}
.csparam iphv = {iph}

.save v(HOLD) v(SAMPLE) v(READY) v(VREF) v(VDD) v(VREF0) v(NCAL) v(NS) v(NRST) v(NRG1) v(NRG0)
+ v(CAL) v(T0) v(T1) v(T2) v(T3) v(T4) v(T5) v(xch.OUT) i(Vdd) i(Vref) i(Vcal) i(Vs) i(Vrst)
+ i(Vrg1) i(Vrg0) i(Voth) v(xch.xaicm.xcore.G)

.control
set num_threads=1
tran $&tmax $&tstop
* the start-up waveform for the datasheet (stays in this run's folder; scripts/model_plots.py)
wrdata startup.txt v(VDD) v(READY) v(SAMPLE) v(CAL) v(xch.OUT) v(HOLD) v(VREF)
let vddv = v(VDD)[length(v(VDD))-1]
let vhalf = vddv/2
* every figure is preset, so a failed measure leaves -1, never an older value
let t_ready = -1
let th1 = -1
let th2 = -1
let th3 = -1
meas tran t_ready when v(READY)=vhalf rise=1
if t_ready > 0
  meas tran th1 when v(SAMPLE)=vhalf fall=1 from=$&t_ready
  meas tran th2 when v(SAMPLE)=vhalf fall=2 from=$&t_ready
  meas tran th3 when v(SAMPLE)=vhalf fall=3 from=$&t_ready
end
* held values 10 us after each hold edge
let vh1 = -1
let vh2 = -1
let vh3 = -1
let vr = -1
let t_first_us = -1
let gain_kohm = -1
let power_uw = -1
if th3 > 0
  let tr1 = th1 + 10u
  let tr2 = th2 + 10u
  let tr3 = th3 + 10u
  meas tran vh1 find v(HOLD) at=$&tr1
  meas tran vh2 find v(HOLD) at=$&tr2
  meas tran vh3 find v(HOLD) at=$&tr3
  meas tran vr find v(VREF) at=$&tr3
  let sig = vh3 - vr
  let t_first_us = th3*1e6
  if abs(vh2 - vh3) <= 0.01*abs(sig)
    let t_first_us = th2*1e6
    if abs(vh1 - vh3) <= 0.01*abs(sig)
      let t_first_us = th1*1e6
    end
  end
  let gain_kohm = sig/iphv/1e3
  * power of every bench source over the sample period before the settled hold
  let p_src = v(VDD)*(-i(Vdd)) + v(VREF0)*(-i(Vref)) + v(NCAL)*(-i(Vcal)) + v(NS)*(-i(Vs)) + v(NRST)*(-i(Vrst)) + v(NRG1)*(-i(Vrg1)) + v(NRG0)*(-i(Vrg0))
  let pw = -1
  meas tran pw avg p_src from=$&th2 to=$&th3
  let power_uw = pw*1e6
end
let code = (v(T0) + 2*v(T1) + 4*v(T2) + 8*v(T3) + 16*v(T4) + 32*v(T5))/vddv
let trim_code = floor(code[length(code)-1] + 0.5)
* the release kick on the mirror's gate G
let t_rel = -1
let g_kick_mv = -1
let g_kick_signed_mv = -1000
meas tran t_rel when v(CAL)=vhalf fall=1
if t_rel > 0
  let tk0 = t_rel - 1u
  let tk1 = t_rel + 100u
  let g0 = -1
  let gmax = -1
  let gmin = -1
  meas tran g0 find v(xch.xaicm.xcore.G) at=$&tk0
  meas tran gmax max v(xch.xaicm.xcore.G) from=$&t_rel to=$&tk1
  meas tran gmin min v(xch.xaicm.xcore.G) from=$&t_rel to=$&tk1
  let g_kick_signed_mv = (gmax - g0)*1e3
  if g0 - gmin > gmax - g0
    let g_kick_signed_mv = (gmin - g0)*1e3
  end
  let g_kick_mv = abs(g_kick_signed_mv)
end
let first_err_pct = -1
if th3 > 0
  let first_err_pct = abs(vh1 - vh3)/abs(sig)*100
end
echo "READY at $&t_ready s; holds at $&th1 $&th2 $&th3 s; held values $&vh1 $&vh2 $&vh3 V, VREF $&vr V"
echo "t_first_us = $&t_first_us"
echo "gain_kohm = $&gain_kohm"
echo "power_uw = $&power_uw"
echo "trim_code = $&trim_code"
echo "g_kick_mv = $&g_kick_mv"
echo "g_kick_signed_mv = $&g_kick_signed_mv"
echo "first_err_pct = $&first_err_pct"
.endc
.end
