"""Short tests of the logic bench's figures (scripts/logic_figures.py)."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "scripts"))
import logic_figures as lf  # noqa: E402
import model_figures as mf  # noqa: E402

CTRL = "search +3.10 mV ok\nMISS search -7.30 mV: TRIM = 18, expected 17 (t = 1.000 us)\n1147 passed, 1 failed\n"
CHANNEL = "1912 passed, 0 failed\n"
RESET = "17 checks of 16 output bits\nunknown_outputs = 0\n"


def work(tmp_path, ctrl=CTRL, channel=CHANNEL, reset=RESET, rcs=(1, 0, 0)):
    for name, text, rc in zip(("ctrl", "channel", "reset"), (ctrl, channel, reset), rcs):
        if text is not None:
            (tmp_path / f"{name}.log").write_text(text)
        (tmp_path / f"{name}.rc").write_text(f"{rc}\n")
    return str(tmp_path)


def test_known_answer(tmp_path):
    assert lf.figures(work(tmp_path)) == {"failures": 1, "unknown_outputs": 0,
                                          "ctrl_passed": 1147, "channel_passed": 1912}


def test_missing_log_fails(tmp_path):
    with pytest.raises(OSError):
        lf.figures(work(tmp_path, channel=None))


@pytest.mark.parametrize("ctrl,rc", [
    ("1148 passed, 0 failed\nFATAL: tb_filam_ctrl.sv:12: $fatal\n", 1),  # summary not last
    ("1148 passed, 0 failed\n", 1),                                   # crashed after its summary
    ("1148 passed, 2 failed\n", 1),                                   # no MISS lines for the failures
    ("0 passed, 0 failed\n", 0),                                      # checked nothing
    ("", 0),
])
def test_garbled_log_fails(tmp_path, ctrl, rc):
    with pytest.raises(ValueError):
        lf.figures(work(tmp_path, ctrl=ctrl, rcs=(rc, 0, 0)))


def test_reset_log_without_its_line_fails(tmp_path):
    with pytest.raises(ValueError):
        lf.figures(work(tmp_path, reset="MISS the reset test did not finish\n", rcs=(1, 0, 1)))


def test_timing_from_fixture():
    text = ("* fixture\n.param tramp=20u tcal=40u ts=200u ts0=59u tedge=5n\n.param trst=50u\n"
            ".param gtrim=26\n")
    assert mf.timing_plusargs(text) == ["+tcal_ns=40000.000000", "+ts_ns=200000.000000",
                                        "+ts0_ns=59000.000000", "+trst_ns=50000.000000",
                                        "+gtrim=26"]


@pytest.mark.parametrize("code", ["26.5", "128", "-1"])
def test_a_gtrim_that_is_no_code_fails(code):
    text = f".param tcal=40u ts=200u ts0=59u trst=50u gtrim={code}\n"
    with pytest.raises(ValueError):
        mf.timing_plusargs(text)


def test_fixture_without_gtrim_fails():
    with pytest.raises(ValueError):
        mf.timing_plusargs(".param tcal=40u ts=200u ts0=59u trst=50u\n")
