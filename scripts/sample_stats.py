#!/usr/bin/env python3
"""Statistics of figures over the mismatch samples of one bench run (the block mismatch runs
that tests/cases/model_mismatch.txt cites).

    python3 scripts/sample_stats.py RUN_DIR/spec/BENCH CORNER FIGURE ... [--diff A-B ...]

reads every CORNER_sample_N/run.log under the bench's folder of a `signoff sim ... --samples N`
run and prints, for each figure (and each difference A - B, sample by sample), the count, mean
and sigma (n - 1) as 'name_mean = x' and 'name_sigma = x' lines. Fails when a sample's log lacks
a figure, when a sample number is missing from the sequence, or when fewer than two samples ran.
"""
import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_figures as mf  # noqa: E402


def sample_logs(bench_dir, corner):
    """{sample number: log text} of CORNER_sample_N/run.log; the numbers must run 1..N."""
    logs = {}
    for name in os.listdir(bench_dir):
        m = re.fullmatch(rf"{re.escape(corner)}_sample_(\d+)", name)
        if m:
            path = os.path.join(bench_dir, name, "run.log")
            with open(path) as f:
                logs[int(m.group(1))] = f.read()
    if len(logs) < 2:
        raise ValueError(f"{len(logs)} samples at {corner} in {bench_dir}: a sigma needs two")
    if sorted(logs) != list(range(1, len(logs) + 1)):
        raise ValueError(f"samples missing from the sequence in {bench_dir}: {sorted(logs)}")
    return logs


def stats(logs, figures, diffs=()):
    """{name: (n, mean, sigma)} for each figure and each difference 'A-B'."""
    pairs = [d.split("-", 1) for d in diffs]
    for p in pairs:
        if len(p) != 2 or not all(p):
            raise ValueError(f"a difference is A-B: {'-'.join(p)!r}")
    need = sorted(set(figures) | {x for p in pairs for x in p})
    values = {n: [] for n in need}
    for k in sorted(logs):
        try:
            f = mf.read_figures(logs[k], need)
        except ValueError as e:
            raise ValueError(f"sample {k}: {e}")
        for n in need:
            values[n].append(f[n])
    out = {}
    for n in figures:
        out[n] = (len(values[n]),) + mf.mean_sigma(values[n])
    for a, b in pairs:
        d = [x - y for x, y in zip(values[a], values[b])]
        out[f"{a}-{b}"] = (len(d),) + mf.mean_sigma(d)
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("bench_dir")
    ap.add_argument("corner")
    ap.add_argument("figures", nargs="+")
    ap.add_argument("--diff", action="append", default=[], help="A-B, sample by sample")
    a = ap.parse_args()
    try:
        res = stats(sample_logs(a.bench_dir, a.corner), a.figures, a.diff)
    except (ValueError, OSError) as e:
        sys.exit(f"sample_stats: {e}")
    for name, (n, m, s) in res.items():
        key = name.replace("-", "_minus_")
        print(f"# {name}: {n} samples")
        print(f"{key}_mean = {m:.6g}")
        print(f"{key}_sigma = {s:.6g}")


if __name__ == "__main__":
    main()
