import os
import shutil
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "doc"))
import datasheet_table  # noqa: E402
from results import ResultsError  # noqa: E402

CASE = os.path.join("tests", "cases", "datasheet")


def copy_run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(os.path.join(ROOT, CASE, "run"), folder)
    return folder


def rows(folder=None, commit="a1fc222"):
    os.chdir(ROOT)
    text = datasheet_table.table(os.path.join(CASE, "case.toml"), str(folder or os.path.join(CASE, "run")), commit,
                                 "extracted core", pending=os.path.join(CASE, "pending"))
    lines = text.splitlines()
    table = {}
    for line in lines[2:-2]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        table[cells[0]] = cells[3:]
    return table, lines[-1]


def test_samples_give_the_mean_and_the_extremes_their_places():
    found, _ = rows()
    assert found["Phase margin"] == ["50.5", "ss_cold vdd=1.6 sample 1", "63", "tt mean of 2 samples (4 values) at vdd=1.6",
                                     "71.25", "ff_hot vdd=3.6 sample 2", "met"]


def test_three_sigma_points_give_their_midpoints():
    found, _ = rows()
    assert found["Readout error"] == ["-6.25", "ff_hot vdd=1.6, 3sigma of 30 samples", "0.75",
                                      "tt mean of 30 samples at vdd=1.6 and vdd=3.6",
                                      "6.5", "ss_cold vdd=3.6, 3sigma of 30 samples", "met"]


def test_nominal_rows():
    found, _ = rows()
    assert found["Test load"] == ["2.9", "ss_cold", "3", "tt nominal", "3.1", "ff_hot", "met"]
    assert found["Buffer margin"][2:4] == ["68", "tt nominal, mean at vdd=1.6 and vdd=3.6"]
    assert found["Cold-corner row"] == ["1.25", "ff_hot", "", "no tt run", "1.5", "ss_cold", "met"]
    assert found["Model agreement"] == ["", "", "", "", "", "", "open, pending"]


def test_the_run_is_named_under_the_table():
    _, line = rows()
    assert line == f"From `{os.path.join(CASE, 'case.toml')}`, run folder `{os.path.join(CASE, 'run')}`, " \
                   "commit a1fc222 (extracted core)."


def test_order_of_the_values_does_not_matter(tmp_path):
    folder = copy_run(tmp_path)
    values = folder / "spec" / "values.csv"
    lines = values.read_text().splitlines()
    values.write_text("\n".join([lines[0]] + list(reversed(lines[1:]))) + "\n")
    assert rows(folder)[0] == rows()[0]


@pytest.mark.parametrize("old, new", [
    ("71.25", "seventy"),
    ("tt vdd=1.6 sample 2", "tt vdd=1.6 sampel 2"),
    ('"tt vdd=3.6, 3sigma of 30 samples",4.0', '"tt vdd=1.6, 3sigma of 30 samples",4.0'),
    ("cold,ff_hot", "colder,ff_hot"),
])
def test_garbled_values_fail(tmp_path, old, new):
    folder = copy_run(tmp_path)
    values = folder / "spec" / "values.csv"
    assert old in values.read_text()
    values.write_text(values.read_text().replace(old, new, 1))
    with pytest.raises(ResultsError):
        rows(folder)


def test_missing_values_fail(tmp_path):
    folder = copy_run(tmp_path)
    (folder / "spec" / "values.csv").unlink()
    with pytest.raises(OSError):
        rows(folder)


def test_commit_must_be_a_hash():
    with pytest.raises(ResultsError):
        rows(commit="main")
