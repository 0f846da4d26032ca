# Short-gate devices' unused poly-contact pads under the metal1 minimum area

- Symptom: the first drawn core (layout/filam_aicm_core.tcl) failed DRC in KLayout (6 of m1.6,
  minimum metal1 area 0.083 um2) and in Magic (met1.6), at the inverters and the steering pair;
  LVS matched.
- Cause: the generator draws a poly-contact pad with metal1 at both ends of each gate; the
  wiring takes the gate from one pad, and on an L = 0.15 um gate the other pad's metal1 alone
  is about 0.23 x 0.29 um.
- Fix: the gate connection paints a 0.36 um square of metal1 over the unused pad as well,
  0.1 um outward of the pad centre, clear of the source and drain columns.
- Run: `signoff run signoff/filam_aicm.toml -j 2`, 2026-12-22 (FAIL on drc, then PASS).
