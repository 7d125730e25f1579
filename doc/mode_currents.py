#!/usr/bin/env python3
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from node_span import RawError, read_raw  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")

# Settled windows of the function testbench's EN and TM sequence, in us
STATES = (
    ("EN low, before the first enable", 7, 10),
    ("TM 00, enabled", 25, 30),
    ("TM 01, 3 mA test load", 37, 40),
    ("TM 10, buffer to ATEST", 50, 55),
    ("TM 11, both", 63, 68),
    ("EN low, 15 to 20 us after disable", 95, 100),
)


class CurrentError(Exception):
    pass


def window_mean(times, values, start, stop):
    """Time average of a sampled waveform over [start, stop], with linear interpolation."""
    times, values = np.asarray(times, float), np.asarray(values, float)
    if stop <= start:
        raise CurrentError(f"window {start} to {stop} is empty")
    slack = 1e-9 * (stop - start)
    if len(times) < 2 or times[0] > start + slack or times[-1] < stop - slack:
        raise CurrentError(f"window {start} to {stop} lies outside the run")
    if np.any(np.diff(times) <= 0):
        raise CurrentError("time does not rise")
    inside = (times > start) & (times < stop)
    grid = np.concatenate(([start], times[inside], [stop]))
    level = np.interp(grid, times, values)
    return float(np.sum((level[1:] + level[:-1]) / 2 * np.diff(grid)) / (stop - start))


def state_currents(path):
    """Supply current drawn from VIN in each state, in mA."""
    names, _, data = read_raw(path)
    for name in ("time", "i(vin)"):
        if name not in names:
            raise CurrentError(f"{path}: no vector {name}")
    times = data[:, names.index("time")] * 1e6
    supply = -data[:, names.index("i(vin)")] * 1e3
    return [window_mean(times, supply, start, stop) for _, start, stop in STATES]


def table(folder):
    columns = []
    for corner in CORNERS:
        run = os.path.join(folder, "spec", "function", corner)
        with open(os.path.join(run, "run.sp")) as handle:
            supplies = [line.split("=", 1)[1].strip() for line in handle if line.startswith(".param vdd=")]
        if not supplies:
            raise CurrentError(f"{run}/run.sp names no vdd")
        columns.append((f"{corner}, VIN {supplies[-1]} V", state_currents(os.path.join(run, "function.raw"))))
    lines = ["| State | Window (us) | " + " | ".join(name for name, _ in columns) + " |",
             "|---|---|" + "---|" * len(columns)]
    for index, (state, start, stop) in enumerate(STATES):
        row = [values[index] for _, values in columns]
        if max(row) >= 1:
            cells = [f"{value:.4g} mA" for value in row]
        else:
            cells = [f"{value * 1e3:.4g} uA" for value in row]
        lines.append(f"| {state} | {start} to {stop} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


if __name__ == "__main__":
    try:
        if len(sys.argv) != 2:
            raise CurrentError("usage: mode_currents.py RUN_FOLDER")
        print(table(sys.argv[1]))
    except (OSError, RawError, CurrentError, ValueError) as error:
        print(f"mode_currents: {error}", file=sys.stderr)
        sys.exit(1)
