# gtrim bench: an operating point of the S/H does not pass TAP to HOLD

- Symptom: the first production-test deck (`benches/gtrim.sp`) read the gain as the change of
  HOLD: 649.3 kOhm at the top code at tt, where the core alone (`tia_ladder`) reads 742.6.
- Cause: in an operating point the S/H's bootstrapped gate has no charge on its booster
  capacitor, so the tracking switch is not the one of a transient; HOLD is not TAP there.
- Fix: the deck reads TAP, which the S/H tracks in every transient (the channel's benches read
  HOLD); the offset, and the S/H's pedestal with it, drop out of a change between two currents.
  Code 64 then reads 742.6 kOhm, as the core alone does.
- Run: `signoff sim signoff/filam.toml gtrim --schematic --corner tt`, 2026-12-23.
