#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "ldo_ctrl.sv", ROOT / "tests" / "logic" / "ldo_ctrl_tb.sv"]
SUMMARY = re.compile(r"SUMMARY checks (\d+) failures (\d+)")
MINUTES = 2


class BenchError(Exception):
    pass


def parse_summary(text):
    """Return the failure count of a bench log, which must end in exactly one summary line."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    found = [line for line in lines if line.startswith("SUMMARY")]
    if len(found) != 1:
        raise BenchError(f"expected one summary line, found {len(found)}")
    match = SUMMARY.fullmatch(found[0])
    if not match:
        raise BenchError(f"garbled summary line: {found[0]}")
    checks, failures = int(match.group(1)), int(match.group(2))
    if checks == 0:
        raise BenchError("the bench checked nothing")
    if failures > checks:
        raise BenchError(f"{failures} failures out of {checks} checks")
    return failures


def run(work):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"missing tool: {tool}")
    for source in SOURCES:
        if not source.is_file():
            raise BenchError(f"missing source: {source}")
    work.mkdir(parents=True, exist_ok=True)
    image = work / "ldo_ctrl_tb.vvp"
    image.unlink(missing_ok=True)

    steps = [
        ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image)] + [str(s) for s in SOURCES],
        ["vvp", "-n", str(image)],
    ]
    for command in steps:
        try:
            result = subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=60 * MINUTES)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{command[0]} timed out after {MINUTES} minutes")
        log = result.stdout + result.stderr
        (work / f"{command[0]}.log").write_text(log)
        if result.returncode != 0:
            raise BenchError(f"{command[0]} exited with {result.returncode}:\n{log}")
    for line in log.splitlines():
        if line.startswith("FAIL"):
            print(line, file=sys.stderr)
    return parse_summary(log)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Runs the self-checking Icarus bench of ldo_ctrl.")
    parser.add_argument("--work", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")))
    args = parser.parse_args(argv)
    try:
        failures = run(args.work.resolve())
    except BenchError as error:
        print(f"logic bench failed to run: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
