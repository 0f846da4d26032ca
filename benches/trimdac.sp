filam_trimdac: code sweep of the 6-bit trim DAC into held folding nodes
* The DAC alone (doc/datasheet/trimdac.md); one operating point per code, 0 to 63, CAL = 0.
*   lsb_na         mean code step of I(FA) - I(FB) (one step moves one unit from FB to FA)
*   i_unit_na      (I(FA) + I(FB)) / 63 at code 0
*   span_na        I(FA) - I(FB) at code 63 minus at code 0
*   cal_shift_na   change of I(FA) - I(FB) from CAL = 0 to CAL = 1 (one unit into FB)
*   dnl_lsb        worst |code step / lsb - 1| over the 63 steps
*   inl_lsb        worst |endpoint INL| over the 64 codes
*   i_vdd_na       supply current at code 0, CAL = 0, the 0.5 uA reference branch included
*   unit_shift_pct change of the total unit current from FA = FB = 0.15 V to 0.5 V

VDD vdd 0 {vdd}
IBD ib_dac 0 0.5u
* FA and FB held at 0.3 V: the sources' currents are the DAC's outputs
VFA fa 0 0.3
VFB fb 0 0.3
VT0 t0s 0 0
VT1 t1s 0 0
VT2 t2s 0 0
VT3 t3s 0 0
VT4 t4s 0 0
VT5 t5s 0 0
VCAL cals 0 0
RT0 t0s t0 1k
RT1 t1s t1 1k
RT2 t2s t2 1k
RT3 t3s t3 1k
RT4 t4s t4 1k
RT5 t5s t5 1k
RCAL cals cal 1k
Xdut vdd 0 fa fb t0 t1 t2 t3 t4 t5 cal ib_dac filam_trimdac

.control
set num_threads=1
op
let vdop = v(vdd)
set vdv = "$&vdop"
* results live in the const plot, which every later operating point can reach
setplot const
let ifa = vector(64)
let ifb = vector(64)
let dif = vector(64)
let aux = vector(4)
let code = 0
while code < 64
  let rem = code
  let bit = 0
  while bit < 6
    let b = rem - 2*floor(rem/2)
    let rem = floor(rem/2)
    let vb = b*$vdv
    alter vt$&bit dc = $&vb
    let bit = bit + 1
  end
  op
  let ifa[code] = i(vfa)
  let ifb[code] = i(vfb)
  let dif[code] = i(vfa) - i(vfb)
  if code = 0
    let aux[3] = -i(vdd)
  end
  let code = code + 1
end
* CAL = 1 at code 63
alter vcal dc = $vdv
op
let aux[0] = i(vfa) - i(vfb)
alter vcal dc = 0
* folding nodes at both ends of their range, code 63
alter vfa dc = 0.15
alter vfb dc = 0.15
op
let aux[1] = i(vfa) + i(vfb)
alter vfa dc = 0.5
alter vfb dc = 0.5
op
let aux[2] = i(vfa) + i(vfb)

let lsb = (dif[63] - dif[0])/63
let stp = dif[1,63] - dif[0,62]
let dnl = stp/lsb - 1
let kk = vector(64)
let inl = (dif - dif[0] - kk*lsb)/lsb
let dnl_lsb = vecmax(abs(dnl))
* per-code record for the datasheet plots (stays in this run's folder)
print dif > codes.txt
let inl_lsb = vecmax(abs(inl))
let lsb_na = lsb*1e9
let i_unit_na = (ifa[0] + ifb[0])/63*1e9
let span_na = (dif[63] - dif[0])*1e9
let cal_shift_na = (aux[0] - dif[63])*1e9
let i_vdd_na = aux[3]*1e9
let unit_shift_pct = 100*(aux[2] - aux[1])/aux[1]
echo "lsb_na = $&lsb_na"
echo "i_unit_na = $&i_unit_na"
echo "span_na = $&span_na"
echo "cal_shift_na = $&cal_shift_na"
echo "dnl_lsb = $&dnl_lsb"
echo "inl_lsb = $&inl_lsb"
echo "i_vdd_na = $&i_vdd_na"
echo "unit_shift_pct = $&unit_shift_pct"
.endc
.end
