filam_comp under mismatch: input-referred offset of the whole comparator, latch included
* The fixture of benches/comp.sp, biased by filam_bias's own IB_CMP, two strobes in the
* calibration's order, each bisected over 9 transients from +-2 mV (doc/datasheet/comp.md,
* Offset under mismatch).
* vos_mv: offset of decision B, the strobe 40 us after the first, INP - INN = xb
* vos_first_mv: offset of decision A, the first strobe 180 us after PRE_EN rises, INP - INN = xa

.param xa = 0 xb = 0

VDDC vddc 0 {vdd}
VDDB vddb 0 {vdd}

* bias: filam_bias from the chip's 1 uA reference, its IB_CMP sink on the comparator as the top
* netlist connects it; the other blocks' branches end on the supply rails
IREF vddb ibias 1u
Xb vddb 0 ibias iba ibop1 ibop2 ibdac ibc 0 filam_bias
Vba iba vddb 0
Vbop1 ibop1 vddb 0
Vbdac ibdac vddb 0
Vbop2 ibop2 0 0

* inputs
VREF vref 0 0.5
RREF vref inn 10k
* INP - INN = xa until 205.1 us, xb from 205.105 us (a 5 ns ramp): xa and xb on two sources
* that the bisection alters, so that it needs no alterparam and no reset (which reloads the
* circuit each time)
VXA xas 0 {xa}
VXB xbs 0 {xb}
VSTP stp 0 pwl(0 0 205.1u 0 205.105u 1)
BINP inps 0 V = 0.5 + v(xas) + (v(xbs) - v(xas))*v(stp)
RINP inps inp 200

* PRE_EN at 5 us; two strobes, 20 us high each, 40 us apart
VPEN pens 0 pwl(0 0 5u 0 5.005u {vdd})
RPEN pens pre_en 1k
VSTR strs 0 pulse(0 {vdd} 185u 5n 5n 19.995u 40u)
RSTR strs strobe 1k

Xdut vddc 0 inp inn comp strobe pre_en ibc filam_comp
CL comp 0 10f

.save v(comp) v(inp) v(inn) v(strobe) v(pre_en) v(vddc)

* as in benches/comp.sp: decisions a few uV apart differ by tens of uV at the latch's inputs
.options reltol=1e-5

.control
set num_threads=1
let ok = 1
let alo = -2m
let ahi = 2m
let blo = -2m
let bhi = 2m
let n = 0
while n lt 9
  let xam = (alo + ahi)/2
  let xbm = (blo + bhi)/2
  alter vxa dc = $&xam
  alter vxb dc = $&xbm
* a 0.5 us largest step: the solver takes ns steps through each strobe, and 5 samples gave
* the thresholds of a 10 ns largest step, to the resolution, in a twelfth of the time
  tran 0.5u 245u
  let vh = v(vddc)[0]/2
  let ca = -99
  let cb = -99
  meas tran ca find v(comp) at=204.9u
  meas tran cb find v(comp) at=244.9u
  if ca lt -9 or cb lt -9
    let ok = 0
  end
* COMP = 1: the input is above the threshold
  if ca gt vh
    let ahi = xam
  else
    let alo = xam
  end
  if cb gt vh
    let bhi = xbm
  else
    let blo = xbm
  end
  destroy all
  let n = n + 1
end
* a threshold at either end of the range is no threshold found
if alo lt -1.99m or ahi gt 1.99m or blo lt -1.99m or bhi gt 1.99m
  echo "comp_mc: a threshold outside +-2 mV"
  let ok = 0
end
if ok = 1
  let vos_mv = 1e3*(blo + bhi)/2
  let vos_first_mv = 1e3*(alo + ahi)/2
  echo "vos_mv = $&vos_mv"
  echo "vos_first_mv = $&vos_first_mv"
else
  echo "comp_mc: a measurement failed; no figure printed"
end
.endc
.end
