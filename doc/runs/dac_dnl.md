# Trim DAC DNL under mismatch (row trim_dnl)

Figures from the **schematic** of `spice/filam_trimdac.spice` (no layout exists yet), DAC
alone, bench `benches/trimdac_mc.sp`.

- Command: `signoff sim signoff/filam.toml trimdac_mc -j 2 --corner tt --samples 30 --out build/signoff/h_dacmc`
- Corner: tt (1.8 V, 27 C), kit mismatch section as signoff selects it for rows with samples;
  the tool's fixed seeds, one run a sample.
- Date: Tue Dec 22 21:21 UTC 2026
- Samples: 30, all completed.

| Figure (over the 30 samples) | worst | mean | sigma |
|---|---|---|---|
| `dnl_lsb`, worst \|DNL\| over all 63 steps of a sample | **0.172 LSB** (sample 21) | 0.081 LSB | 0.039 |
| `dnl_msb_lsb`, the 31 -> 32 step, signed | +0.172 / -0.134 LSB | -0.006 LSB | 0.079 |
| `inl_lsb`, worst \|endpoint INL\| | 0.134 LSB | 0.059 LSB | 0.023 |
| `lsb_na`, mean step | 19.92 .. 20.10 nA | 20.01 nA | 0.04 |

Row `trim_dnl` (<= 0.5 LSB in every sample): met on the schematic, worst 0.172 LSB. The MSB
step's sigma of 0.079 LSB agrees with the estimate in the netlist (sqrt(63) x ~1% a unit);
0.5 LSB is 6 sigma of it. Every code 0..63 is swept in each sample, so the carries
15 -> 16, 31 -> 32 and 47 -> 48 are all judged. Plot: `doc/datasheet/trimdac_dnl_mc.png`.

Not run: mismatch at ss_cold or ff_hot (the row is at tt only); more than 30 samples; the
DAC inside the op-amp (its folding nodes held by bench sources here); an extracted layout
(none drawn); the offset rows that this DAC serves.
