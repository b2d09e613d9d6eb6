"""Post script of the dac bench: python3 -m orapa60.dac [options]."""

import argparse
import sys

import numpy as np

from orapa60 import rawfile
from orapa60.post import PostError, figure, report, run_folder

MAGNITUDES = 32
BITS = ("vsign", "vm4", "vm3", "vm2", "vm1", "vm0")


def label(code):
    return f"{'-' if code >= MAGNITUDES else '+'}{code % MAGNITUDES}"


def check_bias(plot, name, ibias_ua):
    iset = np.asarray(plot["iset"])
    if not np.allclose(iset, ibias_ua * 1e-6, rtol=1e-6, atol=0):
        raise PostError(f"{name} was run at IBIAS = {1e6 * iset.min():.4g} to "
                        f"{1e6 * iset.max():.4g} uA, not {ibias_ua:g} uA")


def load_dc(folder, ibias_ua):
    name = f"dac_dc{ibias_ua:g}.raw"
    plot = rawfile.load(folder / name, "code", "ip", "in", "isupply", "iset")
    code = np.asarray(plot["code"])
    if len(code) != 2 * MAGNITUDES or np.max(np.abs(code - np.arange(2 * MAGNITUDES))) > 1e-6:
        raise PostError(f"{name} does not hold the codes 0 to {2 * MAGNITUDES - 1} in order")
    check_bias(plot, name, ibias_ua)
    return plot


def sides(plot):
    """(active, off) currents over the magnitudes 0 to 31, for SIGN = 0 and SIGN = 1."""
    ip, out_n = np.asarray(plot["ip"]), np.asarray(plot["in"])
    low, high = slice(0, MAGNITUDES), slice(MAGNITUDES, 2 * MAGNITUDES)
    return [(ip[low], out_n[low]), (out_n[high], ip[high])]


def endpoint(current):
    """LSB, INL and DNL in LSB against the line through codes 0 and 31."""
    lsb = (current[-1] - current[0]) / (len(current) - 1)
    if not lsb > 0:
        raise PostError(f"full scale {1e6 * current[-1]:.4g} uA is not above "
                        f"zero code {1e6 * current[0]:.4g} uA")
    inl = (current - current[0]) / lsb - np.arange(len(current))
    dnl = np.diff(current) / lsb - 1
    return lsb, inl, dnl


def signed_worst(values):
    values = np.asarray(values)
    return values[np.argmax(np.abs(values))]


def dc_figures(plots, nominal_ua):
    lines = []
    dnl_all, inl_all, off_all = [], [], []
    for ibias_ua, plot in plots.items():
        dnl_worst, inl_worst, lsb_errors = 0.0, 0.0, []
        for active, off in sides(plot):
            lsb, inl, dnl = endpoint(active)
            dnl_worst = max(dnl_worst, np.max(np.abs(dnl)))
            inl_worst = max(inl_worst, np.max(np.abs(inl)))
            lsb_errors.append(100 * (lsb / (ibias_ua * 1e-6) - 1))
            off_all.append(np.max(np.abs(off)))
        dnl_all.append(dnl_worst)
        inl_all.append(inl_worst)
        lines += [
            figure(f"dnl_lsb_{ibias_ua:g}ua", dnl_worst),
            figure(f"inl_lsb_{ibias_ua:g}ua", inl_worst),
            figure(f"lsb_error_pct_{ibias_ua:g}ua", signed_worst(lsb_errors)),
        ]

    nominal = plots[nominal_ua]
    ip, out_n, supply = (np.asarray(nominal[name]) for name in ("ip", "in", "isupply"))
    full_p, full_n = ip[MAGNITUDES - 1], out_n[2 * MAGNITUDES - 1]
    top = MAGNITUDES - 1
    lines += [
        figure("dnl_lsb", max(dnl_all)),
        figure("inl_lsb", max(inl_all)),
        figure("off_current_ua", 1e6 * max(off_all)),
        figure("fs_pos_ua", 1e6 * full_p),
        figure("fs_neg_ua", 1e6 * full_n),
        figure("fs_difference_pct", 100 * (full_n / full_p - 1)),
        figure("supply_ua", 1e6 * supply[top]),
        figure("own_supply_ua", 1e6 * (supply[top] - ip[top] - out_n[top])),
    ]
    return lines, (full_p, full_n)


def compliance(folder, nominal_ua, low_v, high_v):
    name = "dac_force.raw"
    plot = rawfile.load(folder / name, "code", "vheld", "ip", "in", "iset")
    check_bias(plot, name, nominal_ua)
    code, held = np.rint(plot["code"]).astype(int), np.asarray(plot["vheld"])
    changes = []
    for sign, output in ((0, "ip"), (1, "in")):
        full = sign * MAGNITUDES + MAGNITUDES - 1
        current = {}
        for level in (low_v, high_v):
            pick = (code == full) & (np.abs(held - level) < 1e-6)
            if np.count_nonzero(pick) != 1:
                raise PostError(f"{name} has no single point at code {label(full)} "
                                f"with the output held at {level:g} V")
            current[level] = np.asarray(plot[output])[pick][0]
        if not current[high_v] > 0:
            raise PostError(f"code {label(full)} gives {1e6 * current[high_v]:.4g} uA "
                            f"at {high_v:g} V")
        changes.append(100 * (current[low_v] / current[high_v] - 1))
    return [figure("compliance_pct", max(changes, key=abs))]


def decode(plot):
    """Code (0 to 63, sign as bit 5) at each time point, from the inputs at half supply."""
    half = np.asarray(plot["vsupply"]) / 2
    code = np.zeros(len(half), dtype=int)
    for bit in BITS:
        code = 2 * code + (np.asarray(plot[bit]) > half)
    return code


def time_mean(time, values):
    if len(time) < 2:
        raise PostError("a final window holds fewer than two time points")
    return np.trapezoid(values, time) / (time[-1] - time[0])


def steps(time, code, merge_s):
    """(time, code before, code after) of each step; input edges closer than merge_s are one step."""
    changes = np.nonzero(np.diff(code))[0] + 1
    found = []
    for index in changes:
        if found and time[index] - found[-1][0] < merge_s:
            found[-1][2] = index
            continue
        found.append([time[index], code[index - 1], index])
    return [(start, before, code[last]) for start, before, last in found]


def settle(folder, nominal_ua, full, dc, args):
    name = "dac_tran.raw"
    plot = rawfile.load(folder / name, "time", "ip", "in", "vsupply", "iset", *BITS)
    check_bias(plot, name, nominal_ua)
    time = np.asarray(plot["time"])
    outputs = [np.asarray(plot["ip"]), np.asarray(plot["in"])]
    found = steps(time, decode(plot), args.merge_ns * 1e-9)
    if not found:
        raise PostError(f"{name} holds no code step")

    band = [args.band_pct / 100 * value for value in full]
    lines, worst = [], None
    ends = [start for start, _, _ in found[1:]] + [time[-1]]
    for (start, before, after), end in zip(found, ends):
        step = f"step {label(before)} to {label(after)} at {start * 1e9:.4g} ns"
        if end - start < 2 * (args.final_ns + args.guard_ns) * 1e-9:
            raise PostError(f"{step} has only {(end - start) * 1e9:.3g} ns before the next")
        # the next step's input edges couple into the outputs before its code changes
        stop = end - args.guard_ns * 1e-9
        window = (time >= start) & (time <= stop)
        final_window = window & (time >= stop - args.final_ns * 1e-9)
        last_cross = start
        for side, current in enumerate(outputs):
            final = time_mean(time[final_window], current[final_window])
            if abs(final - dc[side][after]) > args.dc_match_pct / 100 * full[side]:
                raise PostError(f"{step}: output {'pn'[side]} ends at {1e6 * final:.5g} uA, "
                                f"not at its DC current {1e6 * dc[side][after]:.5g} uA")
            outside = np.nonzero(window & (np.abs(current - final) > band[side]))[0]
            if not len(outside):
                continue
            index = outside[-1]
            if time[index] >= stop - args.final_ns * 1e-9:
                raise PostError(f"{step}: output {'pn'[side]} is still outside the "
                                f"{args.band_pct:g} % band in the last {args.final_ns:g} ns")
            error = np.abs(current[index:index + 2] - final) - band[side]
            cross = time[index] + (time[index + 1] - time[index]) * error[0] / (error[0] - error[1])
            last_cross = max(last_cross, cross)
        taken = (last_cross - start) * 1e9
        lines.append(f"{step} settles in {taken:.3f} ns")
        if worst is None or taken > worst:
            worst = taken
    lines.append(figure("settle_ns", worst))
    return lines


def run(args, folder):
    if args.nominal_ua not in args.ibias_ua:
        raise PostError(f"--nominal-ua {args.nominal_ua:g} is not among --ibias-ua")
    plots = {ibias_ua: load_dc(folder, ibias_ua) for ibias_ua in args.ibias_ua}
    lines, full = dc_figures(plots, args.nominal_ua)
    if args.dc_only:
        return lines
    lines += compliance(folder, args.nominal_ua, args.held_v[0], args.held_v[1])

    nominal = plots[args.nominal_ua]
    dc = [np.asarray(nominal["ip"]), np.asarray(nominal["in"])]
    lines += settle(folder, args.nominal_ua, full, dc, args)
    return lines


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise PostError(message)


def parser():
    top = Parser(prog="python3 -m orapa60.dac")
    top.add_argument("--ibias-ua", type=float, nargs="+", required=True,
                     help="bias currents of the deck's DC sweeps, one dac_dcN.raw each")
    top.add_argument("--nominal-ua", type=float, default=32.0,
                     help="bias current of the held outputs and of the code steps")
    top.add_argument("--held-v", type=float, nargs=2, default=[0.82, 0.95],
                     help="output voltages of the compliance figure, low then high")
    top.add_argument("--band-pct", type=float, default=1.0,
                     help="settling band, in percent of each output's full scale")
    top.add_argument("--final-ns", type=float, default=2.0,
                     help="end of each dwell averaged for the final current")
    top.add_argument("--dc-match-pct", type=float, default=0.2,
                     help="largest distance, in percent of full scale, from the final to the DC current")
    top.add_argument("--dc-only", action="store_true",
                     help="figures of the DC code sweeps alone, for a testbench that runs nothing else")
    top.add_argument("--guard-ns", type=float, default=0.5,
                     help="end of each dwell left out, before the next step's input edges")
    top.add_argument("--merge-ns", type=float, default=1.0,
                     help="input edges closer than this are one code step")
    return top


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv

    def produce():
        args = parser().parse_args(argv)
        for name in ("band_pct", "final_ns", "dc_match_pct", "guard_ns", "merge_ns", "nominal_ua"):
            if not getattr(args, name) > 0:
                raise PostError(f"--{name.replace('_', '-')} must be positive")
        if not all(value > 0 for value in args.ibias_ua):
            raise PostError("--ibias-ua must be positive")
        if not 0 < args.held_v[0] < args.held_v[1]:
            raise PostError("--held-v takes a low and a higher positive voltage")
        return run(args, run_folder())

    return report("orapa60.dac", produce)


if __name__ == "__main__":
    sys.exit(main())
