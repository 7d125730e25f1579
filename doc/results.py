#!/usr/bin/env python3
"""Results table of a sign-off run: each row's lowest and highest value and where each was taken."""
import csv
import json
import os
import sys
import tomllib


class ResultsError(Exception):
    pass


def load_rows(config):
    """The [[spec]] rows of a configuration and its included limits, in file order."""
    rows = []
    seen = set()

    def read(path):
        if path in seen:
            raise ResultsError(f"{path} is included twice")
        seen.add(path)
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            read(name)
        rows.extend(data.get("spec", []))

    read(config)
    if not rows:
        raise ResultsError(f"{config} has no [[spec]] row")
    return rows


def load_values(path):
    """Row name -> list of (value, where, netlist) from signoff's values.csv."""
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise ResultsError(f"{path}: not a values table")
        for record in reader:
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise ResultsError(f"{path}: row {record['row']} has value {record['value']!r}") from None
            values.setdefault(record["row"], []).append((value, record["where"], record["netlist"]))
    return values


def load_status(path):
    """Row name -> status of the spec check's item in report.json."""
    with open(path) as handle:
        report = json.load(handle)
    try:
        items = report["checks"]["spec"]["items"]
    except KeyError:
        raise ResultsError(f"{path} has no spec check") from None
    return {item["name"]: item["status"] for item in items}


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low} to {high}"
    if low is not None:
        return f"at least {low}"
    if high is not None:
        return f"at most {high}"
    raise ResultsError(f"row {row['name']} has no limit")


def load_pending(path, name):
    """Rows of this configuration that stand in the pending list."""
    if not os.path.exists(path):
        return set()
    keys = set()
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields and fields[0].startswith(f"{name}:spec:"):
                keys.add(fields[0].split(":", 2)[2])
    return keys


def outside(row, value):
    low, high = row.get("min"), row.get("max")
    return (low is not None and value < low) or (high is not None and value > high)


def row_state(row, found, status, open_rows):
    name = row["name"]
    state = {"pass": "met", "fail": "missed"}.get(status.get(name), "not run")
    if row.get("stretch") and found:
        state = "missed (stretch)" if any(outside(row, entry[0]) for entry in found) else "met (stretch)"
    if name in open_rows and state != "met":
        state = "open, pending"
    return state


# Figures that come from something other than the run's netlists
BENCH_SOURCES = {
    "model": "Verilog-A model against the transistors",
    "logic": "RTL in Icarus",
    "flow": "routed netlist of the OpenROAD flow",
}


def row_source(row, source):
    bench = row.get("figure", "").split(".", 1)[0]
    return BENCH_SOURCES.get(bench, source)


def table(config, folder, source, pending="signoff/pending"):
    rows = load_rows(config)
    values = load_values(os.path.join(folder, "spec", "values.csv"))
    status = load_status(os.path.join(folder, "report.json"))
    open_rows = load_pending(pending, os.path.splitext(os.path.basename(config))[0])
    lines = ["| Requirement | Limit | Unit | Lowest | Where | Highest | Where | Status | From |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        name = row["name"]
        found = values.get(name, [])
        state = row_state(row, found, status, open_rows)
        cells = [row.get("about", name), limit_text(row), row.get("unit", "")]
        if found:
            lowest = min(found, key=lambda entry: entry[0])
            highest = max(found, key=lambda entry: entry[0])
            cells += [f"{lowest[0]:.5g}", lowest[1], f"{highest[0]:.5g}", highest[1], state, row_source(row, source)]
        else:
            cells += ["", "", "", "", state, ""]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 4:
        raise ResultsError("usage: results.py CONFIG RUN_FOLDER SOURCE")
    print(table(argv[1], argv[2], argv[3]))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (OSError, ResultsError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"results: {error}", file=sys.stderr)
        sys.exit(1)
