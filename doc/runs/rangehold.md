# The hold that takes a range change (design review B4)

Bench `benches/rangehold.sp` (schematic, every block, the logic through d_cosim), 2026-12-22.
Each figure is the value held at the CLK_S fall that takes a new range code, against the hold
before it on the same range and current, in % of that value's signal above V_REF (row
`range_edge_hold`, at most 0.5 %). Cases: a R2 -> R3 and b R3 -> R2 at 1 uA, c R2 -> R1 and
d R1 -> R2 at 100 nA; HRANGE was the expected range at all twelve holds read in each run.

| Logic | Corner | a | b | c | d | worst |
|---|---|---|---|---|---|---|
| first cut (RSEL on the hold edge) | tt | 0.660 | 2.576 | 1.323 | 0.742 | 2.576 |
| RSEL at the CLK_S rise after it | tt | 0.0017 | 0.0002 | 0.0002 | 0.0002 | 0.0017 |
| RSEL at the CLK_S rise after it | ss_cold | 0.0004 | 0 | 0.0052 | 0 | 0.0052 |
| RSEL at the CLK_S rise after it | ff_hot | 0 | 0 | 0 | 0 | 0 |

Commands: `signoff sim build/me_try.toml rangehold --corner tt` (a scratch configuration that
added the bench before it was in `signoff/filam.toml`; first line with build/rtl/filam_ctrl.vvp
still built from the first-cut logic), then `signoff sim signoff/filam.toml rangehold --corner
ss_cold,ff_hot`. A 0 is a difference below the printed precision of the held values.
