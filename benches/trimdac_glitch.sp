filam_trimdac: major carry 31 -> 32 in a transient, settling and net charge into FA
* The fixture of benches/trimdac.sp; all six bits change at 20 us (doc/datasheet/trimdac.md).
*   step_na       I(FA) - I(FB) at 60 us minus at 19 us (one LSB, ~20 nA)
*   t_settle_ns   from the edge to the last crossing of 0.1 LSB from the final value
*   q_fa_fc       charge into FA from 19.9 us to 59.9 us beyond the final current
* gear: the trapezoidal rule leaves a slowly decaying numerical tail of ~100 nA on the held
* nodes (doc/failures/trimdac_trap_ringing.md)
.option method=gear
VDD vdd 0 {vdd}
IBD ib_dac 0 0.5u
VFA fa 0 0.3
VFB fb 0 0.3
VT0 t0s 0 pwl(0 {vdd} 20u {vdd} 20.005u 0)
VT1 t1s 0 pwl(0 {vdd} 20u {vdd} 20.005u 0)
VT2 t2s 0 pwl(0 {vdd} 20u {vdd} 20.005u 0)
VT3 t3s 0 pwl(0 {vdd} 20u {vdd} 20.005u 0)
VT4 t4s 0 pwl(0 {vdd} 20u {vdd} 20.005u 0)
VT5 t5s 0 pwl(0 0 20u 0 20.005u {vdd})
VCAL cal 0 0
RT0 t0s t0 1k
RT1 t1s t1 1k
RT2 t2s t2 1k
RT3 t3s t3 1k
RT4 t4s t4 1k
RT5 t5s t5 1k
Xdut vdd 0 fa fb t0 t1 t2 t3 t4 t5 cal ib_dac filam_trimdac
.control
set num_threads=1
tran 1n 60u 0 20n
let dif = i(vfa) - i(vfb)
meas tran d0 find dif at=19u
meas tran d1 find dif at=60u
let thr = d1 - 0.1*(d1 - d0)
meas tran ts when dif=thr cross=last
meas tran qa integ i(vfa) from=19.9u to=59.9u
meas tran ifa1 find i(vfa) at=59.9u
let step_na = (d1 - d0)*1e9
let t_settle_ns = (ts - 20u)*1e9
let q_fa_fc = (qa - ifa1*40u)*1e15
echo "step_na = $&step_na"
echo "t_settle_ns = $&t_settle_ns"
echo "q_fa_fc = $&q_fa_fc"
.endc
.end
