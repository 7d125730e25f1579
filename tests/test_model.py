import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "model")


def case(name):
    return os.path.join(CASE, name)


# PARSING

def test_figures_of_a_load_step_log():
    with open(case("loadstep.log")) as handle:
        figures = model.parse_figures(handle.read())
    assert figures["undershoot_mv"] == pytest.approx(26.648)
    assert figures["vout_light"] == pytest.approx(1.199063)
    assert figures["vout_min"] == pytest.approx(1.172415)
    assert model.loadstep_figures(open(case("loadstep.log")).read()) == pytest.approx([26.648, 1.199063, 1.198076])


@pytest.mark.parametrize("line", ["undershoot_mv = nan", "undershoot_mv = 26.6.4", "undershoot_mv = inf", "cout = 1e-10x"])
def test_garbled_figure_fails(line):
    with pytest.raises(model.ModelError):
        model.parse_figures(line)


def test_missing_figure_fails():
    with pytest.raises(model.ModelError, match="undershoot_mv"):
        model.loadstep_figures("vout_light = 1.2\nvout_heavy = 1.19\n")


def test_table_by_name():
    table = model.read_table(case("table.txt"))
    assert model.column(table, "frequency")[1] == 1e4
    assert model.column(table, "Real(y)")[0] == pytest.approx(2.75383456e-05)
    with pytest.raises(model.ModelError):
        model.column(table, "real(n)")


@pytest.mark.parametrize("name", ["garbled.txt", "short_row.txt", "absent.txt"])
def test_bad_table_fails(name):
    with pytest.raises(model.ModelError):
        model.read_table(case(name))


def test_spice_numbers_and_pwl():
    assert model.spice_number("0.1m") == pytest.approx(1e-4)
    assert model.spice_number("3m") == pytest.approx(3e-3)
    assert model.spice_number("100meg") == pytest.approx(1e8)
    assert model.spice_number("2u") == pytest.approx(2e-6)
    assert model.pwl_values("ILOAD vout 0 pwl(0 0 5u 0 6u 0.1m 31u 3m)") == pytest.approx([0, 0, 1e-4, 3e-3])
    with pytest.raises(model.ModelError):
        model.spice_number("x3")
    with pytest.raises(model.ModelError):
        model.pwl_values("ILOAD vout 0 pwl(0 0 5u)")


def test_bench_sources_of_the_load_step():
    vref, light, heavy = model.bench_sources()
    assert (vref, light, heavy) == pytest.approx((1.0, 1e-4, 3e-3))


def test_capacitors_and_nets_of_the_core():
    with open(case("core.spice")) as handle:
        text = handle.read()
    lines, ports = model.subckt(text, "ldo_core")
    assert ports[:2] == ["VIN", "GND"]
    assert model.core_nets(text) == ("cbn", "cbp", "xea_d2")
    found = model.capacitors_between(lines, "VOUT", "cbn")
    assert [line.split()[0] for line in found] == ["X17", "X46", "Cw60"]
    assert [line.split()[0] for line in model.capacitors_between(lines, "VOUT", "cbp")] == ["X3"]
    with pytest.raises(model.ModelError):
        model.core_nets(text.replace("cbp", "cbx"))
    with pytest.raises(model.ModelError):
        model.subckt(text, "ldo_pass")


def test_load_step_deck_keeps_the_sources_and_drops_the_include():
    deck = model.loadstep_body("* DUT HERE")
    assert deck.startswith("* DUT HERE")
    assert ".include" not in deck
    assert "ILOAD vout 0 pwl(0 0 5u 0 6u 0.1m 30u 0.1m 31u 3m 40u 3m 41u 0.1m)" in deck
    assert "meas tran vout_min min v(vout) from=30u to=40u" in deck
    assert ".save v(vout)\n" in deck and "xdut.gate" not in deck


# MEASUREMENTS

def test_crossing_first_and_interpolated():
    x = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = np.array([0.0, 2.0, 4.0, 2.0, 0.0])
    assert model.crossing(x, y, 3.0) == pytest.approx(1.5)
    assert model.crossing(x[::-1], y, 3.0) == pytest.approx(2.5)
    with pytest.raises(model.ModelError):
        model.crossing(x, y, 5.0)


def test_phase_lag_of_one_pole():
    frequency = np.logspace(3, 9, 121)
    pole = 8e6
    response = 27e-6 / (1 + 1j * frequency / pole)
    assert model.phase_lag_crossing(frequency, response, 45.0) == pytest.approx(pole, rel=1e-3)
    # an inverted response lags from its own start
    assert model.phase_lag_crossing(frequency, -response, 45.0) == pytest.approx(pole, rel=1e-3)
    assert model.phase_lag_crossing(frequency, response, 20.0) < pole / 2
    with pytest.raises(model.ModelError):
        model.phase_lag_crossing(frequency, response, 95.0)


def test_capacitance_of_an_admittance():
    assert model.capacitance(1e6, 1j * 2 * math.pi * 1e6 * 137e-15) == pytest.approx(137e-15)


@pytest.mark.parametrize("low, knee", [(14.4e-6, 0.13), (9e-6, 0.3)])
def test_branch_near_rail_known_answer(low, knee):
    itail = 4e-6
    voltage = np.linspace(0, 1.6, 400)
    current = low - (low + itail) * np.tanh(voltage / knee)
    # the backward conduction below 0.05 V must not count
    current[voltage < 0.05] += 10e-6
    found_low, found_knee = model.branch_near_rail(voltage, current, itail, 0.8)
    assert found_low == pytest.approx(low, rel=1e-3)
    assert found_knee == pytest.approx(knee, rel=1e-3)


def test_branch_near_rail_needs_points():
    with pytest.raises(model.ModelError):
        model.branch_near_rail(np.linspace(0, 0.04, 50), np.zeros(50), 4e-6, 0.8)


def test_pass_law_fit_recovers_its_parameters():
    ut = 0.025852
    truth = [7e-5, 0.58, 1.4, 0.05, 0.06]
    vsg = np.concatenate([np.linspace(0.5, 1.2, 60), np.full(40, 1.0), np.full(40, 0.65)])
    vsd = np.concatenate([np.full(60, 2.1), np.linspace(0.05, 3.3, 40), np.linspace(0.05, 3.3, 40)])
    current = model.pass_current(truth, vsg, vsd, ut)
    law, rms = model.fit_pass(vsg, vsd, current, ut, [1e-4, 0.5, 1.2, 0.0, 0.0])
    assert rms < 1e-4
    assert law == pytest.approx(truth, rel=1e-2, abs=1e-3)


def test_pass_law_fit_refuses_negative_current():
    with pytest.raises(model.ModelError):
        model.fit_pass([0.6, 0.7], [2.0, 2.0], [1e-4, -1e-4], 0.0258, [1e-4, 0.5, 1.3, 0.1, 0.05])


def test_pass_law_reverses_with_the_drain():
    ut = 0.0258
    law = [7e-5, 0.58, 1.4, 0.0, 0.0]
    forward = model.pass_current(law, 1.0, 0.3, ut)
    assert forward > 0
    assert model.pass_current(law, 1.0, 0.0, ut) == pytest.approx(0.0, abs=1e-15)
    assert model.pass_current(law, 1.0, 2.0, ut) > forward


def test_buffers_from_their_source_swing():
    frequency = np.logspace(3, 11, 161)
    s = 2j * math.pi * frequency
    nodes = {}
    for side, gm, cc, node in (("n", 380e-6, 0.99e-12, 0.29e-12), ("p", 330e-6, 0.77e-12, 0.21e-12)):
        nodes[side] = s * cc / (gm + s * (cc + node))
    values = model.buffers(frequency, nodes, 0.99e-12, 0.77e-12)
    assert values["gmn"] == pytest.approx(380e-6, rel=1e-3)
    assert values["gmp"] == pytest.approx(330e-6, rel=1e-3)
    assert values["ccbn"] == pytest.approx(0.29e-12, rel=0.01)
    assert values["ccbp"] == pytest.approx(0.21e-12, rel=0.01)
    nodes["n"] = 1.2 * np.ones_like(frequency)
    with pytest.raises(model.ModelError):
        model.buffers(frequency, nodes, 0.99e-12, 0.77e-12)


def test_error_of_the_model():
    assert model.error_pct(26.585, 27.075) == pytest.approx(1.8098, rel=1e-3)
    assert model.error_pct(27.565, 27.075) == pytest.approx(1.8098, rel=1e-3)
    assert model.error_pct(54.15, 27.075) == pytest.approx(100.0)
    with pytest.raises(model.ModelError):
        model.error_pct(26.0, 0.0)
    with pytest.raises(model.ModelError):
        model.error_pct(26.0, -3.0)


def test_parameters_of_the_model(tmp_path):
    names = model.model_parameters()
    assert {"gm1", "itail", "c1", "cc1", "cc2", "cgate", "vknee_n", "ispec", "cout", "cff"} <= names
    assert len(names) == 32
    empty = tmp_path / "empty.va"
    empty.write_text("module nothing; endmodule\n")
    with pytest.raises(model.ModelError):
        model.model_parameters(str(empty))


def test_bench_needs_its_environment():
    with pytest.raises(model.ModelError, match="SIGNOFF_"):
        model.Bench({"SIGNOFF_CORNER": "tt"})
