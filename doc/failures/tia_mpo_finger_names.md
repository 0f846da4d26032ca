# filam_tia_core: the output device's 32 finger names clashed, so no schematic run of the core ran

- Symptom: `signoff sim signoff/filam.toml model_agree --corner tt --schematic` (2026-12-23)
  stopped in ngspice on the core's netlist: the instance `xtia.xcore.xmpoa` already existed.
  Every schematic run of the transimpedance core failed the same way from the 32-finger output
  device on (merge 4b4a179, design review G2) until this fix; the sign-off and the recorded
  figures simulate the extracted core, so CI and those figures were not touched.
- Cause: the fingers were named XMPOa .. XMPOz, then XMPOA .. XMPOF; ngspice folds names to
  lower case, so XMPOA .. XMPOF repeated XMPOa .. XMPOf. With 24 fingers (a .. x) the names had
  not clashed.
- Fix: the fingers are XMPO1 .. XMPO32 (LVS of the drawn core: `signoff run
  signoff/filam_tia.toml`, 2026-12-23, SIGNOFF PASS, on the core with a trial capacitor since
  removed; again in `.ci/run` on a clean clone of the design now in 731d209, 2026-12-23 22:35 UTC, without it).
- Which figures this touches: design review G2's 58.5 mV of headroom for 32 fingers was not
  traced to a recorded run (it is not in `doc/runs/crossings.md`); rerun on the extracted core
  after this fix it reads 58.49 mV (`signoff sim benches/crossings.toml tia_op --corner
  ss_hot_lowv_phigh`, 2026-12-23 21:33 UTC; recorded in `doc/runs/crossings.md`). The 44.9 mV for 24
  fingers is from the schematic before the clash.
- Run: the schematic `model_agree` run above, 2026-12-23.
