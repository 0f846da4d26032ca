# Trim DAC unit current twice its design value

- Symptom: `i_unit_na = 19.82` (and `lsb_na = 39.6`) at tt instead of 10 and 20, in
  `signoff sim signoff/filam.toml trimdac --corner tt`.
- Cause: the reference diode was 10 stacks of W = 7.5 um (5 units wide each) against units of
  W = 1.5 um, both L = 2 x 20 um. 7.5 um falls in another model bin of pfet_01v8 than 1.5 um,
  and the kit's narrow-width dependence of the threshold gives the narrow units about twice
  the current density: the 50:1 width ratio mirrored 25:1.
- Fix: the reference is 50 stacks identical to the units (same W, L, bin and layout),
  diode-connected in parallel. Then `i_unit_na` = 10.01 (tt), 9.995 (ss_cold), 10.03 (ff_hot).
  Costs 3000 um2 of gate and ~25 pF more on IB_DAC.
