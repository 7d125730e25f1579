#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
import time
import tomllib

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from node_span import RawError, read_raw  # noqa: E402

CONFIG = "signoff/ldo.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
OUT = "build/plots"

# The stability bench's load loop, run with the test block off at the row's supplies
STABILITY_VIN = (1.6, 3.6)
LOADS = (0.0, 10e-6, 100e-6, 1e-3, 3e-3)
LOAD_LABELS = ("0", "10 uA", "100 uA", "1 mA", "3 mA")

READOUT_VIN = (1.6, 2.0, 2.4, 2.8, 3.3, 3.6)
PSRR_EXTRA_VIN = 1.8
PSRR_SWEEP = (100, 10e6)  # Hz
NOISE_SWEEP = (10, 1e6)  # Hz
STARTUP_VIN = 3.6
FAST_STEP_VIN = 1.6
STEP_WINDOW = (28, 50)  # us
START_WINDOW = (8, 30)  # us

# Each fast edge gets its own window, since VOUT recovers within a microsecond
# and one window over both edges would show two thin spikes.
EDGE_WINDOW = (-0.5, 2.5)  # us from the start of the edge

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class PlotError(Exception):
    pass


# PARSING
def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise PlotError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def figures(text, name):
    """Every value printed as 'name = number', in order."""
    values = []
    for line in text.splitlines():
        match = re.fullmatch(rf"\s*{re.escape(name)}\s*=(.*)", line)
        if match:
            try:
                value = float(match.group(1).strip())
            except ValueError:
                raise PlotError(f"{name} printed as {match.group(1)!r}") from None
            if not math.isfinite(value):
                raise PlotError(f"{name} printed as {match.group(1)!r}")
            values.append(value)
    return values


def one_figure(text, name):
    values = figures(text, name)
    if len(values) != 1:
        raise PlotError(f"{len(values)} lines of {name}, one expected")
    return values[0]


def load_margins(text):
    """Phase margins at LOADS, in the order of the bench's loop."""
    margins = figures(text, "pm_deg")
    if len(margins) != len(LOADS):
        raise PlotError(f"{len(margins)} pm_deg lines, the loop gives {len(LOADS)}")
    return margins


def pwl_source(deck, name):
    """Times and values of the pwl of an element in a deck."""
    for line in deck.splitlines():
        fields = line.split(None, 1)
        if fields and fields[0].lower() == name.lower():
            match = re.search(r"pwl\s*\(([^)]*)\)", line, re.IGNORECASE)
            if not match:
                raise PlotError(f"{name} has no pwl")
            numbers = [spice_number(field) for field in match.group(1).split()]
            if len(numbers) < 4 or len(numbers) % 2:
                raise PlotError(f"{name} has an odd pwl")
            times, values = np.array(numbers[0::2]), np.array(numbers[1::2])
            if np.any(np.diff(times) < 0):
                raise PlotError(f"{name} pwl times go back")
            return times, values
    raise PlotError(f"no element {name} in the deck")


def load_edges(times, values):
    """Start and end of the pwl's step up to its highest level and of its step back."""
    heavy = values.max()
    top = np.flatnonzero(values == heavy)
    if top[0] == 0 or top[-1] == len(values) - 1:
        raise PlotError("the pwl starts or ends at its highest level")
    if values[top[0] - 1] != values[top[-1] + 1]:
        raise PlotError("the pwl does not step back to the level it left")
    rise = (times[top[0] - 1], times[top[0]])
    fall = (times[top[-1]], times[top[-1] + 1])
    return rise, fall


def psrr_db(inoise, onoise):
    """Rejection from VIN to VOUT from a noise analysis with VIN as its input."""
    inoise, onoise = np.asarray(inoise, float), np.asarray(onoise, float)
    if np.any(inoise <= 0) or np.any(onoise <= 0):
        raise PlotError("noise densities must be positive")
    return 20 * np.log10(inoise / onoise)


def column(names, data, name):
    if name not in names:
        raise PlotError(f"no vector {name} in the raw file")
    return data[:, names.index(name)]


def spot(frequency, values, hertz, folder):
    """The value at a frequency the sweep holds exactly."""
    points = np.flatnonzero(np.isclose(frequency, hertz, rtol=1e-6))
    if len(points) != 1:
        raise PlotError(f"{folder}: the sweep holds {hertz:g} Hz {len(points)} times")
    return values[points[0]]


def check_sweep(frequency, span, folder):
    low, high = span
    if not (np.isclose(frequency[0], low, rtol=1e-6) and np.isclose(frequency[-1], high, rtol=1e-6)):
        raise PlotError(f"{folder}: the sweep runs from {frequency[0]:g} to {frequency[-1]:g} Hz, "
                        f"not {low:g} to {high:g} Hz")


def band_rms(frequency, density, span):
    """Root of the power density's trapezoids lying inside a band, as the noise bench sums them."""
    low, high = span
    power = density * density
    inside = (frequency[:-1] > low * (1 - 1e-9)) & (frequency[1:] < high * (1 + 1e-9))
    slices = (power[:-1] + power[1:]) / 2 * np.diff(frequency)
    return math.sqrt(slices[inside].sum())


# RUNS
def corner_supplies(config):
    corners = {}

    def read(path):
        with open(os.path.join(ROOT, path), "rb") as handle:
            data = tomllib.load(handle)
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            read(name)
        for corner in data.get("corner", []):
            corners[corner["name"]] = corner

    read(config)
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise PlotError(f"{config} lacks corners {missing}")
    return corners


def revision():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode:
        raise PlotError("not a git checkout")
    changed = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", "benches", "ip", "signoff", "layout"], cwd=ROOT)
    return head.stdout.strip() + (" with local changes" if changed.returncode else "")


def command(bench, out, at=None, extra=None):
    words = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(CORNERS), "--samples", "0", "-j", "2", "--out", out]
    if extra:
        words += ["--at", extra]
    if at:
        words += ["--at", at]
    return words


def row_statuses(out):
    """The status column of the spec table a signoff sim leaves."""
    path = os.path.join(ROOT, out, "spec", "table.md")
    if not os.path.exists(path):
        return []
    with open(path) as handle:
        lines = handle.read().splitlines()
    return [line.strip().strip("|").split("|")[-1].strip() for line in lines[2:] if line.strip()]


def simulate(words, out):
    start = time.monotonic()
    result = subprocess.run(words, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - start
    print(f"{' '.join(words)}: {seconds:.0f} s", flush=True)
    if not result.returncode:
        return

    # signoff sim exits with 1 for a row that missed its limit as for a run that
    # gave no figure, so its table tells them apart. A missed row is plotted as
    # measured and named here.
    statuses = row_statuses(out)
    measured = statuses and all(status.startswith(("met", "missed")) for status in statuses)
    if result.returncode != 1 or not measured:
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        raise PlotError(f"signoff sim exited with {result.returncode}")
    for line in result.stdout.splitlines():
        if line.startswith("row ") and ", missed" in line:
            print(f"  {line}")


class Run:
    """One corner's run folder of a signoff sim."""

    def __init__(self, folder):
        self.folder = folder
        deck = self.read("run.sp")
        supplies = re.findall(r"^\.param vdd=(\S+)", deck, re.MULTILINE)
        temps = re.findall(r"^\.temp (\S+)", deck, re.MULTILINE)
        if not supplies or not temps:
            raise PlotError(f"{folder}/run.sp names no vdd or temp")
        self.vin = spice_number(supplies[-1])
        self.temp = spice_number(temps[-1])
        self.deck = deck
        self.log = self.read("run.log")
        for line in self.log.splitlines():
            if re.match(r"\s*error\s*:", line, re.IGNORECASE):
                raise PlotError(f"{folder}/run.log: {line.strip()}")

    def read(self, name):
        path = os.path.join(self.folder, name)
        if not os.path.exists(path):
            raise PlotError(f"missing {path}")
        with open(path) as handle:
            return handle.read()

    def raw(self, name):
        try:
            return read_raw(os.path.join(self.folder, name))
        except (OSError, RawError) as error:
            raise PlotError(str(error)) from None


def runs(out, bench, supplies=None):
    """Run folders by (corner, vdd); vdd is None for the corner's own supply."""
    found = {}
    for corner in CORNERS:
        if supplies is None:
            found[corner, None] = Run(os.path.join(ROOT, out, "spec", bench, corner))
            continue
        folder = os.path.join(ROOT, out, "spec", bench)
        swept = {}
        for name in sorted(os.listdir(folder)):
            if name.startswith(f"{corner}_vdd_") or name.startswith(f"{corner}_tm1_0.3_vdd_"):
                run = Run(os.path.join(folder, name))
                swept[round(run.vin, 6)] = run
        for vin in supplies:
            if round(vin, 6) not in swept:
                raise PlotError(f"no run of {bench} at {corner} and {vin} V in {folder}")
            found[corner, vin] = swept[round(vin, 6)]
    return found


def label(corner, run, vin=True):
    text = f"{corner}, {run.temp:g} C"
    return f"{text}, VIN {run.vin:g} V" if vin else text


# FIGURES
def figure(rows=1, ratios=None):
    fig, axes = plt.subplots(rows, 1, figsize=(7, 4.5), dpi=100, sharex=True,
                             gridspec_kw={"height_ratios": ratios} if ratios else None)
    return fig, axes


def describe(words):
    shown, skip = [], False
    for word in words:
        if skip:
            skip = False
        elif word in ("-j", "--out"):
            skip = True
        else:
            shown.append(word)
    return " ".join(shown)


def save(fig, path, commands, stamp):
    note = "\n".join(describe(words) for words in commands)
    fig.text(0.01, 0.005, f"{note}\nextracted core, commit {stamp}", fontsize=6, color="0.4", ha="left", va="bottom")
    fig.tight_layout(rect=(0, 0.025 * (len(commands) + 1), 1, 1))
    target = os.path.join(ROOT, path)
    fig.savefig(target, metadata={"Software": "doc/plots.py", "Description": f"Generated by doc/plots.py at commit {stamp}"})
    plt.close(fig)
    size = os.path.getsize(target)
    if size > 100_000:
        raise PlotError(f"{path} is {size} bytes")
    print(f"wrote {path} ({size // 1000} kB)")


def plot_margins(found, commands, stamp):
    fig, axis = figure()
    positions = np.arange(len(LOADS))
    for corner in CORNERS:
        for vin, style in zip(STABILITY_VIN, ("o-", "s--")):
            run = found[corner, vin]
            if not re.search(r"^\.param tm1=0\.3\s*$", run.deck, re.MULTILINE):
                raise PlotError(f"{run.folder} has the test buffer on")
            axis.plot(positions, load_margins(run.log), style, color=COLOURS[corner], label=label(corner, run))
    axis.axhline(45, color="0.5", linestyle=":", label="specification minimum")
    axis.set_xticks(positions, LOAD_LABELS)
    axis.set_xlabel("load current (the divider alone at 0)")
    axis.set_ylabel("phase margin (deg)")
    axis.set_title("Loop opened at GATE, test block off, no mismatch")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    save(fig, "doc/pm_load.png", commands, stamp)


def plot_loadstep(found, commands, stamp):
    fig, (top, bottom) = figure(2, [3, 1])
    times = None
    for corner in CORNERS:
        run = found[corner, None]
        names, _, data = run.raw("loadstep.raw")
        times = column(names, data, "time") * 1e6
        window = (times >= STEP_WINDOW[0]) & (times <= STEP_WINDOW[1])
        times, vout = times[window], column(names, data, "v(vout)")[window]
        undershoot = one_figure(run.log, "undershoot_mv")
        top.plot(times, vout, color=COLOURS[corner],
                 label=f"{label(corner, run)}, undershoot {undershoot:.1f} mV")
    top.set_ylabel("VOUT (V)")
    top.set_title("Load step 0.1 to 3 mA and back, 1 us edges, no mismatch")
    top.grid(True, alpha=0.3)
    top.legend(fontsize=8, loc="upper left")
    pwl_times, pwl_values = pwl_source(found["tt", None].deck, "ILOAD")
    bottom.plot(times, np.interp(times, pwl_times * 1e6, pwl_values) * 1e3, color="0.2")
    bottom.set_ylabel("load (mA)")
    bottom.set_xlabel("time (us)")
    bottom.set_xlim(*STEP_WINDOW)
    bottom.grid(True, alpha=0.3)
    save(fig, "doc/loadstep.png", commands, stamp)


def plot_psrr(found, commands, stamp):
    fig, axis = figure()
    for corner in CORNERS:
        for vin, style in ((None, "-"), (PSRR_EXTRA_VIN, "--")):
            run = found[corner, vin]
            names, _, data = run.raw("psrr.raw")
            frequency = column(names, data, "frequency")
            check_sweep(frequency, PSRR_SWEEP, run.folder)
            rejection = psrr_db(column(names, data, "inoise_spectrum"), column(names, data, "onoise_spectrum"))
            for hertz, name in ((1e4, "psrr_10k_db"), (1e6, "psrr_1m_db")):
                if abs(spot(frequency, rejection, hertz, run.folder) - one_figure(run.log, name)) > 0.01:
                    raise PlotError(f"{run.folder}: the raw file does not give the printed PSRR at {hertz:g} Hz")
            axis.semilogx(frequency, rejection, style, color=COLOURS[corner], label=label(corner, run))
    axis.plot([1e4], [40], "kx", label="specification minimum at 10 kHz")
    axis.plot([1e6], [20], "k+", markersize=9, label="stretch minimum at 1 MHz")
    axis.set_xlim(*PSRR_SWEEP)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.set_title("VIN to VOUT at 3 mA, 100 Hz to 10 MHz, no mismatch")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    save(fig, "doc/psrr.png", commands, stamp)


def plot_noise(found, commands, stamp):
    fig, axis = figure()
    for corner in CORNERS:
        run = found[corner, None]
        names, _, data = run.raw("noise.raw")
        frequency = column(names, data, "frequency")
        check_sweep(frequency, NOISE_SWEEP, run.folder)
        density = column(names, data, "onoise_spectrum")
        if np.any(density <= 0):
            raise PlotError(f"{run.folder}: noise densities must be positive")

        # Raw file against the printed figures
        printed = one_figure(run.log, "density_1k_nv")
        if abs(spot(frequency, density, 1e3, run.folder) * 1e9 / printed - 1) > 1e-3:
            raise PlotError(f"{run.folder}: the raw file does not give the printed density at 1 kHz")
        wide = one_figure(run.log, "noise_100_1m_uv")
        if abs(band_rms(frequency, density, (100, 1e6)) * 1e6 / wide - 1) > 1e-3:
            raise PlotError(f"{run.folder}: the raw file does not give the printed noise from 100 Hz to 1 MHz")

        axis.loglog(frequency, density * 1e9, color=COLOURS[corner],
                    label=f"{label(corner, run)}, {wide:.1f} uV rms from 100 Hz to 1 MHz")
    axis.set_xlim(*NOISE_SWEEP)
    axis.yaxis.set_major_locator(matplotlib.ticker.LogLocator(subs=(1.0, 2.0, 5.0)))
    axis.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axis.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/rtHz)")
    axis.set_title("Output noise at 3 mA, reference through 10 kohm, no mismatch")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    save(fig, "doc/noise.png", commands, stamp)


def plot_fast_loadstep(found, commands, stamp):
    pwl_times, pwl_values = pwl_source(found["tt", FAST_STEP_VIN].deck, "ILOAD")
    edges = load_edges(pwl_times * 1e6, pwl_values * 1e3)
    durations = [end - start for start, end in edges]
    if not np.isclose(*durations):
        raise PlotError(f"the fast step's edges take {durations[0]:g} and {durations[1]:g} us")
    windows = [(start + EDGE_WINDOW[0], start + EDGE_WINDOW[1]) for start, _ in edges]

    fig, axes = plt.subplots(2, 2, figsize=(7, 4.5), dpi=100, sharex="col", sharey="row",
                             gridspec_kw={"height_ratios": [3, 1]})
    for corner in CORNERS:
        run = found[corner, FAST_STEP_VIN]
        names, _, data = run.raw("fast_loadstep.raw")
        times = column(names, data, "time") * 1e6
        if times[-1] < windows[-1][1]:
            raise PlotError(f"{run.folder}: the run ends at {times[-1]:g} us, before the last window")
        vout = column(names, data, "v(vout)")
        undershoot = one_figure(run.log, "undershoot_mv")
        overshoot = one_figure(run.log, "overshoot_mv")
        for axis, (start, end) in zip(axes[0], windows):
            window = (times >= start) & (times <= end)
            axis.plot(times[window], vout[window], color=COLOURS[corner],
                      label=f"{label(corner, run)}\nundershoot {undershoot:.1f} mV, overshoot {overshoot:.1f} mV")

    light = np.interp(edges[0][0], pwl_times * 1e6, pwl_values * 1e3)
    heavy = pwl_values.max() * 1e3
    fig.suptitle(f"Load step {light:g} to {heavy:g} mA and back, {durations[0] * 1e3:.0f} ns edges, no mismatch")
    axes[0, 0].set_ylabel("VOUT (V)")
    # Room under the traces for the legend
    low, high = axes[0, 0].get_ylim()
    axes[0, 0].set_ylim(low - 0.4 * (high - low), high)
    axes[0, 1].legend(fontsize=7, loc="lower right")
    axes[1, 0].set_ylabel("load (mA)")
    for top, bottom, (start, end) in zip(axes[0], axes[1], windows):
        steps = np.linspace(start, end, 301)
        bottom.plot(steps, np.interp(steps, pwl_times * 1e6, pwl_values) * 1e3, color="0.2")
        bottom.set_xlabel("time (us)")
        bottom.set_xlim(start, end)
        bottom.set_xticks(np.arange(math.ceil(start), end, 1.0))
        top.grid(True, alpha=0.3)
        bottom.grid(True, alpha=0.3)
    save(fig, "doc/fast_loadstep.png", commands, stamp)


def plot_startup(found, commands, stamp):
    fig, (top, bottom) = figure(2, [3, 1])
    for corner in CORNERS:
        run = found[corner, STARTUP_VIN]
        names, _, data = run.raw("startup.raw")
        times = column(names, data, "time") * 1e6
        window = (times >= START_WINDOW[0]) & (times <= START_WINDOW[1])
        top.plot(times[window], column(names, data, "v(vout)")[window], color=COLOURS[corner], label=label(corner, run))
        bottom.plot(times[window], column(names, data, "v(en)")[window], color=COLOURS[corner])
    top.set_ylabel("VOUT (V)")
    top.set_title("Enable at 10 us, 0 mA, no mismatch")
    top.grid(True, alpha=0.3)
    top.legend(fontsize=8)
    bottom.set_ylabel("EN (V)")
    bottom.set_xlabel("time (us)")
    bottom.set_xlim(*START_WINDOW)
    bottom.grid(True, alpha=0.3)
    save(fig, "doc/startup.png", commands, stamp)


def plot_readout(found, commands, stamp, corners):
    fig, axis = figure()
    for corner in CORNERS:
        supplies, errors = [], []
        for vin in READOUT_VIN:
            run = found[corner, vin]
            supplies.append(run.vin)
            errors.append(one_figure(run.log, "error_mv") * 1e3)
        own = corners[corner]["vdd"]
        axis.plot(supplies, errors, "o-", color=COLOURS[corner],
                  label=f"{label(corner, run, vin=False)}, corner VIN {own:g} V (large dot)")
        axis.plot([own], [errors[READOUT_VIN.index(own)]], "o", color=COLOURS[corner], markersize=10)
    axis.set_xlabel("VIN (V)")
    axis.set_ylabel("ATEST - VFB (uV)")
    axis.set_title("Test-pin readout, TM = 10, into 10 kohm and 100 pF, no mismatch")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    save(fig, "doc/readout.png", commands, stamp)


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--no-sim", action="store_true", help="plot the runs already in build/plots")
    options = parser.parse_args(argv)
    corners = corner_supplies(CONFIG)
    for corner in CORNERS:
        if float(corners[corner]["vdd"]) not in READOUT_VIN:
            raise PlotError(f"the readout sweep misses the VIN of {corner}")
    # The stamp is taken when the runs are made, so a replot names the commit that simulated
    stamp_file = os.path.join(ROOT, OUT, "commit")
    if options.no_sim:
        with open(stamp_file) as handle:
            stamp = handle.read().strip()
    else:
        stamp = revision()
        os.makedirs(os.path.dirname(stamp_file), exist_ok=True)
        with open(stamp_file, "w") as handle:
            handle.write(stamp + "\n")

    jobs = [
        ("stability", "stability", STABILITY_VIN),
        ("loadstep", "loadstep", None),
        ("psrr", "psrr", None),
        ("psrr", f"psrr_{PSRR_EXTRA_VIN:g}", (PSRR_EXTRA_VIN,)),
        ("noise", "noise", None),
        ("fast_loadstep", f"fast_loadstep_{FAST_STEP_VIN:g}", (FAST_STEP_VIN,)),
        ("startup", "startup", (STARTUP_VIN,)),
        ("readout", "readout", READOUT_VIN),
    ]
    found, commands = {}, {}
    for bench, name, supplies in jobs:
        out = f"{OUT}/{name}"
        at = None if supplies is None else "vdd=" + ",".join(f"{vin:g}" for vin in supplies)
        words = command(bench, out, at, "tm1=0.3" if bench == "stability" else None)
        if not options.no_sim:
            simulate(words, out)
        found.setdefault(bench, {}).update(runs(out, bench, supplies))
        commands.setdefault(bench, []).append(words)

    plot_margins(found["stability"], commands["stability"], stamp)
    plot_loadstep(found["loadstep"], commands["loadstep"], stamp)
    plot_psrr(found["psrr"], commands["psrr"], stamp)
    plot_noise(found["noise"], commands["noise"], stamp)
    plot_fast_loadstep(found["fast_loadstep"], commands["fast_loadstep"], stamp)
    plot_startup(found["startup"], commands["startup"], stamp)
    plot_readout(found["readout"], commands["readout"], stamp, corners)

if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, PlotError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
