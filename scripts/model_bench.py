#!/usr/bin/env python3
"""The model bench: block simulations -> parameters -> the channel model, against the
transistor channel at one or more currents.

As a sign-off command bench (signoff/filam.toml, benches "model" and "model_records") it runs
at each corner in $SIGNOFF_DIR, simulating every deck through $SIGNOFF_HEADER and $SIGNOFF_NETLIST:

    python3 scripts/model_bench.py --points 10n,1u,10u --no-records   (bench model: agreement)
    python3 scripts/model_bench.py --no-channel          (bench model_records: the records alone)

  block decks     benches/model/tia.sp, aicm.sp, sh.sp, dac.sp (the channel's blocks as the top
                  netlist connects them, benches/model/front.inc; the DAC alone at the folding
                  nodes' voltages that model_tia prints), benches/model/tap.sp (the stage and
                  its bias alone: the gain trim's taps) and benches/comp_mc.sp (no mismatch at
                  a corner): their figures become params.txt
  the model       model/filam_channel.sv run by rtl/filam_ctrl.sv (model/filam_run.sv) in
                  Icarus: each point from power-up; unless --no-records, the full sweep and the
                  calibration over --draws power-ups
  the channel     benches/channel.sp at each point, every block as transistors, on the range
                  that the channel bench selects for that current; with --no-channel, neither
                  the channel nor the model's points run

and prints, for each point on range k, error_r<k>_pct (model against transistors,
(V_HOLD - V_REF), the model running on the transistors' calibrated code), error_own_r<k>_pct
(the same on the model's own code) and trim_diff_r<k> (codes between the two calibrated
codes), with error_pct (the model's own code) for 1 uA on R2, trim_diff, the worst of the
points, and trim_diff_r13, the worse of R1's and R3's when both run; with the records,
sweep_slope_pct (the model's worst half-decade slope deviation over 10 nA to 10 uA), cal_r1_na
and cal_r3_na (worst residual over the draws), cal_code_miss, cal_gain_pct and
cal_gain_sigma_pct (the gain at 1 uA on R2 under the drawn mismatch), gtrim_r1_pct, gtrim_r2_pct,
gtrim_r3_pct and gtrim_r13_pct (the worst error of the gain after the production trim search of
scripts/gtrim_search.py over as many parts, their resistance drawn); at tt, params_tt_stale
(parameters in which model/params_tt.txt differs from this run's). With --params FILE it runs
the model alone on a parameter file (make model). Exits non-zero when a simulation fails or a
figure can't be read. A run that another bench made on the same inputs (the block decks, which
both benches run at each corner) is copied from build/sim_cache (scripts/sim_cache.py).
"""
import argparse
import concurrent.futures
import datetime
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_figures as mf  # noqa: E402
import gtrim_search as gs  # noqa: E402
import sim_cache  # noqa: E402

ROOT = os.getcwd()
# runs that the benches model and model_records both make (the block decks at a corner) are
# made once: scripts/sim_cache.py
CACHE = os.path.join(ROOT, "build", "sim_cache")
VVP = "build/rtl/filam_ctrl.vvp"
FIXTURE = "benches/lib/channel_fixture.inc"
SIGMAS = "tests/cases/model_mismatch.txt"
COMMITTED = "model/params_tt.txt"

# deck, the figures the bench reads from it
DECKS = {
    "dac": ("benches/model/dac.sp", [f"dac{c}_na_{n}" for c in (0, 1) for n in range(64)]),
    "aicm": ("benches/model/aicm.sp", ["i0_na", "ical_na"] + [f"ratio_{n}" for n in range(7)]),
    "sh": ("benches/model/sh.sp", ["ped_lo_mv", "ped_hi_mv", "drift_lo_mv", "drift_hi_mv",
                                   "sh_lo_v", "sh_hi_v", "adc_lo_r1_mv", "adc_hi_r1_mv"]),
    "comp": ("benches/comp_mc.sp", ["vos_mv", "vos_first_mv"]),
    "tia": ("benches/model/tia.sp",
            [f"{p}_{k}" for k in (1, 2, 3) for p in ("r_ohm", "a", "vos_uv", "kt_uv_na")]
            + ["vhi_v", "vlo_v", "vfa_v", "vfb_v"]),
    "tap": ("benches/model/tap.sp", [f"tapf_{t}" for t in range(65)]),
    "channel": ("benches/channel.sp", ["gain_kohm", "trim_code"]),
    "gtrim": ("benches/gtrim.sp", ["gain_kohm_r1", "gain_kohm_r2", "gain_kohm_r3"]),
    "gtrim_r2": ("benches/gtrim.sp", ["gain_kohm_r2"]),
}
# figures of a deck that are the model's parameters under another name, or not parameters
RENAMED = {"comp": {"vos_mv": "vos_cmp_mv", "vos_first_mv": "vos_cmp_first_mv"}}
NOT_PARAMS = {"vfa_v", "vfb_v"}


def range_of(iph):
    """The range that benches/channel.sp selects for a current (its .param rk): R1 below
    99 nA, R2 up to 1.05 uA, R3 above."""
    if iph <= 0:
        raise ValueError(f"no range for a current of {iph!r} A")
    return 1 if iph < 99e-9 else (2 if iph < 1.05e-6 else 3)


def inline(path):
    """The deck's lines with every .include written out (paths from the project root)."""
    out = []
    with open(path) as f:
        for line in f:
            m = re.match(r"\s*\.include\s+(\S+)", line, re.I)
            if m:
                inc = m.group(1).strip("\"'")
                out.append(f"* ---- {inc}\n")
                out += inline(inc if os.path.isabs(inc) else os.path.join(ROOT, inc))
            else:
                out.append(line)
    return out


def set_params(lines, params):
    """The deck's lines with the values of its own .param names replaced from params; returns
    (lines, the params that the deck does not define)."""
    left = dict(params)
    out = []
    for line in lines:
        if line.lower().startswith(".param"):
            def sub(m):
                if m.group(1) in params:
                    left.pop(m.group(1), None)
                    return f"{m.group(1)}={params[m.group(1)]}"
                return m.group(0)
            line = re.sub(r"(\w+)\s*=\s*(\S+)", sub, line)
        out.append(line)
    return out, left


def compose(name, deck, header, netlist, folder, params=None):
    """Write folder/name/run.sp: the deck's title, the corner's header and cells, its body,
    with params set (a deck's own .param lines are rewritten, others added after the cells)."""
    run = os.path.join(folder, name)
    os.makedirs(run, exist_ok=True)
    lines = inline(os.path.join(ROOT, deck))
    lines, extra = set_params(lines, params or {})
    body = [lines[0], f".include {header}\n", f".include {netlist}\n"]
    if extra:
        body.append(".param " + " ".join(f"{k}={v}" for k, v in extra.items()) + "\n")
    text = "".join(body + lines[1:])
    if "$ROOT/" + VVP in text:
        # the logic in d_cosim: a link in the run folder, as signoff gives its own runs
        link = os.path.join(run, os.path.basename(VVP))
        if os.path.lexists(link):
            os.unlink(link)
        os.symlink(os.path.join(ROOT, VVP), link)
        text = text.replace("$ROOT/" + VVP, os.path.basename(VVP))
    with open(os.path.join(run, "run.sp"), "w") as f:
        f.write(text)
    return run


def simulate(name, header, netlist, folder, params=None, run_name=None):
    deck, need = DECKS[name]
    run = compose(run_name or name, deck, header, netlist, folder, params)
    with open(os.path.join(run, "run.sp")) as f:
        deck_text = f.read()
    files = [os.path.join(ROOT, VVP)] if os.path.basename(VVP) in deck_text else []
    rc, _ = sim_cache.run(run, sim_cache.run_key(deck_text, header, netlist, files), CACHE)
    with open(os.path.join(run, "run.log")) as f:
        text = f.read()
    if rc != 0:
        raise RuntimeError(f"{name}: ngspice exited {rc} ({run}/run.log)")
    try:
        return mf.read_figures(text, need)
    except ValueError as e:
        raise RuntimeError(f"{name}: {e} ({run}/run.log)")


def block_params(header, netlist, folder, jobs, points):
    """Run the block decks and the channel at each point; return (params, {point: figures})."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        chans = {p: pool.submit(simulate, "channel", header, netlist, folder, {"iph": p},
                                f"channel_{p}") for p in points}
        tia = pool.submit(simulate, "tia", header, netlist, folder)
        rest = {n: pool.submit(simulate, n, header, netlist, folder)
                for n in ("sh", "aicm", "comp", "tap")}  # sh, the longest, first
        t = tia.result()
        dac = pool.submit(simulate, "dac", header, netlist, folder,
                          {"vfa_v": t["vfa_v"], "vfb_v": t["vfb_v"]})
        figs = {"tia": t, "dac": dac.result()}
        figs.update({n: f.result() for n, f in rest.items()})
        channel = {p: f.result() for p, f in chans.items()}
    params = {}
    for name in ("dac", "aicm", "tia", "sh", "comp", "tap"):
        for key in DECKS[name][1]:
            if key not in NOT_PARAMS:
                params[RENAMED.get(name, {}).get(key, key)] = figs[name][key]
    return params, channel


def write_params(path, params, corner):
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    with open(path, "w") as f:
        f.write("# Parameters of the channel model (model/filam_channel.sv), generated by\n"
                f"# scripts/model_bench.py from the block decks at corner {corner}, {stamp}.\n"
                "# Input mirror and transimpedance stage: extracted cores; the other blocks:\n"
                "# schematic. Names as the decks print them (benches/model/*.sp, comp_mc).\n")
        for k, v in params.items():
            f.write(f"{k} = {v:.9g}\n")


def run_model(params_file, folder, points, records, draws, seed, codes=None):
    """Compile and run the model: each point, again on the code given for it in codes (the
    transistors'), and unless records is false the sweep and the calibration records. Returns
    its figures."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(ROOT, FIXTURE)) as f:
        timing = mf.timing_plusargs(f.read())
    vvp = os.path.join(folder, "filam_run.vvp")
    subprocess.check_call(["iverilog", "-g2012", "-I", "model", "-o", vvp, "rtl/filam_ctrl.sv",
                           "model/filam_channel.sv", "model/filam_run.sv"], cwd=ROOT)
    common = [f"+params={os.path.abspath(params_file)}"] + timing

    def vvp_run(mode, log, *extra):
        p = subprocess.run(["vvp", "-n", vvp] + common + [f"+mode={mode}"] + list(extra),
                           cwd=ROOT, capture_output=True, text=True)
        with open(os.path.join(folder, f"{log}.log"), "w") as f:
            f.write(p.stdout + p.stderr)
        if p.returncode != 0 or "model: " not in p.stdout or "FATAL" in p.stdout + p.stderr:
            raise RuntimeError(f"model run {log} failed ({folder}/{log}.log)")
        return p.stdout

    def agree(point, k, log, *extra):
        out = vvp_run("agree", log, f"+iph={mf.spice_number(point):.6e}", f"+range={k}", *extra)
        m = re.search(r"model: agree hold_mv = (\S+) trim = (\d+) hrange = \d+ running_code = (\d+)",
                      out)
        if not m:
            raise RuntimeError(f"model run agree at {point}: no held value ({folder}/{log}.log)")
        return float(m.group(1)), int(m.group(2)), int(m.group(3))

    figs = {"points": {}}
    for point in points:
        k = range_of(mf.spice_number(point))
        mv, trim, _ = agree(point, k, f"agree_{point}")
        pt = {"range": k, "mv": mv, "trim": trim}
        if codes is not None:
            mv_at, _, running = agree(point, k, f"agree_{point}_code", f"+trim_force={codes[point]}")
            if running != codes[point]:
                raise RuntimeError(f"model run agree at {point}: ran on code {running}, not {codes[point]}")
            pt["mv_at_code"] = mv_at
        figs["points"][point] = pt
    if not records:
        return figs

    sweep = os.path.join(folder, "sweep.txt")
    vvp_run("sweep", "sweep", f"+records={sweep}")
    with open(sweep) as f:
        pct, (k1, n1, k2, n2) = mf.worst_half_decade(mf.read_sweep(f.read()))
    figs["sweep_slope_pct"] = pct
    figs["sweep_worst_at"] = f"R{k1} at point {n1} to R{k2} at point {n2} (20 points a decade from 10 nA)"

    cal = os.path.join(folder, "cal.txt")
    vvp_run("cal", "cal", f"+records={cal}", f"+draws={draws}", f"+seed={seed}",
            f"+sigmas={os.path.join(ROOT, SIGMAS)}")
    with open(cal) as f:
        recs = mf.read_cal(f.read())
    if len(recs) != draws:
        raise RuntimeError(f"model run cal: {len(recs)} records, not {draws}")
    figs["cal_r1_na"], figs["cal_r3_na"], figs["cal_code_miss"] = mf.cal_figures(recs)
    figs["cal_gain_pct"], figs["cal_gain_sigma_pct"] = mf.gain_figures(recs)
    figs["cal_draws"] = draws

    gt = os.path.join(folder, "gtrim.txt")
    vvp_run("gtrim", "gtrim", f"+records={gt}", f"+draws={draws}", f"+seed={seed}",
            f"+sigmas={os.path.join(ROOT, SIGMAS)}")
    with open(gt) as f:
        parts = mf.read_gtrim(f.read())
    if len(parts) != draws:
        raise RuntimeError(f"model run gtrim: {len(parts)} parts, not {draws}")
    trimmed = mf.gtrim_figures(parts, gs.search, gs.NOMINAL_KOHM)
    figs["gtrim_err"], figs["gtrim_lo"], figs["gtrim_hi"] = trimmed
    return figs


def stale_against_committed(params_file):
    """The names in which the committed tt parameters differ from this run's."""
    with open(os.path.join(ROOT, COMMITTED)) as f:
        committed = mf.read_params(f.read())
    with open(params_file) as f:
        fresh = mf.read_params(f.read())
    return mf.stale_params(committed, fresh)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--params", help="run the model alone on this parameter file")
    ap.add_argument("--out", help="work folder (default: $SIGNOFF_DIR)")
    ap.add_argument("--points", default="1u",
                    help="photocurrents to compare, comma-separated SPICE numbers (default 1u)")
    ap.add_argument("--no-records", action="store_true", help="no sweep and no calibration records")
    ap.add_argument("--no-channel", action="store_true",
                    help="no transistor channel and no points: the block decks and the records")
    ap.add_argument("--draws", type=int, default=1000)
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    a = ap.parse_args()
    folder = a.out or os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("model_bench: no --out and no SIGNOFF_DIR")
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    points = [] if a.no_channel else [p.strip() for p in a.points.split(",") if p.strip()]
    stale = None
    try:
        if a.no_channel and a.no_records:
            raise ValueError("--no-channel with --no-records leaves nothing to run")
        if not points and not a.no_channel:
            raise ValueError("no --points")
        ranges = [range_of(mf.spice_number(p)) for p in points]
        if len(set(ranges)) != len(ranges):
            raise ValueError(f"two points on one range: {a.points}")
        channel = None
        if a.params:
            params_file = a.params
        else:
            header = os.environ.get("SIGNOFF_HEADER")
            netlist = os.environ.get("SIGNOFF_NETLIST")
            if not header or not netlist:
                sys.exit("model_bench: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
            corner = os.environ.get("SIGNOFF_CORNER", "?")
            params, channel = block_params(header, netlist, folder, a.jobs, points)
            params_file = os.path.join(folder, "params.txt")
            write_params(params_file, params, corner)
            if corner == "tt" and not a.no_records:
                stale = stale_against_committed(params_file)
        codes = None
        if channel is not None:
            codes = {p: int(round(channel[p]["trim_code"])) for p in points}
        figs = run_model(params_file, os.path.join(folder, "model"), points, not a.no_records,
                         a.draws, a.seed, codes)
    except (RuntimeError, ValueError, subprocess.CalledProcessError, OSError) as e:
        sys.exit(f"model_bench: {e}")

    trim_by_range = {}
    for point in points:
        pt = figs["points"][point]
        k = pt["range"]
        print(f"model: V_HOLD - V_REF at {point}A on R{k} = {pt['mv']:.4f} mV, trim code {pt['trim']}")
        print(f"model_r{k}_mv = {pt['mv']:.4f}")
        if channel is None:
            continue
        ch = channel[point]
        ch_mv = ch["gain_kohm"] * mf.spice_number(point) * 1e6     # kOhm x A -> mV
        try:
            err_own = mf.error_pct(pt["mv"], ch_mv)
            err = mf.error_pct(pt["mv_at_code"], ch_mv)
            dt = mf.trim_diff(pt["trim"], ch["trim_code"])
        except ValueError as e:
            sys.exit(f"model_bench: {e}")
        trim_by_range[k] = dt
        print(f"transistors: V_HOLD - V_REF at {point}A on R{k} = {ch_mv:.4f} mV, "
              f"trim code {ch['trim_code']:.0f}")
        print(f"model: the same on the transistors' code = {pt['mv_at_code']:.4f} mV")
        print(f"channel_r{k}_mv = {ch_mv:.4f}")
        print(f"model_at_code_r{k}_mv = {pt['mv_at_code']:.4f}")
        print(f"error_r{k}_pct = {err:.4f}")
        print(f"error_own_r{k}_pct = {err_own:.4f}")
        print(f"trim_diff_r{k} = {dt}")
        if k == 2 and abs(mf.spice_number(point) - 1e-6) < 1e-12:
            print(f"error_pct = {err_own:.4f}")
            print(f"channel_mv = {ch_mv:.4f}")
            print(f"model_mv = {pt['mv']:.4f}")
    if trim_by_range:
        print(f"trim_diff = {max(trim_by_range.values())}")
    if 1 in trim_by_range and 3 in trim_by_range:
        print(f"trim_diff_r13 = {max(trim_by_range[1], trim_by_range[3])}")
    if stale is not None:
        if stale:
            print(f"model: {COMMITTED} differs from this run in {len(stale)} parameters: "
                  + ", ".join(stale[:8]) + (" ..." if len(stale) > 8 else "")
                  + "; regenerate it with make params")
        print(f"params_tt_stale = {len(stale)}")
    if not a.no_records:
        print(f"model: worst half-decade pair {figs['sweep_worst_at']}")
        print(f"sweep_slope_pct = {figs['sweep_slope_pct']:.4f}")
        print(f"cal_r1_na = {figs['cal_r1_na']:.4f}")
        print(f"cal_r3_na = {figs['cal_r3_na']:.3f}")
        print(f"cal_code_miss = {figs['cal_code_miss']}")
        print(f"cal_gain_pct = {figs['cal_gain_pct']:.4f}")
        print(f"cal_gain_sigma_pct = {figs['cal_gain_sigma_pct']:.4f}")
        print(f"cal_draws = {figs['cal_draws']}")
        print(f"model: the production gain trim over {figs['cal_draws']} parts, codes "
              f"{figs['gtrim_lo']} to {figs['gtrim_hi']}")
        for k in (1, 2, 3):
            print(f"gtrim_r{k}_pct = {figs['gtrim_err'][k - 1]:.4f}")
        print(f"gtrim_r13_pct = {max(figs['gtrim_err'][0], figs['gtrim_err'][2]):.4f}")


if __name__ == "__main__":
    main()
