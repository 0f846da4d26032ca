* channel fixture: the top netlist, the logic in Icarus through d_cosim, the bench photodiode
* and the shared ADC's load, with the chip's supply, reference, bias, clocks and reset.
* A deck that includes it adds the photocurrent into IN (Xpd or Iph), the RANGE pin sources
* NRG1 and NRG0, and the ADC's precharge source VOTH; its times derive from .param below.

* gear integration: the trapezoidal rule leaves a slow numerical error current in the trim
* DAC after its code edges (doc/failures/trimdac_trap_ringing.md). KLU, ngspice's other linear
* solver: the same figures as the default one (channel at 1 uA and offset at tt, every printed
* digit) in 17 to 19 % less CPU time (2026-12-24)
.option method=gear klu
* the transient's largest step, tmax = 1 us: against 100 ns, offset's held values moved by at most
* 0.0005 nA on R1 and 0 on R3 (4 mismatch samples, tt) and slope's dev_pct by 0.0007 %, in 30 to 60 %
* of the CPU time (2026-12-23); the edges still cut the step
.csparam tmax = 1u
.include spice/filam_channel.spice
.include benches/lib/filam_ctrl_cosim.inc
.include benches/lib/photodiode.inc
.include benches/lib/adc_load.inc

* the channel's timing: supply ramp; CLK_CAL period (25 kHz, first rise at tcal/2); CLK_S
* period (5 kHz) and its first falling (hold) edge, so hold k falls at ts0 + k*ts; clock and
* reset edges; the shared ADC connects tadc before each CLK_S fall and stays through a
* conversion of tconv. ts0 puts READY (660 us with trst = 50 us) 1 us after a hold edge, the
* worst phase: the first calibrated sample is held at ts0 + 4*ts = 859 us.
.param tramp=20u tcal=40u ts=200u ts0=59u tedge=5n tadc=20u tconv=30u

* supply, reference (through the chip's 10 kOhm) and bias ramp with the chip's supply
Vdd VDD 0 pwl(0 0 {tramp} {vdd})
Vref VREF0 0 pwl(0 0 {tramp} 0.5)
Rref VREF0 VREF 10k
Ibias VDD IBIAS pwl(0 0 {tramp} 1u)

* clocks, reset and range pins through 1 kOhm, tedge edges
Vcal NCAL 0 pulse(0 {vdd} {tcal/2} {tedge} {tedge} {tcal/2-tedge} {tcal})
Rcal NCAL CLK_CAL 1k
Vs NS 0 pulse({vdd} 0 {ts0} {tedge} {tedge} {ts/2-tedge} {ts})
Rs NS CLK_S 1k
* RST_N, the chip's power-on reset, releases at trst (a deck may set another); the logic
* takes the release at the next CLK_CAL fall (80 us with trst = 50 us)
.param trst=50u
Vrst NRST 0 pwl(0 0 {trst} 0 {trst+tedge} {vdd})
Rrst NRST RST_N 1k
Rrg1 NRG1 RANGE1 1k
Rrg0 NRG0 RANGE0 1k
Ccl CLK_CAL 0 10f
Ccs CLK_S 0 10f
Crs RST_N 0 10f

* GTRIM, the chip's gain-trim register, static from power-up: bit k of .param gtrim (a deck may
* set another code; 26 is the nominal one, doc/datasheet/tia.md)
.param gtrim=26
VG6 GTRIM6 0 {floor(gtrim/64) - 2*floor(gtrim/128) > 0.5 ? vdd : 0}
VG5 GTRIM5 0 {floor(gtrim/32) - 2*floor(gtrim/64) > 0.5 ? vdd : 0}
VG4 GTRIM4 0 {floor(gtrim/16) - 2*floor(gtrim/32) > 0.5 ? vdd : 0}
VG3 GTRIM3 0 {floor(gtrim/8) - 2*floor(gtrim/16) > 0.5 ? vdd : 0}
VG2 GTRIM2 0 {floor(gtrim/4) - 2*floor(gtrim/8) > 0.5 ? vdd : 0}
VG1 GTRIM1 0 {floor(gtrim/2) - 2*floor(gtrim/4) > 0.5 ? vdd : 0}
VG0 GTRIM0 0 {gtrim - 2*floor(gtrim/2) > 0.5 ? vdd : 0}

Xctrl VDD 0 CLK_CAL CLK_S RST_N RANGE1 RANGE0 COMP GTRIM6 GTRIM5 GTRIM4 GTRIM3 GTRIM2 GTRIM1 GTRIM0
+ CAL RSEL1 RSEL2 RSEL3 T0 T1 T2 T3 T4 T5 STROBE PRE_EN SAMPLE READY HRANGE1 HRANGE0 STUP
+ GA0 GA1 GA2 GA3 GA4 GA5 GA6 GA7 GA8 GB0 GB1 GB2 GB3 GB4 GB5 GB6 GB7 filam_ctrl_a
Xch VDD 0 IN VREF IBIAS HOLD CAL RSEL1 RSEL2 RSEL3 T0 T1 T2 T3 T4 T5 STROBE PRE_EN SAMPLE COMP
+ STUP GA0 GA1 GA2 GA3 GA4 GA5 GA6 GA7 GA8 GB0 GB1 GB2 GB3 GB4 GB5 GB6 GB7 filam_channel

* shared ADC: connected from tadc before each CLK_S fall to tconv after it, precharged to VOTH between
* (the precharge ends 1 us before the connection and restarts 1 us after it ends)
Vadc NCONN 0 pulse(0 {vdd} {ts0-tadc} {tedge} {tedge} {tadc+tconv-tedge} {ts})
Vadcb NCONNB 0 pulse({vdd} 0 {ts0-tadc} {tedge} {tedge} {tadc+tconv-tedge} {ts})
Vpre NPRE 0 pulse({vdd} 0 {ts0-tadc-1u} {tedge} {tedge} {tadc+tconv+2u-tedge} {ts})
Vpreb NPREB 0 pulse(0 {vdd} {ts0-tadc-1u} {tedge} {tedge} {tadc+tconv+2u-tedge} {ts})
Xadc HOLD VDD 0 NCONN NCONNB NPRE NPREB VOTH filam_adc_load

