filam_trimdac: start-up with the supply, unit current settling on the large IB_DAC gate
* VDD and the bias ramp together in 20 us (the channel's supply ramp), code 32 and CAL = 1, the
* first calibration state (doc/datasheet/trimdac.md).
*   i_out_na      I(FA) + I(FB) at 400 us (64 units)
*   t_start_us    time from the start of the ramp until I(FA) + I(FB) last crosses 99%
* gear, as benches/trimdac_glitch.sp
.option method=gear
VDD vdd 0 pwl(0 0 20u {vdd})
IBD ib_dac 0 pwl(0 0 20u 0.5u)
VFA fa 0 0.3
VFB fb 0 0.3
VT0 t0s 0 0
VT1 t1s 0 0
VT2 t2s 0 0
VT3 t3s 0 0
VT4 t4s 0 0
VT5 t5s 0 pwl(0 0 20u {vdd})
VCAL cals 0 pwl(0 0 20u {vdd})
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
tran 0.2u 400u
let it = i(vfa) + i(vfb)
meas tran ifin find it at=400u
let lo = 0.99*ifin
meas tran t99 when it=lo cross=last
let i_out_na = ifin*1e9
let t_start_us = t99*1e6
echo "i_out_na = $&i_out_na"
echo "t_start_us = $&t_start_us"
.endc
.end
