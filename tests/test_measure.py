"""Known-answer tests of benches/measure.py on synthetic waveforms."""

import contextlib
import io
import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
T = measure.CLOCK_NS * 1e-9
EDGE = 0.1e-9
VDDD = 1.2


def pulse(starts_stops):
    """A logic level that is high over each (start, stop), with 100 ps edges."""
    def level(t):
        for start, stop in starts_stops:
            if start <= t < start + EDGE:
                return VDDD * (t - start) / EDGE
            if start + EDGE <= t < stop:
                return VDDD
            if stop <= t < stop + EDGE:
                return VDDD * (1 - (t - stop) / EDGE)
        return 0.0
    return level


def waves(stop, step, **signals):
    count = int(round(stop / step)) + 1
    time = [index * step for index in range(count)]
    columns = {"time": time}
    for name, function in signals.items():
        columns[name] = [function(t) for t in time]
    return columns


LATE = 0.45e-9


def frame_pulses(first_hold, frames, cycles, stretch_last=0.0):
    """Holds and falls of sample of fast frames; the last hold and sample last stretch_last longer."""
    holds, samples = [], []
    for index in range(frames):
        start = first_hold + index * cycles * T
        extra = stretch_last if index == frames - 1 else 0.0
        holds.append((start, start + 8 * T + extra))
        samples.append((start, start + 7.5 * T + extra))
    return holds, samples


def late_pulses(samples, lag=LATE):
    """The SAR's input-switch gate: sample delayed by lag."""
    return [(start + lag, stop + lag) for start, stop in samples]


def kept_level(samples, values, lag=LATE):
    """A readout that shows values[i] from 2 ns after the input switches open until sample rises
    again, and nothing before, as the bench's charge readout does."""
    def level(t):
        for index, (start, stop) in enumerate(samples):
            following = samples[index + 1][0] if index + 1 < len(samples) else float("inf")
            if stop + lag + 2e-9 <= t < following:
                return values[index]
        return 0.0
    return level


def held_waves(values, step=0.1e-9, **signals):
    """Fast frames whose readout shows values[i] after the SAR's switches open in frame i."""
    holds, samples = frame_pulses(60e-9, len(values), 16)
    falls = [stop for start, stop in samples]
    return waves(falls[-1] + 12e-9, step, hold=pulse(holds), sample=pulse(samples), late=pulse(late_pulses(samples)),
                 outd=kept_level(samples, values), **signals), falls


def output_level(falls, values):
    """The T/H output, showing values[i] up to 1 ns after the fall of sample i."""
    def level(t):
        for index, fall in enumerate(falls):
            if t < fall + 1e-9:
                return values[index]
        return values[-1]
    return level


@contextlib.contextmanager
def signoff_dir(folder):
    """SIGNOFF_DIR set to folder for the duration, as signoff sets it for a post script."""
    old = os.environ.get("SIGNOFF_DIR")
    os.environ["SIGNOFF_DIR"] = folder
    try:
        yield
    finally:
        if old is None:
            del os.environ["SIGNOFF_DIR"]
        else:
            os.environ["SIGNOFF_DIR"] = old


def write(text):
    handle = tempfile.NamedTemporaryFile("w", suffix=".dat", delete=False)
    handle.write(text)
    handle.close()
    return handle.name


class ReadWaves(unittest.TestCase):
    def test_missing_file_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_waves(os.path.join(CASES, "no_such_file.dat"))

    def test_garbled_value_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "not a number"):
            measure.read_waves(os.path.join(CASES, "garbled.dat"))

    def test_short_row_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "columns"):
            measure.read_waves(os.path.join(CASES, "short_row.dat"))

    def test_no_time_column_fails(self):
        path = write(" v(a) outd\n 0 1\n 1 2\n 2 3\n")
        with self.assertRaisesRegex(measure.MeasureError, "time"):
            measure.read_waves(path)

    def test_nan_fails(self):
        path = write(" time outd\n 0 1\n 1e-9 nan\n 2e-9 3\n")
        with self.assertRaisesRegex(measure.MeasureError, "finite"):
            measure.read_waves(path)

    def test_falling_time_fails(self):
        path = write(" time outd\n 0 1\n 2e-9 2\n 1e-9 3\n 3e-9 4\n")
        with self.assertRaisesRegex(measure.MeasureError, "time does not increase"):
            measure.read_waves(path)

    def test_repeated_time_keeps_the_later_row(self):
        path = write(" time outd\n 0 1\n 1.99999887e-09 2\n 1.99999887e-09 3\n 1.99999887e-09 5\n 3e-9 4\n")
        data = measure.read_waves(path)
        self.assertEqual(data["time"], [0.0, 1.99999887e-09, 3e-9])
        self.assertEqual(data["outd"], [1.0, 5.0, 4.0])

    def test_reads_columns(self):
        path = write(" time            v(a)            outd\n 0.0e+00 1.0e+00 2.0e+00\n 1.0e-09 3.0e+00 4.0e+00\n 2.0e-09 5.0e+00 6.0e+00\n")
        data = measure.read_waves(path)
        self.assertEqual(data["outd"], [2.0, 4.0, 6.0])
        self.assertEqual(data["v(a)"][1], 3.0)


class Edges(unittest.TestCase):
    def test_rising_and_falling_are_told_apart(self):
        data = waves(20e-9, 0.01e-9, sample=pulse([(5e-9, 12e-9)]))
        self.assertAlmostEqual(measure.edges(data, "sample", rising=True)[0], 5e-9 + EDGE / 2, delta=2e-12)
        self.assertAlmostEqual(measure.edges(data, "sample", rising=False)[0], 12e-9 + EDGE / 2, delta=2e-12)

    def test_flat_signal_fails(self):
        data = waves(20e-9, 1e-9, sample=lambda t: 0.0)
        with self.assertRaisesRegex(measure.MeasureError, "never switches"):
            measure.edges(data, "sample", rising=True)

    def test_average_of_a_ramp(self):
        data = waves(10e-9, 0.1e-9, idd=lambda t: t * 1e9)
        self.assertAlmostEqual(measure.average(data, "idd", 2e-9, 6e-9), 4.0, places=9)


def step_waves(offset, negative, settled, error, first_hold=40e-9, cycles=16, cm_steps=(0.0,) * 5,
               kicks=(0.0,) * 5, core_error=0.0, dac_error=0.0):
    """Five frames, the last stretched by 200 ns: the readout keeps offset, negative, settled + error,
    negative and settled. cm_steps is the output common mode's distance from vcm in each hold and
    kicks vbp's distance from its quiet level at each hold's start. The T/H output misses its final
    value by core_error when the third hold is sampled, and the SAR's DAC by dac_error through the
    third hold until its sample."""
    holds, samples = frame_pulses(first_hold, 5, cycles, stretch_last=measure.STRETCH_NS * 1e-9)
    ota = [(start - 2 * T, stop) for start, stop in holds]
    third_fall = samples[2][1]

    def frame(t):
        return max([index for index, (start, stop) in enumerate(holds) if t >= start - 1e-9] or [0])

    def vbp(t):
        near = [index for index, (start, stop) in enumerate(holds) if abs(t - start) < 1e-9]
        return 0.7 + (kicks[near[0]] if near else 0.0)

    def core(t):
        if t < holds[2][0]:
            return 0.0
        if holds[3][0] <= t < holds[4][0]:
            return negative
        return settled + (core_error if abs(t - third_fall) < 1e-9 else 0.0)

    def dac(t):
        if t < holds[2][0]:
            return 0.0
        if holds[3][0] <= t < holds[4][0]:
            return negative
        return settled + (dac_error if t <= third_fall + 1e-9 else 0.0)

    return waves(samples[4][1] + 12e-9, 0.05e-9, hold=pulse(holds), sample=pulse(samples),
                 late=pulse(late_pulses(samples)), outd=kept_level(samples, [offset, negative, settled + error, negative, settled]),
                 outd_dac=dac, outd_core=core, ota_on=pulse(ota), outcm=lambda t: measure.VCM + cm_steps[frame(t)], vbp=vbp)


class KeptValues(unittest.TestCase):
    def test_value_is_read_once_both_switches_are_open(self):
        data, falls = held_waves([0.3, -0.2])
        self.assertEqual([round(value, 9) for value in measure.held_values(data)], [0.3, -0.2])
        self.assertAlmostEqual(measure.sample_falls(data)[0], falls[0], delta=1e-11)
        instant = measure.kept_instants(data)[0]
        self.assertAlmostEqual(instant, falls[0] + EDGE / 2 + LATE + measure.READ_NS * 1e-9, delta=1e-11)

    def test_input_switches_opening_first_fail(self):
        holds, samples = frame_pulses(60e-9, 2, 16)
        data = waves(samples[-1][1] + 12e-9, 0.1e-9, hold=pulse(holds), sample=pulse(samples),
                     late=pulse(late_pulses(samples, lag=-0.5e-9)), outd=lambda t: 0.0)
        with self.assertRaisesRegex(measure.MeasureError, "before its top plates"):
            measure.held_values(data)

    def test_switches_that_never_open_fail(self):
        holds, samples = frame_pulses(60e-9, 2, 16)
        data = waves(samples[-1][1] + 12e-9, 0.1e-9, hold=pulse(holds), sample=pulse(samples),
                     late=pulse([(samples[0][0], samples[-1][1] + 20e-9)]), outd=lambda t: 0.0)
        with self.assertRaisesRegex(measure.MeasureError, "do not open"):
            measure.held_values(data)

    def test_read_before_the_switches_open_fails(self):
        """A gate that stops at 40% of its level leaves the input switches half on when the value
        would be read."""
        holds, samples = frame_pulses(60e-9, 2, 16)
        lates = late_pulses(samples)

        def slow_late(t):
            for start, stop in lates:
                if start <= t < stop:
                    return VDDD
                if stop <= t < stop + EDGE:
                    return VDDD * (1 - 0.6 * (t - stop) / EDGE)
                if stop + EDGE <= t < stop + 20e-9:
                    return 0.4 * VDDD
            return 0.0

        data = waves(samples[-1][1] + 25e-9, 0.1e-9, hold=pulse(holds), sample=pulse(samples), late=slow_late,
                     outd=lambda t: 0.0)
        with self.assertRaisesRegex(measure.MeasureError, "still closed"):
            measure.held_values(data)

    def test_sample_rising_before_the_read_fails(self):
        holds, samples = frame_pulses(60e-9, 2, 16)
        samples[1] = (samples[0][1] + 3e-9, samples[1][1])
        data = waves(samples[-1][1] + 12e-9, 0.1e-9, hold=pulse(holds), sample=pulse(samples),
                     late=pulse(late_pulses(samples)), outd=lambda t: 0.0)
        with self.assertRaisesRegex(measure.MeasureError, "rises again"):
            measure.held_values(data)

    def test_missing_late_column_fails(self):
        data, _ = held_waves([0.3, -0.2])
        del data["late"]
        with self.assertRaisesRegex(measure.MeasureError, "late"):
            measure.held_values(data)

    def test_output_values_read_at_the_fall_of_sample(self):
        first = frame_pulses(60e-9, 2, 16)[1][0][1]
        data, _ = held_waves([0.3, -0.2], outd_core=lambda t: 0.1 if t < first + 1e-9 else 0.2)
        self.assertEqual([round(value, 9) for value in measure.output_values(data)], [0.1, 0.2])


class Step(unittest.TestCase):
    def test_settle_offset_and_start(self):
        figures = measure.step(step_waves(offset=1.5e-3, negative=-0.499, settled=0.5, error=-0.3e-3, core_error=0.2e-3))
        self.assertAlmostEqual(figures["settle_mv"], 0.3, places=6)
        self.assertAlmostEqual(figures["settle_core_mv"], 0.2, places=6)
        self.assertAlmostEqual(figures["offset_mv"], 1.5, places=6)
        self.assertAlmostEqual(figures["negative_mv"], -499.0, places=6)
        self.assertAlmostEqual(figures["start_mv"], 500.0, delta=1.0)

    def test_common_mode_error_in_both_orders(self):
        figures = measure.step(step_waves(0.0, -0.5, 0.5, 0.0, cm_steps=(0.004, -0.031, 0.012, 0.0, 0.0)))
        self.assertAlmostEqual(figures["cm_error_mv"], 31.0, places=6)
        figures = measure.step(step_waves(0.0, -0.5, 0.5, 0.0, cm_steps=(0.012, 0.004, 0.0, 0.0, -0.031)))
        self.assertAlmostEqual(figures["cm_error_mv"], 31.0, places=6)

    def test_bias_kick_in_both_orders(self):
        figures = measure.step(step_waves(0.0, -0.5, 0.5, 0.0, kicks=(-0.0025, 0.001, 0.0, 0.0, 0.0)))
        self.assertAlmostEqual(figures["vbp_kick_mv"], 2.5, places=6)
        figures = measure.step(step_waves(0.0, -0.5, 0.5, 0.0, kicks=(0.0, 0.001, 0.0, 0.0, -0.0025)))
        self.assertAlmostEqual(figures["vbp_kick_mv"], 2.5, places=6)

    def test_missing_common_mode_fails(self):
        data = step_waves(0.0, -0.5, 0.5, 0.0)
        del data["outcm"]
        with self.assertRaisesRegex(measure.MeasureError, "outcm"):
            measure.step(data)

    def test_offset_keeps_its_sign(self):
        figures = measure.step(step_waves(offset=-2.0e-3, negative=-0.5, settled=0.5, error=0.7e-3))
        self.assertAlmostEqual(figures["offset_mv"], -2.0, places=6)
        self.assertAlmostEqual(figures["settle_mv"], 0.7, places=6)

    def flat_step(self, frames, stretch_last):
        holds, samples = frame_pulses(40e-9, frames, 16, stretch_last=stretch_last)
        return waves(samples[-1][1] + 12e-9, 0.1e-9, hold=pulse(holds), sample=pulse(samples),
                     late=pulse(late_pulses(samples)), outd=lambda t: 0.0, outd_core=lambda t: 0.0,
                     outcm=lambda t: 0.6, vbp=lambda t: 0.7, ota_on=pulse(holds))

    def test_unstretched_last_hold_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "stretched"):
            measure.step(self.flat_step(5, 0.0))

    def test_four_holds_fail(self):
        with self.assertRaisesRegex(measure.MeasureError, "5 holds"):
            measure.step(self.flat_step(4, measure.STRETCH_NS * 1e-9))

    def test_short_record_fails(self):
        data = step_waves(offset=0.0, negative=-0.5, settled=0.5, error=0.0)
        cut = len([t for t in data["time"] if t < data["time"][-1] - 10e-9])
        for name in data:
            data[name] = data[name][:cut]
        with self.assertRaisesRegex(measure.MeasureError, "not recorded"):
            measure.step(data)


class Ripple(unittest.TestCase):
    def test_largest_change_in_both_orders(self):
        quiet, _ = held_waves([0.0, -0.5, 0.5, -0.5, 0.5, 0.0], outd_core=lambda t: 0.1)
        rippled, _ = held_waves([0.0, -0.5003, 0.5, -0.4992, 0.5, 0.0002], outd_core=lambda t: 0.1004)
        figures = measure.ripple(quiet, rippled)
        self.assertAlmostEqual(figures["ripple_mv"], 0.8, places=6)
        self.assertAlmostEqual(figures["ripple_core_mv"], 0.4, places=6)
        figures = measure.ripple(rippled, quiet)
        self.assertAlmostEqual(figures["ripple_mv"], 0.8, places=6)

    def test_unequal_records_fail(self):
        quiet, _ = held_waves([0.0, -0.5, 0.5, -0.5, 0.5, 0.0], outd_core=lambda t: 0.1)
        rippled, _ = held_waves([0.0, -0.5, 0.5, -0.5, 0.5, 0.0, 0.5], outd_core=lambda t: 0.1)
        with self.assertRaisesRegex(measure.MeasureError, "samples"):
            measure.ripple(quiet, rippled)

    def test_missing_output_column_fails(self):
        quiet, _ = held_waves([0.0, -0.5, 0.5, -0.5, 0.5, 0.0], outd_core=lambda t: 0.1)
        rippled, _ = held_waves([0.0, -0.5, 0.5, -0.5, 0.5, 0.0])
        with self.assertRaisesRegex(measure.MeasureError, "outd_core"):
            measure.ripple(quiet, rippled)

    def test_missing_run_fails(self):
        folder = tempfile.mkdtemp()
        quiet, _ = held_waves([0.0, -0.5, 0.5, -0.5, 0.5, 0.0], outd_core=lambda t: 0.1)
        with open(os.path.join(folder, "ripple_off.dat"), "w") as handle:
            names = list(quiet)
            handle.write(" ".join(names) + "\n")
            for row in zip(*(quiet[name] for name in names)):
                handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
        with signoff_dir(folder):
            with contextlib.redirect_stderr(io.StringIO()) as error:
                self.assertEqual(measure.main(["measure.py", "ripple"]), 1)
            self.assertIn("ripple_on.dat", error.getvalue())


def tone_record(second_db, third_db, amplitude=0.45):
    """32 samples of bin 13 with its second and third harmonics (which fold to bins 6 and 7)."""
    second, third = (amplitude * 10 ** (level / 20) for level in (second_db, third_db))
    phase = 0.3
    return [0.002 + amplitude * math.sin(2 * math.pi * 13 * n / 32 + phase)
            + second * math.cos(2 * math.pi * 26 * n / 32) + third * math.sin(2 * math.pi * 39 * n / 32)
            for n in range(32)]


class Sfdr(unittest.TestCase):
    def test_known_spur(self):
        self.assertAlmostEqual(measure.sfdr_db(tone_record(-70, -90)), 70.0, places=6)

    def test_worst_spur_in_both_orders(self):
        self.assertAlmostEqual(measure.sfdr_db(tone_record(-65, -72)), 65.0, places=6)
        self.assertAlmostEqual(measure.sfdr_db(tone_record(-72, -65)), 65.0, places=6)

    def test_wrong_length_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.sfdr_db(tone_record(-70, -90)[:31])

    def test_held_values_from_waveforms(self):
        record = tone_record(-63, -80)
        lead = [0.1, -0.1]
        falls = [stop for start, stop in frame_pulses(60e-9, len(lead) + len(record), 16)[1]]
        core = tone_record(-75, -80)
        data, _ = held_waves(lead + record, outd_core=output_level(falls, lead + core), sum_p=lambda t: 0.25 - (0.04 if 500e-9 < t < 501e-9 else 0.0),
                             sum_n=lambda t: 0.26,
                             outcm=lambda t: 0.6 - (0.02 if falls[10] - 1e-9 < t < falls[10] + 1e-9 else 0.0)
                             + (0.05 if t < falls[1] + 1e-9 else 0.0))
        figures = measure.sfdr(data)
        self.assertAlmostEqual(figures["sfdr_db"], 63.0, places=4)
        self.assertAlmostEqual(figures["sfdr_core_db"], 75.0, places=4)
        self.assertAlmostEqual(figures["sum_min_v"], 0.21, places=6)
        self.assertAlmostEqual(figures["cm_error_mv"], 20.0, places=6)

    def test_too_few_samples_fail(self):
        holds, samples = frame_pulses(60e-9, 20, 16)
        data = waves(samples[-1][1] + 12e-9, 0.5e-9, hold=pulse(holds), sample=pulse(samples),
                     late=pulse(late_pulses(samples)), outd=lambda t: 0.0, outd_core=lambda t: 0.0,
                     sum_p=lambda t: 0.25, sum_n=lambda t: 0.25)
        with self.assertRaisesRegex(measure.MeasureError, "samples"):
            measure.sfdr(data)


class Overrange(unittest.TestCase):
    def run_values(self, values, cm=0.6):
        return measure.overrange(held_waves(values, outcm=lambda t: cm)[0])

    def test_memory_in_both_orders(self):
        figures = self.run_values([0.0, -0.8, 0.4508, 0.0, -0.5, 0.45])
        self.assertAlmostEqual(figures["memory_mv"], 0.8, places=6)
        self.assertAlmostEqual(figures["over_mv"], -800.0, places=6)
        figures = self.run_values([0.0, -0.8, 0.45, 0.0, -0.5, 0.4508])
        self.assertAlmostEqual(figures["memory_mv"], 0.8, places=6)

    def test_common_mode(self):
        self.assertAlmostEqual(self.run_values([0.0] * 6, cm=0.48)["cm_error_mv"], 120.0, places=6)

    def test_too_few_frames_fail(self):
        holds, samples = frame_pulses(60e-9, 5, 16)
        data = waves(samples[-1][1] + 12e-9, 0.5e-9, hold=pulse(holds), sample=pulse(samples),
                     late=pulse(late_pulses(samples)), outd=lambda t: 0.0, outcm=lambda t: 0.6)
        with self.assertRaisesRegex(measure.MeasureError, "samples"):
            measure.overrange(data)


class Function(unittest.TestCase):
    def run_levels(self, errors):
        levels = [0.45, -0.45, -0.2, 0.0, 0.2, 0.45]
        holds, samples = frame_pulses(60e-9, 6, 16)
        bounds = [start + 9 * T for start, stop in holds]

        def index(t):
            return min(sum(t >= bound for bound in bounds), 5)

        data = waves(samples[-1][1] + 12e-9, 0.1e-9, hold=pulse(holds), sample=pulse(samples),
                     late=pulse(late_pulses(samples)), vind=lambda t: levels[index(t)],
                     outd=kept_level(samples, [level + error for level, error in zip(levels, errors)]))
        return measure.function(data)

    def test_largest_error_in_both_orders(self):
        self.assertAlmostEqual(self.run_levels([0.1e-3, 0.5e-3, -2.0e-3, 1.0e-3, 0.1e-3, 0.3e-3])["error_mv"], 2.0, places=6)
        self.assertAlmostEqual(self.run_levels([0.1e-3, 0.3e-3, 0.1e-3, 1.0e-3, -2.0e-3, 0.5e-3])["error_mv"], 2.0, places=6)
        self.assertAlmostEqual(self.run_levels([0.1e-3, 2.0e-3, 0.1e-3, 1.0e-3, 0.0, 0.5e-3])["error_mv"], 2.0, places=6)

    def test_first_frame_after_reset_is_judged(self):
        figures = self.run_levels([-14e-3, 0.5e-3, 0.2e-3, 1.0e-3, 0.1e-3, 0.3e-3])
        self.assertAlmostEqual(figures["error_mv"], 14.0, places=6)
        self.assertAlmostEqual(figures["first_mv"], 14.0, places=6)

    def test_too_few_frames_fail(self):
        holds, samples = frame_pulses(60e-9, 5, 16)
        data = waves(samples[-1][1] + 12e-9, 0.5e-9, hold=pulse(holds), sample=pulse(samples),
                     late=pulse(late_pulses(samples)), vind=lambda t: 0.0, outd=lambda t: 0.0)
        with self.assertRaisesRegex(measure.MeasureError, "samples"):
            measure.function(data)


def power_waves(fast_amps, long_amps, long_cycles=128, vdd=1.2, cm_amps=0.0, track_amps=0.0, ota=True,
                step=0.25e-9):
    """Fast frames from 162.5 ns, then one long frame of long_cycles and five fast frames. Each
    *_amps is (always-on current, OTA current) for the frames of that rate, the OTA current flowing
    while ota_on is high, from two cycles before each hold to eight after. track_amps flows for a
    cycle from each rise of track (k = 8.5), which no pulse energy may count."""
    early, _ = frame_pulses(162.5e-9, 9, 16)
    long_start = early[-1][0] + 16 * T
    long_holds, _ = frame_pulses(long_start, 1, long_cycles)
    late, _ = frame_pulses(long_start + long_cycles * T, 6, 16)
    holds = early + long_holds + late
    pulses = [(start - 2 * T, start + 8 * T) for start, stop in holds]
    bounds = [(late[0][0], fast_amps), (long_start, long_amps), (0.0, fast_amps)]

    def amps(t):
        """The current of the frame that t falls in. The pulse around a hold belongs to the frame
        that the hold closes, whose off time it follows."""
        for bound, value in bounds:
            if t >= bound + 8.5 * T:
                return value
        return fast_amps

    # Currents ramp over 1 ns, so the trapezoid rule integrates them exactly at any step.
    def share(t, start, stop):
        return min(max((t - start) / 1e-9, 0.0), 1.0) - min(max((t - stop) / 1e-9, 0.0), 1.0)

    def idd(t):
        base, pulse_amps = amps(t)
        inside = sum(share(t, start, stop) for start, stop in pulses if start - T < t < stop + T)
        tracking = sum(share(t, start + 8.5 * T, start + 9.5 * T) for start, stop in holds if start < t < start + 11 * T)
        return -(base + pulse_amps * inside + track_amps * tracking)

    signals = {"hold": pulse(holds), "idd": idd}
    if ota:
        signals["ota_on"] = pulse(pulses)
    data = waves(late[-1][0] + 20e-9, step, **signals)
    data["pdd"] = [vdd * value for value in data["idd"]]
    data["pcm"] = [-0.6 * cm_amps for value in data["idd"]]
    data["pcmi"] = [0.0 for value in data["idd"]]
    return data


PULSE_PJ = 1.2 * 350e-6 * 10 * T * 1e12


class Power(unittest.TestCase):
    def test_known_power_and_ratio(self):
        figures = measure.power(power_waves((30e-6, 350e-6), (30e-6, 350e-6)))
        self.assertAlmostEqual(figures["fast_mw"], 1.2 * (30e-6 + 350e-6 * 10 / 16) * 1e3, delta=1e-3)
        self.assertAlmostEqual(figures["slow_mw"], 1.2 * (30e-6 + 350e-6 * 10 / 128) * 1e3, delta=1e-3)
        self.assertAlmostEqual(figures["ratio"], figures["slow_mw"] / figures["fast_mw"], places=9)
        self.assertAlmostEqual(figures["ota_fast_ua"], 350.0, delta=0.5)
        self.assertAlmostEqual(figures["ota_slow_ua"], 350.0, delta=0.5)
        self.assertNotIn("slowest_mw", figures)

    def test_slowest_frame(self):
        figures = measure.power(power_waves((30e-6, 350e-6), (30e-6, 350e-6), long_cycles=1024, step=0.5e-9))
        self.assertAlmostEqual(figures["slowest_mw"], 1.2 * (30e-6 + 350e-6 * 10 / 1024) * 1e3, delta=1e-4)
        self.assertAlmostEqual(figures["energy_slowest_pj"], PULSE_PJ, delta=0.01)
        self.assertNotIn("ratio", figures)
        self.assertNotIn("slow_mw", figures)

    def test_known_pulse_energy(self):
        figures = measure.power(power_waves((30e-6, 350e-6), (30e-6, 350e-6)))
        for name in ("energy_fast_pj", "energy_slow_pj"):
            self.assertAlmostEqual(figures[name], PULSE_PJ, delta=0.01)
        self.assertAlmostEqual(figures["energy_spread_pct"], 0.0, delta=0.01)

    def test_energy_leaves_out_the_always_on_level_and_the_track_edge(self):
        figures = measure.power(power_waves((30e-6, 350e-6), (30e-6, 350e-6), track_amps=2e-3))
        self.assertAlmostEqual(figures["energy_fast_pj"], PULSE_PJ, delta=0.01)
        figures = measure.power(power_waves((80e-6, 350e-6), (80e-6, 350e-6)))
        self.assertAlmostEqual(figures["energy_slow_pj"], PULSE_PJ, delta=0.01)

    def test_always_on_level(self):
        data = power_waves((30e-6, 350e-6), (80e-6, 350e-6))
        frame = measure.frames(measure.edges(data, "hold", rising=True), measure.SLOW_CYCLES)[0]
        self.assertAlmostEqual(measure.always_on_power(data, frame) * 1e6, 96.0, delta=1e-6)
        self.assertAlmostEqual(measure.power(data)["always_on_uw"], 96.0, delta=1e-6)
        with self.assertRaisesRegex(measure.MeasureError, "not recorded"):
            measure.always_on_power(data, (frame[0] + 2e-6, frame[1] + 2e-6))

    def test_rates_are_not_swapped(self):
        figures = measure.power(power_waves((30e-6, 400e-6), (30e-6, 200e-6)))
        self.assertAlmostEqual(figures["ota_fast_ua"], 400.0, delta=0.5)
        self.assertAlmostEqual(figures["ota_slow_ua"], 200.0, delta=0.5)
        self.assertAlmostEqual(figures["energy_fast_pj"], 1.2 * 400e-6 * 10 * T * 1e12, delta=0.01)
        self.assertAlmostEqual(figures["energy_slow_pj"], 1.2 * 200e-6 * 10 * T * 1e12, delta=0.01)
        self.assertAlmostEqual(figures["energy_spread_pct"], 50.0, delta=0.01)
        self.assertLess(figures["ratio"], 0.35)

    def test_energy_spread_in_both_orders(self):
        figures = measure.power(power_waves((30e-6, 350e-6), (30e-6, 385e-6)))
        self.assertAlmostEqual(figures["energy_spread_pct"], 10.0, delta=0.01)
        figures = measure.power(power_waves((30e-6, 385e-6), (30e-6, 350e-6)))
        self.assertAlmostEqual(figures["energy_spread_pct"], 100 * (1 - 350 / 385), delta=0.01)

    def test_energy_spread_known_answers(self):
        self.assertAlmostEqual(measure.energy_spread(20e-12, [21e-12, 19.6e-12]), 5.0, places=9)
        self.assertAlmostEqual(measure.energy_spread(20e-12, [19.6e-12, 21e-12]), 5.0, places=9)
        self.assertAlmostEqual(measure.energy_spread(20e-12, [18e-12, 20.2e-12]), 10.0, places=9)

    def test_no_fast_energy_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "not positive"):
            measure.energy_spread(0.0, [20e-12, 20e-12])
        with self.assertRaisesRegex(measure.MeasureError, "not positive"):
            measure.energy_spread(-1e-12, [20e-12, 20e-12])

    def test_reference_power_counts(self):
        plain = measure.power(power_waves((30e-6, 350e-6), (30e-6, 350e-6)))
        loaded = measure.power(power_waves((30e-6, 350e-6), (30e-6, 350e-6), cm_amps=100e-6))
        self.assertAlmostEqual(loaded["fast_mw"] - plain["fast_mw"], 0.06, delta=1e-4)
        self.assertAlmostEqual(loaded["slow_mw"] - plain["slow_mw"], 0.06, delta=1e-4)
        self.assertAlmostEqual(loaded["reference_uw"], 60.0, delta=0.1)
        self.assertAlmostEqual(plain["reference_uw"], 0.0, delta=1e-9)
        self.assertAlmostEqual(loaded["energy_fast_pj"], plain["energy_fast_pj"], delta=1e-6)

    def test_missing_ota_on_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "ota_on"):
            measure.power(power_waves((30e-6, 350e-6), (30e-6, 350e-6), ota=False))

    def test_pulse_away_from_the_hold_fails(self):
        data = power_waves((30e-6, 350e-6), (30e-6, 350e-6))
        holds = measure.edges(data, "hold", rising=True)
        with self.assertRaisesRegex(measure.MeasureError, "OTA pulse"):
            measure.ota_pulse(data, holds[-1] + 4 * T)

    def test_missing_long_frame_fails(self):
        fast_holds, _ = frame_pulses(770e-9, 9, 16)
        data = waves(fast_holds[-1][0] + 20e-9, 0.5e-9, hold=pulse(fast_holds),
                     ota_on=pulse([(start - 2 * T, start + 8 * T) for start, stop in fast_holds]), idd=lambda t: -1e-4)
        data["pdd"] = data["pcm"] = data["pcmi"] = data["idd"]
        with self.assertRaisesRegex(measure.MeasureError, "frames"):
            measure.power(data)

    def test_frames_out_of_order_fail(self):
        data = power_waves((30e-6, 350e-6), (30e-6, 350e-6))
        end = measure.frames(measure.edges(data, "hold", rising=True), measure.SLOW_CYCLES)[0][1]
        kept = len([t for t in data["time"] if t < end + 3 * 16 * T])
        for name in data:
            data[name] = data[name][:kept]
        with self.assertRaisesRegex(measure.MeasureError, "frames"):
            measure.power(data)


class Command(unittest.TestCase):
    def test_unknown_bench_is_refused(self):
        with contextlib.redirect_stderr(io.StringIO()) as error:
            self.assertEqual(measure.main(["measure.py", "nobench"]), 2)
        self.assertIn("usage", error.getvalue())

    def test_power_slowest_reads_the_power_bench_data(self):
        folder = tempfile.mkdtemp()
        with signoff_dir(folder):
            with contextlib.redirect_stderr(io.StringIO()) as error:
                self.assertEqual(measure.main(["measure.py", "power_slowest"]), 1)
            self.assertIn("power.dat", error.getvalue())

    def test_missing_data_fails(self):
        folder = tempfile.mkdtemp()
        with signoff_dir(folder):
            with contextlib.redirect_stderr(io.StringIO()) as error:
                self.assertEqual(measure.main(["measure.py", "sfdr"]), 1)
            self.assertIn("cannot read", error.getvalue())


if __name__ == "__main__":
    unittest.main()
