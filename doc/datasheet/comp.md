# filam_comp — preamplifier with output offset storage, StrongARM latch and SR latch

Subcircuit `filam_comp VDD VSS INP INN COMP STROBE PRE_EN IB_CMP` in `spice/filam_comp.spice`:
the channel wires INP to the transimpedance output and INN to V_REF; STROBE = 1 evaluates and
0 resets; PRE_EN = 1 powers the block; the bias block sinks 1 uA from the diode MPd at IB_CMP.
All figures below are from the **schematic** (junction areas and estimated wire loads, no
layout drawn), in the fixture of `benches/comp.sp` (below).

## Function

COMP = 1 when INP > INN at the strobe's rising edge; the SR latch holds it until the next
strobe. PRE_EN = 0 opens the bias diode's branch, turns off every current and keeps the
StrongARM in reset, so COMP keeps its last value. Preamplifier: pfet_01v8_lvt pair (50 um x
3 um, 1 uA tail) into nfet sinks (0.3 uA a side) and diode plus cross-coupled nfet loads
(8:7), gain about 21; MIM coupling capacitors (0.51 pF) carry its outputs to the StrongARM's
inputs; StrongARM with nfet_01v8_lvt inputs (8 um x 1 um) and lvt cross-coupled PMOS; equal
skewed inverters into an SR latch of NOR gates.

## How it works

Preamplifier: the pfet_01v8_lvt pair (its own n-well on its source) at 0.5 V common mode with
a 1 uA tail. Each output carries a fixed nfet sink of 0.3 uA (of the side's 0.5 uA) and, for
the rest, an nfet_01v8 diode (8 units) with a cross-coupled nfet_01v8 (7 units) of the same
length: the cross device cancels 7/8 of the diode's conductance and the sink leaves the load
2/5 of the current, so the gain is about (gm/I)_pair / (gm/I)_load x 15 x 2.5, set by ratios
of like devices; the output common mode is one weak-inversion V_GS (0.51 to 0.59 V over the
corners).

StrongARM: nfet_01v8_lvt inputs (gates at LP/LN, held at INN = 0.5 V by the auto-zero), an
NMOS tail switch and PMOS resets to VDD. Its outputs SN and RN are high in reset and one falls
on evaluation: SN falls when LP is above LN, that is when INP > INN. Two equal inverters turn
SN and RN into S and R for an SR latch of two NOR gates, which sets (COMP = 1) on S = 1.

Start-up timer: a pfet_01v8_lvt of W = 0.5 um, L = 20 um on the bias gate PB (about a tenth
of a unit, ~10 nA) charges 0.5 pF from 0 V once PRE_EN rises; a long-L inverter flips at about
0.7 V, some 40 us later, and a feedback pfet then pulls the node to VDD, so the slow ramp draws
no lasting crowbar current. While PRE_EN = 0 an nfet empties the capacitor.

## Offset storage (auto-zero)

The kit's mismatch model gives pfet_01v8_lvt a threshold mismatch of 10.9 mV um (nfet_01v8
3.4, nfet_01v8_lvt 5.5, pfet_01v8 5.9 mV um), so the 150 um2 input pair alone has 1.26 mV
sigma, and a pair small enough to load the transimpedance output lightly cannot reach the
budget. The block therefore stores the preamplifier's offset instead of shrinking it. While
AZ = 1, the pair's INP-side gate is switched from INP to INN and both StrongARM inputs are
held at INN, so each coupling capacitor stores its preamplifier output's offset; with AZ = 0
the StrongARM sees only the change of the preamplifier's outputs since then. AZ comes from
the block's own signals:

- after PRE_EN rises, for a start-up time `t_az_us` of 40.8 us (tt; 51.1 us at ss_cold,
  32.0 us at ff_hot; row `comp_az_start`, at most 120 us), a ~10 nA current into 0.5 pF;
- after every decision, from the rise of S or R (the StrongARM has regenerated and the SR
  latch has the result; 14 ns after STROBE rises at tt) to 34 ns after STROBE falls (60 ns
  at ss_cold, 20 ns at ff_hot), once the StrongARM's reset is over (within 5 ns at tt), so its
  reset charge lands on held nodes.

With AZ = 0 the input settles for the 20 us of STROBE = 0 with the pair's gate back on INP;
the StrongARM then sees the preamplifier's output change since the auto-zero, so its own
offset divides by the preamplifier's gain times Cc/(Cc + C_LP) (~21 x 0.9), and the
preamplifier's offset is gone up to the charge that the LP/LN switches inject unequally.

The start-up time is the `comp` bench's figure (below); the edges after a decision are from
the `comp` fixture with every node saved (a scratch copy of the bench at the three corners,
2026-12-22 23:57 to 23:59 UTC, schematic; not a project bench).

After a +-10 mV decision the preamplifier comes out of saturation with a time constant of
about 2.2 us, so what the auto-zero stores depends on how long STROBE stays high: referred to
the input, about 1 to 1.5 mV after 5 us, 83 to 174 uV after 10 us, 7 to 20 uV after 15 us
(scratch runs of the review of this block at the three corners, 2026-12-23, schematic). The
stored residual has the sign opposite to the last decision, so a short STROBE high acts as
hysteresis. With the logic's 20 us the bench's `az_resid_uv` is 0.7 to 2.4 uV (row
`comp_az_resid`, at most 40 uV).

Timing this relies on (the calibration sequence of `rtl/filam_ctrl.sv` meets it): the first
strobe comes after the start-up time plus ~20 us of the preamplifier's settling (180 us after
PRE_EN in the sequence); STROBE stays high at least 15 us (20 us, CLK_CAL's low half); INP
settles during STROBE = 0 (20 us). At the crossings the start-up time ran 27.1 us (ff, 1.62 V,
70 C) to 60.7 us (ss, 1.98 V, 0 C) in the review's scratch runs; `make crossings` prints it
too (`doc/runs/crossings.md`).

Charge into INN (the channel's V_REF) in the `comp` fixture (the review's scratch runs, three
corners): two edges a strobe period, +15 to +36 fC 10 to 40 ns after each decision (mostly
the StrongARM's common-mode kickback, which the LP/LN switches pass to INN during auto-zero)
and -19 to -25 fC when the auto-zero ends, 20 us before the next decision; once, -70 to
-180 fC when PRE_EN rises, as LP/LN go from about 0 V to V_REF. Onto INP (OUT): at most 2 fC an
edge. All of it falls within CAL, whose last edge comes before the release cycles; no held
value sees it. Not probed in the channel itself.

## The bench (`benches/comp.sp`)

INN = V_REF (0.5 V) through the chip's 10 kOhm; INP = 0.5 V plus a step source through
200 Ohm (the transimpedance output); STROBE is the 25 kHz calibration clock through 1 kOhm
with 5 ns edges, high for the second half of each 40 us period, and each input step comes
0.1 us after a falling edge, so the preamplifier has 20 us to settle. PRE_EN rises at 5 us
and the first strobe comes 180 us later, as in the calibration sequence (four settle periods,
then half a period; `doc/datasheet/ctrl.md`): the start-up auto-zero runs in between. Period k
starts at 165 + 40 k us, its strobe at 185 + 40 k us. IB_CMP is sunk by a bench nfet mirror of
the bias block's unit (1 uA); COMP drives 10 fF; the block has its own supply source, so its
current is measured alone. INP - INN by period:

| Period k | INP - INN | Figure |
|---|---|---|
| 0 | -10 mV | `dec_neg10` |
| 1 | +0.1 mV | `dec_pos` |
| 2 | +10 mV | |
| 3 | -0.1 mV | `dec_neg` |
| 4 to 14 | -100 to +100 uV in 20 uV steps | `vos_mv`, from the count of decisions at 0 |
| 15 to 17 | -10 mV with PRE_EN = 0 | `comp_off`: COMP keeps the last decision, 1 |

`t_az_us` runs from PRE_EN's rise to the end of the start-up auto-zero. `az_resid_uv` is half
the difference of the preamplifier's output at the end of the auto-zero after the -10 mV
decision (204.9 us) and after the +10 mV one (284.9 us), over its gain: the offset that a
decision leaves stored for the next, referred to the input.

## Figures per corner (`benches/comp.sp`, no mismatch)

Run: `signoff sim signoff/filam.toml comp --corner tt,ss_cold,ff_hot --schematic -j 3 --out
build/signoff/exp_comp`, 2026-12-23 01:55 UTC, schematic; the table's figures are this run's.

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
| `t_az_us` start-up auto-zero from PRE_EN's rise (row `comp_az_start`, at most 120) | 40.8 | 51.1 | 32.0 |
| `az_resid_uv` offset left stored by a +-10 mV decision, input-referred (row `comp_az_resid`, at most 40) | 1.66 | 2.42 | 0.66 |

Each decision is taken 20 us after the input step, and each small input follows a large one
of the other sign, so the figures include the preamplifier's recovery and any memory.

## Offset under mismatch (`benches/comp_mc.sp`, row `comp_offset_sigma`)

The bench bisects INP - INN from +-2 mV in 9 transients (7.8 uV resolution) for two decisions of the
calibration's order: the first strobe 180 us after PRE_EN rises (`vos_first_mv`) and the
next one 40 us later (`vos_mv`, the row's figure). Latch included. The fixture is that of
`benches/comp.sp`; PRE_EN rises at 5 us, decision A strobes from 185 to 205 us on INP - INN =
xa, and decision B from 225 to 245 us on xb, applied from 205.1 us: a decision that follows
another, as the five later decisions of the search do. The two bisections run side by side,
and COMP is read 0.1 us before each strobe ends. One run is one mismatch sample, kept across
the bisection's alterparam and reset.

Run: `signoff sim signoff/filam.toml comp_mc --corner tt -j 2 --out
build/signoff/rec_comp_mc`, 2026-12-23 01:57 UTC, schematic, mismatch models (signoff's fixed
seeds, samples 1 to 30).

| Figure, 30 samples at tt | sigma | range |
|---|---|---|
| `vos_mv` | 0.131 mV | -0.215 to 0.293 mV |
| `vos_first_mv` | 0.129 mV | -0.215 to 0.285 mV |

The two decisions agree within one bisection step (7.8 uV) in every sample; the mean of
`vos_mv` is -0.017 mV. Since then the bench takes its bias from `filam_bias`, as the channel
does, and `filam_bias` gained its start-up branch, which changes the order in which the
samples' mismatch is drawn: `make model-sigmas` (`signoff sim signoff/filam.toml comp_mc
--corner tt --samples 30`, 2026-12-23 08:20 UTC) gives `vos_mv` sigma 0.132 mV (-0.207 to
0.324 mV) and `vos_first_mv` 0.129 mV, the two within two bisection steps (15.6 uV); row
comp_offset_sigma read 0.132 mV in the CI run of 08:34 UTC. The first cut without offset storage gave 1.45 mV sigma (mean
-0.09 mV) on the same bench over 10 samples (`--samples 10 --out build/comp/run_mc_base`, a
scratch configuration with the first cut's netlist, 2026-12-22 23:55 UTC).

In the channel (extracted input mirror and transimpedance cores), calibration at tt over 30
mismatch samples leaves `r3_na` at most 10.6 nA and `r1_na` at most 0.193 nA
(`doc/runs/offset_mc.md`).

## Not yet done

Offset under mismatch at ss_cold and ff_hot (the row draws mismatch at tt, as the offset rows
do); the charge that auto-zero puts on V_REF and OUT probed in the channel itself; plots;
layout (Cc and the StrongARM's inputs common-centroid, with dummies).
