# filam_sh: pedestal over budget at the fast corner

- Symptom: `pedestal_mv` = 0.574 at ff_hot (0.375 at tt) with a W = 1 um, L = 0.3 um switch,
  against the 0.4 mV budget in the offset table.
- Cause: channel charge ~ W L Cox (V_GS - V_T) grows with the fast corner's low V_T and the
  1.98 V boost; half of it lands on 4.3 pF.
- Fix: switch W = 0.5 um, L = 0.3 um (0.15 um2); R_on ~ 3 kOhm still settles in 0.1 to 0.2 us.
  With the slower edges of the L = 0.35 um inverter pfets, `pedestal_mv` is 0.20 (tt), 0.15
  (ss_cold), 0.25 (ff_hot).
- Run: `signoff sim signoff/filam.toml droop` at the three corners.
