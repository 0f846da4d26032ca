"""Short tests of the trim-DAC record reader and linearity figures."""
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "scripts"))
sys.path.insert(0, os.path.dirname(__file__))
import trimdac_plots as tp  # noqa: E402
from record_case import RecordCase  # noqa: E402


def record(values):
    head = "    Constant values\n----\nIndex   dif\n----\n"
    return head + "".join(f"{k}\t{v:.10e}\t\n" for k, v in enumerate(values))


class Linearity(unittest.TestCase):
    def test_known_answer(self):
        # ideal 20 nA steps except one 31->32 step of 30 nA: DNL there +0.5 LSB less the
        # mean-step correction, every other step slightly negative
        dif = [-630e-9 + 20e-9 * k + (10e-9 if k >= 32 else 0.0) for k in range(64)]
        lsb, dnl, inl = tp.linearity(dif)
        self.assertAlmostEqual(lsb, 20e-9 + 10e-9 / 63, places=15)
        self.assertAlmostEqual(dnl[31], 30e-9 / lsb - 1, places=9)
        self.assertEqual(max(range(63), key=lambda i: abs(dnl[i])), 31)
        self.assertAlmostEqual(inl[0], 0.0, places=12)
        self.assertAlmostEqual(inl[63], 0.0, places=9)

    def test_worst_in_both_orders(self):
        up = [20e-9 * k for k in range(64)]
        a = list(up); a[10] += 4e-9; a[50] -= 2e-9
        b = list(up); b[10] -= 2e-9; b[50] += 4e-9
        for dif, where in ((a, (9, 10)), (b, (49, 50))):
            _, dnl, _ = tp.linearity(dif)
            self.assertIn(max(range(63), key=lambda i: abs(dnl[i])), where)

    def test_reversed_sign_fails(self):
        with self.assertRaises(ValueError):
            tp.linearity([-20e-9 * k for k in range(64)])


class Reader(RecordCase):
    suffix = ".txt"

    def test_reads_all_codes(self):
        vals = [1e-9 * k for k in range(64)]
        got = tp.read_codes(self.write(record(vals)))
        self.assertEqual(len(got), 64)
        for g, v in zip(got, vals):
            self.assertAlmostEqual(g, v, delta=1e-18)

    def test_missing_code_fails(self):
        text = record([1e-9 * k for k in range(64)]).replace("\n40\t", "\nx\t")
        with self.assertRaises(ValueError):
            tp.read_codes(self.write(text))

    def test_empty_or_missing_file_fails(self):
        with self.assertRaises(ValueError):
            tp.read_codes(self.write(""))
        with self.assertRaises(OSError):
            tp.read_codes("/nonexistent/codes.txt")


if __name__ == "__main__":
    unittest.main()
