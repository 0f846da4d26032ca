# filam_ctrl — calibration, range and sample-timing logic

Module `filam_ctrl` in `rtl/filam_ctrl.sv`, synthesisable SystemVerilog. It runs the
channel's start-up calibration (the trim search through the comparator), takes the user's
range at hold edges and drives the sample-and-hold. In the channel benches it runs in Icarus
inside ngspice through XSPICE d_cosim (`benches/lib/filam_ctrl_cosim.inc`).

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

The signal conventions between the logic and the analog blocks are in `doc/interfaces.md`.

## Sequence

Counted in CLK_CAL rising edges k after the synchronised release of reset:

| k | What happens |
|---|---|
| 0 | STUP = 1 from reset on |
| 1 | CAL = PRE_EN = SAMPLE = 1, RSEL = R1, TRIM = 100000 |
| 1 to 5 | settle (4 cycles) |
| 4 | STUP = 0: the input start-up ends, seven periods before the release |
| 5 to 11 | 6-bit search, MSB first: a trial bit is set at k, STROBE is 1 from the next falling edge to k + 1, and at k + 1 COMP decides (1 = keep, 0 = clear) |
| 11 | CAL = PRE_EN = 0 (the last decision at the same edge) |
| 11 to 15 | release (4 cycles), SAMPLE still 1 |
| 15 | READY = 1 |

From the first CLK_S falling edge after READY (the first calibrated hold) SAMPLE = CLK_S.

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

## Verification

`scripts/logic_bench.sh` (sign-off bench `logic`, rows `logic_bench` and `logic_reset`; also
`make rtl-test`) compiles the RTL with three Icarus benches, each with its own header:

- `tests/rtl/tb_filam_ctrl.sv`, the logic alone on a comparator stand-in with known offsets
  (`tests/cases/filam_ctrl_sar.txt`). It checks the sequence counted in CLK_CAL edges, RANGE
  from power-up at 16 CLK_S phases, ranges during calibration, skewed range changes, 00
  keeping the range, HRANGE at the taking edge, and a reset mid-search and mid-operation.
- `tests/rtl/tb_filam_channel.sv`, the logic around the channel model (`model/filam_channel.sv`
  on the committed parameters `model/params_tt.txt`). It runs 224 power-ups with
  seeded mismatch, the op-amp offset spread beyond both ends of the trim, at 16 CLK_S phases.
  In each, the code found must lie within one code of the model's ideal, and must equal it in at
  least 90 % of them. READY and the first hold come at their edges, and the held value is the
  model's output on HRANGE's range. It also runs range changes at 18 phases, 48 changes whose
  pins pass through 00 or 11 for 1 us to one period less 1 us, and reset at 18 points of the
  search, each followed by a full calibration.
- `tests/rtl/tb_filam_reset.sv`, unknown outputs after reset. It checks 17 times, 17 output
  bits each: from time 0 with RANGE and COMP unknown and no clock edge, with the clocks
  running, mid-operation and mid-search, and after each release.

Run on this RTL, 2026-12-23 (`make rtl-test`): `failures = 0`, `unknown_outputs = 0`
(1148 and 1912 checks passed in the first two benches). On the correct logic every power-up of
the channel bench ends on the model's ideal code. The planted fault
`tests/faults/logic_range_one_sample.patch` takes a range code from one CLK_S sample. With it
the bench reads `failures = 122`: a change is taken one hold early, and a glitch code 11 reaches
RSEL and HRANGE.

`benches/ctrl_cosim.sp` runs the logic alone inside ngspice, as the channel benches do: clocks
and reset from pulse sources through 1 kOhm into 10 fF with 5 ns edges (CLK_CAL as in the
channel fixture, CLK_S rising first at 30 us, RST_N released at 50 us), RANGE = 01, and on COMP
a bench comparator model (the deck's B-sources) whose output balances at TRIM = 38.2 while
CAL = 1. Expected: trim_code 38, READY at 660 us, the first hold at 730 us (the first CLK_S
fall after READY). Run: `signoff sim signoff/filam.toml ctrl_cosim --corner tt`, 2026-12-23,
the RTL in Icarus with the bench comparator model (no analog block): `trim_code = 38`,
`ready_us = 660.008`, `first_hold_us = 730.008`.
