# filam_tia_core: the PMOS cascode bias VCP set V_SD(MM) near 0.7 V, not 0.3 V

- Symptom: the netlist said V_SD(MM) = V_SG(MPvp) - V_SG(MK) ~ 0.3 V; `tia_op` read MMD's V_SD
  as 0.58 (ss_cold), 0.67 (tt) and 0.75 V (ff_hot), which left the diode-side cascode MKD 188 mV
  of V_SD and 79.8 mV of headroom at ff_hot, the smallest of `tia_headroom`.
- Cause: MPvp was a regular-V_T diode of W/L = 1/4 at 1 uA: its V_SG (about 1.0 V) stood about
  0.7 V above the lvt cascode's. The 0.3 V was never simulated.
- Fix: MPvp as an lvt diode of the same size (W/L = 1/4). A sweep of the schematic at the three
  corners (regular V_T at W/L 1/4 to 8/1: 0.36 to 0.75 V; lvt 1/2: 0.17 to 0.22 V, MM down to
  89 mV of headroom; lvt 1/4: 0.27 to 0.34 V) chose it. MKD now has 0.60 to 0.82 V of V_SD; MM
  keeps 0.18 V above its V_DSsat. `tia_headroom` 106.9 / 97.4 / 99.8 mV (tt, ss_cold, ff_hot), set
  now by the folding sinks and the X-side NMOS cascode.
- Run: `signoff sim signoff/filam.toml tia_op --corner tt,ss_cold,ff_hot -j 2`, extracted core,
  2026-12-23.
