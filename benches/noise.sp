* noise: input noise of the tracking core at 10 nA on R1 (.noise)
* in_rms_pa: the input-referred current noise from 10 Hz to 2.5 kHz (the row)
* sampled_pa: a held sample's noise, estimated: the output noise over 10 Hz to 100 MHz plus
*   kT/C_H on 4.3 pF, over 4 x R1 (ngspice has no periodic noise analysis)
.include spice/filam_channel.spice
.include benches/lib/static_sources.inc
.include benches/lib/photodiode.inc
.include benches/lib/gtrim_lines.inc
* the photocurrent ideal and noiseless: the photodiode's shot noise is excluded, the kit
* junction's dark-current noise stays in
Iph VDD IN dc 10n ac 1
Xpd IN VDD filam_pd iph=0
* CAL = 0, R1, trim at mid-code, comparator off, S/H tracking into the ADC's 0.3 pF
Xch VDD 0 IN VREF IBIAS HOLD 0 VDD 0 0 0 0 0 0 0 VDD 0 0 VDD COMP 0
+ GA0 GA1 GA2 GA3 GA4 GA5 GA6 GA7 GA8 GB0 GB1 GB2 GB3 GB4 GB5 GB6 GB7 filam_channel
XCadc HOLD 0 sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
* the simulation temperature in kelvin, as a vector for .control
Bt TEMPK 0 V = temper + 273.15
Rt TEMPK 0 1G
.control
set num_threads=1
option itl1=500
op
let tk = v(TEMPK)
noise v(HOLD) Iph dec 20 10 2.5k 1
setplot noise2
let in_rms_pa = inoise_total*1e12
setplot noise1
noise v(HOLD) Iph dec 10 10 100Meg 1
setplot noise4
let ktc = 1.380649e-23*op1.tk/4.3e-12
let sampled_pa = sqrt(onoise_total^2 + ktc)/(4*1.5e6)*1e12
echo "in_rms_pa = $&noise2.in_rms_pa"
echo "sampled_pa = $&sampled_pa"
echo "(sampled_pa is an estimate of a held sample: tracking band plus kT/C_H; the row is in_rms_pa)"
.endc
.end
