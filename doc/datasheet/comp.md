# filam_comp — preamplifier, StrongARM latch and SR latch

Subcircuit `filam_comp VDD VSS INP INN COMP STROBE PRE_EN IB_CMP` in `spice/filam_comp.spice`.
All figures below are from the **schematic** (junction areas and estimated wire loads, no
layout drawn), comparator alone in `benches/comp.sp`: INN = 0.5 V through 10 kOhm, INP through
200 Ohm, STROBE a 25 kHz clock through 1 kOhm with 5 ns edges, IB_CMP sunk by a bench nfet
mirror (1 uA), COMP loaded by 10 fF.

## Function

COMP = 1 when INP > INN at the strobe's rising edge; the SR latch holds it until the next
strobe. PRE_EN = 0 opens the bias diode's branch, turns off every current and keeps the
StrongARM in reset, so COMP keeps its last value. Preamplifier: pfet_01v8_lvt pair (50 um x
3 um, 1 uA tail) into nfet sinks (0.3 uA a side) and diode plus cross-coupled nfet loads
(8:7); StrongARM with nfet_01v8_lvt inputs and lvt cross-coupled PMOS; equal skewed inverters
into an SR latch of NOR gates.

## Figures per corner (`benches/comp.sp`, no mismatch)

Run: `signoff sim signoff/filam.toml comp --corner tt,ss_cold,ff_hot -j 3`, 2026-12-22 21:59 UTC,
schematic; the table's figures are this run's.

| Figure | tt (1.8 V, 27 C) | ss_cold (1.62 V, 0 C) | ff_hot (1.98 V, 70 C) |
|---|---|---|---|
| `dec_pos` +0.1 mV after a -10 mV strobe (expect 1) | 1 | 1 | 1 |
| `dec_neg` -0.1 mV after a +10 mV strobe (expect 0) | 0 | 0 | 0 |
| `dec_neg10` -10 mV (expect 0) | 0 | 0 | 0 |
| `comp_off` COMP with PRE_EN = 0 and -10 mV, last decision 1 | 1 | 1 | 1 |
| `vos_mv` systematic offset (20 uV steps, +-10 uV) | 0.01 | -0.01 | 0.01 |
| `preamp_gain` | 21.7 | 21.3 | 20.4 |
| `i_on_ua` PRE_EN = 1, one strobe period, 1 uA bias included | 2.41 | 2.34 | 2.61 |
| `i_off_na` PRE_EN = 0, strobes running | 0.56 | 0.44 | 3.7 |

Each decision is taken 20 us after the input step, and each small input follows a large one
of the other sign, so the figures include the preamplifier's recovery and any memory.

## Mismatch (scratch run, not a bench)

Preamplifier input-referred offset, tt, mismatch models on, 12 seeds: sigma ~1.35 mV
(3 sigma ~4 mV) against the 1.5 mV budget for the whole comparator. The nfet loads and sinks
dominate (`doc/failures/comp_offset_mismatch.md`). Open.

## Not yet done

Offset under mismatch (above), plots, the crossing corners, layout.
