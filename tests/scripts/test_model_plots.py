"""Tests of scripts/model_plots.py's readers: known answers and bad inputs."""
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "scripts"))
import model_plots as mp  # noqa: E402
from record_case import RecordCase  # noqa: E402


class Startup(RecordCase):
    def test_reads_columns_in_order(self):
        row = "1e-6 1.8 1e-6 0 1e-6 1.8 1e-6 0.9 1e-6 0.6 1e-6 0.55 1e-6 0.5\n"
        d = mp.read_startup(self.write(row + row.replace("1e-6", "2e-6")))
        self.assertEqual(d["t"], [1e-6, 2e-6])
        self.assertEqual(d["vdd"][0], 1.8)
        self.assertEqual(d["sample"][0], 1.8)
        self.assertEqual(d["cal"][0], 0.9)
        self.assertEqual(d["hold"][0], 0.55)
        self.assertEqual(d["vref"][0], 0.5)

    def test_garbled_or_empty_fails(self):
        with self.assertRaises(ValueError):
            mp.read_startup(self.write("1e-6 1.8 1e-6\n"))
        with self.assertRaises(ValueError):
            mp.read_startup(self.write(""))
        with self.assertRaises(OSError):
            mp.read_startup("/nonexistent/startup.txt")


class Offsets(unittest.TestCase):
    def folder(self, logs):
        d = tempfile.mkdtemp()
        for i, text in enumerate(logs, 1):
            os.makedirs(os.path.join(d, f"tt_sample_{i}"))
            with open(os.path.join(d, f"tt_sample_{i}", "run.log"), "w") as f:
                f.write(text)
        return d

    def test_reads_signed_offsets(self):
        log = "raw_r1_na = 0.48\nraw_r3_na = 48.3\nr1_signed_na = -0.019\nr3_signed_na = {}\n"
        d = self.folder([log.format(-9.36), log.format(2.5)])
        o = mp.read_offsets(d)
        self.assertEqual(sorted(o["r3_signed_na"]), [-9.36, 2.5])
        self.assertEqual(o["r1_signed_na"], [-0.019, -0.019])

    def test_missing_folder_or_figure_fails(self):
        with self.assertRaises(ValueError):
            mp.read_offsets(tempfile.mkdtemp())
        with self.assertRaises(ValueError):
            mp.read_offsets(self.folder(["raw_r1_na = 0.48\n"]))


class Along(unittest.TestCase):
    def test_marks_range_changes(self):
        rec = {(1, 0): (1e-8, 0.06), (1, 10): (10 ** -7.5, 0.06 * 10 ** 0.5),
               (2, 10): (10 ** -7.5, 0.006 * 10 ** 0.5 * 1.1)}
        along = mp.slope_along(rec)
        self.assertEqual(len(along), 2)
        same = [p for _, p, c in along if not c]
        cross = [p for _, p, c in along if c]
        self.assertLess(same[0], 1e-9)
        self.assertGreater(cross[0], 8.0)


if __name__ == "__main__":
    unittest.main()
