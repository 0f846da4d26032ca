# filam_tia_core layout: K on the MIMs' bottom plates, and X beside a K track

- Symptom: the capacitance-only extraction gave K1 34.2 fF and K3 36.3 fF to VSS, most of it the
  feedback MIMs' bottom plates (metal3) over the substrate. After the Kelvin tracks were added, a
  first track order put the force track K3F beside X and the extraction showed 16.0 fF from X to
  K3, where none had been.
- Cause: the feedback MIMs were drawn with OUT on the top plate and K on the bottom plate. X, the
  Miller node, drives the output through an inverting stage, so a capacitance from X to K (the
  op-amp's inverting input through the sense path) is positive feedback around the second stage.
- Fix: each K end on its MIM's top plate (the first terminal in the netlist), the bottom plate on
  OUT, which the output drives; X's track between ZC and VSS, beside no K net. K1, K2, K3 to VSS
  now 23.6, 13.3 and 15.7 fF; no capacitance from X to any K net is extracted.
- Run: `signoff sim signoff/filam_tia.toml tia_gain --corner tt` (its extracted netlist,
  `netlists/filam_tia_core.spice`), 2026-12-23.
