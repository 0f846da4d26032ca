# filam_comp: SR latch state fed back into the StrongARM

- Symptom: after a +10 mV strobe, a -0.1 mV strobe (1.6 mV at the latch) also gave COMP = 1;
  the staircase decisions followed the previous result (`comp`, tt, NAND latch on SN/RN).
- Cause: the NAND SR latch hung directly on SN/RN; the Miller capacitance its inputs show
  depends on the stored Q/QB, so the StrongARM's two outputs carried unequal loads that
  favoured the last decision.
- Fix: two equal inverters buffer SN/RN (both at the same state at every strobe), then an SR
  latch of NOR gates; a dummy inverter on Q balances QB's output inverter.
- Run: `signoff sim signoff/filam.toml comp --corner tt`: `dec_neg` 1 -> 0.
