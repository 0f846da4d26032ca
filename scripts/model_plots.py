#!/usr/bin/env python3
"""Datasheet curves of the channel from the model's records and the transistor runs.

    python3 scripts/model_plots.py --model DIR [--slope RUNLOG] [--offset DIR]
                                   [--startup FILE] --out DIR

  --model DIR     a model run's folder (sweep.txt, cal.txt: scripts/model_bench.py)
                  -> model_transfer.png (transfer and |slope - 1| over the full sweep),
                     cal_record.png (code at each step of the search, residuals)
  --slope RUNLOG  benches/slope.sp's run.log: the transistor points on model_transfer.png
  --offset DIR    a mismatch run of benches/offset.sp (folders *_sample_N/run.log)
                  -> offset_hist.png (before and after calibration, R1 and R3)
  --startup FILE  startup.txt that benches/channel.sp writes -> startup.png

A missing or garbled input is an error.
"""
import argparse
import glob
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import channel_plots as cp  # noqa: E402
import model_figures as mf  # noqa: E402


def slope_along(rec):
    """|slope - 1| in % of every half-decade pair of the sweep -> [(iph at the pair's
    middle, pct, crosses a change of range)]."""
    out = []
    for (k1, n1), (i1, v1) in sorted(rec.items()):
        for (k2, n2), (i2, v2) in sorted(rec.items()):
            if n2 != n1 + 10:
                continue
            one = {(k1, n1): (i1, v1), (k2, n2): (i2, v2)}
            pct, _ = mf.worst_half_decade(one)
            out.append((math.sqrt(i1 * i2), pct, k1 != k2))
    if not out:
        raise ValueError("no half-decade pairs in the sweep")
    return out


def read_offsets(folder):
    """Signed offsets of every sample of an offset mismatch run -> dict of lists (nA)."""
    logs = sorted(glob.glob(os.path.join(folder, "*_sample_*", "run.log")))
    if not logs:
        raise ValueError(f"{folder}: no *_sample_*/run.log")
    names = ["raw_r1_na", "raw_r3_na", "r1_signed_na", "r3_signed_na"]
    out = {n: [] for n in names}
    for log in logs:
        with open(log) as f:
            figs = mf.read_figures(f.read(), names)
        for n in names:
            out[n].append(figs[n])
    return out


def read_startup(path):
    """wrdata columns (time, value) x 7 -> dict of lists: t, vdd, ready, sample, cal, out,
    hold, vref."""
    names = ["vdd", "ready", "sample", "cal", "out", "hold", "vref"]
    data = {n: [] for n in ["t"] + names}
    with open(path) as f:
        for line in f:
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * len(names):
                raise ValueError(f"{path}: garbled line {line.strip()!r}")
            vals = [float(x) for x in fields]
            data["t"].append(vals[0])
            for i, n in enumerate(names):
                data[n].append(vals[2 * i + 1])
    if not data["t"]:
        raise ValueError(f"{path}: empty")
    return data


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--model", required=True)
    ap.add_argument("--slope")
    ap.add_argument("--offset")
    ap.add_argument("--startup")
    ap.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    with open(os.path.join(a.model, "sweep.txt")) as f:
        rec = mf.read_sweep(f.read())
    with open(os.path.join(a.model, "cal.txt")) as f:
        cal = mf.read_cal(f.read())
    held = cp.read_held(a.slope) if a.slope else None
    offsets = read_offsets(a.offset) if a.offset else None
    start = read_startup(a.startup) if a.startup else None

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    os.makedirs(a.out, exist_ok=True)

    # transfer and slope over the full sweep
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(5.5, 5.6), dpi=110, sharex=True)
    for k in (1, 2, 3):
        pts = sorted(v for (kk, _), v in rec.items() if kk == k)
        ax1.loglog([p[0] for p in pts], [p[1] for p in pts], "-", label=f"model R{k}")
    if held:
        values, vref = held
        for rng, sel in (("R1", "ABC"), ("R2", "DEF"), ("R3", "GHI")):
            xs = [p[1] for p in cp.POINTS if p[0] in sel]
            ys = [values[i] - vref for i, p in enumerate(cp.POINTS) if p[0] in sel]
            ax1.loglog(xs, ys, "ko", ms=4, label="transistors" if rng == "R1" else None)
    ax1.set_ylabel("V_HOLD - V_REF (V)")
    ax1.grid(True, which="both", alpha=0.3)
    ax1.legend(fontsize=7)
    ax1.set_title("Transfer and half-decade slope, 10 nA to 10 uA")
    along = slope_along(rec)
    ax2.semilogx([x for x, _, c in along if not c], [p for _, p, c in along if not c], ".",
                 ms=3, label="model, one range")
    ax2.semilogx([x for x, _, c in along if c], [p for _, p, c in along if c], "^", ms=4,
                 label="model, across a change of range")
    if held:
        sl = cp.slopes(*held)
        xs = {"A": 10e-9, "B": 31.6e-9, "C": 100e-9, "D": 100e-9, "E": 316e-9, "F": 1e-6,
              "G": 1e-6, "H": 3.16e-6, "I": 10e-6}
        ax2.semilogx([math.sqrt(xs[p[0]] * xs[p[1]]) for p in cp.PAIRS],
                     [100 * abs(sl[p] - 1) for p in cp.PAIRS], "ko", ms=4, label="transistors")
    ax2.axhline(4, color="r", lw=1, label="limit 4 %")
    ax2.set_xlabel("IPH (A), pair's geometric middle")
    ax2.set_ylabel("|slope - 1| (%)")
    ax2.grid(True, which="both", alpha=0.3)
    ax2.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(a.out, "model_transfer.png"))
    plt.close(fig)

    # calibration record
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(7.5, 3.2), dpi=110)
    for r in cal[:40]:
        ax1.plot(range(1, 8), r["steps"] + [r["code"]], "-", lw=0.7, alpha=0.7)
    ax1.set_xlabel("search step (7: final code)")
    ax1.set_ylabel("TRIM code")
    ax1.set_title(f"Search, first 40 of {len(cal)} draws", fontsize=9)
    ax2.hist([r["r1_na"] for r in cal], bins=40, alpha=0.7, label="R1")
    ax2.hist([r["r3_na"] / 60.0 for r in cal], bins=40, alpha=0.7, label="R3 / 60 (limits: R1 1 nA, R3 60 nA)")
    ax2.set_xlabel("residual at the input (nA)")
    ax2.set_title("Offset after calibration (model)", fontsize=9)
    ax2.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(a.out, "cal_record.png"))
    plt.close(fig)

    if offsets:
        fig, axs = plt.subplots(1, 2, figsize=(7.5, 3.0), dpi=110)
        axs[0].hist(offsets["r1_signed_na"], bins=15, label="after")
        axs[0].set_xlabel("R1 offset at the input (nA); limit +-1")
        axs[1].hist(offsets["r3_signed_na"], bins=15, label="after")
        axs[1].set_xlabel("R3 offset at the input (nA); limit +-60")
        for ax in axs:
            ax.set_ylabel("samples")
        fig.suptitle(f"Offset after calibration, {len(offsets['r1_signed_na'])} mismatch samples "
                     "(transistors, tt)", fontsize=9)
        fig.tight_layout()
        fig.savefig(os.path.join(a.out, "offset_hist.png"))
        plt.close(fig)

    if start:
        fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6.0, 4.6), dpi=110, sharex=True)
        t = [x * 1e6 for x in start["t"]]
        ax1.plot(t, start["vdd"], label="VDD")
        ax1.plot(t, start["cal"], label="CAL")
        ax1.plot(t, start["ready"], label="READY")
        ax1.plot(t, start["sample"], lw=0.6, label="SAMPLE")
        ax1.set_ylabel("V")
        ax1.legend(fontsize=7, ncol=4)
        ax2.plot(t, start["out"], label="OUT")
        ax2.plot(t, start["hold"], label="HOLD")
        ax2.plot(t, start["vref"], label="VREF")
        ax2.set_ylim(0, 1.4)
        ax2.set_xlabel("time from the supply ramp (us)")
        ax2.set_ylabel("V")
        ax2.legend(fontsize=7)
        fig.suptitle("Start-up at 1 uA on R2 (transistors, tt)", fontsize=9)
        fig.tight_layout()
        fig.savefig(os.path.join(a.out, "startup.png"))
        plt.close(fig)
    return 0


if __name__ == "__main__":
    sys.exit(main())
