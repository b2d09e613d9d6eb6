"""Logic testbench: tile_ctrl in Icarus Verilog, python3 -m orapa60.logicbench."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("benches/tile_ctrl_tb.sv", "rtl/tile_ctrl.sv")
INCLUDE = "rtl"
LOG = "tile_ctrl_tb.log"
TIMEOUT_S = 300
FIGURES = ("failures", "cases")


class LogicBenchError(RuntimeError):
    pass


def summary(log):
    """Failures and cases from the testbench's log.

    Each figure must stand on exactly one line of its own, the run must have reached $finish,
    and the failure lines must agree with the count: a FAIL line under 'failures = 0', or a
    count with no FAIL line, means the log is not what the testbench writes.
    """
    figures = {}
    for name in FIGURES:
        lines = [line for line in log.splitlines() if re.match(rf"\s*{name}\b", line)]
        if len(lines) != 1:
            raise LogicBenchError(f"expected one '{name} = N' line, found {len(lines)}")
        match = re.fullmatch(rf"\s*{name} = (\d+)\s*", lines[0])
        if match is None:
            raise LogicBenchError(f"unreadable summary line: {lines[0]!r}")
        figures[name] = int(match[1])

    if figures["cases"] == 0:
        raise LogicBenchError("the testbench ran no case")
    if figures["failures"] > figures["cases"]:
        raise LogicBenchError(f"{figures['failures']} failures in {figures['cases']} cases")
    if not re.search(r"\$finish called", log):
        raise LogicBenchError("the testbench did not reach $finish")
    failed = [line for line in log.splitlines() if line.startswith("FAIL")]
    if bool(failed) != bool(figures["failures"]):
        raise LogicBenchError(f"{len(failed)} FAIL lines against failures = {figures['failures']}")
    return figures


def run(folder):
    """Compile and run the testbench in folder, and return its log."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicBenchError(f"{tool} is not on PATH")
    image = folder / "tile_ctrl_tb.vvp"
    compile_command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", str(ROOT / INCLUDE),
                       "-o", str(image), *(str(ROOT / source) for source in SOURCES)]
    compiled = subprocess.run(compile_command, cwd=folder, capture_output=True, text=True)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise LogicBenchError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")

    try:
        done = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True,
                              text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as timeout:
        raise LogicBenchError(f"the testbench ran past {TIMEOUT_S} s") from timeout
    log = done.stdout + done.stderr
    (folder / LOG).write_text(log)
    if done.returncode != 0:
        raise LogicBenchError(f"vvp stopped with status {done.returncode}:\n{log[-2000:]}")
    return log


def run_folder_arguments(description, argv):
    """Arguments of a command testbench: its run folder, by default the sign-off's."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--out", type=Path, default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if args.out is None:
        parser.error("give --out or set SIGNOFF_DIR")
    return parser, args


def main(argv=None):
    parser, args = run_folder_arguments(__doc__, argv)
    folder = args.out.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        figures = summary(run(folder))
    except LogicBenchError as error:
        print(f"logicbench: {error}", file=sys.stderr)
        return 1

    for line in (folder / LOG).read_text().splitlines():
        if line.startswith("FAIL"):
            print(line, file=sys.stderr)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
