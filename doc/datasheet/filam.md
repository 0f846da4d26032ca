# Filam channel datasheet

Figures come from the channel with the input mirror and transimpedance cores **extracted**
from their drawn layout (Magic, capacitance only; `layout/filam_aicm_core.tcl`,
`layout/filam_tia_core.tcl`) and the other blocks (bias, trim DAC, S/H, comparator) from their
**schematic**; signoff labels such a run "on the schematic" because those four blocks are not
drawn. Unless a line names another run: `signoff run signoff/filam.toml` in `.ci/run` on a
clean clone, 2026-12-23 02:26 to 02:42 UTC, corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V,
0 C, passives high) and ff_hot (ff, 1.98 V, 70 C, passives low). The table of rows is in the
README; block datasheets: `aicm.md`, `tia.md`, `sh.md`, `comp.md`, `trimdac.md`.

## Transfer

V_HOLD = V_REF + 4 x IPH x R_k, R1 = 1.5 MOhm (10 to 110 nA), R2 = 150 kOhm (100 nA to
1.1 uA), R3 = 15 kOhm (1 to 11 uA); each range spans 60 to 660 mV above V_REF = 0.5 V.

![transfer](channel_transfer.png)

The nine points of the slope bench at each corner (`benches/slope.sp`; 100 nA and 1 uA held on
both ranges that cover them). Plots made by `python3 scripts/channel_plots.py --run
tt=build/signoff/filam/spec/slope/tt/run.log --run ss_cold=... --run ff_hot=... --out
doc/datasheet` from the run above.

![slope](channel_slope.png)

|slope - 1| of each half-decade pair: worst 0.58 % at tt, 0.42 % at ss_cold, 0.81 % at
ff_hot, at the pair BD (100 nA on R1 against 31.6 nA), with EG next (0.79 % at ff_hot): the
pairs that cross a range change carry the two ranges' resistor ratio against the nominal 10.
Pairs that start at the bottom of a range (AB, DE, GH) come next (0.76 % at ff_hot): there the
output is 60 mV above V_REF, and each mV of residual output offset moves such a pair by
about 1 %. Over 10 mismatch samples at tt the worst pair reads 0.06 to 0.84 %
(`doc/runs/offset_mc.md`).

| Gain at 1 uA on R2 | tt | ss_cold | ff_hot |
|---|---|---|---|
| (V_HOLD - V_REF) / IPH, kOhm | 601.1 | 670.3 | 528.7 |

The corners move res_high_po by about 14 % (and its temperature coefficient adds 2 % at 70 C);
the absolute-gain trim is a later phase. At the crossings (`doc/runs/crossings.md`) the gain
runs from 501.9 kOhm (ss devices, low passives) to 706.1 kOhm (ff devices, high passives).

## Start-up and calibration

Supply ramp 20 us, RST_N released at 50 us; the timing of calibration, READY and the first
hold is stated in `benches/lib/channel_fixture.inc`. `benches/channel.sp` measures READY's
rising edge and the holds after it: the first calibrated sample, within 1 % of the settled
value, is held 859.0 us after the supply ramp starts, at 10 nA, 1 uA and 10 uA at every
corner, and at 1 uA (the only current run there) at the four crossings (limit 1000 us).

**Reset timing that the 1 ms assumes:** RST_N released at most 180 us after the supply ramp
starts (`doc/interfaces.md`, "Timing the channel assumes"). Released at 250 us, the first
calibrated sample came at 1059 us (`doc/runs/startup.md`).

Offset after calibration (tt, mismatch): over the sign-off's 10 samples at most 0.156 nA on
R1 (limit 1 nA) and 9.36 nA on R3 (limit 60 nA); before calibration up to 0.83 nA and
82.9 nA. Over 30 samples (`doc/runs/offset_mc.md`): R1 signed mean -0.012 nA, sigma
0.084 nA, abs(mean) + 3 sigma 0.265 nA; R3 mean -3.75 nA, sigma 4.16 nA, abs(mean) + 3 sigma
16.2 nA. The comparator stores its own offset (0.131 mV sigma, `comp.md`), so what remains on
R3 is mostly the search's half LSB, the S/H pedestal (which calibration does not see; it
compares OUT, not HOLD) and the comparator's residue.

## Power

47.3 uW at tt, 1.8 V, 1 uA (photodiode, bias and every bench source included; the logic draws
nothing in the co-simulation and its flow is not run yet). 34 to 52 uW over the corners at
10 nA and 1 uA, 115 to 141 uW at 10 uA (the mirror's 40 uA flows through the output device).

## Stability

Input loop phase margin 51.7 deg at 10 nA and 85.1 deg at 10 uA (ff_hot, the worst).
Transimpedance loop 59.2 deg worst (R2 at 100 nA, ff_hot), with the S/H tracking into 4 pF
plus the ADC's 0.3 pF and the comparator as load. In the dark, started 50 mV below V_REF, the
input loop settles with 0.0002 nA peak-to-peak at most.

## Noise

10 Hz to 2.5 kHz at 10 nA on R1, .noise, photodiode shot noise excluded: 7.9 to 8.6 pA rms
(stretch row: 6 pA, missed). One held sample's noise, estimated from .noise as the tracking
band plus kT/C_H: 31 to 48 pA rms (an estimate; ngspice has no periodic noise analysis).

## Not yet run or built

The real-number model and its full sweep; the logic's self-checking bench, reset test and
OpenROAD flow; layout of the bias, trim DAC, S/H and comparator; mismatch at ss_cold and
ff_hot; the charge that the comparator's auto-zero puts on V_REF, probed in the channel.
