#!/usr/bin/env python3
"""Command bench of the hold's model: block runs give its parameters, then the model and the
transistors hold the same 32-sample record."""

import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

BENCHES = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(BENCHES)
SEQUENCER = os.path.join(ROOT, "build", "rtl", "th_sequencer.vvp")
MODEL_SOURCES = [os.path.join(ROOT, "model", "th_hold.sv"), os.path.join(ROOT, "model", "th_record_tb.sv"),
                 os.path.join(ROOT, "rtl", "th_sequencer.sv")]

# transfer.sp: two zero frames, seven levels, then ramps of +RAMP_RATE and -RAMP_RATE (V/s)
TRANSFER_LEAD = 2
TRANSFER_LEVELS = (-0.45, -0.3, -0.15, 0.0, 0.15, 0.3, 0.45)
RAMP_RATE = 10e6

# The model's phases change 0.15 ns into each period (th_record_tb.sv), and the bench's bridged
# phases cross half the supply 0.3 ns into it (benches/harness.inc and cosim.inc).
BRIDGE_S = 0.15e-9

# the step's error is fitted between these bounds for its time constant, and aligned at ALIGN_V
TAIL_FROM_V = 10e-3
TAIL_TO_V = 0.05e-3
ALIGN_V = 1e-3
SLEW_FROM = 0.40
SLEW_TO = 0.55

NOISE_SEED = 1
RAMP_LEVELS = 1024
LONG_POINTS = 1024
LONG_BIN = 417
RUN_MINUTES = 30
# every run of the bench at once, so that it lasts as long as its longest run, the record
WORKERS = 5


def figures_of(text):
    """The 'name = number' lines of a log."""
    found = {}
    for match in re.finditer(r"^\s*(\w+)\s*=\s*(\S+)\s*$", text, re.MULTILINE):
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return found


def figure(figures, name, where):
    if name not in figures or not math.isfinite(figures[name]):
        raise MeasureError(f"{where} printed no {name}")
    return figures[name]


# Static transfer and aperture

def solve(matrix, vector):
    """Gaussian elimination with partial pivoting."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda index: abs(rows[index][column]))
        if abs(rows[pivot][column]) < 1e-30:
            raise MeasureError("the fit is singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for index in range(column + 1, size):
            share = rows[index][column] / rows[column][column]
            rows[index] = [a - share * b for a, b in zip(rows[index], rows[column])]
    result = [0.0] * size
    for column in reversed(range(size)):
        total = rows[column][size] - sum(rows[column][k] * result[k] for k in range(column + 1, size))
        result[column] = total / rows[column][column]
    return result


def fit_transfer(levels, held):
    """Least-squares cubic through the held values: gain, offset, square and cube terms."""
    if len(levels) != len(held) or len(levels) < 5:
        raise MeasureError(f"the transfer needs five or more levels, got {len(levels)} and {len(held)} values")
    powers = [[1.0, x, x * x, x * x * x] for x in levels]
    normal = [[sum(row[i] * row[j] for row in powers) for j in range(4)] for i in range(4)]
    right = [sum(row[i] * y for row, y in zip(powers, held)) for i in range(4)]
    offset, gain, square, cube = solve(normal, right)
    return {"gain": gain, "offset": offset, "square": square, "cube": cube}


def bend(fit, full_scale=0.5, points=1001):
    """Largest distance of the fitted transfer from the line through its values at -full_scale and
    +full_scale, the integral nonlinearity of the held value."""
    def curve(x):
        return fit["offset"] + fit["gain"] * x + fit["square"] * x * x + fit["cube"] * x * x * x

    low, high = curve(-full_scale), curve(full_scale)
    worst = 0.0
    for index in range(points):
        x = -full_scale + 2 * full_scale * index / (points - 1)
        line = low + (high - low) * (x + full_scale) / (2 * full_scale)
        worst = max(worst, abs(curve(x) - line))
    return worst


def transfer_figures(folder):
    """Figures of the transfer deck's run in folder, the model's static parameters."""
    fit = transfer(measure.read_waves(os.path.join(folder, "transfer.dat")))
    return {
        "gain": fit["gain"],
        "offset_mv": fit["offset"] * 1e3,
        "square": fit["square"],
        "cube": fit["cube"],
        "aperture_ns": fit["aperture"] * 1e9,
        "bend_mv": bend(fit) * 1e3,
    }


def aperture(rising, falling, gain, rate=RAMP_RATE):
    """Delay from the sequencer's edge to the instant that the hold takes, from the held values of
    two ramps of opposite slope that cross zero at that edge (transfer.sp places them so)."""
    if gain <= 0:
        raise MeasureError("the gain must be positive")
    return (rising - falling) / (2 * gain * rate)


def transfer(waves):
    held = measure.held_values(waves)
    count = TRANSFER_LEAD + len(TRANSFER_LEVELS) + 2
    if len(held) < count:
        raise MeasureError(f"expected {count} held values, found {len(held)}")
    levels = held[TRANSFER_LEAD:TRANSFER_LEAD + len(TRANSFER_LEVELS)]
    fit = fit_transfer(TRANSFER_LEVELS, levels)
    rising, falling = held[count - 2], held[count - 1]
    fit["aperture"] = aperture(rising, falling, fit["gain"])
    return fit


# Settling

def settling(waves, period=measure.CLOCK_NS * 1e-9):
    """Slew rate, time constant and lag of the step bench's judged +0.5 V hold, on the SAR's
    capacitors while its switches are closed, against the end of the stretched hold of the same step.
    The lag puts the model's error at ALIGN_V when the bench's is."""
    holds = measure.edges(waves, "hold", rising=True)
    falls = measure.sample_falls(waves)
    if len(holds) != measure.STEP_HOLDS or len(falls) != measure.STEP_HOLDS:
        raise MeasureError(f"expected {measure.STEP_HOLDS} holds and falls of sample, found {len(holds)} and {len(falls)}")
    start = holds[measure.JUDGED]
    stop = start + 7.5 * period
    time, values = waves["time"], measure.column(waves, "outd_dac")
    final = measure.value_at(waves, "outd_dac", falls[-1])
    points = [(t - start, v) for t, v in zip(time, values) if start <= t <= stop]
    if len(points) < 10:
        raise MeasureError("the hold holds too few points")
    from_value = points[0][1]
    distance = abs(final - from_value)

    # The SAR's capacitors first share their charge with the reset outputs, a jump of about a
    # quarter of the step, so the slew rate is taken as a secant across the middle of the step.
    def reached(share):
        return next((t for t, v in points if abs(v - from_value) >= share * distance), None)

    early, late = reached(SLEW_FROM), reached(SLEW_TO)
    if early is None or late is None or late <= early:
        raise MeasureError("the step does not cross the middle of its range")
    slew = (SLEW_TO - SLEW_FROM) * distance / (late - early)

    tail = [(t, math.log(abs(v - final))) for t, v in points if TAIL_TO_V <= abs(v - final) <= TAIL_FROM_V]
    if len(tail) < 5:
        raise MeasureError("the error never settles through the fitted range")
    count = len(tail)
    mean_t = sum(t for t, _ in tail) / count
    mean_l = sum(l for _, l in tail) / count
    slope = sum((t - mean_t) * (l - mean_l) for t, l in tail) / sum((t - mean_t) ** 2 for t, _ in tail)
    if slope >= 0:
        raise MeasureError("the error does not decay")
    tau = -1 / slope

    align = next((t for t, v in points if abs(v - final) <= ALIGN_V), None)
    if align is None:
        raise MeasureError(f"the error never falls below {ALIGN_V * 1e3} mV")
    linear = slew * tau
    slewing = max(distance - linear, 0.0) / slew
    reach = min(linear, distance)
    lag = align - slewing - tau * math.log(reach / ALIGN_V) + BRIDGE_S
    return {"slew": slew, "tau": tau, "lag": lag}


# Records

def sndr_db(samples, tone=measure.TONE_BIN):
    return spectrum_figures(samples, tone)["sndr_db"]


def read_record(path):
    """Times and values that the model's testbench writes, a line per held value."""
    times, values = [], []
    for number, words in enumerate(measure.read_rows(path), start=1):
        try:
            if len(words) != 2:
                raise ValueError
            times.append(float(words[0]) * 1e-9)
            values.append(float(words[1]))
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a time and a value") from None
    return times, values


def compare(model_times, model_values, bench_times, bench_values, lead=measure.LEAD_FRAMES, count=measure.RECORD):
    """Largest difference over the record, after checking that both hold the same frames."""
    if min(len(model_values), len(bench_values)) < lead + count:
        raise MeasureError(f"a record is shorter than {lead + count} samples")
    pairs = list(zip(model_times, bench_times))[lead:lead + count]
    worst_skew = max(abs(a - b) for a, b in pairs)
    if worst_skew > 1e-9:
        raise MeasureError(f"the records' samples are {worst_skew * 1e9:.2f} ns apart")
    model = model_values[lead:lead + count]
    bench = bench_values[lead:lead + count]
    return max(abs(a - b) for a, b in zip(model, bench))


def ramp_figures(levels, held, lsb=1.0 / 1024):
    """Held error against the input over a ramp of DC levels: the largest error, and the largest
    distance from the line through the end points, in mV and in LSB."""
    if len(levels) != len(held) or len(levels) < 3:
        raise MeasureError(f"the ramp needs three or more levels, got {len(levels)} and {len(held)} values")
    errors = [h - x for x, h in zip(levels, held)]
    slope = (held[-1] - held[0]) / (levels[-1] - levels[0])
    line = [held[0] + slope * (x - levels[0]) for x in levels]
    bend = max(abs(h - y) for h, y in zip(held, line))
    worst = max(errors, key=abs)
    return {"error_mv": worst * 1e3, "inl_mv": bend * 1e3, "inl_lsb": bend / lsb}


def spectrum_figures(samples, tone):
    """SFDR and SNDR of a coherent record of any length, with no window."""
    power = measure.spectrum(samples)
    if not 0 < tone < len(power) or power[tone] <= 0:
        raise MeasureError(f"bin {tone} holds no tone")
    others = [value for k, value in enumerate(power) if k not in (0, tone)]
    if not others or sum(others) <= 0:
        raise MeasureError("the record holds no error")
    return {"sfdr_db": 10 * math.log10(power[tone] / max(others)),
            "sndr_db": 10 * math.log10(power[tone] / sum(others))}


# Runs

def expand(path):
    """A deck with its includes written in, each relative to the file that names it."""
    lines = []
    try:
        with open(path) as handle:
            text = handle.readlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    for line in text:
        match = re.match(r"\s*\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match:
            lines += expand(os.path.join(os.path.dirname(path), match.group(1)))
        else:
            lines.append(line)
    return lines


def write_deck(name, folder, header, netlist):
    os.makedirs(folder, exist_ok=True)
    shutil.copyfile(SEQUENCER, os.path.join(folder, "sequencer.vvp"))
    lines = expand(os.path.join(BENCHES, f"{name}.sp"))
    body = "".join(lines[1:]).replace("$ROOT/build/rtl/th_sequencer.vvp", "./sequencer.vvp")
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(lines[0])
        handle.write(f".include {header}\n.include {netlist}\n")
        handle.write(body)


def run_deck(name, folder):
    """ngspice on one deck; its log, or an error for a failed run."""
    log = os.path.join(folder, "run.log")
    with open(log, "w") as handle:
        try:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=RUN_MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise MeasureError(f"{name} timed out after {RUN_MINUTES} minutes") from None
    text = measure.read_text(log)
    errors = [line for line in text.splitlines() if re.match(r"\s*error\b", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise MeasureError(f"{name} failed ({errors[0].strip() if errors else f'exit {result.returncode}'}); see {log}")
    return text


def run_model(folder, name, parameters, extra=()):
    os.makedirs(folder, exist_ok=True)
    binary = os.path.join(folder, f"{name}.vvp")
    record = os.path.join(folder, f"{name}.dat")
    overrides = [f"-Pth_record_tb.{key}={value!r}" if isinstance(value, float) else f"-Pth_record_tb.{key}={value}"
                 for key, value in list(parameters.items()) + list(extra)]
    compile_log = os.path.join(folder, f"{name}.compile.log")
    with open(compile_log, "w") as handle:
        built = subprocess.run(["iverilog", "-g2012", "-s", "th_record_tb", "-o", binary] + overrides + MODEL_SOURCES,
                               stdout=handle, stderr=subprocess.STDOUT)
    if built.returncode != 0:
        raise MeasureError(f"the model does not compile; see {compile_log}")
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        ran = subprocess.run(["vvp", "-n", binary, f"+record={record}"], stdout=handle, stderr=subprocess.STDOUT,
                             timeout=RUN_MINUTES * 60)
    if ran.returncode != 0:
        raise MeasureError(f"the model's run failed; see {os.path.join(folder, name + '.log')}")
    return read_record(record)


def model_parameters(transfer_fit, settle, noise):
    """The model's parameters in its units: V, ns and V/ns."""
    return {
        "GAIN": transfer_fit["gain"],
        "OFFSET": transfer_fit["offset"],
        "SQUARE": transfer_fit["square"],
        "CUBE": transfer_fit["cube"],
        "APERTURE": transfer_fit["aperture"] * 1e9,
        "LAG": settle["lag"] * 1e9,
        "SLEW": settle["slew"] * 1e-9,
        "TAU": settle["tau"] * 1e9,
        "NOISE": noise,
    }


def read_parameters(path):
    parameters = {}
    lines = [line for line in measure.read_text(path).splitlines() if line.strip()]
    for number, line in enumerate(lines, start=1):
        words = line.split("=")
        try:
            if len(words) != 2:
                raise ValueError
            parameters[words[0].strip()] = float(words[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a parameter") from None
    missing = {"GAIN", "OFFSET", "SQUARE", "CUBE", "APERTURE", "LAG", "SLEW", "TAU", "NOISE"} - set(parameters)
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(sorted(missing))}")
    return parameters


def records(parameters_path, folder):
    """Records too long for the transistors, on the model: a ramp of RAMP_LEVELS DC levels over the
    full scale, and a coherent tone of LONG_POINTS samples."""
    parameters = read_parameters(parameters_path)
    quiet = dict(parameters, NOISE=0.0)
    lead = measure.LEAD_FRAMES

    _, held = run_model(folder, "ramp", quiet, [("LEVELS", RAMP_LEVELS), ("SAMPLES", RAMP_LEVELS)])
    levels = [-0.5 + index / (RAMP_LEVELS - 1) for index in range(RAMP_LEVELS)]
    found = {f"ramp_{key}": value for key, value in ramp_figures(levels, held).items()}

    tone = [("POINTS", LONG_POINTS), ("TONE_BIN", LONG_BIN), ("SAMPLES", lead + LONG_POINTS)]
    _, clean = run_model(folder, "tone_clean", quiet, tone)
    _, noisy = run_model(folder, "tone_noisy", parameters, tone + [("SEED", NOISE_SEED)])
    for name, values in (("clean", clean), ("noisy", noisy)):
        for key, value in spectrum_figures(values[lead:lead + LONG_POINTS], LONG_BIN).items():
            found[f"tone_{name}_{key}"] = value
    found["tone_noisy_enob"] = (found["tone_noisy_sndr_db"] - 1.76) / 6.02
    return found


def main():
    if sys.argv[1:2] == ["fit"]:
        if len(sys.argv) != 2:
            print("usage: model.py fit  (reads transfer.dat in $SIGNOFF_DIR or the current folder)", file=sys.stderr)
            return 2
        return measure.report("model.py", lambda: transfer_figures(os.environ.get("SIGNOFF_DIR", ".")))

    if sys.argv[1:2] == ["records"]:
        if len(sys.argv) != 4:
            print("usage: model.py records PARAMETERS FOLDER", file=sys.stderr)
            return 2
        return measure.report("model.py", lambda: records(sys.argv[2], sys.argv[3]))

    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"model.py: {missing} is not set; signoff runs this bench", file=sys.stderr)
        return 2
    for path in [SEQUENCER, header, netlist] + MODEL_SOURCES:
        if not os.path.isfile(path):
            print(f"model.py: missing {path}", file=sys.stderr)
            return 1
    for tool in ("ngspice", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"model.py: {tool} not found", file=sys.stderr)
            return 1

    # block runs and the transistors' record, the longest first
    runs = ("sfdr", "transfer", "step", "loop", "track_noise")
    try:
        for name in runs:
            write_deck(name, os.path.join(folder, name), header, netlist)
        with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
            jobs = {name: pool.submit(run_deck, name, os.path.join(folder, name)) for name in runs}
            logs = {name: job.result() for name, job in jobs.items()}

        fit = transfer(measure.read_waves(os.path.join(folder, "transfer", "transfer.dat")))
        settle = settling(measure.read_waves(os.path.join(folder, "step", "step.dat")))
        hold_noise = figure(figures_of(logs["loop"]), "hold_noise_uv", "the loop run")
        track_noise = figure(figures_of(logs["track_noise"]), "track_noise_uv", "the track noise run")
        # two capacitors sample, one a side, and the loop adds its own at the SAR
        noise = math.sqrt(2 * track_noise ** 2 + hold_noise ** 2) * 1e-6
        parameters = model_parameters(fit, settle, noise)

        waves = measure.read_waves(os.path.join(folder, "sfdr", "sfdr.dat"))
        bench_times, bench_values = measure.sample_falls(waves), measure.held_values(waves)
        samples = measure.LEAD_FRAMES + measure.RECORD
        quiet = dict(parameters, NOISE=0.0)
        clean_times, clean = run_model(os.path.join(folder, "model"), "clean", quiet, [("SAMPLES", samples)])
        noisy_times, noisy = run_model(os.path.join(folder, "model"), "noisy", parameters,
                                       [("SAMPLES", samples), ("SEED", NOISE_SEED)])
        agree = compare(clean_times, clean, bench_times, bench_values)
        record = noisy[measure.LEAD_FRAMES:samples]
        figures = {
            "agree_mv": agree * 1e3,
            "sfdr_db": measure.sfdr_db(record),
            "sndr_db": sndr_db(record),
            "bench_sfdr_db": measure.sfdr_db(bench_values[measure.LEAD_FRAMES:samples]),
            "gain": fit["gain"],
            "offset_mv": fit["offset"] * 1e3,
            "aperture_ns": parameters["APERTURE"],
            "tau_ns": parameters["TAU"],
            "slew_v_per_us": parameters["SLEW"] * 1e3,
            "lag_ns": parameters["LAG"],
            "noise_uv": noise * 1e6,
        }
    except MeasureError as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1

    with open(os.path.join(folder, "th_hold.params"), "w") as handle:
        for key, value in parameters.items():
            handle.write(f"{key} = {value!r}\n")
    print(f"parameters: {', '.join(f'{key} {value:.6g}' for key, value in parameters.items())}")
    print(f"square = {fit['square']:.6g}")
    print(f"cube = {fit['cube']:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
