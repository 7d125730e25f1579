#!/usr/bin/env python3
"""Largest voltage across any device of a transient, from an ngspice raw file and the netlist it ran."""
import os
import re
import sys

import numpy as np


class RawError(Exception):
    pass


class NetlistError(Exception):
    pass


# KIT DEVICES
# Terminal names in the kit's port order, and the pairs judged on each
MOS_PAIRS = (("d", "s"), ("g", "s"), ("g", "d"), ("s", "b"), ("d", "b"))
MOS = (("d", "g", "s", "b"), MOS_PAIRS)
TWO = (("1", "2"), (("1", "2"),))
# The bulk terminal of a poly resistor lies under field oxide, so only the body is judged
POLY_RESISTOR = (("1", "2", "bn"), (("1", "2"),))
KIT_DEVICES = {
    "sg13_hv_nmos": MOS,
    "sg13_hv_pmos": MOS,
    "sg13_lv_nmos": MOS,
    "sg13_lv_pmos": MOS,
    "rppd": POLY_RESISTOR,
    "rsil": POLY_RESISTOR,
    "rhigh": POLY_RESISTOR,
    "rparasitic": TWO,
    "ptap1": TWO,
    "ntap1": TWO,
    "cap_cmim": TWO,
    "cparasitic": TWO,
    "dantenna": TWO,
    "dpantenna": TWO,
}

# Primitive elements: how many nodes, and whether they are judged
PRIMITIVES = {"r": 2, "c": 2, "l": 2, "d": 2, "m": 4}
SOURCES = {"v", "i"}
GROUND = {"0", "gnd"}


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


# NETLIST
def logical_lines(path, title):
    """Lines of one file with comments cut and continuations joined, each with its line number."""
    try:
        with open(path) as handle:
            text = handle.read().splitlines()
    except UnicodeDecodeError as error:
        raise NetlistError(f"{path}: not a text netlist ({error})")
    lines = []
    for number, line in enumerate(text, 1):
        if title and number == 1:
            continue
        line = re.split(r";|\s\$\s|//", line, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((number, stripped))
    return lines


def split_fields(line):
    """Whitespace-separated fields, keeping spaces inside parentheses and braces."""
    line = re.sub(r"\s*=\s*", "=", line)
    fields, depth, current = [], 0, ""
    for character in line:
        if character in "({":
            depth += 1
        elif character in ")}":
            depth -= 1
        if character.isspace() and depth == 0:
            if current:
                fields.append(current)
            current = ""
        else:
            current += character
    if depth != 0:
        raise NetlistError(f"unbalanced brackets in '{line}'")
    if current:
        fields.append(current)
    return fields


def read_netlist(path):
    """Return (top, subcircuits, globals): top-level element lines and each subcircuit's ports and lines."""
    top, subcircuits, globals_ = [], {}, set()
    seen = set()

    def read(file, title):
        real = os.path.realpath(file)
        if real in seen:
            return
        seen.add(real)
        if not os.path.isfile(file):
            raise NetlistError(f"{file}: no such netlist")
        current = None
        in_control = False
        for number, line in logical_lines(file, title):
            where = f"{file}:{number}"
            lower = line.lower()
            card = lower.split()[0]
            if in_control:
                in_control = card != ".endc"
                continue
            if card == ".control":
                in_control = True
            elif card == ".subckt":
                if current is not None:
                    raise NetlistError(f"{where}: subcircuit inside subcircuit {current[0]}")
                fields = split_fields(lower)
                if len(fields) < 2:
                    raise NetlistError(f"{where}: subcircuit without a name")
                ports = [field for field in fields[2:] if "=" not in field and field != "params:"]
                current = (fields[1], ports, [])
            elif card == ".ends":
                if current is None:
                    raise NetlistError(f"{where}: .ends without .subckt")
                name, ports, body = current
                if name in subcircuits and text_of(subcircuits[name]) != text_of((ports, body)):
                    raise NetlistError(f"{where}: subcircuit {name} defined twice, differently")
                subcircuits[name] = (ports, body)
                current = None
            elif card in (".include", ".inc"):
                target = line.split(None, 1)[1].strip().strip("'\"") if len(line.split()) > 1 else ""
                if not target:
                    raise NetlistError(f"{where}: .include without a file")
                target = os.path.expandvars(target)
                if not os.path.isabs(target):
                    target = os.path.join(os.path.dirname(file), target)
                read(target, False)
            elif card == ".global":
                globals_.update(lower.split()[1:])
            elif card == ".end":
                break
            elif card.startswith("."):
                # Models, options, parameters and analyses place no device
                continue
            elif current is not None:
                current[2].append((where, lower))
            else:
                top.append((where, lower))
        if current is not None:
            raise NetlistError(f"{file}: subcircuit {current[0]} has no .ends")

    read(path, True)
    return top, subcircuits, globals_


def text_of(subcircuit):
    ports, body = subcircuit
    return ports, [line for _, line in body]


def flatten(top, subcircuits, globals_):
    """Every judged device as (path, kind, {terminal: node}, pairs), with ngspice's flat node names."""
    devices = []
    ground = GROUND | globals_

    def node_name(node, prefix, ports):
        if node in ports:
            return ports[node]
        if node in GROUND:
            return "0"
        if node in ground or not prefix:
            return node
        return f"{prefix}.{node}"

    def expand(lines, prefix, ports, stack):
        for where, line in lines:
            fields = split_fields(line)
            name = fields[0]
            letter = name[0]
            path = f"{prefix}.{name}" if prefix else name
            if letter in SOURCES:
                continue
            if letter in PRIMITIVES:
                count = PRIMITIVES[letter]
                if len(fields) < count + 1 or any("=" in field for field in fields[1:count + 1]):
                    raise NetlistError(f"{where}: too few nodes on '{line}'")
                nodes = [node_name(node, prefix, ports) for node in fields[1:count + 1]]
                if letter == "m":
                    terminals, pairs = dict(zip(MOS[0], nodes)), MOS_PAIRS
                else:
                    terminals, pairs = dict(zip(TWO[0], nodes)), TWO[1]
                devices.append((path, letter, terminals, pairs))
                continue
            if letter != "x":
                raise NetlistError(f"{where}: unknown device line '{line}'")
            positional = [field for field in fields[1:] if "=" not in field and field != "params:"]
            if len(positional) < 2:
                raise NetlistError(f"{where}: instance without nodes or subcircuit '{line}'")
            cell, nodes = positional[-1], positional[:-1]
            nodes = [node_name(node, prefix, ports) for node in nodes]
            if cell in subcircuits:
                inner_ports, body = subcircuits[cell]
                if len(nodes) != len(inner_ports):
                    raise NetlistError(f"{where}: {len(nodes)} nodes on {cell}, which has {len(inner_ports)} ports")
                if cell in stack:
                    raise NetlistError(f"{where}: {cell} instantiates itself")
                expand(body, path, dict(zip(inner_ports, nodes)), stack + [cell])
            elif cell in KIT_DEVICES:
                terminals, pairs = KIT_DEVICES[cell]
                if len(nodes) != len(terminals):
                    raise NetlistError(f"{where}: {len(nodes)} nodes on {cell}, which has {len(terminals)}")
                devices.append((path, cell, dict(zip(terminals, nodes)), pairs))
            else:
                raise NetlistError(f"{where}: unknown subcircuit or device {cell}")

    expand(top, "", {}, [])
    if not devices:
        raise NetlistError("no device in the netlist")
    return devices


# DEVICE VOLTAGES
def device_voltages(devices, names, kinds, data):
    """Each device's largest terminal-to-terminal voltage as (volts, time, path, kind, pair), worst first."""
    if kinds[0] != "time":
        raise RawError("the first variable is not time")
    columns = {}
    for index, (name, kind) in enumerate(zip(names, kinds)):
        if kind != "voltage":
            continue
        match = re.fullmatch(r"v\((.*)\)", name.lower())
        columns[match.group(1) if match else name.lower()] = index
    volts = np.concatenate([data, np.zeros((data.shape[0], 1))], axis=1)
    columns["0"] = volts.shape[1] - 1

    def column(node, path):
        if node not in columns:
            raise RawError(f"node {node} of {path} is not in the raw file")
        return columns[node]

    results = []
    for path, kind, terminals, pairs in devices:
        best = None
        for first, second in pairs:
            difference = np.abs(volts[:, column(terminals[first], path)] - volts[:, column(terminals[second], path)])
            index = int(np.argmax(difference))
            if best is None or difference[index] > best[0]:
                best = (float(difference[index]), float(data[index, 0]), path, kind, f"{first}-{second}")
        results.append(best)
    results.sort(key=lambda result: -result[0])
    return results


def main(argv):
    if len(argv) != 3:
        raise NetlistError("usage: node_span.py RAW NETLIST (both in $SIGNOFF_DIR)")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    names, kinds, data = read_raw(os.path.join(folder, argv[1]))
    devices = flatten(*read_netlist(os.path.join(folder, argv[2])))
    results = device_voltages(devices, names, kinds, data)
    span, span_time = node_span(names, kinds, data)

    volts, time, path, kind, pair = results[0]
    print(f"device_voltage_v = {volts:.6g}")
    print(f"device_voltage_us = {time * 1e6:.6g}")
    print(f"node_spread_v = {span:.6g}")
    print(f"node_spread_us = {span_time * 1e6:.6g}")
    print(f"{len(devices)} devices judged, the worst:")
    for volts, time, path, kind, pair in results[:5]:
        print(f"  {path} ({kind}) {pair} {volts:.4f} V at {time * 1e6:.4f} us")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (OSError, RawError, NetlistError, ValueError) as error:
        print(f"node_span: {error}", file=sys.stderr)
        sys.exit(1)
