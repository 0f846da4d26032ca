# filam_tia_core layout: R3's Kelvin sense taken beyond the resistor

- Symptom: with wire resistance extracted (scratch, outside the sign-off), `tia_gain` at tt read
  R3 15.106 kOhm against 15.040 with capacitance only (+0.44 %) and R2/R3 9.970 against 10.0005;
  the capacitance-only sign-off could not show it (`doc/runs/tia_kelvin_rx.md`).
- Cause: the force switch SF3 and the sense switch SS3 both landed on one K3 track, which reached
  R3's head through one riser of single-cut vias; R3's 44 uA shared that riser and the track up
  to SS3's tap, so their resistance was in R3's gain. R3's OUT end was reached from the same OUT
  track that carried the output devices' current, so its riser was in the gain as well.
- Fix: each range's end has two tracks that meet only on the resistor's head, K<k>F (force switch
  and feedback capacitor) and K<k> (sense switch); OUT has OUTF (output devices, every range's OUT
  end) and OUT (the port, Rz, the capacitors' plates), which meet only on R3's OUT head; every
  stack on a range's head has three cuts at each via level. Capacitance-only figures unchanged
  (R2/R3 10.0005 at tt); with wire resistance R2/R3 9.9987 (-0.018 % against capacitance only).
- Run: `signoff sim signoff/filam_tia.toml tia_gain --corner tt`, and the scratch extraction
  with wire resistance of `doc/runs/tia_kelvin_rx.md`, 2026-12-23.
