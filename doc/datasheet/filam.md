# Filam channel datasheet (first cut, schematic)

Every figure here is from the **schematic** (no block is drawn yet), from `signoff run
signoff/filam.toml` on 2026-12-22 (21:47 to 21:52 UTC) unless a line names another run. The
table of rows is in the README; block datasheets: `sh.md`, `comp.md`, `trimdac.md`.

## Transfer

V_HOLD = V_REF + 4 x IPH x R_k, R1 = 1.5 MOhm (10 to 110 nA), R2 = 150 kOhm (100 nA to
1.1 uA), R3 = 15 kOhm (1 to 11 uA); each range spans 60 to 660 mV above V_REF = 0.5 V.

![transfer](channel_transfer.png)

The nine points of the slope bench at each corner (`benches/slope.sp`; 100 nA and 1 uA held on
both ranges that cover them). Plot made by `python3 scripts/channel_plots.py --run
tt=build/signoff/filam/spec/slope/tt/run.log --run ss_cold=... --run ff_hot=... --out
doc/datasheet`.

![slope](channel_slope.png)

|slope - 1| of each half-decade pair: worst 0.65 % at tt, 0.46 % at ss_cold, 0.93 % at
ff_hot, all at a pair that starts at the bottom of a range (AB, BD, DE, EG, GH): there the
output is 60 mV above V_REF, and each mV of residual output offset (the S/H pedestal, the
comparator's offset and the search's half-LSB) moves such a pair by about 1 %.

| Gain at 1 uA on R2 | tt | ss_cold | ff_hot |
|---|---|---|---|
| (V_HOLD - V_REF) / IPH, kOhm | 598.2 | 667.8 | 526.2 |

The corners move res_high_po by about 14 % (and its temperature coefficient adds 2 % at 70 C);
the absolute-gain trim is a later phase.

## Start-up and calibration

Supply ramp 20 us, RST_N at 50 us, CAL from 100 us (first CLK_CAL edge after the reset is
released on a CLK_CAL fall), 4 settle + 6 search + 4 release cycles of 40 us, READY at 660 us.
With READY 1 us after a CLK_S hold edge (the worst phase) the first calibrated sample is held at
859 us, within 1 % of the settled value at 10 nA, 1 uA and 10 uA at every corner.

Offset after calibration over 10 mismatch samples at tt: at most 0.58 nA on R1 (limit 1 nA)
and 39.9 nA on R3 (limit 60 nA); before calibration up to 0.80 nA and 80.3 nA. The R3 residue
is mostly the comparator's own offset (its preamplifier's loads; see `comp.md` and
`doc/failures/comp_offset_mismatch.md`), above the plan's 1.5 mV budget for it.

## Power

49.0 uW at tt, 1.8 V, 1 uA (photodiode, bias and every bench source included; the logic draws
nothing in the co-simulation and its flow is not run yet). 36 to 54 uW over the corners at
10 nA to 1 uA, 117 to 143 uW at 10 uA (the mirror's 40 uA flows through the output device).

## Stability

Input loop phase margin 62 deg at 10 nA and 89 deg at 10 uA (ff_hot, the worst); crossover
3.6 to 5.8 kHz. Transimpedance loop 66.6 deg worst (R2 at 100 nA, ff_hot), crossover 0.8 to
1.1 MHz, with the S/H tracking into 4 pF plus the ADC's 0.3 pF and the comparator as load.
In the dark, started 50 mV below V_REF, the input loop settles in 357 to 486 us with no burst.

## Noise

10 Hz to 2.5 kHz at 10 nA on R1, .noise, photodiode shot noise excluded: 9.8 to 10.4 pA rms
(stretch row: 6 pA, missed). One held sample's noise, estimated from .noise as the tracking
band plus kT/C_H: 38 to 57 pA rms (an estimate; ngspice has no periodic noise analysis).

## Not yet run

Layout and extraction of the core; the real-number model; the crossings outside the three
corners; mismatch at the slope and droop rows; the logic's flow.
