import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import run  # noqa: E402

SLACK = """slack slow setup 38.7350
slack slow hold 60.9885
slack fast setup 39.4166
slack fast hold 60.4223
"""

METRICS = {
    "5_1_grt": {"globalroute__design__violations": 0},
    "5_2_route": {"detailedroute__route__drc_errors": 2, "detailedroute__antenna__violating__nets": 1},
}


def test_worst_slack_over_corners_and_checks():
    worst, slacks = run.parse_slack(SLACK)
    assert worst == pytest.approx(38.735)
    assert len(slacks) == 4


def test_worst_slack_found_in_either_order_and_sign_kept():
    lines = SLACK.replace("slack fast hold 60.4223", "slack fast hold -0.2500").splitlines()
    assert run.parse_slack("\n".join(lines))[0] == pytest.approx(-0.25)
    assert run.parse_slack("\n".join(reversed(lines)))[0] == pytest.approx(-0.25)


@pytest.mark.parametrize(
    "text",
    [
        "",
        SLACK.replace("slack fast hold 60.4223\n", ""),
        SLACK + "unconstrained LOAD_ON\n",
        SLACK.replace("60.9885", "1e+30"),
        SLACK.replace("60.9885", "inf"),
        SLACK.replace("60.9885", "n/a"),
        SLACK + "worst slack 1.0\n",
    ],
)
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(run.FlowError):
        run.parse_slack(text)


def test_violations_add_up():
    assert run.count_violations(METRICS) == 3
    metrics = {stage: dict(values) for stage, values in METRICS.items()}
    metrics["5_1_grt"]["globalroute__design__violations"] = 4
    assert run.count_violations(metrics) == 7


@pytest.mark.parametrize(
    "stage, key, value",
    [
        ("5_2_route", "detailedroute__route__drc_errors", None),
        ("5_2_route", "detailedroute__route__drc_errors", "0"),
        ("5_2_route", "detailedroute__route__drc_errors", -1),
        ("5_1_grt", "globalroute__design__violations", False),
    ],
)
def test_missing_or_garbled_count_fails(stage, key, value):
    metrics = {name: dict(values) for name, values in METRICS.items()}
    if value is None:
        del metrics[stage][key]
    else:
        metrics[stage][key] = value
    with pytest.raises(run.FlowError):
        run.count_violations(metrics)
    with pytest.raises(run.FlowError):
        run.count_violations({"5_2_route": METRICS["5_2_route"]})


def write_work(work, drc_listed):
    results = work / "results" / run.STAGE
    reports = work / "reports" / run.STAGE
    logs = work / "logs" / run.STAGE
    for folder in (results, reports, logs):
        folder.mkdir(parents=True)
    (results / "6_final.v").write_text("module ldo_ctrl; endmodule\n")
    (reports / "6_slack.txt").write_text(SLACK)
    entry = "violation type: Short\n    srcs: net1 net2\n    bbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n"
    (reports / "5_route_drc.rpt").write_text(entry * drc_listed)
    for stage, values in METRICS.items():
        (logs / f"{stage}.json").write_text(json.dumps(values))
    return reports


def test_figures_from_a_work_folder(tmp_path):
    write_work(tmp_path, 2)
    worst, _, violations = run.read_figures(tmp_path)
    assert worst == pytest.approx(38.735)
    assert violations == 3


def test_drc_report_that_disagrees_fails(tmp_path):
    write_work(tmp_path, 1)
    with pytest.raises(run.FlowError, match="DRC report"):
        run.read_figures(tmp_path)


def test_missing_report_fails(tmp_path):
    reports = write_work(tmp_path, 2)
    (reports / "6_slack.txt").unlink()
    with pytest.raises(run.FlowError, match="missing"):
        run.read_figures(tmp_path)


def test_missing_flow_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    assert run.main(["--work", str(tmp_path / "work")]) == 1
    assert "=" not in capsys.readouterr().out
