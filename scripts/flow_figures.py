#!/usr/bin/env python3
"""Sign-off figures of filam_ctrl from the OpenROAD flow's metrics (scripts/flow.sh).

    python3 scripts/flow_figures.py WORK_DIR

WORK_DIR is the flow's WORK_HOME. From logs/sky130hd/filam_ctrl/base/ it reads
5_2_route.json (detailed routing) and 6_report.json (final report; the per-corner keys come
from flow/filam_ctrl/figures.tcl) and prints one "name = number" a line:

    violations       routing DRC errors plus antenna-violating nets after detailed routing
    setup_slack_ns   worst setup slack over the slow and fast corners (5 % derate in the SDC)
    hold_slack_ns    worst hold slack over the slow and fast corners
    area_um2         standard-cell area of the logic (tap cells in, fill cells out)
    power_uw         total power on the slow corner's Liberty (ss, 100 C, 1.60 V), where
                     leakage, most of it, is largest; activity as figures.tcl states
    and each corner's slack, setup_slack_slow_ns and so on.

A missing file, a missing key or a value that is not a finite number is an error (exit 1):
a figure that can't be read is never a pass or a zero.
"""
import json
import math
import os
import sys

LOGS = os.path.join("logs", "sky130hd", "filam_ctrl", "base")
CORNERS = ("slow", "fast")
POWER_CORNER = "slow"


class FigureError(Exception):
    pass


def read_metrics(path):
    """The metrics of one flow step as a dict."""
    try:
        with open(path) as f:
            data = json.load(f)
    except OSError as e:
        raise FigureError(f"{path}: {e.strerror}") from e
    except ValueError as e:
        raise FigureError(f"{path}: not JSON ({e})") from e
    if not isinstance(data, dict):
        raise FigureError(f"{path}: not a JSON object")
    return data


def number(metrics, key, path):
    """A finite number under key; booleans, strings and NaN are errors."""
    if key not in metrics:
        raise FigureError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FigureError(f"{path}: {key} = {value!r} is not a number")
    return float(value)


def figures(work):
    """The figures, in print order, from the flow's work folder."""
    route_path = os.path.join(work, LOGS, "5_2_route.json")
    final_path = os.path.join(work, LOGS, "6_report.json")
    route = read_metrics(route_path)
    final = read_metrics(final_path)
    drc = number(route, "detailedroute__route__drc_errors", route_path)
    antenna = number(route, "detailedroute__antenna__violating__nets", route_path)
    slack = {}
    for check in ("setup", "hold"):
        for corner in CORNERS:
            key = f"finish__timing__{check}__ws__corner:{corner}"
            slack[check, corner] = number(final, key, final_path)
    out = {
        "violations": drc + antenna,
        "setup_slack_ns": min(slack["setup", c] for c in CORNERS),
        "hold_slack_ns": min(slack["hold", c] for c in CORNERS),
        "area_um2": number(final, "finish__design__instance__area__stdcell", final_path),
        "power_uw": 1e6 * number(final, f"finish__power__total__corner:{POWER_CORNER}", final_path),
    }
    for (check, corner), value in slack.items():
        out[f"{check}_slack_{corner}_ns"] = value
    return out


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    try:
        found = figures(argv[1])
    except FigureError as e:
        print(f"flow_figures: {e}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
