"""Phase shifter testbenches: the 32 states, compression and settling, with the DACs set from the table."""

import argparse
import csv
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from orapa60 import compression, phase, rawfile, sparam, tabletext, tone
from orapa60.post import figure

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "rtl" / "tile_table.svh"
FIXTURE = "benches/phase_fixture.spice"
SIMULATION_TIMEOUT_S = 900
BIT_SOURCES = ("vis", "vi4", "vi3", "vi2", "vi1", "vi0", "vqs", "vq4", "vq3", "vq2", "vq1", "vq0")


class BenchError(RuntimeError):
    pass


def netlist_files():
    """The corner's header and the cells, as the sign-off run hands them over."""
    paths = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(name)
        if not value or not Path(value).is_file():
            raise BenchError(f"${name} does not name a file ({value!r})")
        paths.append(Path(value))
    return paths


def fixture_lines():
    """The fixture with its relative includes made absolute, since each deck runs in its own folder."""
    out = []
    for line in (ROOT / FIXTURE).read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match and not Path(match[1]).is_absolute():
            line = f".include {ROOT / match[1]}"
        out.append(line)
    return out


def bit_levels(i_value, q_value, vdd):
    """Gate levels of the two DAC words, in BIT_SOURCES order."""
    levels = []
    for value in (i_value, q_value):
        if abs(value) > phase.FULL_SCALE:
            raise BenchError(f"DAC value {value} is out of range")
        levels.append(vdd if value < 0 else 0.0)
        levels += [vdd if abs(value) >> bit & 1 else 0.0 for bit in range(phase.MAGNITUDE_BITS - 1, -1, -1)]
    return levels


def alter_lines(i_value, q_value, vdd):
    return [f"alter {name} dc={level:.4g}" for name, level in zip(BIT_SOURCES, bit_levels(i_value, q_value, vdd))]


def compose(title, body, control, parameters=()):
    header, cells = netlist_files()
    lines = [title, f".include {header}", f".include {cells}", *fixture_lines(), *body]
    lines += [f".param {name}={value}" for name, value in parameters]
    lines += [".control", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(text, folder, expected):
    """Run one deck in its folder; every expected output must appear and the log must be clean."""
    folder.mkdir(parents=True, exist_ok=True)
    for name in expected:
        (folder / name).unlink(missing_ok=True)
    path = folder / "run.sp"
    path.write_text(text)
    with open(folder / "run.log", "w") as log:
        try:
            status = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=SIMULATION_TIMEOUT_S).returncode
        except subprocess.TimeoutExpired:
            raise BenchError(f"{path} ran longer than {SIMULATION_TIMEOUT_S} s")
    log_text = (folder / "run.log").read_text(errors="replace")
    failed = [line for line in log_text.splitlines()
              if re.search(r"\berror\b|timestep too small|aborted|doanalyses|no convergence", line, re.I)]
    missing = [name for name in expected if not (folder / name).is_file()]
    if status != 0 or failed or missing:
        reason = failed[0].strip() if failed else f"exit {status}, missing {', '.join(missing)}"
        raise BenchError(f"{path} failed: {reason}")


def corner_vdd():
    value = os.environ.get("SIGNOFF_VDD")
    if not value:
        raise BenchError("$SIGNOFF_VDD is not set")
    return float(value)


# the 32 states, small signal

def sweep_states(folder, entries, vdd, points=120):
    """S-parameters from 1 to 120 GHz at every state, one raw file a state."""
    control = []
    for code, (i_value, q_value) in enumerate(entries):
        control += alter_lines(i_value, q_value, vdd)
        control += [f"sp lin {points} 1G 120G", f"write state{code}.raw s_1_1 s_2_1 s_1_2 s_2_2",
                    f"print i(vdd) i(vr0) i(vr90) i(vr180) i(vr270) > state{code}.dc"]
    expected = [f"state{code}.raw" for code in range(len(entries))]
    ports = ["Vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50", "Vp2 rfout 0 dc 0 ac 1 portnum 2 z0 50"]
    simulate(compose("pa_phase states: S-parameters at every phase code", ports, control), folder, expected)
    return [sparam.read_network(folder / name) for name in expected]


def read_state_currents(folder, code):
    """Supply and reference currents (mA) of one state, printed at its operating point."""
    values = {}
    for line in (folder / f"state{code}.dc").read_text().splitlines():
        match = re.match(r"\s*i\((\w+)\)\s*=\s*(\S+)", line)
        if match:
            values[match[1]] = -1e3 * float(match[2]) if match[1] == "vdd" else 1e3 * float(match[2])
    if len(values) != 5:
        raise BenchError(f"state {code}: expected five currents, found {sorted(values)}")
    return values


def at(net, frequency):
    index = np.argmin(np.abs(net.f - frequency))
    if abs(net.f[index] - frequency) > 1e6:
        raise BenchError(f"the sweep has no point at {frequency / 1e9:g} GHz")
    return net.s[index]


def states_bench(folder, entries):
    vdd = corner_vdd()
    networks = sweep_states(folder, entries, vdd)
    figures = {}
    for tag, frequency in (("", 60e9), ("_57", 57e9), ("_64", 64e9)):
        s21 = np.array([at(net, frequency)[1, 0] for net in networks])
        figures[f"phase_rms{tag}_deg"] = phase.phase_rms_deg(s21)
        figures[f"gain_rms{tag}_db"] = phase.gain_rms_db(s21)
        figures[f"gain_mean{tag}_db"] = phase.mean_gain_db(s21)
    figures["s11_max_db"] = max(sparam.worst_match_db(net, 1) for net in networks)
    figures["s22_max_db"] = max(sparam.worst_match_db(net, 2) for net in networks)
    figures["k_min"] = min(sparam.least_k(net)[0] for net in networks)
    figures["delta_max"] = max(sparam.largest_delta(net)[0] for net in networks)

    s21 = np.array([at(net, 60e9)[1, 0] for net in networks])
    errors = phase.phase_errors_deg(s21)
    gains = phase.gain_db(s21)
    currents = [read_state_currents(folder, code) for code in range(len(entries))]
    figures["supply_max_ma"] = max(current["vdd"] for current in currents)
    with open(folder / "states.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "i", "q", "gain_db", "phase_deg", "phase_error_deg", "supply_ma",
                         "ref0_ma", "ref90_ma", "ref180_ma", "ref270_ma"])
        for code, ((i_value, q_value), value, error, current) in enumerate(zip(entries, s21, errors, currents)):
            writer.writerow([code, i_value, q_value, f"{gains[code]:.3f}", f"{np.degrees(np.angle(value)):.2f}",
                             f"{error:.2f}", f"{current['vdd']:.3f}", *(f"{current[name]:.4f}"
                             for name in ("vr0", "vr90", "vr180", "vr270"))])
    return figures


# compression, at the states of least margin

# code 0 puts one device at full scale, code 4 two at 0.7 of it; the others repeat these by symmetry
COMPRESSION_CODES = (0, 4)
COMPRESSION_LEVELS_DBM = (-30, -12, -9, -6, -4, -2, 0, 2, 4, 6, 8, 10)
# The base feeds' DC blocks and rppd take about 1.5 ns to shift the bias under a large drive,
# so each level runs 2.5 ns before its last 20 periods are read.
COMPRESSION_SETTLE_S = 2.5e-9
MEASURE_PERIODS = 20
STEPS_PER_PERIOD = 40


def tone_control(level_dbm, f0, stop):
    emf = np.sqrt(8 * 50 * 1e-3 * 10 ** (level_dbm / 10))
    return [f"alter vsrc sin = [ 0 {emf:.6g} {f0:.6g} ]",
            f"tran {1 / (STEPS_PER_PERIOD * f0):.6g} {stop:.6g} 0 {1 / (STEPS_PER_PERIOD * f0):.6g}"]


def compression_bench(folder, entries, f0=60e9):
    vdd = corner_vdd()
    stop = COMPRESSION_SETTLE_S + MEASURE_PERIODS / f0
    body = ["Vsrc src 0 dc 0 sin(0 0.01 60G)", "Rsrc src rfin 50", "Rload rfout 0 50", ".save v(src) v(rfout)"]
    figures = {}
    least = None
    for code in COMPRESSION_CODES:
        control = alter_lines(*entries[code], vdd)
        for index, level in enumerate(COMPRESSION_LEVELS_DBM):
            control += tone_control(level, f0, stop)
            control += [f"write code{code}_level{index}.raw v(src) v(rfout)"]
        names = [f"code{code}_level{index}.raw" for index in range(len(COMPRESSION_LEVELS_DBM))]
        simulate(compose(f"pa_phase compression at code {code}", body, control), folder / f"code{code}", names)
        pout = []
        for name in names:
            plot = rawfile.load(folder / f"code{code}" / name, "time", "v(src)", "v(rfout)")
            amplitude = tone.fundamental(plot["time"], plot["v(rfout)"], f0, MEASURE_PERIODS)
            pout.append(tone.load_dbm(abs(amplitude)))
        _, ip1db = compression.one_db_point(np.array(COMPRESSION_LEVELS_DBM, dtype=float), np.array(pout))
        figures[f"ip1db_code{code}_dbm"] = ip1db
        least = ip1db if least is None else min(least, ip1db)
    figures["ip1db_dbm"] = least
    return figures


# settling after a code step

# the steps that move the most: a sign flip at full scale (one device from off to full), and
# both signs flipped at 45 degrees
SETTLE_STEPS = ((0, 16), (4, 20))
STEP_AT_S = 1e-9
EDGE_S = 20e-12
SETTLE_STOP_S = 26e-9
SETTLE_LEVEL_DBM = -30.0
SETTLE_TOLERANCE_DEG = 5.0
WINDOW_PERIODS = 3


def bit_steps(before, after, vdd):
    """Each bit source as a step from its level at one code to its level at the other."""
    lines = []
    for name, start, end in zip(BIT_SOURCES, bit_levels(*before, vdd), bit_levels(*after, vdd)):
        lines.append(f"alter {name} pwl = [ 0 {start:.4g} {STEP_AT_S:.6g} {start:.4g} "
                     f"{STEP_AT_S + EDGE_S:.6g} {end:.4g} ]")
    return lines


def phase_track(time, output, source, f0):
    """Phase of the output against the source (degrees), window by window of a few periods."""
    period = 1 / f0
    starts = np.arange(0.0, time[-1] - WINDOW_PERIODS * period, period)
    track = []
    for start in starts:
        grid = start + WINDOW_PERIODS * period * np.arange(WINDOW_PERIODS * 64) / (WINDOW_PERIODS * 64)
        rotation = np.exp(-2j * np.pi * f0 * grid)
        ratio = np.mean(np.interp(grid, time, output) * rotation) / np.mean(np.interp(grid, time, source) * rotation)
        track.append(np.degrees(np.angle(ratio)))
    return starts + WINDOW_PERIODS * period, np.array(track)


def settle_time(times, track, tail_s=2e-9):
    """Time after the step at which the phase last leaves 5 degrees of its final value."""
    final = np.degrees(np.angle(np.mean(np.exp(1j * np.radians(track[times >= times[-1] - tail_s])))))
    error = np.abs(phase.wrap_deg(track - final))
    tail = error[times >= times[-1] - tail_s]
    if tail.max() > 1.0:
        raise BenchError(f"the phase still moves by {tail.max():.2f} degrees in the last 2 ns, so it hasn't settled")
    outside = np.flatnonzero((error > SETTLE_TOLERANCE_DEG) & (times > STEP_AT_S))
    if outside.size == 0:
        return 0.0
    return float(times[outside[-1]] - STEP_AT_S)


def settle_bench(folder, entries, f0=60e9):
    vdd = corner_vdd()
    emf = np.sqrt(8 * 50 * 1e-3 * 10 ** (SETTLE_LEVEL_DBM / 10))
    body = [f"Vsrc src 0 dc 0 sin(0 {emf:.6g} {f0:.6g})", "Rsrc src rfin 50", "Rload rfout 0 50",
            ".save v(src) v(rfout)"]
    figures = {}
    worst = 0.0
    for before, after in SETTLE_STEPS:
        control = bit_steps(entries[before], entries[after], vdd)
        step = 1 / (16 * f0)
        control += [f"tran {step:.6g} {SETTLE_STOP_S:.6g} 0 {step:.6g}", "write settle.raw v(src) v(rfout)"]
        run = folder / f"step{before}_{after}"
        simulate(compose(f"pa_phase settling from code {before} to {after}", body, control), run, ["settle.raw"])
        plot = rawfile.load(run / "settle.raw", "time", "v(src)", "v(rfout)")
        times, track = phase_track(plot["time"], plot["v(rfout)"], plot["v(src)"], f0)
        settled = settle_time(times, track)
        figures[f"settle_{before}_{after}_ns"] = 1e9 * settled
        worst = max(worst, settled)
    figures["settle_ns"] = 1e9 * worst
    return figures


# the table search, at tt

def single_frequency(folder, name, pairs, vdd, frequency=60e9):
    """S21 at one frequency for each (I, Q) pair, in one run, printed into a text file."""
    control = []
    for index, (i_value, q_value) in enumerate(pairs):
        control += alter_lines(i_value, q_value, vdd)
        control += [f"sp lin 1 {frequency:.6g} {frequency:.6g}", "print s_2_1 >> " + f"{name}.txt"]
    ports = ["Vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50", "Vp2 rfout 0 dc 0 ac 1 portnum 2 z0 50"]
    (folder / f"{name}.txt").unlink(missing_ok=True)
    simulate(compose(f"pa_phase search: {name}", ports, control), folder, [f"{name}.txt"])
    values = []
    for line in (folder / f"{name}.txt").read_text().splitlines():
        match = re.match(r"\s*s_2_1\s*=\s*([-+0-9.eE]+)\s*,\s*([-+0-9.eE]+)", line)
        if match:
            values.append(complex(float(match[1]), float(match[2])))
    if len(values) != len(pairs):
        raise BenchError(f"{name}: expected {len(pairs)} results, read {len(values)}")
    return np.array(values)


def nearest_pairs(axis_i, axis_q, leak, targets):
    """For each target, the (I, Q) whose superposed response lies nearest."""
    values = np.arange(-phase.FULL_SCALE, phase.FULL_SCALE + 1)
    grid = axis_i[:, None] + axis_q[None, :] - leak
    chosen, errors = [], []
    for target in targets:
        distance = np.abs(grid - target)
        row, column = np.unravel_index(np.argmin(distance), distance.shape)
        chosen.append((int(values[row]), int(values[column])))
        errors.append(distance[row, column] / abs(target))
    return chosen, np.array(errors)


def search(folder):
    """The table from code to DAC words, searched on the transistors of this run.

    The two axes are swept alone first, and the sum of their responses predicts every pair.
    The circle's radius and rotation are the largest and best whose 32 points all lie within
    reach of that prediction, and each point is then settled among its neighbours by
    simulating them.
    """
    vdd = corner_vdd()
    values = list(range(-phase.FULL_SCALE, phase.FULL_SCALE + 1))
    axis_i = single_frequency(folder, "axis_i", [(value, 0) for value in values], vdd)
    axis_q = single_frequency(folder, "axis_q", [(0, value) for value in values], vdd)
    leak = axis_i[phase.FULL_SCALE]

    # the rotation that turns +Q ahead of +I sets the direction of the codes
    ahead = np.angle(axis_q[-1] / axis_i[-1])
    direction = 1.0 if ahead > 0 else -1.0
    angles = direction * np.radians(phase.STEP_DEG * np.arange(phase.STATES))
    best = None
    reach = min(np.min(np.abs(axis_i[[0, -1]])), np.min(np.abs(axis_q[[0, -1]])))
    for rotation in np.radians(np.arange(0.0, 90.0, 1.0)):
        for radius in reach * np.linspace(0.70, 1.0, 31):
            targets = radius * np.exp(1j * (np.angle(axis_i[-1]) + rotation + angles))
            chosen, errors = nearest_pairs(axis_i, axis_q, leak, targets)
            if errors.max() < 0.03 and (best is None or radius > best[0] * 1.0001):
                best = (radius, rotation, targets, chosen)
    if best is None:
        raise BenchError("no circle of 32 points lies within 3 % of the DACs' reach")
    radius, rotation, targets, chosen = best

    # settle each code among its eight neighbours, on the transistors
    candidates = []
    for i_value, q_value in chosen:
        for di in (-1, 0, 1):
            for dq in (-1, 0, 1):
                pair = (i_value + di, q_value + dq)
                if max(abs(pair[0]), abs(pair[1])) <= phase.FULL_SCALE and pair not in candidates:
                    candidates.append(pair)
    responses = dict(zip(candidates, single_frequency(folder, "neighbours", candidates, vdd)))
    entries = []
    for target, (i_value, q_value) in zip(targets, chosen):
        near = [pair for pair in candidates if abs(pair[0] - i_value) <= 1 and abs(pair[1] - q_value) <= 1]
        entries.append(min(near, key=lambda pair: abs(responses[pair] - target)))
    s21 = np.array([responses[pair] for pair in entries])
    if direction < 0:
        s21 = np.conj(s21)
    return entries, s21, radius


def table_bench(folder, committed):
    entries, s21, radius = search(folder)
    made_by = "python3 -m orapa60.phasebench table (the search on the transistors at tt), through make table"
    (folder / "tile_table.svh").write_text(tabletext.svh_text(entries, made_by))
    old = phase.read_table(committed)
    return {
        "table_phase_rms_deg": phase.phase_rms_deg(s21),
        "table_gain_rms_db": phase.gain_rms_db(s21),
        "table_gain_db": phase.mean_gain_db(s21),
        "table_changes": sum(1 for new, was in zip(entries, old) if new != was),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m orapa60.phasebench")
    parser.add_argument("bench", choices=["states", "table", "compression", "settle"])
    parser.add_argument("--table", type=Path, default=TABLE)
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    try:
        if args.bench == "table":
            figures = table_bench(folder, args.table)
        else:
            bench = {"states": states_bench, "compression": compression_bench, "settle": settle_bench}[args.bench]
            figures = bench(folder, phase.read_table(args.table))
        lines = [figure(name, value) for name, value in figures.items()]
    except (BenchError, phase.PhaseError, sparam.SparamError, rawfile.RawFileError,
            compression.CompressionError, tone.ToneError, OSError, ValueError) as error:
        print(f"orapa60.phasebench: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
