import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import node_span  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "node_span.py"


def write_raw(path, names, kinds, rows, binary=True):
    lines = [
        "Title: test",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(rows)}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    if binary:
        head = ("\n".join(lines) + "\nBinary:\n").encode()
        body = b"".join(struct.pack(f"<{len(row)}d", *row) for row in rows)
        path.write_bytes(head + body)
    else:
        text = "\n".join(lines) + "\nValues:\n"
        for index, row in enumerate(rows):
            text += f" {index}\t" + "\n\t".join(repr(value) for value in row) + "\n"
        path.write_text(text)


NAMES = ["time", "vin", "gate", "vout", "i(vin)"]
KINDS = ["time", "voltage", "voltage", "voltage", "current"]
ROWS = [
    [0.0, 0.0, 0.0, 0.0, 5.0],
    [1e-6, 3.6, 3.6, 0.0, -9.0],  # spread 3.6 V here; the current must be ignored
    [2e-6, 3.6, 2.5, 1.2, 0.0],
]


@pytest.mark.parametrize("binary", [True, False])
def test_known_spread_and_time(tmp_path, binary):
    raw = tmp_path / "run.raw"
    write_raw(raw, NAMES, KINDS, ROWS, binary)
    span, time = node_span.node_span(*node_span.read_raw(raw))
    assert span == pytest.approx(3.6, abs=1e-12)
    assert time == pytest.approx(1e-6)


def test_worst_found_in_either_order(tmp_path):
    raw = tmp_path / "run.raw"
    write_raw(raw, NAMES, KINDS, list(reversed(ROWS)))
    span, time = node_span.node_span(*node_span.read_raw(raw))
    assert span == pytest.approx(3.6)
    assert time == pytest.approx(1e-6)


def test_negative_node_widens_the_spread(tmp_path):
    raw = tmp_path / "run.raw"
    rows = [[0.0, 3.0, 1.0, -0.5, 0.0], [1e-6, 3.0, 1.0, 0.5, 0.0]]
    write_raw(raw, NAMES, KINDS, rows)
    span, _ = node_span.node_span(*node_span.read_raw(raw))
    assert span == pytest.approx(3.5)


def test_truncated_file_fails(tmp_path):
    raw = tmp_path / "run.raw"
    write_raw(raw, NAMES, KINDS, ROWS)
    raw.write_bytes(raw.read_bytes()[:-8])
    with pytest.raises(node_span.RawError):
        node_span.read_raw(raw)


def test_ac_file_fails(tmp_path):
    raw = tmp_path / "run.raw"
    write_raw(raw, NAMES, KINDS, ROWS)
    raw.write_bytes(raw.read_bytes().replace(b"Flags: real", b"Flags: complex"))
    with pytest.raises(node_span.RawError):
        node_span.read_raw(raw)


CASES = Path(__file__).resolve().parent / "cases" / "node_span"
DEVICE_NAMES = ["time", "v(vin)", "v(in)", "v(out)", "v(x1.mid)"]
DEVICE_KINDS = ["time", "voltage", "voltage", "voltage", "voltage"]
# At 0 the PMOS sees 3.6 V from gate to drain; at 1 us 3.65 V from gate to source,
# its gate 50 mV under ground; the resistor sees at most 3.0 V and C1 0.1 V.
DEVICE_ROWS = [
    [0.0, 3.6, 0.0, 3.6, 0.1],
    [1e-6, 3.6, 3.0, -0.05, 0.0],
]


def run_script(folder, *arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=folder,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)


def judged(tmp_path, rows, netlist="known.sp", names=DEVICE_NAMES, kinds=DEVICE_KINDS):
    raw = tmp_path / "run.raw"
    write_raw(raw, names, kinds, rows)
    devices = node_span.flatten(*node_span.read_netlist(CASES / netlist))
    return node_span.device_voltages(devices, *node_span.read_raw(raw))


@pytest.mark.parametrize("order", [1, -1])
def test_device_voltages_known_answer_in_either_order(tmp_path, order):
    results = judged(tmp_path, DEVICE_ROWS[::order])
    by_path = {path: (volts, time, pair) for volts, time, path, kind, pair in results}
    assert set(by_path) == {"x1.xp", "x1.xr", "x1.c1"}
    assert results[0][2] == "x1.xp"
    assert by_path["x1.xp"][0] == pytest.approx(3.65)
    assert by_path["x1.xp"][1] == pytest.approx(1e-6)
    assert by_path["x1.xp"][2] == "g-s"
    assert by_path["x1.xr"][0] == pytest.approx(3.0)
    assert by_path["x1.c1"][0] == pytest.approx(0.1)


def test_device_voltage_below_the_node_spread(tmp_path):
    # The node spread takes out against vin (3.65 V) too, but so does the PMOS, so both agree here;
    # the resistor's own figure stays its own.
    results = judged(tmp_path, DEVICE_ROWS)
    span, _ = node_span.node_span(*node_span.read_raw(tmp_path / "run.raw"))
    assert span == pytest.approx(3.65)
    assert max(volts for volts, *_ in results) <= span + 1e-12


def test_missing_node_fails(tmp_path):
    rows = [row[:4] for row in DEVICE_ROWS]
    with pytest.raises(node_span.RawError, match="x1.mid"):
        judged(tmp_path, rows, names=DEVICE_NAMES[:4], kinds=DEVICE_KINDS[:4])


@pytest.mark.parametrize("netlist", ["unknown_device.sp", "wrong_port_count.sp", "unbalanced.sp"])
def test_garbled_netlist_fails(netlist):
    with pytest.raises(node_span.NetlistError):
        node_span.flatten(*node_span.read_netlist(CASES / netlist))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(node_span.NetlistError):
        node_span.read_netlist(tmp_path / "absent.sp")


def test_missing_file_exits_nonzero(tmp_path):
    result = run_script(tmp_path, "absent.raw", "absent.sp")
    assert result.returncode != 0
    assert "device_voltage_v" not in result.stdout


def test_missing_netlist_argument_exits_nonzero(tmp_path):
    write_raw(tmp_path / "function.raw", DEVICE_NAMES, DEVICE_KINDS, DEVICE_ROWS)
    result = run_script(tmp_path, "function.raw")
    assert result.returncode != 0
    assert "device_voltage_v" not in result.stdout


def test_garbled_header_exits_nonzero(tmp_path):
    (tmp_path / "function.raw").write_text("Title: x\nNo. Variables: two\n")
    (tmp_path / "run.sp").write_text((CASES / "known.sp").read_text())
    result = run_script(tmp_path, "function.raw", "run.sp")
    assert result.returncode != 0


def test_prints_figure_lines(tmp_path):
    write_raw(tmp_path / "function.raw", DEVICE_NAMES, DEVICE_KINDS, DEVICE_ROWS)
    (tmp_path / "run.sp").write_text((CASES / "known.sp").read_text())
    result = run_script(tmp_path, "function.raw", "run.sp")
    assert result.returncode == 0, result.stderr
    assert "device_voltage_v = 3.65\n" in result.stdout
    assert "node_spread_v = 3.65\n" in result.stdout
    assert "x1.xp (sg13_hv_pmos) g-s" in result.stdout


def test_model_internal_nodes_are_left_out(tmp_path):
    raw = tmp_path / "run.raw"
    names = NAMES + ["v(n.x1.nsg13_hv_pmos#di)"]
    kinds = KINDS + ["voltage"]
    rows = [row + [9.0] for row in ROWS]
    write_raw(raw, names, kinds, rows)
    span, _ = node_span.node_span(*node_span.read_raw(raw))
    assert span == pytest.approx(3.6)
