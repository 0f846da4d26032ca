# Gain trim: drift over temperature after a trim at 27 C

The production test trims at 27 C; the product then runs from 0 to 70 C on that code. The
gain is the change of TAP between the dark and the test current over that current
(`benches/gtrim.sp`), at tt, 1.8 V, at 0, 27 and 70 C, on code 26, the code the production
search (`benches/gtrim.sp` through `scripts/gtrim_search.py`) returns at tt.

- Command: `make drift` (the search at tt, then `signoff sim benches/drift.toml gtrim_at
  --corner tt_0c,tt,tt_70c --at gtrim=26`); the run below was the second command with
  `--schematic` (every block from its netlist), 2026-12-23 15:04 UTC.

| Range, test current | 0 C | 27 C | 70 C | drift 0 C / 70 C |
|---|---|---|---|---|
| R1, 100 nA, kOhm | 5927.6 | 6003.6 | 6146.4 | -1.27 % / +2.38 % |
| R2, 1 uA, kOhm | 592.43 | 600.06 | 614.39 | -1.27 % / +2.39 % |
| R3, 10 uA, kOhm | 59.22 | 59.981 | 61.412 | -1.27 % / +2.39 % |

The drift is res_high_po's own (tc1 0.514e-3/K: -1.39 % and +2.21 % about 27 C, with its
second-order term): the trim is a ratio of like units and does not drift itself, and every range
drifts alike. A trim cannot remove it; a part trimmed at 27 C stays within -1.3 to +2.4 % over
0 to 70 C at tt.
