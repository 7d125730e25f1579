#!/usr/bin/env python3
"""Extracted core with the parallel fingers of each MOS device merged into one device."""
import re
import sys

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class FingerError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([fpnum]?)", text)
    if not match:
        raise FingerError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parse_device(fields):
    """Terminals, model and parameters of one MOS line, or None for any other element."""
    if len(fields) < 6 or not fields[0].upper().startswith("X") or fields[5] not in MOS_MODELS:
        return None
    params = {}
    for item in fields[6:]:
        name, sep, value = item.partition("=")
        if not sep:
            raise FingerError(f"{fields[0]}: parameter without a value: {item!r}")
        params[name] = value
    missing = [name for name in SUMMED + ("l",) if name not in params]
    if missing:
        raise FingerError(f"{fields[0]}: no {', '.join(missing)}")
    if "ng" in params or "m" in params:
        raise FingerError(f"{fields[0]}: already has ng or m")
    return tuple(fields[1:5]), fields[5], params


def merge(lines):
    """Lines of the netlist with the fingers of each device on one line."""
    start = next((i for i, line in enumerate(lines) if line.lower().startswith(".subckt")), None)
    end = next((i for i, line in enumerate(lines) if line.lower().startswith(".ends")), None)
    if start is None or end is None or end < start:
        raise FingerError("no .subckt ... .ends")
    groups = {}
    order = []
    kept = []
    for line in lines[start + 1:end]:
        device = parse_device(line.split())
        if device is None:
            kept.append(line)
            continue
        (drain, gate, source, bulk), model, params = device
        key = (drain, gate, source, bulk, model, params["l"])
        swapped = (source, gate, drain, bulk, model, params["l"])
        if key not in groups and swapped in groups:
            key = swapped
            params = dict(params, ad=params["as"], pd=params["ps"], **{"as": params["ad"], "ps": params["pd"]})
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(params)
    if not order:
        raise FingerError("no MOS device in the netlist")
    merged = []
    for index, key in enumerate(order):
        drain, gate, source, bulk, model, length = key
        fingers = groups[key]
        totals = {name: sum(number(finger[name]) for finger in fingers) for name in SUMMED}
        sizes = " ".join(f"{name}={totals[name]:.6g}" for name in SUMMED)
        merged.append(f"XM{index} {drain} {gate} {source} {bulk} {model} {sizes} l={length} ng={len(fingers)}"
                      " pre_layout=0")
    return lines[:start + 1] + merged + kept + lines[end:]


def main(argv):
    if len(argv) != 3:
        raise FingerError("usage: fingers.py EXTRACTED MERGED")
    with open(argv[1]) as handle:
        lines = handle.read().splitlines()
    result = merge(lines)
    with open(argv[2], "w") as handle:
        handle.write("* Made by layout/fingers.py from Magic's extraction: parallel fingers merged\n")
        handle.write("\n".join(result) + "\n")
    count = sum(1 for line in lines if parse_device(line.split()))
    print(f"{argv[2]}: {count} fingers in {len(result) - len(lines) + count} devices")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (OSError, FingerError) as error:
        print(f"fingers: {error}", file=sys.stderr)
        sys.exit(1)
