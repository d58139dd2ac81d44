"""Known-answer tests of layout/couplings.py."""

import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import couplings  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "layout", "couplings.py")
NETLIST = [
    "* cell, extracted by Magic",
    ".subckt cell inp inn dp dn tail",
    "X0 dp inp tail tail sg13_lv_pmos w=6u l=0.7u",
    "C0 inp tail 10f",
    "C1 tail inn 5e-15",
    "C2 inn tail 0.5e-14",
    "C3 inp dp 2f",
    "C4 dn inn 1f",
    "C5 inn dp 0.3f",
    ".ends cell",
]


def rows(lines, pairs=(("dp", "dn"),)):
    return {row[0]: row for row in couplings.compare(couplings.capacitances(lines), "inp", "inn", pairs)}


class Couplings(unittest.TestCase):
    def test_sums_both_orders_and_units(self):
        total = couplings.capacitances(NETLIST)
        self.assertAlmostEqual(total["inn", "tail"], 10e-15)
        self.assertAlmostEqual(total["tail", "inn"], 10e-15)
        self.assertAlmostEqual(total["inp", "tail"], 10e-15)
        self.assertNotIn(("dp", "tail"), total)

    def test_mirror_and_cross_terms(self):
        table = rows(NETLIST)
        self.assertEqual(set(table), {"tail", "dp", "dn"})
        net, a, image, b, difference = table["dp"]
        self.assertEqual(image, "dn")
        self.assertAlmostEqual(a, 2e-15)
        self.assertAlmostEqual(b, 1e-15)
        self.assertAlmostEqual(difference, 50.0)
        # inn reaches dp, inp nothing on dn: the cross term is all on inn's side
        net, a, image, b, difference = table["dn"]
        self.assertEqual((image, a), ("dp", 0.0))
        self.assertAlmostEqual(b, 0.3e-15)
        self.assertAlmostEqual(difference, -100.0)
        self.assertAlmostEqual(table["tail"][4], 0.0)

    def test_without_the_pair_each_net_is_its_own_image(self):
        table = rows(NETLIST, pairs=())
        self.assertEqual(table["dp"][2], "dp")
        self.assertAlmostEqual(table["dp"][3], 0.3e-15)

    def test_worst_either_order(self):
        first = ("x", 1.0, "x", 0.9, 10.0)
        second = ("y", 1.0, "y", 1.25, -20.0)
        self.assertEqual(couplings.worst([first, second])[0], "y")
        self.assertEqual(couplings.worst([second, first])[0], "y")

    def test_swapped_nets_swap_the_sign(self):
        table = couplings.compare(couplings.capacitances(NETLIST), "inn", "inp", [("dn", "dp")])
        self.assertAlmostEqual({row[0]: row for row in table}["dn"][4], -50.0)

    def run_script(self, text, *nets):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "cell.spice")
            if text is not None:
                with open(path, "w") as netlist:
                    netlist.write(text)
            return subprocess.run([sys.executable, SCRIPT, path, *nets], capture_output=True, text=True)

    def test_script_prints_worst(self):
        done = self.run_script("\n".join(NETLIST) + "\n", "inp", "inn", "dp:dn")
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("worst dn -100.0 %", done.stdout)

    def test_garbled_or_missing_input_fails(self):
        for text in ("C0 inp tail\n", "C0 inp tail 1.5x\n", None):
            self.assertEqual(self.run_script(text, "inp", "inn").returncode, 1, text)
        self.assertEqual(self.run_script("C0 a b 1f\n", "inp", "inn").returncode, 1)
        self.assertEqual(self.run_script("C0 inp b 1f\n", "inp", "inn", "dp").returncode, 2)


if __name__ == "__main__":
    unittest.main()
