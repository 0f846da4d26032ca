# Filam: received-optical-power monitor channel, SKY130

Filam turns a photodiode current of 10 nA to 10 uA into a held voltage for the chip's shared
ADC at 5 kS/s:

    V_HOLD = V_REF + 4 x IPH x R_k,   R1 = 1.5 MOhm, R2 = 150 kOhm, R3 = 15 kOhm

R_k is set at production test by the gain trim GTRIM to within 0.5 % at every corner (a tap of
the feedback ladder, found with a known 1 uA on R2; `tia.md`, Absolute gain).

Each range spans 60 to 660 mV above V_REF = 0.5 V. The log-log slope between points half a
decade apart stays within 4 % of unity, range changes included. At power-up the channel cancels
its own offset with a 6-bit successive-approximation search of a trim code. It is built from
SKY130 1.8 V devices only and draws 47 uW at 1 uA. It accepts a photodiode of 1 to 5 pF.

- Active input mirror: an OTA holds the photodiode node at V_REF and drives an NMOS mirror of
  ratio 4. During calibration the mirror's output is steered to VDD, so the input loop stays
  closed under light while the offset is trimmed.
- Transimpedance stage: a folded-cascode op-amp with one array of 18.7 kOhm res_high_po units
  for the three ranges (R1 99 units, kept in parallel with R2's 11 or R3's one, so the ranges are
  exactly 100 : 10 : 1). Each range has Kelvin force and sense switches, so no switch resistance
  sits in a gain. A tap of R1, chosen by GTRIM through a tree of switches that carry no current,
  scales every range alike; the S/H and comparator read it.
- A trim DAC (6 bits plus a half unit during calibration) into the op-amp's folding nodes.
- A comparator with offset storage, used during calibration only.
- A bootstrapped sample-and-hold on 4 pF for the ADC.
- The control logic `rtl/filam_ctrl.sv`: sequence, trim search, range synchronisation, sample
  timing.

Block datasheets: `aicm.md` (input mirror), `tia.md` (transimpedance stage), `trimdac.md`,
`comp.md`, `sh.md`, `bias.md`, `ctrl.md` (logic), `ctrl_flow.md` (logic through OpenROAD),
`model.md` (real-number model). Block conventions: `doc/interfaces.md`.

**Where the figures come from.** Unless a line names another run, figures come from
`signoff run signoff/filam.toml` in `.ci/run` on a clean clone of e4fa4f1, pinned to two cores,
2026-12-24 02:08 to 03:38 UTC.
The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, passives high) and ff_hot (ff,
1.98 V, 70 C, passives low). **Extracted** means the channel ran with the input mirror and the
transimpedance core extracted from their drawn layout (Magic, capacitance only), and the bias,
trim DAC, S/H and comparator from their schematic. signoff labels such a run "on the schematic"
because four blocks are not drawn. **Schematic** means a bench of an undrawn block alone.
**Model** means `model/filam_channel.sv` with parameters that the block decks printed at that
corner.

## Block diagram

```
 VDD (photodiode cathode)
  |
 [PD]  IPH || C_PD (1 to 5 pF accepted, 2 pF in the benches) || junction (bench model)
  | IN (held at VREF)
 +-- filam_aicm -------------------------------------------------+
 | OTA (lvt PMOS pair) --G--> MN_in (1) sinks IPH at IN            |
 |   Cc = 3 pF G-IN           MN_out (4) --4 IPH--> steering pair |
 | keep-alive ~8 nA into IN, 4 x that into MN_out   RUN: SUM       |
 |                                                  CAL: VDD       |
 +-------------------------------------------------|--------------+
                                                   v SUM
 +-- filam_tia ---------------------------------------------------+
 | folded-cascode op-amp (lvt pair, NMOS folding sinks FA/FB,      |
 |   low-voltage PMOS cascode mirror) -> PMOS common-source output |
 | R1 (99 units) alone, or beside R2 (11) or R3 (1): one array of  |
 |   18.7 kOhm res_high_po units, Kelvin force and sense switches; |
 |   GTRIM's tap of R1 (64 half units, tree of switches) -> TAP    |
 +---- FA FB ^ ------------------------------------------ TAP ----+
             | trim current                              |
 filam_trimdac (6 bits + CAL half unit)     +------------+----------+
             ^ TRIM, CAL                    v                       v
 rtl/filam_ctrl.sv (sequence, SAR,     filam_sh: bootstrapped   filam_comp: lvt preamp
   RANGE sync, HRANGE, GTRIM decode)   NMOS, C_H = 4 pF -> HOLD  + StrongARM, TAP vs VREF
 filam_bias: 1 uA in -> one mirrored current per block; IB_A x 4 while the logic's STUP = 1
```

## Pins

| Pin | Dir | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V; 0 V |
| IN | in | photodiode anode (cathode on VDD); held at V_REF |
| VREF | in | the chip's 0.5 V reference (benches: through 10 kOhm) |
| IBIAS | in | 1 uA from the chip's bias, into the bias block's NMOS diode |
| HOLD | out | held voltage for the shared ADC |
| CLK_CAL | in | 25 kHz calibration clock |
| CLK_S | in | 5 kHz sample clock, asynchronous to CLK_CAL; HOLD is taken at its falling edge |
| RST_N | in | the chip's power-on reset, active low, asynchronous |
| RANGE[1:0] | in | 01 = R1, 10 = R2, 11 = R3, 00 = keep the range; asynchronous |
| GTRIM[6:0] | in | gain trim, static, from the chip's trim register: the code found at production test (0 to 64; 65 to 127 act as 64); `tia.md`, Absolute gain |
| READY | out | 1 once calibration is done |
| HRANGE[1:0] | out | range on which the value now on HOLD was taken (00: no calibrated sample yet) |

The channel's analog top is `spice/filam_channel.spice`, whose pins GA0..GA8 and GB0..GB7 are the
logic's decode of GTRIM; the logic adds CLK_CAL, CLK_S, RST_N, RANGE, GTRIM, READY and HRANGE
(`doc/interfaces.md`, Logic).

## Electrical characteristics

Extracted unless marked; min / typ / max over the three corners (typ = tt).

| Parameter | Conditions | Min | Typ | Max | Limit |
|---|---|---|---|---|---|
| Log-log slope, worst half-decade pair | 10 nA to 10 uA, range changes included, 9 points | 0.27 % (tt) | 0.27 % | 0.32 % (ss_cold) | within 4 % |
| The same, model, full sweep | 20 points a decade, every covering range | 0.56 % | 0.85 % | 1.13 % | within 4 % |
| The same under mismatch | 10 samples, tt, before the gain trim (not rerun) | 0.33 % | | 0.98 % | within 4 % |
| Transimpedance at 1 uA on R2, nominal code 26 | (V_HOLD - V_REF)/IPH | 527.7 kOhm | 599.9 kOhm | 668.6 kOhm | 582 to 618 (tt), 480 to 720 |
| Transimpedance after the production trim | 1 uA on R2 against 600 kOhm; R1 (100 nA) / R3 (10 uA) on R2's code against 6 MOhm / 60 kOhm | | 0.010 %; 0.061 / 0.031 % | 0.327 %; 0.310 / 0.372 % (ss_cold) | 0.5 %; 1 % |
| Offset after calibration, R1 | first calibrated hold, 10 samples, tt (CI) | | | 0.159 nA | within 1 nA |
| The same, 30 samples, tt: mean / sigma / abs(mean) + 3 sigma | before the gain trim (not rerun) | | -0.050 / 0.100 / 0.351 nA | 0.269 nA | within 1 nA |
| The same after a power-up in the dark | first calibrated hold, 5 samples each, ss_cold and ff_hot, 2 pF / 5 pF photodiode; at the fixture's READY phase (READY 1 us after a hold edge), which gives the first hold the most time to settle: not a bound at other phases (What is not verified) | | | 0.189 / 0.364 nA | within 1 nA |
| Offset after calibration, R3 | first hold on R3, 10 samples, tt (CI) | | | 14.9 nA | within 60 nA |
| The same, 30 samples, tt: mean / sigma / abs(mean) + 3 sigma | before the gain trim (not rerun) | | -4.38 / 4.28 / 17.2 nA | 12.0 nA | within 60 nA |
| Offset before calibration (trim at mid-code) | 10 samples, tt, magnitude, R1 / R3 | 0.069 / 6.9 nA | | 0.86 / 86 nA | reported |
| Offset after calibration, model | 1,000 seeded power-ups, worst R1 / R3 | 0.314 / 13.3 nA | 0.379 / 18.7 nA | 0.404 / 24.0 nA | 1 / 60 nA |
| Phase margin, input loop | 10 nA / 10 uA, 2 pF photodiode | 63.5 / 88.6 deg | 68.8 / 88.8 deg | | at least 45 deg |
| The same, 5 pF / 1 pF photodiode | 10 nA; 1 pF from an earlier run (below) | 53.2 / 68.0 deg | 59.9 / 72.3 deg | | at least 45 deg (5 pF) |
| Release kick on G, and what the first hold keeps of it | 10 nA | 2.8 mV; 0.008 % | 4.4 mV; 0.011 % | 6.4 mV; 0.077 % | 10 mV; 0.3 % |
| Phase margin, transimpedance loop, nominal code | R1 / R2 / R3 | 85.5 / 81.2 / 82.0 deg | 89.2 / 85.8 / 86.4 deg | 92.7 / 89.7 / 90.1 deg | at least 45 deg |
| The same at GTRIM 0 and 64 | R1 / R2 / R3, worst of both codes | 77.3 / 72.2 / 74.9 deg (ff_hot, 64) | | | at least 45 deg |
| Held-value droop over 100 us | both ends of the swing (S/H schematic) | | 0.086 mV | 0.088 mV | at most 1 mV |
| Supply ramp to first calibrated sample | 10 nA, 1 uA, 10 uA, measured; a calibrated sample is a hold within 1 % of the settled (third) one (`doc/runs/startup.md`). At the fixture's READY phase, the latest first hold (READY 1 us after a hold edge); with CLK_S falling just after READY the first hold comes about 200 us sooner and, under full light at ss_cold, is still settling (`aicm.md`, Start-up) | | 859.0 us | 859.0 us | within 1000 us |
| Power, analog | tt, 1.8 V, 1 uA, photodiode and every bench source included | | 47.5 uW | | at most 90 uW |
| Power, logic | flow, slow-corner Liberty, 25 and 5 kHz clocks | | | 1.67 uW | |
| Power, channel | analog (tt) plus logic (slow corner) | | 49.1 uW | | at most 90 uW |
| Input noise, 10 Hz to 2.5 kHz | 10 nA on R1, .noise, shot noise excluded | 7.78 pA | 8.12 pA | 8.59 pA | 6 pA (stretch, missed) |
| Comparator offset | 30 samples, latch included (schematic) | | sigma 0.132 mV | | sigma at most 0.4 mV |
| Trim DAC DNL | 30 samples (schematic) | | | 0.17 LSB | at most 0.5 LSB |
| R2/R3 ratio | array alone, 30 samples (schematic) | | sigma 0.21 % | | sigma at most 0.5 % |
| Model against transistors | (V_HOLD - V_REF) at 1 uA on R2, each on its own code | 0.006 % | 0.090 % | 0.120 % (ff_hot, codes 32 / 31) | at most 1 % |
| The same on the transistors' code | 10 nA on R1, 1 uA on R2, 10 uA on R3 | 0.001 % | | 0.106 % (tt, R1) | at most 0.2 % |

Figures of this table without another run named: `signoff run signoff/filam.toml` in `.ci/run`
on a clean clone of e4fa4f1 on two cores, 2026-12-24 02:08 to 03:38 UTC (every configuration
SIGNOFF PASS), extracted cores, the channel at GTRIM = 26. The 30-sample offsets and the
10-sample slope come from `make mismatch` (2026-12-23 08:10 UTC, `doc/runs/offset_mc.md`), a
run of the channel before the gain trim that was not rerun; the 1 pF margins from the run named
in `aicm.md`. The logic's power comes from the flow bench in the same run (`ctrl_flow.md`); the
flow has no typical-corner Liberty, so the logic's figure at tt is not known and the slow
corner's stands in. The corners move res_high_po by about 14 %, which the production trim
takes out (`tia.md`, Absolute gain). At the crossings beyond the three corners
(`doc/runs/crossings.md`) the untrimmed gain runs from 501.9 to 706.1 kOhm.

## Curves

![transfer](model_transfer.png)

Transfer and |slope - 1| over the full sweep: the model at tt (lines and small marks), with the
transistor channel's nine slope points (black; `benches/slope.sp`, extracted, the CI run above,
2026-12-23 08:34 UTC). Pairs across a change of range (triangles) carry the two ranges' resistor ratio against
the nominal 10. The pairs that start at the bottom of a range come next: there the output is
60 mV above V_REF, and each mV of residual offset moves such a pair by about 1 %.

![offset](offset_hist.png)

Offset after calibration over the 30 mismatch samples of `make mismatch` (transistors, tt,
extracted cores, 2026-12-23 08:10 UTC; R1 at the first calibrated hold).

![calibration](cal_record.png)

The calibration record from the model (tt): the code at each step of the search for 40
power-ups, and the residual of all 1,000. Mismatch is drawn from the block mismatch runs'
sigmas (`tests/cases/model_mismatch.txt`).

![start-up](startup.png)

Start-up at 1 uA on R2 (transistors, tt, extracted; the model bench's channel run at tt in the
CI run above). The supply ramps
in 20 us and RST_N is released at 50 us. Calibration (CAL) runs from 100 to 500 us, READY rises
at 660 us, and the first calibrated sample is held at 859 us.

Layout of the two drawn cells (`layout/*.tcl`, Magic; DRC and LVS clean in
`signoff/filam_aicm.toml` and `signoff/filam_tia.toml`):

![input mirror](aicm_layout.png) ![transimpedance core](tia_layout.png)

Plots: `scripts/model_plots.py` (transfer, offset, calibration, start-up) and
`scripts/layout_png.py` (layout), each with the command in its block's datasheet or in
`model.md`.

## Interface rules

- **ADC connection.** The ADC connects to HOLD while SAMPLE is still 1, at least 20 us before
  the hold edge (the CLK_S fall): the S/H tracks the gain trim's tap, behind ~0.3 MOhm of R1.
  On R1 the 20 us still leave up to 0.21 mV of the ADC's charge at the hold (+0.206 / -0.156 mV
  at 10 nA / 110 nA at tt, +0.111 / +0.147 at ss_cold, +0.016 / -0.042 at ff_hot; deck
  `benches/model/sh.sp` in the model benches of the CI run named above, extracted
  cores; design review G5), which the model carries. During
  calibration the S/H holds, so the ADC's charge never reaches the search.
  It stays connected through its conversion and disconnects after the hold. The benches
  connect it 20 us before the edge, precharged to the far end of the swing, and keep it for a
  30 us conversion (`doc/interfaces.md`, The shared ADC on HOLD).
- **Reset timing that the 1 ms assumes.** RST_N must be released at most 180 us after the
  supply ramp starts. From its release, the logic reaches its first calibrated hold in at most
  820 us. Released at 250 us, the first calibrated sample came at 1059 us
  (`doc/runs/startup.md`).
- **Clocks.** CLK_CAL runs at 25 kHz and CLK_S at 5 kHz; they are asynchronous. Calibration
  needs 15.5 CLK_CAL periods after the release. The comparator needs STROBE high for at least
  15 us, and the logic gives it 20 us, CLK_CAL's low half. The bench fixture's parameters
  (`benches/lib/channel_fixture.inc`) state the timing that every bench uses.
- **Range changes.** A new RANGE code is taken at a hold edge once two CLK_S samples agree (the
  third CLK_S fall after the pins settle). It reaches the switches at the next CLK_S rise, never
  on a hold edge, and the hold after it is on the new range. A code passing through 00 or 11
  while both pins change is never taken. HRANGE tells which range the value on HOLD was taken
  on.

## What is not verified

- Layout of the bias, trim DAC, S/H and comparator. These blocks are simulated from their
  schematic with estimated wire loads.
- The first calibrated hold after a power-up in the dark at the worst READY phase: the dark-start
  figures are read at the fixture's phase, the kindest for it, and no row runs another (with
  5 pF this is design review F1; `signoff/pending`, rows review_F1 and review_F2).
- Mismatch at ss_cold and ff_hot beyond the dark start: the mismatch rows run at tt, as the
  specification's offset rows do; `dark_start_r1` draws 5 samples at each of the two.
- The charge that the comparator's auto-zero puts on V_REF, probed in the channel.
- Noise in a held sample. ngspice has no periodic noise analysis, so the held-sample figure (31
  to 48 pA) is an estimate. The stretch noise row (6 pA) is missed at 7.8 to 8.6 pA; the input
  mirror's own devices set it (`doc/runs/noise_breakdown.md`).
- The logic's power at the typical corner, and the logic as a gate-level netlist in the analog
  co-simulation. The channel benches run the RTL in Icarus through d_cosim.
- Settling in the model: it holds the logic's timing, not the analog transients (`model.md`).
