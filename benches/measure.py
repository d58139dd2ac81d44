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
STEP_HOLDS = 5
JUDGED = 2
LEVELS = 6
SAMPLE_EDGE_NS = 0.1
READ_NS = 8.0
LATE_MAX_NS = 3.0
OPEN_SHARE = 0.1
RIPPLE_SAMPLES = 6
QUIET_FROM = 48
QUIET_BEFORE = 16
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
        # Time points closer than the printed digits (ngspice's smallest steps at a hard edge)
        # print alike, and the later one stands for them.
        time = columns["time"]
        if time and values[0] == time[-1]:
            for name, value in zip(names, values):
                columns[name][-1] = value
            continue
        if time and values[0] < time[-1]:
            raise MeasureError(f"{path}:{number}: time does not increase")
        for name, value in zip(names, values):
            columns[name].append(value)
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
    """Where each fall of sample begins, which is when the SAR's top plates start to float."""
    return [when - SAMPLE_EDGE_NS * 1e-9 / 2 for when in edges(waves, "sample", rising=False)]


def kept_instants(waves):
    """For each fall of sample, an instant READ_NS after the SAR's input switches (gate 'late')
    have fallen, once both of the SAR's switches are open. The input switches must still be
    closed when sample falls, open within LATE_MAX_NS of it, and both gates must be low at the
    instant, before sample rises again."""
    sample, late = column(waves, "sample"), column(waves, "late")
    sample_high, late_high = max(sample), max(late)
    late_falls = edges(waves, "late", rising=False)
    rises = edges(waves, "sample", rising=True)
    instants = []
    for fall in edges(waves, "sample", rising=False):
        if value_at(waves, "late", fall) < late_high / 2:
            raise MeasureError(f"the SAR's input switches open before its top plates at {fall * 1e9:.3f} ns")
        opened = [when for when in late_falls if fall < when < fall + LATE_MAX_NS * 1e-9]
        if not opened:
            raise MeasureError(f"the SAR's input switches do not open within {LATE_MAX_NS} ns of sample's fall "
                               f"at {fall * 1e9:.3f} ns")
        when = opened[0] + READ_NS * 1e-9
        if any(fall < rise <= when for rise in rises):
            raise MeasureError(f"sample rises again before the held value at {when * 1e9:.3f} ns is read")
        if value_at(waves, "sample", when) > OPEN_SHARE * sample_high or value_at(waves, "late", when) > OPEN_SHARE * late_high:
            raise MeasureError(f"a switch of the SAR is still closed at {when * 1e9:.3f} ns")
        instants.append(when)
    return instants


def held_values(waves, signal="outd"):
    """What the SAR keeps: its capacitors' differential charge over their capacitance, once both
    of its switches are open."""
    return [value_at(waves, signal, when) for when in kept_instants(waves)]


def output_values(waves, signal="outd_core"):
    """The track-and-hold's own output when each fall of sample begins."""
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
    """Zero, then -0.5 V and +0.5 V twice: the third hold is judged against the fifth, the same
    step from the same levels, whose hold is stretched because the clock stops before sample falls."""
    holds = edges(waves, "hold", rising=True)
    falls = sample_falls(waves)
    if len(holds) != STEP_HOLDS:
        raise MeasureError(f"expected {STEP_HOLDS} holds, found {len(holds)}")
    if len(falls) != STEP_HOLDS or not all(hold < fall for hold, fall in zip(holds, falls)) \
            or not all(fall < hold for fall, hold in zip(falls, holds[1:])):
        raise MeasureError("sample must fall once in each hold")
    stretched = falls[-1] - holds[-1] - 7.5 * CLOCK_NS * 1e-9
    if abs(stretched - STRETCH_NS * 1e-9) > 0.1 * CLOCK_NS * 1e-9:
        raise MeasureError(f"the last hold is stretched by {stretched * 1e9:.3f} ns, not {STRETCH_NS} ns")
    kept = held_values(waves)
    core = output_values(waves)
    return {
        "settle_mv": abs(kept[JUDGED] - kept[-1]) * 1e3,
        "offset_mv": kept[0] * 1e3,
        "negative_mv": kept[1] * 1e3,
        "settle_core_mv": abs(core[JUDGED] - core[-1]) * 1e3,
        "start_mv": value_at(waves, "outd_core", holds[JUDGED]) * 1e3,
        "cm_error_mv": common_mode_error(waves, falls),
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
    core = output_values(waves)[LEAD_FRAMES:LEAD_FRAMES + RECORD]
    instants = sample_falls(waves)[LEAD_FRAMES:LEAD_FRAMES + RECORD]
    start = edges(waves, "hold", rising=True)[0]
    lowest = min(value for name in ("sum_p", "sum_n") for t, value in zip(waves["time"], column(waves, name)) if t >= start)
    return {"sfdr_db": sfdr_db(record), "sfdr_core_db": sfdr_db(core), "sum_min_v": lowest,
            "cm_error_mv": common_mode_error(waves, instants)}


def function(waves):
    """Largest difference of the held value from the input of the same frame, over the first frame
    after reset and the levels that follow it."""
    falls = sample_falls(waves)
    if len(falls) < LEVELS:
        raise MeasureError(f"expected {LEVELS} samples, found {len(falls)}")
    held = held_values(waves)
    errors = [abs(kept - value_at(waves, "vind", when)) for kept, when in zip(held[:LEVELS], falls)]
    return {"error_mv": max(errors) * 1e3, "first_mv": errors[0] * 1e3}


def overrange(waves):
    """Held values after an over-range sample and after a full-scale one, with the same level to
    hold next: frame 2 follows the over-range sample of frame 1, frame 5 the full-scale sample of
    frame 4."""
    falls = sample_falls(waves)
    if len(falls) < 6:
        raise MeasureError(f"expected 6 samples, found {len(falls)}")
    held = held_values(waves)
    return {
        "memory_mv": abs(held[2] - held[5]) * 1e3,
        "over_mv": held[1] * 1e3,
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
    """vdda power over a long frame's track from QUIET_FROM cycles after its hold starts to
    QUIET_BEFORE cycles before the next, where no phase moves and the bias lines have long
    recovered from the pulse before."""
    start, stop = frame
    period = CLOCK_NS * 1e-9
    return -average(waves, "pdd", start + QUIET_FROM * period, stop - QUIET_BEFORE * period)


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
    """Fast frames, then one long frame (1.25 MS/s or 156.25 kS/s) and fast frames again: the long
    frame and the last four fast frames are measured."""
    holds = edges(waves, "hold", rising=True)
    longs = [(name, frame) for name, cycles in (("slow", SLOW_CYCLES), ("slowest", SLOWEST_CYCLES))
             for frame in frames(holds, cycles)]
    fast = frames(holds, FAST_CYCLES)
    if len(longs) != 1 or len(fast) < 4:
        raise MeasureError(f"found {len(longs)} long and {len(fast)} fast frames; one and four are needed")
    name, long = longs[0]
    fast = fast[-4:]
    if not long[1] <= fast[0][0]:
        raise MeasureError("the fast frames must follow the long one")
    fast_w = supply_power(waves, fast[0][0], fast[-1][1])
    long_w = supply_power(waves, *long)
    always_on = always_on_power(waves, long)
    energy_fast = pulse_energy(waves, fast[-1][0], always_on)
    energy_long = pulse_energy(waves, long[1], always_on)
    figures = {
        "fast_mw": fast_w * 1e3,
        f"{name}_mw": long_w * 1e3,
        "always_on_uw": always_on * 1e6,
        "ota_fast_ua": ota_current(waves, fast[-1][0]) * 1e6,
        f"ota_{name}_ua": ota_current(waves, long[1]) * 1e6,
        f"reference_{name}_uw": reference_power(waves, *long) * 1e6,
        "energy_fast_pj": energy_fast * 1e12,
        f"energy_{name}_pj": energy_long * 1e12,
        "energy_spread_pct": energy_spread(energy_fast, [energy_long]),
    }
    if name == "slow":
        figures["ratio"] = long_w / fast_w
        figures["reference_uw"] = figures.pop("reference_slow_uw")
    return figures


def ripple(quiet, rippled):
    """Largest change of a held value, and of the track-and-hold's output when the SAR samples,
    between a run with ripple on vdda and the same run without, in mV."""
    pairs = []
    for signal, read in (("outd", held_values), ("outd_core", output_values)):
        before, after = read(quiet, signal), read(rippled, signal)
        if len(before) != len(after) or len(before) < RIPPLE_SAMPLES:
            raise MeasureError(f"the runs hold {len(before)} and {len(after)} samples, "
                               f"{RIPPLE_SAMPLES} or more each are needed")
        pairs.append(max(abs(a - b) for a, b in zip(before, after)) * 1e3)
    return {"ripple_mv": pairs[0], "ripple_core_mv": pairs[1]}


BENCHES = {"step": step, "sfdr": sfdr, "function": function, "power": power, "power_slowest": power,
           "overrange": overrange}


def report(name, compute):
    """Print the figures that compute() returns, one per line, or its error; the exit status."""
    try:
        figures = compute()
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES and argv[1] != "ripple":
        print(f"usage: measure.py {'|'.join(BENCHES)}|ripple  (reads BENCH.dat, power.dat for power_slowest, or "
              "ripple_off.dat and ripple_on.dat, in $SIGNOFF_DIR or the current folder)", file=sys.stderr)
        return 2
    bench = argv[1]
    folder = os.environ.get("SIGNOFF_DIR", ".")

    def compute():
        if bench == "ripple":
            return ripple(*(read_waves(os.path.join(folder, f"ripple_{name}.dat")) for name in ("off", "on")))
        data = "power" if bench == "power_slowest" else bench
        return BENCHES[bench](read_waves(os.path.join(folder, f"{data}.dat")))

    return report(f"measure.py {bench}", compute)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
