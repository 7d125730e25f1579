import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "doc"))
import mode_currents  # noqa: E402


def write_raw(path, names, rows):
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'current'}" for index, name in enumerate(names)]
    text = "\n".join(lines) + "\nValues:\n"
    for index, row in enumerate(rows):
        text += f" {index}\t" + "\n\t".join(repr(value) for value in row) + "\n"
    path.write_text(text)


def test_window_mean_of_a_ramp_and_a_step():
    times = [0.0, 1.0, 2.0, 4.0]
    assert mode_currents.window_mean(times, [0.0, 1.0, 2.0, 4.0], 1.0, 3.0) == pytest.approx(2.0)
    assert mode_currents.window_mean(times, [0.0, 0.0, 3.0, 3.0], 2.0, 4.0) == pytest.approx(3.0)
    assert mode_currents.window_mean([0.0, 1.0, 1.5, 4.0], [5.0, 5.0, 1.0, 1.0], 0.0, 1.0) == pytest.approx(5.0)


@pytest.mark.parametrize("start, stop", [(3.0, 5.0), (-1.0, 2.0), (2.0, 2.0), (3.0, 1.0)])
def test_window_outside_or_empty_fails(start, stop):
    with pytest.raises(mode_currents.CurrentError):
        mode_currents.window_mean([0.0, 1.0, 4.0], [1.0, 1.0, 1.0], start, stop)


def test_supply_current_is_drawn_current_in_ma(tmp_path):
    raw = tmp_path / "function.raw"
    # 100 uA out of VIN, then 3 mA from 32 us on
    write_raw(raw, ["time", "i(vin)"], [[0.0, -1e-4], [32e-6, -1e-4], [32.001e-6, -3e-3], [100e-6, -3e-3]])
    currents = mode_currents.state_currents(str(raw))
    assert currents[1] == pytest.approx(0.1)
    assert currents[2] == pytest.approx(3.0)


def test_raw_without_supply_current_fails(tmp_path):
    raw = tmp_path / "function.raw"
    write_raw(raw, ["time", "i(ven)"], [[0.0, 0.0], [100e-6, 0.0]])
    with pytest.raises(mode_currents.CurrentError):
        mode_currents.state_currents(str(raw))
