"""Short tests of the slope-log reader and the slope figures of scripts/channel_plots.py."""
import math
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "scripts"))
sys.path.insert(0, os.path.dirname(__file__))
import channel_plots as cp  # noqa: E402
from record_case import RecordCase  # noqa: E402

VREF = 0.5


def ideal(gain=4.0):
    """Held values of a perfect channel of mirror ratio `gain`."""
    return [VREF + gain * i * r for _, i, r in cp.POINTS]


def log_text(held, vref=VREF):
    return ("noise line\nheld values A..I: " + " ".join(f"{v:.6f}" for v in held)
            + f" V, VREF {vref} V\nslope_ab = 1\n")


class Slopes(unittest.TestCase):
    def test_ideal_is_unity(self):
        sl = cp.slopes(ideal(), VREF)
        for pair, s in sl.items():
            self.assertAlmostEqual(s, 1.0, places=3, msg=pair)

    def test_factor_two_on_one_range_moves_crossings_only(self):
        held = ideal()
        for k in (6, 7, 8):  # R3 points G, H, I read twice too high
            held[k] = VREF + 2 * (held[k] - VREF)
        sl = cp.slopes(held, VREF)
        self.assertAlmostEqual(sl["GH"], 1.0, places=3)
        # EG spans 1/0.316: a factor 2 adds ln 2 / ln(3.165) = 0.602
        self.assertAlmostEqual(sl["EG"], 1 + math.log(2) / math.log(1 / 0.316), places=3)
        self.assertAlmostEqual(sl["FH"], 1 + math.log(2) / math.log(3.16), places=3)

    def test_worst_in_both_orders(self):
        a = ideal(); a[1] = VREF + 1.02 * (a[1] - VREF)   # B 2 % high
        b = ideal(); b[7] = VREF + 1.02 * (b[7] - VREF)   # H 2 % high
        _, pa = cp.dev_pct(cp.slopes(a, VREF))
        _, pb = cp.dev_pct(cp.slopes(b, VREF))
        self.assertIn(pa, ("AB", "BC", "BD"))
        self.assertIn(pb, ("FH", "GH", "HI"))

    def test_output_below_vref_fails(self):
        held = ideal(); held[0] = VREF - 0.001   # sign swapped at A
        with self.assertRaises(ValueError):
            cp.slopes(held, VREF)


class Reader(RecordCase):
    suffix = ".log"

    def test_reads_nine_values(self):
        held, vref = cp.read_held(self.write(log_text(ideal())))
        self.assertEqual(len(held), 9)
        self.assertAlmostEqual(held[5], VREF + 4 * 1e-6 * 1.5e5, places=6)
        self.assertEqual(vref, VREF)

    def test_missing_line_fails(self):
        with self.assertRaises(ValueError):
            cp.read_held(self.write("slope_ab = 1\n"))

    def test_garbled_value_fails(self):
        text = log_text(ideal()).replace("0.560000", "0.56x000")
        with self.assertRaises(ValueError):
            cp.read_held(self.write(text))

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            cp.read_held("/nonexistent/run.log")


if __name__ == "__main__":
    unittest.main()
