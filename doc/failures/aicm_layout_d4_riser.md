# Input mirror layout: the D4 riser between array columns

- Symptom: with the unit array at the rows' 2.4 um gap, the layout script's own metal2 check
  refused to write the GDS (D4's riser 0.47 um from the neighbouring columns' stubs, VDD and
  the K0 and K4 jogs). With a wider gap, DRC failed: via2.2 in KLayout and Magic at the D4
  riser's via2 on track C1, then met2.2/m2.2 (a 0.0025 um slot) once that via2 was replaced by
  a metal2 bridge.
- Cause: the riser's lane at the gap's centre leaves 2.135 um less two stubs' clearance; on C1
  the riser falls 0.34 um from MN_out's own D4 via2, and a bridge narrower than that via's
  metal2 pad left a slot between pad and riser.
- Fix: the array's gap is 2.8 um (every column, so k0 stays at the centroid of k1..k4); a
  riser that falls within 0.7 um of a pin's via2 on a track joins it by metal2 as wide as the
  via's pad instead of a via2 of its own.
- Run: `make layout`, then `signoff run signoff/filam_aicm.toml --only drc,lvs`, 2026-12-23
  (DRC clean and LVS match after).
