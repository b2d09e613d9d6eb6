"""Electrical characteristics table of doc/datasheet.md, written from a sign-off run."""

import argparse
import csv
import hashlib
import json
import re
import subprocess
import sys
from pathlib import Path

from orapa60.touchstone import CORNERS, ROOT, RUN

DATASHEET = ROOT / "doc" / "datasheet.md"
START = "<!-- characteristics: written by `make datasheet` from the sign-off run; edit orapa60/characteristics.py -->"
END = "<!-- end of characteristics -->"

# parameter, condition, source, unit, specification; a source is ("row", NAME), read from
# spec/values.csv, or ("bench", BENCH, FIGURE), read from each corner's printed figures
ROWS = (
    ("Power gain", "60 GHz, -30 dBm available, transient", ("row", "function"), "dB", "at least 14"),
    ("S21", "60 GHz, returns and lines at half and twice", ("row", "s21"), "dB", "at least 14"),
    ("S21 over mismatch", "20 samples each at tt and slow_hot", ("row", "s21_mismatch"), "dB",
     "at least 14"),
    ("S21", "57 GHz, nominal returns and lines", ("bench", "sparam", "s21_57_db"), "dB",
     "no limit"),
    ("S21", "64 GHz, nominal returns and lines", ("bench", "sparam", "s21_64_db"), "dB",
     "no limit"),
    ("S21 peak frequency", "1 to 120 GHz, nominal returns and lines",
     ("bench", "sparam", "s21_peak_ghz"), "GHz", "no limit"),
    ("S11", "57 to 64 GHz, worst", ("row", "s11"), "dB", "at most -7"),
    ("S22", "57 to 64 GHz, worst", ("row", "s22"), "dB", "at most -7"),
    ("Rollett K", "1 to 120 GHz, least", ("row", "rollett_k"), "", "above 1"),
    ("abs(delta)", "1 to 120 GHz, largest", ("row", "delta"), "", "below 1"),
    ("OP1dB", "60 GHz, eight-level sweep", ("row", "op1db"), "dBm", "at least 3"),
    ("Psat", "largest output of the sweep", ("bench", "compression", "psat_dbm"), "dBm",
     "at least 8 at tt (stretch)"),
    ("Peak PAE", "same sweep", ("bench", "compression", "pae_peak_pct"), "%",
     "at least 8 at the slow corners"),
    ("PAE at 6 dB back-off", "same sweep", ("row", "pae_backoff"), "%", "at least 3 (stretch)"),
    ("DC power", "undriven", ("bench", "idle", "pdc_mw"), "mW", "at most 70 at tt"),
    ("Input stage current", "undriven, share of 6 x IREF", ("bench", "idle", "ic_input_ratio_pct"),
     "%", "95 to 105 (aim, stretch)"),
    ("Driver stage current", "undriven, share of 18 x IREF",
     ("bench", "idle", "ic_driver_ratio_pct"), "%", "95 to 105 (aim, stretch)"),
    ("Output stage current", "undriven, share of 18 x IREF",
     ("bench", "idle", "ic_output_ratio_pct"), "%", "95 to 105 (aim, stretch)"),
    ("Output power, undriven", "after a supply step", ("row", "idle_output"), "dBm",
     "at most -40"),
    ("Collector peak", "output devices, over the sweep", ("row", "collector_peak"), "V",
     "at most 3.8 (BVcbo, least)"),
    ("Collector-base peak", "output devices, over the sweep",
     ("bench", "compression", "vcb_peak_v"), "V", "no limit"),
    ("Collector-emitter peak", "output devices, over the sweep",
     ("bench", "compression", "vce_peak_v"), "V", "no limit"),
    ("Junction rise", "output devices, over the sweep", ("row", "junction_rise"), "K",
     "at most 20"),
    ("Junction rise", "driver devices, over the sweep",
     ("bench", "compression", "tj_rise_driver_k"), "K", "no limit"),
    ("Output base current", "least over the sweep", ("row", "output_base_current"), "uA",
     "at least 0"),
    ("Output base current", "top level of the sweep", ("bench", "compression", "ib_out_top_ua"),
     "uA", "no limit"),
    ("Model OP1dB less the transistors'", "block testbenches at each corner",
     ("row", "model_error_corners"), "dB", "within 1 at tt"),
    ("Standby current", "VCC, EN low, IREF source running", ("row", "standby_current"), "uA",
     "at most 10 (goal 1)"),
    ("Power-down current", "VCC and the source's output device, EN low, source stopped",
     ("row", "powerdown_current"), "uA", "at most 10 (goal 1)"),
    ("Wake-up time", "EN rise to 0.5 dB and 5 degrees of settled, -30 dBm and input 1 dB level",
     ("row", "wakeup_time"), "ns", "at most 10 (goal 2)"),
    ("Turn-off time", "EN fall to 30 dB down, same levels", ("row", "turnoff_time"), "ns",
     "at most 10 (goal 1)"),
    ("S21 in standby", "57 to 64 GHz, largest", ("row", "standby_isolation"), "dB",
     "at most -20 (goal -30)"),
    ("Output power, undriven", "from 6 ns after an EN rise", ("row", "idle_output_after_en"),
     "dBm", "at most -40"),
    ("Collector peak", "output devices through the EN edges, up to full drive",
     ("row", "edge_collector_peak"), "V", "at most 3.8 (BVcbo, least)"),
    ("Stage current per emitter", "one-period mean through the EN edges, up to full drive",
     ("row", "edge_collector_current"), "mA", "at most 3.5"),
    ("Output base current", "after an EN rise, from 90 % of the settled stage current",
     ("row", "edge_output_base_current"), "uA", "at least 0"),
    ("Output base current", "while the output stage ramps up after an EN rise",
     ("row", "edge_output_base_ramp"), "uA", "no limit"),
    ("Wake-up from power-down", "IREF source started with EN, -30 dBm, tt only",
     ("row", "wakeup_from_powerdown"), "ns", "no limit"),
)


class CharacteristicsError(ValueError):
    pass


def read_values(run):
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise CharacteristicsError(f"{path} is missing: run `make signoff` first")
    values = {}
    with path.open(newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                values.setdefault(record["row"], []).append((record["where"], float(record["value"])))
            except (KeyError, ValueError, TypeError):
                raise CharacteristicsError(f"{path}: garbled record {record}")
    return values


def printed_figure(run, bench, corner, name):
    folder = run / "spec" / bench / corner
    for log in ("post.log", "command.log", "run.log"):
        path = folder / log
        if path.is_file():
            match = re.search(rf"^{re.escape(name)} = (\S+)$", path.read_text(errors="replace"),
                              re.MULTILINE)
            if match:
                return float(match[1])
    raise CharacteristicsError(f"{name} is not printed in {folder}")


def spread(run, values, source):
    """(least, typical at tt or None, greatest) of one source over the corners or samples."""
    if source[0] == "bench":
        found = {corner: printed_figure(run, source[1], corner, source[2]) for corner in CORNERS}
    else:
        if source[1] not in values:
            raise CharacteristicsError(f"row {source[1]} is not in the run's values")
        found = dict(values[source[1]])
    if not found:
        raise CharacteristicsError(f"{source} has no value")
    return min(found.values()), found.get("tt"), max(found.values())


def number(value):
    if value is None:
        return ""
    return f"{value:.3g}" if abs(value) < 10 else f"{value:.1f}"


def revision(run):
    """Revision whose design files the run read, from the checksums in its report."""
    report = json.loads((run / "report.json").read_text())
    changed = []
    for name, digest in report.get("inputs", {}).items():
        path = ROOT / name
        if name.startswith("build/") or not path.is_file():
            continue
        if hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    if changed:
        raise CharacteristicsError(f"the run read other versions of {', '.join(changed)}: "
                                   f"run `make signoff` again")
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True).stdout.strip()
    return head or "unknown", report.get("verdict", "unknown")


def table(run):
    values = read_values(run)
    head, verdict = revision(run)
    lines = [f"From the `make signoff` run of revision {head} (verdict {verdict}), on the "
             "extracted core. Min and max are over the five corners, or over the mismatch "
             "samples where the condition says so, and typ is tt.", "",
             "| Parameter | Condition | Min | Typ | Max | Unit | Specification |",
             "|---|---|---|---|---|---|---|"]
    for parameter, condition, source, unit, limit in ROWS:
        least, typical, greatest = spread(run, values, source)
        lines.append(f"| {parameter} | {condition} | {number(least)} | {number(typical)} | "
                     f"{number(greatest)} | {unit} | {limit} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m orapa60.characteristics")
    parser.add_argument("--run", type=Path, default=RUN)
    parser.add_argument("--datasheet", type=Path, default=DATASHEET)
    args = parser.parse_args(argv)
    try:
        text = args.datasheet.read_text()
        if text.count(START) != 1 or text.count(END) != 1 or text.index(START) > text.index(END):
            raise CharacteristicsError(f"{args.datasheet} must hold the two markers once each")
        lines = table(args.run)
    except (CharacteristicsError, OSError, json.JSONDecodeError) as error:
        print(f"orapa60.characteristics: {error}", file=sys.stderr)
        return 1
    before, rest = text.split(START)
    _, after = rest.split(END)
    args.datasheet.write_text(before + START + "\n" + "\n".join(lines) + "\n" + END + after)
    print(args.datasheet)
    return 0


if __name__ == "__main__":
    sys.exit(main())
