"""Short tests of the layout picture script: its sizing, and a render of a known cell."""
import os
import struct
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(__file__)
SCRIPT = os.path.join(HERE, "..", "..", "scripts", "layout_png.py")
sys.path.insert(0, os.path.join(HERE, "..", "..", "scripts"))
import layout_png as lp  # noqa: E402

# the Python that has KLayout's module; the render tests cannot run without it
PY = os.environ.get("PYTHON_EXE", "")


def png_size(path):
    with open(path, "rb") as f:
        head = f.read(24)
    if head[:8] != b"\x89PNG\r\n\x1a\n":
        raise ValueError("not a PNG")
    return struct.unpack(">II", head[16:24])


class Sizing(unittest.TestCase):
    def test_wide_cell(self):
        self.assertEqual(lp.image_size(400.0, 100.0, 800), (800, 200))

    def test_tall_cell_the_other_way(self):
        self.assertEqual(lp.image_size(100.0, 400.0, 800), (200, 800))

    def test_empty_or_bad_size_fails(self):
        with self.assertRaises(ValueError):
            lp.image_size(0.0, 10.0, 800)
        with self.assertRaises(ValueError):
            lp.image_size(10.0, 10.0, 0)


class Render(unittest.TestCase):
    def setUp(self):
        self.assertTrue(PY and os.path.isfile(PY), "PYTHON_EXE (Python with klayout) is missing")
        self.dir = tempfile.mkdtemp()

    def run_script(self, *args):
        return subprocess.run([PY, SCRIPT, *args], capture_output=True, text=True)

    def make_gds(self, name, w_um, h_um, tops=1):
        gds = os.path.join(self.dir, name)
        code = ("import klayout.db as db\n"
                "ly = db.Layout(); ly.dbu = 0.001\n"
                f"for i in range({tops}):\n"
                "    c = ly.create_cell('c%d' % i)\n"
                f"    c.shapes(ly.layer(68, 20)).insert(db.Box(0, 0, {int(w_um * 1000)}, {int(h_um * 1000)}))\n"
                f"ly.write({gds!r})\n")
        subprocess.run([PY, "-c", code], check=True)
        return gds

    def test_known_cell(self):
        gds = self.make_gds("wide.gds", 300.0, 100.0)
        png = os.path.join(self.dir, "wide.png")
        r = self.run_script(gds, png, "--size", "600")
        self.assertEqual(r.returncode, 0, r.stderr)
        self.assertEqual(png_size(png), (600, 200))
        self.assertIn("300.00 x 100.00 um", r.stdout)

    def test_missing_gds_fails(self):
        r = self.run_script(os.path.join(self.dir, "none.gds"), os.path.join(self.dir, "x.png"))
        self.assertNotEqual(r.returncode, 0)

    def test_garbled_gds_fails(self):
        bad = os.path.join(self.dir, "bad.gds")
        with open(bad, "w") as f:
            f.write("not a layout\n")
        r = self.run_script(bad, os.path.join(self.dir, "x.png"))
        self.assertNotEqual(r.returncode, 0)

    def test_two_top_cells_fail(self):
        gds = self.make_gds("two.gds", 10.0, 10.0, tops=2)
        r = self.run_script(gds, os.path.join(self.dir, "x.png"))
        self.assertNotEqual(r.returncode, 0)


if __name__ == "__main__":
    unittest.main()
