# CI over its CPU budget after the gain trim

- Symptom: `.ci/run` on a clean clone of the gain-trimmed channel, empty HOME, 2026-12-23 21:44
  to 22:35 UTC, passed (every configuration SIGNOFF PASS) but took 51 minutes on 8 cores and
  312 CPU-minutes of machine busy time (read from /proc/stat), against the project's 150: on a
  2-core machine it would not finish in CI's 120 minutes. Before the trim the same run took 70.
- Cause: the ladder's tap tree and string put 296 transistors, 152 resistors and ~2,000
  extracted capacitors in the transimpedance core (4,392 circuit equations for the channel), so a
  channel transient took about 70 s a current at tt where it took 23 s; and the benches did work
  twice or for nothing: the benches model and model_agree each ran every block deck at each
  corner, and the planted model faults reran a channel transient at each corner that their rows
  do not read; the loop benches reloaded the circuit at each point (alterparam and reset,
  3.6 s each); model_sh ran six 205 us transients at a 100 ns largest step; the dark-start
  runs (20 of the offset bench's 30) ran to hold 8 where their row reads hold 4; each trial of
  the gain-trim search simulated all three ranges.
- Fix, every figure kept (each change checked against the figures before it at tt):
  - KLU in the channel fixture, the model decks, the loop benches and tia_ladder (the same
    figures to every printed digit in the channel, offset and loop benches, to 1e-5 in the
    model decks), noopiter where every operating point needs gmin stepping;
  - loop_tia, loop_input and tia_ladder alter their sources in place of alterparam and reset;
  - model_sh: its pedestal runs at a 1 us largest step (the same within 3 uV), R1's four ADC
    runs stop 1 us after the edge at 100 ns (at 1 us, adc_lo_r1_mv moved from 0.206 to 0.289 mV,
    so they keep 100 ns);
  - dark_start_r1 runs the offset bench with holds = 4;
  - the gain-trim search's trials simulate R2 alone, the code found all three ranges;
  - the benches model (the agreement at 10 nA, 1 uA and 10 uA) and model_records (the records,
    no channel transient, which the faults rerun) share the block decks at a corner through a
    content-keyed store (`scripts/sim_cache.py`).
  The store's first key took in the netlist's and header's comment lines, and signoff writes
  each bench's name into its netlist's first comment line: `model` and `model_records` never
  shared a deck (no `cached_from.txt` in a tt run of both, 2026-12-24); the key now leaves
  comment lines out (a test covers it), and the CI run below shows 6 of 6 decks shared at each
  corner.
  Tried and not taken: ngspice's xtrtol = 7 (the time-step control that XSPICE devices
  otherwise cut to 1) ran the channel 30 % faster but moved its calibrated code from 31 to 32 at
  1 uA, tt, against a reference at reltol 1e-4 and a 100 ns step that kept 31; xtrtol = 3 moved
  the gain by 0.013 % where the committed step moves it by 0.003 %. A DC sweep for model_tap
  (`model_tap_dc_sweep.md`).
  Then (e4fa4f1): the R2 jumper fault's row became model_gtrim_r1_r3, a tt row that it misses
  by 20 % (signoff reruns one corner for it, not three), comp_mc's bisection alters two sources
  in place of alterparam and reset, and offset reads R3 at hold 7 (RANGE moved before hold 4).
- Runs: `.ci/run` on clean clones with an empty HOME, each exit 0 where it ended:
  - c27c5b5, 8 cores, 2026-12-24 00:26 to 00:57 UTC: 31 minutes; `/usr/bin/time` over it gave
    184 CPU-minutes of user and system time (its /proc/stat busy time was not read).
  - bad9459, pinned to two cores (`taskset -c 0,1`): stopped after 40 minutes, 80 CPU-minutes,
    in the middle of the spec check, to run the next commit instead.
  - e4fa4f1, pinned to two cores, 2026-12-24 02:08 to 03:38 UTC: every configuration SIGNOFF
    PASS, 90 minutes, 172.5 CPU-minutes of busy time on its two cores (/proc/stat; the same as
    `/usr/bin/time`'s user and system time). Still over the 150: `signoff/pending` row
    ci_cpu_budget.
  - a7285af, 8 cores, 2026-12-24 03:49 to 04:22 UTC: every configuration SIGNOFF PASS, 33
    minutes, 200 CPU-minutes of busy time over all 8 cores (/proc/stat).
