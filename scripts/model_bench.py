#!/usr/bin/env python3
"""The model bench: block simulations -> parameters -> the channel model, against the
transistor channel at 1 uA on the 150 kOhm range.

As a sign-off command bench (signoff/filam.toml, bench "model") it runs at each corner in
$SIGNOFF_DIR, simulating every deck through $SIGNOFF_HEADER and $SIGNOFF_NETLIST:

    python3 scripts/model_bench.py

  block decks     benches/model/dac.sp, tia.sp, aicm.sp, sh.sp and benches/comp_mc.sp (no
                  mismatch at a corner): their figures become params.txt
  the model       model/filam_channel.sv run by rtl/filam_ctrl.sv (model/filam_run.sv) in
                  Icarus: 1 uA on R2, the full sweep, the calibration over --draws power-ups
  the channel     benches/channel.sp at 1 uA (R2), every block as transistors

and prints error_pct (model against transistors, (V_HOLD - V_REF) at 1 uA on R2),
sweep_slope_pct (the model's worst half-decade slope deviation over 10 nA to 10 uA),
cal_r1_na and cal_r3_na (worst residual over the draws), cal_code_miss, and the figures
beside them. With --params FILE it runs the model alone on a parameter file (make model).
Exits non-zero when a simulation fails or a figure can't be read.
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

ROOT = os.getcwd()
FIXTURE = "benches/lib/channel_fixture.inc"
SIGMAS = "tests/cases/model_mismatch.txt"

# deck, the figures the model takes from it
DECKS = {
    "dac": ("benches/model/dac.sp",
            ["ifa_na", "ifb_na"] + [f"dac{c}_na_{n}" for c in (0, 1) for n in range(64)]),
    "aicm": ("benches/model/aicm.sp", ["i0_na", "ical_na"] + [f"ratio_{n}" for n in range(7)]),
    "sh": ("benches/model/sh.sp", ["ped_lo_mv", "ped_hi_mv", "drift_lo_mv", "drift_hi_mv"]),
    "comp": ("benches/comp_mc.sp", ["vos_mv"]),
    "tia": ("benches/model/tia.sp",
            [f"{p}_{k}" for k in (1, 2, 3) for p in ("r_ohm", "a", "vos_uv", "kt_uv_na")]
            + ["vhi_v", "vlo_v"]),
    "channel": ("benches/channel.sp", ["gain_kohm", "trim_code"]),
}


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


def compose(name, deck, header, netlist, folder, params=None):
    """Write folder/name/run.sp: the deck's title, the corner's header and cells, its body."""
    run = os.path.join(folder, name)
    os.makedirs(run, exist_ok=True)
    lines = inline(os.path.join(ROOT, deck))
    body = [lines[0], f".include {header}\n", f".include {netlist}\n"]
    if params:
        body.append(".param " + " ".join(f"{k}={v}" for k, v in params.items()) + "\n")
    text = "".join(body + lines[1:])
    if "$ROOT/build/rtl/filam_ctrl.vvp" in text:
        # the logic in d_cosim: a link in the run folder, as signoff gives its own runs
        link = os.path.join(run, "filam_ctrl.vvp")
        if os.path.lexists(link):
            os.unlink(link)
        os.symlink(os.path.join(ROOT, "build/rtl/filam_ctrl.vvp"), link)
        text = text.replace("$ROOT/build/rtl/filam_ctrl.vvp", "filam_ctrl.vvp")
    with open(os.path.join(run, "run.sp"), "w") as f:
        f.write(text)
    return run


def simulate(name, header, netlist, folder, params=None):
    deck, need = DECKS[name]
    run = compose(name, deck, header, netlist, folder, params)
    with open(os.path.join(run, "run.log"), "w") as log:
        rc = subprocess.call(["ngspice", "-b", "run.sp"], cwd=run, stdout=log,
                             stderr=subprocess.STDOUT)
    with open(os.path.join(run, "run.log")) as f:
        text = f.read()
    if rc != 0:
        raise RuntimeError(f"{name}: ngspice exited {rc} ({run}/run.log)")
    try:
        return mf.read_figures(text, need)
    except ValueError as e:
        raise RuntimeError(f"{name}: {e} ({run}/run.log)")


def block_params(header, netlist, folder, jobs):
    """Run the block decks and the channel; return (params, channel figures)."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        chan = pool.submit(simulate, "channel", header, netlist, folder)
        dac = pool.submit(simulate, "dac", header, netlist, folder)
        rest = {n: pool.submit(simulate, n, header, netlist, folder) for n in ("aicm", "sh", "comp")}
        d = dac.result()
        tia = pool.submit(simulate, "tia", header, netlist, folder,
                          {"ifa_na": d["ifa_na"], "ifb_na": d["ifb_na"]})
        figs = {"dac": d, "tia": tia.result()}
        figs.update({n: f.result() for n, f in rest.items()})
        channel = chan.result()
    params = {}
    for name in ("dac", "aicm", "tia", "sh"):
        for key in DECKS[name][1]:
            params[key] = figs[name][key]
    params["vos_cmp_mv"] = figs["comp"]["vos_mv"]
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


def run_model(params_file, folder, draws, seed):
    """Compile and run the model: agree, sweep, cal. Returns its figures."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(ROOT, FIXTURE)) as f:
        timing = mf.timing_plusargs(f.read())
    vvp = os.path.join(folder, "filam_run.vvp")
    subprocess.check_call(["iverilog", "-g2012", "-I", "model", "-o", vvp, "rtl/filam_ctrl.sv",
                           "model/filam_channel.sv", "model/filam_run.sv"], cwd=ROOT)
    common = [f"+params={os.path.abspath(params_file)}"] + timing

    def vvp_run(mode, *extra):
        p = subprocess.run(["vvp", "-n", vvp] + common + [f"+mode={mode}"] + list(extra),
                           cwd=ROOT, capture_output=True, text=True)
        with open(os.path.join(folder, f"{mode}.log"), "w") as f:
            f.write(p.stdout + p.stderr)
        if p.returncode != 0 or "model: " not in p.stdout or "FATAL" in p.stdout + p.stderr:
            raise RuntimeError(f"model run {mode} failed ({folder}/{mode}.log)")
        return p.stdout

    out = vvp_run("agree")
    m = re.search(r"model: agree hold_mv = (\S+) trim = (\d+)", out)
    if not m:
        raise RuntimeError(f"model run agree: no held value ({folder}/agree.log)")
    figs = {"model_mv": float(m.group(1)), "model_trim_code": int(m.group(2))}

    sweep = os.path.join(folder, "sweep.txt")
    vvp_run("sweep", f"+records={sweep}")
    with open(sweep) as f:
        pct, (k1, n1, k2, n2) = mf.worst_half_decade(mf.read_sweep(f.read()))
    figs["sweep_slope_pct"] = pct
    figs["sweep_worst_at"] = f"R{k1} at point {n1} to R{k2} at point {n2} (20 points a decade from 10 nA)"

    cal = os.path.join(folder, "cal.txt")
    vvp_run("cal", f"+records={cal}", f"+draws={draws}", f"+seed={seed}",
            f"+sigmas={os.path.join(ROOT, SIGMAS)}")
    with open(cal) as f:
        recs = mf.read_cal(f.read())
    if len(recs) != draws:
        raise RuntimeError(f"model run cal: {len(recs)} records, not {draws}")
    figs["cal_r1_na"], figs["cal_r3_na"], figs["cal_code_miss"] = mf.cal_figures(recs)
    figs["cal_draws"] = draws
    return figs


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--params", help="run the model alone on this parameter file")
    ap.add_argument("--out", help="work folder (default: $SIGNOFF_DIR)")
    ap.add_argument("--draws", type=int, default=1000)
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    a = ap.parse_args()
    folder = a.out or os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("model_bench: no --out and no SIGNOFF_DIR")
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    try:
        channel = None
        if a.params:
            params_file = a.params
        else:
            header = os.environ.get("SIGNOFF_HEADER")
            netlist = os.environ.get("SIGNOFF_NETLIST")
            if not header or not netlist:
                sys.exit("model_bench: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
            params, channel = block_params(header, netlist, folder, a.jobs)
            params_file = os.path.join(folder, "params.txt")
            write_params(params_file, params, os.environ.get("SIGNOFF_CORNER", "?"))
        figs = run_model(params_file, os.path.join(folder, "model"), a.draws, a.seed)
    except (RuntimeError, ValueError, subprocess.CalledProcessError, OSError) as e:
        sys.exit(f"model_bench: {e}")

    print(f"model: V_HOLD - V_REF at 1 uA on R2 = {figs['model_mv']:.4f} mV, "
          f"trim code {figs['model_trim_code']}")
    print(f"model: worst half-decade pair {figs['sweep_worst_at']}")
    if channel is not None:
        ch_mv = channel["gain_kohm"]            # kOhm x 1 uA = mV
        print(f"transistors: V_HOLD - V_REF at 1 uA on R2 = {ch_mv:.4f} mV, "
              f"trim code {channel['trim_code']:.0f}")
        print(f"error_pct = {mf.error_pct(figs['model_mv'], ch_mv):.4f}")
        print(f"channel_mv = {ch_mv:.4f}")
    print(f"model_mv = {figs['model_mv']:.4f}")
    print(f"sweep_slope_pct = {figs['sweep_slope_pct']:.4f}")
    print(f"cal_r1_na = {figs['cal_r1_na']:.4f}")
    print(f"cal_r3_na = {figs['cal_r3_na']:.3f}")
    print(f"cal_code_miss = {figs['cal_code_miss']}")
    print(f"cal_draws = {figs['cal_draws']}")


if __name__ == "__main__":
    main()
