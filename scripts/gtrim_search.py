#!/usr/bin/env python3
"""The production test's gain trim: find GTRIM with a known 1 uA on R2 (doc/datasheet/tia.md,
Absolute gain).

As a sign-off command bench (signoff/filam.toml, bench "gtrim") it runs at each corner in
$SIGNOFF_DIR, simulating benches/gtrim.sp (the channel's blocks, static, S/H tracking) through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST at each code it tries:

    python3 scripts/gtrim_search.py

The search is the one production test runs: successive approximation over GTRIM's seven bits,
MSB first, keeping a bit while the gain at 1 uA on R2 stays at or below 600 kOhm (the gain rises
with the code), then the two neighbouring codes compared, so that it returns the code nearest
600 kOhm and not the one below it (design review P3). Codes above 64 select tap 64. Prints
gtrim_code, gain_r2_kohm, gain_r1_kohm, gain_r3_kohm at that code, err_r2_pct (against
600 kOhm), err_r1_pct (against 6 MOhm) and err_r3_pct (against 60 kOhm), each the magnitude,
and trials (codes tried). Each trial simulates R2 alone; the code found is simulated once more
on every range. Exits non-zero when a simulation fails or a figure can't be read.
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_bench as mb  # noqa: E402

TARGET_KOHM = 600.0          # 1 uA on R2: 4 x 150 kOhm
NOMINAL_KOHM = {1: 6000.0, 2: 600.0, 3: 60.0}
BITS = 7
TOP_TAP = 64                 # codes above it select tap 64 (rtl/filam_ctrl.sv)


def tap_of(code):
    """The tap a code selects."""
    if not 0 <= code < (1 << BITS):
        raise ValueError(f"GTRIM code {code!r} outside 0 .. {(1 << BITS) - 1}")
    return min(code, TOP_TAP)


def search(gain_of, target=TARGET_KOHM):
    """The nearest code to target: successive approximation over BITS bits (keep a bit while
    gain_of(code) <= target), then the found code against the next one up. gain_of(tap) -> kOhm
    must rise with the tap. Returns the tap."""
    code = 0
    for b in reversed(range(BITS)):
        trial = code | (1 << b)
        if gain_of(tap_of(trial)) <= target:
            code = trial
    low = tap_of(code)
    if low == TOP_TAP or gain_of(low) > target:
        return low                      # the span's end: no neighbour on the far side
    high = low + 1
    return high if abs(gain_of(high) - target) < abs(gain_of(low) - target) else low


def error_pct(gain, nominal):
    return abs(100.0 * (gain / nominal - 1.0))


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--out", help="work folder (default: $SIGNOFF_DIR)")
    a = ap.parse_args()
    folder = a.out or os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        sys.exit("gtrim_search: SIGNOFF_DIR (or --out), SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    figures = {}

    def gain_r2(tap):
        if tap not in figures:
            figures[tap] = mb.simulate("gtrim_r2", header, netlist, folder,
                                       {"gtrim": tap, "r2_only": 1}, run_name=f"gtrim_{tap}")
            print(f"code {tap}: gain on R2 {figures[tap]['gain_kohm_r2']:.3f} kOhm", flush=True)
        return figures[tap]["gain_kohm_r2"]

    try:
        tap = search(gain_r2)
        g = mb.simulate("gtrim", header, netlist, folder, {"gtrim": tap, "r2_only": 0},
                        run_name=f"gtrim_{tap}_all")
        if abs(g["gain_kohm_r2"] - figures[tap]["gain_kohm_r2"]) > 1e-4 * TARGET_KOHM:
            raise RuntimeError(f"code {tap}: R2's gain {g['gain_kohm_r2']} on every range, "
                               f"{figures[tap]['gain_kohm_r2']} alone")
    except (RuntimeError, ValueError, OSError) as e:
        sys.exit(f"gtrim_search: {e}")
    print(f"gtrim_code = {tap}")
    for k in (1, 2, 3):
        print(f"gain_r{k}_kohm = {g[f'gain_kohm_r{k}']:.4f}")
    for k in (1, 2, 3):
        print(f"err_r{k}_pct = {error_pct(g[f'gain_kohm_r{k}'], NOMINAL_KOHM[k]):.4f}")
    print(f"trials = {len(figures)}")


if __name__ == "__main__":
    main()
