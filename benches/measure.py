#!/usr/bin/env python3
"""Figures of the transistor benches, read from the waveforms that each deck writes with wrdata."""

import cmath
import math
import os
import sys

CLOCK_NS = 6.25
FAST_CYCLES = 16
SLOW_CYCLES = 128
SLOWEST_CYCLES = 1024
RECORD = 32
TONE_BIN = 13
LEAD_FRAMES = 2
STRETCH_NS = 200.0
LEVELS = 6
SAMPLE_EDGE_NS = 0.1
VCM = 0.6


class MeasureError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None


def read_rows(path):
    """The words of each line that is not blank."""
    return [line.split() for line in read_text(path).splitlines() if line.strip()]


def read_waves(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    lines = read_rows(path)
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no waveform")
    names = lines[0]
    if names[0] != "time":
        raise MeasureError(f"{path} does not start with a time column")
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns["time"]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not increase")
    if any(not math.isfinite(value) for values in columns.values() for value in values):
        raise MeasureError(f"{path} holds a value that is not finite")
    return columns


def column(waves, name):
    if name not in waves:
        raise MeasureError(f"the waveform has no column {name}")
    return waves[name]


def crossings(time, values, level, rising):
    """Times at which values cross level in one direction, linearly interpolated."""
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before > level >= after):
            share = (level - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def edges(waves, name, rising):
    """Edges of a logic waveform, at half of its highest level."""
    values = column(waves, name)
    high = max(values)
    if high - min(values) < 0.5:
        raise MeasureError(f"{name} never switches")
    return crossings(waves["time"], values, high / 2, rising)


def value_at(waves, name, when):
    time, values = waves["time"], column(waves, name)
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{name} is not recorded at {when * 1e9:.3f} ns")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    share = (when - time[low]) / (time[high] - time[low])
    return values[low] + share * (values[high] - values[low])


def average(waves, name, start, stop):
    """Mean of a column over [start, stop] by the trapezoid rule."""
    time, values = waves["time"], column(waves, name)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"{name} is not recorded over {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    points = [(start, value_at(waves, name, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, value_at(waves, name, stop)))
    area = sum((t2 - t1) * (v1 + v2) / 2 for (t1, v1), (t2, v2) in zip(points, points[1:]))
    return area / (stop - start)


def sample_falls(waves):
    """Where each fall of sample begins, which is when the SAR's switch starts to open. The value
    is read there, so the charge that the SAR's own switch injects is not counted as an error of
    the track-and-hold."""
    return [when - SAMPLE_EDGE_NS * 1e-9 / 2 for when in edges(waves, "sample", rising=False)]


def held_values(waves, signal="outd"):
    """The SAR capacitors' differential voltage at each fall of sample."""
    return [value_at(waves, signal, when) for when in sample_falls(waves)]


def common_mode_error(waves, instants):
    """Largest distance of the output common mode from vcm at the given instants, in mV."""
    return max(abs(value_at(waves, "outcm", when) - VCM) for when in instants) * 1e3


def bias_kick(waves, holds):
    """Largest distance of vbp at the start of a hold from its level half a cycle before the first
    OTA pulse, in mV."""
    quiet = value_at(waves, "vbp", edges(waves, "ota_on", rising=True)[0] - CLOCK_NS * 1e-9 / 2)
    return max(abs(value_at(waves, "vbp", when) - quiet) for when in holds) * 1e3


def step(waves):
    """Zero sample, then -0.5 V, then +0.5 V whose hold is stretched because the clock stops before sample falls."""
    period = CLOCK_NS * 1e-9
    holds = edges(waves, "hold", rising=True)
    falls = sample_falls(waves)
    if len(holds) != 3:
        raise MeasureError(f"expected 3 holds, found {len(holds)}")
    if len(falls) != 2 or not holds[0] < falls[0] < holds[1] < falls[1] < holds[2]:
        raise MeasureError("sample must fall once in each of the first two holds and never in the third")
    judged = holds[2] + 7.5 * period
    offset = value_at(waves, "outd", falls[0])
    return {
        "settle_mv": abs(value_at(waves, "outd", judged) - value_at(waves, "outd", judged + STRETCH_NS * 1e-9)) * 1e3,
        "offset_mv": offset * 1e3,
        "start_mv": value_at(waves, "outd_core", holds[2]) * 1e3,
        "negative_mv": value_at(waves, "outd", falls[1]) * 1e3,
        "cm_error_mv": common_mode_error(waves, falls + [judged]),
        "vbp_kick_mv": bias_kick(waves, holds),
    }


def spectrum(samples):
    """Power of each bin from 0 to half the record, of a coherent record with no window."""
    count = len(samples)
    mean = sum(samples) / count
    return [abs(sum((x - mean) * cmath.exp(-2j * math.pi * k * n / count) for n, x in enumerate(samples))) ** 2
            for k in range(count // 2 + 1)]


def sfdr_db(samples, tone=TONE_BIN):
    if len(samples) != RECORD:
        raise MeasureError(f"the record holds {len(samples)} samples, not {RECORD}")
    power = spectrum(samples)
    spur = max(value for k, value in enumerate(power) if k not in (0, tone))
    if power[tone] <= 0:
        raise MeasureError(f"bin {tone} holds no tone")
    return 10 * math.log10(power[tone] / max(spur, power[tone] * 1e-30))


def sfdr(waves):
    held = held_values(waves)
    if len(held) < LEAD_FRAMES + RECORD:
        raise MeasureError(f"expected {LEAD_FRAMES + RECORD} samples, found {len(held)}")
    record = held[LEAD_FRAMES:LEAD_FRAMES + RECORD]
    instants = sample_falls(waves)[LEAD_FRAMES:LEAD_FRAMES + RECORD]
    start = edges(waves, "hold", rising=True)[0]
    lowest = min(value for name in ("sum_p", "sum_n") for t, value in zip(waves["time"], column(waves, name)) if t >= start)
    return {"sfdr_db": sfdr_db(record), "sum_min_v": lowest, "cm_error_mv": common_mode_error(waves, instants)}


def function(waves):
    """Largest difference of the held value from the input of the same frame, over the first frame
    after reset and the levels that follow it."""
    falls = sample_falls(waves)
    if len(falls) < LEVELS:
        raise MeasureError(f"expected {LEVELS} samples, found {len(falls)}")
    errors = [abs(value_at(waves, "outd", when) - value_at(waves, "vind", when)) for when in falls[:LEVELS]]
    return {"error_mv": max(errors) * 1e3, "first_mv": errors[0] * 1e3}


def overrange(waves):
    """Held values after an over-range sample and after a full-scale one, with the same level to
    hold next: frame 2 follows the over-range sample of frame 1, frame 5 the full-scale sample of
    frame 4."""
    falls = sample_falls(waves)
    if len(falls) < 6:
        raise MeasureError(f"expected 6 samples, found {len(falls)}")
    after_over, after_full = (value_at(waves, "outd", falls[index]) for index in (2, 5))
    return {
        "memory_mv": abs(after_over - after_full) * 1e3,
        "over_mv": value_at(waves, "outd", falls[1]) * 1e3,
        "cm_error_mv": common_mode_error(waves, [falls[2], falls[5]]),
    }


def frames(holds, cycles):
    """Pairs of hold rises one frame of the given length apart."""
    length = cycles * CLOCK_NS * 1e-9
    return [(start, stop) for start, stop in zip(holds, holds[1:]) if abs(stop - start - length) < 0.1 * CLOCK_NS * 1e-9]


def reference_power(waves, start, stop):
    """Average power of vcm and vcmi, each counted as delivered whichever way it flows."""
    return sum(abs(average(waves, name, start, stop)) for name in ("pcm", "pcmi"))


def supply_power(waves, start, stop):
    """Average power from vdda and the two references."""
    return -average(waves, "pdd", start, stop) + reference_power(waves, start, stop)


def ota_current(waves, hold):
    """Supply current just before a hold less that of a quiet cycle with the OTA off, in the same frame."""
    period = CLOCK_NS * 1e-9
    on = -average(waves, "idd", hold - 0.35 * period, hold - 0.05 * period)
    off = -average(waves, "idd", hold - 4 * period, hold - 3 * period)
    return on - off


def always_on_power(waves, frame):
    """vdda power over the second half of a slowest frame's track, less its last 64 cycles, where
    no phase moves and the bias lines have long recovered from the pulse before."""
    start, stop = frame
    return -average(waves, "pdd", (start + stop) / 2, stop - 64 * CLOCK_NS * 1e-9)


def ota_pulse(waves, hold):
    """The OTA pulse around a hold: ota_on rises two cycles before it and falls eight after."""
    period = CLOCK_NS * 1e-9
    rises = [when for when in edges(waves, "ota_on", rising=True) if hold - 3 * period < when < hold]
    falls = [when for when in edges(waves, "ota_on", rising=False) if hold < when < hold + 9 * period]
    if len(rises) != 1 or len(falls) != 1:
        raise MeasureError(f"no single OTA pulse around the hold at {hold * 1e9:.3f} ns")
    return rises[0], falls[0]


def pulse_energy(waves, hold, always_on):
    """vdda energy above the always-on level from a quarter cycle before ota_on rises to a quarter
    cycle after it falls, before track rises at k = 8.5."""
    rise, fall = ota_pulse(waves, hold)
    start, stop = rise - CLOCK_NS * 1e-9 / 4, fall + CLOCK_NS * 1e-9 / 4
    return (-average(waves, "pdd", start, stop) - always_on) * (stop - start)


def energy_spread(fast, others):
    """Largest relative distance of the other rates' pulse energies from the fast rate's, in %."""
    if fast <= 0:
        raise MeasureError(f"the fast rate's pulse energy is {fast * 1e12:.3g} pJ, not positive")
    return max(abs(energy / fast - 1) for energy in others) * 100


def power(waves):
    """Fast frames, then one slowest frame, one slow frame and fast frames again: the slowest and
    the slow frame and the last four fast frames are measured."""
    holds = edges(waves, "hold", rising=True)
    slowest = [frame for frame in frames(holds, SLOWEST_CYCLES) if frame[0] >= 1e-6]
    slow = [frame for frame in frames(holds, SLOW_CYCLES) if frame[0] >= 1e-6]
    fast = frames(holds, FAST_CYCLES)
    if len(slowest) != 1 or len(slow) != 1 or len(fast) < 4:
        raise MeasureError(f"found {len(slowest)} slowest, {len(slow)} slow and {len(fast)} fast frames; "
                           "one, one and four are needed")
    fast = fast[-4:]
    if not slowest[0][1] <= slow[0][0] < slow[0][1] <= fast[0][0]:
        raise MeasureError("the frames must run slowest, slow, then fast")
    slowest_w = supply_power(waves, *slowest[0])
    slow_w = supply_power(waves, *slow[0])
    fast_w = supply_power(waves, fast[0][0], fast[-1][1])
    always_on = always_on_power(waves, slowest[0])
    energy_fast = pulse_energy(waves, fast[-1][0], always_on)
    energy_slow = pulse_energy(waves, slow[0][1], always_on)
    energy_slowest = pulse_energy(waves, slowest[0][1], always_on)
    return {
        "fast_mw": fast_w * 1e3,
        "slow_mw": slow_w * 1e3,
        "slowest_mw": slowest_w * 1e3,
        "ratio": slow_w / fast_w,
        "ota_fast_ua": ota_current(waves, fast[-1][0]) * 1e6,
        "ota_slow_ua": ota_current(waves, slow[0][1]) * 1e6,
        "reference_uw": reference_power(waves, *slow[0]) * 1e6,
        "energy_fast_pj": energy_fast * 1e12,
        "energy_slow_pj": energy_slow * 1e12,
        "energy_slowest_pj": energy_slowest * 1e12,
        "energy_spread_pct": energy_spread(energy_fast, [energy_slow, energy_slowest]),
    }


BENCHES = {"step": step, "sfdr": sfdr, "function": function, "power": power, "overrange": overrange}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: measure.py {'|'.join(BENCHES)}  (reads BENCH.dat in $SIGNOFF_DIR or the current folder)", file=sys.stderr)
        return 2
    bench = argv[1]
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), f"{bench}.dat")
    try:
        figures = BENCHES[bench](read_waves(path))
    except MeasureError as error:
        print(f"measure.py {bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
