* rangehold: the held value at the hold edge that takes a range change, both directions
* The channel in benches/lib/channel_fixture.inc; hold k falls at ts0 + k*ts, each value is read
* 10 us after its edge. A range is taken at a hold edge and reaches RSEL at the next CLK_S rise,
* so the taking hold must equal the hold before it:
* err_a_pct .. err_d_pct: taking hold against the hold before it, % of that value's signal
* edge_err_pct: the worst of the four; 1000 when a hold's HRANGE is not the range planned
.include benches/lib/channel_fixture.inc
* RANGE pins move 1 us before a CLK_S fall, the synchronisers' nearest phase, so the taking
* edge is the third fall. Cases (IPH, change, pins before hold; hold before, taking, first new):
*   a  1u    R2 -> R3  5          6   7   8
*   b  1u    R3 -> R2  8          9   10  11
*   c  100n  R2 -> R1  12 (both)  13  14  15
*   d  100n  R1 -> R2  15 (both)  16  17  18
Vrg1 NRG1 0 pwl(0 {vdd} {ts0+12*ts-1u} {vdd} {ts0+12*ts-1u+tedge} 0 {ts0+15*ts-1u} 0
+ {ts0+15*ts-1u+tedge} {vdd})
Vrg0 NRG0 0 pwl(0 0 {ts0+5*ts-1u} 0 {ts0+5*ts-1u+tedge} {vdd} {ts0+8*ts-1u} {vdd}
+ {ts0+8*ts-1u+tedge} 0 {ts0+12*ts-1u} 0 {ts0+12*ts-1u+tedge} {vdd} {ts0+15*ts-1u} {vdd}
+ {ts0+15*ts-1u+tedge} 0)
* the ADC's precharge: the far end of the swing from each held value (1.1 V or 0.56 V)
Voth VOTH 0 pwl(0 0.5 {ts0+7*ts+2u} 0.5 {ts0+7*ts+2.1u} 1.16 {ts0+10*ts+2u} 1.16
+ {ts0+10*ts+2.1u} 0.5 {ts0+11*ts+2u} 0.5 {ts0+11*ts+2.1u} 1.16 {ts0+14*ts+2u} 1.16
+ {ts0+14*ts+2.1u} 0.5 {ts0+17*ts+2u} 0.5 {ts0+17*ts+2.1u} 1.16)
* IPH steps from 1 uA to 100 nA 2 us after hold 11
Iph VDD IN pwl(0 1u {ts0+11*ts+2u} 1u {ts0+11*ts+3u} 100n)
Xpd IN VDD filam_pd iph=0
* run to 1 us after the last read; the fixture's hold timing into .control
.csparam tstop = {ts0 + 18*ts + 11u}
.csparam ts0 = {ts0}
.csparam ts = {ts}

.save v(HOLD) v(VREF) v(VDD) v(HRANGE1) v(HRANGE0) v(SAMPLE) v(xch.OUT)

.control
set num_threads=1
tran $&tmax $&tstop
let vddv = v(VDD)[length(v(VDD))-1]
let hr = 2*v(HRANGE1)/vddv + v(HRANGE0)/vddv
let vr = -1
let tlast = ts0 + 18*ts + 10u
meas tran vr find v(VREF) at=$&tlast
* hold before, taking hold and first new hold of each case, and their ranges
let tread = vector(12)
let tread[0] = ts0 + 6*ts + 10u
let tread[1] = ts0 + 7*ts + 10u
let tread[2] = ts0 + 8*ts + 10u
let tread[3] = ts0 + 9*ts + 10u
let tread[4] = ts0 + 10*ts + 10u
let tread[5] = ts0 + 11*ts + 10u
let tread[6] = ts0 + 13*ts + 10u
let tread[7] = ts0 + 14*ts + 10u
let tread[8] = ts0 + 15*ts + 10u
let tread[9] = ts0 + 16*ts + 10u
let tread[10] = ts0 + 17*ts + 10u
let tread[11] = ts0 + 18*ts + 10u
let rexp = vector(12)
let rexp[0] = 2
let rexp[1] = 2
let rexp[2] = 3
let rexp[3] = 3
let rexp[4] = 3
let rexp[5] = 2
let rexp[6] = 2
let rexp[7] = 2
let rexp[8] = 1
let rexp[9] = 1
let rexp[10] = 1
let rexp[11] = 2
let vh = vector(12)
let nbad = 0
let j = 0
while j < 12
  let tj = tread[j]
  let vj = -1
  let rj = -1
  meas tran vj find v(HOLD) at=$&tj
  meas tran rj find hr at=$&tj
  let vh[j] = vj
  if abs(rj - rexp[j]) > 0.25
    let nbad = nbad + 1
    echo "hold read at $&tj s: HRANGE $&rj, expected the range coded $&rexp[$&j]"
  end
  let j = j + 1
end
let err_a_pct = 100*abs(vh[1] - vh[0])/abs(vh[0] - vr)
let err_b_pct = 100*abs(vh[4] - vh[3])/abs(vh[3] - vr)
let err_c_pct = 100*abs(vh[7] - vh[6])/abs(vh[6] - vr)
let err_d_pct = 100*abs(vh[10] - vh[9])/abs(vh[9] - vr)
let errs = vector(4)
let errs[0] = err_a_pct
let errs[1] = err_b_pct
let errs[2] = err_c_pct
let errs[3] = err_d_pct
let edge_err_pct = vecmax(errs)
if nbad > 0
  let edge_err_pct = 1000
end
echo "held values: $&vh V, VREF $&vr V"
echo "err_a_pct = $&err_a_pct"
echo "err_b_pct = $&err_b_pct"
echo "err_c_pct = $&err_c_pct"
echo "err_d_pct = $&err_d_pct"
echo "edge_err_pct = $&edge_err_pct"
.endc
.end
