"""Known-answer tests of layout/merge_fingers.py."""

import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import merge_fingers  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "layout", "merge_fingers.py")
HEAD = ["* cell, extracted by Magic", ".subckt cell a b c vss"]
TAIL = [".ends cell"]


def devices(lines):
    return [merge_fingers.parse_device(line) for line in lines if merge_fingers.parse_device(line)]


def params(device):
    return {key: merge_fingers.value(text) for key, text in device[3].items()}


class MergeFingers(unittest.TestCase):
    def test_values(self):
        self.assertAlmostEqual(merge_fingers.value("0.456p"), 0.456e-12)
        self.assertAlmostEqual(merge_fingers.value("0.20146m"), 0.20146e-3)
        self.assertAlmostEqual(merge_fingers.value("2meg"), 2e6)
        self.assertAlmostEqual(merge_fingers.value("1e-6"), 1e-6)
        with self.assertRaises(ValueError):
            merge_fingers.value("0.4x")

    def test_two_fingers_either_way_round(self):
        # the second finger has drain and source swapped, and its own junctions
        lines = HEAD + [
            "X0 a b c vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=2u l=0.5u pre_layout=0",
            "X1 c b a vss sg13_lv_nmos ad=5p pd=6u as=7p ps=8u w=2u l=0.5u pre_layout=0",
        ] + TAIL
        merged = devices(merge_fingers.merge(lines))
        self.assertEqual(len(merged), 1)
        name, nets, model, _ = merged[0]
        self.assertEqual((name, nets, model), ("X0", ["a", "b", "c", "vss"], "sg13_lv_nmos"))
        values = params(merged[0])
        self.assertEqual(values["m"], 2)
        self.assertAlmostEqual(values["w"], 2e-6)
        self.assertAlmostEqual(values["l"], 0.5e-6)
        # a's junction: 1p as X0's drain and 7p as X1's source; c's: 3p and 5p
        self.assertAlmostEqual(values["ad"], 4e-12)
        self.assertAlmostEqual(values["as"], 4e-12)
        self.assertAlmostEqual(values["pd"], 5e-6)
        self.assertAlmostEqual(values["ps"], 5e-6)

    def test_unequal_junctions_kept_per_net(self):
        # unequal junctions on the two nets, given in both orders, must land on the same nets
        for first, second in (("a", "c"), ("c", "a")):
            lines = HEAD + [
                f"X0 {first} b {second} vss sg13_lv_pmos ad=1p pd=1u as=9p ps=9u w=1u l=1u",
                f"X1 {first} b {second} vss sg13_lv_pmos ad=1p pd=1u as=9p ps=9u w=1u l=1u",
            ] + TAIL
            merged = devices(merge_fingers.merge(lines))
            values = params(merged[0])
            self.assertEqual(values["m"], 2)
            on_a = values["ad"] if merged[0][1][0] == "a" else values["as"]
            self.assertAlmostEqual(on_a, 1e-12 if first == "a" else 9e-12)

    def test_different_devices_stay_apart(self):
        lines = HEAD + [
            "X0 a b c vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=0.5u",
            "X1 a c b vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=0.5u",
            "X2 a b c vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=0.6u",
            "X3 a b c vss sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=0.5u",
            "X4 a b c vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=0.5u",
            "X5 a b c a sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=0.5u",
        ] + TAIL
        self.assertEqual(len(devices(merge_fingers.merge(lines))), 6)

    def test_other_lines_untouched(self):
        lines = HEAD + [
            "X0 a b vss rppd l=40u w=0.5u",
            "X1 a b cap_cmim l=10u w=10u",
            "Cw0 a b 1.2e-15",
            "X2 a b c vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=0.5u m=3",
        ] + TAIL
        merged = merge_fingers.merge(lines)
        for line in lines[:-1]:
            if not merge_fingers.parse_device(line):
                self.assertIn(line, merged)
        self.assertEqual(params(devices(merged)[0])["m"], 3)

    def test_garbled_input_fails(self):
        for bad in ("X0 a b c vss sg13_lv_nmos ad=1p pd=1u as=1p w=2u l=0.5u",
                    "X0 a b c vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=0.5u stray",
                    "X0 a b c vss sg13_lv_nmos ad=1q pd=1u as=1p ps=1u w=2u l=0.5u"):
            with self.assertRaises(ValueError):
                merge_fingers.merge(HEAD + [bad] + TAIL)
        with self.assertRaises(ValueError):
            merge_fingers.merge(HEAD + ["X0 a b c vss sg13_lv_nmos", "+ w=1u l=1u"] + TAIL)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            missing = os.path.join(folder, "none.spice")
            run = subprocess.run([sys.executable, SCRIPT, missing, os.path.join(folder, "out.spice")],
                                 capture_output=True, text=True)
            self.assertNotEqual(run.returncode, 0)
            empty = os.path.join(folder, "empty.spice")
            open(empty, "w").close()
            run = subprocess.run([sys.executable, SCRIPT, empty, os.path.join(folder, "out.spice")],
                                 capture_output=True, text=True)
            self.assertNotEqual(run.returncode, 0)


if __name__ == "__main__":
    unittest.main()
