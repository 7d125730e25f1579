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


def test_missing_file_exits_nonzero(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "absent.raw"], cwd=tmp_path,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "device_voltage_bound_v" not in result.stdout


def test_garbled_header_exits_nonzero(tmp_path):
    (tmp_path / "function.raw").write_text("Title: x\nNo. Variables: two\n")
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=tmp_path,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_prints_figure_lines(tmp_path):
    write_raw(tmp_path / "function.raw", NAMES, KINDS, ROWS)
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=tmp_path,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True, check=True)
    assert "device_voltage_bound_v = 3.6\n" in result.stdout


def test_model_internal_nodes_are_left_out(tmp_path):
    raw = tmp_path / "run.raw"
    names = NAMES + ["v(n.x1.nsg13_hv_pmos#di)"]
    kinds = KINDS + ["voltage"]
    rows = [row + [9.0] for row in ROWS]
    write_raw(raw, names, kinds, rows)
    span, _ = node_span.node_span(*node_span.read_raw(raw))
    assert span == pytest.approx(3.6)
