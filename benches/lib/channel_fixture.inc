* The whole channel in its bench: the top netlist, the logic in Icarus through d_cosim, the
* photodiode model and the shared ADC's load, with the chip's supply, reference, bias, clocks
* and reset. A deck that includes this adds: the photocurrent into IN (Xpd or Iph), the RANGE
* pin sources NRG1 and NRG0, and the ADC's precharge voltage source VOTH.
* VDD, VREF (through the chip's 10 kOhm) and IBIAS ramp up in 20 us; RST_N releases at trst
* (50 us, the chip's power-on reset; a deck may set another); clocks come through 1 kOhm with
* 5 ns edges. With trst = 50 us the logic releases reset on the CLK_CAL fall at 80 us,
* calibrates from 100 us and raises READY at 660 us; CLK_S falls at 59 + 200 k us, so READY
* lands 1 us after a hold edge (the worst phase) and the first calibrated sample is held at
* 859 us. The ADC connects 20 us before each CLK_S fall and stays through a 30 us conversion;
* between, it carries VOTH.
* gear integration: the trapezoidal rule leaves a slow numerical error current in the trim
* DAC after its code edges (doc/failures/trimdac_trap_ringing.md)
.option method=gear
* the transient's largest step, tmax = 1 us: against 100 ns, offset's held values moved by at most
* 0.0005 nA on R1 and 0 on R3 (4 mismatch samples, tt) and slope's dev_pct by 0.0007 %, in 30 to 60 %
* of the CPU time (2026-12-23); the edges still cut the step
.csparam tmax = 1u
.include spice/filam_channel.spice
.include benches/lib/filam_ctrl_cosim.inc
.include benches/lib/photodiode.inc
.include benches/lib/adc_load.inc

* supply, reference and bias ramp with the chip's supply
Vdd VDD 0 pwl(0 0 20u {vdd})
Vref VREF0 0 pwl(0 0 20u 0.5)
Rref VREF0 VREF 10k
Ibias VDD IBIAS pwl(0 0 20u 1u)

* clocks, reset and range pins through 1 kOhm, 5 ns edges
Vcal NCAL 0 pulse(0 {vdd} 20u 5n 5n 19.995u 40u)
Rcal NCAL CLK_CAL 1k
Vs NS 0 pulse({vdd} 0 59u 5n 5n 99.995u 200u)
Rs NS CLK_S 1k
.param trst=50u
Vrst NRST 0 pwl(0 0 {trst} 0 {trst+5n} {vdd})
Rrst NRST RST_N 1k
Rrg1 NRG1 RANGE1 1k
Rrg0 NRG0 RANGE0 1k
Ccl CLK_CAL 0 10f
Ccs CLK_S 0 10f
Crs RST_N 0 10f

Xctrl VDD 0 CLK_CAL CLK_S RST_N RANGE1 RANGE0 COMP CAL RSEL1 RSEL2 RSEL3 T0 T1 T2 T3 T4 T5
+ STROBE PRE_EN SAMPLE READY HRANGE1 HRANGE0 filam_ctrl_a
Xch VDD 0 IN VREF IBIAS HOLD CAL RSEL1 RSEL2 RSEL3 T0 T1 T2 T3 T4 T5 STROBE PRE_EN SAMPLE COMP
+ filam_channel

* shared ADC: connected from 20 us before each CLK_S fall to 30 us after it
Vadc NCONN 0 pulse(0 {vdd} 39u 5n 5n 49.995u 200u)
Vadcb NCONNB 0 pulse({vdd} 0 39u 5n 5n 49.995u 200u)
Vpre NPRE 0 pulse({vdd} 0 38u 5n 5n 51.995u 200u)
Vpreb NPREB 0 pulse(0 {vdd} 38u 5n 5n 51.995u 200u)
Xadc HOLD VDD 0 NCONN NCONNB NPRE NPREB VOTH filam_adc_load

