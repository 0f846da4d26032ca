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
  Tried and not taken: ngspice's xtrtol = 7 (the time-step control that XSPICE devices
  otherwise cut to 1) ran the channel 30 % faster but moved its calibrated code from 31 to 32 at
  1 uA, tt, against a reference at reltol 1e-4 and a 100 ns step that kept 31; xtrtol = 3 moved
  the gain by 0.013 % where the committed step moves it by 0.003 %. A DC sweep for model_tap
  (`model_tap_dc_sweep.md`).
- Run: `.ci/run` on a clean clone of c27c5b5 (before the store), 8 cores, 2026-12-24 00:26 to
  00:57 UTC: 31 minutes, 184 CPU-minutes (user + system of the whole run, `/usr/bin/time`).
  The run on two cores is in the README's results.
