import os
import shutil
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "doc"))
import results  # noqa: E402

CASE = os.path.join("tests", "cases", "results")


def rows(tmp_path=None, folder=None):
    os.chdir(ROOT)
    run = folder or os.path.join(CASE, "run")
    text = results.table(os.path.join(CASE, "case.toml"), run, "extracted core",
                         pending=os.path.join(CASE, "pending"))
    table = {}
    for line in text.splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        table[cells[0]] = cells
    return table


def test_lowest_and_highest_with_where():
    margin = rows()["Phase margin"]
    assert margin[3:7] == ["52.25", "ss_cold sample 2", "70", "ff_hot sample 3"]
    assert margin[7] == "met"


def test_order_of_the_values_does_not_matter(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(os.path.join(ROOT, CASE, "run"), folder)
    values = folder / "spec" / "values.csv"
    lines = values.read_text().splitlines()
    values.write_text("\n".join([lines[0]] + list(reversed(lines[1:]))) + "\n")
    assert rows(folder=str(folder))["Phase margin"][3:7] == ["52.25", "ss_cold sample 2", "70", "ff_hot sample 3"]


def test_stretch_row_missed_and_pending_rows_open():
    found = rows()
    assert found["Ripple rejection (stretch)"][7] == "missed (stretch)"
    assert found["Node spread"][7] == "open, pending"
    assert found["Model agreement"][3] == "" and found["Model agreement"][7] == "open, pending"


def test_garbled_value_fails(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(os.path.join(ROOT, CASE, "run"), folder)
    values = folder / "spec" / "values.csv"
    values.write_text(values.read_text().replace("61.5", "sixty"))
    with pytest.raises(results.ResultsError):
        rows(folder=str(folder))


def test_missing_report_fails(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(os.path.join(ROOT, CASE, "run"), folder)
    (folder / "report.json").unlink()
    with pytest.raises(OSError):
        rows(folder=str(folder))


def test_report_without_spec_check_fails(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(os.path.join(ROOT, CASE, "run"), folder)
    (folder / "report.json").write_text('{"checks": {}}')
    with pytest.raises(results.ResultsError):
        rows(folder=str(folder))


def test_source_follows_the_bench_of_the_figure():
    assert results.row_source({"figure": "stability.pm_deg"}, "extracted core") == "extracted core"
    assert results.row_source({"figure": "model.undershoot_error_pct"}, "extracted core").startswith("Verilog-A model")
    assert results.row_source({"figure": "logic.failures"}, "extracted core") == "RTL in Icarus"
    assert results.row_source({"figure": "flow.worst_slack_ns"}, "schematic").startswith("routed netlist")
    assert rows()["Phase margin"][8] == "extracted core"
