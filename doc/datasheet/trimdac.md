# filam_trimdac — 6-bit trim DAC into the op-amp folding nodes

Subcircuit `filam_trimdac VDD VSS FA FB T0 T1 T2 T3 T4 T5 CAL IB_DAC` in
`spice/filam_trimdac.spice`. All figures below are from the **schematic** (junction areas
and estimated wire loads, no layout drawn), DAC alone, FA and FB held at 0.3 V by bench
sources, bias a 0.5 uA sink on IB_DAC, logic inputs through 1 kOhm.

## Function

Code k = T5..T0 (offset binary) steers k units of 10 nA into FA and 63 - k into FB; one code
step moves I(FA) - I(FB) by 20 nA (one LSB, 0.5 mV at the op-amp input). Current into FA lowers
OUT. CAL = 1 adds one unit to FB (-10 nA differential, half an LSB down, so that the
keep-or-clear search rounds instead of truncating); CAL = 0 sends it to VSS, so the supply
current and the unit array's operating point do not change with CAL. Every logic input enters
through two kit inverters on the block's VDD.

## How it works

Unit: two pfet_01v8 of W/L = 1.5/20 in series (a composite 1.5/40, 60 um2 of gate); the kit's
long-channel bin ends at L = 20 um, so the length is made by stacking. At 10 nA the unit runs
in moderate inversion (gm/I ~ 13 /V): with the kit's threshold mismatch of 5.86 mV um over
60 um2 that is ~1 % sigma a unit, and the 31 -> 32 step (32 units against 31) has a sigma of
about sqrt(63) x 1 %, 0.08 LSB (design review R8; 30 samples gave 0.079 LSB,
`doc/runs/dac_dnl.md`). The 40 um length also gives the output resistance: moving FA and FB
from 0.15 V to 0.5 V changes the unit current by less than 0.05 % at every corner, so no
cascode is needed.

Reference: the bias block sinks 0.5 uA from IB_DAC; 50 diode-connected stacks identical to the
units set IB_DAC's voltage, so a unit is exactly 1/50 of it and tracks the op-amp's own bias.
A reference of wider devices falls in another model bin, where the narrow-width effect doubled
the unit current (`doc/failures/trimdac_reference_bin.md`).

Switches: pfet_01v8_lvt pairs, one pair a group, W scaled with the group's units (0.42 um a
unit), so every group's drain node D sits at the same voltage and the units see no
code-dependent drain voltage. lvt keeps D at FA + 0.2 to 0.35 V, so at ss, 0 C, 1.62 V and
FA = 0.5 V the unit stack still has ~1 V across it; the off switch has V_GS = D - VDD below
-1.3 V. L = 0.5 um keeps the gate charge small (the 31 -> 32 carry moves ~1.3 fC net into FA,
below). Each pair always has one side on, so the group drain nodes never float.

Logic: each input passes two kit inverters on the block's VDD; the first makes Tk_n (the gate
of the FA switch, on when Tk = 1), the second Tk_p (the FB switch, on when Tk = 0). A rising
bit turns the FA side on before the FB side off; a falling bit leaves the pair off for one
inverter delay (ns), which a 10 nA unit cannot disturb. The inverters are L = 0.5 um: at
minimum length the 14 of them leaked ~150 nA at ff, 70 C; their edges (a few ns into the
largest switch) do not matter at 25 kHz.

The 0.5 uA reference settles IB_DAC's gate load (Devices, below) in ~40 us after a 20 us
supply ramp (`t_start_us`, below).

## Figures per corner (`benches/trimdac.sp`, no mismatch)

| Figure | tt (1.8 V, 27 C) | ss_cold (1.62 V, 0 C) | ff_hot (1.98 V, 70 C) |
|---|---|---|---|
| `lsb_na` mean code step | 20.02 | 19.99 | 20.05 |
| `i_unit_na` | 10.01 | 9.995 | 10.03 |
| `span_na` code 63 minus code 0 | 1261.3 | 1259.3 | 1263.2 |
| `cal_shift_na` | -10.01 | -10.00 | -10.03 |
| `dnl_lsb` worst | 0.0031 | 0.0026 | 0.0032 |
| `inl_lsb` worst | 0.0021 | 0.0018 | 0.0021 |
| `i_vdd_na` (reference branch included) | 1140.7 | 1139.7 | 1141.7 |
| `unit_shift_pct` FA = FB from 0.15 to 0.5 V | -0.017 | -0.011 | -0.047 |

Supply current: 1.14 uA, of which 0.5 uA is the reference branch that the bias block sinks
(counted in the bias line of the power budget) and 0.64 uA the 64 units (63 + CAL unit).
At 1.8 V that is 2.05 uW in total, 1.15 uW for the units.

## Mismatch (`benches/trimdac_mc.sp`, 30 samples at tt, record in `doc/runs/dac_dnl.md`)

Worst |DNL| 0.172 LSB, mean 0.081 LSB (row `trim_dnl`: <= 0.5 in every sample). The 31 -> 32
step has sigma 0.079 LSB; worst INL 0.134 LSB.

![DNL under mismatch](trimdac_dnl_mc.png)

![Transfer and DNL at three corners](trimdac_transfer.png)

## Dynamics (`benches/trimdac_glitch.sp`, `benches/trimdac_start.sp`)

`trimdac_glitch`: the fixture above, all six bits change at 20 us (code 31 to 32) with 5 ns
edges through 1 kOhm. `trimdac_start`: VDD and the 0.5 uA bias sink ramp together from 0 in
20 us (the channel's supply ramp), code 32 and CAL = 1 (the first calibration state).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| carry 31 -> 32: `step_na` | 19.96 | 19.94 | 19.99 |
| settling to 0.1 LSB after the edge, `t_settle_ns` | 27 | 22 | 22 |
| net charge into FA, `q_fa_fc` | -1.29 | -1.10 | -1.22 |
| start-up: `t_start_us` (99% of the unit current, from the start of a 20 us supply ramp) | 60.8 | 62.3 | 58.9 |

These two decks were run with ngspice on the kit header that signoff writes, not yet through
a registered bench of `signoff/filam.toml`.

## Devices

| Devices | Size | Why |
|---|---|---|
| 64 unit stacks (1+2+4+8+16+32 + CAL), each 2 x pfet_01v8 in series | W 1.5 um, L 20 um each (composite 1.5/40, 60 um2) | R8's >= 60 um2; moderate inversion keeps a unit's sigma ~1%; L 40 um gives < 0.05% change for 0.35 V on FA/FB; the kit's bin ends at L 20 um |
| reference: 50 diode-connected stacks identical to the units | same | exact 1:50 ratio in the same model bin; tracks the op-amp bias |
| switch pairs, pfet_01v8_lvt | W 0.42 um x units of the group, L 0.5 um | equal drain voltage for every group; lvt leaves ~1 V across the units at ss_cold with FA at 0.5 V; small gate charge |
| CAL pair, pfet_01v8_lvt | 0.42/0.5 | one unit, to FB or VSS |
| 14 inverters | nfet 0.42/0.5, pfet 0.84/0.5 | L 0.5 um to stop ~150 nA of leakage at ff_hot |

Gate area 6840 um2 in the units and reference; IB_DAC carries ~55 pF (estimate).

## Not done

Layout; the DAC inside the op-amp (real folding-node impedance); the crossings outside the
three corners (fast and hot at 1.62 V, slow and cold at 1.98 V); mismatch at other corners.
