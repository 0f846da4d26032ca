# filam_comp: weak regeneration at ss, 0 C, 1.62 V

- Symptom: `dec_pos` = 0 and `dec_neg` = 1 at ss_cold (tt passed): each decision repeated the
  one before it. SN and RN both hung near 0.8 V for ~50 ns and set S and R together.
- Cause: the StrongARM's cross-coupled pfet_01v8 pair has |V_T| near 1 V at ss, 0 C, so at
  1.62 V it barely conducts; only the NMOS pair regenerates, and the race through the SR
  latch's forbidden state then decides. The 1.8 mV at the latch was also within the default
  reltol's error at 0.6 V.
- Fix: cross-coupled PMOS on pfet_01v8_lvt (L = 0.35 um); S/R inverters skewed to a low
  threshold; reltol = 1e-5 in the bench.
- Run: `signoff sim signoff/filam.toml comp --corner ss_cold`.
