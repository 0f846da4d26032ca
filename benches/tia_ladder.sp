* tia_ladder: the gain trim's ladder, the transimpedance core alone through its wrapper
* R2 selected, bench bias, no trim DAC (doc/datasheet/tia.md, Sign-off of the block alone). At each
* GTRIM code 0 .. 64 the gain from SUM to TAP is the slope between 0.4 and 4 uA sunk from SUM.
* step_min_pct, step_max_pct: the smallest and largest step of gain between neighbouring codes,
*   % of the lower code's gain (every step must be positive, none above 0.75 %)
* gain0_kohm, gain64_kohm: 4 x the transimpedance at TAP at the lowest and the top code
.include spice/filam_tia.spice
.include benches/lib/gtrim_lines.inc
Vdd VDD 0 {vdd}
Vref VREF0 0 0.5
Rref VREF0 VREF 10k
Iop1 IB_OP1 0 2u
Iop2 VDD IB_OP2 1u
Xt VDD 0 SUM VREF OUT FA FB 0 R2 0 IB_OP1 IB_OP2 TAP
+ GA0 GA1 GA2 GA3 GA4 GA5 GA6 GA7 GA8 GB0 GB1 GB2 GB3 GB4 GB5 GB6 GB7 filam_tia
Iin SUM 0 0.4u
Vr2 R2 0 {vdd}
.csparam vddp = {vdd}
* KLU: the same figures as the default solver, in less CPU time; noopiter: every operating point
* here needs gmin stepping, so the direct iteration it skips only failed (same figures, 18 % less)
.option klu noopiter
.control
set num_threads=1
let t = vddp
set vsup = "$&t"
let smin = 1000
let smax = -1000
let code = 0
let gprev = 0
* each code's lines by alter on benches/lib/gtrim_lines.inc's sources, as the logic's decode sets
* them (GA<code / 8>, GB<code mod 8>), not alterparam: its reset reloads the circuit
while code < 65
  let t = floor(code/8)
  set ga = "$&t"
  let t = code - 8*floor(code/8)
  set gb = "$&t"
  foreach n 0 1 2 3 4 5 6 7 8
    alter vga$n dc = 0
  end
  foreach n 0 1 2 3 4 5 6 7
    alter vgb$n dc = 0
  end
  alter vga$ga dc = $vsup
  alter vgb$gb dc = $vsup
  alter iin dc = 0.4u
  op
  let t = v(TAP)
  set va = "$&t"
  alter iin dc = 4u
  op
  let g = 4*(v(TAP) - $va)/3.6u
  set gk = "$&g"
  echo "code $&code: gain $gk Ohm"
  if code = 0
    set g0 = "$&g"
  else
    let st = 100*($gk/gprev - 1)
    if st < smin
      let smin = st
    end
    if st > smax
      let smax = st
    end
  end
  let gprev = $gk
  let code = code + 1
end
let gain0_kohm = $g0/1k
let gain64_kohm = gprev/1k
echo "step_min_pct = $&smin"
echo "step_max_pct = $&smax"
echo "gain0_kohm = $&gain0_kohm"
echo "gain64_kohm = $&gain64_kohm"
.endc
.end
