filam_comp: decisions at +-0.1 mV, systematic offset, supply current on and off
* INN = V_REF (0.5 V) through the chip's 10 kOhm; INP = 0.5 V + a step source through
* 200 Ohm (the transimpedance output); STROBE is the 25 kHz calibration clock through
* 1 kOhm with 5 ns edges, high for the second half of each 40 us period, so the preamplifier
* has 20 us to settle after each input step (steps come 0.1 us after each falling edge).
* IB_CMP is sunk by a bench nfet mirror of the bias block's unit (1 uA); COMP drives 10 fF.
* The block has its own supply source VDDC, so its current is measured alone.
* Sequence of INP - INN per period (strobe at 20 us + 40 us k):
*   k = 0: -10 mV; k = 1: +0.1 mV (dec_pos); k = 2: +10 mV; k = 3: -0.1 mV (dec_neg);
*   k = 4..24: -200 uV to +200 uV in 20 uV steps (offset); k = 25..27: -10 mV with
*   PRE_EN = 0 (no current, COMP must keep the last decision, 1).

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
VDEL inps inp0 pwl(0 -10000u 40.1u -10000u 40.105u 100u 80.1u 100u 80.105u 10000u
+ 120.1u 10000u 120.105u -100u 160.1u -100u 160.105u -200u 200.1u -200u 200.105u -180u
+ 240.1u -180u 240.105u -160u 280.1u -160u 280.105u -140u 320.1u -140u 320.105u -120u
+ 360.1u -120u 360.105u -100u 400.1u -100u 400.105u -80u 440.1u -80u 440.105u -60u
+ 480.1u -60u 480.105u -40u 520.1u -40u 520.105u -20u 560.1u -20u 560.105u 0u
+ 600.1u 0u 600.105u 20u 640.1u 20u 640.105u 40u 680.1u 40u 680.105u 60u
+ 720.1u 60u 720.105u 80u 760.1u 80u 760.105u 100u 800.1u 100u 800.105u 120u
+ 840.1u 120u 840.105u 140u 880.1u 140u 880.105u 160u 920.1u 160u 920.105u 180u
+ 960.1u 180u 960.105u 200u 1000.1u 200u 1000.105u -10000u)
RINP inps inp 200

* clocks and enable through 1 kOhm, 5 ns edges
VSTR strs 0 pulse(0 {vdd} 20u 5n 5n 19.995u 40u)
RSTR strs strobe 1k
VPEN pens 0 pwl(0 {vdd} 1000u {vdd} 1000.005u 0)
RPEN pens pre_en 1k

Xdut vddc 0 inp inn comp strobe pre_en ibc filam_comp
CL comp 0 10f

.save v(comp) v(inp) v(inn) v(strobe) v(pre_en) v(xdut.dn) v(xdut.dp) v(xdut.sn) v(xdut.rn)
+ i(vddc) v(ibc) v(vddc)

.control
set num_threads=1
tran 10n 1120u 0 10n
let ok = 1
let vh = v(vddc)[0]/2

* decisions, read 0.1 us before each period ends
let cneg10 = -99
let cpos = -99
let cneg = -99
let coff = -99
meas tran cneg10 find v(comp) at=39.9u
meas tran cpos find v(comp) at=79.9u
meas tran cneg find v(comp) at=159.9u
meas tran coff find v(comp) at=1119.9u
if cneg10 < -9 | cpos < -9 | cneg < -9 | coff < -9
  let ok = 0
end

* offset: the first staircase level decided as 1 and the level below it
let lev = vector(21)
let dec = vector(21)
let j = 0
let vos = -99
while j < 21
  let tread = 160u + 40u*j + 39.9u
  let tmp = -99
  meas tran tmp find v(comp) at=$&tread
  if tmp < -9
    let ok = 0
  end
  let lev[j] = -200u + 20u*j
  let dec[j] = tmp > vh
  if j > 0
    if dec[j] = 1 & dec[j-1] = 0 & vos < -9
      let vos = (lev[j] + lev[j-1])/2
    end
  end
  let j = j + 1
end
if dec[0] = 1 | dec[20] = 0 | vos < -9
  echo "comp: offset outside +-0.2 mV, or no single transition"
  let ok = 0
end

* supply current with PRE_EN = 1 over one strobe period (120-160 us), and with PRE_EN = 0
* (1040-1120 us, strobes still running)
let ion = -99
let ioff = -99
meas tran ion avg i(vddc) from=120u to=160u
meas tran ioff avg i(vddc) from=1040u to=1120u
if ion < -9 | ioff < -9
  let ok = 0
end

if ok = 1
  let dec_pos = cpos > vh
  let dec_neg = cneg > vh
  let dec_neg10 = cneg10 > vh
  let comp_off = coff > vh
  let vos_mv = 1e3*vos
  let i_on_ua = -1e6*ion
  let i_off_na = -1e9*ioff
  echo "dec_neg10 = $&dec_neg10"
  echo "dec_pos = $&dec_pos"
  echo "dec_neg = $&dec_neg"
  echo "vos_mv = $&vos_mv"
  echo "comp_off = $&comp_off"
  echo "i_on_ua = $&i_on_ua"
  echo "i_off_na = $&i_off_na"
else
  echo "comp: a measurement failed; no figure printed"
end
.endc
.end
