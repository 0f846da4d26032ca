Filam control logic in Icarus through d_cosim: start-up smoke bench
* rtl/filam_ctrl.sv alone (benches/lib/filam_ctrl_cosim.inc) from supply-up to the first
* calibrated hold, with a bench comparator on COMP (doc/datasheet/ctrl.md). Needs
* build/rtl/filam_ctrl.vvp (make rtl); run it through signoff, which resolves $ROOT.
* trim_code: the code the search ends on, 38 expected
* ready_us: READY's rise, 660 expected (RST_N released at 50 us)
* first_hold_us: the first SAMPLE fall, the first CLK_S fall after READY, 730 expected

.include benches/lib/filam_ctrl_cosim.inc

VDD vdd 0 {vdd}

* Clocks and reset: 1 kOhm source impedance into 10 fF of logic input. This bench has its own
* CLK_S phase (first rise at 30 us) and no channel, so it keeps its own times.
Vcal  ncal 0 pulse(0 {vdd} 20u 5n 5n 19.995u 40u)
Rcal  ncal clk_cal 1k
Ccal  clk_cal 0 10f
Vs    ns 0 pulse(0 {vdd} 30u 5n 5n 99.995u 200u)
Rs    ns clk_s 1k
Cs    clk_s 0 10f
Vrst  nrst 0 pwl(0 0 50u 0 50.005u {vdd})
Rrst  nrst rst_n 1k
Crst  rst_n 0 10f
* RANGE = 01 (R1) throughout.
Vr1   nr1 0 0
Rr1   nr1 range1 1k
Vr0   nr0 0 {vdd}
Rr0   nr0 range0 1k

* GTRIM at code 26 (the channel's nominal gain trim); GA and GB are not read here
vg1 g1 0 {vdd}
xctrl vdd 0 clk_cal clk_s rst_n range1 range0 comp 0 0 g1 g1 0 g1 0 cal rsel1 rsel2 rsel3
+     t0 t1 t2 t3 t4 t5 strobe pre_en sample ready hrange1 hrange0 stup
+     ga0 ga1 ga2 ga3 ga4 ga5 ga6 ga7 ga8 gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7 filam_ctrl_a

* Bench comparator (this bench only): OUT - VREF = 0.5 mV x (37.7 - effective code), the
* effective code TRIM - 0.5 while CAL = 1; the latch answers only while STROBE is high.
Bcode code  0 V = (v(t0) + 2*v(t1) + 4*v(t2) + 8*v(t3) + 16*v(t4) + 32*v(t5)) / {vdd}
Bout  out   0 V = 0.5 + 0.5m * (37.7 - (v(code) - 0.5 * v(cal) / {vdd}))
Bcmp  ncmp  0 V = {vdd} * u(v(strobe) - {vdd/2}) * u(v(out) - 0.5)
Rcmp  ncmp comp 1k
Ccmp  comp 0 10f

.save v(code) v(cal) v(ready) v(sample) v(strobe) v(comp) v(clk_s) v(rsel1) v(hrange0)

.control
set num_threads=1
tran 0.5u 1.3m
* Each figure is preset, so a measure that fails prints -1 instead of an older value.
let ready_s = -1
let first_hold_s = -1
let code_end = -1
meas tran ready_s when v(ready)=0.8 rise=1
meas tran first_hold_s when v(sample)=0.8 fall=1
meas tran code_end find v(code) at=1.25m
let trim_code = code_end
let ready_us = ready_s * 1e6
let first_hold_us = first_hold_s * 1e6
echo "trim_code = $&trim_code"
echo "ready_us = $&ready_us"
echo "first_hold_us = $&first_hold_us"
.endc

.end
