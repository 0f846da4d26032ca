# filam_comp: StrongARM held at its metastable point by the time step

- Symptom: the first cut (PMOS-input StrongARM) sat at OA = 0.82 V, OB = 0.80 V through the
  whole 20 us evaluation, drawing 32 uA, with COMP stuck at 1 (`comp`, tt, 0.5 us max step).
- Cause: ngspice's integration with steps far above the latch's ~10 ps regeneration time
  converges to the unstable equilibrium. With a 20 ns max step it resolved, but decisions at
  +-1.4 mV at the latch input were still random: the PMOS inputs sat at 1.3 V overdrive, so the
  input difference was 0.3 % of the current and the integration lasted picoseconds.
- Fix: NMOS-input StrongARM (lvt inputs at the preamplifier's ~0.5 V outputs, moderate
  inversion), a 10 ns max step and reltol = 1e-5 in the bench.
- Run: `signoff sim signoff/filam.toml comp --corner tt`.
