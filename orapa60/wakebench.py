"""Wake-up testbench: standby to on and back at -30 dBm, at the corner's input 1 dB level and
at full drive, on one netlist and corner: python3 -m orapa60.wakebench."""

import argparse
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

from orapa60 import compression, modelbench, rawfile, tone, wakeup
from orapa60.modelbench import BenchError, Netlist, settings_for, simulate
from orapa60.post import EMITTERS, PostError, R0, figure

DECK = "benches/wakeup.sp"
SMALL_DBM = -30.0
EXPECTED_OP1DB_DBM = 6.5
FULL_DRIVE_OVER_IP1DB_DB = 8.0
OUTPUT_DEVICE_EMITTERS = 9

# EN rises once the tone has settled and falls once the stages have warmed up
RISE_NS = 0.3
# The timed levels stay on for 16 ns, where the gain has moved under 0.1 dB over the last 5 ns at
# every corner (the kit's thermal pole is about 5 ns). The full-drive run is read for its limits
# only, and its gain has settled as far by 12 ns.
ON_NS = {"small": 16.0, "p1db": 16.0, "full": 12.0}
AFTER_FALL_NS = 2.0
EDGE_NS = 0.1

# the sliding window, the settled reference before the fall, and how still it must be
WINDOW_PERIODS = 2
REFERENCE_PERIODS = 20
REFERENCE_GUARD_NS = 0.1
DRIFT_SPAN_NS = 5.0
DRIFT_GAIN_DB = 0.1
DRIFT_PHASE_DEG = 1.0
GAIN_TOLERANCE_DB = 0.5
PHASE_TOLERANCE_DEG = 5.0
OFF_DROP_DB = 30.0
BASE_PERIODS = 20
RAMP_SHARE = 0.9
LEVEL_TOLERANCE_DB = 0.2

VECTORS = ("vsrc", "vout", "ven", "isup", "vdd", "isource", "viref", "ic1", "ic2", "ic3",
           "vc1", "vc2", "ib1", "ib2", "iq1", "iq2")
STAGE_CURRENTS = {"input": "ic1", "driver": "ic2", "output": "ic3"}


def output_devices(cells):
    """Names of the two output devices under the core: flat in an extraction, nested in the schematic."""
    text = Path(cells).read_text(errors="replace").lower()
    core = re.search(r"^\.subckt\s+orapa60_core\b(.*?)^\.ends", text, re.S | re.M)
    if core is None:
        raise BenchError(f"{cells} holds no orapa60_core")
    instances = {line.split()[0] for line in core[1].splitlines() if line.startswith("x")}
    if {"xout_xq3a", "xout_xq3b"} <= instances:
        return "xout_xq3a", "xout_xq3b"
    if "xout" in instances:
        return "xout.xq3a", "xout.xq3b"
    raise BenchError(f"{cells} has neither the extraction's xout_xq3a nor the schematic's xout")


def probes(devices):
    """Settings that name the output devices' base and collector currents for the deck."""
    names = {}
    for index, device in enumerate(devices, start=1):
        names[f"ib{index}x"] = f'"@q.xdut.xcore.{device}.qnpn13g2[ib]"'
        names[f"iq{index}x"] = f'"@q.xdut.xcore.{device}.qnpn13g2[ic]"'
    return names


def one_db_level(netlist, folder, f0):
    """The corner's input 1 dB level, from short steady runs placed as the compression testbench's."""
    reference = modelbench.run_levels(netlist, folder / "reference", f0, [compression.REFERENCE_DBM])
    gain = compression.small_signal_gain(*reference)
    placed = compression.placement(gain, EXPECTED_OP1DB_DBM)[:len(compression.KNEE_OFFSETS_DB) + 1]
    knee = modelbench.run_levels(netlist, folder / "knee", f0, placed)
    pavs = np.concatenate((reference[0], knee[0]))
    pout = np.concatenate((reference[1], knee[1]))
    op1db, ip1db = compression.one_db_point(pavs, pout)
    return gain, op1db, ip1db


def run_edges(netlist, folder, f0, level_dbm, devices, on_ns):
    tstep = 1 / (modelbench.STEPS_PER_PERIOD * f0)
    settings = settings_for(f0, pin_dbm=level_dbm, t_rise=RISE_NS * 1e-9,
                            t_fall=(RISE_NS + on_ns) * 1e-9, edge=EDGE_NS * 1e-9,
                            **probes(devices),
                            tstop=f"{(RISE_NS + on_ns + AFTER_FALL_NS) * 1e-9:.6g}",
                            tmax=f"{tstep:.6g}")
    simulate(DECK, netlist, folder, settings, ["wakeup.raw"])
    return rawfile.load(folder / "wakeup.raw", "time", *VECTORS)


def edge_figures(plot, f0, level_dbm):
    """Wake-up, turn-off and the output stage's limits of one run."""
    time = plot["time"]
    high = float(np.max(plot["ven"]))
    rise = wakeup.crossing(time, plot["ven"], high / 2, rising=True)
    fall = wakeup.crossing(time, plot["ven"], high / 2, rising=False, after=rise)

    ends, output, _ = wakeup.sliding(time, plot["vout"], f0, WINDOW_PERIODS)
    _, source, _ = wakeup.sliding(time, plot["vsrc"], f0, WINDOW_PERIODS)
    settled_end = fall - REFERENCE_GUARD_NS * 1e-9
    if settled_end - DRIFT_SPAN_NS * 1e-9 - REFERENCE_PERIODS / f0 < rise:
        raise PostError("the on window is too short for a settled reference")
    transfer = output / source
    settled = wakeup.reference(ends, transfer, settled_end, REFERENCE_PERIODS, f0)
    gain, phase = wakeup.relative(transfer, settled)

    # the reference must be still: the same periods DRIFT_SPAN_NS earlier lie close to it
    earlier = wakeup.reference(ends, transfer, settled_end - DRIFT_SPAN_NS * 1e-9,
                               REFERENCE_PERIODS, f0)
    drift_db, drift_deg = (float(value[0]) for value in wakeup.relative([earlier], settled))
    if abs(drift_db) > DRIFT_GAIN_DB or abs(drift_deg) > PHASE_TOLERANCE_DEG / 5:
        raise PostError(f"the gain moved {drift_db:.3f} dB and {drift_deg:.2f} degrees over the "
                        f"last {DRIFT_SPAN_NS:g} ns before the fall, so it is not settled")

    available = tone.available_dbm(wakeup.reference(ends, source, settled_end,
                                                    REFERENCE_PERIODS, f0), R0)
    if abs(available - level_dbm) > LEVEL_TOLERANCE_DB:
        raise PostError(f"the source has {available:.2f} dBm available, not {level_dbm:.2f}")
    pout = tone.load_dbm(wakeup.reference(ends, output, settled_end, REFERENCE_PERIODS, f0), R0)

    wake = wakeup.settling_time(ends, gain, phase, rise, settled_end - REFERENCE_PERIODS / f0,
                                GAIN_TOLERANCE_DB, PHASE_TOLERANCE_DEG)
    off = wakeup.fall_time(ends, gain, fall, OFF_DROP_DB)
    before = ends < rise
    standby_db = float(np.max(gain[before])) if np.any(before) else float("nan")

    # limits: stage currents as one-period means, the collectors' instantaneous peak over the
    # whole run, and base currents as means over the compression testbench's 20 periods. The
    # base current is held from where the output stage first reaches RAMP_SHARE of its settled
    # current until the fall. Before that the base gives back charge as the swing builds and
    # its mean dips below zero for a few hundred ps, which is reported on its own
    emitter_ma = max(
        1e3 * float(np.max(wakeup.sliding(time, plot[name], f0, 1)[2])) / EMITTERS[stage]
        for stage, name in STAGE_CURRENTS.items())
    stage_ends, _, stage = wakeup.sliding(time, plot["ic3"], f0, 1)
    settled_stage = float(np.mean(stage[(stage_ends <= settled_end)
                                        & (stage_ends > settled_end - REFERENCE_PERIODS / f0)]))
    ramped = wakeup.crossing(stage_ends, stage, RAMP_SHARE * settled_stage, rising=True, after=rise)
    base_ua, ramp_ua = [], []
    for name in ("ib1", "ib2"):
        base_ends, _, base = wakeup.sliding(time, plot[name], f0, BASE_PERIODS)
        on = (base_ends > ramped) & (base_ends <= fall)
        ramp = (base_ends > rise) & (base_ends <= ramped)
        base_ua.append(1e6 * float(np.min(base[on])))
        if not np.any(ramp):
            raise PostError("no base current window ends between the EN rise and the stage's ramp")
        ramp_ua.append(1e6 * float(np.min(base[ramp])))
    return {
        "wake_ns": 1e9 * wake,
        "off_ns": 1e9 * off,
        "gain_db": pout - available,
        "pout_dbm": pout,
        "pavail_dbm": available,
        "standby_gain_db": standby_db,
        "ic_emitter_peak_ma": emitter_ma,
        "ic_device_peak_ma": 1e3 * max(float(np.max(plot[name])) for name in ("iq1", "iq2"))
        / OUTPUT_DEVICE_EMITTERS,
        "ib_out_min_ua": min(base_ua),
        "ib_out_ramp_min_ua": min(ramp_ua),
        "ramp_ns": 1e9 * (ramped - rise),
        "vc_peak_v": max(float(np.max(plot[name])) for name in ("vc1", "vc2")),
        "drift_db": drift_db,
        "drift_deg": drift_deg,
    }


# power-down: the source's own start, found first without a tone, then the tone from when the
# output stage reaches START_SHARE of its final current until it has stayed within
# SETTLED_SHARE of it for SETTLED_NS
PREVIEW_NS = 1000.0
PREVIEW_STEP_NS = 1.0
FINAL_NS = 50.0
START_SHARE = 0.8
SETTLED_SHARE = 0.05
SETTLED_NS = 10.0


def preview_powerdown(netlist, folder, f0, devices):
    """Start and settled times of the output stage's current when EN and the source start together."""
    settings = settings_for(f0, pin_dbm=SMALL_DBM, t_tone=1.0, powerdown=1,
                            t_rise=RISE_NS * 1e-9, t_fall=1.0, edge=EDGE_NS * 1e-9,
                            **probes(devices), tstop=f"{PREVIEW_NS * 1e-9:.6g}",
                            tmax=f"{PREVIEW_STEP_NS * 1e-9:.6g}")
    simulate(DECK, netlist, folder, settings, ["wakeup.raw"])
    plot = rawfile.load(folder / "wakeup.raw", "time", "ic3", "ven")
    time, current = plot["time"], plot["ic3"]
    rise = wakeup.crossing(time, plot["ven"], float(np.max(plot["ven"])) / 2, rising=True)
    final = tone.window_mean(time, current, tone.last_seconds(time, FINAL_NS * 1e-9), 1e9)
    if not final > 0:
        raise PostError("the output stage carries no current at the end of the power-down preview")
    start = wakeup.crossing(time, current, START_SHARE * final, rising=True)
    outside = np.flatnonzero(np.abs(current - final) > SETTLED_SHARE * final)
    settled = float(time[outside[-1]]) if outside.size else start
    if settled > (PREVIEW_NS - FINAL_NS) * 1e-9:
        raise PostError(f"the output stage is not within {100 * SETTLED_SHARE:g} % of its final "
                        f"current before the last {FINAL_NS:g} ns of the preview")
    return rise, start, settled


def powerdown_bench(args, netlist, folder, devices):
    rise, start, settled = preview_powerdown(netlist, folder / "preview", args.f0, devices)
    currents = [figure("stage_start_ns", 1e9 * (start - rise)),
                figure("stage_settled_ns", 1e9 * (settled - rise))]
    if not args.tone:
        return currents

    tone_start = start - 2e-9
    stop = settled + SETTLED_NS * 1e-9
    settings = settings_for(args.f0, pin_dbm=SMALL_DBM, t_tone=tone_start, t_fine=tone_start - 0.1e-9,
                            powerdown=1, t_rise=RISE_NS * 1e-9, t_fall=1.0, edge=EDGE_NS * 1e-9,
                            **probes(devices), tstop=f"{stop:.6g}",
                            tmax=f"{PREVIEW_STEP_NS * 1e-9:.6g}")
    simulate(DECK, netlist, folder / "tone", settings, ["wakeup.raw"])
    plot = rawfile.load(folder / "tone" / "wakeup.raw", "time", *VECTORS)
    time = plot["time"]
    high = float(np.max(plot["ven"]))
    rise = wakeup.crossing(time, plot["ven"], high / 2, rising=True)

    # the tone's windows only, the settled reference at the end of the run
    first = tone_start + 0.2e-9
    ends, output, _ = wakeup.sliding(time, plot["vout"], args.f0, WINDOW_PERIODS, start=first)
    _, source, _ = wakeup.sliding(time, plot["vsrc"], args.f0, WINDOW_PERIODS, start=first)
    transfer = output / source
    settled_end = float(ends[-1])
    reference = wakeup.reference(ends, transfer, settled_end, REFERENCE_PERIODS, args.f0)
    earlier = wakeup.reference(ends, transfer, settled_end - DRIFT_SPAN_NS * 1e-9,
                               REFERENCE_PERIODS, args.f0)
    drift_db, drift_deg = (float(value[0]) for value in wakeup.relative([earlier], reference))
    if abs(drift_db) > DRIFT_GAIN_DB or abs(drift_deg) > DRIFT_PHASE_DEG:
        raise PostError(f"the gain moved {drift_db:.3f} dB and {drift_deg:.2f} degrees over the "
                        f"last {DRIFT_SPAN_NS:g} ns, so it is not settled")
    gain, phase = wakeup.relative(transfer, reference)
    if abs(gain[0]) <= GAIN_TOLERANCE_DB and abs(phase[0]) <= PHASE_TOLERANCE_DEG:
        raise PostError("the output is already settled when the tone starts, so the wake-up "
                        "time is not resolved")
    wake = wakeup.settling_time(ends, gain, phase, rise, settled_end - REFERENCE_PERIODS / args.f0,
                                GAIN_TOLERANCE_DB, PHASE_TOLERANCE_DEG)
    return [
        figure("wake_powerdown_ns", 1e9 * wake),
        figure("stage_start_ns", 1e9 * (start - rise)),
        figure("stage_settled_ns", 1e9 * (settled - rise)),
        figure("drift_db", drift_db),
        figure("drift_deg", drift_deg),
    ]


def bench(args):
    netlist = Netlist.from_environment()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    devices = output_devices(netlist.cells)
    if args.powerdown:
        lines = powerdown_bench(args, netlist, folder, devices)
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return lines + [figure("cpu_s", usage.ru_utime + usage.ru_stime)]

    gain, op1db, ip1db = one_db_level(netlist, folder / "levels", args.f0)
    levels = {"small": SMALL_DBM, "p1db": ip1db, "full": ip1db + FULL_DRIVE_OVER_IP1DB_DB}
    runs = {}
    for name, level in levels.items():
        plot = run_edges(netlist, folder / name, args.f0, level, devices, ON_NS[name])
        runs[name] = edge_figures(plot, args.f0, level)

    # the wake-up and turn-off rows cover the two signal levels, the limits every run
    timed = ("small", "p1db")
    lines = [
        figure("wake_ns", max(runs[name]["wake_ns"] for name in timed)),
        figure("off_ns", max(runs[name]["off_ns"] for name in timed)),
        figure("ic_emitter_peak_ma", max(run["ic_emitter_peak_ma"] for run in runs.values())),
        figure("ib_out_min_ua", min(run["ib_out_min_ua"] for run in runs.values())),
        figure("ib_out_ramp_min_ua", min(run["ib_out_ramp_min_ua"] for run in runs.values())),
        figure("vc_peak_v", max(run["vc_peak_v"] for run in runs.values())),
        figure("ic_device_peak_ma", max(run["ic_device_peak_ma"] for run in runs.values())),
        figure("gain_ss_db", gain),
        figure("op1db_dbm", op1db),
        figure("ip1db_dbm", ip1db),
    ]
    for name, run in runs.items():
        lines += [figure(f"{key}_{name}", value) for key, value in run.items()]
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    lines.append(figure("cpu_s", usage.ru_utime + usage.ru_stime))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m orapa60.wakebench")
    parser.add_argument("--f0", type=float, default=tone.F0, help="tone frequency in Hz")
    parser.add_argument("--powerdown", action="store_true",
                        help="wake from power-down: the IREF source starts at the EN rise")
    parser.add_argument("--tone", action="store_true",
                        default=os.environ.get("SIGNOFF_TONE", "0") not in ("", "0"),
                        help="with --powerdown, also run the tone through the source's start for "
                             "the gain and phase (minutes of 60 GHz transient; SIGNOFF_TONE=1, "
                             "from --at tone=1, sets it)")
    args = parser.parse_args(argv)
    try:
        lines = bench(args)
    except (BenchError, PostError, wakeup.WakeupError, compression.CompressionError,
            rawfile.RawFileError, tone.ToneError) as error:
        print(f"orapa60.wakebench: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
