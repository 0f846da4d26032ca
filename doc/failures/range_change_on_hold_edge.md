# filam_ctrl: a range change disturbed the value held at the edge that took it

- Symptom: with the RANGE pins moved, the value held at the CLK_S fall that took the new code
  was off its own range's settled value: `benches/rangehold.sp` at tt (first-cut logic)
  printed 0.66 % (R2 -> R3 at 1 uA), 2.58 % (R3 -> R2 at 1 uA), 1.32 % (R2 -> R1 at 100 nA)
  and 0.74 % (R1 -> R2 at 100 nA), against the hold before it on the same range. HRANGE
  itself was right.
- Cause: RSEL and SAMPLE changed on the same CLK_S falling edge, and OUT began to move to the
  new range a few nanoseconds later, while the hold switch was still turning off.
- Fix: the code is still taken at a hold edge (the two-flop filter and HRANGE unchanged), but
  reaches RSEL at the next CLK_S rising edge, when tracking restarts, half a period after the
  hold; the new range settles for the 100 us of tracking before the next hold
  (`rtl/filam_ctrl.sv`, range_apply). The RTL test checks that RSEL moves only on a CLK_S rise,
  never on a hold edge; the first-cut logic fails 18 of its checks.
- Run: `signoff sim build/me_try.toml rangehold --corner tt` (a scratch configuration adding the
  bench; the same bench is now in `signoff/filam.toml`), 2026-12-22, schematic; the fixed
  figures are in `doc/runs/rangehold.md`.
