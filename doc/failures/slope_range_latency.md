# Slope bench read a crossing point on the old range

- Symptom: at tt the slope bench printed held ranges 1 1 3 for points A, D, G (D should be on
  R2), and the crossing slopes BD and DE came out at 3.0 and -1.0.
- Cause: the logic takes a new RANGE code on the third CLK_S fall after the pins settle (two
  synchroniser flops that must agree). With the second pin moving 20 us after the 2059 us edge,
  the range landed at the 2659 us edge, just after the hold that the bench read as D.
- Fix: D is read at the 2859 us hold (one whole period after the range lands), and E and F one
  period later; the bench prints HRANGE with each crossing point and voids dev_pct when a point
  was held on the wrong range. dev_pct is now 0.056 % at tt.
- Run: `signoff sim signoff/filam.toml slope --corner tt` on 2026-12-22, schematic.
