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
STARTUP_VIN = 3.6
STEP_WINDOW = (28, 50)  # us
START_WINDOW = (8, 30)  # us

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


def simulate(words):
    start = time.monotonic()
    result = subprocess.run(words, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - start
    print(f"{' '.join(words)}: {seconds:.0f} s", flush=True)
    if result.returncode:
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        raise PlotError(f"signoff sim exited with {result.returncode}")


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
            rejection = psrr_db(column(names, data, "inoise_spectrum"), column(names, data, "onoise_spectrum"))
            printed = one_figure(run.log, "psrr_10k_db")
            at_10k = np.flatnonzero(np.isclose(frequency, 1e4, rtol=1e-6))
            if len(at_10k) != 1 or abs(rejection[at_10k[0]] - printed) > 0.01:
                raise PlotError(f"{run.folder}: the raw file does not give the printed PSRR at 10 kHz")
            axis.semilogx(frequency, rejection, style, color=COLOURS[corner], label=label(corner, run))
    axis.plot([1e4], [40], "kx", label="specification minimum at 10 kHz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.set_title("VIN to VOUT at 3 mA, no mismatch")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    save(fig, "doc/psrr.png", commands, stamp)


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
        ("startup", "startup", (STARTUP_VIN,)),
        ("readout", "readout", READOUT_VIN),
    ]
    found, commands = {}, {}
    for bench, name, supplies in jobs:
        out = f"{OUT}/{name}"
        at = None if supplies is None else "vdd=" + ",".join(f"{vin:g}" for vin in supplies)
        words = command(bench, out, at, "tm1=0.3" if bench == "stability" else None)
        if not options.no_sim:
            simulate(words)
        found.setdefault(bench, {}).update(runs(out, bench, supplies))
        commands.setdefault(bench, []).append(words)

    plot_margins(found["stability"], commands["stability"], stamp)
    plot_loadstep(found["loadstep"], commands["loadstep"], stamp)
    plot_psrr(found["psrr"], commands["psrr"], stamp)
    plot_startup(found["startup"], commands["startup"], stamp)
    plot_readout(found["readout"], commands["readout"], stamp, corners)

if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, PlotError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
