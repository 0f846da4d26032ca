model_sh: the sample-and-hold's pedestal and drift for the channel model, both ends of the swing
* Two copies of filam_sh from one SAMPLE drive: A holds 0.56 V, B holds 1.16 V (V_REF + 60 mV
* and + 660 mV, the ends of a range), each OUT a constant source through 200 Ohm (the
* transimpedance output's impedance). Each HOLD carries the shared ADC (benches/lib/adc_load.inc),
* precharged to the other end, connected from 20 us before the hold edge to 30 us after it,
* as the channel's fixture times it. The supply ramps in 5 us with SAMPLE low; tracking from
* 10 us, hold edge at th = 60 us. Prints (signed, mV):
*   ped_lo_mv, ped_hi_mv       HOLD 10 us after the edge (when the channel benches read it)
*                              minus HOLD 0.02 us before it
*   drift_lo_mv, drift_hi_mv   HOLD at th + 140 us minus at th + 40 us (ADC away)
.param th = 60u
.param vlo = 0.56
.param vhi = 1.16
VDD vdd 0 pwl(0 0 5u {vdd})
VS samps 0 pwl(0 0 10u 0 10.005u {vdd} {th} {vdd} {th+5n} 0)
RS samps samp 1k
VOA outas 0 {vlo}
ROA outas outa 200
VOB outbs 0 {vhi}
ROB outbs outb 200
XA vdd 0 outa holda samp filam_sh
XB vdd 0 outb holdb samp filam_sh
* ADC connect (CN, CP) and precharge (PN, PP) gate drives through 1 kOhm, 5 ns edges
VCN cns 0 pwl(0 0 {th-20u} 0 {th-20u+5n} {vdd} {th+30u} {vdd} {th+30u+5n} 0)
VCP cps 0 pwl(0 {vdd} {th-20u} {vdd} {th-20u+5n} 0 {th+30u} 0 {th+30u+5n} {vdd})
VPN pns 0 pwl(0 {vdd} {th-21u} {vdd} {th-21u+5n} 0 {th+31u} 0 {th+31u+5n} {vdd})
VPP pps 0 pwl(0 0 {th-21u} 0 {th-21u+5n} {vdd} {th+31u} {vdd} {th+31u+5n} 0)
RCN cns cn 1k
RCP cps cp 1k
RPN pns pn 1k
RPP pps pp 1k
.include benches/lib/adc_load.inc
VPA pcha 0 {vhi}
VPB pchb 0 {vlo}
XadcA holda vdd 0 cn cp pn pp pcha filam_adc_load
XadcB holdb vdd 0 cn cp pn pp pchb filam_adc_load
.save v(holda) v(holdb)
.csparam thv = {th}
.control
set num_threads=1
tran 2n 205u 0 20n
let t0 = thv - 0.02u
let t1 = thv + 10u
let t2 = thv + 40u
let t3 = thv + 140u
meas tran a0 find v(holda) at=$&t0
meas tran a1 find v(holda) at=$&t1
meas tran a2 find v(holda) at=$&t2
meas tran a3 find v(holda) at=$&t3
meas tran b0 find v(holdb) at=$&t0
meas tran b1 find v(holdb) at=$&t1
meas tran b2 find v(holdb) at=$&t2
meas tran b3 find v(holdb) at=$&t3
let ped_lo_mv = 1e3*(a1 - a0)
let ped_hi_mv = 1e3*(b1 - b0)
let drift_lo_mv = 1e3*(a3 - a2)
let drift_hi_mv = 1e3*(b3 - b2)
echo "ped_lo_mv = $&ped_lo_mv"
echo "ped_hi_mv = $&ped_hi_mv"
echo "drift_lo_mv = $&drift_lo_mv"
echo "drift_hi_mv = $&drift_hi_mv"
.endc
.end
