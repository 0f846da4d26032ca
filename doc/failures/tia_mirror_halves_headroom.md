# filam_tia_core: PMOS cascode under 50 mV of headroom at ff_hot with the mirror drawn in halves

- Symptom: with the PMOS cascode mirror drawn as halves of W = 2 (MMD MMX MMX MMD and MKD MKX
  MKX MKD) and the schematic written finger by finger as drawn, `tia_headroom` fell to 43.9 mV
  at ff_hot (limit 50): MKD, the diode-side cascode, had V_SD 0.156 V against V_DSsat 0.113 V.
  The same core with W = 4 devices had 73 mV at worst on the first cut's schematic.
- Cause: the kit's models set threshold and bin from a finger's W. Halves of 2 um lowered
  V_SG(MM) by about 60 mV and V_SG(MK) by about 40 mV, and V_SD(MK) = V_SG(MM) - V_SG(MPvp) +
  V_SG(MK) lost about 100 mV. The first extraction hid it: the bench then read replicas of the
  schematic's W = 4 devices while the extracted core held W = 2 fingers.
- Fix: MM and MK drawn whole (W = 4, one finger each) and side by side, MKD MKX then MMX MMD;
  the schematic and the bench's replicas use one finger as drawn. `tia_headroom` with the
  extracted core: 106.9 mV (tt), 97.4 mV (ss_cold), 79.8 mV (ff_hot, MKD).
- Run: `signoff sim build/tia/try.toml tia_op --corner ff_hot -j 1` (a scratch configuration
  that includes `signoff/filam.toml` and gives `filam_tia_core` its layout, extracted with
  `parasitics = "c"`), 2026-12-22.
