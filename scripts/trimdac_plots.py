#!/usr/bin/env python3
"""Datasheet plots of filam_trimdac from the code records of its benches.

benches/trimdac.sp and benches/trimdac_mc.sp leave codes.txt in each run's folder: the
differential output I(FA) - I(FB) at every code 0..63, as ngspice prints a vector.

    python3 scripts/trimdac_plots.py --corner tt=RUN --corner ss_cold=RUN ... \
        --samples MCDIR --out doc/datasheet

RUN is a run folder of bench trimdac (holding codes.txt); MCDIR holds one folder per
mismatch sample of bench trimdac_mc. A missing or garbled record is an error.
"""
import argparse
import os
import sys

N_CODES = 64


def read_codes(path):
    """Return the 64 values of I(FA) - I(FB) in amperes from an ngspice vector print."""
    values = {}
    with open(path) as f:
        for line in f:
            parts = line.split()
            if len(parts) != 2 or not parts[0].isdigit():
                continue
            values[int(parts[0])] = float(parts[1])
    if sorted(values) != list(range(N_CODES)):
        raise ValueError(f"{path}: expected codes 0..{N_CODES - 1}, found {len(values)}")
    return [values[k] for k in range(N_CODES)]


def linearity(dif):
    """DNL per step (63 values) and endpoint INL per code (64 values), in LSB."""
    if len(dif) != N_CODES:
        raise ValueError(f"expected {N_CODES} codes, got {len(dif)}")
    lsb = (dif[-1] - dif[0]) / (N_CODES - 1)
    if lsb <= 0:
        raise ValueError("output does not rise with code (sign or wiring)")
    dnl = [(dif[k] - dif[k - 1]) / lsb - 1 for k in range(1, N_CODES)]
    inl = [(dif[k] - dif[0] - k * lsb) / lsb for k in range(N_CODES)]
    return lsb, dnl, inl


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", action="append", default=[], metavar="NAME=RUN")
    ap.add_argument("--samples", metavar="MCDIR")
    ap.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    if not a.corner:
        ap.error("at least one --corner NAME=RUN")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    os.makedirs(a.out, exist_ok=True)
    codes = list(range(N_CODES))

    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6.4, 6.0), sharex=True)
    for item in a.corner:
        name, _, run = item.partition("=")
        dif = read_codes(os.path.join(run, "codes.txt"))
        lsb, dnl, inl = linearity(dif)
        ax1.plot(codes, [d * 1e9 for d in dif], ".-", ms=3, label=f"{name} (LSB {lsb * 1e9:.2f} nA)")
        ax2.plot(codes[1:], dnl, ".-", ms=3, label=name)
    ax1.set_ylabel("I(FA) - I(FB) [nA]")
    ax1.set_title("filam_trimdac transfer, schematic, no mismatch")
    ax1.grid(True, alpha=0.3)
    ax1.legend(fontsize=8)
    ax2.set_ylabel("DNL [LSB]")
    ax2.set_xlabel("code")
    ax2.grid(True, alpha=0.3)
    ax2.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(a.out, "trimdac_transfer.png"), dpi=90)
    plt.close(fig)

    if a.samples:
        runs = sorted(d for d in os.listdir(a.samples) if os.path.isdir(os.path.join(a.samples, d)))
        if not runs:
            raise SystemExit(f"{a.samples}: no sample folders")
        fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(9.0, 3.6), gridspec_kw={"width_ratios": [2, 1]})
        worst = []
        for d in runs:
            _, dnl, _ = linearity(read_codes(os.path.join(a.samples, d, "codes.txt")))
            worst.append(max(abs(x) for x in dnl))
            ax1.plot(codes[1:], dnl, "-", lw=0.6, alpha=0.6)
        ax1.axhline(0.5, color="k", ls="--", lw=0.8)
        ax1.axhline(-0.5, color="k", ls="--", lw=0.8)
        ax1.set_xlabel("code step k-1 -> k")
        ax1.set_ylabel("DNL [LSB]")
        ax1.set_title(f"{len(runs)} mismatch samples at tt, schematic")
        ax1.grid(True, alpha=0.3)
        ax2.hist(worst, bins=10)
        ax2.axvline(0.5, color="k", ls="--", lw=0.8)
        ax2.set_xlabel("worst |DNL| [LSB]")
        ax2.set_ylabel("samples")
        fig.tight_layout()
        fig.savefig(os.path.join(a.out, "trimdac_dnl_mc.png"), dpi=90)
        plt.close(fig)
        print(f"samples = {len(worst)}  worst = {max(worst):.4f}  mean = {sum(worst) / len(worst):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
