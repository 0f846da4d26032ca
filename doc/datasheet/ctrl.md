# filam_ctrl — calibration, range and sample-timing logic

Module `filam_ctrl` in `rtl/filam_ctrl.sv`, synthesisable SystemVerilog. It runs the
channel's start-up calibration (the trim search through the comparator), takes the user's
range at hold edges, drives the sample-and-hold and decodes the static gain trim. In the
channel benches it runs in Icarus inside ngspice through XSPICE d_cosim
(`benches/lib/filam_ctrl_cosim.inc`).

## Ports

| Port | Direction | Meaning |
|---|---|---|
| CLK_CAL | in | 25 kHz: runs the sequence and the trim search |
| CLK_S | in | 5 kHz sample clock, asynchronous to CLK_CAL; its falling edge is the hold edge |
| RST_N | in | the chip's power-on reset, asynchronous, active low |
| RANGE[1:0] | in | 01 = R1, 10 = R2, 11 = R3, 00 = keep the range in use |
| COMP | in | the comparator's decision: 1 when OUT is above VREF at the strobe |
| CAL | out | 1 during calibration: the input mirror's output to VDD, the trim DAC's half unit to FB |
| RSEL[3:1] | out | one-hot range select, RSEL1 = R1 (1.5 MOhm) |
| TRIM[5:0] | out | the trim DAC's code |
| STROBE | out | 1 = the comparator's latch evaluates, 0 = reset |
| PRE_EN | out | 1 = the comparator is powered |
| SAMPLE | out | 1 = track, 0 = hold |
| READY | out | 1 once calibration is over |
| HRANGE[1:0] | out | the range of the value now on HOLD, coded as RANGE; 00 = no calibrated sample yet |
| STUP | out | 1 from reset to k = 4: the input mirror's start-up (filam_bias carries IB_A x 4, `doc/datasheet/bias.md`) |
| GTRIM[6:0] | in | the gain-trim code from the chip's trim register, static (Gain trim) |
| GA[8:0] | out | one-hot group of the gain ladder's tap: GA[t / 8] = 1, static (Gain trim) |
| GB[7:0] | out | one-hot tap within the group: GB[t % 8] = 1, static (Gain trim) |

The signal conventions between the logic and the analog blocks are in `doc/interfaces.md`.

## Sequence

Counted in CLK_CAL rising edges k after the synchronised release of reset:

| k | What happens |
|---|---|
| 0 | STUP = 1 from reset on |
| 1 | CAL = PRE_EN = 1, RSEL = R1, TRIM = 100000; SAMPLE stays 0 (the S/H holds while CAL = 1) |
| 1 to 5 | settle (4 cycles) |
| 4 | STUP = 0: the input start-up ends, seven periods before the release |
| 5 to 11 | 6-bit search, MSB first: a trial bit is set at k, STROBE is 1 from the next falling edge to k + 1, and at k + 1 COMP decides (1 = keep, 0 = clear) |
| 11 | CAL = PRE_EN = 0 (the last decision at the same edge), SAMPLE = 1 |
| 11 to 15 | release (4 cycles), SAMPLE 1: C_H acquires TAP |
| 15 | READY = 1 |

From the first CLK_S falling edge after READY (the first calibrated hold) SAMPLE = CLK_S. The
S/H holds during calibration so that the shared ADC's connections, at any CLK_S phase, land on
HOLD alone and not on OUT, which the comparator reads (`doc/failures/gtrim_cal_adc_kick_hold.md`).

A trial bit is kept when COMP = 1: OUT still above VREF, so more trim current into FA is
needed. While CAL = 1 the trim DAC's extra half unit makes the effective code TRIM - 0.5, so
the keep-or-clear search ends on the code nearest the balance instead of truncating.

The comparator sees: the first strobe 4.5 CLK_CAL periods (180 us) after PRE_EN rises (four
settle periods and half a period), which covers its start-up auto-zero; STROBE high for half a
period (20 us, while CLK_CAL is low); the input settling for the other half. The latch
evaluates on STROBE's rise and is read at the next CLK_CAL rise, the edge that ends STROBE, so
the comparator holds COMP for the flops' hold time after STROBE falls
(`doc/datasheet/comp.md`).

## Reset

RST_N clears every flop at once. Its release passes one flop on the CLK_CAL falling edge,
which gives it half a period (20 us) to settle before the first rising edge uses it, so the
first CAL edge comes 20 to 60 us after RST_N rises. While RST_N = 0 every output shows its
reset value through RST_N itself, so the outputs are defined from the first instant, before
any clock edge has reached the flops.

From the release the first calibrated hold comes within 820 us: at most 60 us to the first
CLK_CAL rise, 14 periods of 40 us to READY, at most one CLK_S period of 200 us to the next
hold (checked by the RTL test). With the channel fixture's timing (`.param` in
`benches/lib/channel_fixture.inc`, RST_N released at 50 us) the release is taken at the
CLK_CAL fall at 80 us, CAL rises at 100 us, READY at 660 us, and the first calibrated sample is
held at 859 us.

## Range

Before READY, RANGE passes two CLK_CAL flops and is taken when both hold the same code and it
is not 00; RSEL shows R1 while CAL = 1, and loading stops one period before READY, so that the
value is still while the CLK_S side copies it at the first calibrated hold.

From the first calibrated hold, RANGE passes two CLK_S falling-edge flops and a code is taken
at a hold edge when both agree and it is not 00: the third CLK_S fall after the pins settle,
400 to 600 us later. It reaches RSEL at the next CLK_S rise, when tracking restarts, so RSEL
never moves on the edge that holds (OUT would move while the hold switch is still turning
off), and the new range settles for the 100 us of tracking before the next hold. The hold at
the taking edge is still on the old range; HRANGE gives the range on which the value now on
HOLD was taken. The channel bench `rangehold` measures the held value at such edges.

## Gain trim

GTRIM selects one tap of the transimpedance core's gain ladder through a two-level tree of
switches: GA picks a group of eight taps, GB the tap within it (1 = switch on). The code is
static: it is found at production test, held in the chip's trim register, asynchronous to both
clocks, and changes only while the chip is configured, never while the channel runs.

The ladder has 65 taps, 0 to 64 (doc/datasheet/tia.md, Absolute gain). The tap is
t = min(GTRIM, 64): codes 65 to 127 select tap 64, the same as code 64. GA[t / 8] and GB[t % 8]
are 1 and every other line of each is 0, so one line of each is 1 at every code. Group 8 holds
tap 64 only: with GA[8] = 1, only GB[0] is ever 1.

| GTRIM | t | GA | GB |
|---|---|---|---|
| 0 to 63 | GTRIM | GA[GTRIM / 8] | GB[GTRIM % 8] |
| 64 to 127 | 64 | GA[8] | GB[0] |
| any, while CAL = 1 | 64 | GA[8] | GB[0] |

While CAL = 1 the tree selects tap 64, OUT itself, whatever GTRIM holds. No current flows in
R1 during calibration, so every tap reads OUT; but a tap sits behind ~0.3 MOhm of R1, and the
shared ADC's charge, dumped on HOLD when it connects, still moved TAP at a comparator strobe:
with the ADC's load the search ended two codes off (34 against 32 without it, tt, 10 nA,
schematic; `doc/failures/gtrim_cal_adc_kick.md`). From CAL's fall, four CLK_CAL periods before
READY, the tap is GTRIM's.

The decode is gates from GTRIM and CAL, with no flop: GA and GB follow GTRIM from the first
instant, through reset (CAL = 0 there), as they do in operation. A register would give the tree a reset value other than the trim's, and the trim
would reach it only at a clock edge. While GTRIM changes the decode may glitch; that happens
only while the chip is configured. The flow times no path from GTRIM (a false path in
`flow/filam_ctrl/constraint.sdc`).

## Verification

`scripts/logic_bench.sh` (sign-off bench `logic`, rows `logic_bench` and `logic_reset`; also
`make rtl-test`) compiles the RTL with three Icarus benches, each with its own header:

- `tests/rtl/tb_filam_ctrl.sv`, the logic alone on a comparator stand-in with known offsets
  (`tests/cases/filam_ctrl_sar.txt`). It checks the sequence counted in CLK_CAL edges, RANGE
  from power-up at 16 CLK_S phases, ranges during calibration, skewed range changes, 00
  keeping the range, HRANGE at the taking edge, and a reset mid-search and mid-operation. It
  checks the gain trim at all 128 codes (one check a code: GA and GB one-hot on the tap
  min(GTRIM, 64)), once in reset before any clock edge and once in operation, that GA and
  GB are one-hot at every change through the run, that they select tap 64 while CAL = 1 and
  GTRIM's tap while CAL = 0. GTRIM is 40 between the two sweeps.
- `tests/rtl/tb_filam_channel.sv`, the logic around the channel model (`model/filam_channel.sv`
  on the committed parameters `model/params_tt.txt`). It runs 224 power-ups with
  seeded mismatch, the op-amp offset spread beyond both ends of the trim, at 16 CLK_S phases.
  In each, the code found must lie within one code of the model's ideal, and must equal it in at
  least 90 % of them. READY and the first hold come at their edges, and the held value is the
  model's output on HRANGE's range. It also runs range changes at 18 phases, 48 changes whose
  pins pass through 00 or 11 for 1 us to one period less 1 us, and reset at 18 points of the
  search, each followed by a full calibration. GTRIM is tied to 40: the model carries no
  gain trim.
- `tests/rtl/tb_filam_reset.sv`, unknown outputs after reset. It checks 17 times, 34 output
  bits each (GA and GB included, GTRIM held at 40 from time 0): from time 0 with RANGE and
  COMP unknown and no clock edge, with the clocks running, mid-operation and mid-search, and
  after each release.

Run on this RTL, 2026-12-23 (`make rtl-test`): `failures = 0`, `unknown_outputs = 0`
(1450 and 1912 checks passed in the first two benches; 1450 is 1190 before the gain trim, plus
2 x 128 codes and 4 checks). On the correct logic every power-up of the channel bench ends on
the model's ideal code. Two planted faults, each run by hand on a copy of the tree with
`patch -p1` and `bash scripts/logic_bench.sh`:

- `tests/faults/logic_range_one_sample.patch` takes a range code from one CLK_S sample. With
  it the bench reads `failures = 122`: a change is taken one hold early, and a glitch code 11
  reaches RSEL and HRANGE.
- `tests/faults/logic_gtrim_no_clamp.patch` drops the clamp to tap 64. With it the bench
  reads `failures = 128`: 63 codes (65 to 127) in each of the two sweeps, where codes 65 to 71
  select GB lines 1 to 7 in group 8 and codes 72 to 127 leave every GA line low, and the
  one-hot monitor's and the tap-while-calibrating checks (run on a patched copy, 2026-12-23
  16:46 UTC).

`benches/ctrl_cosim.sp` runs the logic alone inside ngspice, as the channel benches do: clocks
and reset from pulse sources through 1 kOhm into 10 fF with 5 ns edges (CLK_CAL as in the
channel fixture, CLK_S rising first at 30 us, RST_N released at 50 us), RANGE = 01, and on COMP
a bench comparator model (the deck's B-sources) whose output balances at TRIM = 38.2 while
CAL = 1. Expected: trim_code 38, READY at 660 us, the first hold at 730 us (the first CLK_S
fall after READY). Run: `signoff sim signoff/filam.toml ctrl_cosim --corner tt`, 2026-12-23,
the RTL in Icarus with the bench comparator model (no analog block): `trim_code = 38`,
`ready_us = 660.008`, `first_hold_us = 730.008`.

The d_cosim subcircuit `benches/lib/filam_ctrl_cosim.inc` does not carry GTRIM, GA and GB yet.
Run on the RTL with the gain trim, 2026-12-23, the same command printed the same three
figures (the new ports come last, so the others keep their order; nothing drives GTRIM), but
ngspice warns of mismatched port counts (inputs 6 / 13, outputs 17 / 34) and `signoff sim`
fails the bench on that warning (exit 1). Every bench through that subcircuit fails so until
it and the channel's netlist carry the three ports; the sign-off was not run on this RTL.
