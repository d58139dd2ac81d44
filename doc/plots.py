#!/usr/bin/env python3
# Generates doc/spectrum.png, doc/settling.png, doc/power.png and doc/core.png: doc/plots.py DIR (make plots)
import importlib.util
import math
import os
import re
import subprocess
import sys
import tempfile
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

DRAWN = ("th_ota", "th_cmfb", "th_caps", "th_switches", "th_bootswitch")
LIMITS = os.path.join(ROOT, "signoff", "trackhold.limits.toml")
RATES = (("fast_mw", 10e6), ("slow_mw", 1.25e6), ("slowest_mw", 156.25e3))
RATE_NAMES = {"0": "10 MS/s", "1": "1.25 MS/s"}
FLOOR_DB = -200.0
PIXELS_PER_UM = 2.0
SIZE = (6.0, 4.0)
DPI = 100


# Run folders of signoff sim


def runs(root, bench, data=None):
    """Every run folder of a bench under signoff sim's --out folder. Each must hold the bench's
    waveform (data.dat, bench.dat unless given), so a run that died is never left out of a picture
    unnoticed."""
    data = data or bench
    folder = os.path.join(root, "spec", bench)
    try:
        names = sorted(name for name in os.listdir(folder) if os.path.isdir(os.path.join(folder, name)))
    except OSError:
        raise MeasureError(f"{folder}: no run of the {bench} bench") from None
    if not names:
        raise MeasureError(f"{folder}: no run of the {bench} bench")
    found = [os.path.join(folder, name) for name in names]
    for path in found:
        if not os.path.isfile(os.path.join(path, f"{data}.dat")):
            raise MeasureError(f"{path} holds no {data}.dat")
    return found


def run_info(folder):
    """Corner, deck parameters and netlist of one run, from the deck and cells that signoff wrote."""
    deck = measure.read_text(os.path.join(folder, "run.sp"))
    match = re.match(r"\* run at (\w+), ", deck)
    if not match:
        raise MeasureError(f"{folder}/run.sp does not name its corner on its first line")
    params = dict(re.findall(r"^\.param (\w+)=(\S+)\s*$", deck, re.MULTILINE))

    cells = measure.read_text(os.path.join(folder, "cells.spice"))
    if not re.search(r"^\.subckt ", cells, re.MULTILINE):
        raise MeasureError(f"{folder}/cells.spice holds no subcircuit")
    extracted = set(re.findall(r"^\* (\w+), extracted", cells, re.MULTILINE))
    if extracted >= set(DRAWN):
        netlist = "extracted core"
    elif not extracted:
        netlist = "schematic"
    else:
        netlist = "extracted " + ", ".join(sorted(extracted))
    return {"corner": match.group(1), "params": params, "netlist": netlist}


def read_figures(path):
    """Figures that a bench's script printed, one "name = value" a line."""
    figures = {}
    for number, line in enumerate(measure.read_text(path).splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise MeasureError(f"{path}:{number}: not a figure")
        name = match.group(1)
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{path}:{number}: {name} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: {name} is not finite")
        if figures.get(name, value) != value:
            raise MeasureError(f"{path}:{number}: {name} is printed twice with different values")
        figures[name] = value
    if not figures:
        raise MeasureError(f"{path} holds no figure")
    return figures


def printed(figures, name, path):
    if name not in figures:
        raise MeasureError(f"{path} has no {name}")
    return figures[name]


def same_figure(computed, logged, name):
    """The pictures are drawn from the same waveforms that the bench judged. A difference means a
    stale .dat or a picture that no longer follows measure.py."""
    if not math.isclose(computed, logged, rel_tol=1e-5, abs_tol=1e-6):
        raise MeasureError(f"{name}: {computed:.6g} from the waveform, {logged:.6g} in the bench's log")


def limit(rows, name, bound):
    for row in rows:
        if row.get("name") == name:
            if bound not in row:
                raise MeasureError(f"the row {name} has no {bound}")
            return float(row[bound])
    raise MeasureError(f"the specification has no row {name}")


def read_limits(path=LIMITS):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None


def caption(bench, infos, extra=""):
    corners = sorted({info["corner"] for info in infos})
    netlists = sorted({info["netlist"] for info in infos})
    if len(corners) != 1 or len(netlists) != 1:
        raise MeasureError(f"the {bench} runs differ in corner or netlist: {corners} {netlists}")
    return f"signoff sim: {bench} bench, {corners[0]}, {netlists[0]}{extra}"


# Spectrum

def held_record(waves):
    """The 32 held values that the sfdr bench judges, after its lead frames."""
    held = measure.held_values(waves)
    if len(held) < measure.LEAD_FRAMES + measure.RECORD:
        raise MeasureError(f"expected {measure.LEAD_FRAMES + measure.RECORD} samples, found {len(held)}")
    return held[measure.LEAD_FRAMES:measure.LEAD_FRAMES + measure.RECORD]


def spectrum_db(samples, tone=measure.TONE_BIN):
    """Power of bins 1 to 16 in dB relative to the tone's bin, with nothing below FLOOR_DB."""
    if len(samples) != measure.RECORD:
        raise MeasureError(f"the record holds {len(samples)} samples, not {measure.RECORD}")
    power = measure.spectrum(samples)
    if not power[tone] > sum(power[1:]) - power[tone]:
        raise MeasureError(f"bin {tone} holds no tone above the other bins")
    floor = power[tone] * 10 ** (FLOOR_DB / 10)
    return [10 * math.log10(max(value, floor) / power[tone]) for value in power[1:]]


# Settling

def settling(waves):
    """Distance of the SAR's DAC voltage from its final value over the judged third hold of the step
    bench, up to the fall of sample. The final value is the DAC's voltage at the end of the
    stretched last hold, and settle is the bench's own figure, on what the SAR keeps."""
    holds = measure.edges(waves, "hold", rising=True)
    falls = measure.sample_falls(waves)
    if len(holds) != measure.STEP_HOLDS or len(falls) != measure.STEP_HOLDS:
        raise MeasureError(f"expected {measure.STEP_HOLDS} holds and falls of sample, found {len(holds)} and {len(falls)}")
    start, sampled = holds[measure.JUDGED], falls[measure.JUDGED]
    final = measure.value_at(waves, "outd_dac", falls[-1])
    times, errors = [], []
    for time, value in zip(waves["time"], measure.column(waves, "outd_dac")):
        if start <= time <= sampled:
            times.append(time - start)
            errors.append(abs(value - final))
    return {
        "times": times,
        "errors": errors,
        "sampled": sampled - start,
        "settle": measure.step(waves)["settle_mv"] * 1e-3,
    }


# Power

def power_points(figures):
    """(rate in S/s, power in mW) for every rate whose figure the power bench printed."""
    for name in ("fast_mw", "slow_mw"):
        if name not in figures:
            raise MeasureError(f"the power bench printed no {name}")
    return [(rate, figures[name]) for name, rate in RATES if name in figures]


def energy_line(points):
    """P(f) = P_on + E f through the two fastest points, as (P_on, E) in the points' units."""
    fastest = sorted(points, reverse=True)[:2]
    if len(fastest) < 2 or fastest[0][0] == fastest[1][0]:
        raise MeasureError("two different rates are needed for the line")
    (rate_1, power_1), (rate_2, power_2) = fastest
    energy = (power_1 - power_2) / (rate_1 - rate_2)
    always_on = power_1 - energy * rate_1
    if energy <= 0 or always_on <= 0:
        raise MeasureError(f"no line of positive energy and standing power: {fastest}")
    return always_on, energy


# Drawing

def new_figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "axes.grid": True, "grid.alpha": 0.3})
    fig = plt.figure(figsize=SIZE, dpi=DPI)
    return plt, fig


def finish(plt, fig, text, name):
    fig.text(0.01, 0.01, text, fontsize=6.5, color="0.35")
    path = os.path.join(ROOT, "doc", name)
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    size = os.path.getsize(path)
    if size > 100_000:
        raise MeasureError(f"{path} takes {size} bytes")
    print(f"plots: wrote {os.path.relpath(path, ROOT)}")


def draw_spectrum(root, rows):
    folders = runs(root, "sfdr")
    if len(folders) != 1:
        raise MeasureError(f"expected one sfdr run, found {len(folders)}")
    folder = folders[0]
    record = held_record(measure.read_waves(os.path.join(folder, "sfdr.dat")))
    levels = spectrum_db(record)
    sfdr = measure.sfdr_db(record)
    log = os.path.join(folder, "post.log")
    same_figure(sfdr, printed(read_figures(log), "sfdr_db", log), "sfdr_db")
    minimum = limit(rows, "sfdr", "min")

    plt, fig = new_figure()
    axes = fig.add_axes([0.1, 0.14, 0.86, 0.76])
    bottom = int(max(FLOOR_DB, 20 * math.floor((min(levels) - 5) / 20)))
    bins = list(range(1, len(levels) + 1))
    colours = ["tab:red" if k == measure.TONE_BIN else "tab:blue" for k in bins]
    axes.vlines(bins, bottom, levels, colors=colours, linewidth=2)
    axes.plot(bins, levels, "o", markersize=3, color="tab:blue")
    axes.plot([measure.TONE_BIN], [0], "o", markersize=5, color="tab:red")
    axes.annotate(f"tone, bin {measure.TONE_BIN}", (measure.TONE_BIN, 0), xytext=(8, -4),
                  textcoords="offset points", color="tab:red")
    axes.axhline(-sfdr, color="tab:blue", linestyle=":", linewidth=1)
    axes.axhline(-minimum, color="tab:orange", linestyle="--", linewidth=1)
    axes.text(0.6, -minimum + 2, f"limit {minimum:g} dB", color="tab:orange")
    axes.text(0.6, -sfdr + 2, f"SFDR {sfdr:.1f} dB", color="tab:blue", fontweight="bold")
    axes.set_xlim(0.3, len(levels) + 0.7)
    axes.set_ylim(bottom, 10)
    axes.set_yticks(range(bottom, 1, 20))
    axes.set_xticks(bins)
    axes.set_xlabel(f"bin of {measure.RECORD} samples at 10 MS/s")
    axes.set_ylabel("dB relative to the tone")
    axes.set_title(f"Spectrum of {measure.RECORD} held values, 0.9 Vpp tone")
    finish(plt, fig, caption("sfdr", [run_info(folder)], ", 10 MS/s"), "spectrum.png")
    return sfdr


def draw_settling(root, rows):
    curves = []
    for folder in runs(root, "step"):
        info = run_info(folder)
        slow = info["params"].get("slow")
        if slow not in RATE_NAMES:
            raise MeasureError(f"{folder}/run.sp sets no rate (.param slow=0 or 1)")
        curve = settling(measure.read_waves(os.path.join(folder, "step.dat")))
        log = os.path.join(folder, "post.log")
        same_figure(curve["settle"] * 1e3, printed(read_figures(log), "settle_mv", log), "settle_mv")
        curves.append((slow, info, curve))
    curves.sort(key=lambda item: item[0])
    maximum = limit(rows, "settle", "max")
    sampled = curves[0][2]["sampled"] * 1e9

    plt, fig = new_figure()
    axes = fig.add_axes([0.11, 0.14, 0.85, 0.76])
    for (slow, info, curve), colour in zip(curves, ("tab:blue", "tab:green")):
        axes.semilogy([time * 1e9 for time in curve["times"]], [error * 1e3 for error in curve["errors"]],
                      color=colour, linewidth=1.2,
                      label=f"{RATE_NAMES[slow]}: {curve['settle'] * 1e3:.3f} mV when the SAR samples")
    axes.axhline(maximum, color="tab:orange", linestyle="--", linewidth=1)
    axes.text(2, maximum * 1.25, f"limit {maximum:g} mV", color="tab:orange")
    axes.axvline(sampled, color="tab:red", linestyle="--", linewidth=1)
    axes.text(sampled - 12, 300, f"SAR samples\n{sampled:.1f} ns", color="tab:red")
    axes.set_xlim(0, 50)
    axes.set_ylim(1e-4, 2e3)
    axes.set_xlabel("time into the hold (ns)")
    axes.set_ylabel("|error| on the SAR's DAC (mV)")
    axes.set_title("Settling of a 0.5 V differential step from -0.5 V")
    axes.legend(loc="upper right", bbox_to_anchor=(1, 0.8))
    rates = " and ".join(RATE_NAMES[slow] for slow, info, curve in curves)
    finish(plt, fig, caption("step", [info for slow, info, curve in curves], f", {rates}"), "settling.png")
    return {RATE_NAMES[slow]: curve["settle"] * 1e3 for slow, info, curve in curves}


def draw_power(root, rows):
    figures = {}
    for bench in ("power", "power_slowest"):
        folders = runs(root, bench, "power")
        if len(folders) != 1:
            raise MeasureError(f"expected one {bench} run, found {len(folders)}")
        found = read_figures(os.path.join(folders[0], "post.log"))
        figures.update({name: value for name, value in found.items() if name not in figures})
    folder = runs(root, "power")[0]
    points = power_points(figures)
    always_on, energy = energy_line(points)
    maximum = limit(rows, "power_fast", "max")

    plt, fig = new_figure()
    from matplotlib.ticker import FuncFormatter, NullFormatter

    axes = fig.add_axes([0.11, 0.14, 0.85, 0.76])
    sweep = [10 ** (4.4 + index * 0.05) for index in range(53)]
    axes.loglog([rate / 1e6 for rate in sweep], [always_on + energy * rate for rate in sweep],
                color="0.5", linewidth=1,
                label=f"P = {always_on * 1e3:.0f} uW + {energy * 1e9:.1f} pJ x f")
    axes.loglog([rate / 1e6 for rate, power in points], [power for rate, power in points], "o",
                color="tab:blue", label="power bench")
    for rate, power in points:
        axes.annotate(f"{power * 1e3:.0f} uW", (rate / 1e6, power), xytext=(-8, 6), ha="right",
                      textcoords="offset points", color="tab:blue")
    axes.axhline(maximum, color="tab:orange", linestyle="--", linewidth=1)
    axes.text(0.03, maximum * 1.08, f"limit {maximum:g} mW at 10 MS/s", color="tab:orange")
    axes.set_xlim(0.025, 20)
    axes.set_ylim(always_on / 2, maximum * 2)
    axes.set_yticks([0.05, 0.1, 0.2, 0.5, 1])
    plain = FuncFormatter(lambda value, position: f"{value:g}")
    for axis in (axes.xaxis, axes.yaxis):
        axis.set_major_formatter(plain)
        axis.set_minor_formatter(NullFormatter())
    axes.set_xlabel("sample rate (MS/s)")
    axes.set_ylabel("average analog power (mW)")
    axes.set_title("Power against sample rate, fixed OTA pulse a sample")
    axes.legend(loc="lower right")
    finish(plt, fig, caption("power", [run_info(folder)], ", vdda with vcm and vcmi"), "power.png")
    return {rate: power for rate, power in points}, always_on, energy


def klayout_python():
    """KLayout's module may live in another interpreter than matplotlib's, the EDA Python."""
    if importlib.util.find_spec("klayout") is not None:
        return sys.executable
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise MeasureError("this Python has no klayout module and PYTHON_EXE is not set")
    return python


def boxes(text):
    """The cell's and the picture's size in um from what layout/png.py prints."""
    sizes = {}
    for name in ("cell_um", "picture_um"):
        match = re.search(rf"^{name} = (\S+) (\S+) (\S+) (\S+)$", text, re.MULTILINE)
        if not match:
            raise MeasureError(f"layout/png.py printed no {name}")
        try:
            left, bottom, right, top = (float(value) for value in match.groups())
        except ValueError:
            raise MeasureError(f"layout/png.py printed a {name} that is not a box") from None
        if not (right > left and top > bottom):
            raise MeasureError(f"layout/png.py printed an empty {name}")
        sizes[name] = (right - left, top - bottom)
    return sizes["cell_um"], sizes["picture_um"]


def render_block(python, cell, path):
    """Draws one block with layout/png.py at PIXELS_PER_UM, and returns its size and the picture's in um."""
    command = [python, os.path.join("layout", "png.py"), cell, path, str(PIXELS_PER_UM)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasureError(f"layout/png.py {cell} failed: {done.stderr.strip()}")
    if not os.path.isfile(path):
        raise MeasureError(f"layout/png.py {cell} wrote no picture")
    return boxes(done.stdout)


def draw_core():
    python = klayout_python()
    with tempfile.TemporaryDirectory() as folder:
        blocks = []
        for cell in DRAWN:
            path = os.path.join(folder, f"{cell}.png")
            size, (width, height) = render_block(python, cell, path)
            blocks.append((cell, path, width, height, size))

        plt, fig = new_figure()
        import matplotlib.image as image

        axes = fig.add_axes([0.08, 0.13, 0.9, 0.78])
        gap = 15.0
        x = 0.0
        for cell, path, width, height, size in blocks:
            axes.imshow(image.imread(path), extent=[x, x + width, 0, height], interpolation="antialiased")
            axes.text(x + width / 2, height + 3, f"{cell}\n{size[0]:.1f} x {size[1]:.1f} um",
                      ha="center", va="bottom")
            x += width + gap
    tallest = max(block[3] for block in blocks)
    axes.set_xlim(-gap, x)
    axes.set_ylim(0, tallest + 30)
    axes.set_aspect("equal")
    axes.grid(False)
    axes.set_xlabel("um")
    axes.set_ylabel("um")
    axes.set_title("Drawn core, one scale")
    finish(plt, fig, "make layout: build/layout/CELL.gds of each drawn block, drawn by KLayout", "core.png")


def main(argv):
    if len(argv) != 2:
        print("usage: plots.py DIR  (the --out folder of signoff sim with step, sfdr and power at tt)", file=sys.stderr)
        return 2
    root = argv[1]
    try:
        rows = read_limits()
        sfdr = draw_spectrum(root, rows)
        settle = draw_settling(root, rows)
        points, always_on, energy = draw_power(root, rows)
        draw_core()
    except MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    print(f"sfdr_db = {sfdr:.2f}")
    for rate, value in settle.items():
        print(f"settle_mv at {rate} = {value:.4f}")
    for rate, power in points.items():
        print(f"power_mw at {rate / 1e6:g} MS/s = {power:.4f}")
    print(f"standing_uw = {always_on * 1e3:.1f}, energy_pj = {energy * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
