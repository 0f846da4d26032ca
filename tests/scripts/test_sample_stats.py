"""Tests of scripts/sample_stats.py: known answers, a difference's sign, bad inputs."""
import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "scripts"))
import sample_stats as ss  # noqa: E402


def run_dir(values, corner="tt", skip=()):
    """A bench folder with one CORNER_sample_N/run.log a sample: 'a = x' and 'b = y' lines."""
    d = tempfile.mkdtemp()
    for n, (a, b) in enumerate(values, 1):
        if n in skip:
            continue
        os.makedirs(os.path.join(d, f"{corner}_sample_{n}"))
        with open(os.path.join(d, f"{corner}_sample_{n}", "run.log"), "w") as f:
            f.write(f"noise\na = {a}\nb = {b}\n")
    return d


class Stats(unittest.TestCase):
    def test_known_answer(self):
        logs = ss.sample_logs(run_dir([(1.0, 0.5), (3.0, 0.5), (5.0, 2.0)]), "tt")
        res = ss.stats(logs, ["a"], ["a-b"])
        self.assertEqual(res["a"], (3, 3.0, 2.0))
        n, m, s = res["a-b"]
        self.assertEqual(n, 3)
        self.assertAlmostEqual(m, 2.0)            # 0.5, 2.5, 3.0
        self.assertAlmostEqual(s, math.sqrt(((0.5 - 2) ** 2 + 0.5 ** 2 + 1) / 2))

    def test_difference_sign(self):
        logs = ss.sample_logs(run_dir([(1.0, 2.0), (1.0, 4.0)]), "tt")
        self.assertAlmostEqual(ss.stats(logs, [], ["a-b"])["a-b"][1], -2.0)
        self.assertAlmostEqual(ss.stats(logs, [], ["b-a"])["b-a"][1], 2.0)

    def test_other_corner_not_read(self):
        d = run_dir([(1.0, 0.0), (2.0, 0.0)], corner="ff_hot")
        with self.assertRaises(ValueError):
            ss.sample_logs(d, "tt")

    def test_missing_sample_or_figure_fails(self):
        with self.assertRaises(ValueError):
            ss.sample_logs(run_dir([(1, 0), (2, 0), (3, 0)], skip=(2,)), "tt")
        logs = ss.sample_logs(run_dir([(1, 0), (2, 0)]), "tt")
        logs[2] = "a = 2\n"
        with self.assertRaises(ValueError):
            ss.stats(logs, ["a", "b"])
        with self.assertRaises(ValueError):
            ss.stats(logs, ["a"], ["ab"])

    def test_one_sample_fails(self):
        with self.assertRaises(ValueError):
            ss.sample_logs(run_dir([(1, 0)]), "tt")


if __name__ == "__main__":
    unittest.main()
