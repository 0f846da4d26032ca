# Input noise by device, 10 nA on R1

What makes the stretch row's noise (`noise`, 6 pA from 10 Hz to 2.5 kHz at 10 nA on the
1.5 MOhm range, photodiode shot noise excluded). The figure is ngspice's `.noise`
input-referred integral, as the row's; no periodic noise analysis is run (ngspice has none).

- Run: `benches/noise.sp` with one line added after the 10 Hz to 2.5 kHz integration
  (`print all > noise2_all.txt` in the `noise2` plot, which holds each device's integrated
  input-referred noise), run through a scratch configuration that adds that copy as a bench
  to `signoff/filam.toml`: `signoff sim <scratch>.toml noise_b --corner tt`.
- Netlist: the channel with the input mirror and transimpedance cores **extracted** from their
  drawn layout (capacitance only), the other blocks schematic; the design of this record's
  commit (the OTA tail of four bias units in series, the transimpedance core with its own
  Kelvin tracks).
- Corner: tt (1.8 V, 27 C). Date: 2026-12-23, 07:43 UTC.
- Grouping: each extracted device named by its terminal nets in the run's `cells.spice` (for
  example the nfet between IN and VSS with its gate on G is MN_in); groups add in power.

| Source | pA rms, 10 Hz to 2.5 kHz |
|---|---|
| MN_in, the mirror's input unit (channel noise 4.63, flicker 2.65) | 5.34 |
| op-amp folding sinks FA, FB, 4 devices (flicker 3.31 of it) | 3.33 |
| OTA NMOS mirrors MNa1..MNa4 (about half flicker) | 3.17 |
| MN_out, 4 units | 2.55 |
| keep-alive into IN (MPk0t, MPk0) | 1.57 |
| op-amp PMOS mirror | 1.31 |
| op-amp lvt pair, 8 fingers | 1.21 |
| feedback resistors (R1 selected: 100 units and heads) | 1.17 |
| OTA PMOS mirror MPa3, MPa4 | 1.01 |
| OTA lvt pair MA1, MA2 | 0.99 |
| keep-alive into D4, 8 units | 0.75 |
| bias, S/H, trim DAC, comparator, other | 0.35 |
| photodiode junction (dark current) | 0.03 |
| **all, as ngspice integrates it** | **8.11** |

Reading: the input mirror's own devices set the figure. MN_in alone is 5.3 pA; its channel
noise, 4.6 pA, is close to the full shot noise of the ~18 nA it carries (10 nA and the
keep-alive, sqrt(2 q I B) = 3.8 pA over 2.5 kHz, times the slope factor), which no sizing of a
weak-inversion unit changes. The four MN_out units add 2.6 pA referred to the input, the
folding sinks' flicker 3.3 pA and the OTA's NMOS mirrors 3.2 pA. Band-limiting R1 cannot lower a
figure integrated to 2.5 kHz, since the row's band is the signal's own. What could lower it:
less keep-alive current through MN_in (the dark residual and the dark loop's stability set it,
design review B2), folding sinks and OTA mirrors of larger W*L against flicker.
