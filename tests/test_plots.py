"""Known-answer tests of the computations in doc/plots.py."""

import contextlib
import io
import math
import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
sys.path.insert(0, os.path.join(HERE, "..", "doc"))
import plots  # noqa: E402
from plots import MeasureError, measure  # noqa: E402
from tests.test_measure import EDGE, T, held_waves, step_waves  # noqa: E402

CASES = os.path.join(HERE, "cases", "plots")


def tone_record(second_db, third_db, amplitude=0.45):
    """32 samples of bin 13 with its second and third harmonics, which fold to bins 6 and 7."""
    second, third = (amplitude * 10 ** (level / 20) for level in (second_db, third_db))
    return [amplitude * math.sin(2 * math.pi * 13 * n / 32 + 0.3) + second * math.cos(2 * math.pi * 26 * n / 32)
            + third * math.sin(2 * math.pi * 39 * n / 32) for n in range(32)]


class SpectrumDb(unittest.TestCase):
    def test_harmonics_land_in_their_bins(self):
        levels = plots.spectrum_db(tone_record(-70, -90))
        self.assertEqual(len(levels), 16)
        self.assertAlmostEqual(levels[13 - 1], 0.0, places=9)
        self.assertAlmostEqual(levels[6 - 1], -70.0, places=6)
        self.assertAlmostEqual(levels[7 - 1], -90.0, places=6)
        self.assertAlmostEqual(levels[1 - 1], plots.FLOOR_DB, places=6)

    def test_bins_are_not_swapped(self):
        levels = plots.spectrum_db(tone_record(-90, -64))
        self.assertAlmostEqual(levels[6 - 1], -90.0, places=6)
        self.assertAlmostEqual(levels[7 - 1], -64.0, places=6)
        self.assertAlmostEqual(-max(level for k, level in enumerate(levels, 1) if k != 13),
                               measure.sfdr_db(tone_record(-90, -64)), places=6)

    def test_wrong_length_fails(self):
        with self.assertRaisesRegex(MeasureError, "32"):
            plots.spectrum_db(tone_record(-70, -90)[:30])

    def test_no_tone_fails(self):
        with self.assertRaisesRegex(MeasureError, "no tone"):
            plots.spectrum_db([0.1] * 32)
        with self.assertRaisesRegex(MeasureError, "no tone"):
            plots.spectrum_db(tone_record(3, -90))


class HeldRecord(unittest.TestCase):
    def test_record_follows_the_lead_frames(self):
        record = [0.01 * n - 0.1 for n in range(32)]
        data, _ = held_waves([0.3, -0.3] + record)
        self.assertEqual([round(value, 9) for value in plots.held_record(data)], [round(value, 9) for value in record])

    def test_short_record_fails(self):
        data, _ = held_waves([0.0] * 30)
        with self.assertRaisesRegex(MeasureError, "samples"):
            plots.held_record(data)


class Settling(unittest.TestCase):
    def test_error_at_the_sampling_instant(self):
        data = step_waves(offset=0.0, negative=-0.5, settled=0.5, error=-0.3e-3)
        curve = plots.settling(data)
        self.assertAlmostEqual(curve["settle"], 0.3e-3, places=9)
        self.assertAlmostEqual(curve["sampled"], 7.5 * T - EDGE / 2, delta=2e-12)
        self.assertAlmostEqual(curve["settle"] * 1e3, measure.step(data)["settle_mv"], places=9)

    def test_curve_runs_from_the_hold_to_the_sampling_instant(self):
        curve = plots.settling(step_waves(offset=0.0, negative=-0.5, settled=0.5, error=0.7e-3, dac_error=0.4e-3))
        self.assertAlmostEqual(curve["times"][0], 0.0, delta=0.06e-9)
        self.assertAlmostEqual(curve["times"][-1], 7.5 * T - EDGE / 2, delta=0.06e-9)
        self.assertAlmostEqual(max(curve["errors"]), 0.4e-3, places=9)
        self.assertAlmostEqual(min(curve["errors"]), 0.4e-3, places=9)

    def test_missing_dac_column_fails(self):
        data = step_waves(offset=0.0, negative=-0.5, settled=0.5, error=0.0)
        del data["outd_dac"]
        with self.assertRaisesRegex(MeasureError, "outd_dac"):
            plots.settling(data)

    def test_four_holds_fail(self):
        data = step_waves(offset=0.0, negative=-0.5, settled=0.5, error=0.0)
        data["hold"] = [0.0 if time > data["time"][-1] - 280e-9 else value for time, value in zip(data["time"], data["hold"])]
        with self.assertRaisesRegex(MeasureError, "5 holds"):
            plots.settling(data)


class Power(unittest.TestCase):
    def test_rates_of_the_figures(self):
        points = plots.power_points({"fast_mw": 0.45, "slow_mw": 0.135, "ratio": 0.3})
        self.assertEqual(points, [(10e6, 0.45), (1.25e6, 0.135)])

    def test_slowest_rate_when_printed(self):
        points = plots.power_points(plots.read_figures(os.path.join(CASES, "power_slowest.log")))
        self.assertEqual(points, [(10e6, 0.457), (1.25e6, 0.1385), (156.25e3, 0.0987)])

    def test_missing_rate_fails(self):
        with self.assertRaisesRegex(MeasureError, "slow_mw"):
            plots.power_points(plots.read_figures(os.path.join(CASES, "power_no_slow.log")))
        with self.assertRaisesRegex(MeasureError, "fast_mw"):
            plots.power_points({"slow_mw": 0.135, "slowest_mw": 0.1})

    def test_line_through_the_two_fastest_in_both_orders(self):
        always_on, energy = 0.09, 3.6e-8
        points = [(10e6, always_on + energy * 10e6), (1.25e6, always_on + energy * 1.25e6), (156.25e3, 0.2)]
        for order in (points, points[::-1], [points[2], points[0], points[1]]):
            found = plots.energy_line(order)
            self.assertAlmostEqual(found[0], always_on, places=12)
            self.assertAlmostEqual(found[1] / energy, 1.0, places=9)

    def test_energy_in_picojoule(self):
        always_on, energy = plots.energy_line([(10e6, 0.457), (1.25e6, 0.1385)])
        self.assertAlmostEqual(energy * 1e9, (0.457 - 0.1385) / 8.75e6 * 1e9, places=9)
        self.assertAlmostEqual(energy * 1e9, 36.4, places=1)
        self.assertAlmostEqual(always_on * 1e3, 93.0, places=1)

    def test_one_rate_fails(self):
        with self.assertRaises(MeasureError):
            plots.energy_line([(10e6, 0.45)])
        with self.assertRaises(MeasureError):
            plots.energy_line([(10e6, 0.45), (10e6, 0.40)])

    def test_power_falling_with_rate_fails(self):
        with self.assertRaisesRegex(MeasureError, "positive"):
            plots.energy_line([(10e6, 0.135), (1.25e6, 0.45)])


class Figures(unittest.TestCase):
    def test_reads_every_figure(self):
        figures = plots.read_figures(os.path.join(CASES, "power.log"))
        self.assertEqual(figures["fast_mw"], 0.457)
        self.assertEqual(figures["reference_uw"], 0.381)
        self.assertEqual(len(figures), 6)

    def test_garbled_value_fails(self):
        with self.assertRaisesRegex(MeasureError, "slow_mw is not a number"):
            plots.read_figures(os.path.join(CASES, "power_garbled.log"))

    def test_unparsed_line_fails(self):
        with self.assertRaisesRegex(MeasureError, ":2: not a figure"):
            plots.read_figures(os.path.join(CASES, "power_unparsed.log"))

    def test_figure_printed_twice_fails(self):
        with self.assertRaisesRegex(MeasureError, "twice"):
            plots.read_figures(os.path.join(CASES, "power_twice.log"))

    def test_missing_or_empty_log_fails(self):
        with self.assertRaisesRegex(MeasureError, "cannot read"):
            plots.read_figures(os.path.join(CASES, "no_such.log"))
        with tempfile.NamedTemporaryFile("w", suffix=".log") as handle:
            with self.assertRaisesRegex(MeasureError, "no figure"):
                plots.read_figures(handle.name)

    def test_figure_must_match_the_log(self):
        plots.same_figure(78.2031, 78.2031, "sfdr_db")
        with self.assertRaisesRegex(MeasureError, "sfdr_db"):
            plots.same_figure(78.2031, 78.3, "sfdr_db")
        with self.assertRaises(MeasureError):
            plots.same_figure(0.0554, 0.0277, "settle_mv")

    def test_limits_of_the_specification(self):
        rows = plots.read_limits()
        self.assertEqual(plots.limit(rows, "settle", "max"), 0.5)
        self.assertEqual(plots.limit(rows, "sfdr", "min"), 60)
        with self.assertRaisesRegex(MeasureError, "no row"):
            plots.limit(rows, "no_such_row", "max")
        with self.assertRaisesRegex(MeasureError, "no min"):
            plots.limit(rows, "settle", "min")
        with self.assertRaisesRegex(MeasureError, "cannot read"):
            plots.read_limits(os.path.join(CASES, "no_such.toml"))


class Runs(unittest.TestCase):
    def test_extracted_core(self):
        info = plots.run_info(os.path.join(CASES, "extracted"))
        self.assertEqual(info["corner"], "ss_cold")
        self.assertEqual(info["params"]["slow"], "1")
        self.assertEqual(info["netlist"], "extracted core")

    def test_schematic_and_partial(self):
        self.assertEqual(plots.run_info(os.path.join(CASES, "schematic"))["netlist"], "schematic")
        self.assertEqual(plots.run_info(os.path.join(CASES, "partial"))["netlist"], "extracted th_ota")

    def test_deck_without_corner_fails(self):
        with self.assertRaisesRegex(MeasureError, "corner"):
            plots.run_info(os.path.join(CASES, "headless"))

    def test_missing_deck_fails(self):
        with self.assertRaisesRegex(MeasureError, "cannot read"):
            plots.run_info(CASES)

    def test_captions_of_mixed_runs_fail(self):
        extracted = plots.run_info(os.path.join(CASES, "extracted"))
        schematic = plots.run_info(os.path.join(CASES, "schematic"))
        self.assertEqual(plots.caption("step", [extracted, extracted]), "signoff sim: step bench, ss_cold, extracted core")
        with self.assertRaisesRegex(MeasureError, "differ"):
            plots.caption("step", [extracted, schematic])

    def make_runs(self, folders):
        root = tempfile.mkdtemp()
        for name, written in folders.items():
            os.makedirs(os.path.join(root, "spec", "step", name))
            if written:
                open(os.path.join(root, "spec", "step", name, "step.dat"), "w").close()
        return root

    def test_every_run_is_found(self):
        root = self.make_runs({"tt_slow_1": True, "tt_slow_0": True})
        found = plots.runs(root, "step")
        self.assertEqual([os.path.basename(path) for path in found], ["tt_slow_0", "tt_slow_1"])

    def test_run_without_waveform_fails(self):
        root = self.make_runs({"tt_slow_0": True, "tt_slow_1": False})
        with self.assertRaisesRegex(MeasureError, "tt_slow_1 holds no step.dat"):
            plots.runs(root, "step")

    def test_bench_with_another_bench_data(self):
        root = tempfile.mkdtemp()
        os.makedirs(os.path.join(root, "spec", "power_slowest", "tt"))
        open(os.path.join(root, "spec", "power_slowest", "tt", "power.dat"), "w").close()
        self.assertEqual(len(plots.runs(root, "power_slowest", "power")), 1)
        with self.assertRaisesRegex(MeasureError, "holds no power_slowest.dat"):
            plots.runs(root, "power_slowest")

    def test_missing_bench_fails(self):
        with self.assertRaisesRegex(MeasureError, "no run of the sfdr bench"):
            plots.runs(self.make_runs({"tt_slow_0": True}), "sfdr")


class Core(unittest.TestCase):
    def test_sizes_from_the_script(self):
        cell, picture = plots.boxes("cell_um = -20.500 -3.300 20.500 31.900\npicture_um = -21.500 -4.300 21.500 32.900\n")
        self.assertAlmostEqual(cell[0], 41.0, places=9)
        self.assertAlmostEqual(cell[1], 35.2, places=9)
        self.assertAlmostEqual(picture[1], 37.2, places=9)

    def test_missing_or_garbled_box_fails(self):
        with self.assertRaisesRegex(MeasureError, "picture_um"):
            plots.boxes("cell_um = 0 0 10 10\n")
        with self.assertRaisesRegex(MeasureError, "not a box"):
            plots.boxes("cell_um = 0 0 10 1O\npicture_um = 0 0 10 10\n")
        with self.assertRaisesRegex(MeasureError, "empty"):
            plots.boxes("cell_um = 0 0 10 10\npicture_um = 5 0 5 10\n")


class Command(unittest.TestCase):
    def test_usage(self):
        with contextlib.redirect_stderr(io.StringIO()) as error:
            self.assertEqual(plots.main(["plots.py"]), 2)
        self.assertIn("usage", error.getvalue())

    def test_missing_run_fails(self):
        with contextlib.redirect_stderr(io.StringIO()) as error:
            self.assertEqual(plots.main(["plots.py", tempfile.mkdtemp()]), 1)
        self.assertIn("no run of the sfdr bench", error.getvalue())


if __name__ == "__main__":
    unittest.main()
