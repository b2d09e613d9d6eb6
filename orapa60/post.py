"""Post scripts of the orapa60 benches: python3 -m orapa60.post KIND [options]."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from orapa60 import compression, rawfile, sparam, tone

R0 = 50.0
REFERENCE_TOLERANCE_DB = 0.2
PLACEMENT_TOLERANCE_DB = 0.5
LEVELS = 8
BAND_HZ = (57e9, 64e9)

# emitters of each stage, as copies of the one reference emitter
EMITTERS = {"input": 6, "driver": 18, "output": 18}


class PostError(ValueError):
    pass


def figure(name, value):
    if not np.isfinite(value):
        raise PostError(f"{name} is not a finite number ({value})")
    text = np.format_float_positional(value, precision=7, unique=False, fractional=False,
                                      trim="-")
    return f"{name} = {text}"


def load_levels(folder, *names):
    paths = [folder / f"level{level}.raw" for level in range(LEVELS)]
    missing = [path.name for path in paths if not path.is_file()]
    if missing:
        raise PostError(f"missing level files in {folder}: {', '.join(missing)}")
    return [rawfile.load(path, "time", *names) for path in paths]


def check_reference(pavail_dbm):
    if abs(pavail_dbm - compression.REFERENCE_DBM) > REFERENCE_TOLERANCE_DB:
        raise PostError(f"level 0 has {pavail_dbm:.2f} dBm available, "
                        f"not the {compression.REFERENCE_DBM:g} dBm reference")


# sparam

def sparam_figures(net, f0):
    k_min, k_min_hz = sparam.least_k(net)
    delta_max, delta_max_hz = sparam.largest_delta(net)
    return {
        "s21_db": sparam.s21_db(net, f0),
        "s11_max_db": sparam.worst_match_db(net, 1),
        "s22_max_db": sparam.worst_match_db(net, 2),
        "k_min": k_min,
        "delta_max": delta_max,
        "k_min_ghz": k_min_hz / 1e9,
        "delta_max_ghz": delta_max_hz / 1e9,
    }


# each figure's worst over the variants, and the rule that picks it
WORST = {"s21_db": min, "s11_max_db": max, "s22_max_db": max, "k_min": min, "delta_max": max}


def run_sparam(args, folder):
    net = sparam.read_network(folder / "sparam.raw")
    nominal = sparam_figures(net, args.f0)
    variants = {"nominal": nominal}
    for name in args.variants:
        variants[name] = sparam_figures(sparam.read_network(folder / f"sparam_{name}.raw"), args.f0)

    lines = []
    for key, pick in WORST.items():
        worst = pick(variants, key=lambda name: variants[name][key])
        lines.append(figure(key, variants[worst][key]))
        lines.append(f"{key} worst in variant {worst}")

    # worst of each group of variants that share a prefix (ret_half, ret_double: ret)
    groups = sorted({name.split("_")[0] for name in args.variants})
    for group in groups:
        members = [name for name in args.variants if name.split("_")[0] == group]
        for key, pick in WORST.items():
            lines.append(figure(f"{key}_{group}", pick(variants[name][key] for name in members)))
    peak_db, peak_hz = sparam.s21_peak(net)
    lines += [figure(f"{key}_nominal", value) for key, value in nominal.items()]
    lines += [figure("s21_peak_db", peak_db), figure("s21_peak_ghz", peak_hz / 1e9)]
    lines += [figure(f"s21_{edge / 1e9:g}_db", sparam.s21_db(net, edge)) for edge in BAND_HZ]

    # the off runs (EN low): their largest S21 over the band
    for name in args.off:
        off = sparam.read_network(folder / f"sparam_{name}.raw")
        lines.append(figure(f"s21_max_db_{name}", sparam.worst_transmission_db(off, *BAND_HZ)))
        lines.append(figure(f"s21_db_{name}", sparam.s21_db(off, args.f0)))
    return lines


# amplify

def run_amplify(args, folder):
    plot = rawfile.load(folder / "amplify.raw", "time", "vsrc", "vout")
    time = plot["time"]
    pavail = tone.available_dbm(tone.fundamental(time, plot["vsrc"], args.f0, args.periods), R0)
    pout = tone.load_dbm(tone.fundamental(time, plot["vout"], args.f0, args.periods), R0)

    # a wrong source amplitude in the deck would still give a plausible gain
    if abs(pavail - args.pin_dbm) > REFERENCE_TOLERANCE_DB:
        raise PostError(f"available input is {pavail:.2f} dBm, "
                        f"not the {args.pin_dbm:g} dBm asked for")
    return [
        figure("gain_db", pout - pavail),
        figure("pout_dbm", pout),
        figure("pavail_dbm", pavail),
    ]


# compression

def run_compression(args, folder):
    devices = range(1, args.devices + 1)
    bases = [f"ib{device}" for device in devices]
    collectors = [f"vc{device}" for device in devices]
    base_nodes = [f"vb{device}" for device in devices]
    rises = [f"rise{device}" for device in devices]
    driver_rises = [f"driver_rise{device}" for device in range(1, args.drivers + 1)]
    pavail, pout, pdc_mw, base_ua, stage_ma, peak_v, rise_k = [], [], [], [], [], [], []
    vcb_v, vce_v, driver_rise_k = [], [], []
    for plot in load_levels(folder, "vsrc", "vout", "isup", "vdd", "istage", "ve", *bases,
                            *collectors, *base_nodes, *rises, *driver_rises):
        time = plot["time"]
        window = tone.last_periods(time, args.f0, args.periods)
        pavail.append(tone.available_dbm(
            tone.fundamental(time, plot["vsrc"], args.f0, args.periods), R0))
        pout.append(tone.load_dbm(
            tone.fundamental(time, plot["vout"], args.f0, args.periods), R0))
        pdc_mw.append(1e3 * tone.window_mean(time, plot["vdd"] * plot["isup"], window, args.f0))
        base_ua.append([1e6 * tone.window_mean(time, plot[name], window, args.f0)
                        for name in bases])
        stage_ma.append(1e3 * tone.window_mean(time, plot["istage"], window, args.f0))
        inside = (time >= window[0]) & (time <= window[1])
        peak_v.append(max(np.max(plot[name][inside]) for name in collectors))
        vcb_v.append(max(np.max(plot[collector][inside] - plot[base][inside])
                         for collector, base in zip(collectors, base_nodes)))
        vce_v.append(max(np.max(plot[name][inside] - plot["ve"][inside]) for name in collectors))
        rise_k.append(max(tone.window_mean(time, plot[name], window, args.f0) for name in rises))
        driver_rise_k.append(max(tone.window_mean(time, plot[name], window, args.f0)
                                 for name in driver_rises))
    pavail, pout, pdc_mw = np.array(pavail), np.array(pout), np.array(pdc_mw)
    check_reference(pavail[0])

    # levels 1 to 7 against the reference placement
    gain = compression.small_signal_gain(pavail, pout)
    placed = compression.placement(gain, args.expected_op1db)
    for level, (measured, wanted) in enumerate(zip(pavail[1:], placed), start=1):
        if abs(measured - wanted) > PLACEMENT_TOLERANCE_DB:
            raise PostError(f"level {level} has {measured:.2f} dBm available, but the placement "
                            f"for {args.expected_op1db:g} dBm expected OP1dB wants {wanted:.2f}")

    op1db, ip1db = compression.one_db_point(pavail, pout)
    efficiency = compression.pae(pavail, pout, pdc_mw)
    lines = [
        figure("gain_ss_db", gain),
        figure("op1db_dbm", op1db),
        figure("ip1db_dbm", ip1db),
        figure("psat_dbm", compression.saturated_power(pout)),
        figure("pae_peak_pct", np.max(efficiency)),
        figure("pae_backoff_pct",
               compression.pae_at_backoff(pavail, pout, pdc_mw, op1db)),
        figure("pdc_idle_mw", pdc_mw[0]),
        figure("pdc_max_mw", np.max(pdc_mw)),
        figure("ib_out_min_ua", np.min(base_ua)),
        figure("ic_stage_max_ma", np.max(stage_ma)),
        figure("vc_peak_v", np.max(peak_v)),
        figure("tj_rise_k", np.max(rise_k)),
        figure("vcb_peak_v", np.max(vcb_v)),
        figure("vce_peak_v", np.max(vce_v)),
        figure("ib_out_top_ua", min(base_ua[-1])),
        figure("tj_rise_driver_k", np.max(driver_rise_k)),
        "level  pavail_dbm  pout_dbm  gain_db  pdc_mw  pae_pct  ib_min_ua  ic_stage_ma",
    ]
    for level in range(LEVELS):
        lines.append(f"{level:5d}  {pavail[level]:10.2f}  {pout[level]:8.2f}  "
                     f"{pout[level] - pavail[level]:7.2f}  {pdc_mw[level]:6.2f}  "
                     f"{efficiency[level]:7.2f}  {min(base_ua[level]):9.2f}  "
                     f"{stage_ma[level]:11.2f}")
    return lines


# idle

def run_idle(args, folder):
    plot = rawfile.load(folder / "idle.raw", "time", "vout", "isup", "vdd", "ic1", "ic2", "ic3",
                        "viref")
    time = plot["time"]
    window = tone.last_seconds(time, args.window_ns * 1e-9)
    line_hz, line_dbm = tone.strongest_line(time, plot["vout"], window, R0, args.f0)

    def mean(values):
        return tone.window_mean(time, values, window, args.f0)

    current_ma = {"input": 1e3 * mean(plot["ic1"]), "driver": 1e3 * mean(plot["ic2"]),
                  "output": 1e3 * mean(plot["ic3"])}
    ratio_pct = {stage: 100 * current_ma[stage] / (EMITTERS[stage] * args.iref_ma)
                 for stage in EMITTERS}
    lines = [
        figure("pdc_mw", 1e3 * mean(plot["vdd"] * plot["isup"])),
        figure("pout_dbm", tone.ac_power_dbm(time, plot["vout"], window, R0, args.f0)),
        figure("line_ghz", line_hz / 1e9),
        figure("line_dbm", line_dbm),
        figure("ic_input_ma", current_ma["input"]),
        figure("ic_driver_ma", current_ma["driver"]),
        figure("ic_output_ma", current_ma["output"]),
        figure("viref_v", mean(plot["viref"])),
    ]
    lines += [figure(f"ic_{stage}_ratio_pct", ratio_pct[stage]) for stage in EMITTERS]
    lines.append(figure("ic_ratio_error_pct",
                        max(abs(ratio - 100) for ratio in ratio_pct.values())))
    return lines


# command line

class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise PostError(message)


def parser():
    common = Parser(add_help=False)
    common.add_argument("--f0", type=float, default=tone.F0, help="tone frequency in Hz")
    common.add_argument("--periods", type=int, default=20,
                        help="whole periods of f0 in the measurement window")

    top = Parser(prog="python3 -m orapa60.post")
    kinds = top.add_subparsers(dest="kind", required=True, parser_class=Parser)
    small = kinds.add_parser("sparam", parents=[common])
    small.add_argument("--variants", nargs="*", default=[],
                       help="more runs, read from sparam_NAME.raw; the worst of each figure is printed")
    small.add_argument("--off", nargs="*", default=[],
                       help="runs with the amplifier off, read from sparam_NAME.raw; their "
                            "largest S21 over the band is printed")
    small.set_defaults(run=run_sparam)

    amplify = kinds.add_parser("amplify", parents=[common])
    amplify.add_argument("--pin-dbm", type=float, required=True)
    amplify.set_defaults(run=run_amplify)

    sweep = kinds.add_parser("compression", parents=[common])
    sweep.add_argument("--expected-op1db", type=float, required=True)
    sweep.add_argument("--devices", type=int, default=2,
                       help="output transistors, each written as ib1, vc1, vb1, rise1, ib2, ..., "
                            "and their shared emitter as ve")
    sweep.add_argument("--drivers", type=int, default=2,
                       help="driver transistors, written as driver_rise1, driver_rise2, ...")
    sweep.set_defaults(run=run_compression)

    idle = kinds.add_parser("idle", parents=[common])
    idle.add_argument("--window-ns", type=float, default=2.0)
    idle.add_argument("--iref-ma", type=float, default=1.0, help="reference current in mA")
    idle.set_defaults(run=run_idle)
    return top


def run_folder():
    """The run folder that signoff names, or the working folder."""
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    if not folder.is_dir():
        raise PostError(f"run folder {folder} does not exist")
    return folder


def report(name, produce):
    """Print the figures that produce() returns, or its error on stderr with exit status 1."""
    try:
        lines = produce()
    except Exception as error:
        reason = " ".join(str(error).split()) or type(error).__name__
        print(f"{name}: {reason}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    kind = argv[0] if argv else "post"

    def produce():
        args = parser().parse_args(argv)
        if args.f0 <= 0 or args.periods < 1:
            raise PostError("--f0 and --periods must be positive")
        for option in ("devices", "drivers", "iref_ma"):
            if not getattr(args, option, 1) > 0:
                raise PostError(f"--{option.replace('_', '-')} must be positive")
        return args.run(args, run_folder())

    return report(f"orapa60.post {kind}", produce)


if __name__ == "__main__":
    sys.exit(main())
