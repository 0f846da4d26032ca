#!/usr/bin/env python3
"""Datasheet curves of the channel from the run logs of the slope bench.

benches/slope.sp prints, in its run.log, the nine held values A..I and VREF:

    held values A..I: 0.559975 0.689457 ... V, VREF 0.5 V

    python3 scripts/channel_plots.py --run CORNER=RUNLOG [--run ...] --out doc/datasheet

writes channel_transfer.png (V_HOLD - V_REF against IPH, one trace a corner) and
channel_slope.png (each half-decade pair's |slope - 1|). A missing or garbled log is an error.
"""
import argparse
import math
import os
import re
import sys

# The nine points of the slope bench: photocurrent (A) and nominal range resistor (Ohm).
POINTS = [
    ("A", 10e-9, 1.5e6), ("B", 31.6e-9, 1.5e6), ("C", 100e-9, 1.5e6),
    ("D", 100e-9, 1.5e5), ("E", 316e-9, 1.5e5), ("F", 1e-6, 1.5e5),
    ("G", 1e-6, 1.5e4), ("H", 3.16e-6, 1.5e4), ("I", 10e-6, 1.5e4),
]
# The ten half-decade pairs, each change of range included.
PAIRS = ["AB", "BC", "BD", "CE", "DE", "EF", "EG", "FH", "GH", "HI"]

_HELD = re.compile(r"held values A\.\.I:((?:\s+\S+){9})\s+V, VREF\s+(\S+)\s+V")


def read_held(path):
    """Return (held values A..I, VREF) in volts from a slope bench log."""
    with open(path) as f:
        text = f.read()
    found = _HELD.findall(text)
    if not found:
        raise ValueError(f"{path}: no 'held values A..I' line")
    fields, vref = found[-1]
    try:
        held = [float(x) for x in fields.split()]
        vref = float(vref)
    except ValueError as e:
        raise ValueError(f"{path}: garbled held values: {e}") from None
    if any(math.isnan(v) for v in held + [vref]):
        raise ValueError(f"{path}: held value is not a number")
    return held, vref


def slopes(held, vref):
    """Log-log slope of each pair: ln((Vb-VREF)/(Va-VREF) * Ra/Rb) / ln(Ib/Ia)."""
    idx = {p[0]: i for i, p in enumerate(POINTS)}
    out = {}
    for pair in PAIRS:
        a, b = (POINTS[idx[c]] for c in pair)
        va, vb = held[idx[pair[0]]] - vref, held[idx[pair[1]]] - vref
        if va <= 0 or vb <= 0:
            raise ValueError(f"pair {pair}: held value at or below VREF")
        out[pair] = math.log(vb / va * a[2] / b[2]) / math.log(b[1] / a[1])
    return out


def dev_pct(sl):
    """Worst |slope - 1| in percent, and the pair that gives it."""
    pair = max(sl, key=lambda k: abs(sl[k] - 1))
    return 100 * abs(sl[pair] - 1), pair


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", action="append", required=True, metavar="CORNER=RUNLOG")
    ap.add_argument("--out", required=True)
    args = ap.parse_args(argv)
    runs = []
    for item in args.run:
        corner, sep, path = item.partition("=")
        if not sep or not corner or not path:
            ap.error(f"--run wants CORNER=RUNLOG, got {item!r}")
        runs.append((corner, *read_held(path)))
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    os.makedirs(args.out, exist_ok=True)
    fig, ax = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    for corner, held, vref in runs:
        for rng, sel in (("R1", "ABC"), ("R2", "DEF"), ("R3", "GHI")):
            xs = [p[1] for p in POINTS if p[0] in sel]
            ys = [held[i] - vref for i, p in enumerate(POINTS) if p[0] in sel]
            ax.loglog(xs, ys, "o-", label=f"{corner} {rng}")
    ax.set_xlabel("IPH (A)")
    ax.set_ylabel("V_HOLD - V_REF (V)")
    ax.set_title("Held output against photocurrent (schematic)")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=6, ncol=3)
    fig.tight_layout()
    fig.savefig(os.path.join(args.out, "channel_transfer.png"))
    fig, ax = plt.subplots(figsize=(5.5, 3.2), dpi=110)
    width = 0.8 / len(runs)
    for k, (corner, held, vref) in enumerate(runs):
        sl = slopes(held, vref)
        ax.bar([i + k * width for i in range(len(PAIRS))],
               [100 * abs(sl[p] - 1) for p in PAIRS], width, label=corner)
    ax.axhline(4, color="r", lw=1, label="limit 4 %")
    ax.set_xticks([i + 0.4 - width / 2 for i in range(len(PAIRS))], PAIRS)
    ax.set_ylabel("|slope - 1| (%)")
    ax.set_title("Log-log slope of each half-decade pair (schematic)")
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(args.out, "channel_slope.png"))
    for corner, held, vref in runs:
        d, pair = dev_pct(slopes(held, vref))
        print(f"{corner}: dev_pct = {d:.4f} (pair {pair})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
