#!/usr/bin/env python3
"""Datasheet plot of the gain trim: the gain at TAP on R2 against GTRIM at each corner.

benches/tia_ladder.sp prints one line a code, "code N: gain G Ohm" (4 x the transimpedance
from SUM to TAP on R2), in each run's run.log.

    python3 scripts/gtrim_plots.py --corner tt=RUN --corner ss_cold=RUN ... --out doc/datasheet

RUN is a run folder of bench tia_ladder (holding run.log). A missing or garbled record is an
error.
"""
import argparse
import os
import re

N_CODES = 65
TARGET_KOHM = 600.0
_LINE = re.compile(r"^code (\d+): gain (\S+) Ohm\s*$")


def read_ladder(text):
    """The 65 gains in kOhm, code 0 first, from a tia_ladder log."""
    gains = {}
    for line in text.splitlines():
        m = _LINE.match(line.strip())
        if m:
            gains[int(m.group(1))] = float(m.group(2)) / 1e3
    if sorted(gains) != list(range(N_CODES)):
        raise ValueError(f"expected codes 0..{N_CODES - 1}, found {len(gains)}")
    return [gains[c] for c in range(N_CODES)]


def steps_pct(gains):
    """Each step between neighbouring codes, % of the lower code's gain."""
    if len(gains) != N_CODES:
        raise ValueError(f"expected {N_CODES} gains, got {len(gains)}")
    return [100.0 * (gains[c + 1] / gains[c] - 1.0) for c in range(N_CODES - 1)]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", action="append", default=[], metavar="NAME=RUN")
    ap.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    if not a.corner:
        ap.error("at least one --corner NAME=RUN")
    curves = []
    for spec in a.corner:
        name, _, run = spec.partition("=")
        if not run:
            ap.error(f"--corner {spec!r}: expected NAME=RUN")
        with open(os.path.join(run, "run.log")) as f:
            curves.append((name, read_ladder(f.read())))

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    os.makedirs(a.out, exist_ok=True)
    fig, (ax, ax2) = plt.subplots(1, 2, figsize=(9, 3.4))
    for name, g in curves:
        ax.plot(range(N_CODES), g, label=name)
        ax2.plot(range(N_CODES - 1), steps_pct(g), label=name)
    ax.axhline(TARGET_KOHM, color="k", lw=0.8, ls="--")
    ax.set_xlabel("GTRIM code")
    ax.set_ylabel("gain at TAP, 1 uA on R2 (kOhm)")
    ax.legend(fontsize=8)
    ax.grid(alpha=0.3)
    ax2.axhline(0.75, color="k", lw=0.8, ls="--")
    ax2.set_xlabel("GTRIM code (step to the next)")
    ax2.set_ylabel("step (% of gain)")
    ax2.grid(alpha=0.3)
    fig.tight_layout()
    path = os.path.join(a.out, "gtrim_gain.png")
    fig.savefig(path, dpi=90)
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
