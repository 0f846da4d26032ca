# filam_tia_core: g_m1 and the op-amp's GBW stated from an estimate

- Symptom: the netlist and the datasheet gave g_m1 ~45 uS and GBW ~1.8 MHz; the pair's operating
  point gives 33.6 uS at tt (34.3 ss_cold, 32.2 ff_hot), so GBW = g_m1 / (2 pi Cc) is about
  1.3 MHz with Cc's 4.05 pF.
- Cause: the figures were an estimate for the pair in weak inversion, never read from an
  operating point.
- Fix: no circuit change, since the phase margins are measured (`loop_tia`, 59.5 deg at worst)
  and did not rest on the figure; `tia_op` now prints g_m1 (gm1_us, four times one finger's g_m
  read on M1's replica), and the comments and datasheet state the run's figures.
- Run: `signoff sim signoff/filam.toml tia_op --corner tt,ss_cold,ff_hot -j 2`, extracted core,
  2026-12-23.
