# Input mirror's dark residual too large for the 1.5 MOhm offset

- Symptom: with D4 steered to VDD during calibration, the keep-alive and the 1:4 ratio
  mismatch reach SUM only after release. The first core gave 0.193 nA sigma input-referred
  (mean -0.007 nA), the mirror alone with SUM held at 0.5 V, 30 samples at tt; with the
  calibrated voltage offset, offset_r1 reached about 0.8 nA at mean + 3 sigma against 1 nA.
- Cause: split by device currents over the same 30 samples (scratch deck, schematic): the NMOS
  ratio error (keep-alive x 1:4 mismatch, 2.0 % sigma with W/L = 8/4 units) gave 0.15 nA
  sigma, the PMOS keep-alive sources (W/L = 2/16) 0.10 nA. The keep-alive was also 7.8 nA, not
  the 5 nA that its comment claimed: the W = 2 units copied a single W = 40 diode, whose
  narrow-width threshold differs, and the W = 0.6 tail gave 7.1 nA, not 1.5 nA.
- Fix: one PMOS unit W/L = 8/16 for the diode (5 units, 20 nA each) and the keep-alive, each
  keep-alive source two units in series (W/L = 8/32, 256 um2, ~8.2 nA at tt, so g_m5 stays
  ~2.5 x g_ma in the dark); NMOS mirror units W/L = 16/8 (128 um2, same W/L). Less keep-alive
  current was rejected: with GBW kept, the dark loop's second pole and zero scale with g_m5,
  and a two-unit stack from the old diode left g_m5 only 1.28 x g_ma.
- Attempts (`signoff sim` of benches/aicm_mc.sp, 30 samples at tt, schematic, resid_na sigma):
  keep-alive stacked from the old diode 0.071 nA (g_m5/g_ma 1.28, rejected); diode doubled,
  tail widened 0.100 nA; 10 x W/L = 4/16 units stacked 0.084 nA (4.2 nA keep-alive, 1.6 x
  g_ma); 5 + 10 units W/L = 8/16 0.131 nA; the same with NMOS 12/6 0.100 nA; with NMOS 16/8
  0.086 nA (kept).
- Runs, 2026-12-22: `signoff sim signoff/filam_aicm.toml aicm_mc --corner tt --schematic
  --samples 30 -j 2` (0.193 nA before, 0.086 nA after, mean 0.024 nA); extracted, in
  `signoff run signoff/filam_aicm.toml`: 0.098 nA.
