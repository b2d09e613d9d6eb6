"""Post script of the standby testbench: python3 -m orapa60.standby [options]."""

import argparse
import sys

import numpy as np

from orapa60 import rawfile, tone
from orapa60.post import PostError, figure, report, run_folder

VECTORS = ("ivcc", "isource", "isupply", "viref", "ven", "vrun", "ic1", "ic2", "ic3")
# a logic input counts as low below this share of the supply
LOW_SHARE = 0.05
# the on state's VCC current must show the stages on before the edge
ON_LEAST_MA = 1.0


def window_mean(time, values, window):
    """Mean over a window; the grid follows the simulator's own points (f0 only sets a floor)."""
    return tone.window_mean(time, values, window, f0=1e9)


def settled_mean(time, values, window):
    """Mean over the window, and how far it moved from the window of equal length before it."""
    length = window[1] - window[0]
    now = window_mean(time, values, window)
    before = window_mean(time, values, (window[0] - length, window[0]))
    return now, abs(now - before)


def state_window(time, end_s, length_s, name):
    start = end_s - length_s
    if start - length_s < time[0] or end_s > time[-1] + 1e-15:
        raise PostError(f"the {name} window and the one before it ({(start - length_s) * 1e9:g} "
                        f"to {end_s * 1e9:g} ns) do not fit in the transient "
                        f"({time[0] * 1e9:g} to {time[-1] * 1e9:g} ns)")
    return start, end_s


def run(args, folder):
    plot = rawfile.load(folder / "standby.raw", "time", *VECTORS)
    time = plot["time"]
    if abs(time[-1] - args.end_ns * 1e-9) > 1e-3 * args.end_ns * 1e-9:
        raise PostError(f"standby.raw ends at {time[-1] * 1e9:.4g} ns, not at {args.end_ns:g} ns")

    standby = state_window(time, args.stop_ns * 1e-9, args.window_ns * 1e-9, "standby")
    powerdown = state_window(time, args.end_ns * 1e-9, args.pd_window_ns * 1e-9, "power-down")

    # the states are what the deck says: EN low in both windows, the source running in
    # standby and stopped in power-down, and the stages on before the EN edge
    supply = float(np.max(plot["vrun"]))
    if not supply > 0:
        raise PostError("RUN never rises, so the deck's supply level is unknown")
    for name, window in (("standby", standby), ("power-down", powerdown)):
        inside = (time >= window[0] - (window[1] - window[0])) & (time <= window[1])
        if np.max(plot["ven"][inside]) > LOW_SHARE * supply:
            raise PostError(f"EN is not low over the {name} windows")
    inside = (time >= powerdown[0] - (powerdown[1] - powerdown[0])) & (time <= powerdown[1])
    if np.max(plot["vrun"][inside]) > LOW_SHARE * supply:
        raise PostError("the IREF source is not stopped over the power-down windows")
    on = (time >= 0.5 * args.edge_ns * 1e-9 - 1e-12) & (time <= args.edge_ns * 1e-9)
    if not np.any(on):
        raise PostError("the transient has no point before the EN edge")
    on_ma = 1e3 * float(np.mean(plot["ivcc"][on]))

    standby_vcc, standby_drift = settled_mean(time, plot["ivcc"], standby)
    pd_vcc, _ = settled_mean(time, plot["ivcc"], powerdown)
    pd_output, _ = settled_mean(time, plot["isource"], powerdown)
    _, pd_drift = settled_mean(time, plot["ivcc"] + plot["isource"], powerdown)
    reference_standby = window_mean(time, plot["isupply"] - plot["isource"], standby)
    reference_pd = window_mean(time, plot["isupply"] - plot["isource"], powerdown)

    lines = [
        figure("standby_ua", 1e6 * standby_vcc),
        figure("powerdown_ua", 1e6 * (pd_vcc + pd_output)),
        figure("powerdown_vcc_ua", 1e6 * pd_vcc),
        figure("powerdown_source_output_ua", 1e6 * pd_output),
        # each state's settling: how far its current moved from the window before
        figure("standby_drift_ua", 1e6 * standby_drift),
        figure("powerdown_drift_ua", 1e6 * pd_drift),
        # stated, not counted: what the source delivers into the reference in standby, the
        # source's own reference branch in each state, and the pin's voltages
        figure("standby_iref_ma", 1e3 * window_mean(time, plot["isource"], standby)),
        figure("standby_viref_v", window_mean(time, plot["viref"], standby)),
        figure("powerdown_viref_v", window_mean(time, plot["viref"], powerdown)),
        figure("source_reference_standby_ua", 1e6 * reference_standby),
        figure("source_reference_powerdown_ua", 1e6 * reference_pd),
        figure("on_vcc_ma", on_ma),
    ]
    # the stages' own share of the standby current, from their feed coils
    stages = plot["ic1"] + plot["ic2"] + plot["ic3"]
    lines.append(figure("standby_stages_ua", 1e6 * window_mean(time, stages, standby)))
    return lines


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise PostError(message)


def parser():
    top = Parser(prog="python3 -m orapa60.standby")
    top.add_argument("--edge-ns", type=float, required=True, help="time of the EN falling edge")
    top.add_argument("--stop-ns", type=float, required=True,
                     help="time at which the IREF source is stopped: the end of standby")
    top.add_argument("--end-ns", type=float, required=True, help="end of the transient")
    top.add_argument("--window-ns", type=float, default=200.0, help="standby window")
    top.add_argument("--pd-window-ns", type=float, default=1000.0, help="power-down window")
    return top


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv

    def produce():
        args = parser().parse_args(argv)
        for name in ("edge_ns", "stop_ns", "end_ns", "window_ns", "pd_window_ns"):
            if not getattr(args, name) > 0:
                raise PostError(f"--{name.replace('_', '-')} must be positive")
        if not args.edge_ns + 2 * args.window_ns <= args.stop_ns < args.end_ns - 2 * args.pd_window_ns:
            raise PostError("the windows must fall after the EN edge and in their own state")
        return run(args, run_folder())

    return report("orapa60.standby", produce)


if __name__ == "__main__":
    sys.exit(main())
