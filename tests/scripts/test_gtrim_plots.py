"""Short tests of the gain-trim plot's record reader and steps."""
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "scripts"))
import gtrim_plots as gp  # noqa: E402


def log(gains_ohm):
    return "noise\n" + "".join(f"code {c}: gain {g} Ohm\n" for c, g in enumerate(gains_ohm))


class Ladder(unittest.TestCase):
    def test_known_answer(self):
        g = [502530.0 * (134 + c) / 134 for c in range(65)]
        read = gp.read_ladder(log(g))
        self.assertAlmostEqual(read[0], 502.53)
        st = gp.steps_pct(read)
        self.assertAlmostEqual(st[0], 100.0 / 134)
        self.assertAlmostEqual(st[63], 100.0 / 197)

    def test_a_swapped_pair_reads_negative(self):
        g = [500e3 + 3e3 * c for c in range(65)]
        g[20], g[21] = g[21], g[20]
        st = gp.steps_pct(gp.read_ladder(log(g)))
        self.assertLess(st[20], 0)
        self.assertGreater(st[19], 0)

    def test_missing_or_garbled_fails(self):
        good = log([500e3 + 3e3 * c for c in range(65)])
        for bad in ("", good.replace("code 7:", "code x:"), "\n".join(good.splitlines()[:-1])):
            with self.assertRaises(ValueError):
                gp.read_ladder(bad)


if __name__ == "__main__":
    unittest.main()
