"""npn13G2 sizing tables against collector current density, run with ngspice."""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import skrf
from scipy.interpolate import PchipInterpolator

from orapa60 import compression, sparam, tone

ROOT = Path(__file__).resolve().parent.parent
OUTPUT_DIR = ROOT / "doc" / "tables"
RUN_DIR = ROOT / "build" / "tables"

CORNERS = {
    "tt": ("hbt_typ", 27),
    "slow_hot": ("hbt_wcs", 85),
    "fast_cold": ("hbt_bcs", -20),
}
VCE = 1.15
SWING = 0.86
DENSITIES_MA = (0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.75, 1.0, 1.25, 1.5, 1.75, 2.0, 2.5)
DESIGN_DENSITY_MA = 0.5
EMITTERS = tuple(range(1, 11))
OUTPUT_NX = 9
F_FT = 20e9
F_RF = 60e9

# bias sweep
VBE_START = 0.55
VBE_STOP = 1.15
VBE_STEP = 0.5e-3
BIAS_TOLERANCE = 0.005

# compression bench
SOURCE_OHM = 5.0
LEVELS = 20
LEVELS_BELOW_KNEE = 14
LOCATE_SPAN_DB = (-14, 9)
LOCATE_STEP_DB = 2
RAMP_S = 100e-12
SETTLE_S = 200e-12
WINDOW_PERIODS = 20
STEPS_PER_PERIOD = 64

SMALL_SIGNAL_COLUMNS = (
    "nx", "j_ma", "ic_ma", "vbe_v", "tj_rise_k", "ft_ghz", "fmax_ghz",
    "mag_60_db", "k_60", "rin_60_ohm", "cin_60_ff", "cout_60_ff",
)
COMPRESSION_COLUMNS = (
    "nx", "j_ma", "ic_ma", "vbe_v", "r_load_ohm", "l_res_ph", "gain_db",
    "ip1db_dbm", "op1db_dbm", "idc_op1db_ma", "psat_dbm",
)

# Any of these in the log means the numbers in the output files can't be trusted.
LOG_FAILURES = re.compile(
    r"error|no such command|timestep too small|singular matrix|aborted|"
    r"not converge|cannot|can't find|unknown",
    re.IGNORECASE,
)
DONE_MARK = "ORAPA60_TABLES_DONE"


class TablesError(RuntimeError):
    pass


# model library

def model_library():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise TablesError("PDK_ROOT is not set, so the npn13G2 models can't be found")
    path = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerHBT.lib"
    if not path.is_file():
        raise TablesError(f"HBT corner library not found: {path}")
    return path


def deck_head(title, corner):
    section, temperature = CORNERS[corner]
    return [
        f"* {title}",
        f".lib {model_library()} {section}",
        f".temp {temperature}",
        # Newton from zero hits a singular matrix at the internal emitter node
        # at some bias points and recovers only by gmin stepping, so every op
        # goes to gmin stepping at once.
        ".option noopiter",
    ]


# ngspice runs

def run_ngspice(deck_lines, folder, name, outputs, ngspice="ngspice"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    deck = folder / f"{name}.cir"
    deck.write_text("\n".join(deck_lines) + "\n")
    log = folder / f"{name}.log"

    try:
        result = subprocess.run(
            [ngspice, "-b", deck.name], cwd=folder, capture_output=True, text=True,
        )
    except OSError as exc:
        raise TablesError(f"can't start {ngspice}: {exc}") from exc
    text = result.stdout + result.stderr
    log.write_text(text)

    if result.returncode != 0:
        raise TablesError(f"ngspice exited with {result.returncode} on {deck} (log {log})")
    bad = [line for line in text.splitlines() if LOG_FAILURES.search(line)]
    if bad:
        raise TablesError(f"ngspice reported a failure on {deck}: {bad[0].strip()} (log {log})")
    if DONE_MARK not in text:
        raise TablesError(f"ngspice stopped before the end of {deck} (log {log})")
    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        raise TablesError(f"ngspice wrote no {', '.join(missing)} for {deck} (log {log})")
    return text


def read_columns(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as exc:
        raise TablesError(f"can't read {path}: {exc}") from exc
    if not lines:
        raise TablesError(f"{path} is empty")

    header = lines[0].split()
    if header[1:] != list(names):
        raise TablesError(f"{path} has columns {header}, expected {list(names)} after the scale")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise TablesError(f"{path} line {number} has {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as exc:
            raise TablesError(f"{path} line {number} is not numeric: {line.strip()}") from exc
    if not rows:
        raise TablesError(f"{path} has no data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise TablesError(f"{path} holds a NaN or infinite value")
    return data


def parse_marks(text, tag, count):
    """Return the numbers of every log line that starts with tag."""
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        try:
            rows.append([float(field) for field in fields[1:]])
        except ValueError as exc:
            raise TablesError(f"garbled {tag} line in the ngspice log: {line.strip()}") from exc
    if len(rows) != count:
        raise TablesError(f"expected {count} {tag} lines in the ngspice log, found {len(rows)}")
    return rows


# two-port figures

def unilateral_gain(y):
    (y11, y12), (y21, y22) = y
    denominator = 4 * (y11.real * y22.real - y12.real * y21.real)
    return abs(y21 - y12) ** 2 / denominator


def rollett_k(y):
    network = skrf.Network(frequency=skrf.Frequency.from_f([F_RF], unit="Hz"),
                           y=np.asarray(y, dtype=complex)[np.newaxis], z0=sparam.Z0)
    return float(sparam.stability(network)[0][0])


def max_gain(y):
    """MAG where the two-port is unconditionally stable, MSG where it isn't."""
    k = rollett_k(y)
    ratio = abs(y[1][0] / y[0][1])
    if k > 1:
        return ratio * (k - math.sqrt(k * k - 1)), k
    return ratio, k


def two_port_figures(y_ft, y_rf, f_ft=F_FT, f_rf=F_RF):
    y_ft = np.asarray(y_ft, dtype=complex)
    y_rf = np.asarray(y_rf, dtype=complex)
    omega = 2 * math.pi * f_rf
    gain, k = max_gain(y_rf)
    z_in = 1 / y_rf[0][0]
    return {
        "ft_ghz": f_ft * abs(y_ft[1][0] / y_ft[0][0]) / 1e9,
        "fmax_ghz": f_rf * math.sqrt(unilateral_gain(y_rf)) / 1e9,
        "mag_60_db": 10 * math.log10(gain),
        "k_60": k,
        "rin_60_ohm": z_in.real,
        "cin_60_ff": -1 / (omega * z_in.imag) * 1e15,
        "cout_60_ff": y_rf[1][1].imag / omega * 1e15,
    }


def transducer_gain(y, source_ohm, load_admittance):
    (y11, y12), (y21, y22) = y
    load_ohm = 1 / load_admittance.real
    delta = (y11 + 1 / source_ohm) * (y22 + load_admittance) - y12 * y21
    return 4 * abs(y21) ** 2 / (source_ohm * load_ohm * abs(delta) ** 2)


# large-signal figures

def compression_point(pin_dbm, pout_dbm, idc_ma):
    """Table figures of a level sweep whose first level is small-signal."""
    try:
        op1db, ip1db = compression.one_db_point(pin_dbm, pout_dbm)
    except compression.CompressionError as exc:
        raise TablesError(f"no 1 dB point in the sweep: {exc}") from exc
    return {
        "gain_db": compression.small_signal_gain(pin_dbm, pout_dbm),
        "ip1db_dbm": ip1db,
        "op1db_dbm": op1db,
        "idc_op1db_ma": float(PchipInterpolator(pin_dbm, idc_ma)(ip1db)),
        "psat_dbm": compression.saturated_power(pout_dbm),
    }


# small-signal task

def control_lines(body):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *body,
            f"echo {DONE_MARK}", ".endc", ".end"]


def bias_deck(corner, nx, vbe):
    return deck_head(f"npn13G2 Nx={nx} small-signal, {corner}", corner) + [
        f"vb b 0 dc {vbe:.7f} ac 1",
        f"vc c 0 dc {VCE} ac 0",
        f"x1 c b 0 0 npn13G2 Nx={nx}",
    ]


def small_signal_task(corner, nx, folder):
    sweep = control_lines([
        f"dc vb {VBE_START} {VBE_STOP} {VBE_STEP}",
        "let ic = -i(vc)",
        "wrdata sweep.txt ic",
    ])
    run_ngspice(bias_deck(corner, nx, 0.8) + sweep, folder, f"sweep_{corner}_nx{nx}", ["sweep.txt"])
    data = read_columns(Path(folder) / "sweep.txt", ["ic"])
    vbe_sweep, ic_sweep = data[:, 0], data[:, 1]
    if np.any(ic_sweep <= 0) or np.any(np.diff(ic_sweep) <= 0):
        raise TablesError(f"collector current is not rising over the VBE sweep (Nx={nx}, {corner})")

    targets = [density * nx * 1e-3 for density in DENSITIES_MA]
    if targets[0] < ic_sweep[0] or targets[-1] > ic_sweep[-1]:
        raise TablesError(f"VBE sweep does not cover {targets[0]:.3g} to {targets[-1]:.3g} A (Nx={nx}, {corner})")
    vbe_targets = np.interp(np.log(targets), np.log(ic_sweep), vbe_sweep)

    # One op and two AC runs per density. The first excites the base and the
    # second the collector, each with the other port held by its DC source.
    body = []
    for index, vbe in enumerate(vbe_targets):
        body += [
            f"alter vb dc = {vbe:.7f}",
            "alter @vb[acmag] = 1",
            "alter @vc[acmag] = 0",
            "op",
            "let ic = -i(vc)",
            "let vbe = v(b)",
            "let rise = v(x1.t)",
            f"echo OPPOINT {index} $&ic $&vbe $&rise",
            f"ac lin 3 {F_FT:g} {F_RF:g}",
            f"wrdata base{index}.txt i(vb) i(vc)",
            "alter @vb[acmag] = 0",
            "alter @vc[acmag] = 1",
            f"ac lin 3 {F_FT:g} {F_RF:g}",
            f"wrdata collector{index}.txt i(vb) i(vc)",
            "destroy all",
        ]
    outputs = [f"{kind}{index}.txt" for index in range(len(vbe_targets)) for kind in ("base", "collector")]
    text = run_ngspice(bias_deck(corner, nx, vbe_targets[0]) + control_lines(body), folder, f"ac_{corner}_nx{nx}", outputs)
    points = parse_marks(text, "OPPOINT", len(vbe_targets))

    rows = []
    for index, (density, target) in enumerate(zip(DENSITIES_MA, targets)):
        _, ic, vbe, rise = points[index]
        if abs(ic / target - 1) > BIAS_TOLERANCE:
            raise TablesError(
                f"bias search missed: IC = {ic * 1e3:.4f} mA for {target * 1e3:.4f} mA (Nx={nx}, {corner})"
            )
        y = {}
        for kind, column in (("base", 0), ("collector", 1)):
            data = read_columns(Path(folder) / f"{kind}{index}.txt", ["i(vb)", "i(vb)", "i(vc)", "i(vc)"])
            if not np.allclose(data[:, 0], [F_FT, (F_FT + F_RF) / 2, F_RF], rtol=1e-6):
                raise TablesError(f"unexpected AC frequencies in {kind}{index}.txt (Nx={nx}, {corner})")
            # Source currents flow into the positive node, so the port currents are negated.
            y[(0, column)] = -(data[:, 1] + 1j * data[:, 2])
            y[(1, column)] = -(data[:, 3] + 1j * data[:, 4])
        matrix = np.array([[y[(0, 0)], y[(0, 1)]], [y[(1, 0)], y[(1, 1)]]])
        figures = two_port_figures(matrix[:, :, 0], matrix[:, :, 2])
        rows.append({
            "nx": nx, "j_ma": density, "ic_ma": ic * 1e3, "vbe_v": vbe, "tj_rise_k": rise,
            **figures, "y_60": matrix[:, :, 2],
        })
    return rows


# compression task

def compression_deck(corner, point, r_load, l_res, amplitudes):
    period = 1 / F_RF
    stop = SETTLE_S + WINDOW_PERIODS * period
    step = period / STEPS_PER_PERIOD
    lines = deck_head(f"npn13G2 Nx={point['nx']} compression at {point['j_ma']} mA per emitter, {corner}", corner) + [
        "vamp amp 0 dc 0",
        f"bsig sig 0 v = v(amp) * (time < {RAMP_S:g} ? 0.5 - 0.5 * cos(pi * time / {RAMP_S:g}) : 1)"
        f" * sin(2 * pi * {F_RF:g} * time)",
        f"rsrc sig sblk {SOURCE_OHM}",
        "cblk sblk b 10n",
        "lbias bias b 10u",
        f"vbias bias 0 dc {point['vbe_v']:.7f}",
        f"vcc vcc 0 dc {VCE}",
        "lchoke vcc c 10u",
        "vmeas c cd dc 0",
        "cout c out 10n",
        f"rload out 0 {r_load:.6g}",
        f"lres out 0 {l_res:.6g}",
        f"x1 cd b 0 0 npn13G2 Nx={point['nx']}",
    ]
    body = []
    for index, amplitude in enumerate(amplitudes):
        body += [
            f"alter vamp dc = {amplitude:.6e}",
            f"tran {step:.6e} {stop:.6e} {SETTLE_S - 2 * step:.6e} {step:.6e}",
            f"wrdata level{index}.txt v(out) i(vmeas)",
            "destroy all",
        ]
    return lines + control_lines(body)


def compression_sweep(corner, point, r_load, l_res, pin_dbm, folder, name):
    amplitudes = np.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (np.asarray(pin_dbm) / 10))
    outputs = [f"level{index}.txt" for index in range(len(amplitudes))]
    deck = compression_deck(corner, point, r_load, l_res, amplitudes)
    run_ngspice(deck, folder, f"{name}_{corner}_j{point['j_ma']:g}", outputs)

    pout_dbm, idc_ma = [], []
    for output in outputs:
        data = read_columns(Path(folder) / output, ["v(out)", "i(vmeas)"])
        time_s = data[:, 0]
        if time_s[-1] < SETTLE_S + (WINDOW_PERIODS - 0.01) / F_RF:
            raise TablesError(f"transient {output} ended early at {time_s[-1]:.4g} s ({corner})")
        window = tone.last_periods(time_s, F_RF, WINDOW_PERIODS)
        try:
            v_out = tone.fundamental(time_s, data[:, 1], F_RF, WINDOW_PERIODS)
            idc = tone.window_mean(time_s, data[:, 2], window, F_RF)
        except tone.ToneError as exc:
            raise TablesError(f"can't read the tone of {output} ({corner}): {exc}") from exc
        pout_dbm.append(tone.load_dbm(v_out, r_load))
        idc_ma.append(idc * 1e3)
    return pout_dbm, idc_ma


def compression_task(corner, point, folder):
    ic = point["ic_ma"] * 1e-3
    r_load = SWING / ic
    omega = 2 * math.pi * F_RF
    l_res = 1 / (omega ** 2 * point["cout_60_ff"] * 1e-15)

    # locating sweep
    # The 1 dB point lies within about 3 dB of the load-line Psat (above it at
    # low density, where the DC current rises under drive, and below it near
    # ikf), so a coarse sweep around that estimate finds it first.
    load = 1 / r_load + 1 / (1j * omega * l_res)
    gain_db = 10 * math.log10(transducer_gain(point["y_60"], SOURCE_OHM, load))
    knee_dbm = tone.dbm(ic * SWING / 2) - gain_db
    pin_dbm = knee_dbm + np.arange(*LOCATE_SPAN_DB, LOCATE_STEP_DB)
    pout_dbm, idc_ma = compression_sweep(corner, point, r_load, l_res, pin_dbm, folder, "locate")
    located = compression_point(pin_dbm, pout_dbm, idc_ma)["ip1db_dbm"]

    # table sweep
    pin_dbm = located - LEVELS_BELOW_KNEE + np.arange(LEVELS, dtype=float)
    pout_dbm, idc_ma = compression_sweep(corner, point, r_load, l_res, pin_dbm, folder, "compression")
    result = compression_point(pin_dbm, pout_dbm, idc_ma)
    return {
        "nx": point["nx"], "j_ma": point["j_ma"], "ic_ma": point["ic_ma"], "vbe_v": point["vbe_v"],
        "r_load_ohm": r_load, "l_res_ph": l_res * 1e12, **result,
    }


# workers

class Workers:
    """Thread pool whose threads each keep their own run folder."""

    def __init__(self, jobs):
        self.pool = ThreadPoolExecutor(max_workers=jobs)
        self.local = threading.local()
        self.lock = threading.Lock()
        self.count = 0

    def folder(self):
        if not hasattr(self.local, "folder"):
            with self.lock:
                self.local.folder = RUN_DIR / f"worker{self.count}"
                self.count += 1
        return self.local.folder

    def shutdown(self):
        self.pool.shutdown(cancel_futures=True)

    def map(self, function, argument_list):
        futures = [self.pool.submit(lambda arguments: function(*arguments, self.folder()), arguments)
                   for arguments in argument_list]
        return [future.result() for future in futures]


# CSV output

def csv_header(command, corner, kind):
    section, temperature = CORNERS[corner]
    lines = [
        f"npn13G2 {kind} table, corner {corner} (cornerHBT.lib {section}, {temperature} C), VCE = {VCE} V",
        f"Generated by: {command}",
        "Generated file, do not edit by hand.",
    ]
    if kind == "small-signal":
        lines += [
            "One npn13G2 instance with self-heating, emitter and bn grounded. VBE is interpolated in log(IC)",
            f"from a {VBE_STEP * 1e3:g} mV DC sweep of VBE, and ic_ma and vbe_v are read back from the op.",
            "Y-parameters come from two AC runs, base then collector excited, the other port held by its DC source.",
            f"ft_ghz is |h21| times frequency at {F_FT / 1e9:g} GHz, fmax_ghz is {F_RF / 1e9:g} GHz times sqrt(U).",
            "mag_60_db is MAG where k_60 > 1 and MSG elsewhere. rin and cin are the series R and C of 1/y11,",
            "cout is Im(y22) / omega with the base AC grounded. tj_rise_k is the thermal node of the model.",
        ]
    else:
        lines += [
            f"Common-emitter stage, Nx = {OUTPUT_NX}, {SOURCE_OHM:g} ohm source at {F_RF / 1e9:g} GHz, base and collector",
            f"fed through ideal chokes, load R_L = {SWING} V / IC in parallel with the L that resonates cout_60.",
            f"A first sweep {LOCATE_STEP_DB} dB apart around the load-line Psat locates the 1 dB point. The table sweep",
            f"then has {LEVELS} levels 1 dB apart from {LEVELS_BELOW_KNEE} dB below it, and its lowest level gives gain_db.",
            "Gain is Pout into R_L over the available source power, ip1db_dbm is available input power.",
            "psat_dbm is the largest output of the table sweep, whose top level is "
            f"{LEVELS - 1 - LEVELS_BELOW_KNEE} dB above ip1db_dbm.",
            "idc_op1db_ma is the mean collector current at the 1 dB point, with VBE held by the base choke.",
            f"DFT over the last {WINDOW_PERIODS} periods after {SETTLE_S * 1e12:g} ps, envelope ramped over "
            f"{RAMP_S * 1e12:g} ps, time step {1e12 / F_RF / STEPS_PER_PERIOD:.3f} ps.",
            "The junction temperature stays at its idle value, because the transient is far shorter",
            "than the thermal time constant.",
            f"Powers scale with the emitter count: at the same density add 10 log10(N / {OUTPUT_NX}) dB for N emitters.",
        ]
    return ["# " + line for line in lines]


def write_csv(path, header, columns, rows):
    with open(path, "w", newline="") as handle:
        for line in header:
            handle.write(line + "\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        for row in rows:
            writer.writerow([format_value(row[column]) for column in columns])


def format_value(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.5g}"


def read_csv(path):
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    reader = csv.DictReader(lines)
    try:
        rows = [{key: float(value) for key, value in row.items()} for row in reader]
    except (TypeError, ValueError) as exc:
        raise TablesError(f"garbled row in {path}") from exc
    if not rows:
        raise TablesError(f"{path} holds no rows")
    return rows


# figure

def plot(path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    styles = {"tt": "-", "slow_hot": "--", "fast_cold": ":"}
    colours = {1: "tab:blue", 4: "tab:orange", 9: "tab:green"}
    figure, axes = plt.subplots(2, 2, figsize=(9, 6.5))
    shown = []
    for corner in CORNERS:
        small_path = OUTPUT_DIR / f"npn13g2_small_signal_{corner}.csv"
        compression_path = OUTPUT_DIR / f"npn13g2_compression_{corner}.csv"
        if not small_path.is_file() or not compression_path.is_file():
            continue
        shown.append(corner)
        small = read_csv(small_path)
        compression = read_csv(compression_path)
        for nx, colour in colours.items():
            rows = [row for row in small if row["nx"] == nx]
            density = [row["j_ma"] for row in rows]
            axes[0, 0].plot(density, [row["ft_ghz"] for row in rows], styles[corner], color=colour,
                            label=f"Nx={nx} {corner}")
            axes[0, 1].plot(density, [row["fmax_ghz"] for row in rows], styles[corner], color=colour)
            axes[1, 0].plot(density, [row["mag_60_db"] for row in rows], styles[corner], color=colour)
        axes[1, 1].plot([row["j_ma"] for row in compression], [row["op1db_dbm"] for row in compression],
                        styles[corner], color="black", label=f"OP1dB {corner}")
        axes[1, 1].plot([row["j_ma"] for row in compression], [row["psat_dbm"] for row in compression],
                        styles[corner], color="tab:red", label=f"Psat {corner}")

    missing = [corner for corner in CORNERS if corner not in shown]
    if missing:
        print(f"figure leaves out {', '.join(missing)}: no tables for it in {OUTPUT_DIR}")
    if not shown:
        raise TablesError("no tables to plot")

    titles = (("fT (GHz), Nx = 1, 4 and 9 nearly coincide", axes[0, 0]), ("fmax (GHz)", axes[0, 1]), ("MAG or MSG at 60 GHz (dB)", axes[1, 0]),
              (f"Nx={OUTPUT_NX} at 60 GHz (dBm)", axes[1, 1]))
    for title, axis in titles:
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("mA per emitter", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
        axis.axvline(DESIGN_DENSITY_MA, color="grey", linewidth=0.6)
    axes[0, 0].legend(fontsize=6, ncol=3)
    axes[1, 1].legend(fontsize=6)
    figure.suptitle(f"npn13G2, VCE = {VCE} V ({', '.join(shown)})", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


# main

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 -m orapa60.tables", description=__doc__)
    parser.add_argument("--corner", nargs="+", choices=list(CORNERS), default=list(CORNERS))
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    corners = list(dict.fromkeys(arguments.corner))
    command = " ".join(["python3 -m orapa60.tables", *argv])
    started = time.monotonic()
    workers = Workers(arguments.jobs)

    try:
        model_library()
        OUTPUT_DIR.mkdir(parents=True, exist_ok=True)

        tasks = [(corner, nx) for corner in corners for nx in EMITTERS]
        small = dict(zip(tasks, workers.map(small_signal_task, tasks)))
        points = [(corner, row) for corner in corners for row in small[(corner, OUTPUT_NX)]]
        compression = workers.map(compression_task, points)

        for corner in corners:
            rows = [row for nx in EMITTERS for row in small[(corner, nx)]]
            write_csv(OUTPUT_DIR / f"npn13g2_small_signal_{corner}.csv",
                      csv_header(command, corner, "small-signal"), SMALL_SIGNAL_COLUMNS, rows)
            rows = [row for (row_corner, _), row in zip(points, compression) if row_corner == corner]
            write_csv(OUTPUT_DIR / f"npn13g2_compression_{corner}.csv",
                      csv_header(command, corner, "compression"), COMPRESSION_COLUMNS, rows)
        plot(OUTPUT_DIR / "npn13g2_tables.png")
    except TablesError as exc:
        print(f"orapa60.tables: {exc}", file=sys.stderr)
        return 1
    finally:
        workers.shutdown()

    print(f"tables for {', '.join(corners)} written to {OUTPUT_DIR} in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
