* rangehold: the held value at the hold edge that takes a range change, both directions
* The whole channel with its logic (benches/lib/channel_fixture.inc: READY at 660 us, holds
* at 859 + 200 k us). A range code is taken at a hold edge and reaches RSEL at the CLK_S rise
* after it (rtl/filam_ctrl.sv), so the value held at that edge must still be the old range's,
* equal to the hold before it. RANGE pins move 1 us before a CLK_S fall, the synchronisers'
* nearest phase, which puts the taking edge on the third fall (400 us later).
*   case  IPH    change    pins at (us)   hold before, taking hold, first new hold (us)
*   a     1u     R2 -> R3  1058           1259  1459  1659
*   b     1u     R3 -> R2  1658           1859  2059  2259
*   c     100n   R2 -> R1  2458 (both)    2659  2859  3059
*   d     100n   R1 -> R2  3058 (both)    3259  3459  3659
* IPH steps from 1 uA to 100 nA just after the 2259 us hold. Values are read 10 us after each
* hold edge. Prints err_a..err_d_pct (taking hold against the hold before it, % of that
* value's signal above V_REF) and edge_err_pct (the worst); a hold whose HRANGE is not the
* expected range voids the figure.
.include benches/lib/channel_fixture.inc
Vrg1 NRG1 0 pwl(0 {vdd} 2458u {vdd} 2458.005u 0 3058u 0 3058.005u {vdd})
Vrg0 NRG0 0 pwl(0 0 1058u 0 1058.005u {vdd} 1658u {vdd} 1658.005u 0 2458u 0 2458.005u {vdd}
+ 3058u {vdd} 3058.005u 0)
* the ADC's precharge: the far end of the swing from each held value (1.1 V or 0.56 V)
Voth VOTH 0 pwl(0 0.5 1461u 0.5 1461.1u 1.16 2061u 1.16 2061.1u 0.5 2261u 0.5 2261.1u 1.16
+ 2861u 1.16 2861.1u 0.5 3461u 0.5 3461.1u 1.16)
Iph VDD IN pwl(0 1u 2261u 1u 2262u 100n)
Xpd IN VDD filam_pd iph=0

.save v(HOLD) v(VREF) v(VDD) v(HRANGE1) v(HRANGE0) v(SAMPLE) v(xch.OUT)

.control
set num_threads=1
tran $&tmax 3.67m
let vddv = v(VDD)[length(v(VDD))-1]
let hr = 2*v(HRANGE1)/vddv + v(HRANGE0)/vddv
let vr = -1
meas tran vr find v(VREF) at=3669u
* hold before, taking hold and first new hold of each case, and their ranges
let tread = vector(12)
let tread[0] = 1269u
let tread[1] = 1469u
let tread[2] = 1669u
let tread[3] = 1869u
let tread[4] = 2069u
let tread[5] = 2269u
let tread[6] = 2669u
let tread[7] = 2869u
let tread[8] = 3069u
let tread[9] = 3269u
let tread[10] = 3469u
let tread[11] = 3669u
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
