"""Tests of scripts/model_bench.py's own pieces, and of benches/model/front.inc against the top
netlist it copies (spice/filam_channel.spice). No simulation runs here."""
import os
import re
import sys
import unittest

ROOT = os.path.join(os.path.dirname(__file__), "..", "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import model_bench as mb  # noqa: E402


def elements(text, nets=None):
    """{name: (nodes..., model)} of the X and C lines, with nets renamed by the nets map."""
    out = {}
    for line in text.splitlines():
        f = line.split()
        if not f or f[0][0].upper() not in "XC" or f[0].startswith("*"):
            continue
        f = [(nets or {}).get(x, x) for x in f]
        out[f[0].lower()] = tuple(x.upper() for x in f[1:])
    return out


def channel_body():
    with open(os.path.join(ROOT, "spice/filam_channel.spice")) as f:
        text = f.read()
    m = re.search(r"^\.subckt filam_channel.*?\n(.*?)^\.ends", text, re.S | re.M | re.I)
    return re.sub(r"\n\+", " ", m.group(0)).split("\n", 1)[1]


class FrontEnd(unittest.TestCase):
    def test_front_end_is_the_top_netlist(self):
        with open(os.path.join(ROOT, "benches/model/front.inc")) as f:
            front = re.sub(r"\n\+", " ", f.read())
        split = {"SUM_M": "SUM", "FA_D": "FA", "FB_D": "FB"}
        mine = elements(front, split)
        top = elements(channel_body(), {"VSS": "0"})
        # the bench photodiode and the decks' own loads are not in the top netlist
        mine = {k: v for k, v in mine.items() if k in top or k.startswith(("xb", "xa", "xt",
                                                                           "xd", "xs", "xc", "cw"))}
        mine.pop("xpd", None)
        self.assertEqual(mine, top)

    def test_a_moved_pin_is_seen(self):
        top = elements(channel_body(), {"VSS": "0"})
        moved = elements(channel_body().replace("IB_CMP filam_comp", "IB_DAC filam_comp"),
                         {"VSS": "0"})
        self.assertNotEqual(top, moved)


class Ranges(unittest.TestCase):
    def test_the_channel_benchs_choice(self):
        self.assertEqual([mb.range_of(i) for i in (10e-9, 98e-9, 100e-9, 1e-6, 1.1e-6, 10e-6)],
                         [1, 1, 2, 2, 3, 3])

    def test_no_current_fails(self):
        for i in (0.0, -1e-9):
            with self.assertRaises(ValueError):
                mb.range_of(i)


class Params(unittest.TestCase):
    def test_own_param_lines_rewritten(self):
        lines = ["title\n", ".param iph=1u\n", ".param rk = {iph < 99n ? 1 : 2}\n",
                 ".param vfa_v=0.3 vfb_v=0.3\n"]
        out, left = mb.set_params(lines, {"iph": "10n", "vfb_v": 0.25, "x": 1})
        self.assertEqual(out[1], ".param iph=10n\n")
        self.assertEqual(out[2], lines[2])
        self.assertEqual(out[3], ".param vfa_v=0.3 vfb_v=0.25\n")
        self.assertEqual(left, {"x": 1})

    def test_nothing_to_set(self):
        lines = ["title\n", ".param iph=1u\n"]
        self.assertEqual(mb.set_params(lines, {}), (lines, {}))


if __name__ == "__main__":
    unittest.main()
