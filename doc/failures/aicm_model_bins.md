# Input-loop tail device outside the kit's model bins

- Symptom: the first operating point stopped with "could not find a valid model" for a
  pfet_01v8 of L = 24 um; a second try, W = 0.42 um and L = 20 um, ran at tt but stopped at ss
  with a BSIM4 parameter fatal ("Pclm is not positive").
- Cause: the kit's 1.8 V devices are binned up to L = 20.2 um, and the narrowest, longest bin
  has parameters that go out of range at the slow corner.
- Fix: the OTA tail is W = 0.6 um, L = 16 um (about 0.3 of a keep-alive unit, ~1.5 nA), which
  runs at every corner; the loop's bandwidth is set with Cc instead (see aicm_phase_margin.md).
- Run: ngspice .op and .ac of the input loop at tt, ss and ff, 2026-12-22, schematic.
