import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

RTL = (ROOT / "rtl" / "ldo_ctrl.sv").read_text()
BENCH = ROOT / "tests" / "logic" / "ldo_ctrl_tb.sv"
needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not on PATH")


def test_summary_count():
    assert logic.parse_summary("FAIL x\nSUMMARY checks 152 failures 3\nbench.sv:84: $finish called\n") == 3
    assert logic.parse_summary("SUMMARY checks 152 failures 0\n") == 0


@pytest.mark.parametrize(
    "text",
    [
        "",
        "checks done\n",
        "SUMMARY checks 152 failures\n",
        "SUMMARY checks 152 failures -1\n",
        "SUMMARY checks 0 failures 0\n",
        "SUMMARY checks 2 failures 5\n",
        "SUMMARY checks 152 failures 0\nSUMMARY checks 152 failures 0\n",
    ],
)
def test_missing_or_garbled_summary_fails(text):
    with pytest.raises(logic.BenchError):
        logic.parse_summary(text)


def bench_on(tmp_path, monkeypatch, rtl):
    source = tmp_path / "ldo_ctrl.sv"
    source.write_text(rtl)
    monkeypatch.setattr(logic, "SOURCES", [source, BENCH])
    return logic.run(tmp_path / "work")


@needs_icarus
def test_clean_rtl_passes(tmp_path, monkeypatch):
    assert bench_on(tmp_path, monkeypatch, RTL) == 0


@needs_icarus
def test_swapped_test_mode_is_counted(tmp_path, monkeypatch):
    # BUF_ON from TM0 is wrong in modes 01 and 10 at every check with EN high
    rtl = RTL.replace("assign BUF_ON  = EN & TM1;", "assign BUF_ON  = EN & TM0;")
    assert rtl != RTL
    assert bench_on(tmp_path, monkeypatch, rtl) == 36


@needs_icarus
def test_unknown_output_in_reset_is_a_failure(tmp_path, monkeypatch):
    # EN low gives 0 only while TM0 is known, so the three reset checks with TM0 unknown fail
    rtl = RTL.replace("assign LOAD_ON = EN & TM0;", "assign LOAD_ON = EN ? TM0 : TM0 ^ TM0;")
    assert rtl != RTL
    assert bench_on(tmp_path, monkeypatch, rtl) == 3


@needs_icarus
def test_syntax_error_fails(tmp_path, monkeypatch):
    with pytest.raises(logic.BenchError, match="iverilog"):
        bench_on(tmp_path, monkeypatch, RTL.replace("endmodule", ""))


def test_missing_source_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic, "SOURCES", [tmp_path / "none.sv", BENCH])
    assert logic.main(["--work", str(tmp_path / "work")]) == 1
    assert "failures = 0" not in capsys.readouterr().out


def test_missing_tool_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic.main(["--work", str(tmp_path / "work")]) == 1
    assert "failures" not in capsys.readouterr().out
