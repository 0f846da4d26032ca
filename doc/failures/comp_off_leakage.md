# filam_comp: 160 nA drawn with PRE_EN = 0 at ff, 70 C

- Symptom: `i_off_na` = 163 at ff_hot (2.3 at tt).
- Cause: off pfet_01v8 devices at L = 0.15 um in the logic (inverters, NOR gates, SR latch)
  leak ~25 nA per um of width at ff, 70 C, 1.98 V.
- Fix: every logic pfet at L = 0.35 um (the 25 kHz strobe needs no speed); `i_off_na` is now
  0.56 (tt), 0.44 (ss_cold), 3.7 (ff_hot). The same change took filam_sh's supply current at
  ff_hot from 22 nA to 0.05 nA.
- Run: `signoff sim signoff/filam.toml comp --corner ff_hot`.
