#!/usr/bin/env python3
import argparse
import os
import re
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import results  # noqa: E402
from results import ResultsError  # noqa: E402

TYPICAL = "tt"
WHERE = re.compile(r"(?P<corner>\w+)(?P<at>(?: \w+=[^ ,]+)*)(?: sample (?P<sample>\d+))?"
                   r"(?:, (?P<statistic>[\w/]+) of (?P<count>\d+) samples)?")


def parse_where(text):
    match = WHERE.fullmatch(text)
    if not match:
        raise ResultsError(f"unread place {text!r}")
    return {
        "corner": match["corner"],
        "at": match["at"].strip(),
        "sample": None if match["sample"] is None else int(match["sample"]),
        "statistic": match["statistic"],
        "count": None if match["count"] is None else int(match["count"]),
    }


def mean(values):
    return sum(values) / len(values)


def points(places):
    """' at vdd=1.6 and vdd=3.6' for the sweep points of a row, or nothing."""
    places = sorted({place for place in places if place})
    return f" at {' and '.join(places)}" if places else ""


def typical(name, found):
    """(value, how) at the typical corner: its nominal runs where there are any, else its samples' mean."""
    entries = [(value, parse_where(where)) for value, where, _ in found]
    here = [(value, place) for value, place in entries if place["corner"] == TYPICAL]
    if not here:
        return None, f"no {TYPICAL} run"

    nominal = [(value, place) for value, place in here if place["sample"] is None and place["statistic"] is None]
    if nominal:
        places = {place["at"] for _, place in nominal}
        how = f"{TYPICAL} nominal"
        if len(nominal) > 1:
            how += f", mean of {len(nominal)} values" if len(nominal) > len(places) else ", mean"
        how += points(places)
        return mean([value for value, _ in nominal]), how

    sampled = [(value, place) for value, place in here if place["sample"] is not None]
    if sampled:
        samples = {(place["at"], place["sample"]) for _, place in sampled}
        how = f"{TYPICAL} mean of {len(samples)} samples"
        if len(sampled) > len(samples):
            how += f" ({len(sampled)} values)"
        how += points(at for at, _ in samples)
        return mean([value for value, _ in sampled]), how

    # A 3-sigma row keeps only mean - 3 sigma and mean + 3 sigma of each point
    groups = {}
    for value, place in here:
        if place["statistic"] != "3sigma":
            raise ResultsError(f"row {name}: no typical from a {place['statistic']} statistic")
        groups.setdefault((place["at"], place["count"]), []).append(value)
    for (at, count), values in groups.items():
        if len(values) != 2:
            raise ResultsError(f"row {name}: {len(values)} values of the 3-sigma point {TYPICAL} {at}, two expected")
    counts = sorted({count for _, count in groups})
    how = f"{TYPICAL} mean of {'/'.join(str(count) for count in counts)} samples" + points(at for at, _ in groups)
    return mean([mean(values) for values in groups.values()]), how


def number(value):
    return f"{value:.4g}"


def table(config, folder, commit, source="", pending="signoff/pending"):
    if not re.fullmatch(r"[0-9a-f]{7,40}", commit):
        raise ResultsError(f"{commit!r} is not a commit")
    rows = results.load_rows(config)
    values = results.load_values(os.path.join(folder, "spec", "values.csv"))
    status = results.load_status(os.path.join(folder, "report.json"))
    open_rows = results.load_pending(pending, os.path.splitext(os.path.basename(config))[0])
    unknown = sorted(set(values) - {row["name"] for row in rows})
    if unknown:
        raise ResultsError(f"values of rows that {config} lacks: {', '.join(unknown)}")

    lines = ["| Parameter | Limit | Unit | Min | Min at | Typ | Typ is | Max | Max at | Status |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        name = row["name"]
        found = values.get(name, [])
        cells = [row.get("about", name), results.limit_text(row), row.get("unit", "")]
        if found:
            lowest = min(found, key=lambda entry: entry[0])
            highest = max(found, key=lambda entry: entry[0])
            middle, how = typical(name, found)
            cells += [number(lowest[0]), lowest[1], "" if middle is None else number(middle), how,
                      number(highest[0]), highest[1]]
        else:
            cells += ["", "", "", "", "", ""]
        cells.append(results.row_state(row, found, status, open_rows))
        lines.append("| " + " | ".join(cells) + " |")
    run = f"From `{config}`, run folder `{folder}`, commit {commit}"
    lines += ["", run + (f" ({source})." if source else ".")]
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("config")
    parser.add_argument("folder", help="the run's folder, holding report.json and spec/values.csv")
    parser.add_argument("commit")
    parser.add_argument("--source", default="", help="the netlists the run simulated, for the line under the table")
    parser.add_argument("--pending", default="signoff/pending")
    options = parser.parse_args(argv)
    print(table(options.config, options.folder, options.commit, options.source, options.pending))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, ResultsError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        sys.exit(1)
