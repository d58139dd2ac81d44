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


def frame_pulses(first_hold, frames, cycles, stretch_last=0.0):
    holds, samples = [], []
    for index in range(frames):
        start = first_hold + index * cycles * T
        last = index == frames - 1 and stretch_last
        holds.append((start, start + (stretch_last if last else 8 * T)))
        samples.append((start, start + (stretch_last if last else 7.5 * T)))
    return holds, samples


def held_waves(values, step=0.1e-9, **signals):
    """Fast frames whose differential output holds values[i] up to the fall of sample i."""
    holds, samples = frame_pulses(60e-9, len(values), 16)
    falls = [stop for start, stop in samples]

    def outd(t):
        for index, fall in enumerate(falls):
            if t < fall + 1e-9:
                return values[index]
        return values[-1]

    return waves(falls[-1] + 5e-9, step, hold=pulse(holds), sample=pulse(samples), outd=outd, **signals), falls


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


def step_waves(offset, negative, settled, error, first_hold=40e-9, cycles=16, cm_steps=(0.0, 0.0, 0.0), kicks=(0.0, 0.0, 0.0)):
    """Three frames; cm_steps is the output common mode's distance from vcm in each hold and kicks
    vbp's distance from its quiet level at each hold's start."""
    holds, samples = frame_pulses(first_hold, 3, cycles, stretch_last=260e-9)
    judged = holds[2][0] + EDGE / 2 + 7.5 * T
    ota = [(start - 2 * T, stop) for start, stop in holds]

    def frame(t):
        return max([index for index, (start, stop) in enumerate(holds) if t >= start - 1e-9] or [0])

    def vbp(t):
        near = [index for index, (start, stop) in enumerate(holds) if abs(t - start) < 1e-9]
        return 0.7 + (kicks[near[0]] if near else 0.0)

    def outd(t):
        if t < holds[1][0]:
            return offset
        if t < holds[2][0]:
            return negative
        return settled + (error if t < judged + 1e-9 else 0.0)

    return waves(holds[2][0] + 250e-9, 0.05e-9, hold=pulse(holds), sample=pulse(samples), outd=outd,
                 outd_core=lambda t: 0.25 if t >= holds[2][0] else 0.0, ota_on=pulse(ota),
                 outcm=lambda t: measure.VCM + cm_steps[frame(t)], vbp=vbp)


class SampleFalls(unittest.TestCase):
    def test_value_is_read_before_the_edge(self):
        holds, samples = frame_pulses(40e-9, 1, 16)
        fall = samples[0][1]
        data = waves(fall + 10e-9, 0.01e-9, hold=pulse(holds), sample=pulse(samples),
                     outd=lambda t: 0.3 if t < fall + 0.02e-9 else 0.31)
        self.assertAlmostEqual(measure.held_values(data)[0], 0.3, places=9)
        self.assertAlmostEqual(measure.sample_falls(data)[0], fall, delta=2e-12)


class Step(unittest.TestCase):
    def test_settle_offset_and_start(self):
        figures = measure.step(step_waves(offset=1.5e-3, negative=-0.499, settled=0.5, error=-0.3e-3))
        self.assertAlmostEqual(figures["settle_mv"], 0.3, places=6)
        self.assertAlmostEqual(figures["offset_mv"], 1.5, places=6)
        self.assertAlmostEqual(figures["negative_mv"], -499.0, places=6)
        self.assertAlmostEqual(figures["start_mv"], 250.0, delta=1.0)

    def test_common_mode_error_in_both_orders(self):
        figures = measure.step(step_waves(0.0, -0.5, 0.5, 0.0, cm_steps=(0.004, -0.031, 0.012)))
        self.assertAlmostEqual(figures["cm_error_mv"], 31.0, places=6)
        figures = measure.step(step_waves(0.0, -0.5, 0.5, 0.0, cm_steps=(0.012, 0.004, -0.031)))
        self.assertAlmostEqual(figures["cm_error_mv"], 31.0, places=6)

    def test_bias_kick_in_both_orders(self):
        figures = measure.step(step_waves(0.0, -0.5, 0.5, 0.0, kicks=(-0.0025, 0.001, 0.0)))
        self.assertAlmostEqual(figures["vbp_kick_mv"], 2.5, places=6)
        figures = measure.step(step_waves(0.0, -0.5, 0.5, 0.0, kicks=(0.0, 0.001, -0.0025)))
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

    def test_sample_falling_in_the_stretched_hold_fails(self):
        holds, samples = frame_pulses(40e-9, 3, 16)
        data = waves(holds[2][0] + 250e-9, 0.1e-9, hold=pulse(holds), sample=pulse(samples),
                     outd=lambda t: 0.0, outd_core=lambda t: 0.0, outcm=lambda t: 0.6, vbp=lambda t: 0.7,
                     ota_on=pulse(holds))
        with self.assertRaises(measure.MeasureError):
            measure.step(data)

    def test_short_record_fails(self):
        data = step_waves(offset=0.0, negative=-0.5, settled=0.5, error=0.0)
        cut = len([t for t in data["time"] if t < data["time"][-1] - 100e-9])
        for name in data:
            data[name] = data[name][:cut]
        with self.assertRaisesRegex(measure.MeasureError, "not recorded"):
            measure.step(data)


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
        data, _ = held_waves(lead + record, sum_p=lambda t: 0.25 - (0.04 if 500e-9 < t < 501e-9 else 0.0),
                             sum_n=lambda t: 0.26,
                             outcm=lambda t: 0.6 - (0.02 if falls[10] - 1e-9 < t < falls[10] + 1e-9 else 0.0)
                             + (0.05 if t < falls[1] + 1e-9 else 0.0))
        figures = measure.sfdr(data)
        self.assertAlmostEqual(figures["sfdr_db"], 63.0, places=4)
        self.assertAlmostEqual(figures["sum_min_v"], 0.21, places=6)
        self.assertAlmostEqual(figures["cm_error_mv"], 20.0, places=6)

    def test_too_few_samples_fail(self):
        holds, samples = frame_pulses(60e-9, 20, 16)
        data = waves(samples[-1][1] + 5e-9, 0.5e-9, hold=pulse(holds), sample=pulse(samples), outd=lambda t: 0.0,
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
        data = waves(holds[-1][1] + 5e-9, 0.5e-9, hold=pulse(holds), sample=pulse(samples),
                     outd=lambda t: 0.0, outcm=lambda t: 0.6)
        with self.assertRaisesRegex(measure.MeasureError, "samples"):
            measure.overrange(data)


class Function(unittest.TestCase):
    def run_levels(self, errors):
        levels = [0.45, -0.45, -0.2, 0.0, 0.2, 0.45]
        holds, samples = frame_pulses(60e-9, 6, 16)
        bounds = [start + 9 * T for start, stop in holds]

        def index(t):
            return min(sum(t >= bound for bound in bounds), 5)

        data = waves(holds[-1][1] + 5e-9, 0.1e-9, hold=pulse(holds), sample=pulse(samples),
                     vind=lambda t: levels[index(t)], outd=lambda t: levels[index(t)] + errors[index(t)])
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
        data = waves(holds[-1][1] + 5e-9, 0.5e-9, hold=pulse(holds), sample=pulse(samples),
                     vind=lambda t: 0.0, outd=lambda t: 0.0)
        with self.assertRaisesRegex(measure.MeasureError, "samples"):
            measure.function(data)


def power_waves(fast_amps, slow_amps, slowest_amps, vdd=1.2, cm_amps=0.0, track_amps=0.0, ota=True,
                step=0.25e-9):
    """Fast frames from 162.5 ns, then one slowest, one slow and five fast frames. Each *_amps is
    (always-on current, OTA current) for the frames of that rate, the OTA current flowing while
    ota_on is high, from two cycles before each hold to eight after. track_amps flows for a cycle
    from each rise of track (k = 8.5), which no pulse energy may count."""
    early, _ = frame_pulses(162.5e-9, 9, 16)
    long_start = early[-1][0] + 16 * T
    long_holds, _ = frame_pulses(long_start, 1, 1024)
    slow_holds, _ = frame_pulses(long_start + 1024 * T, 1, 128)
    late, _ = frame_pulses(long_start + 1152 * T, 6, 16)
    holds = early + long_holds + slow_holds + late
    pulses = [(start - 2 * T, start + 8 * T) for start, stop in holds]
    bounds = [(late[0][0], fast_amps), (slow_holds[0][0], slow_amps), (long_start, slowest_amps), (0.0, fast_amps)]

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


class Power(unittest.TestCase):
    def test_known_power_and_ratio(self):
        figures = measure.power(power_waves((30e-6, 350e-6), (30e-6, 350e-6), (30e-6, 350e-6)))
        self.assertAlmostEqual(figures["fast_mw"], 1.2 * (30e-6 + 350e-6 * 10 / 16) * 1e3, delta=1e-3)
        self.assertAlmostEqual(figures["slow_mw"], 1.2 * (30e-6 + 350e-6 * 10 / 128) * 1e3, delta=1e-3)
        self.assertAlmostEqual(figures["slowest_mw"], 1.2 * (30e-6 + 350e-6 * 10 / 1024) * 1e3, delta=1e-4)
        self.assertAlmostEqual(figures["ratio"], figures["slow_mw"] / figures["fast_mw"], places=9)
        self.assertAlmostEqual(figures["ota_fast_ua"], 350.0, delta=0.5)
        self.assertAlmostEqual(figures["ota_slow_ua"], 350.0, delta=0.5)

    def test_known_pulse_energy(self):
        figures = measure.power(power_waves((30e-6, 350e-6), (30e-6, 350e-6), (30e-6, 350e-6)))
        for name in ("energy_fast_pj", "energy_slow_pj", "energy_slowest_pj"):
            self.assertAlmostEqual(figures[name], 1.2 * 350e-6 * 10 * T * 1e12, delta=0.01)
        self.assertAlmostEqual(figures["energy_spread_pct"], 0.0, delta=0.01)

    def test_energy_leaves_out_the_always_on_level_and_the_track_edge(self):
        figures = measure.power(power_waves((30e-6, 350e-6), (30e-6, 350e-6), (30e-6, 350e-6), track_amps=2e-3))
        self.assertAlmostEqual(figures["energy_fast_pj"], 1.2 * 350e-6 * 10 * T * 1e12, delta=0.01)
        figures = measure.power(power_waves((80e-6, 350e-6), (80e-6, 350e-6), (80e-6, 350e-6)))
        self.assertAlmostEqual(figures["energy_slowest_pj"], 1.2 * 350e-6 * 10 * T * 1e12, delta=0.01)

    def test_always_on_level(self):
        data = power_waves((30e-6, 350e-6), (30e-6, 350e-6), (80e-6, 350e-6))
        frame = measure.frames(measure.edges(data, "hold", rising=True), measure.SLOWEST_CYCLES)[0]
        self.assertAlmostEqual(measure.always_on_power(data, frame) * 1e6, 96.0, delta=1e-6)
        with self.assertRaisesRegex(measure.MeasureError, "not recorded"):
            measure.always_on_power(data, (frame[0] + 2e-6, frame[1] + 2e-6))

    def test_rates_are_not_swapped(self):
        figures = measure.power(power_waves((30e-6, 400e-6), (30e-6, 200e-6), (30e-6, 300e-6)))
        self.assertAlmostEqual(figures["ota_fast_ua"], 400.0, delta=0.5)
        self.assertAlmostEqual(figures["ota_slow_ua"], 200.0, delta=0.5)
        self.assertAlmostEqual(figures["energy_fast_pj"], 1.2 * 400e-6 * 10 * T * 1e12, delta=0.01)
        self.assertAlmostEqual(figures["energy_slow_pj"], 1.2 * 200e-6 * 10 * T * 1e12, delta=0.01)
        self.assertAlmostEqual(figures["energy_slowest_pj"], 1.2 * 300e-6 * 10 * T * 1e12, delta=0.01)
        self.assertAlmostEqual(figures["energy_spread_pct"], 50.0, delta=0.01)
        self.assertLess(figures["ratio"], 0.35)

    def test_energy_spread_in_both_orders(self):
        figures = measure.power(power_waves((30e-6, 350e-6), (30e-6, 385e-6), (30e-6, 343e-6)))
        self.assertAlmostEqual(figures["energy_spread_pct"], 10.0, delta=0.01)
        figures = measure.power(power_waves((30e-6, 350e-6), (30e-6, 343e-6), (30e-6, 385e-6)))
        self.assertAlmostEqual(figures["energy_spread_pct"], 10.0, delta=0.01)
        figures = measure.power(power_waves((30e-6, 350e-6), (30e-6, 315e-6), (30e-6, 357e-6)))
        self.assertAlmostEqual(figures["energy_spread_pct"], 10.0, delta=0.01)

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
        plain = measure.power(power_waves((30e-6, 350e-6), (30e-6, 350e-6), (30e-6, 350e-6)))
        loaded = measure.power(power_waves((30e-6, 350e-6), (30e-6, 350e-6), (30e-6, 350e-6), cm_amps=100e-6))
        self.assertAlmostEqual(loaded["fast_mw"] - plain["fast_mw"], 0.06, delta=1e-4)
        self.assertAlmostEqual(loaded["slowest_mw"] - plain["slowest_mw"], 0.06, delta=1e-4)
        self.assertAlmostEqual(loaded["reference_uw"], 60.0, delta=0.1)
        self.assertAlmostEqual(plain["reference_uw"], 0.0, delta=1e-9)
        self.assertAlmostEqual(loaded["energy_fast_pj"], plain["energy_fast_pj"], delta=1e-6)

    def test_missing_ota_on_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "ota_on"):
            measure.power(power_waves((30e-6, 350e-6), (30e-6, 350e-6), (30e-6, 350e-6), ota=False))

    def test_pulse_away_from_the_hold_fails(self):
        data = power_waves((30e-6, 350e-6), (30e-6, 350e-6), (30e-6, 350e-6))
        holds = measure.edges(data, "hold", rising=True)
        with self.assertRaisesRegex(measure.MeasureError, "OTA pulse"):
            measure.ota_pulse(data, holds[-1] + 4 * T)

    def test_missing_slowest_frame_fails(self):
        slow_holds, _ = frame_pulses(770e-9, 3, 128)
        fast_holds, _ = frame_pulses(slow_holds[-1][0] + 128 * T, 6, 16)
        holds = slow_holds + fast_holds
        data = waves(fast_holds[-1][0] + 20e-9, 0.5e-9, hold=pulse(holds),
                     ota_on=pulse([(start - 2 * T, start + 8 * T) for start, stop in holds]), idd=lambda t: -1e-4)
        data["pdd"] = data["pcm"] = data["pcmi"] = data["idd"]
        with self.assertRaisesRegex(measure.MeasureError, "frames"):
            measure.power(data)

    def test_frames_out_of_order_fail(self):
        data = power_waves((30e-6, 350e-6), (30e-6, 350e-6), (30e-6, 350e-6))
        late = [t for t in data["time"] if t < 8.4e-6]
        for name in data:
            data[name] = data[name][:len(late)]
        with self.assertRaisesRegex(measure.MeasureError, "frames"):
            measure.power(data)


class Command(unittest.TestCase):
    def test_unknown_bench_is_refused(self):
        with contextlib.redirect_stderr(io.StringIO()) as error:
            self.assertEqual(measure.main(["measure.py", "nobench"]), 2)
        self.assertIn("usage", error.getvalue())

    def test_missing_data_fails(self):
        folder = tempfile.mkdtemp()
        old = os.environ.get("SIGNOFF_DIR")
        os.environ["SIGNOFF_DIR"] = folder
        try:
            with contextlib.redirect_stderr(io.StringIO()) as error:
                self.assertEqual(measure.main(["measure.py", "sfdr"]), 1)
            self.assertIn("cannot read", error.getvalue())
        finally:
            if old is None:
                del os.environ["SIGNOFF_DIR"]
            else:
                os.environ["SIGNOFF_DIR"] = old


if __name__ == "__main__":
    unittest.main()
