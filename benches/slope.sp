* slope: log-log slope between adjacent half-decade points, each change of range included
* The whole channel with its logic, as the channel bench: calibrate (READY at 660 us), then hold
* nine points in turn. Holds fall at t_k = 859 + 200 k us. The photocurrent steps just after a
* hold and is read two holds later; RANGE pins change 1 us before a CLK_S fall (the phase
* nearest the synchronisers' edge), R1 -> R2 with the two pins 20 us apart (passing through
* 11). The logic takes a code on the third CLK_S fall after the pins settle, and the point is
* read one whole period after that.
*   point   IPH     range  read at hold k (us)
*   A       10n     R1     1   (1059)
*   B       31.6n   R1     3   (1459)
*   C       100n    R1     5   (1859)
*   D       100n    R2     10  (2859)   pins 01 -> 10 at 2058 / 2078 us
*   E       316n    R2     12  (3259)
*   F       1u      R2     14  (3659)
*   G       1u      R3     17  (4259)   pins 10 -> 11 at 3658 us
*   H       3.16u   R3     19  (4659)
*   I       10u     R3     21  (5059)
* Slope of a pair a, b: ln((V_b - V_REF)/(V_a - V_REF) * R_a/R_b) / ln(I_b/I_a), nominal
* R ratios (10 per range). Pairs: AB BC BD CE DE EF EG FH GH HI. Held values are read 10 us
* after each hold edge; HRANGE (the logic's record of the held value's range) is printed
* with each. Prints dev_pct (worst |slope - 1|, %) and slope_XY for each pair.
.include benches/lib/channel_fixture.inc
Vrg1 NRG1 0 pwl(0 0 2058u 0 2058.005u {vdd})
Vrg0 NRG0 0 pwl(0 {vdd} 2078u {vdd} 2078.005u 0 3658u 0 3658.005u {vdd})
Voth VOTH 0 pwl(0 1.16 1661u 1.16 1661.1u 0.5 2061u 0.5 2061.1u 1.16 3461u 1.16 3461.1u 0.5
+ 3661u 0.5 3661.1u 1.16 4861u 1.16 4861.1u 0.5)

* the photocurrent steps (1 us edges), as a photodiode current source with the bench model
Iph VDD IN pwl(0 10n 1061u 10n 1062u 31.6n 1461u 31.6n 1462u 100n 2861u 100n 2862u 316n
+ 3261u 316n 3262u 1u 4261u 1u 4262u 3.16u 4661u 3.16u 4662u 10u)
Xpd IN VDD filam_pd iph=0

.save v(HOLD) v(VREF) v(VDD) v(HRANGE1) v(HRANGE0) v(SAMPLE) v(T0) v(T1) v(T2) v(T3) v(T4) v(T5)

.control
set num_threads=1
tran $&tmax 5.07m
let vddv = v(VDD)[length(v(VDD))-1]
let vr = -1
meas tran vr find v(VREF) at=5069u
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
meas tran va find v(HOLD) at=1069u
meas tran vb find v(HOLD) at=1469u
meas tran vc find v(HOLD) at=1869u
meas tran vd find v(HOLD) at=2869u
meas tran ve find v(HOLD) at=3269u
meas tran vf find v(HOLD) at=3669u
meas tran vg find v(HOLD) at=4269u
meas tran vh find v(HOLD) at=4669u
meas tran vi find v(HOLD) at=5069u
* the range each held value was taken on (1, 2, 3)
let hr = 2*v(HRANGE1)/vddv + v(HRANGE0)/vddv
let ra = -1
let rd = -1
let rg = -1
meas tran ra find hr at=1069u
meas tran rd find hr at=2869u
meas tran rg find hr at=4269u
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
