# filam_tia_core layout: metal1 under the minimum area on the short switches

- Symptom: DRC failed on met1.6 (minimum area 0.083 um2): KLayout 18 places, Magic 54 edges, one
  at each L = 0.15 um device (range switches and their inverters).
- Cause: at L = 0.15 um the generator's poly contact has a metal1 pad of 0.29 x 0.23 um (0.067
  um2). The lower contact was widened by the gate's own wire; the upper one stood alone.
- Fix: the script widens the upper contact's metal1 to 0.40 x 0.23 um on every device shorter
  than 0.5 um.
- Run: `signoff run signoff/filam_tia.toml --only drc,lvs`, 2026-12-22.
