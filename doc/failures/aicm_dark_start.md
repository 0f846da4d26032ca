# The first calibrated hold wrong after a power-up in the dark

- Symptom: power-up in the dark at ss_cold, the offset bench with two mismatch samples
  (extracted cores): IN stayed at ~0.05 V until ~100 us, reached VREF only near 495 us,
  overshot to ~0.84 V and had not settled when calibration ended; the first calibrated hold
  (869 us) read +8.05 nA on R1 (limit 1 nA). The offset bench read the fifth hold, by when it
  had settled, so the row passed (design review E1).
- Cause: two. The input mirror's PMOS bias gates (diode, keep-alive and tail units, ~9 pF)
  follow the supply ramp up to near VDD, and the 70 nA of IB_A pulls them down to where the
  keep-alive conducts only at ~90 us (IB_A at 1.55 V at 20 us, 0.88 V at 80 us, ss_cold,
  scratch wave of the offset bench). Then the keep-alive alone (~7 nA at ss_cold) charges IN,
  the photodiode and Cc from ~0 V.
- Fix: a start-up in filam_bias: while the logic's new output STUP is 1 (from reset to the
  fourth CLK_CAL edge) three more bias units join IB_A, which brings the gates down ~10 us
  after the ramp and makes the keep-alive into IN ~4.6 x larger while it lasts. IN reaches VREF
  by ~95 us (2 pF) or ~155 us (5 pF) at ss_cold. The offset bench now reads R1 at the first
  calibrated hold, and the row `dark_start_r1` reads it under mismatch at ss_cold and ff_hot
  with 2 and 5 pF.
- Attempts, first calibrated hold in the dark against the settled value, schematic, no
  mismatch, `signoff sim` of a scratch copy of benches/offset.sp at ss_cold, tt and ff_hot,
  2026-12-23: a separate start-up current into IN and a tail boost inside the core, switched by
  STUP, did nothing for the first ~80 us, because the same bias gates feed them (rejected);
  the boost in filam_bias at 8 units and STUP's end at k = 3, 4, 5 left up to 0.6 nA with
  5 pF; at 4 units and k = 4 (kept) within 0.3 nA with 5 pF and 0.02 nA with 2 pF. A fifth
  tail unit in series (phase margin +4.6 degrees at 5 pF, ff_hot) left the dark settling no
  better at tt (0.2 nA from settled with 5 pF) and was not taken.
