* filam_aicm: active input current mirror.
* An OTA (lvt PMOS pair, ~6.5 nA tail at tt) holds the photodiode node IN at VREF by driving the
* gate G of an NMOS mirror: MN_in (1 unit) sinks IPH plus a keep-alive at IN, MN_out (4 units)
* sinks 4 x that from D4. A steering pair sends D4 to SUM in normal running (CAL = 0) and to
* VDD during calibration (CAL = 1): the input loop stays closed and settled under light while
* the transimpedance stage sees no signal current.
* Keep-alive: 1 source (~8 nA at tt) into IN and 4 matched sources into D4, ahead of the
* steering pair, so the mirror never runs dry in the dark (g_m5 ~2.5 x g_ma keeps the loop free
* of the positive feedback through Cc) and the keep-alive cancels at SUM; what is left of it
* after mismatch (benches/aicm_mc.sp) is unseen by calibration. Sizes: doc/datasheet/aicm.md.
* Loop: GBW = g_ma/Cc ~ 4.5 kHz with Cc = 3 pF; second pole g_m5 Cc / (C_G C_IN + Cc (C_G + C_IN))
* (C_IN = 2 pF photodiode + wiring), above GBW from 10 nA up (loop_input bench).
.subckt filam_aicm VDD VSS IN VREF SUM CAL IB_A
* the product ties IN to the OTA's input gate; the loop bench opens this one wire
XCORE VDD VSS IN VREF SUM CAL IB_A IN filam_aicm_core
.ends filam_aicm
