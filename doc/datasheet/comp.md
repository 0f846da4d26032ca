# filam_comp — preamplifier with output offset storage, StrongARM latch and SR latch

Subcircuit `filam_comp VDD VSS INP INN COMP STROBE PRE_EN IB_CMP` in `spice/filam_comp.spice`.
All figures below are from the **schematic** (junction areas and estimated wire loads, no
layout drawn). The fixture is the one of `benches/comp.sp` (its header states it): INN =
0.5 V through 10 kOhm, INP through 200 Ohm, STROBE and PRE_EN through 1 kOhm with 5 ns edges,
IB_CMP sunk by a bench nfet mirror (1 uA), COMP loaded by 10 fF.

## Function

COMP = 1 when INP > INN at the strobe's rising edge; the SR latch holds it until the next
strobe. PRE_EN = 0 opens the bias diode's branch, turns off every current and keeps the
StrongARM in reset, so COMP keeps its last value. Preamplifier: pfet_01v8_lvt pair (50 um x
3 um, 1 uA tail) into nfet sinks (0.3 uA a side) and diode plus cross-coupled nfet loads
(8:7), gain about 21; MIM coupling capacitors (0.51 pF) carry its outputs to the StrongARM's
inputs; StrongARM with nfet_01v8_lvt inputs (8 um x 1 um) and lvt cross-coupled PMOS; equal
skewed inverters into an SR latch of NOR gates.

## Offset storage (auto-zero)

The kit's mismatch model gives pfet_01v8_lvt a threshold mismatch of 10.9 mV um (nfet_01v8
3.4, nfet_01v8_lvt 5.5, pfet_01v8 5.9 mV um), so the 150 um2 input pair alone has 1.26 mV
sigma, and a pair small enough to load the transimpedance output lightly cannot reach the
budget. The block therefore stores the preamplifier's offset instead of shrinking it. While
AZ = 1, the pair's INP-side gate is switched from INP to INN and both StrongARM inputs are
held at INN, so each coupling capacitor stores its preamplifier output's offset; with AZ = 0
the StrongARM sees only the change of the preamplifier's outputs since then. AZ comes from
the block's own signals:

- after PRE_EN rises, for a start-up time of 41 us (tt; 51 us at ss_cold, 32 us at ff_hot),
  a ~10 nA current into 0.5 pF;
- after every decision, from the rise of S or R (the StrongARM has regenerated and the SR
  latch has the result; 14 ns after STROBE rises at tt) to 34 ns after STROBE falls (60 ns
  at ss_cold, 20 ns at ff_hot), once the StrongARM's reset is over (within 5 ns at tt), so its
  reset charge lands on held nodes.

These times are from the `comp` fixture with every node saved and the edges measured (a
scratch copy of the bench at the three corners, 2026-12-22 23:57 to 23:59 UTC, schematic; not a
project bench).

Timing this relies on (the calibration sequence of `rtl/filam_ctrl.sv` meets it): the first
strobe comes at least the start-up time plus the input's settling after PRE_EN rises (180 us
in the sequence), and INP settles during STROBE = 0 (20 us). The channel's INN (V_REF)
takes the auto-zero switches' charge once per strobe period, 20 us before the next decision
(estimated at a few tens of fC from the sizes, not simulated on its own).

## Figures per corner (`benches/comp.sp`, no mismatch)

Run: `signoff sim build/comp/try.toml comp --corner tt,ss_cold,ff_hot -j 2 --out
build/comp/run_comp` (`build/comp/try.toml` is `signoff/filam.toml` plus the comp_mc bench
and its row), 2026-12-23 00:44 UTC, schematic; the table's figures are this run's.

| Figure | tt (1.8 V, 27 C) | ss_cold (1.62 V, 0 C) | ff_hot (1.98 V, 70 C) |
|---|---|---|---|
| `dec_pos` +0.1 mV after a -10 mV strobe (expect 1) | 1 | 1 | 1 |
| `dec_neg` -0.1 mV after a +10 mV strobe (expect 0) | 0 | 0 | 0 |
| `dec_neg10` -10 mV (expect 0) | 0 | 0 | 0 |
| `comp_off` COMP with PRE_EN = 0 and -10 mV, last decision 1 | 1 | 1 | 1 |
| `vos_mv` systematic offset (20 uV steps, +-10 uV) | -0.01 | -0.01 | 0.01 |
| `preamp_gain` (preamplifier outputs, before the coupling capacitors) | 21.7 | 21.3 | 20.4 |
| `i_on_ua` PRE_EN = 1, one strobe period, 1 uA bias included | 2.42 | 2.34 | 2.49 |
| `i_off_na` PRE_EN = 0, strobes running | 0.39 | 0.29 | 3.6 |

Each decision is taken 20 us after the input step, and each small input follows a large one
of the other sign, so the figures include the preamplifier's recovery and any memory.

## Offset under mismatch (`benches/comp_mc.sp`, row `comp_offset_sigma`)

The bench bisects INP - INN in 13 transients (2 uV resolution) for two decisions of the
calibration's order: the first strobe 180 us after PRE_EN rises (`vos_first_mv`) and the
next one 40 us later (`vos_mv`, the row's figure). Latch included.

Run: `signoff sim build/comp/try.toml comp_mc --corner tt --samples 30 -j 2 --out
build/comp/run_mc1`, 2026-12-23 00:33 UTC, schematic, mismatch models (signoff's fixed
seeds, samples 1 to 30).

| Figure, 30 samples at tt | sigma | mean |
|---|---|---|
| `vos_mv` | 0.130 mV | -0.018 mV |
| `vos_first_mv` | 0.129 mV | -0.018 mV |

The two decisions agree within 8 uV in every sample. The first cut without offset storage
gave 1.45 mV sigma (mean -0.09 mV) on the same bench over 10 samples (`--samples 10 --out
build/comp/run_mc_base`, 2026-12-22 23:55 UTC).

In the channel, calibration at tt over 10 mismatch samples (`signoff sim signoff/filam.toml
offset --corner tt --samples 10 -j 2 --out build/comp/run_offset`, 2026-12-23 00:40 UTC,
schematic): `r1_na` 0.006 to 0.156 nA, `r3_na` 0.37 to 9.36 nA; `channel` at 1 uA, tt
(`--at iph=1u --out build/comp/run_channel`, 2026-12-23 00:42 UTC): `gain_kohm` 601.06, `t_first_us` 859.01,
`power_uw` 47.35, `trim_code` 32.

## Not yet done

Offset under mismatch at ss_cold and ff_hot (the row draws mismatch at tt, as the offset rows
do); the charge that auto-zero puts on the channel's V_REF, on its own; plots, the crossing
corners, layout (Cc and the StrongARM's inputs common-centroid, with dummies).
