# filam_sh — bootstrapped sample-and-hold onto 4 pF

Subcircuit `filam_sh VDD VSS OUT HOLD SAMPLE` in `spice/filam_sh.spice`: OUT is the
transimpedance output (0.5 to 1.16 V), HOLD carries C_H, SAMPLE = 1 tracks and 0 holds
(through an inverter pair on the block's VDD). All figures below are from the **schematic**
(junction areas and estimated wire loads, no layout drawn), S/H alone in `benches/droop.sp`.

## The bench

Two copies of the S/H run side by side from one SAMPLE clock: A samples 0.50 V and its OUT
then moves to 1.16 V during the hold; B samples 1.16 V and its OUT then moves to 0.50 V. OUT
comes from a bench source through 200 Ohm (the transimpedance output's impedance) with 5 ns
edges, SAMPLE through 1 kOhm with 5 ns edges, and on HOLD sits the shared ADC of
`doc/interfaces.md` (kit transmission gate, 0.3 pF MIM precharged to the other end of the
swing, connected 20 us before the hold edge, 1 pA). The supply ramps from 0 in 5 us with SAMPLE
low, so each booster starts uncharged. Timeline (us): track 10 to 20; hold 20 to 30, OUT steps
0.66 V at 25; track 30 to 60, settling from that step; the ADC precharges until 39.9 and is
connected from 40; hold edge at th = 60; OUT moves at th + 5; the droop is read from th + 1 to
th + 101.

## Function

SAMPLE = 1 tracks, 0 holds. The switch (nfet_01v8, W = 0.5 um, L = 0.3 um) takes its gate from
a 0.2 pF MIM booster charged to VDD in hold and placed across OUT and the gate in track, so
V_GS stays ~VDD at every input from 0.5 to 1.16 V; in hold the gate is at VSS (V_GS <= -0.5 V).
C_H is four 1 pF MIM squares.

The booster is one capacitor CBST from CT to CB:

- hold (S = 0): CB to VSS (MNcb), CT to VDD (MPct, its gate on G = 0), G to VSS through the
  cascode MNg1/MNg2, P to VDD (MPp), so MPg is off;
- track (S = 1): P falls to CB (MNpb, then MNpa), MPg joins CT to G, MNin joins OUT to CB, so
  G = OUT + VDD x CBST/(CBST + C_G): the switch sees one V_GS at every input.

Stress: in steady state no gate-source, gate-drain or drain-source pair sees more than VDD
(MNg1's drain-source reaches OUT + V_T, about VDD at OUT = 1.16 V). G reaches OUT + VDD
against the substrate only while the channels of MNsw and MNin are inverted at OUT.

Start-up: MPct charges CT from VDD whenever G is low, so an uncharged booster fills in the
first hold (or, if SAMPLE is high from power-up, through MPct and its well diode until G
passes VDD; see the conditions below).

## Figures per corner (`benches/droop.sp`)

Run: `signoff sim signoff/filam.toml droop --corner tt,ss_cold,ff_hot -j 3`, 2026-12-22 21:59 UTC,
schematic; the table's figures are this run's.

| Figure | tt (1.8 V, 27 C) | ss_cold (1.62 V, 0 C) | ff_hot (1.98 V, 70 C) |
|---|---|---|---|
| `droop_mv` worst of both ends (row: <= 1) | 0.087 | 0.088 | 0.086 |
| `droop_lo_mv` sample 0.5 V, OUT to 1.16 V | 0.021 | 0.007 | 0.037 |
| `droop_hi_mv` sample 1.16 V, OUT to 0.5 V | 0.087 | 0.088 | 0.086 |
| `pedestal_mv` worst magnitude (both negative) | 0.196 | 0.146 | 0.254 |
| `settle_us` to 0.1 mV after a 0.66 V step | 0.13 | 0.19 | 0.10 |
| `vgs_first_track_v` first track after power-up, OUT = 0.5 V | 1.67 | 1.52 | 1.79 |
| `vgs_track_v` OUT = 1.16 V | 1.64 | 1.50 | 1.76 |
| `vgs_sag_mv_100us` booster loss while tracking | 2.2 | 4.5 | 2.8 |
| `i_track_na` supply, one S/H | 0.035 | 0.031 | 0.048 |
| `i_hold_na` supply, one S/H | 0.013 | 0.011 | 0.035 |

The droop is nearly equal at every corner, which points to the 0.66 V step on OUT 4 us into
the hold coupling through the off switch (~0.5 fF) rather than to leakage. The pedestal is nearly the same at
both ends of the swing (constant V_GS); it is not seen by calibration and counts in the
offset budget (0.4 mV). The `pedestal_mv` figures above are the droop bench's, which runs the
trapezoidal rule with ngspice's default charge tolerance (1e-14 C), larger than the ~1.5 fC
that makes the pedestal: they move with that tolerance (0.196 to 0.325 mV at tt), so they are
not converged figures. With gear and a tolerance of 1e-17 C, converged in step and tolerance,
the pedestal is -0.273 mV at tt, -0.180 mV at ss_cold and -0.372 mV at ff_hot at the bottom
of the swing (`benches/model/sh.sp`, the channel's blocks, 2026-12-23), and the channel bench
gives the same within 10 uV (`doc/failures/model_sh_pedestal.md`). The droop row's own figure
does not move with the tolerance.

## Conditions and limits

- The booster fills in the first hold. If SAMPLE is high from power-up, the booster charges
  only through MPct and reaches ~0.4 V of boost at OUT = 1.16 V (ff_hot, scratch run), so the
  logic must hold SAMPLE low through reset; one hold of a few tens of ns then fills it.
- The booster loses 2 to 5 mV of V_GS per 100 us of tracking. The S/H holds during
  calibration and first tracks at CAL's fall, 160 to 360 us before the first calibrated hold,
  which costs at most ~18 mV (from the rate; not simulated alone).

## Not yet done

Plots (hold waveforms at both ends), the crossing corners (slow and hot, fast and cold at
low supply), layout.
