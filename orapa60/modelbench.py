"""Model testbench: block testbenches, the whole sweep and the model, on one netlist and corner."""

import argparse
import csv
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from orapa60 import compression, model, rawfile, tone
from orapa60.post import LEVELS, R0, PostError, figure

ROOT = Path(__file__).resolve().parent.parent
PROJECT_NETLIST = ".include spice/orapa60.spice"
SIMULATION_TIMEOUT_S = 900
STEPS_PER_PERIOD = 42
PERIODS = 20

# Placement of a block's levels. Level 1 drives the stage 6 dB past the class-A limit
# (half its DC power) to find its saturation, and levels 2 to 7 sit below the input at
# which the linear gain would reach that saturation, where every knee from p = 0.8 up
# to a hard one has its 1 dB point.
PROBE_OVER_CLASS_A_DB = 6.0
KNEE_OFFSETS_DB = (-10.0, -6.0, -4.0, -2.5, -1.0, 1.5)
SUPPLY_V = 1.2

# the three blocks in signal order: cut that feeds each one, its deck
BLOCKS = (
    ("input", None, "benches/block_input.sp"),
    ("driver", "b2", "benches/block_driver.sp"),
    ("output", "c23t", "benches/block_output.sp"),
)
CUTS = ("b2", "c23t")


class BenchError(RuntimeError):
    pass


@dataclass
class Netlist:
    """The corner's header and the core's netlist, as the sign-off run hands them over."""
    header: Path
    cells: Path

    @classmethod
    def from_environment(cls):
        paths = []
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            value = os.environ.get(name)
            if not value or not Path(value).is_file():
                raise BenchError(f"${name} does not name a file ({value!r})")
            paths.append(Path(value))
        return cls(*paths)


def compose(deck, netlist, settings):
    """Deck text with the project's netlist swapped for the run's, and settings ahead of it.

    The deck's own include of spice/orapa60.spice (the schematic) becomes the run's header,
    the run's core netlist and the off-core networks; every other relative include is made
    absolute, because the deck runs in its own folder.
    """
    lines = (ROOT / deck).read_text().splitlines()
    swapped = [number for number, line in enumerate(lines) if line.strip() == PROJECT_NETLIST]
    if len(swapped) != 1:
        raise BenchError(f"{deck} must include spice/orapa60.spice exactly once")
    out = []
    for number, line in enumerate(lines):
        if number == swapped[0]:
            out += [f".include {netlist.header}", f".include {netlist.cells}",
                    f".include {ROOT / 'spice' / 'orapa60_top.spice'}",
                    ".control", *settings, ".endc"]
            continue
        match = re.match(r"\s*\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match and not Path(match[1]).is_absolute():
            line = f".include {ROOT / match[1]}"
        out.append(line)
    return "\n".join(out) + "\n"


def simulate(deck, netlist, folder, settings, expected):
    """Run one deck with ngspice in its own folder; every expected output must appear."""
    run_text(compose(deck, netlist, settings), folder, expected, deck)


def run_text(text, folder, expected, name):
    """Run deck text with ngspice in its own folder; a failure in the log or a missing output fails."""
    folder.mkdir(parents=True, exist_ok=True)
    for output in expected:
        (folder / output).unlink(missing_ok=True)
    path = folder / "run.sp"
    path.write_text(text)
    with open(folder / "run.log", "w") as log:
        try:
            status = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=SIMULATION_TIMEOUT_S).returncode
        except subprocess.TimeoutExpired:
            raise BenchError(f"{name} ran longer than {SIMULATION_TIMEOUT_S} s in {folder}")
    log_text = (folder / "run.log").read_text(errors="replace")
    failed = [line for line in log_text.splitlines()
              if re.search(r"\berror\b|timestep too small|aborted|doanalyses|no convergence", line, re.I)]
    missing = [output for output in expected if not (folder / output).is_file()]
    if status != 0 or failed or missing:
        reason = failed[0].strip() if failed else f"exit {status}, missing {', '.join(missing)}"
        raise BenchError(f"{name} failed in {folder}: {reason}")


def settings_for(f0, **values):
    """Control lines that set the tone, the time step and the deck's parameters."""
    lines = [f"set f0 = {f0:.6g}", f"set tstep = {1 / (STEPS_PER_PERIOD * f0):.6g}",
             f"alterparam f0 = {f0:.6g}"]
    for name, value in values.items():
        if isinstance(value, str):
            lines.append(f"set {name} = {value}")
        else:
            lines.append(f"alterparam {name} = {value:.9g}")
    return lines


def level_list(levels_dbm):
    return "( " + " ".join(f"{level:.4f}" for level in levels_dbm) + " )"


# interfaces

def interfaces(netlist, folder, f0):
    """Small-signal (Zs looking back, ZL looking forward) at each cut of the amplifier.

    The test current goes into the cut node and the probe current flows from the back side
    into the node, so ZL = V / (I_test + I_probe) and Zs = -V / I_probe.
    """
    settings = settings_for(f0, **source_impedance(complex(R0, 0), f0))
    simulate("benches/interfaces.sp", netlist, folder, settings, [f"{cut}.raw" for cut in CUTS])
    result = {}
    for cut in CUTS:
        plot = rawfile.load(folder / f"{cut}.raw", "v", "iback")
        voltage, probe = complex(plot["v"][0]), complex(plot["iback"][0])
        if probe == 0 or (1 + probe) == 0:
            raise BenchError(f"the probe current at {cut} is zero, so its impedances are undefined")
        result[cut] = (-voltage / probe, voltage / (1 + probe))
    return result


def source_impedance(z, f0, prefix="zs"):
    """Resistor, coil and capacitor in series for z at f0; the capacitor also blocks DC."""
    omega = 2 * np.pi * f0
    if z.real <= 0:
        raise BenchError(f"an impedance of {z:.4g} ohm has no positive real part to build from")
    blocking = 10e-12
    inductance = (z.imag + 1 / (omega * blocking)) / omega
    capacitance = blocking
    if inductance < 1e-15:
        inductance = 1e-15
        capacitance = 1 / (omega * (omega * inductance - z.imag))
    return {f"{prefix}_r": z.real, f"{prefix}_l": inductance, f"{prefix}_c": capacitance}


# block testbenches

@dataclass
class BlockLevels:
    pavs_dbm: np.ndarray
    pdel_dbm: np.ndarray
    idc_ma: np.ndarray


def read_block_levels(folder, zs_r, f0, count):
    """Available power of the source and delivered power of each level, with the stage's DC current."""
    pavs, pdel, idc = [], [], []
    for level in range(count):
        path = folder / f"level{level}.raw"
        if not path.is_file():
            raise model.ModelError(f"block testbench result {path} is missing")
        try:
            plot = rawfile.load(path, "time", "vsrc", "vdel", "idel", "istage")
            time = plot["time"]
            emf = tone.fundamental(time, plot["vsrc"], f0, PERIODS)
            voltage = tone.fundamental(time, plot["vdel"], f0, PERIODS)
            current = tone.fundamental(time, plot["idel"], f0, PERIODS)
            window = tone.last_periods(time, f0, PERIODS)
            idc.append(1e3 * tone.window_mean(time, plot["istage"], window, f0))
        except (rawfile.RawFileError, tone.ToneError, KeyError) as error:
            raise model.ModelError(f"block testbench result {path} is unreadable: {error}")
        delivered = 0.5 * (voltage * current.conjugate()).real
        if delivered <= 0:
            raise model.ModelError(f"{path}: no power is delivered into the next block")
        pavs.append(tone.available_dbm(emf, zs_r))
        pdel.append(tone.dbm(delivered))
    return BlockLevels(np.array(pavs), np.array(pdel), np.array(idc))


def probe_level(gain_db, idc_ma):
    """Available input that drives a stage 6 dB past its class-A limit, half its DC power."""
    class_a_dbm = 10 * np.log10(0.5 * SUPPLY_V * idc_ma)
    return class_a_dbm + PROBE_OVER_CLASS_A_DB - gain_db


def knee_levels(gain_db, probe_output_dbm):
    """Six levels below the input at which the linear gain would reach the probe's output."""
    return [probe_output_dbm - gain_db + offset for offset in KNEE_OFFSETS_DB]


def run_block(deck, netlist, folder, f0, impedances):
    """Eight levels: the reference, a saturating probe, and six placed under the knee."""
    zs_r = impedances["zs_r"]

    def run(first, levels):
        settings = settings_for(f0, **impedances, levels=level_list(levels), first=str(first))
        names = [f"level{first + index}.raw" for index in range(len(levels))]
        simulate(deck, netlist, folder / f"pass{first}", settings, names)
        for name in names:
            (folder / f"pass{first}" / name).replace(folder / name)
        return read_block_levels(folder, zs_r, f0, first + len(levels))

    reference = run(0, [compression.REFERENCE_DBM])
    gain = reference.pdel_dbm[0] - reference.pavs_dbm[0]
    probe = run(1, [probe_level(gain, reference.idc_ma[0])])
    return run(2, knee_levels(gain, probe.pdel_dbm[1]))


def block_figures(name, levels):
    """The stage's fitted curve and its figures. The block's own 1 dB point is reported beside
    the fit where its levels resolve it, and left out with a note where they don't, because the
    model takes the fitted curve alone."""
    stage, misfit = model.fit_stage(name, levels.pavs_dbm, levels.pdel_dbm)
    measured = {}
    try:
        measured[f"{name}_op1db_dbm"], _ = compression.one_db_point(levels.pavs_dbm, levels.pdel_dbm)
    except compression.CompressionError as error:
        print(f"orapa60.modelbench: the {name} block's own 1 dB point is not resolved: {error}",
              file=sys.stderr)
    return stage, {
        f"{name}_gain_db": stage.gain_db,
        **measured,
        f"{name}_rapp_op1db_dbm": stage.op1db_dbm,
        f"{name}_psat_dbm": stage.psat_dbm,
        f"{name}_smoothness": stage.smoothness,
        f"{name}_idc_ma": levels.idc_ma[0],
        f"{name}_fit_error_db": misfit,
    }


# whole amplifier

def amplifier_levels(folder, f0, count):
    pavs, pout = [], []
    for level in range(count):
        path = folder / f"level{level}.raw"
        if not path.is_file():
            raise model.ModelError(f"amplifier result {path} is missing")
        try:
            plot = rawfile.load(path, "time", "vsrc", "vout")
            pavs.append(tone.available_dbm(tone.fundamental(plot["time"], plot["vsrc"], f0, PERIODS), R0))
            pout.append(tone.load_dbm(tone.fundamental(plot["time"], plot["vout"], f0, PERIODS), R0))
        except (rawfile.RawFileError, tone.ToneError, KeyError) as error:
            raise model.ModelError(f"amplifier result {path} is unreadable: {error}")
    return np.array(pavs), np.array(pout)


def run_compression(netlist, folder):
    """The compression testbench itself, so the transistors' figure is the signed-off one."""
    names = [f"level{level}.raw" for level in range(LEVELS)]
    simulate("benches/compression.sp", netlist, folder, [], names)
    return amplifier_levels(folder, tone.F0, len(names))


def run_levels(netlist, folder, f0, levels_dbm):
    names = [f"level{level}.raw" for level in range(len(levels_dbm))]
    settings = settings_for(f0, levels=level_list(levels_dbm), first="0")
    simulate("benches/levels.sp", netlist, folder, settings, names)
    return amplifier_levels(folder, f0, len(names))


# the model

def build_model(netlist, folder, f0):
    """Model of the amplifier at f0, its figures and each block's figures."""
    cuts = interfaces(netlist, folder / "interfaces", f0)
    sources = {None: complex(R0, 0)}
    sources.update({cut: back for cut, (back, _) in cuts.items()})
    factors = [model.mismatch(*cuts[cut]) for cut in CUTS]

    # the input block's driver ends in the output block's small-signal input impedance
    stages, figures = [], {}
    for name, cut, deck in BLOCKS:
        impedances = source_impedance(sources[cut], f0)
        if name == "input":
            impedances.update(source_impedance(cuts["c23t"][1], f0, prefix="zl"))
        levels = run_block(deck, netlist, folder / f"block_{name}", f0, impedances)
        stage, block = block_figures(name, levels)
        stages.append(stage)
        figures.update(block)
    for cut, factor in zip(CUTS, factors):
        back, forward = cuts[cut]
        figures[f"{cut}_mismatch_db"] = 10 * np.log10(factor)
        figures[f"{cut}_source_ohm_real"] = back.real
        figures[f"{cut}_source_ohm_imag"] = back.imag
        figures[f"{cut}_load_ohm_real"] = forward.real
        figures[f"{cut}_load_ohm_imag"] = forward.imag
    return model.Amplifier(stages, factors), figures


def write_curve(path, amplifier, pavs_dbm):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["pavs_dbm", "pout_dbm"])
        for level in pavs_dbm:
            writer.writerow([f"{level:.3f}", f"{float(amplifier.curve_dbm(level)):.4f}"])


def bench(args):
    """Model figures, then the transistors' figures beside them where their sweep resolves.

    A transistors' sweep that ran but whose 1 dB point can't be resolved (a circuit far from
    its expected compression) leaves the comparison figures out, so the rows that read them
    fail as not measured while the model's own figures still stand.
    """
    netlist = Netlist.from_environment()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    amplifier, stage_figures = build_model(netlist, folder, args.f0)
    pavs, pout = run_compression(netlist, folder / "amplifier")

    op1db, ip1db = amplifier.one_db_point()
    top = float(np.max(pavs))
    figures = {
        "op1db_dbm": op1db,
        "ip1db_dbm": ip1db,
        "gain_db": amplifier.gain_db,
        "psat_dbm": float(amplifier.curve_dbm(top)),
        "closed_form_op1db_dbm": amplifier.closed_form_op1db(),
        "transistor_gain_db": compression.small_signal_gain(pavs, pout),
        "transistor_psat_dbm": compression.saturated_power(pout),
    }
    try:
        measured_op1db, _ = compression.one_db_point(pavs, pout)
    except compression.CompressionError as error:
        print(f"orapa60.modelbench: the transistors' OP1dB is not resolved, so the model is not "
              f"compared with it: {error}", file=sys.stderr)
    else:
        figures.update({
            "op1db_error_db": abs(op1db - measured_op1db),
            "op1db_difference_db": op1db - measured_op1db,
            "transistor_op1db_dbm": measured_op1db,
        })
    figures.update(stage_figures)
    write_curve(folder / "model_curve.csv", amplifier, np.arange(-40, top + 0.01, 0.25))

    lines = [figure(name, value) for name, value in figures.items()]
    lines.append("level  pavs_dbm  transistors_dbm  model_dbm")
    for level, (power, output) in enumerate(zip(pavs, pout)):
        lines.append(f"{level:5d}  {power:8.2f}  {output:15.2f}  {float(amplifier.curve_dbm(power)):9.2f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m orapa60.modelbench")
    parser.add_argument("--f0", type=float, default=tone.F0, help="tone frequency in Hz")
    args = parser.parse_args(argv)
    try:
        lines = bench(args)
    except (BenchError, PostError, model.ModelError, compression.CompressionError,
            rawfile.RawFileError, tone.ToneError) as error:
        print(f"orapa60.modelbench: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
