# filam_comp: StrongARM resets on during evaluation

- Symptom: COMP stuck at 0 and 10 uA drawn while STROBE = 1 (`comp`, tt).
- Cause: the PMOS resets took LAT_N (low during evaluation) instead of LAT, so they fought the
  latch whenever it evaluated.
- Fix: reset gates on LAT (low = reset); the LAT_N inverter went away.
- Run: `signoff sim signoff/filam.toml comp --corner tt`.
