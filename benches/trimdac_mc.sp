filam_trimdac under mismatch: DNL and INL over all 64 codes
* The fixture of benches/trimdac.sp; every code is swept, so the major carries 15->16, 31->32
* and 47->48 are all among the steps judged.
*   dnl_lsb   worst |code step / mean step - 1| over the 63 steps
*   inl_lsb   worst |endpoint INL| over the 64 codes
*   dnl_msb_lsb  the 31->32 step's DNL, signed
*   lsb_na    mean code step of I(FA) - I(FB)

VDD vdd 0 {vdd}
IBD ib_dac 0 0.5u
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
setplot const
let dif = vector(64)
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
  let dif[code] = i(vfa) - i(vfb)
  let code = code + 1
end
let lsb = (dif[63] - dif[0])/63
let stp = dif[1,63] - dif[0,62]
let dnl = stp/lsb - 1
let kk = vector(64)
let inl = (dif - dif[0] - kk*lsb)/lsb
let dnl_lsb = vecmax(abs(dnl))
* per-code record for the datasheet plots (stays in this run's folder)
print dif > codes.txt
let inl_lsb = vecmax(abs(inl))
let dnl_msb_lsb = dnl[31]
let lsb_na = lsb*1e9
echo "dnl_lsb = $&dnl_lsb"
echo "inl_lsb = $&inl_lsb"
echo "dnl_msb_lsb = $&dnl_msb_lsb"
echo "lsb_na = $&lsb_na"
.endc
.end
