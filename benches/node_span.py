#!/usr/bin/env python3
"""Largest spread between any two node voltages of a transient, from an ngspice raw file.

No terminal pair of any device can see more than this spread, so it bounds
every |VDS|, |VGS| and |VGD| of the run.
"""
import os
import sys

import numpy as np


class RawError(Exception):
    pass


def read_raw(path):
    """Return (names, kinds, data) of a binary or ascii ngspice raw file with one real plot."""
    with open(path, "rb") as handle:
        blob = handle.read()
    header = {}
    names, kinds = [], []
    position = 0
    count = points = None
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends before the data")
        line = blob[position:end].decode("ascii", "replace").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "flags" and "complex" in value:
            raise RawError(f"{path}: complex data, a transient is needed")
        if key == "no. variables":
            count = int(value)
        elif key == "no. points":
            points = int(value)
        elif key == "variables":
            if count is None:
                raise RawError(f"{path}: variables listed before their count")
            for _ in range(count):
                end = blob.find(b"\n", position)
                fields = blob[position:end].decode("ascii", "replace").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawError(f"{path}: garbled variable line {fields}")
                names.append(fields[1])
                kinds.append(fields[2])
        elif key in ("binary", "values"):
            header["format"] = key
            break
    if count is None or points is None or len(names) != count:
        raise RawError(f"{path}: incomplete header")
    if header["format"] == "binary":
        if len(blob) - position < 8 * count * points:
            raise RawError(f"{path}: {len(blob) - position} bytes for {count} x {points} values")
        data = np.frombuffer(blob, dtype="<f8", count=count * points, offset=position)
        data = data.reshape(points, count)
    else:
        numbers = blob[position:].split()
        if len(numbers) != points * (count + 1):
            raise RawError(f"{path}: {len(numbers)} fields for {count} x {points}")
        table = np.array(numbers, dtype=object).reshape(points, count + 1)[:, 1:]
        data = table.astype(float)
    if not np.all(np.isfinite(data)):
        raise RawError(f"{path}: non-finite values")
    return names, kinds, data


def node_span(names, kinds, data):
    """Largest max-minus-min over node voltages at any time point, with the time."""
    # Nodes with '#' are the models' own internal nodes, not device terminals
    columns = [index for index, kind in enumerate(kinds) if kind == "voltage" and "#" not in names[index]]
    if len(columns) < 2:
        raise RawError("fewer than two node voltages")
    if kinds[0] != "time":
        raise RawError("the first variable is not time")
    volts = data[:, columns]
    spread = volts.max(axis=1) - volts.min(axis=1)
    worst = int(np.argmax(spread))
    return float(spread[worst]), float(data[worst, 0])


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, argv[1] if len(argv) > 1 else "function.raw")
    names, kinds, data = read_raw(path)
    span, time = node_span(names, kinds, data)
    print(f"device_voltage_bound_v = {span:.6g}")
    print(f"device_voltage_bound_us = {time * 1e6:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (OSError, RawError, ValueError) as error:
        print(f"node_span: {error}", file=sys.stderr)
        sys.exit(1)
