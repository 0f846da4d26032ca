* slope: log-log slope between adjacent half-decade points, each change of range included
* The channel in benches/lib/channel_fixture.inc; hold k falls at ts0 + k*ts, each held value is
* read 10 us after its edge, with HRANGE (the logic's record of its range).
* slope_XY: ln((V_Y - V_REF)/(V_X - V_REF) x R_X/R_Y) / ln(I_Y/I_X), nominal range ratios, for
*   the pairs AB BC BD CE DE EF EG FH GH HI
* dev_pct: the worst |slope - 1|, %; 1000 when a point was held on another range than planned
.include benches/lib/channel_fixture.inc
* RANGE pins move 1 us before a CLK_S fall, the synchronisers' nearest phase; the logic takes a
* code at the third fall after the pins settle. R1 -> R2 before hold 10, the pins 20 us apart
* (passing through 11); R2 -> R3 before hold 18.
Vrg1 NRG1 0 pwl(0 0 {ts0+10*ts-1u} 0 {ts0+10*ts-1u+tedge} {vdd})
Vrg0 NRG0 0 pwl(0 {vdd} {ts0+10*ts+19u} {vdd} {ts0+10*ts+19u+tedge} 0 {ts0+18*ts-1u} 0
+ {ts0+18*ts-1u+tedge} {vdd})
* the ADC's precharge, the far end of the swing from the next value held, changed 2 us after a hold
Voth VOTH 0 pwl(0 1.16 {ts0+8*ts+2u} 1.16 {ts0+8*ts+2.1u} 0.5 {ts0+10*ts+2u} 0.5
+ {ts0+10*ts+2.1u} 1.16 {ts0+17*ts+2u} 1.16 {ts0+17*ts+2.1u} 0.5 {ts0+18*ts+2u} 0.5
+ {ts0+18*ts+2.1u} 1.16 {ts0+24*ts+2u} 1.16 {ts0+24*ts+2.1u} 0.5)

* the photocurrent (the bench photodiode Xpd adds its capacitance and junction) steps with
* 1 us edges 2 us after a hold and is read two holds later:
*   point  A    B     C     D     E     F    G    H      I
*   IPH    10n  31.6n 100n  100n  316n  1u   1u   3.16u  10u
*   range  R1   R1    R1    R2    R2    R2   R3   R3     R3
*   hold   5    7     9     14    16    18   21   23     25
Iph VDD IN pwl(0 10n {ts0+5*ts+2u} 10n {ts0+5*ts+3u} 31.6n {ts0+7*ts+2u} 31.6n {ts0+7*ts+3u} 100n
+ {ts0+14*ts+2u} 100n {ts0+14*ts+3u} 316n {ts0+16*ts+2u} 316n {ts0+16*ts+3u} 1u
+ {ts0+21*ts+2u} 1u {ts0+21*ts+3u} 3.16u {ts0+23*ts+2u} 3.16u {ts0+23*ts+3u} 10u)
Xpd IN VDD filam_pd iph=0
* run to 1 us after the last read; the fixture's hold timing into .control
.csparam tstop = {ts0 + 25*ts + 11u}
.csparam ts0 = {ts0}
.csparam ts = {ts}

.save v(HOLD) v(VREF) v(VDD) v(HRANGE1) v(HRANGE0) v(SAMPLE) v(T0) v(T1) v(T2) v(T3) v(T4) v(T5)

.control
set num_threads=1
tran $&tmax $&tstop
let vddv = v(VDD)[length(v(VDD))-1]
* read times, 10 us after the holds of A..I
let ta = ts0 + 5*ts + 10u
let tb = ts0 + 7*ts + 10u
let tc = ts0 + 9*ts + 10u
let td = ts0 + 14*ts + 10u
let te = ts0 + 16*ts + 10u
let tf = ts0 + 18*ts + 10u
let tg = ts0 + 21*ts + 10u
let th = ts0 + 23*ts + 10u
let ti = ts0 + 25*ts + 10u
let vr = -1
meas tran vr find v(VREF) at=$&ti
* held values
let va = -1
let vb = -1
let vc = -1
let vd = -1
let ve = -1
let vf = -1
let vg = -1
let vh = -1
let vi = -1
meas tran va find v(HOLD) at=$&ta
meas tran vb find v(HOLD) at=$&tb
meas tran vc find v(HOLD) at=$&tc
meas tran vd find v(HOLD) at=$&td
meas tran ve find v(HOLD) at=$&te
meas tran vf find v(HOLD) at=$&tf
meas tran vg find v(HOLD) at=$&tg
meas tran vh find v(HOLD) at=$&th
meas tran vi find v(HOLD) at=$&ti
* the range each held value was taken on (1, 2, 3)
let hr = 2*v(HRANGE1)/vddv + v(HRANGE0)/vddv
let ra = -1
let rd = -1
let rg = -1
meas tran ra find hr at=$&ta
meas tran rd find hr at=$&td
meas tran rg find hr at=$&tg
echo "held ranges at A, D, G: $&ra $&rd $&rg (expected 1 2 3)"
let s_ab = ln((vb-vr)/(va-vr))/ln(3.16)
let s_bc = ln((vc-vr)/(vb-vr))/ln(100/31.6)
let s_bd = ln((vd-vr)/(vb-vr)*10)/ln(100/31.6)
let s_ce = ln((ve-vr)/(vc-vr)*10)/ln(3.16)
let s_de = ln((ve-vr)/(vd-vr))/ln(3.16)
let s_ef = ln((vf-vr)/(ve-vr))/ln(1/0.316)
let s_eg = ln((vg-vr)/(ve-vr)*10)/ln(1/0.316)
let s_fh = ln((vh-vr)/(vf-vr)*10)/ln(3.16)
let s_gh = ln((vh-vr)/(vg-vr))/ln(3.16)
let s_hi = ln((vi-vr)/(vh-vr))/ln(10/3.16)
let dev = vector(10)
let dev[0] = abs(s_ab - 1)
let dev[1] = abs(s_bc - 1)
let dev[2] = abs(s_bd - 1)
let dev[3] = abs(s_ce - 1)
let dev[4] = abs(s_de - 1)
let dev[5] = abs(s_ef - 1)
let dev[6] = abs(s_eg - 1)
let dev[7] = abs(s_fh - 1)
let dev[8] = abs(s_gh - 1)
let dev[9] = abs(s_hi - 1)
let dev_pct = 100*vecmax(dev)
* a range not taken as planned voids the run's figure
if (ra <> 1) | (rd <> 2) | (rg <> 3)
  let dev_pct = 1000
end
echo "held values A..I: $&va $&vb $&vc $&vd $&ve $&vf $&vg $&vh $&vi V, VREF $&vr V"
echo "slope_ab = $&s_ab"
echo "slope_bc = $&s_bc"
echo "slope_bd = $&s_bd"
echo "slope_ce = $&s_ce"
echo "slope_de = $&s_de"
echo "slope_ef = $&s_ef"
echo "slope_eg = $&s_eg"
echo "slope_fh = $&s_fh"
echo "slope_gh = $&s_gh"
echo "slope_hi = $&s_hi"
echo "dev_pct = $&dev_pct"
.endc
.end
