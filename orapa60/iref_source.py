"""Post script of the iref_source bench: python3 -m orapa60.iref_source [options]."""

import argparse
import sys

import numpy as np

from orapa60 import rawfile, tone
from orapa60.post import PostError, figure, report, run_folder

STAGES = {"input": "ic1", "driver": "ic2", "output": "ic3"}
RUNS = {"ideal": 0, "pmos": 1}
COMMON = ("ic1", "ic2", "ic3", "viref", "isource", "run")
PMOS_ONLY = ("vsd", "vsdsat")


def load_run(folder, source, args):
    names = COMMON + (PMOS_ONLY if source == "pmos" else ())
    plot = rawfile.load(folder / f"iref_{source}.raw", "time", *names)
    time = plot["time"]

    # a transient cut short leaves a plot that ends early
    stop = args.stop_ns * 1e-9
    if abs(time[-1] - stop) > 1e-3 * stop:
        raise PostError(f"iref_{source}.raw ends at {time[-1] * 1e9:.4g} ns, "
                        f"not at {args.stop_ns:g} ns")

    last = tone.last_seconds(time, args.window_ns * 1e-9)
    earlier = (last[0] - args.settle_ns * 1e-9, last[1] - args.settle_ns * 1e-9)

    def mean(name, window=last):
        return tone.window_mean(time, plot[name], window, args.f0)

    # the run flag, so that a plot left over from the ideal run is never read as the PMOS run
    if abs(mean("run") - RUNS[source]) > 1e-6:
        raise PostError(f"iref_{source}.raw holds the run with use_pmos = {mean('run'):g}")

    # settled over the last settle_ns
    for name in ("isource",) + tuple(STAGES.values()):
        now, before = mean(name), mean(name, earlier)
        if not now > 0:
            raise PostError(f"{name} in iref_{source}.raw is {now:g} A, not a positive current")
        drift_pct = 100 * abs(now - before) / abs(now)
        if not drift_pct <= args.settle_pct:
            raise PostError(f"{name} in iref_{source}.raw moved {drift_pct:.3g} % over the "
                            f"last {args.settle_ns:g} ns, more than {args.settle_pct:g} %")

    means = {name: mean(name) for name in names}
    return {name: value for name, value in means.items() if name != "run"}


def run(args, folder):
    runs = {source: load_run(folder, source, args) for source in RUNS}

    # a wrong ideal source in the deck would shift both runs alike
    delivered_ma = 1e3 * runs["ideal"]["isource"]
    if abs(delivered_ma - args.iref_ma) > 1e-3 * args.iref_ma:
        raise PostError(f"the ideal source delivers {delivered_ma:.5g} mA, "
                        f"not {args.iref_ma:g} mA")

    lines = []
    for source, means in runs.items():
        for stage, name in STAGES.items():
            lines.append(figure(f"ic_{stage}_ma_{source}", 1e3 * means[name]))
        lines.append(figure(f"viref_v_{source}", means["viref"]))
        lines.append(figure(f"iref_ma_{source}", 1e3 * means["isource"]))

    errors = [runs["pmos"][name] / runs["ideal"][name] - 1 for name in STAGES.values()]
    lines.append(figure("ic_source_error_pct", 100 * max(abs(error) for error in errors)))

    pmos = runs["pmos"]
    lines += [
        figure("pmos_vsd_v", pmos["vsd"]),
        figure("pmos_vsdsat_v", pmos["vsdsat"]),
        figure("pmos_vds_margin_v", pmos["vsd"] - pmos["vsdsat"]),
    ]
    return lines


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise PostError(message)


def parser():
    top = Parser(prog="python3 -m orapa60.iref_source")
    top.add_argument("--f0", type=float, default=tone.F0,
                     help="frequency in Hz that sets the resampling grid")
    top.add_argument("--window-ns", type=float, default=2.0)
    top.add_argument("--stop-ns", type=float, required=True, help="end of the deck's transients")
    top.add_argument("--settle-ns", type=float, default=50.0,
                     help="distance to the earlier window of the settling check")
    top.add_argument("--settle-pct", type=float, default=0.05)
    top.add_argument("--iref-ma", type=float, default=1.0, help="the ideal source's current")
    return top


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv

    def produce():
        args = parser().parse_args(argv)
        for name in ("f0", "window_ns", "stop_ns", "settle_ns", "settle_pct", "iref_ma"):
            if not getattr(args, name) > 0:
                raise PostError(f"--{name.replace('_', '-')} must be positive")
        if args.window_ns + args.settle_ns >= args.stop_ns:
            raise PostError("--window-ns and --settle-ns reach back past the start of the transient")
        return run(args, run_folder())

    return report("orapa60.iref_source", produce)


if __name__ == "__main__":
    sys.exit(main())
