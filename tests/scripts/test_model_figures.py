"""Tests of scripts/model_figures.py: known answers, worst-picking both ways, bad inputs."""
import math
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "scripts"))
import model_figures as mf  # noqa: E402

# the ranges' trimmed gains at 1 uA (kOhm), written out here, not read from the scripts
NOMINAL = {1: 6000.0, 2: 600.0, 3: 60.0}


def sweep(scale=None):
    """An ideal sweep, V = 4 IPH R_nominal, with some points scaled: {(k, n): factor}."""
    rec = {}
    cover = {1: (0, 20), 2: (20, 40), 3: (40, 60)}
    for k, (a, b) in cover.items():
        for n in range(a, b + 1):
            i = 10e-9 * 10 ** (n / 20)
            v = 4 * i * mf.R_NOMINAL[k]
            rec[(k, n)] = (i, v * (scale or {}).get((k, n), 1.0))
    return rec


class Figures(unittest.TestCase):
    def test_reads_named_numbers(self):
        f = mf.read_figures("x = 1\n  gain_kohm = 601.058\nnoise 3\ny = -2.5e-3\n", ["gain_kohm"])
        self.assertEqual(f["gain_kohm"], 601.058)
        self.assertEqual(f["y"], -2.5e-3)
        self.assertNotIn("noise", f)

    def test_missing_or_garbled_figure_fails(self):
        with self.assertRaises(ValueError):
            mf.read_figures("x = 1\n", ["gain_kohm"])
        with self.assertRaises(ValueError):
            mf.read_figures("gain_kohm = six\n", ["gain_kohm"])


class Numbers(unittest.TestCase):
    def test_scales(self):
        self.assertAlmostEqual(mf.spice_number("40u"), 40e-6)
        self.assertAlmostEqual(mf.spice_number("5n"), 5e-9)
        self.assertAlmostEqual(mf.spice_number("1.5meg"), 1.5e6)
        self.assertAlmostEqual(mf.spice_number("2m"), 2e-3)
        self.assertAlmostEqual(mf.spice_number("200"), 200.0)

    def test_garbled_fails(self):
        for s in ("abc", "4x", ""):
            with self.assertRaises(ValueError):
                mf.spice_number(s)

    def test_fixture_params(self):
        text = "* c\n.param tramp=20u tcal=40u ts=200u ts0=59u\n.param trst=50u\nVx a 0 1\n"
        p = mf.fixture_params(text, ["tcal", "ts", "ts0", "trst"])
        self.assertAlmostEqual(p["tcal"], 40e-6)
        self.assertAlmostEqual(p["ts0"], 59e-6)
        self.assertAlmostEqual(p["trst"], 50e-6)
        with self.assertRaises(ValueError):
            mf.fixture_params(text, ["tedge"])


class Slope(unittest.TestCase):
    def test_ideal_sweep_is_flat(self):
        pct, _ = mf.worst_half_decade(sweep())
        self.assertLess(pct, 1e-9)

    def test_known_deviation_and_where(self):
        # point 30 on R2 10 % high: every pair that ends or starts there moves by log10(1.1)/0.5
        pct, where = mf.worst_half_decade(sweep({(2, 30): 1.1}))
        self.assertAlmostEqual(pct, 100 * math.log10(1.1) / 0.5, places=6)
        self.assertIn((2, 30), ((where[0], where[1]), (where[2], where[3])))

    def test_range_change_pair_uses_nominal_ratio(self):
        # R2 reads 10 % low everywhere: only the pairs that cross a change of range move
        scale = {(2, n): 0.9 for n in range(20, 41)}
        pct, where = mf.worst_half_decade(sweep(scale))
        self.assertAlmostEqual(pct, 100 * abs(math.log10(0.9)) / 0.5, places=6)
        self.assertNotEqual(where[0], where[2])

    def test_worst_in_both_orders(self):
        small, large = 1.02, 1.05
        a, _ = mf.worst_half_decade(sweep({(1, 5): small, (3, 55): large}))
        b, _ = mf.worst_half_decade(sweep({(1, 5): large, (3, 55): small}))
        self.assertAlmostEqual(a, 100 * math.log10(large) / 0.5, places=6)
        self.assertAlmostEqual(a, b, places=9)

    def test_factor_two_is_seen(self):
        pct, _ = mf.worst_half_decade(sweep({(3, 50): 2.0}))
        self.assertGreater(pct, 50.0)

    def test_bad_sweeps_fail(self):
        with self.assertRaises(ValueError):
            mf.worst_half_decade(sweep({(1, 3): -1.0}))
        with self.assertRaises(ValueError):
            mf.worst_half_decade({(1, 0): (1e-8, 0.06)})
        with self.assertRaises(ValueError):
            mf.read_sweep("1 0 1e-8\n")
        with self.assertRaises(ValueError):
            mf.read_sweep("# only a comment\n")

    def test_reads_records(self):
        rec = mf.read_sweep("1 0 1.000000e-08 0.059763474\n2 20 1.000000e-07 0.059704978\n")
        self.assertEqual(rec[(2, 20)], (1e-7, 0.059704978))


CAL = ("# header\n"
       "0 2.9 -0.09 0.01 0.35 32 48 40 36 38 37 36 37 0.02 -0.01 0.35\n"
       "1 1.1 -0.17 0.09 0.71 32 48 40 36 34 35 34 34 0.30 -9.40 0.71\n"
       "2 6.7 -0.10 -0.15 0.43 32 48 40 44 42 43 43 40 -0.50 5.50 -1.06\n")


class Calibration(unittest.TestCase):
    def test_worst_residuals_and_code_miss(self):
        r1, r3, miss = mf.cal_figures(mf.read_cal(CAL))
        self.assertEqual((r1, r3, miss), (0.50, 9.40, 1))

    def test_worst_in_both_orders(self):
        lines = CAL.splitlines()
        swapped = "\n".join([lines[0], lines[3], lines[2], lines[1]]) + "\n"
        self.assertEqual(mf.cal_figures(mf.read_cal(CAL)), mf.cal_figures(mf.read_cal(swapped)))

    def test_steps_read(self):
        recs = mf.read_cal(CAL)
        self.assertEqual(recs[1]["steps"], [32, 48, 40, 36, 34, 35])
        self.assertEqual(recs[1]["code"], 34)

    def test_garbled_or_empty_fails(self):
        with self.assertRaises(ValueError):
            mf.read_cal("0 2.9 -0.09 0.01\n")
        with self.assertRaises(ValueError):
            mf.read_cal("# nothing\n")
        # the old 15-field record (no gain under light) is refused
        with self.assertRaises(ValueError):
            mf.read_cal("0 2.9 -0.09 0.01 0.35 32 48 40 36 38 37 36 37 0.02 -0.01\n")

    def test_gain_under_light(self):
        worst, sigma = mf.gain_figures(mf.read_cal(CAL))
        self.assertAlmostEqual(worst, 1.06)
        # values 0.35, 0.71, -1.06: mean 0, sigma sqrt((0.35^2 + 0.71^2 + 1.06^2)/2)
        self.assertAlmostEqual(sigma, math.sqrt((0.35**2 + 0.71**2 + 1.06**2) / 2), places=9)

    def test_gain_worst_in_both_orders(self):
        lines = CAL.splitlines()
        swapped = "\n".join([lines[0], lines[3], lines[2], lines[1]]) + "\n"
        a, b = mf.gain_figures(mf.read_cal(CAL)), mf.gain_figures(mf.read_cal(swapped))
        self.assertEqual(a[0], b[0])
        self.assertAlmostEqual(a[1], b[1], places=12)

    def test_gain_needs_two_draws(self):
        with self.assertRaises(ValueError):
            mf.gain_figures(mf.read_cal(CAL.splitlines()[1] + "\n"))


class Agreement(unittest.TestCase):
    def test_known_answer(self):
        self.assertAlmostEqual(mf.error_pct(601.246, 601.058), 0.031278, places=5)
        self.assertAlmostEqual(mf.error_pct(300.0, 600.0), 50.0)
        self.assertEqual(mf.error_pct(590.0, 600.0), mf.error_pct(610.0, 600.0))

    def test_zero_reference_fails(self):
        with self.assertRaises(ValueError):
            mf.error_pct(1.0, 0.0)


PARAMS = ("# Parameters, generated at tt\n"
          "r_ohm_2 = 150406\n"
          "vos_cmp_mv = -0.00390625\n"
          "dac0_na_32 = 9.75083\n")


class Params(unittest.TestCase):
    def test_reads_and_matches_itself(self):
        p = mf.read_params(PARAMS)
        self.assertEqual(p["r_ohm_2"], 150406.0)
        self.assertEqual(mf.stale_params(p, dict(p)), [])

    def test_a_changed_value_is_stale_either_way(self):
        p = mf.read_params(PARAMS)
        q = dict(p, dac0_na_32=9.75083 * 2)
        self.assertEqual(mf.stale_params(p, q), ["dac0_na_32"])
        self.assertEqual(mf.stale_params(q, p), ["dac0_na_32"])
        # a swapped sign on a small value is seen too
        q = dict(p, vos_cmp_mv=0.00390625)
        self.assertEqual(mf.stale_params(p, q), ["vos_cmp_mv"])

    def test_last_digit_is_not_stale(self):
        p = mf.read_params(PARAMS)
        self.assertEqual(mf.stale_params(p, dict(p, r_ohm_2=150406.0001)), [])

    def test_missing_or_extra_names_are_stale(self):
        p = mf.read_params(PARAMS)
        q = dict(p)
        del q["r_ohm_2"]
        self.assertEqual(mf.stale_params(p, q), ["r_ohm_2"])
        self.assertEqual(mf.stale_params(q, p), ["r_ohm_2"])

    def test_garbled_twice_or_empty_fails(self):
        with self.assertRaises(ValueError):
            mf.read_params("r_ohm_2 = lots\n")
        with self.assertRaises(ValueError):
            mf.read_params("r_ohm_2 = 1\nr_ohm_2 = 2\n")
        with self.assertRaises(ValueError):
            mf.read_params("# nothing\n")


class GainTrim(unittest.TestCase):
    @staticmethod
    def records(scales):
        """Parts whose gains follow the core's ladder, 600 kOhm at tap 26 for scale 1."""
        lines = ["# draw rs tap gain_r1_kohm gain_r2_kohm gain_r3_kohm"]
        for d, rs in enumerate(scales):
            for t in range(65):
                g = rs * 600.0 * (1 - (64 - t) / 198) / (1 - 38 / 198)
                lines.append(f"{d} {rs:.4f} {t} {10 * g:.5f} {g:.5f} {g / 10:.5f}")
        return "\n".join(lines) + "\n"

    @staticmethod
    def search(gain_of):
        # the nearest tap, as the production search returns it
        return min(range(65), key=lambda t: abs(gain_of(t) - 600.0))

    def test_known_answer(self):
        parts = mf.read_gtrim(self.records([1.0]))
        worst, lo, hi = mf.gtrim_figures(parts, self.search, NOMINAL)
        self.assertEqual((lo, hi), (26, 26))
        for w in worst:
            self.assertAlmostEqual(w, 0.0, places=3)

    def test_worst_part_in_both_orders(self):
        # 1.003: the nearest tap is still 26, 0.3 % high; 1.0 is exact
        for order in ([1.0, 1.003], [1.003, 1.0]):
            worst, _, _ = mf.gtrim_figures(mf.read_gtrim(self.records(order)), self.search, NOMINAL)
            self.assertAlmostEqual(worst[1], 0.3, places=2)

    def test_a_factor_of_two_is_seen(self):
        worst, lo, hi = mf.gtrim_figures(mf.read_gtrim(self.records([2.0])), self.search, NOMINAL)
        self.assertEqual(lo, 0)
        self.assertGreater(worst[1], 50.0)

    def test_garbled_short_or_empty_fails(self):
        good = self.records([1.0])
        for bad in ("", "# only a header\n", good.replace("0 1.0000 5 ", "0 1.0000 x "),
                    "\n".join(good.splitlines()[:-1]) + "\n", good + "1 1.0 0 1 2\n"):
            with self.assertRaises(ValueError):
                mf.read_gtrim(bad)


class Trim(unittest.TestCase):
    def test_known_answer_both_orders(self):
        self.assertEqual(mf.trim_diff(32, 33), 1)
        self.assertEqual(mf.trim_diff(33, 32), 1)
        self.assertEqual(mf.trim_diff(16, 48), 32)
        self.assertEqual(mf.trim_diff(37, 37.0), 0)

    def test_not_a_code_fails(self):
        for a, b in ((64, 32), (-1, 32), (32, 31.5)):
            with self.assertRaises(ValueError):
                mf.trim_diff(a, b)


if __name__ == "__main__":
    unittest.main()
