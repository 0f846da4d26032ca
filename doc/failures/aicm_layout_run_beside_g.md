# Input mirror layout: RUN's tracks beside G and SUM

- Symptom: the extracted core (the layout before the tail became a stack of units) coupled RUN
  to G by 17.3 fF and to SUM by 18.0 fF; at release G moved +5.2/-4.5 mV, and -12 mV with the
  RUN couplings taken out, so the small kick was a cancellation by track order (design review
  E4).
- Cause: every metal3 track ran the cell's full width to a riser at the east edge, and the
  channel between rows NS and PS stacked SUM and RUN on neighbouring tracks below the row and G
  and RUN on neighbouring tracks above it.
- Fix: each track runs only over its pins and its riser, the risers stand beside their pins;
  RUN, CAL and CALT stay in that channel over the steering pair and the CAL inverters, with a
  VDD track between them and SUM (below) and G (above). Extracted: RUN-G 0.069 fF, RUN-SUM
  0.333 fF (the two stubs at MSr, whose gate is RUN and source SUM), every other coupling of
  RUN, CAL, CALT to G, SUM, IN under 0.01 fF (table in `doc/datasheet/aicm.md`).
- Run: `signoff extract signoff/filam_aicm.toml filam_aicm_core` on both layouts, coupling
  capacitors read from build/extracted/filam_aicm_core.spice, 2026-12-23.
