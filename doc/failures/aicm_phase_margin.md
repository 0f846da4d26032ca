# Input loop short of phase margin at 10 nA

- Symptom: the first input loop (Cc = 1 pF, tail ~3 nA) crossed over at 12 to 13 kHz with
  46 deg of margin at 10 nA at tt and 39 deg at ff_hot (row pm_input_10n needs 45).
- Cause: g_ma was about twice the plan's figure (the tail device gave more current than its
  W/L ratio promised), so GBW sat above the mirror's pole g_m5 Cc / (C_G C_IN + Cc (C_G + C_IN))
  at 10 nA.
- Fix: tail W/L = 0.6/16 and Cc = 3 pF (38.7 um square MIM): crossover 3.7 to 5.6 kHz, margin
  62 deg (ff_hot) to 71 deg (ss_cold) at 10 nA, 89 deg at 10 uA.
- Run: `signoff sim signoff/filam.toml loop_input --corner ss_cold,ff_hot` on 2026-12-22,
  schematic (and the same loop by hand at tt before).
