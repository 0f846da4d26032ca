filam_sh: held-value droop over 100 us at both ends of the swing, pedestal and track settling
* Copies A (samples 0.5 V) and B (samples 1.16 V), OUT moving to the other end during the hold;
* the fixture and its timeline: doc/datasheet/sh.md, The bench.
* droop_lo_mv, droop_hi_mv, droop_mv: HOLD's change from th + 1 to th + 101 us, A, B, the worse
* ped_lo_mv, ped_hi_mv, pedestal_mv: held value 1 us after the hold edge less the tracked value
* settle_us: track settling to 0.1 mV after the 0.66 V step
* vgs_first_track_v, vgs_track_v: the switch's V_GS on the first track and later, B
* vgs_sag_mv_100us: the booster's V_GS loss per 100 us of tracking
* i_track_na, i_hold_na: supply current of one S/H, tracking and holding

.param th = 60u
.param vlo = 0.5
.param vhi = 1.16

* the supply ramps with SAMPLE low, so each booster starts uncharged
VDD vdd 0 pwl(0 0 5u {vdd})

* SAMPLE: bench pulse through 1 kOhm, 5 ns edges
VS samps 0 pwl(0 0 10u 0 10.005u {vdd} 20u {vdd} 20.005u 0 30u 0 30.005u {vdd}
+ {th} {vdd} {th+5n} 0)
RS samps samp 1k

* OUT drivers through 200 Ohm
VOA outas 0 pwl(0 {vhi} 25u {vhi} 25.005u {vlo} {th+5u} {vlo} {th+5.005u} {vhi})
ROA outas outa 200
VOB outbs 0 pwl(0 {vlo} 25u {vlo} 25.005u {vhi} {th+5u} {vhi} {th+5.005u} {vlo})
ROB outbs outb 200

XA vdd 0 outa holda samp filam_sh
XB vdd 0 outb holdb samp filam_sh

* ADC connect (CN, CP) and precharge (PN, PP) gate drives, through 1 kOhm, 5 ns edges
VCN cns 0 pwl(0 0 40u 0 40.005u {vdd})
VCP cps 0 pwl(0 {vdd} 40u {vdd} 40.005u 0)
VPN pns 0 pwl(0 {vdd} 39.9u {vdd} 39.905u 0)
VPP pps 0 pwl(0 0 39.9u 0 39.905u {vdd})
RCN cns cn 1k
RCP cps cp 1k
RPN pns pn 1k
RPP pps pp 1k

.include benches/lib/adc_load.inc
* the shared ADC on each HOLD: A's precharged to 1.16 V, B's to 0.5 V
VPA pcha 0 {vhi}
VPB pchb 0 {vlo}
XadcA holda vdd 0 cn cp pn pp pcha filam_adc_load
XadcB holdb vdd 0 cn cp pn pp pchb filam_adc_load

.save v(holda) v(holdb) v(outa) v(outb) v(samp) v(xadca.cs) v(xadcb.cs) v(xa.g) v(xb.g) v(xa.ct)
+ v(xa.cb) v(xb.ct) v(xb.cb) i(vdd) i(vpa) i(vpb)

.control
set num_threads=1
tran 2n 165u 0 20n
let ok = 1

* tracking values just before the hold edge, held values after it
let vtra = -99
let vtrb = -99
let va1 = -99
let vb1 = -99
let va101 = -99
let vb101 = -99
meas tran vtra find v(holda) at=59.98u
meas tran vtrb find v(holdb) at=59.98u
meas tran va1 find v(holda) at=61u
meas tran vb1 find v(holdb) at=61u
meas tran va101 find v(holda) at=161u
meas tran vb101 find v(holdb) at=161u
if vtra lt -9 or vtrb lt -9 or va1 lt -9 or vb1 lt -9 or va101 lt -9 or vb101 lt -9
  let ok = 0
end

* settling of track 2 from the 0.66 V step: last time each HOLD is 0.1 mV off its
* value at 39.8 us (before the ADC connects)
let vfa = -99
let vfb = -99
meas tran vfa find v(holda) at=39.8u
meas tran vfb find v(holdb) at=39.8u
let dva = abs(v(holda) - vfa)
let dvb = abs(v(holdb) - vfb)
let tsa = -99
let tsb = -99
meas tran tsa when dva=1e-4 cross=last from=30u to=39.8u
meas tran tsb when dvb=1e-4 cross=last from=30u to=39.8u
if vfa lt -9 or vfb lt -9 or tsa lt -9 or tsb lt -9
  let ok = 0
end

* switch V_GS on the first track after power-up (OUT = 0.5 V) and later (OUT = 1.16 V), case B
let dg = v(xb.g) - v(outb)
let vgsb1 = -99
let vgsb2 = -99
let vgsb35 = -99
meas tran vgsb1 find dg at=19.9u
meas tran vgsb35 find dg at=35u
meas tran vgsb2 find dg at=59.9u
if vgsb1 lt -9 or vgsb2 lt -9 or vgsb35 lt -9
  let ok = 0
end

* supply current of one S/H, averaged over the steady track (40-59.9 us) and the hold
* (70-160 us); the bench's gate drives take nothing from vdd
let itrk = -99
let ihld = -99
meas tran itrk avg i(vdd) from=40u to=59.9u
meas tran ihld avg i(vdd) from=70u to=160u
if itrk lt -9 or ihld lt -9
  let ok = 0
end

if ok = 1
  let i_track_na = -1e9*itrk/2
  let i_hold_na = -1e9*ihld/2
  echo "i_track_na = $&i_track_na"
  echo "i_hold_na = $&i_hold_na"
  let droop_lo_mv = 1e3*abs(va101 - va1)
  let droop_hi_mv = 1e3*abs(vb101 - vb1)
  let droop_mv = max(droop_lo_mv, droop_hi_mv)
  let ped_lo_mv = 1e3*(va1 - vtra)
  let ped_hi_mv = 1e3*(vb1 - vtrb)
  let pedestal_mv = max(abs(ped_lo_mv), abs(ped_hi_mv))
  let settle_us = 1e6*(max(tsa, tsb) - 30.005u)
  let vgs_first_track_v = vgsb1
  let vgs_track_v = vgsb2
  let vgs_sag_mv_100us = 1e3*(vgsb35 - vgsb2)*100/24.9
  echo "droop_lo_mv = $&droop_lo_mv"
  echo "droop_hi_mv = $&droop_hi_mv"
  echo "droop_mv = $&droop_mv"
  echo "ped_lo_mv = $&ped_lo_mv"
  echo "ped_hi_mv = $&ped_hi_mv"
  echo "pedestal_mv = $&pedestal_mv"
  echo "settle_us = $&settle_us"
  echo "vgs_first_track_v = $&vgs_first_track_v"
  echo "vgs_track_v = $&vgs_track_v"
  echo "vgs_sag_mv_100us = $&vgs_sag_mv_100us"
else
  echo "droop: a measurement failed; no figure printed"
end
.endc
.end
