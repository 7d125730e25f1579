#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = "build/branches"
WINDOW = (35e-6, 40e-6)

# Every device that takes its current from VIN in ldo_ea, and the pass device.
# The schematic core is simulated, because the extracted core renames devices.
BRANCHES = [
    ("Pass device: divider, control logic and the rest of VOUT's load", ["xpass.xm1"]),
    ("Stage 1 (XMP1, XMP2 on the 4 uA tail)", ["xcore.xea.xmp1", "xcore.xea.xmp2"]),
    ("NMOS-side mirror (XMP3 into XMN3)", ["xcore.xea.xmp3"]),
    ("Output branch, mirrored part (XMPO)", ["xcore.xea.xmpo"]),
    ("Output branch, fixed source (XMPF)", ["xcore.xea.xmpf"]),
    ("Fixed sink reference (XMPR)", ["xcore.xea.xmpr"]),
    ("Bias units and cascode biases (XMPB, XMPCS, XMPCB)",
     ["xcore.xea.xmpb", "xcore.xea.xmpcs", "xcore.xea.xmpcb"]),
]


class BranchError(Exception):
    pass


def probe(device):
    return f"@n.xdut.{device}.nsg13_hv_pmos[ids]"


def simulate():
    command = ["signoff", "sim", "signoff/ldo.toml", "quiescent", "--corner", "tt", "--samples", "0",
               "--schematic", "--out", OUT]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode not in (0, 1):
        raise BranchError(f"{' '.join(command)} exited with {result.returncode}")
    folder = os.path.join(ROOT, OUT, "spec", "quiescent", "tt")
    if not os.path.isfile(os.path.join(folder, "run.sp")):
        raise BranchError(f"no quiescent run in {folder}")
    return folder


def measure(folder):
    deck = open(os.path.join(folder, "run.sp")).read()
    devices = [device for _, group in BRANCHES for device in group]
    if ".save v(vout) i(vin)" not in deck or "\ntran " not in deck:
        raise BranchError("the quiescent deck has changed its .save or tran line")
    deck = deck.replace(".save v(vout) i(vin)", ".save v(vout) i(vin) " + " ".join(probe(d) for d in devices))
    measures = [f"meas tran total avg i(vin) from={WINDOW[0]} to={WINDOW[1]}"]
    measures += [f"meas tran d{index} avg {probe(device)} from={WINDOW[0]} to={WINDOW[1]}"
                 for index, device in enumerate(devices)]
    deck = re.sub(r"\.control.*?\.endc", ".control\ntran 20n 40u uic\n" + "\n".join(measures) + "\n.endc",
                  deck, flags=re.S)
    work = os.path.join(ROOT, OUT, "probe")
    os.makedirs(work, exist_ok=True)
    for name in os.listdir(folder):
        if name.endswith(".spice"):
            shutil.copy(os.path.join(folder, name), work)
    shutil.copy(os.path.join(ROOT, OUT, "spice", ".spiceinit"), work)
    with open(os.path.join(work, "probe.sp"), "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=work, capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        match = re.match(r"\s*(total|d\d+)\s*=\s*(\S+)\s+from=", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    if len(values) != len(devices) + 1:
        raise BranchError(f"{len(values)} of {len(devices) + 1} currents measured, see {work}")
    currents = {device: abs(values[f"d{index}"]) * 1e6 for index, device in enumerate(devices)}
    return abs(values["total"]) * 1e6, currents


def main():
    total, currents = measure(simulate())
    print("| Branch | uA |")
    print("|---|---|")
    listed = 0.0
    for label, group in BRANCHES:
        value = sum(currents[device] for device in group)
        listed += value
        print(f"| {label} | {value:.1f} |")
    print(f"| ldo_bias, ldo_test and the level shifters (the rest) | {total - listed:.1f} |")
    print(f"| Total from VIN | {total:.1f} |")


if __name__ == "__main__":
    try:
        main()
    except (OSError, BranchError, ValueError) as error:
        print(f"branch_currents: {error}", file=sys.stderr)
        sys.exit(1)
