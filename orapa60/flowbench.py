"""Flow testbench: tile_ctrl through the OpenROAD flow and its KLayout DRC, python3 -m orapa60.flowbench."""

import json
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from orapa60 import logicbench

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "flow/tile_ctrl/config.mk"
DESIGN = "tile_ctrl"
PLATFORM = "ihp-sg13g2"
VARIANT = "base"
CORNERS = ("slow", "fast")
NUM_CORES = 2
TIMEOUT_S = 900

# The KLayout deck's density group (its densityRules switch): global and 800 um window
# coverage of Activ, GatPoly and the metals. These hold over a whole chip after its fill, so a
# block's own count of them is reported apart and not added to its DRC count.
DENSITY_RULES = frozenset(
    ["AFil.g/g1", "AFil.g2/g3", "GFil.g", "TM1.c/d", "TM2.c/d", "LBE.i"]
    + [f"M{level}.j/k" for level in range(1, 6)]
    + [f"M{level}Fil.h/k" for level in range(1, 6)])


class FlowBenchError(RuntimeError):
    pass


def corner_slack(text):
    """Worst setup and hold slack (ns) over the corners, from 6_corner_slack.rpt."""
    slack = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"(\w+) (setup|hold)_slack_ns (-?\d+(?:\.\d+)?)", line.strip())
        if match is None:
            raise FlowBenchError(f"unreadable slack line: {line!r}")
        key = (match[1], match[2])
        if key in slack:
            raise FlowBenchError(f"{match[2]} slack given twice for corner {match[1]}")
        slack[key] = float(match[3])
    missing = [f"{corner} {check}" for corner in CORNERS for check in ("setup", "hold")
               if (corner, check) not in slack]
    if missing:
        raise FlowBenchError(f"no slack for {', '.join(missing)}")
    unknown = sorted({corner for corner, _ in slack} - set(CORNERS))
    if unknown:
        raise FlowBenchError(f"slack for unknown corners {', '.join(unknown)}")
    return (min(slack[corner, "setup"] for corner in CORNERS),
            min(slack[corner, "hold"] for corner in CORNERS))


def route_violations(log):
    """The detailed router's violation count after its last iteration, from 5_2_route.log."""
    lines = log.splitlines()
    complete = [number for number, line in enumerate(lines) if "[INFO DRT-0198]" in line]
    if not complete:
        raise FlowBenchError("the router's log has no 'Complete detail routing'")
    counts = [line for line in lines[:complete[-1]] if "[INFO DRT-0199]" in line]
    if not counts:
        raise FlowBenchError("the router's log gives no violation count")
    match = re.fullmatch(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", counts[-1].strip())
    if match is None:
        raise FlowBenchError(f"unreadable violation count: {counts[-1]!r}")
    return int(match[1])


def klayout_violations(lyrdb, log):
    """Violations in the KLayout report outside and inside the density group.

    The count must agree with the deck's own total in its log.
    """
    try:
        root = ElementTree.fromstring(lyrdb)
    except ElementTree.ParseError as error:
        raise FlowBenchError(f"unreadable KLayout report: {error}") from error
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowBenchError("the KLayout report has no items")
    total = density = 0
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").strip().strip("'")
        multiplicity = (item.findtext("multiplicity") or "1").strip()
        if not rule or not multiplicity.isdigit():
            raise FlowBenchError("a KLayout item with no rule or count")
        total += int(multiplicity)
        density += int(multiplicity) if rule in DENSITY_RULES else 0

    totals = re.findall(r"^Number of DRC errors: (\d+)\s*$", log, re.M)
    if len(totals) != 1:
        raise FlowBenchError(f"expected one 'Number of DRC errors' line in the DRC log, found {len(totals)}")
    if int(totals[0]) != total:
        raise FlowBenchError(f"the DRC log counts {totals[0]} errors, the report holds {total}")
    return total - density, density


def design_size(metrics):
    """Standard cell count and area (um2) after the final report, from 6_report.json."""
    try:
        values = json.loads(metrics)
        return (int(values["finish__design__instance__count__stdcell"]),
                float(values["finish__design__instance__area__stdcell"]))
    except (ValueError, KeyError, TypeError) as error:
        raise FlowBenchError(f"unreadable final metrics: {error!r}") from error


def read(path):
    if not path.is_file():
        raise FlowBenchError(f"missing {path}")
    return path.read_text(errors="replace")


def make(work, targets, log):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowBenchError(f"$FLOW_HOME does not hold the flow's Makefile ({flow_home!r})")
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={ROOT / CONFIG}",
               f"WORK_HOME={work}", f"FLOW_VARIANT={VARIANT}", f"NUM_CORES={NUM_CORES}", *targets]
    with open(log, "w") as out:
        try:
            done = subprocess.run(command, cwd=work, stdout=out, stderr=subprocess.STDOUT,
                                  timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired as timeout:
            raise FlowBenchError(f"the flow ran past {TIMEOUT_S} s, see {log}") from timeout
    if done.returncode != 0:
        raise FlowBenchError(f"the flow stopped with status {done.returncode}, see {log}")


def figures(work):
    """Every figure from the flow's reports under work."""
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    setup, hold = corner_slack(read(reports / "6_corner_slack.rpt"))
    route = route_violations(read(logs / "5_2_route.log"))
    klayout, density = klayout_violations(read(reports / "6_drc.lyrdb"), read(logs / "6_drc.log"))
    cells, area = design_size(read(logs / "6_report.json"))
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "route_drc": route,
            "klayout_drc": klayout, "drc": route + klayout, "density_drc": density,
            "cells": cells, "area_um2": area}


def main(argv=None):
    parser, args = logicbench.run_folder_arguments(__doc__, argv)
    # A fresh run every time, because the flow's make would keep steps whose inputs it does not
    # track. The folder is removed first, so it must not lie among the project's own files.
    work = args.out.resolve() / "orfs"
    if work.is_relative_to(ROOT) and not work.is_relative_to(ROOT / "build"):
        parser.error(f"{work} lies in the project outside build/")
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    start = time.monotonic()
    try:
        make(work, ["finish", "drc"], work / "flow.log")
        values = figures(work)
    except FlowBenchError as error:
        print(f"flowbench: {error}", file=sys.stderr)
        return 1
    print(f"flowbench: flow and DRC took {time.monotonic() - start:.0f} s", file=sys.stderr)

    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
