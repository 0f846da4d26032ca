model_aicm: the input mirror's parameters for the channel model
* The mirror (filam_aicm: the drawn core with ING tied to IN) biased by filam_bias from the 1 uA
* reference, the bench photodiode on IN (its 2 pF and junction) with the photocurrent as a
* separate source, VREF through the chip's 10 kOhm, and SUM held at 0.5 V by a source, as the
* transimpedance stage holds it. Model: I(SUM) = ratio(IPH) x IPH + I_0 with CAL = 0, 0 with
* CAL = 1. Prints:
*   i0_na           current sunk from SUM in the dark (keep-alive residual and dark current)
*   ratio_<n>       (I(SUM) - I_0)/IPH at IPH = 10 nA x 10^(n/2), n = 0..6 (10 nA to 10 uA)
*   ical_na         current sunk from SUM with CAL = 1 at 1 uA (calibration sees none)
.include benches/lib/static_sources.inc
.include benches/lib/photodiode.inc
.include spice/filam_bias.spice
.include spice/filam_aicm.spice
Xb VDD 0 IBIAS IB_A IB_OP1 IB_OP2 IB_DAC IB_CMP 0 filam_bias
* the other blocks' bias branches end on the supply rails
Vop1 IB_OP1 VDD 0
Vdac IB_DAC VDD 0
Vcmp IB_CMP VDD 0
Vop2 IB_OP2 0 0
Xpd IN VDD filam_pd iph=0
Iph VDD IN 0
Xa VDD 0 IN VREF SUM CAL IB_A filam_aicm
Vsum SUM 0 0.5
Vcal CAL 0 0
.control
set num_threads=1
op
let t = -i(vsum)
set i0 = "$&t"
let t = $i0*1e9
echo "i0_na = $&t"
let vdop = v(VDD)
set vdv = "$&vdop"
setplot const
let n = 0
while n < 7
  let ip = 10n*10^(n/2)
  alter iph dc = $&ip
  op
  let t = (-i(vsum) - $i0)/$&ip
  set ns = "$&n"
  echo "ratio_$ns = $&t"
  let n = n + 1
end
alter iph dc = 1u
alter vcal dc = $vdv
op
let t = -i(vsum)*1e9
echo "ical_na = $&t"
.endc
.end
