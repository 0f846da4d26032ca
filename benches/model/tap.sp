model_tap: the gain trim's taps for the channel model
* The product's wrapper filam_tia (the drawn core inside) biased by filam_bias from the chip's
* 1 uA reference, R2 selected, 4 uA sunk from SUM (1 uA of light), no trim DAC, S/H or comparator:
* the taps carry no current, so what TAP reads is R1's own division. GTRIM's lines are altered
* code by code as the logic's decode sets them (benches/lib/gtrim_lines.inc's sources). Prints
*   tapf_<t>   for t = 0 .. 64: (OUT - TAP)/(OUT - V_SNS), the fraction of R1's voltage above
*              the tap; the model's TAP = OUT - tapf_t x I(SUM) x R_k
* KLU and noopiter, as benches/model/front.inc (12 % less CPU time here)
.option klu noopiter
.include benches/lib/static_sources.inc
.include spice/filam_bias.spice
.include spice/filam_tia.spice
.include benches/lib/gtrim_lines.inc
Xbias VDD 0 IBIAS IB_A IB_OP1 IB_OP2 IB_DAC IB_CMP 0 filam_bias
Xtia VDD 0 SUM VREF OUT FA FB 0 R2 0 IB_OP1 IB_OP2 TAP
+ GA0 GA1 GA2 GA3 GA4 GA5 GA6 GA7 GA8 GB0 GB1 GB2 GB3 GB4 GB5 GB6 GB7 filam_tia
* the other blocks' bias branches end on the supply rails
Va IB_A VDD 0
Vdac IB_DAC VDD 0
Vcmp IB_CMP VDD 0
Isum SUM 0 4u
Vr2 R2 0 {vdd}
.csparam vddp = {vdd}
.control
set num_threads=1
let t = vddp
set vsup = "$&t"
set tlist = ( )
set code = 0
while $code < 65
  let t = floor($code/8)
  set ga = "$&t"
  let t = $code - 8*floor($code/8)
  set gb = "$&t"
  foreach n 0 1 2 3 4 5 6 7 8
    alter vga$n dc = 0
  end
  foreach n 0 1 2 3 4 5 6 7
    alter vgb$n dc = 0
  end
  alter vga$ga dc = $vsup
  alter vgb$gb dc = $vsup
  op
  let t = (v(OUT) - v(TAP))/(v(OUT) - v(xtia.SNS))
  set tlist = ( $tlist $&t )
  let t = $code + 1
  set code = "$&t"
end
* printed after the last operating point: ngspice's notes from an operating point (gmin
* stepping) can land inside a line echoed beside it
set code = 0
foreach tv $tlist
  echo "tapf_$code = $tv"
  let t = $code + 1
  set code = "$&t"
end
.endc
.end
