import shutil
from pathlib import Path

import pytest

from orapa60 import flowbench
from orapa60.flowbench import FlowBenchError

CASES = Path(__file__).parent / "cases" / "flowbench"
SLACK = (CASES / "6_corner_slack.rpt").read_text()
ROUTE = (CASES / "5_2_route.log").read_text()
# the DRC report case is hand-written XML in KLayout's report form; the flow names it 6_drc.lyrdb
DRC_REPORT_CASE = "drc_report.xml"
LYRDB = (CASES / DRC_REPORT_CASE).read_text()
DRC_LOG = (CASES / "6_drc.log").read_text()
METRICS = (CASES / "6_report.json").read_text()


def test_slack_takes_the_worst_corner_of_each_check():
    # setup is worst at fast and hold at slow in the case file
    assert flowbench.corner_slack(SLACK) == (4.8418, 0.1257)


def test_slack_worst_in_the_other_order():
    swapped = SLACK.replace("slow", "other").replace("fast", "slow").replace("other", "fast")
    assert flowbench.corner_slack(swapped) == (4.8418, 0.1257)
    lines = SLACK.splitlines()
    assert flowbench.corner_slack("\n".join(reversed(lines))) == (4.8418, 0.1257)


def test_negative_slack_is_kept():
    text = SLACK.replace("fast setup_slack_ns 4.8418", "fast setup_slack_ns -0.0312")
    assert flowbench.corner_slack(text) == (-0.0312, 0.1257)


@pytest.mark.parametrize("text", [
    SLACK.replace("fast hold_slack_ns 0.3729\n", ""),
    SLACK.replace("slow setup_slack_ns 4.8957\n", ""),
    SLACK + "slow hold_slack_ns 0.2000\n",
    SLACK + "typical setup_slack_ns 5.0000\n",
    SLACK.replace("0.1257", "0.12x7"),
    SLACK.replace("0.1257", "nan"),
    SLACK + "worst slack max 4.84\n",
    "",
], ids=["no fast hold", "no slow setup", "twice", "unknown corner", "garbled number", "nan",
        "stray line", "empty"])
def test_slack_report_missing_or_garbled_fails(text):
    with pytest.raises(FlowBenchError):
        flowbench.corner_slack(text)


def test_route_count_is_the_last_iteration():
    assert flowbench.route_violations(ROUTE) == 2
    clean = ROUTE.replace("Number of violations = 2.", "Number of violations = 0.")
    assert flowbench.route_violations(clean) == 0


@pytest.mark.parametrize("text", [
    ROUTE.split("[INFO DRT-0198]")[0],
    ROUTE.replace("Number of violations = 2.", "Number of violations = two."),
    "\n".join(line for line in ROUTE.splitlines() if "DRT-0199" not in line),
    "",
], ids=["cut before the end", "garbled count", "no count", "empty"])
def test_route_log_missing_or_garbled_fails(text):
    with pytest.raises(FlowBenchError):
        flowbench.route_violations(text)


def test_klayout_splits_density_from_the_rest():
    # two M2.b spacing errors, and one Metal1 and one GatPoly density error
    assert flowbench.klayout_violations(LYRDB, DRC_LOG) == (2, 2)


def test_klayout_counts_multiplicity():
    text = LYRDB.replace("<multiplicity>1</multiplicity>", "<multiplicity>3</multiplicity>", 2)
    log = DRC_LOG.replace("Number of DRC errors: 4", "Number of DRC errors: 8")
    assert flowbench.klayout_violations(text, log) == (4, 4)


def test_klayout_clean_report():
    start, end = LYRDB.index("<items>"), LYRDB.index("</items>")
    empty = LYRDB[:start] + "<items>\n " + LYRDB[end:]
    log = DRC_LOG.replace("Number of DRC errors: 4", "Number of DRC errors: 0")
    assert flowbench.klayout_violations(empty, log) == (0, 0)


@pytest.mark.parametrize("text, log", [
    (LYRDB, DRC_LOG.replace("Number of DRC errors: 4", "Number of DRC errors: 3")),
    (LYRDB, DRC_LOG.replace("Number of DRC errors: 4\n", "")),
    (LYRDB[:len(LYRDB) // 2], DRC_LOG),
    (LYRDB.replace("<items>", "<things>").replace("</items>", "</things>"), DRC_LOG),
    (LYRDB.replace("<category>'M2.b'</category>", "", 1), DRC_LOG),
    ("", DRC_LOG),
], ids=["totals disagree", "no total", "cut report", "no items", "item with no rule", "empty"])
def test_klayout_report_missing_or_garbled_fails(text, log):
    with pytest.raises(FlowBenchError):
        flowbench.klayout_violations(text, log)


def test_design_size():
    assert flowbench.design_size(METRICS) == (523, 9433.07)
    with pytest.raises(FlowBenchError):
        flowbench.design_size(METRICS.replace("finish__design__instance__count__stdcell", "count"))
    with pytest.raises(FlowBenchError):
        flowbench.design_size(METRICS[:40])


def flow_tree(root):
    """The flow's report and log folders, filled from the case files."""
    reports = root / "reports" / flowbench.PLATFORM / flowbench.DESIGN / flowbench.VARIANT
    logs = root / "logs" / flowbench.PLATFORM / flowbench.DESIGN / flowbench.VARIANT
    for folder, names in ((reports, ["6_corner_slack.rpt", "6_drc.lyrdb"]),
                          (logs, ["5_2_route.log", "6_drc.log", "6_report.json"])):
        folder.mkdir(parents=True)
        for name in names:
            source = DRC_REPORT_CASE if name == "6_drc.lyrdb" else name
            shutil.copy(CASES / source, folder / name)
    return reports, logs


def test_figures_from_a_whole_tree(tmp_path):
    flow_tree(tmp_path)
    assert flowbench.figures(tmp_path) == {
        "setup_slack_ns": 4.8418, "hold_slack_ns": 0.1257, "route_drc": 2, "klayout_drc": 2,
        "drc": 4, "density_drc": 2, "cells": 523, "area_um2": 9433.07}


@pytest.mark.parametrize("name", ["6_corner_slack.rpt", "6_drc.lyrdb", "5_2_route.log",
                                  "6_drc.log", "6_report.json"])
def test_figures_fail_on_a_missing_report(tmp_path, name):
    reports, logs = flow_tree(tmp_path)
    for folder in (reports, logs):
        (folder / name).unlink(missing_ok=True)
    with pytest.raises(FlowBenchError, match="missing"):
        flowbench.figures(tmp_path)


def test_main_fails_without_the_flow(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nowhere"))
    assert flowbench.main(["--out", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_main_keeps_out_of_the_project_files(monkeypatch):
    monkeypatch.setenv("FLOW_HOME", "/nowhere")
    with pytest.raises(SystemExit):
        flowbench.main(["--out", str(flowbench.ROOT)])
    assert (flowbench.ROOT / "flow" / "tile_ctrl" / "config.mk").is_file()
