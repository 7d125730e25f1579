import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "doc"))
import plots  # noqa: E402

MARGINS = [61.5, 70.25, 66.0, 59.0, 52.5]


def stability_log(values):
    lines = ["Doing analysis at TEMP = 27.000000", "ugf = 3.2e+06", "pm_vfb_deg = 60"]
    for value in values:
        lines += [f"pm_deg = {value}", "ugf_mhz = 3.1", f"pm_vfb_deg = {value + 1}"]
    return "\n".join(lines) + "\n"


def test_margins_in_the_order_of_the_loop():
    assert plots.load_margins(stability_log(MARGINS)) == MARGINS
    assert plots.load_margins(stability_log(MARGINS[::-1])) == MARGINS[::-1]


@pytest.mark.parametrize("values", [MARGINS[:4], MARGINS + [60.0]])
def test_wrong_count_of_margins_fails(values):
    with pytest.raises(plots.PlotError):
        plots.load_margins(stability_log(values))


@pytest.mark.parametrize("text", ["pm_deg = sixty", "pm_deg = nan", "pm_deg = 1.0 2.0"])
def test_garbled_margin_fails(text):
    with pytest.raises(plots.PlotError):
        plots.figures(text, "pm_deg")


def test_spice_numbers():
    assert plots.spice_number("0.1m") == pytest.approx(1e-4)
    assert plots.spice_number("3m") == pytest.approx(3e-3)
    assert plots.spice_number("10meg") == pytest.approx(1e7)
    assert plots.spice_number("31u") == pytest.approx(31e-6)
    assert plots.spice_number("-2.5e-3") == pytest.approx(-2.5e-3)
    with pytest.raises(plots.PlotError):
        plots.spice_number("m3")


def test_load_from_the_deck():
    deck = "* title\nILOAD vout 0 pwl(0 0 5u 0 6u 0.1m 30u 0.1m 31u 3m 40u 3m 41u 0.1m)\n"
    times, values = plots.pwl_source(deck, "iload")
    assert np.interp([30.5e-6, 35e-6, 40.5e-6, 45e-6], times, values) == pytest.approx([1.55e-3, 3e-3, 1.55e-3, 1e-4])
    with pytest.raises(plots.PlotError):
        plots.pwl_source(deck, "ISTEP")
    with pytest.raises(plots.PlotError):
        plots.pwl_source("ILOAD vout 0 pwl(0 0 5u)\n", "ILOAD")


def test_psrr_is_input_over_output():
    assert plots.psrr_db([1e-3, 2e-6], [1e-5, 2e-6]) == pytest.approx([40.0, 0.0])
    with pytest.raises(plots.PlotError):
        plots.psrr_db([1e-3], [0.0])


def write_run(folder, log, deck=".param vdd=1.6\n.temp -40\n"):
    folder.mkdir()
    (folder / "run.sp").write_text(deck)
    (folder / "run.log").write_text(log)


def test_run_reads_its_supply_and_temperature(tmp_path):
    write_run(tmp_path / "ss_cold", stability_log(MARGINS), ".param vdd=3.3\n.temp 27\n.param vdd=1.6\n.temp -40\n")
    run = plots.Run(str(tmp_path / "ss_cold"))
    assert (run.vin, run.temp) == (1.6, -40.0)
    assert plots.label("ss_cold", run) == "ss_cold, -40 C, VIN 1.6 V"


def test_run_with_an_error_or_without_its_log_fails(tmp_path):
    write_run(tmp_path / "tt", "Error: operating point at TM1 0.3 V and 0 A is not regulating\n")
    with pytest.raises(plots.PlotError):
        plots.Run(str(tmp_path / "tt"))
    write_run(tmp_path / "ff_hot", "")
    (tmp_path / "ff_hot" / "run.log").unlink()
    with pytest.raises(plots.PlotError):
        plots.Run(str(tmp_path / "ff_hot"))


def test_error_figure_is_no_error_line(tmp_path):
    write_run(tmp_path / "tt", "error_mv = -0.25\nvfb_v = 0.999\n")
    assert plots.one_figure(plots.Run(str(tmp_path / "tt")).log, "error_mv") == -0.25
