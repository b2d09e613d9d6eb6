"""Phase shifter testbenches: the 32 states, compression and settling, with the DACs set from the table."""

import argparse
import csv
import os
import re
import sys
from pathlib import Path

import numpy as np

from orapa60 import compression, modelbench, phase, rawfile, sparam, tone
from orapa60.post import figure

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "rtl" / "tile_table.svh"
FIXTURE = "benches/phase_fixture.spice"
BIT_NODES = ("is", "i4", "i3", "i2", "i1", "i0", "qs", "q4", "q3", "q2", "q1", "q0")
REFERENCES = ("r0", "r90", "r180", "r270")


BenchError = modelbench.BenchError


def netlist_files():
    """The corner's header and the cells, as the sign-off run hands them over."""
    netlist = modelbench.Netlist.from_environment()
    return netlist.header, netlist.cells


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
    """Gate levels of the two DAC words, in BIT_NODES order."""
    levels = []
    for value in (i_value, q_value):
        if abs(value) > phase.FULL_SCALE:
            raise BenchError(f"DAC value {value} is out of range")
        levels.append(vdd if value < 0 else 0.0)
        levels += [vdd if abs(value) >> bit & 1 else 0.0 for bit in range(phase.MAGNITUDE_BITS - 1, -1, -1)]
    return levels


def swept_bits(pairs, vdd):
    """Bit sources that follow the swept node st: state k's levels hold from k - 0.4 to k + 0.4."""
    columns = list(zip(*(bit_levels(i_value, q_value, vdd) for i_value, q_value in pairs)))
    lines = ["Vstate st 0 0"]
    for node, levels in zip(BIT_NODES, columns):
        points = []
        for index, level in enumerate(levels):
            points += [f"{index - 0.4:g}, {level:.4g}", f"{index + 0.4:g}, {level:.4g}"]
        lines.append(f"B{node} {node} 0 v = pwl(v(st), {', '.join(points)})")
    return lines


def compose(title, body, control, parameters=()):
    header, cells = netlist_files()
    # The off gate lines and NOR nodes of the DACs hang on leakage alone, so 1 Tohm ties them
    # down, and each new code goes straight to gmin stepping, which plain Newton from the code
    # before seldom spares (the DC sweep of the 32 states took 19 s against 23 s at tt)
    lines = [title, f".include {header}", f".include {cells}", ".option rshunt=1e12 noopiter", *fixture_lines(), *body]
    lines += [f".param {name}={value}" for name, value in parameters]
    lines += [".control", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(text, folder, expected):
    modelbench.run_text(text, folder, expected, text.splitlines()[0])


def corner_vdd():
    value = os.environ.get("SIGNOFF_VDD")
    if not value:
        raise BenchError("$SIGNOFF_VDD is not set")
    return float(value)


# the 32 states, small signal

def state_currents(folder, pairs, vdd):
    """Supply current and each DAC output current (A) at every (I, Q) pair, on the transistors.

    One DC sweep steps through the pairs, so each operating point starts from the one before.
    """
    control = ["dc vstate 0 {} 1".format(len(pairs) - 1),
               "wrdata currents.txt i(vdd) i(vr0) i(vr90) i(vr180) i(vr270)"]
    simulate(compose("pa_phase DAC currents at each state", swept_bits(pairs, vdd), control),
             folder, ["currents.txt"])
    table = np.loadtxt(folder / "currents.txt", ndmin=2)
    if table.shape[0] != len(pairs):
        raise BenchError(f"{folder}: expected {len(pairs)} operating points, read {table.shape[0]}")
    # wrdata writes the sweep beside each vector
    return [{"vdd": -row[1], **{name: row[2 * k + 3] for k, name in enumerate(REFERENCES)}} for row in table]


def held_sweep(folder, name, currents, sweep, outputs):
    """The phase shifter alone, its references held at each state's DAC currents, one analysis a state.

    The DACs only set the references' DC currents, and each reference node is held at RF by its
    0.5 pF and isolated from its base by 5.2 kohm, so their output impedance is left out.
    """
    control = []
    for index, state in enumerate(currents):
        control += [f"alter i{ref} dc={max(state[ref], 0.0):.9g}" for ref in REFERENCES]
        control += [sweep, *[line.format(index=index) for line in outputs]]
    held = {ref: 0.0 for ref in REFERENCES}
    ports = ["Vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50", "Vp2 rfout 0 dc 0 ac 1 portnum 2 z0 50"]
    return held_deck(f"pa_phase {name}: held DAC currents", held, ports, control)


def sweep_states(folder, entries, vdd, points=120):
    """S-parameters from 1 to 120 GHz at every state, one raw file a state."""
    currents = state_currents(folder / "dac", entries, vdd)
    expected = [f"state{code}.raw" for code in range(len(entries))]
    text = held_sweep(folder, "states", currents, f"sp lin {points} 1G 120G",
                      ["write state{index}.raw s_1_1 s_2_1 s_1_2 s_2_2"])
    simulate(text, folder, expected)
    return [sparam.read_network(folder / name) for name in expected], currents


def at(net, frequency):
    index = np.argmin(np.abs(net.f - frequency))
    if abs(net.f[index] - frequency) > 1e6:
        raise BenchError(f"the sweep has no point at {frequency / 1e9:g} GHz")
    return net.s[index]


def states_bench(folder, entries):
    vdd = corner_vdd()
    networks, currents = sweep_states(folder, entries, vdd)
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
    figures["supply_max_ma"] = 1e3 * max(current["vdd"] for current in currents)
    with open(folder / "states.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "i", "q", "gain_db", "phase_deg", "phase_error_deg", "supply_ma",
                         "ref0_ma", "ref90_ma", "ref180_ma", "ref270_ma"])
        for code, ((i_value, q_value), value, error, current) in enumerate(zip(entries, s21, errors, currents)):
            writer.writerow([code, i_value, q_value, f"{gains[code]:.3f}", f"{np.degrees(np.angle(value)):.2f}",
                             f"{error:.2f}", f"{1e3 * current['vdd']:.3f}",
                             *(f"{1e3 * current[name]:.4f}" for name in REFERENCES)])
    return figures


# compression, at the states of least margin

# Code 4 runs two devices near 0.8 of full scale (I 26, Q 24 in the table searched at tt), the
# most current of any state, and it compresses first: its 1 dB point came 1.5 to 2.4 dB below
# that of code 12 (I -12, Q 15) at every corner in a whole run of the tile configuration.
COMPRESSION_CODES = (4,)
COMPRESSION_LEVELS_DBM = (-30, -10, -7, -4, -2, 0, 2, 4, 7, 10)
# The levels follow one another in one transient, 1 ns each (the first 1.5 ns), so that the
# base feeds' bias shift (5.2 kohm on about 0.4 pF) carries over from level to level, and each
# level's last 20 periods are read. At slow_cold the 1 dB point came 0.35 dB higher than with
# each level run alone for 2.5 ns at 40 points a period.
FIRST_LEVEL_S = 1.5e-9
LEVEL_S = 1.0e-9
LEVEL_EDGE_S = 50e-12
MEASURE_PERIODS = 20
STEPS_PER_PERIOD = 32


def level_ends():
    return [FIRST_LEVEL_S + LEVEL_S * index for index in range(len(COMPRESSION_LEVELS_DBM))]


def envelope_pwl():
    """The source's EMF amplitude, level by level, each reached within a short edge."""
    points, start = [], 0.0
    for level, end in zip(COMPRESSION_LEVELS_DBM, level_ends()):
        emf = np.sqrt(8 * 50 * 1e-3 * 10 ** (level / 10))
        points += [(start + (LEVEL_EDGE_S if start > 0 else 0.0), emf), (end, emf)]
        start = end
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def held_deck(title, currents, body, control):
    """A deck with each DAC output held at its operating current by an ideal source.

    The DACs' lv MOS would set the time step of a 60 GHz transient, and they only carry DC
    there, so their currents are taken from the operating point at the same code.
    """
    header, cells = netlist_files()
    lines = [title, f".include {header}", f".include {cells}",
             "Vdd vdd 0 {vdd}"]
    lines += [f"I{ref} vdd {ref} {value if isinstance(value, str) else f'{max(value, 0.0):.9g}'}"
              for ref, value in currents.items()]
    lines += ["Xphase rfin rfout vdd r0 r90 r180 r270 0 pa_phase", *body, ".control", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def compression_bench(folder, entries, f0=60e9):
    vdd = corner_vdd()
    ends = level_ends()
    body = [f"Venv env 0 {envelope_pwl()}", f"Bsrc src 0 v = v(env) * sin({2 * np.pi * f0:.9g} * time)",
            "Rsrc src rfin 50", "Rload rfout 0 50", ".save v(src) v(rfout)"]
    swept = state_currents(folder / "dac", [entries[code] for code in COMPRESSION_CODES], vdd)
    currents = {code: {ref: state[ref] for ref in REFERENCES} for code, state in zip(COMPRESSION_CODES, swept)}
    step = 1 / (STEPS_PER_PERIOD * f0)
    figures = {}
    least = None
    for code in COMPRESSION_CODES:
        control = [f"tran {step:.6g} {ends[-1]:.6g} 0 {step:.6g}", "write levels.raw v(src) v(rfout)"]
        text = held_deck(f"pa_phase compression at code {code}", currents[code], body, control)
        simulate(text, folder / f"code{code}", ["levels.raw"])
        plot = rawfile.load(folder / f"code{code}" / "levels.raw", "time", "v(src)", "v(rfout)")
        pout = []
        for end in ends:
            inside = plot["time"] <= end * (1 + 1e-9)
            amplitude = tone.fundamental(plot["time"][inside], plot["v(rfout)"][inside], f0, MEASURE_PERIODS)
            pout.append(tone.load_dbm(abs(amplitude)))
        _, ip1db = compression.one_db_point(np.array(COMPRESSION_LEVELS_DBM, dtype=float), np.array(pout))
        figures[f"ip1db_code{code}_dbm"] = ip1db
        least = ip1db if least is None else min(least, ip1db)
    figures["ip1db_dbm"] = least
    return figures


# settling after a code step

# The step that moves the most: the I sign flipped at full scale, one device from full scale to
# off and its opposite from off to full scale.
SETTLE_STEPS = ((0, 16),)
STEP_AT_S = 1e-9
EDGE_S = 20e-12
SETTLE_STOP_S = 17e-9
SETTLE_LEVEL_DBM = -30.0
SETTLE_TOLERANCE_DEG = 5.0
WINDOW_PERIODS = 3
SETTLE_STEPS_PER_PERIOD = 16
DAC_STEP_S = 25e-12


def bit_steps(before, after, vdd):
    """Each bit source as a step from its level at one code to its level at the other."""
    lines = []
    for node, start, end in zip(BIT_NODES, bit_levels(*before, vdd), bit_levels(*after, vdd)):
        lines.append(f"V{node} {node} 0 pwl(0 {start:.4g} {STEP_AT_S:.6g} {start:.4g} "
                     f"{STEP_AT_S + EDGE_S:.6g} {end:.4g})")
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


def pwl(time, values, points=1500):
    grid = np.linspace(0.0, time[-1], points)
    samples = np.interp(grid, time, values)
    return "pwl(" + " ".join(f"{t:.6g} {max(v, 0.0):.6g}" for t, v in zip(grid, samples)) + ")"


def settle_bench(folder, entries, f0=60e9):
    """Phase settling after a code step, in two runs.

    The DACs step on their transistors with the phase shifter as their load and no tone, which
    lets the time step grow. Their four output currents then drive the phase shifter alone,
    with the tone, where the 60 GHz carrier sets the time step. The DACs see the same load in
    both runs, and the phase shifter sees only their currents.
    """
    vdd = corner_vdd()
    emf = np.sqrt(8 * 50 * 1e-3 * 10 ** (SETTLE_LEVEL_DBM / 10))
    figures = {}
    worst = 0.0
    for before, after in SETTLE_STEPS:
        run = folder / f"step{before}_{after}"
        control = [f"tran {DAC_STEP_S:.6g} {SETTLE_STOP_S:.6g} 0 {DAC_STEP_S:.6g}",
                   "write dac.raw i(vr0) i(vr90) i(vr180) i(vr270)"]
        loads = [*bit_steps(entries[before], entries[after], vdd), "Rsrc rfin 0 50", "Rload rfout 0 50",
                 ".save i(vr0) i(vr90) i(vr180) i(vr270)"]
        simulate(compose(f"pa_phase DAC step from code {before} to {after}", loads, control), run / "dac", ["dac.raw"])
        plot = rawfile.load(run / "dac" / "dac.raw", "time", "i(vr0)", "i(vr90)", "i(vr180)", "i(vr270)")
        currents = {ref: pwl(plot["time"], plot[f"i(v{ref})"]) for ref in REFERENCES}

        step = 1 / (SETTLE_STEPS_PER_PERIOD * f0)
        body = [f"Vsrc src 0 dc 0 sin(0 {emf:.6g} {f0:.6g})", "Rsrc src rfin 50", "Rload rfout 0 50",
                ".save v(src) v(rfout)"]
        control = [f"tran {step:.6g} {SETTLE_STOP_S:.6g} 0 {step:.6g}", "write settle.raw v(src) v(rfout)"]
        text = held_deck(f"pa_phase settling from code {before} to {after}", currents, body, control)
        simulate(text, run / "tone", ["settle.raw"])
        plot = rawfile.load(run / "tone" / "settle.raw", "time", "v(src)", "v(rfout)")
        times, track = phase_track(plot["time"], plot["v(rfout)"], plot["v(src)"], f0)
        settled = settle_time(times, track)
        figures[f"settle_{before}_{after}_ns"] = 1e9 * settled
        worst = max(worst, settled)
    figures["settle_ns"] = 1e9 * worst
    return figures


# the table search, at tt

def single_frequency(folder, name, pairs, vdd, frequency=60e9):
    """S21 at one frequency for each (I, Q) pair: the DACs' DC sweep, then the held phase shifter."""
    currents = state_currents(folder / name, pairs, vdd)
    text = held_sweep(folder, name, currents, f"sp lin 1 {frequency:.6g} {frequency:.6g}",
                      [f"print s_2_1 >> {name}.txt"])
    simulate(text, folder / name, [f"{name}.txt"])
    values = []
    for line in (folder / name / f"{name}.txt").read_text().splitlines():
        match = re.match(r"\s*s_2_1\s*=\s*([-+0-9.eE]+)\s*,\s*([-+0-9.eE]+)", line)
        if match:
            values.append(complex(float(match[1]), float(match[2])))
    if len(values) != len(pairs):
        raise BenchError(f"{name}: expected {len(pairs)} results, read {len(values)}")
    return np.array(values)


def nearest_pairs(grid, targets):
    """For each target, the (I, Q) of the grid point nearest to it, and its error against |target|."""
    values = np.arange(-phase.FULL_SCALE, phase.FULL_SCALE + 1)
    chosen, errors = [], []
    for target in targets:
        distance = np.abs(grid - target)
        row, column = np.unravel_index(np.argmin(distance), distance.shape)
        chosen.append((int(values[row]), int(values[column])))
        errors.append(distance[row, column] / abs(target))
    return chosen, np.array(errors)


# the circle's points may miss the predicted grid by this much, RMS and at worst
SEARCH_RMS_ERROR = 0.025
SEARCH_MAX_ERROR = 0.05


def search(folder):
    """The table from code to DAC words, searched on the transistors of this run.

    The two axes are swept alone first, and the sum of their responses predicts every pair.
    The circle is the largest, at its best rotation, whose 32 points all lie near enough to
    that prediction's grid. The chosen pairs are then simulated, and each one's departure
    from the sum is added to the prediction around it before the pairs are chosen again and
    simulated once more.
    """
    vdd = corner_vdd()
    values = list(range(-phase.FULL_SCALE, phase.FULL_SCALE + 1))
    axis_i = single_frequency(folder, "axis_i", [(value, 0) for value in values], vdd)
    axis_q = single_frequency(folder, "axis_q", [(0, value) for value in values], vdd)
    leak = axis_i[phase.FULL_SCALE]
    grid = axis_i[:, None] + axis_q[None, :] - leak

    # each code turns S21 by one step ahead of the code before
    angles = np.radians(phase.STEP_DEG * np.arange(phase.STATES))
    reach = min(np.abs(axis_i[[0, -1]]).min(), np.abs(axis_q[[0, -1]]).min())
    best = None
    for radius in reach * np.linspace(1.0, 0.5, 51):
        # a turn by a whole step only renumbers the codes, so the rotation stays within one
        for rotation in np.radians(np.arange(0.0, phase.STEP_DEG, 0.25)):
            targets = radius * np.exp(1j * (np.angle(axis_i[-1]) + rotation + angles))
            chosen, errors = nearest_pairs(grid, targets)
            rms = float(np.sqrt(np.mean(errors**2)))
            if errors.max() <= SEARCH_MAX_ERROR and rms <= SEARCH_RMS_ERROR and (best is None or rms < best[0]):
                best = (rms, targets, chosen)
        if best is not None:
            break
    if best is None:
        raise BenchError("no circle of 32 points lies near enough to the DACs' predicted grid")
    _, targets, chosen = best

    measured = dict(zip(chosen, single_frequency(folder, "chosen", chosen, vdd)))
    corrected = []
    for target, pair in zip(targets, chosen):
        offset = measured[pair] - grid[pair[0] + phase.FULL_SCALE, pair[1] + phase.FULL_SCALE]
        corrected.append(nearest_pairs(grid + offset, [target])[0][0])
    new = [pair for pair in dict.fromkeys(corrected) if pair not in measured]
    if new:
        measured.update(zip(new, single_frequency(folder, "corrected", new, vdd)))
    entries = [min((first, second), key=lambda pair: abs(measured[pair] - target))
               for target, first, second in zip(targets, chosen, corrected)]
    return entries, np.array([measured[pair] for pair in entries])


def table_bench(folder, committed):
    entries, s21 = search(folder)
    made_by = "python3 -m orapa60.phasebench table (the search on the transistors at tt), through make table"
    (folder / "tile_table.svh").write_text(phase.svh_text(entries, made_by))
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
