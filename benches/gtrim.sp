gtrim: the channel's transimpedance at TAP at one GTRIM code, the production test's measurement
* The channel's blocks as the top netlist connects them (benches/model/front.inc), running: CAL = 0,
* offset trim at code 32, comparator off, S/H tracking into the ADC's 0.3 pF, GTRIM's lines at
* .param gtrim. Each range's transimpedance is the change of TAP, which the S/H tracks, between the
* dark and the test current, over that current: the offset drops out, as it does at production
* test (an operating point cannot bias the S/H's bootstrapped gate, so HOLD is not read here).
*   gain_kohm_r2  at 1 uA on R2 (the trim's own point, 600 kOhm after trim)
*   gain_kohm_r1  at 100 nA on R1 (6 MOhm)
*   gain_kohm_r3  at 10 uA on R3 (60 kOhm)
* with .param r2_only = 1, R2's alone (the search's trials). Run by scripts/gtrim_search.py,
* which sets gtrim and r2_only.
.include benches/model/front.inc
.param r2_only=0
VSMP SAMPLE 0 {vdd}
XCadc HOLD 0 sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
.csparam vddp = {vdd}
.csparam r2o = {r2_only}
.control
set num_threads=1
let t = vddp
set vsup = "$&t"
set ranges = ( 1 2 3 )
if r2o > 0.5
  set ranges = ( 2 )
end
foreach rg $ranges
  alter vr1 dc = 0
  alter vr2 dc = 0
  alter vr3 dc = 0
  alter vr$rg dc = $vsup
  if $rg = 1
    set ip = 100n
  end
  if $rg = 2
    set ip = 1u
  end
  if $rg = 3
    set ip = 10u
  end
  alter iph dc = 0
  op
  let t = v(TAP)
  set h0 = "$&t"
  alter iph dc = $ip
  op
  let t = (v(TAP) - $h0)/$ip/1k
  echo "gain_kohm_r$rg = $&t"
end
.endc
.end
