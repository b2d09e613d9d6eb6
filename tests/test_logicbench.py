import shutil
from pathlib import Path

import pytest

from orapa60 import logicbench
from orapa60.logicbench import LogicBenchError

CASES = Path(__file__).parent / "cases" / "logicbench"
CLEAN = (CASES / "clean.log").read_text()
FAILING = (CASES / "failing.log").read_text()


def test_clean_log_reads_both_figures():
    assert logicbench.summary(CLEAN) == {"failures": 0, "cases": 112}


def test_failing_log_reads_the_count_not_the_fail_lines():
    assert logicbench.summary(FAILING) == {"failures": 3, "cases": 112}


@pytest.mark.parametrize("text", [
    CLEAN.replace("cases = 112\n", ""),
    CLEAN.replace("failures = 0\n", ""),
    CLEAN.replace("cases = 112\n", "cases = 112\ncases = 112\n"),
    CLEAN.replace("failures = 0\n", "failures = 0\nfailures = 1\n"),
    CLEAN.replace("cases = 112", "cases = 11two"),
    CLEAN.replace("failures = 0", "failures = -1"),
    CLEAN.replace("failures = 0", "failures=0"),
    CLEAN.replace("cases = 112", "cases = 0"),
    CLEAN.replace("failures = 0", "failures = 113"),
    "",
], ids=["no cases", "no failures", "cases twice", "failures twice", "garbled cases",
        "negative failures", "unspaced failures", "zero cases", "more failures than cases",
        "empty"])
def test_missing_or_garbled_summary_fails(text):
    with pytest.raises(LogicBenchError):
        logicbench.summary(text)


def test_log_cut_before_finish_fails():
    with pytest.raises(LogicBenchError, match="finish"):
        logicbench.summary(CLEAN.split("benches/")[0])


def test_fail_lines_must_agree_with_the_count():
    with pytest.raises(LogicBenchError):
        logicbench.summary("FAIL reset at power-up: channel 0\n" + CLEAN)
    with pytest.raises(LogicBenchError):
        logicbench.summary("\n".join(line for line in FAILING.splitlines()
                                     if not line.startswith("FAIL")))


@pytest.fixture
def icarus():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not on PATH")


def test_bench_runs_clean_on_the_design(icarus, tmp_path, capsys):
    assert logicbench.main(["--out", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert figures["failures"] == "0"
    assert int(figures["cases"]) > 100


def test_compile_error_exits_nonzero(icarus, tmp_path, monkeypatch, capsys):
    broken = tmp_path / "project"
    for source in (*logicbench.SOURCES, "rtl/tile_table.svh"):
        (broken / source).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(logicbench.ROOT / source, broken / source)
    design = broken / "rtl" / "tile_ctrl.sv"
    design.write_text(design.read_text().replace("endmodule", ""))
    monkeypatch.setattr(logicbench, "ROOT", broken)

    assert logicbench.main(["--out", str(tmp_path / "run")]) == 1
    assert capsys.readouterr().out == ""
