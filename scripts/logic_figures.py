#!/usr/bin/env python3
"""Figures of the logic bench (scripts/logic_bench.sh), and the fixture's timing for it.

    python3 scripts/logic_figures.py timing FIXTURE   the plusargs +tcal_ns= +ts_ns= +ts0_ns=
                                                       +trst_ns= from FIXTURE's .param lines
    python3 scripts/logic_figures.py figures WORK_DIR  reads ctrl, channel and reset .log/.rc

Prints one "name = number" a line:

    failures          failed checks of tests/rtl/tb_filam_ctrl.sv and tb_filam_channel.sv
    unknown_outputs   unknown output bits counted by tests/rtl/tb_filam_reset.sv
    ctrl_passed, channel_passed   passed checks of the two self-checking benches

A log is read from its last line, which must be its summary ("N passed, M failed", or
"unknown_outputs = N"); the MISS lines must number M, a bench must have passed some checks, and
a non-zero exit status must come with a failure. Anything else is an error (exit 1): a check
that can't run is never a pass or a zero.
"""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_figures as mf  # noqa: E402

CHECKS = re.compile(r"^(\d+) passed, (\d+) failed$")
UNKNOWN = re.compile(r"^unknown_outputs = (\d+)$")


def _lines(text, name):
    lines = [ln.strip() for ln in text.splitlines() if ln.strip()]
    if not lines:
        raise ValueError(f"{name}: empty log")
    return lines


def read_checks(text, rc, name):
    """(passed, failed) from a self-checking bench's log and exit status."""
    lines = _lines(text, name)
    m = CHECKS.match(lines[-1])
    if not m:
        raise ValueError(f"{name}: no summary line, last line {lines[-1]!r}")
    passed, failed = int(m.group(1)), int(m.group(2))
    misses = sum(1 for ln in lines if ln.startswith("MISS"))
    if misses != failed:
        raise ValueError(f"{name}: {misses} MISS lines for {failed} failed")
    if passed == 0:
        raise ValueError(f"{name}: no check passed")
    if rc != 0 and failed == 0:
        raise ValueError(f"{name}: exit status {rc} with no failed check")
    return passed, failed


def read_unknown(text, rc, name):
    """Unknown output bits from the reset test's log and exit status."""
    lines = _lines(text, name)
    m = UNKNOWN.match(lines[-1])
    if not m:
        raise ValueError(f"{name}: no unknown_outputs line, last line {lines[-1]!r}")
    n = int(m.group(1))
    if rc != 0 and n == 0:
        raise ValueError(f"{name}: exit status {rc} with no unknown output")
    return n


def _run(folder, name):
    """(log text, exit status) of one bench run in folder."""
    with open(os.path.join(folder, name + ".log")) as f:
        text = f.read()
    with open(os.path.join(folder, name + ".rc")) as f:
        rc = f.read().strip()
    if not rc.isdigit():
        raise ValueError(f"{name}: exit status {rc!r}")
    return text, int(rc)


def figures(folder):
    ctrl_pass, ctrl_fail = read_checks(*_run(folder, "ctrl"), "ctrl")
    ch_pass, ch_fail = read_checks(*_run(folder, "channel"), "channel")
    unknown = read_unknown(*_run(folder, "reset"), "reset")
    return {"failures": ctrl_fail + ch_fail, "unknown_outputs": unknown,
            "ctrl_passed": ctrl_pass, "channel_passed": ch_pass}


def main(argv):
    if len(argv) != 3 or argv[1] not in ("timing", "figures"):
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    try:
        if argv[1] == "timing":
            with open(argv[2]) as f:
                print(" ".join(mf.timing_plusargs(f.read())))
        else:
            for k, v in figures(argv[2]).items():
                print(f"{k} = {v}")
    except (OSError, ValueError) as e:
        print(f"logic_figures: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
