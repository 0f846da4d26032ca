# Ratio spread of the feedback resistor array (design review R9)

Figures from the **schematic** of the array's own units in `spice/filam_tia.spice` (res_high_po,
W = 1.41 um, L = 63.8 um, 15 kOhm a unit; R1 = 100 units, R2 = 10, R3 = 1), alone, bench
`benches/rarray_mc.sp` (each range carries 1 uA, body on VSS).

- Command: `signoff sim signoff/filam.toml rarray_mc --corner tt --samples 30 -j 2 --out build/signoff/rec_ra`
- Corner: tt, the kit's mismatch section as the tool selects it for rows with samples, its
  fixed seeds, one run a sample
- Date: 2026-12-22 21:40 UTC
- Samples: 30, all completed

| Figure over the 30 samples | range | sigma |
|---|---|---|
| r12_err_pct, (R1/R2)/10 - 1 | -0.153 .. +0.200 % | 0.077 % |
| r23_err_pct, (R2/R3)/10 - 1 | -0.394 .. +0.487 % | **0.218 %** |

Row `r_ratio_sigma` (sigma of r23_err_pct at most 0.5 %): met, 0.218 %. The R2/R3 ratio is
set by the single unit of R3 (unit sigma 2.06 % / sqrt(W L) = 0.217 %), as the plan estimated
(~0.23 %). A crossing slope moves by the ratio error / 1.15, so 3 sigma costs ~0.6 % of the
4 % slope limit.

Not run: the array with its switches and the op-amp under mismatch (the slope bench runs
without mismatch); other corners; an extracted layout (none drawn).
