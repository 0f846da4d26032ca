"""Tests of scripts/gtrim_search.py's search on gains with a known answer. No simulation runs."""
import os
import sys
import unittest

ROOT = os.path.join(os.path.dirname(__file__), "..", "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import gtrim_search as gs  # noqa: E402


def ladder(gain0, ratio=1.0):
    """A ladder like the core's: gain at tap t in proportion to 1 - (64 - t)/198, scaled so
    that tap 0 gives gain0 kOhm; ratio scales it again (a corner's resistance)."""
    top = gain0 / (1 - 64 / 198)
    return lambda t: ratio * top * (1 - (64 - t) / 198)


class Search(unittest.TestCase):
    def test_the_nominal_ladder_gives_its_nominal_code(self):
        g = ladder(502.53)                 # the core at tt: 600.06 kOhm at tap 26
        self.assertEqual(gs.search(g), 26)

    def test_nearer_neighbour_above_is_taken(self):
        # gains 596 at 25 and 600.5 at 26: 26 is nearer although 25 is the last one below
        g = lambda t: 596.0 + (t - 25) * 4.5
        self.assertEqual(gs.search(g), 26)

    def test_nearer_neighbour_below_is_kept(self):
        # 599.5 at 25 and 604 at 26: 25 is nearer
        g = lambda t: 599.5 + (t - 25) * 4.5
        self.assertEqual(gs.search(g), 25)

    def test_a_factor_of_two_moves_the_code(self):
        # a factor of 2 in the gain leaves no code near 600 in the span: the search ends at
        # the span's lower end, whose gain is then far from the target
        g = ladder(502.53, ratio=2.0)
        self.assertEqual(gs.search(g), 0)
        self.assertGreater(gs.error_pct(g(0), 600.0), 50)

    def test_a_low_part_gets_the_top_code(self):
        g = ladder(502.53, ratio=0.5)
        self.assertEqual(gs.search(g), 64)

    def test_every_corner_of_the_span(self):
        for ratio in (0.81, 0.9, 1.0, 1.1, 1.19):
            g = ladder(502.53 / 1.0, ratio)
            t = gs.search(g)
            best = min(range(65), key=lambda c: abs(g(c) - 600.0))
            self.assertEqual(t, best, f"ratio {ratio}")

    def test_a_falling_gain_is_not_searched_as_rising(self):
        # the gain must rise with the code: a reversed ladder ends at the wrong end
        g = ladder(502.53)
        rev = lambda t: g(64 - t)
        self.assertNotEqual(gs.search(rev), 64 - 26)


class Taps(unittest.TestCase):
    def test_clamp(self):
        self.assertEqual([gs.tap_of(c) for c in (0, 26, 64, 65, 127)], [0, 26, 64, 64, 64])

    def test_outside_the_code_fails(self):
        for c in (-1, 128):
            with self.assertRaises(ValueError):
                gs.tap_of(c)


class Errors(unittest.TestCase):
    def test_error_is_a_magnitude_in_percent(self):
        self.assertAlmostEqual(gs.error_pct(603.0, 600.0), 0.5)
        self.assertAlmostEqual(gs.error_pct(597.0, 600.0), 0.5)


class Inputs(unittest.TestCase):
    def test_a_failed_simulation_stops_the_search(self):
        def broken(t):
            raise RuntimeError("gtrim: ngspice exited 1")
        with self.assertRaises(RuntimeError):
            gs.search(broken)

    def test_no_environment_fails(self):
        env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
        import subprocess
        p = subprocess.run([sys.executable, os.path.join(ROOT, "scripts/gtrim_search.py")],
                           env=env, capture_output=True, text=True, cwd=ROOT)
        self.assertNotEqual(p.returncode, 0)


if __name__ == "__main__":
    unittest.main()
