# Input mirror layout: CAL's full-width tracks over the antenna ratio

- Symptom: Magic's `antennacheck` on the drawn core (the layout before the tail became a stack
  of units) gave 16 antenna errors on metal3, every one on net CAL.
- Cause: CAL reaches only two gates (MI1n and MI1p, 0.23 um2 together) and no diffusion, and
  its two metal3 tracks ran the cell's full width (about 190 um each) to the port at the west
  edge and a riser at the east.
- Fix: CAL's tracks run only over the inverters and their riser (about 11 um each), with the
  port label on them. The redrawn core has no antenna error.
- Run: Magic with the kit's rules (`gds read`, `extract all`, `antennacheck`,
  `feedback count`) on build/gds/filam_aicm_core.gds, 2026-12-23; 16 before, 0 after.
