"""Known-answer tests of the model bench's fits and comparisons (benches/model.py)."""

import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import model  # noqa: E402
from tests.test_measure import EDGE, T, frame_pulses, held_waves, pulse, waves, write  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


class FitTransfer(unittest.TestCase):
    def test_known_cubic(self):
        levels = [-0.45, -0.3, -0.15, 0.0, 0.15, 0.3, 0.45]
        held = [0.998 * x - 1.2e-4 + 3e-4 * x * x - 2e-3 * x ** 3 for x in levels]
        fit = model.fit_transfer(levels, held)
        self.assertAlmostEqual(fit["gain"], 0.998, places=9)
        self.assertAlmostEqual(fit["offset"], -1.2e-4, places=12)
        self.assertAlmostEqual(fit["square"], 3e-4, places=9)
        self.assertAlmostEqual(fit["cube"], -2e-3, places=9)

    def test_too_few_levels_fail(self):
        with self.assertRaisesRegex(measure.MeasureError, "five or more"):
            model.fit_transfer([0.0, 0.1, 0.2], [0.0, 0.1, 0.2])

    def test_mismatched_lengths_fail(self):
        with self.assertRaises(measure.MeasureError):
            model.fit_transfer([0.0, 0.1, 0.2, 0.3, 0.4], [0.0, 0.1, 0.2, 0.3])


class Aperture(unittest.TestCase):
    def test_known_delay_and_its_sign(self):
        self.assertAlmostEqual(model.aperture(3e-3, -3e-3, 1.0), 0.3e-9, delta=1e-15)
        self.assertAlmostEqual(model.aperture(-3e-3, 3e-3, 1.0), -0.3e-9, delta=1e-15)

    def test_offset_cancels_and_gain_divides(self):
        self.assertAlmostEqual(model.aperture(5e-3 + 1e-3, -5e-3 + 1e-3, 0.5), 1e-9, delta=1e-15)

    def test_transfer_from_waveforms(self):
        gain, offset, delay = 0.999, 0.4e-3, 0.35e-9
        held = [0.0, 0.0] + [gain * x + offset for x in model.TRANSFER_LEVELS]
        held += [gain * model.RAMP_RATE * delay + offset, -gain * model.RAMP_RATE * delay + offset]
        data, falls = held_waves(held)
        fit = model.transfer(data)
        self.assertAlmostEqual(fit["gain"], gain, places=6)
        self.assertAlmostEqual(fit["offset"], offset, delta=1e-7)
        self.assertAlmostEqual(fit["aperture"], delay, delta=1e-13)

    def test_transfer_short_record_fails(self):
        data, falls = held_waves([0.0] * 6)
        with self.assertRaisesRegex(measure.MeasureError, "held values"):
            model.transfer(data)


class Bend(unittest.TestCase):
    def fit(self, square=0.0, cube=0.0):
        return {"offset": 0.001, "gain": 0.998, "square": square, "cube": cube}

    def test_cubic_known_answer_in_both_signs(self):
        self.assertAlmostEqual(model.bend(self.fit(cube=0.01)), 0.01 / (6 * math.sqrt(3)) * 0.5, delta=1e-9)
        self.assertAlmostEqual(model.bend(self.fit(cube=-0.01)), model.bend(self.fit(cube=0.01)), places=12)

    def test_square_known_answer(self):
        self.assertAlmostEqual(model.bend(self.fit(square=0.004)), 0.001, places=9)
        self.assertAlmostEqual(model.bend(self.fit(square=-0.004)), 0.001, places=9)

    def test_straight_line_has_no_bend(self):
        self.assertAlmostEqual(model.bend(self.fit()), 0.0, places=12)

    def test_missing_transfer_run_fails(self):
        folder = tempfile.mkdtemp()
        with self.assertRaisesRegex(measure.MeasureError, "cannot read"):
            model.transfer_figures(folder)


def settling_waves(slew, tau, lag, start=-0.5, final=0.5, step=0.02e-9):
    """Five frames, the last stretched; the SAR's DAC voltage in the third hold slews, then
    settles with one time constant, from lag after the bridged edge of hold, and sits at the final
    value through the fifth."""
    holds, samples = frame_pulses(40e-9, 5, 16, stretch_last=measure.STRETCH_NS * 1e-9)
    edge = holds[2][0] + EDGE / 2
    linear = slew * tau

    def outd_dac(t):
        if t < edge + lag:
            return start
        if t > holds[4][0]:
            return final
        elapsed = t - edge - lag
        slewing = (abs(final - start) - linear) / slew
        if elapsed < slewing:
            return start + slew * elapsed
        return final - linear * math.exp(-(elapsed - slewing) / tau)

    return waves(samples[4][1] + 12e-9, step, hold=pulse(holds), sample=pulse(samples), outd_dac=outd_dac)


class Settling(unittest.TestCase):
    def test_known_slew_tau_and_lag(self):
        found = model.settling(settling_waves(slew=0.1e9, tau=4e-9, lag=2e-9))
        self.assertAlmostEqual(found["slew"], 0.1e9, delta=0.002e9)
        self.assertAlmostEqual(found["tau"], 4e-9, delta=0.02e-9)
        self.assertAlmostEqual(found["lag"], 2e-9 + model.BRIDGE_S, delta=0.05e-9)

    def test_halved_time_constant_is_seen(self):
        found = model.settling(settling_waves(slew=0.1e9, tau=2e-9, lag=2e-9))
        self.assertAlmostEqual(found["tau"], 2e-9, delta=0.02e-9)

    def test_unsettled_hold_fails(self):
        with self.assertRaises(measure.MeasureError):
            model.settling(settling_waves(slew=0.1e9, tau=40e-9, lag=2e-9))


class Records(unittest.TestCase):
    def times(self, count, skew=0.0):
        return [(200 + 100 * index) * 1e-9 + skew for index in range(count)]

    def test_largest_difference_in_both_orders(self):
        count = measure.LEAD_FRAMES + measure.RECORD
        bench = [0.1 * math.sin(index) for index in range(count)]
        for place in (measure.LEAD_FRAMES, count - 1):
            other = measure.LEAD_FRAMES + 5 if place == count - 1 else count - 1
            model_values = list(bench)
            model_values[place] += 0.9e-3
            model_values[other] -= 0.4e-3
            found = model.compare(self.times(count), model_values, self.times(count, 0.1e-9), bench)
            self.assertAlmostEqual(found, 0.9e-3, delta=1e-12)

    def test_lead_frames_are_not_compared(self):
        count = measure.LEAD_FRAMES + measure.RECORD
        bench = [0.0] * count
        model_values = [5e-3] * measure.LEAD_FRAMES + [0.0] * measure.RECORD
        self.assertEqual(model.compare(self.times(count), model_values, self.times(count), bench), 0.0)

    def test_misaligned_frames_fail(self):
        count = measure.LEAD_FRAMES + measure.RECORD
        with self.assertRaisesRegex(measure.MeasureError, "apart"):
            model.compare(self.times(count), [0.0] * count, self.times(count, 100e-9), [0.0] * count)

    def test_short_record_fails(self):
        count = measure.LEAD_FRAMES + measure.RECORD
        with self.assertRaisesRegex(measure.MeasureError, "shorter"):
            model.compare(self.times(count - 1), [0.0] * (count - 1), self.times(count), [0.0] * count)

    def test_sndr_of_a_known_spur(self):
        count = measure.RECORD
        tone = [0.45 * math.sin(2 * math.pi * 13 * n / count) for n in range(count)]
        spur = [0.45e-3 * math.sin(2 * math.pi * 3 * n / count) for n in range(count)]
        self.assertAlmostEqual(model.sndr_db([a + b for a, b in zip(tone, spur)]), 60.0, places=6)
        both = [a + b + c for a, b, c in zip(tone, spur, [0.45e-3 * math.sin(2 * math.pi * 5 * n / count) for n in range(count)])]
        self.assertAlmostEqual(model.sndr_db(both), 60.0 - 10 * math.log10(2), places=6)

    def test_reads_a_record(self):
        times, values = model.read_record(write("209.5260 -3.1e-01\n309.5260 8.4e-02\n"))
        self.assertAlmostEqual(times[1], 309.526e-9, delta=1e-15)
        self.assertEqual(values, [-0.31, 0.084])

    def test_garbled_record_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "not a time"):
            model.read_record(os.path.join(CASES, "garbled_record.dat"))

    def test_missing_record_fails(self):
        with self.assertRaises(measure.MeasureError):
            model.read_record(os.path.join(CASES, "no_such_record.dat"))


class Logs(unittest.TestCase):
    def test_figures_of_a_log(self):
        found = model.figures_of("pm_deg = 61.3\nnoise plot noise2\nhold_noise_uv = 237.008\nx = nan\n")
        self.assertEqual(model.figure(found, "hold_noise_uv", "run"), 237.008)

    def test_missing_or_not_finite_figure_fails(self):
        found = model.figures_of("hold_noise_uv = nan\n")
        with self.assertRaises(measure.MeasureError):
            model.figure(found, "hold_noise_uv", "run")
        with self.assertRaises(measure.MeasureError):
            model.figure(found, "track_noise_uv", "run")


if __name__ == "__main__":
    unittest.main()
