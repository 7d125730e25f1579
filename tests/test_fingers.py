import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import fingers  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "extracted_fingers.spice")


def devices(lines):
    return {line.split()[0]: line.split() for line in lines if line.startswith("XM")}


def params(fields):
    return dict(item.split("=") for item in fields[6:])


def test_parallel_fingers_merge_with_drain_and_source_swapped():
    # X1 is drawn with drain and source the other way round, so its areas swap too
    with open(CASE) as handle:
        merged = fingers.merge(handle.read().splitlines())
    found = devices(merged)
    assert len(found) == 4
    first = found["XM0"]
    assert first[1:6] == ["Y", "A", "mid", "VSS", "sg13_hv_nmos"]
    values = params(first)
    assert values["ng"] == "3"
    assert float(values["w"]) == pytest.approx(6e-6)
    assert float(values["ad"]) == pytest.approx(1.5e-12)
    assert float(values["as"]) == pytest.approx(0.75e-12)
    assert float(values["pd"]) == pytest.approx(9e-6)
    assert float(values["ps"]) == pytest.approx(6e-6)


def test_other_gate_length_or_model_stays_apart():
    with open(CASE) as handle:
        found = devices(fingers.merge(handle.read().splitlines()))
    gates = sorted((fields[2], params(fields)["l"], fields[5]) for fields in found.values())
    assert gates == [("A", "0.5u", "sg13_hv_pmos"), ("A", "1u", "sg13_hv_nmos"),
                     ("A", "2u", "sg13_hv_nmos"), ("B", "1u", "sg13_hv_nmos")]


def test_capacitors_and_resistors_are_kept():
    with open(CASE) as handle:
        merged = fingers.merge(handle.read().splitlines())
    assert "C0 Y VSS 1.5f" in merged and "C1 mid VSS 0.7f" in merged
    assert "X6 VSS Y VSS rppd l=10u w=1u" in merged
    assert merged[-1] == ".ends pair"


def test_missing_subcircuit_fails():
    with pytest.raises(fingers.FingerError):
        fingers.merge(["X0 a b c d sg13_hv_nmos w=1u l=1u ad=1p as=1p pd=1u ps=1u"])


def test_garbled_size_fails():
    lines = [".subckt x a b c d", "X0 a b c d sg13_hv_nmos w=1q l=1u ad=1p as=1p pd=1u ps=1u", ".ends"]
    with pytest.raises(fingers.FingerError):
        fingers.merge(lines)


def test_missing_size_fails():
    lines = [".subckt x a b c d", "X0 a b c d sg13_hv_nmos l=1u ad=1p as=1p pd=1u ps=1u", ".ends"]
    with pytest.raises(fingers.FingerError):
        fingers.merge(lines)


def test_netlist_without_devices_fails():
    with pytest.raises(fingers.FingerError):
        fingers.merge([".subckt x a b", "C0 a b 1f", ".ends"])


def test_command_writes_the_merged_netlist(tmp_path):
    target = tmp_path / "merged.spice"
    fingers.main(["fingers.py", CASE, str(target)])
    text = target.read_text().splitlines()
    assert text[0].startswith("* Made by layout/fingers.py")
    assert sum(1 for line in text if line.startswith("XM")) == 4
