"""Short tests of the flow metrics reader (scripts/flow_figures.py)."""
import json
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "scripts"))
import flow_figures as ff  # noqa: E402

ROUTE = {
    "detailedroute__route__drc_errors__iter:0": 59,
    "detailedroute__route__drc_errors": 3,
    "detailedroute__antenna__violating__nets": 2,
    "detailedroute__antenna__violating__pins": 7,
}
FINAL = {
    "finish__timing__setup__ws": -98001.2,
    "finish__timing__setup__ws__corner:slow": 998.25,
    "finish__timing__setup__ws__corner:fast": 999.5,
    "finish__timing__hold__ws__corner:slow": 0.698,
    "finish__timing__hold__ws__corner:fast": 0.218,
    "finish__design__instance__area__stdcell": 2155.82,
    "finish__design__instance__area__class:fill_cell": 2630.02,
    "finish__power__total": 2.84e-07,
    "finish__power__total__corner:slow": 1.51e-06,
    "finish__power__total__corner:fast": 2.84e-07,
}


def flow_dir(tmp_path, route=ROUTE, final=FINAL):
    logs = tmp_path / ff.LOGS
    logs.mkdir(parents=True)
    for name, data in (("5_2_route.json", route), ("6_report.json", final)):
        if data is not None:
            (logs / name).write_text(data if isinstance(data, str) else json.dumps(data))
    return str(tmp_path)


def test_known_answer(tmp_path):
    got = ff.figures(flow_dir(tmp_path))
    assert got["violations"] == 5  # 3 DRC + 2 antenna nets; pins and early iterations not counted
    assert got["setup_slack_ns"] == pytest.approx(998.25, abs=1e-9)
    assert got["hold_slack_ns"] == pytest.approx(0.218, abs=1e-9)
    assert got["area_um2"] == pytest.approx(2155.82, abs=1e-6)
    assert got["power_uw"] == pytest.approx(1.51, rel=1e-9)  # slow corner, W to uW
    assert got["hold_slack_fast_ns"] == pytest.approx(0.218, abs=1e-9)


def test_negative_slack_keeps_sign(tmp_path):
    final = dict(FINAL, **{"finish__timing__hold__ws__corner:slow": -0.05})
    assert ff.figures(flow_dir(tmp_path, final=final))["hold_slack_ns"] == pytest.approx(-0.05)


@pytest.mark.parametrize("slow,fast", [(0.3, 0.1), (0.1, 0.3), (-0.2, 0.4), (0.4, -0.2)])
def test_worst_corner_in_both_orders(tmp_path, slow, fast):
    final = dict(FINAL)
    for check in ("setup", "hold"):
        final[f"finish__timing__{check}__ws__corner:slow"] = slow
        final[f"finish__timing__{check}__ws__corner:fast"] = fast
    got = ff.figures(flow_dir(tmp_path, final=final))
    assert got["setup_slack_ns"] == pytest.approx(min(slow, fast))
    assert got["hold_slack_ns"] == pytest.approx(min(slow, fast))


def test_missing_file_fails(tmp_path):
    with pytest.raises(ff.FigureError, match="5_2_route.json"):
        ff.figures(flow_dir(tmp_path, route=None))


@pytest.mark.parametrize("key", [
    "finish__timing__hold__ws__corner:fast",
    "finish__timing__setup__ws__corner:slow",
    "finish__power__total__corner:slow",
])
def test_missing_key_fails(tmp_path, key):
    final = {k: v for k, v in FINAL.items() if k != key}
    with pytest.raises(ff.FigureError, match="no " + key):
        ff.figures(flow_dir(tmp_path, final=final))


def test_missing_antenna_key_fails(tmp_path):
    route = {k: v for k, v in ROUTE.items() if "antenna" not in k}
    with pytest.raises(ff.FigureError, match="antenna"):
        ff.figures(flow_dir(tmp_path, route=route))


@pytest.mark.parametrize("text", ['{"detailedroute__route__drc_errors": 0,', "", "[1, 2]"])
def test_garbled_file_fails(tmp_path, text):
    with pytest.raises(ff.FigureError):
        ff.figures(flow_dir(tmp_path, route=text))


@pytest.mark.parametrize("value", ["0.2", None, True, math.nan])
def test_non_number_fails(tmp_path, value):
    final = dict(FINAL, **{"finish__timing__hold__ws__corner:fast": value})
    with pytest.raises(ff.FigureError, match="not a number"):
        ff.figures(flow_dir(tmp_path, final=final))


def test_main_exit_codes(tmp_path, capsys):
    assert ff.main(["flow_figures.py", flow_dir(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:3] == ["violations = 5", "setup_slack_ns = 998.25", "hold_slack_ns = 0.218"]
    assert ff.main(["flow_figures.py", str(tmp_path / "nothing")]) == 1
