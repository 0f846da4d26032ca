model_sh: the sample-and-hold's pedestal and drift for the channel model, both ends of the swing
* The channel's blocks as the top netlist connects them (benches/model/front.inc): filam_sh on the
* transimpedance stage's OUT, on R2, CAL = 0, trim code 32, comparator off. HOLD carries the shared
* ADC (benches/lib/adc_load.inc), precharged to the other end of the swing, connected from 20 us
* before the hold edge to 30 us after it, as the channel's fixture times it. Two transients from
* the operating point with SAMPLE low: IPH = 100 nA (OUT near V_REF + 60 mV, the bottom of a
* range), then 1.1 uA (near V_REF + 660 mV, its top); tracking from 10 us, hold edge at th = 60 us.
* Prints (signed, mV, and the levels in V):
*   sh_lo_v, sh_hi_v           OUT 0.02 us before the edge, the levels the figures belong to
*   ped_lo_mv, ped_hi_mv       HOLD 10 us after the edge (when the channel benches read it)
*                              minus HOLD 0.02 us before it
*   drift_lo_mv, drift_hi_mv   HOLD at th + 140 us minus at th + 40 us (ADC away)
* and, on R1, the ADC's charge left at the edge (below).
.include benches/model/front.inc
.param th = 60u
VS samps 0 pwl(0 0 10u 0 10.005u {vdd} {th} {vdd} {th+5n} 0)
RS samps SAMPLE 1k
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
VPC pch 0 1.16
Xadc HOLD VDD 0 cn cp pn pp pch filam_adc_load
.save v(HOLD) v(OUT)
.csparam thv = {th}
.csparam vddp = {vdd}
* gear, as the channel fixture, with a charge tolerance of 1e-17 C: ngspice's default (1e-14 C) is
* larger than the ~1.5 fC that makes the pedestal, which then moved with the method and the step
* (doc/failures/model_sh_pedestal.md); with it, 1e-18 C and a largest step of 1 us give the same
* pedestal and drift within 3 uV. Largest step tmx1 = 1 us for those two runs; 100 ns (tmx) for
* R1's four, which stop 1 us after the edge: a largest step of 1 us moved adc_lo_r1_mv from 0.206 to
* 0.289 mV there (tt, 2026-12-24). KLU: the same figures as the default solver, 17 % faster
.option method=gear chgtol=1e-17 klu
.csparam tmx1 = 1u
.csparam tmx = 100n
.csparam tr1 = {th + 1u}
.control
set num_threads=1
let t = vddp
set vsup = "$&t"
alter vr2 dc = $vsup
setplot const
let t0 = thv - 0.02u
let t1 = thv + 10u
let t2 = thv + 40u
let t3 = thv + 140u
* the two levels, lo (k = 0) and hi (k = 1); the counter lives in the const plot
setplot const
let k = 0
while k < 2
  if k = 0
    alter iph dc = 100n
    alter vpc dc = 1.16
  else
    alter iph dc = 1.1u
    alter vpc dc = 0.56
  end
  tran 2n 205u 0 $&tmx1
  let h0 = -1
  let h1 = -1
  let h2 = -1
  let h3 = -1
  let vo = -1
  meas tran vo find v(OUT) at=$&const.t0
  meas tran h0 find v(HOLD) at=$&const.t0
  meas tran h1 find v(HOLD) at=$&const.t1
  meas tran h2 find v(HOLD) at=$&const.t2
  meas tran h3 find v(HOLD) at=$&const.t3
  let ped = 1e3*(h1 - h0)
  let drift = 1e3*(h3 - h2)
  if h0 < 0 or h1 < 0 or h2 < 0 or h3 < 0 or vo < 0
    echo "model_sh: a measurement failed; no figure printed"
  else
    if const.k = 0
      echo "ped_lo_mv = $&ped"
      echo "drift_lo_mv = $&drift"
      echo "sh_lo_v = $&vo"
    else
      echo "ped_hi_mv = $&ped"
      echo "drift_hi_mv = $&drift"
      echo "sh_hi_v = $&vo"
    end
  end
  setplot const
  let k = k + 1
end
* R1, whose tap settles slowest: the shared ADC's charge still on HOLD at the hold edge, HOLD
* 0.02 us before it with the ADC precharged as above, minus the same with the ADC precharged to
* the level that the first run held there (no charge to share). R2's is at most 0.0125 mV
* (design review G1) and R3's tap settles faster still, so the model carries R1's alone.
*   adc_lo_r1_mv, adc_hi_r1_mv   at 10 nA (the level of sh_lo_v) and 110 nA (sh_hi_v)
alter vr2 dc = 0
alter vr1 dc = $vsup
setplot const
let k = 0
while k < 2
  if k = 0
    alter iph dc = 10n
    alter vpc dc = 1.16
  else
    alter iph dc = 110n
    alter vpc dc = 0.56
  end
  tran 2n $&tr1 0 $&tmx
  let h0 = -1
  meas tran h0 find v(HOLD) at=$&const.t0
  set hadc = "$&h0"
  alter vpc dc = $hadc
  tran 2n $&tr1 0 $&tmx
  let h0n = -1
  meas tran h0n find v(HOLD) at=$&const.t0
  let adc = 1e3*($hadc - h0n)
  if $hadc < 0 or h0n < 0
    echo "model_sh: a measurement failed on R1; no figure printed"
  else
    if const.k = 0
      echo "adc_lo_r1_mv = $&adc"
    else
      echo "adc_hi_r1_mv = $&adc"
    end
  end
  setplot const
  let k = k + 1
end
.endc
.end
