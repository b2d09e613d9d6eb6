#!/usr/bin/env python3
"""Crossing runs of orapa60 outside CI, recorded in doc/crossings.md."""

import os
import re
import shutil
import signal
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/orapa60.toml"
COPIES = Path("build/crossings")
DOC = ROOT / "doc" / "crossings.md"
WORKERS = 3
TIMEOUT_S = 900
R7_MOVE_DB = 0.5
RETURN_SCALES = [1, 2, 3, 4, 6, 8, 12, 16, 24]

SHOWN = {
    "sparam": ["s21_db", "s11_max_db", "s22_max_db", "k_min", "delta_max"],
    "idle": ["pdc_mw", "pout_dbm", "ic_input_ma", "ic_driver_ma", "ic_output_ma"],
    "compression": ["op1db_dbm", "pae_peak_pct", "ib_out_min_ua"],
}
NOMINAL = ["s21_db", "s11_max_db", "s22_max_db", "k_min", "delta_max"]


@dataclass
class Edit:
    changes: list               # (path, function of the file's text that returns the new text)
    netlist: str                # file of the run folder that must show the edit
    expect: str                 # regular expression that the edited line matches there
    build: list = field(default_factory=list)
    new: str = ""


@dataclass
class Run:
    case: str
    corner: str
    bench: str
    edit: Edit = None
    nominal: bool = False
    at: str = ""
    netlist: str = ""
    figures: dict = field(default_factory=dict)
    nominal_figures: dict = field(default_factory=dict)
    rows: list = field(default_factory=list)
    failure: str = ""

    @property
    def root(self):
        return ROOT / COPIES / self.case if self.edit else ROOT

    @property
    def command(self):
        text = " ".join(self.arguments)
        return f"cd {COPIES / self.case} && {text}" if self.edit else text

    @property
    def arguments(self):
        extra = ["--at", self.at] if self.at else []
        return ["signoff", "sim", CONFIG, self.bench, "--corner", self.corner,
                "--samples", "0", "-j", "1", "--out", str(self.out)] + extra

    @property
    def out(self):
        if self.edit:
            return Path("build/runs") / f"{self.corner}.{self.bench}"
        return COPIES / "runs" / f"{self.case}.{self.corner}.{self.bench}"


# edits made on a copy

def halved(pattern, render, missing):
    """An edit that halves the number in the pattern's last group."""
    def change(text):
        match = re.search(pattern, text, flags=re.M)
        if not match:
            raise ValueError(missing)
        return text.replace(match[0], render(match[1], float(match[2]) / 2))
    return change


def halve_capacitor(stage):
    """Cd of one stage at half its area, in the schematic and in the layout script alike.

    Only l (along y) is halved, because the layout lands the supply strips and the
    reference's emitter on the plates' fixed edges."""
    schematic = halved(rf"^(XCd{stage} \S+ \S+ cap_cmim w=[0-9.]+u) l=([0-9.]+)u",
                       lambda head, half: f"{head} l={half:.2f}u",
                       f"XCd{stage} with w= and l= in um is not in the schematic")
    layout = halved(rf"^(CD{stage} = \([0-9.]+), ([0-9.]+)\)",
                    lambda head, half: f"{head}, {half:.2f})",
                    f"CD{stage} is not in the layout script")
    return Edit([("spice/pa_bias.spice", schematic), ("layout/orapa60_core.py", layout)],
                "cells.spice", r"cap_cmim", build=["make", "layout"])


def double_return(stage):
    """One emitter return at twice its estimated inductance."""
    def change(text):
        match = re.search(rf"\bret_l{stage}=([0-9.]+)", text)
        if not match:
            raise ValueError(f"ret_l{stage} is not in spice/orapa60_top.spice")
        return text.replace(match[0], f"ret_l{stage}={2 * float(match[1]):g}")

    return Edit([("spice/orapa60_top.spice", change)], "run.sp", rf"\bret_l{stage}=")


def cases():
    runs = []
    every = ("sparam", "idle", "compression")
    small = ("sparam", "idle")
    for corner, benches in [("slow_cold", every), ("fast_hot_low", every),
                            ("fast_slow_low", every), ("fast_slow_high", small),
                            ("slow_fast_low", every), ("slow_fast_high", small)]:
        runs += [Run(corner, corner, bench) for bench in benches]
    for corner in ("tt", "fast_cold"):
        runs += [Run("unchanged", corner, bench) for bench in small]
    for stage in (1, 2, 3):
        edit = halve_capacitor(stage)
        for corner in ("tt", "fast_cold"):
            for bench in small:
                runs.append(Run(f"cd{stage}_half", corner, bench, edit))
    for stage in (1, 2, 3):
        edit = double_return(stage)
        for corner in ("tt", "fast_cold"):
            runs.append(Run(f"lr{stage}_double", corner, "sparam", edit, nominal=True))
    for scale in RETURN_SCALES[1:]:
        runs.append(Run(f"returns_x{scale}", "fast_cold", "sparam", at=f"ret_scale={float(scale)}"))
    return runs


# configuration

def load_config(path, seen=None):
    seen = seen or set()
    if path in seen:
        raise ValueError(f"{path} includes itself")
    seen.add(path)
    with open(ROOT / path, "rb") as handle:
        data = tomllib.load(handle)
    corners, specs = [], []
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        more_corners, more_specs = load_config(name, seen)
        corners += more_corners
        specs += more_specs
    return corners + data.get("corner", []), specs + data.get("spec", [])


def settings(corner):
    parts = [corner["process"]]
    parts += [f"{key} {corner[key]}" for key in ("hbt", "res", "cap") if key in corner]
    parts += [f"{corner['vdd']:g} V", f"{corner['temp']:g} C"]
    return ", ".join(parts)


# copies

def tracked_files():
    listing = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True,
                             check=True).stdout.decode()
    return [name for name in listing.split("\0") if name]


def make_copy(case, edit):
    target = ROOT / COPIES / case
    shutil.rmtree(target, ignore_errors=True)
    names = tracked_files() + [str(path.relative_to(ROOT))
                               for path in (ROOT / "crossings").glob("*") if path.is_file()]
    for name in set(names):
        source = ROOT / name
        if source.is_file():
            (target / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target / name)
    if (ROOT / "build/gds").is_dir():
        shutil.copytree(ROOT / "build/gds", target / "build/gds")

    described = []
    for name, change in edit.changes:
        path = target / name
        before = path.read_text()
        after = change(before)
        if after == before:
            raise ValueError(f"the edit left {name} unchanged")
        path.write_text(after)
        old = set(before.splitlines())
        described += [line.strip() for line in after.splitlines() if line not in old]
    edit.new = "; ".join(described)
    if edit.build:
        subprocess.run(edit.build, cwd=target, check=True, capture_output=True)


# running

def environment():
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    venv = ROOT / "build/venv/bin"
    if venv.is_dir():
        env["PATH"] = f"{venv}{os.pathsep}{env.get('PATH', '')}"
    return env


def execute(arguments, cwd, env):
    # signoff starts ngspice in the same session, so a time-out ends the whole group
    process = subprocess.Popen(arguments, cwd=cwd, env=env, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True, start_new_session=True)
    try:
        output, _ = process.communicate(timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        return None, ""
    return process.returncode, output


def parse(run, output):
    head = f"{run.bench} {run.corner}{' ' + run.at if run.at else ''}:"
    for line in output.splitlines():
        if line.startswith(head):
            pairs = [item.split("=", 1) for item in line[len(head):].split(", ") if "=" in item]
            run.figures.update({key.strip(): value.strip() for key, value in pairs})
        match = re.match(r"row (\w+), ([^:]+): (.*)$", line)
        if match:
            run.rows.append((match[1], match[2], match[3]))
        match = re.match(r"Not a sign-off\. (.+?); runs in ", line)
        if match:
            run.netlist = match[1]


def check_edit(run):
    """The simulated netlist must hold the edited values, not the product's."""
    folder = run.root / run.out / "spec" / run.bench / run.corner
    text = (folder / run.edit.netlist).read_text() if (folder / run.edit.netlist).is_file() else ""
    def values(line):
        return [float(value) for value in re.findall(r"\b(?:w|l|ret_l\d)=\{?([0-9.]+)", line)]

    wanted = values(run.edit.new)
    lines = [values(line) for line in text.splitlines() if re.search(run.edit.expect, line)]
    if not wanted or not any(all(any(abs(value - have) < 1e-6 for have in found) for value in wanted)
                             for found in lines):
        return f"the edit ({run.edit.new}) is not in the simulated {run.edit.netlist}"
    return ""


def nominal_post(run, env):
    folder = run.root / run.out / "spec" / run.bench / run.corner
    env = dict(env, PYTHONPATH=str(run.root))
    code, output = execute(["python3", "-m", "orapa60.post", "sparam"], folder, env)
    pairs = [line.split(" = ", 1) for line in output.splitlines() if " = " in line]
    run.nominal_figures = {key: value for key, value in pairs}
    if code != 0 or not all(key in run.nominal_figures for key in NOMINAL):
        return f"the nominal post failed: {' '.join(output.split())[:200] or 'no output'}"
    return ""


def simulate(run, env):
    code, output = execute(run.arguments, run.root, env)
    (run.root / run.out).mkdir(parents=True, exist_ok=True)
    (run.root / run.out / "printed.txt").write_text(output)

    if code is None:
        run.failure = f"timed out after {TIMEOUT_S} s"
        return
    parse(run, output)
    missing = [key for key in SHOWN[run.bench] if key not in run.figures]
    odd = [f"{name} {status}" for name, status, _ in run.rows
           if status.split()[0] not in ("met", "missed")]
    if missing:
        first = output.strip().splitlines()[0] if output.strip() else "no output"
        run.failure = f"no {', '.join(missing)} printed ({first})"
    elif odd:
        run.failure = "; ".join(odd)
    elif not run.rows:
        run.failure = "no row verdict printed"
    elif not run.netlist:
        run.failure = "signoff named no netlist"
    elif code != 0 and not any(status.startswith("missed") for _, status, _ in run.rows):
        run.failure = f"signoff exited {code} with no missed row"
    elif run.edit:
        run.failure = check_edit(run)
    if not run.failure and run.nominal:
        run.failure = nominal_post(run, env)


def run_group(group, env):
    for run in group:
        simulate(run, env)


# report

def row_text(run, specs):
    bound, outside, stretch = [], [], []
    for name, status, rest in run.rows:
        spec = specs.get(name, {})
        verdict = status.split()[0]
        if verdict == "missed":
            figure = rest.split(" at ")[0]
            text = f"{name} missed, {figure}"
        else:
            text = f"{name} {verdict}"
        if spec.get("stretch"):
            stretch.append(text)
        elif "corners" in spec and run.corner not in spec["corners"]:
            outside.append(text)
        else:
            bound.append(text)
    parts = [", ".join(bound)]
    if outside:
        parts.append(f"outside their corners: {', '.join(outside)}")
    if stretch:
        parts.append(f"stretch: {', '.join(stretch)}")
    return "; ".join(part for part in parts if part)


def figure_text(run):
    if run.failure and not run.figures:
        return ""
    text = ", ".join(f"{key} {run.figures[key]}" for key in SHOWN[run.bench]
                     if key in run.figures)
    if run.nominal_figures:
        nominal = ", ".join(f"{key} {run.nominal_figures[key]}" for key in NOMINAL
                            if key in run.nominal_figures)
        text += f"; nominal run: {nominal}"
    return text


def cell(text):
    return str(text).replace("|", "\\|")


def edit_text(run):
    return f"`{cell(run.edit.new)}`" if run.edit.new else "not made"


def number(text):
    try:
        return float(text)
    except (TypeError, ValueError):
        return None


INTRODUCTION = """\
This file is written by crossings/run.py (`make crossings`), tables included, so edit the script
rather than this file.

# Crossing runs

The sign-off corners keep transistors, passives and supply at the same end of their ranges. The
specification's ranges also let them cross, so we run the amplifier's short benches once at the
crossings, outside CI, with the sign-off benches and rows unchanged. crossings/orapa60.toml
includes the sign-off configuration and adds one corner for each crossing:

- slow_cold, the locked corner, is slow and cold.
- fast_hot_low is fast and hot at the low supply.
- fast_slow_low and fast_slow_high put fast transistors (hbt bcs) against slow passives (res and
  cap wcs) at -20 C, where the gain is highest (design review, finding R18). S11 and S22 matter
  most here, because Cin and Csh are largest against the fastest devices.
- slow_fast_low and slow_fast_high are the reverse, at 85 C, where the gain is lowest.

sparam and idle run at every corner, and compression at the 1.14 V corners.

Two more sets follow the design review's findings on supply decoupling (R7) and emitter returns
(R10). Each of their cases is a copy of the project in build/crossings/CASE/ with one edit,
because the product has no switch for it. cd1_half to cd3_half halve one stage's feed
decoupling (Cd1, Cd2 or Cd3, with l halved), in the schematic and in the layout
script alike, and rebuild the layout in the copy, so the extracted core carries the smaller
capacitor. R7 asks that S21 at tt moves by less than 0.5 dB from the unchanged amplifier.
lr1_double to lr3_double double one emitter return (ret_l1, ret_l2 or ret_l3 in
spice/orapa60_top.spice). Both sets run at tt and fast_cold, and the unchanged amplifier is run
there too as the reference. Each run checks that the simulated netlist carries the edited value.
The sparam bench repeats every run with all returns and all signal wires at half and twice their
estimate and prints the worst, so a doubled return is doubled again in its ret_double run. The
rows that signoff judges for lr cases are therefore a harder case than the one asked for, and
the table of doubled returns gives the nominal run alone, read with `python3 -m orapa60.post
sparam` in its run folder.

The last set scales all three returns together at fast_cold with `--at ret_scale`, from 2 to
24 times the drawn figures, until K falls under 1. It measures the stability margin against
the return inductance, so rows are expected to be missed at the large scales, and those
misses are shown in the results table but not counted among the missed rows.

Every run is `signoff sim` on one core with no mismatch samples (--samples 0), so s21_mismatch
is not run here. Each verdict is signoff's own, against the specification's limit. pdc binds at
tt only and pae_peak at the slow corners, so their verdicts elsewhere are listed apart, as are
those of the stretch rows psat and pae_backoff. A run that fails, times out or prints no figure
is listed as failed, never as met, and `make crossings` then exits non-zero. A missed row is
listed here and not mended.

The runs simulate the drawn core's C-only extraction, which signoff names "Configured
netlists" (the layout key of signoff/orapa60.toml), with the coils, lines and returns of
spice/orapa60_top.spice. A run on the schematic would be named "Schematic of orapa60_core".
"""


def revision():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return f"{head} with uncommitted changes" if dirty else head


def write_doc(runs, corners, specs, seconds, setup_failures):
    lines = [INTRODUCTION]
    netlists = sorted({run.netlist for run in runs if run.netlist})
    failed = [run for run in runs if run.failure]
    missed = [(run, name, rest) for run in runs if not run.at for name, status, rest in run.rows
              if status.startswith("missed") and not specs.get(name, {}).get("stretch")]
    missing_cases = sorted({run.case if run.case == run.corner else f"{run.case} at {run.corner}"
                            for run, _, _ in missed})
    lines += ["## Results", "",
              f"The {len(runs)} runs below were made on revision {revision()} and took "
              f"{seconds:.0f} s in all, at most {WORKERS} at once. "
              f"The netlist simulated, as signoff names it, was {' or '.join(netlists) or 'none'}. "
              + ("No run failed" if not failed and not setup_failures else
                 f"{len(failed)} runs and {len(setup_failures)} copies failed")
              + f", and bound rows were missed in {len(missing_cases)} cases"
              + (f" ({', '.join(missing_cases)})." if missing_cases else ".")
              + " Each run's printed output is kept in its run folder as printed.txt.", "",
              "| Case | Corner | Settings | Bench | Netlist | Figures | Rows | Command |",
              "|---|---|---|---|---|---|---|---|"]
    for run in runs:
        rows = row_text(run, specs)
        if run.failure:
            rows = f"FAILED: {run.failure}" + (f"; {rows}" if rows else "")
        lines.append("| " + " | ".join(cell(text) for text in [
            run.case, run.corner, settings(corners[run.corner]), run.bench,
            run.netlist or "unknown", figure_text(run), rows, f"`{run.command}`"]) + " |")

    # missed rows
    lines += ["", "## Missed rows", ""]
    if missed:
        lines += ["These bound rows were missed. They are recorded here and are not mended.", "",
                  "| Case | Corner | Bench | Row | Figure and limit | Netlist |",
                  "|---|---|---|---|---|---|"]
        for run, name, rest in missed:
            spec = specs.get(name, {})
            where = rest.split(" at ")[0]
            if "corners" in spec and run.corner not in spec["corners"]:
                where += f" (binds at {', '.join(spec['corners'])} only)"
            lines.append(f"| {run.case} | {run.corner} | {run.bench} | {name} | {cell(where)} | "
                         f"{run.netlist} |")
    else:
        lines.append("No bound row was missed.")

    # decoupling
    by_key = {(run.case, run.corner, run.bench): run for run in runs}
    lines += ["", "## Supply decoupling halved", "",
              "S21 is the figure at 60 GHz, first from the nominal run and then the worst with "
              "the returns and wires varied, each with its move from the unchanged amplifier at "
              "the same corner. The last column takes the larger of the two moves.", "",
              "| Case | Edit | Corner | S21 nominal (dB) | Move (dB) | S21 worst (dB) | Move (dB) "
              "| Less than 0.5 dB at tt |",
              "|---|---|---|---|---|---|---|---|"]
    for run in runs:
        if not run.case.startswith("cd") or run.bench != "sparam":
            continue
        reference = by_key.get(("unchanged", run.corner, "sparam"))
        cells, moves = [], []
        for key in ("s21_db_nominal", "s21_db"):
            now = None if run.failure else number(run.figures.get(key))
            then = None if not reference or reference.failure else number(
                reference.figures.get(key))
            if now is None or then is None:
                cells += [run.figures.get(key, "failed"), "not available"]
                moves.append(None)
            else:
                cells += [f"{now:.3f}", f"{now - then:+.3f}"]
                moves.append(now - then)
        if run.corner != "tt":
            verdict = ""
        elif None in moves:
            verdict = "not known, a run failed"
        else:
            verdict = "yes" if max(abs(move) for move in moves) < R7_MOVE_DB else "no"
        lines.append(f"| {run.case} | {edit_text(run)} | {run.corner} | "
                     + " | ".join(cells) + f" | {verdict} |")

    # returns
    lines += ["", "## Emitter returns doubled", "",
              "Figures of the nominal run alone (returns and wires at their estimate, bar the "
              "doubled one), with the S21 move from the unchanged amplifier's nominal run.", "",
              "| Case | Edit | Corner | S21 (dB) | Move (dB) | S11 max (dB) | S22 max (dB) "
              "| K min | delta max |",
              "|---|---|---|---|---|---|---|---|---|"]
    for run in runs:
        if not run.case.startswith("lr"):
            continue
        reference = by_key.get(("unchanged", run.corner, "sparam"))
        values = [run.nominal_figures.get(key, "failed") for key in NOMINAL]
        now = number(run.nominal_figures.get("s21_db"))
        then = None if not reference or reference.failure else number(
            reference.figures.get("s21_db_nominal"))
        move = f"{now - then:+.3f}" if now is not None and then is not None else "not available"
        lines.append(f"| {run.case} | {edit_text(run)} | {run.corner} | {values[0]} | "
                     f"{move} | " + " | ".join(values[1:]) + " |")

    # every return scaled together
    lines += ["", "## Emitter returns scaled together", "",
              "All three returns at once times the scale, at fast_cold, where K is least. The "
              "figures are those of the nominal run, with the wires at their estimate. This is "
              "the stability margin against the return inductance.", "",
              "| Scale | L1, L2, L3 (pH) | S21 (dB) | K min | at (GHz) | delta max |",
              "|---|---|---|---|---|---|"]
    scaled = [by_key.get(("unchanged", "fast_cold", "sparam"))]
    scaled += [by_key.get((f"returns_x{scale}", "fast_cold", "sparam")) for scale in RETURN_SCALES[1:]]
    estimate = [number(value) for value in re.findall(
        r"\bret_l[123]=([0-9.]+)", (ROOT / "spice/orapa60_top.spice").read_text())]
    crossing, previous = None, None
    for scale, run in zip(RETURN_SCALES, scaled):
        figures = {} if not run or run.failure else run.figures
        k = number(figures.get("k_min_nominal"))
        inductances = ", ".join(f"{scale * value:.1f}" for value in estimate)
        lines.append(f"| {scale} | {inductances} | {figures.get('s21_db_nominal', 'failed')} | "
                     f"{figures.get('k_min_nominal', 'failed')} | "
                     f"{figures.get('k_min_ghz_nominal', 'failed')} | "
                     f"{figures.get('delta_max_nominal', 'failed')} |")
        if crossing is None and k is not None and k < 1 and previous is not None:
            low_scale, low_k = previous
            crossing = low_scale + (scale - low_scale) * (low_k - 1) / (low_k - k)
        previous = (scale, k) if k is not None else previous
    lines.append("")
    if crossing is not None:
        lines.append(f"K first reaches 1 at about {crossing:.1f} times the drawn returns "
                     "(linear between the two scales that bracket it).")
    else:
        lines.append(f"K stays above 1 up to {RETURN_SCALES[-1]} times the drawn returns, the "
                     "largest scale run, or a run failed.")

    # failures
    lines += ["", "## Failed runs", ""]
    if failed or setup_failures:
        lines += [f"- {text}" for text in setup_failures]
        lines += [f"- {run.case} at {run.corner}, {run.bench}: {run.failure}" for run in failed]
    else:
        lines.append("Every run ran and printed its figures.")
    DOC.write_text("\n".join(lines) + "\n")


def main():
    start = time.monotonic()
    corners, spec_list = load_config(CONFIG)
    corners = {corner["name"]: corner for corner in corners}
    specs = {spec["name"]: spec for spec in spec_list}
    runs = cases()
    env = environment()

    # copies with their edit
    setup_failures = []
    edits = {}
    for run in runs:
        if run.edit and run.case not in edits:
            try:
                make_copy(run.case, run.edit)
            except (OSError, ValueError, subprocess.CalledProcessError) as error:
                setup_failures.append(f"{run.case}: the copy could not be made ({error})")
            edits[run.case] = run.edit
        if run.edit:
            run.edit = edits[run.case]
            if not run.edit.new:
                run.failure = "the copy could not be made"

    # one group for each project root and bench, so no two runs share a run folder
    groups = {}
    for run in runs:
        if not run.failure:
            groups.setdefault((run.root, run.bench), []).append(run)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for job in [pool.submit(run_group, group, env) for group in groups.values()]:
            job.result()

    seconds = time.monotonic() - start
    write_doc(runs, corners, specs, seconds, setup_failures)
    failed = [run for run in runs if run.failure]
    for run in failed:
        print(f"crossings: {run.case} {run.corner} {run.bench} failed: {run.failure}",
              file=sys.stderr)
    print(f"crossings: {len(runs) - len(failed)} of {len(runs)} runs ran in {seconds:.0f} s, "
          f"written to {DOC.relative_to(ROOT)}")
    return 1 if failed or setup_failures else 0


if __name__ == "__main__":
    sys.exit(main())
