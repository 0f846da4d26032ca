* dark: the input loop in the dark, started with IN below VREF
* The channel with static logic on R1 at IPH = 0 (doc/datasheet/aicm.md, Benches).
* dark_settle_us: time for TAP (what the S/H tracks) to come within 0.3 mV (0.05 nA at the input)
*   of its final value
* dark_pkpk_na: TAP's peak-to-peak over the last 1.5 ms, over 6 MOhm (R1 at TAP at the nominal code)
.include spice/filam_channel.spice
.include benches/lib/static_sources.inc
.include benches/lib/photodiode.inc
.include benches/lib/gtrim_lines.inc
Xpd IN VDD filam_pd iph=0
* CAL = 0, R1, trim at mid-code, comparator off, S/H tracking into the ADC's 0.3 pF
Xch VDD 0 IN VREF IBIAS HOLD 0 VDD 0 0 0 0 0 0 0 VDD 0 0 VDD COMP 0
+ GA0 GA1 GA2 GA3 GA4 GA5 GA6 GA7 GA8 GB0 GB1 GB2 GB3 GB4 GB5 GB6 GB7 filam_channel
XCadc HOLD 0 sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
* IN 50 mV below VREF, where a starved mirror would burst
.ic v(IN)=0.45
.save v(IN) v(xch.TAP) v(xch.xaicm.xcore.G)
.control
set num_threads=1
tran 1u 3m
let vo = v(xch.TAP)
let vfin = vo[length(vo)-1]
let dev = abs(vo - vfin)
let ts = -1
meas tran ts when dev=0.3m fall=last
let dark_settle_us = ts*1e6
let pmax = -1
let pmin = -1
meas tran pmax max v(xch.TAP) from=1.5m to=3m
meas tran pmin min v(xch.TAP) from=1.5m to=3m
let dark_pkpk_na = (pmax - pmin)/(4*1.5e6)*1e9
echo "final TAP $&vfin V"
echo "dark_settle_us = $&dark_settle_us"
echo "dark_pkpk_na = $&dark_pkpk_na"
.endc
.end
