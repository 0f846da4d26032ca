filam_comp: decisions at +-0.1 mV, systematic offset, supply current on and off
* The fixture and the input sequence by strobe period k: doc/datasheet/comp.md, The bench.
* dec_neg10, dec_pos, dec_neg: COMP after -10 mV, +0.1 mV, -0.1 mV (expect 0, 1, 0)
* vos_mv: systematic offset from the -100 to +100 uV staircase (20 uV steps)
* preamp_gain: the preamplifier's differential gain at its outputs
* comp_off: COMP with PRE_EN = 0 and -10 mV, last decision 1 (expect 1)
* i_on_ua, i_off_na: supply current with PRE_EN = 1 (one strobe period) and PRE_EN = 0
* t_az_us: PRE_EN's rise to the end of the start-up auto-zero (TDN falls)
* az_resid_uv: offset a +-10 mV decision leaves stored for the next, input-referred

* the block's own supply, so that its current is measured alone
VDDC vddc 0 {vdd}
VDDB vddb 0 {vdd}

* bias sink: the bias block's 1 uA unit, mirrored 1:1 onto IB_CMP
IREF vddb nref 1u
XMBr nref nref 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMBo ibc nref 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* inputs
VREF vref 0 0.5
RREF vref inn 10k
VINP0 inp0 0 0.5
VDEL inps inp0 pwl(0 -10000u 205.1u -10000u 205.105u 100u
+ 245.1u 100u 245.105u 10000u 285.1u 10000u 285.105u -100u
+ 325.1u -100u 325.105u -100u 365.1u -100u 365.105u -80u
+ 405.1u -80u 405.105u -60u 445.1u -60u 445.105u -40u
+ 485.1u -40u 485.105u -20u 525.1u -20u 525.105u 0u
+ 565.1u 0u 565.105u 20u 605.1u 20u 605.105u 40u
+ 645.1u 40u 645.105u 60u 685.1u 60u 685.105u 80u
+ 725.1u 80u 725.105u 100u 765.1u 100u 765.105u -10000u)
RINP inps inp 200

* clocks and enable through 1 kOhm, 5 ns edges
VSTR strs 0 pulse(0 {vdd} 185u 5n 5n 19.995u 40u)
RSTR strs strobe 1k
VPEN pens 0 pwl(0 0 5u 0 5.005u {vdd} 765u {vdd} 765.005u 0)
RPEN pens pre_en 1k

Xdut vddc 0 inp inn comp strobe pre_en ibc filam_comp
CL comp 0 10f

.save v(comp) v(inp) v(inn) v(strobe) v(pre_en) v(xdut.dn) v(xdut.dp) v(xdut.sn) v(xdut.rn) v(xdut.tdn)
+ i(vddc) v(ibc) v(vddc) v(xdut.cs)

* a 2 mV difference at the latch's 0.6 V inputs is 0.3 %, inside the default reltol's error,
* and decisions near the threshold then follow the time step
.options reltol=1e-5

.control
set num_threads=1
tran 10n 885u 0 10n
let ok = 1
let vh = v(vddc)[0]/2

* decisions, read 0.1 us before each period ends
let cneg10 = -99
let cpos = -99
let cneg = -99
let coff = -99
meas tran cneg10 find v(comp) at=204.9u
meas tran cpos find v(comp) at=244.9u
meas tran cneg find v(comp) at=324.9u
meas tran coff find v(comp) at=884.9u
if cneg10 lt -9 or cpos lt -9 or cneg lt -9 or coff lt -9
  let ok = 0
end

* offset: 11 levels, -100 uV to +100 uV; with n0 of them decided as 0, the transition
* lies at level n0 less half a step (a count, so a decision flipped near the threshold moves
* it by no more than one step)
let n0 = 0
let nbad = 0
let j = 0
while j lt 11
  let tread = 325u + 40u*j + 39.9u
  let tmp = -99
  meas tran tmp find v(comp) at=$&tread
  if tmp lt -9
    let nbad = nbad + 1
  end
  if tmp lt vh
    let n0 = n0 + 1
  end
  let j = j + 1
end
if nbad gt 0 or n0 eq 0 or n0 eq 11
  echo "comp: offset outside +-0.1 mV, or a decision missing"
  let ok = 0
end
let vos = -100u + 20u*n0 - 10u

* preamplifier gain from its outputs at the ends of the staircase (+-100 uV), read 0.1 us
* before the strobe rises (after the decision, auto-zero shorts the preamplifier's input)
let dlo = -99
let dhi = -99
let dplo = -99
let dphi = -99
meas tran dlo find v(xdut.dn) at=344.9u
meas tran dplo find v(xdut.dp) at=344.9u
meas tran dhi find v(xdut.dn) at=744.9u
meas tran dphi find v(xdut.dp) at=744.9u
if dlo lt -9 or dhi lt -9 or dplo lt -9 or dphi lt -9
  let ok = 0
end

* start-up auto-zero: ends when TDN falls; PRE_EN rises at 5 us
let ttdn = -99
meas tran ttdn when v(xdut.tdn)=vh fall=1
* preamplifier outputs at the end of the auto-zero after the -10 mV and +10 mV decisions
let vdpn = v(xdut.dp) - v(xdut.dn)
let rza = -99
let rzb = -99
meas tran rza find vdpn at=204.9u
meas tran rzb find vdpn at=284.9u
if ttdn lt 0 or rza lt -9 or rzb lt -9
  let ok = 0
end

* supply current with PRE_EN = 1 over one strobe period (285-325 us), and with PRE_EN = 0
* (805-885 us, strobes still running)
let ion = -99
let ioff = -99
meas tran ion avg i(vddc) from=285u to=325u
meas tran ioff avg i(vddc) from=805u to=885u
if ion lt -9 or ioff lt -9
  let ok = 0
end

if ok = 1
  let dec_pos = 0
  let dec_neg = 0
  let dec_neg10 = 0
  let comp_off = 0
  if cpos gt vh
    let dec_pos = 1
  end
  if cneg gt vh
    let dec_neg = 1
  end
  if cneg10 gt vh
    let dec_neg10 = 1
  end
  if coff gt vh
    let comp_off = 1
  end
  let preamp_gain = ((dphi - dhi) - (dplo - dlo))/200u
  let vos_mv = 1e3*vos
  let i_on_ua = -1e6*ion
  let t_az_us = 1e6*(ttdn - 5u)
  let az_resid_uv = 1e6*abs(rza - rzb)/2/preamp_gain
  let i_off_na = -1e9*ioff
  echo "dec_neg10 = $&dec_neg10"
  echo "dec_pos = $&dec_pos"
  echo "dec_neg = $&dec_neg"
  echo "vos_mv = $&vos_mv"
  echo "preamp_gain = $&preamp_gain"
  echo "comp_off = $&comp_off"
  echo "i_on_ua = $&i_on_ua"
  echo "i_off_na = $&i_off_na"
  echo "t_az_us = $&t_az_us"
  echo "az_resid_uv = $&az_resid_uv"
else
  echo "comp: a measurement failed; no figure printed"
end
.endc
.end
