"""Datasheet plots of the sign-off run: python -m orapa60.datasheet."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
from matplotlib.lines import Line2D
import numpy as np

from orapa60 import rawfile, tone, wakeup
from orapa60.compression import REFERENCE_DBM
from orapa60.post import LEVELS
from orapa60.touchstone import CORNERS, ROOT, RUN, SOURCE, check_run, read_networks, run_file

OUT = ROOT / "doc" / "datasheet"
MODEL_CURVE = Path("spec") / "model" / "tt" / "model_curve.csv"
FIGURES = ("sparameters", "compression", "model", "wakeup")
COLOURS = {"tt": "black", "slow_cold": "tab:blue", "slow_hot": "tab:red",
           "fast_cold": "tab:green", "fast_hot": "tab:orange"}
SPAN_HZ = (40e9, 80e9)
BAND_HZ = (57e9, 64e9)
SIZE_IN = (6, 4)
DPI = 100

COLUMNS = ("pavail_dbm", "pout_dbm", "gain_db", "pdc_mw", "pae_pct")
MODEL_COLUMNS = ("pavs_dbm", "pout_dbm")

# the wake-up testbench's run at the input 1 dB level, typical corner
WAKEUP_RUN = "p1db/wakeup.raw"
WAKEUP_VECTORS = ("vout", "ven", "isup")

# gain_db is printed from the unrounded powers, so it can differ from the printed ones by 0.015 dB
GAIN_ROUNDING_DB = 0.02


class DatasheetError(ValueError):
    pass


# inputs

def read_level_table(path):
    """Columns of the level table at the end of a compression post.log, as arrays."""
    lines = Path(path).read_text(encoding="latin-1").splitlines()
    headers = [number for number, line in enumerate(lines) if line.split()[:1] == ["level"]]
    if len(headers) != 1:
        found = "no" if not headers else f"{len(headers)} header lines of a"
        raise DatasheetError(f"{path}: {found} level table")

    start = headers[0]
    names = lines[start].split()
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise DatasheetError(f"{path}: level table has no column {', '.join(missing)}")
    if len(set(names)) != len(names):
        raise DatasheetError(f"{path}: level table names a column twice")

    rows = [(number, line) for number, line in enumerate(lines[start + 1:], start=start + 2)
            if line.strip()]
    if len(rows) != LEVELS:
        raise DatasheetError(f"{path}: level table has {len(rows)} rows, expected {LEVELS}")

    table = []
    for level, (number, line) in enumerate(rows):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != len(names) or not np.all(np.isfinite(values)) \
                or words[0] != str(level):
            raise DatasheetError(f"{path}, line {number}: garbled row for level {level}: "
                                 f"'{line.strip()}'")
        table.append(values)

    columns = dict(zip(names, np.array(table).T))
    if np.any(np.diff(columns["pavail_dbm"]) <= 0):
        raise DatasheetError(f"{path}: pavail_dbm does not rise from level to level")
    error = np.abs(columns["gain_db"] - (columns["pout_dbm"] - columns["pavail_dbm"]))
    if np.any(error > GAIN_ROUNDING_DB):
        level = int(np.argmax(error))
        raise DatasheetError(f"{path}, level {level}: gain_db disagrees with "
                             f"pout_dbm - pavail_dbm by {error[level]:.2f} dB")
    return columns


def read_compression(run, corners=CORNERS):
    check_run(run)
    return {corner: read_level_table(run_file(run, "compression", corner, "post.log"))
            for corner in corners}


def read_model_curve(path):
    """Columns of the model bench's curve, pavs_dbm and pout_dbm on a rising grid."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing model curve {path} (written by the model bench at tt)")
    with path.open(newline="", encoding="latin-1") as stream:
        rows = [row for row in csv.reader(stream) if row]
    if not rows:
        raise DatasheetError(f"{path}: empty model curve")

    names = [name.strip() for name in rows[0]]
    missing = [name for name in MODEL_COLUMNS if name not in names]
    if missing:
        raise DatasheetError(f"{path}: header has no column {', '.join(missing)}")
    if len(rows) < 3:
        raise DatasheetError(f"{path}: model curve has {len(rows) - 1} points, needs at least 2")

    table = []
    for number, row in enumerate(rows[1:], start=2):
        try:
            values = [float(word) for word in row]
        except ValueError:
            values = []
        if len(values) != len(names) or not np.all(np.isfinite(values)):
            raise DatasheetError(f"{path}, row {number}: garbled row '{','.join(row)}'")
        table.append(values)

    columns = dict(zip(names, np.array(table).T))
    if np.any(np.diff(columns["pavs_dbm"]) <= 0):
        raise DatasheetError(f"{path}: pavs_dbm does not rise from row to row")
    return {name: columns[name] for name in MODEL_COLUMNS}


# figures

def db(values):
    return 20 * np.log10(np.maximum(np.abs(values), 1e-15))


def corner_legend(owner, **options):
    """Legend of the corner colours on an axes or a whole figure."""
    handles = [Line2D([], [], color=COLOURS[corner], label=corner) for corner in CORNERS]
    return owner.legend(handles=handles, fontsize=7, **options)


def draw_sparameters(networks):
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=SIZE_IN)
    for corner, net in networks.items():
        if net.f[0] > SPAN_HZ[0] or net.f[-1] < SPAN_HZ[1]:
            raise DatasheetError(f"the sparam sweep at {corner} ({net.f[0] / 1e9:g} to "
                                 f"{net.f[-1] / 1e9:g} GHz) does not cover the plotted span")
        shown = (net.f >= SPAN_HZ[0]) & (net.f <= SPAN_HZ[1])
        ghz = net.f[shown] / 1e9
        colour = COLOURS[corner]
        upper.plot(ghz, db(net.s[shown, 1, 0]), color=colour, lw=1.2)
        lower.plot(ghz, db(net.s[shown, 0, 0]), color=colour, lw=1.2)
        lower.plot(ghz, db(net.s[shown, 1, 1]), color=colour, lw=1.2, ls="--")

    for axes in (upper, lower):
        axes.axvspan(BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9, color="0.9", zorder=0)
        axes.grid(True, lw=0.4)
        axes.tick_params(labelsize=8)
    upper.set_ylabel("S21 (dB)", fontsize=8)
    lower.set_ylabel("S11, S22 (dB)", fontsize=8)
    lower.set_xlabel("Frequency (GHz)", fontsize=8)
    lower.set_xlim(SPAN_HZ[0] / 1e9, SPAN_HZ[1] / 1e9)
    corner_legend(upper, ncol=5, loc="lower center")
    lower.legend(handles=[Line2D([], [], color="0.3", label="S11"),
                          Line2D([], [], color="0.3", ls="--", label="S22")],
                 fontsize=7, loc="lower left")
    upper.set_title(f"S-parameters, {SOURCE}", fontsize=9)
    figure.text(0.01, 0.01, "Nominal emitter returns and lines; 57 to 64 GHz shaded.",
                fontsize=7, color="0.3")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return figure


def draw_compression(tables):
    figure, panels = plt.subplots(1, 3, sharex=True, figsize=SIZE_IN)
    quantities = (("pout_dbm", "Output power (dBm)"), ("gain_db", "Gain (dB)"),
                  ("pae_pct", "PAE (%)"))

    # level 0 is the small-signal reference far below the sweep, so it stands unjoined
    for corner, table in tables.items():
        for axes, (name, _) in zip(panels, quantities):
            colour = COLOURS[corner]
            axes.plot(table["pavail_dbm"][1:], table[name][1:], color=colour, lw=1.0,
                      marker="o", ms=2.5)
            axes.plot(table["pavail_dbm"][:1], table[name][:1], color=colour, marker="o",
                      ms=2.5)

    for axes, (_, label) in zip(panels, quantities):
        axes.set_title(label, fontsize=8)
        axes.grid(True, lw=0.4)
        axes.tick_params(labelsize=7)
    panels[1].set_xlabel("Available input power (dBm)", fontsize=8)
    figure.suptitle(f"Compression at 60 GHz, {SOURCE}", fontsize=9)
    corner_legend(figure, ncol=5, loc="lower center", bbox_to_anchor=(0.5, 0.04))
    figure.text(0.01, 0.01, f"{LEVELS}-level transient sweep; the lone point is the small-signal "
                f"reference at {REFERENCE_DBM:g} dBm.", fontsize=7, color="0.3")
    figure.tight_layout(rect=(0, 0.1, 1, 1))
    return figure


def draw_model(curve, table):
    figure, (power, gain) = plt.subplots(1, 2, sharex=True, figsize=SIZE_IN)
    pavs, pout = curve["pavs_dbm"], curve["pout_dbm"]
    power.plot(pavs, pout, color="tab:blue", lw=1.2, label="model")
    gain.plot(pavs, pout - pavs, color="tab:blue", lw=1.2, label="model")
    power.plot(table["pavail_dbm"], table["pout_dbm"], "o", color="black", ms=3.5,
               label="transistors")
    gain.plot(table["pavail_dbm"], table["gain_db"], "o", color="black", ms=3.5,
              label="transistors")

    power.set_ylabel("Output power (dBm)", fontsize=8)
    gain.set_ylabel("Gain (dB)", fontsize=8)
    for axes in (power, gain):
        axes.set_xlabel("Available input power (dBm)", fontsize=8)
        axes.grid(True, lw=0.4)
        axes.tick_params(labelsize=7)
    gain.legend(fontsize=7, loc="lower left")
    figure.suptitle(f"Model against transistors at tt, {SOURCE}", fontsize=9)
    figure.tight_layout()
    return figure


def read_wakeup(run):
    check_run(run)
    return rawfile.load(run_file(run, "wakeup", "tt", WAKEUP_RUN), "time", *WAKEUP_VECTORS)


def draw_wakeup(plot, f0=tone.F0):
    """Timing diagram: EN, the output's 60 GHz envelope and VCC's current against time."""
    time = plot["time"]
    ends, amplitude, _ = wakeup.sliding(time, plot["vout"], f0, periods=2)
    current_ends, _, current = wakeup.sliding(time, plot["isup"], f0, periods=1)
    envelope = np.array([tone.load_dbm(value) for value in amplitude])

    figure, (enable, output, supply) = plt.subplots(3, 1, sharex=True, figsize=SIZE_IN)
    enable.plot(time * 1e9, plot["ven"], color="black", lw=1.0)
    output.plot(ends * 1e9, envelope, color="tab:blue", lw=1.0)
    supply.plot(current_ends * 1e9, current * 1e3, color="tab:red", lw=1.0)
    for axes, label in ((enable, "EN (V)"), (output, "Output (dBm)"), (supply, "VCC (mA)")):
        axes.set_ylabel(label, fontsize=8)
        axes.grid(True, lw=0.4)
        axes.tick_params(labelsize=7)
    supply.set_xlabel("Time (ns)", fontsize=8)
    supply.set_xlim(0, time[-1] * 1e9)
    enable.set_title(f"Wake-up and turn-off at the input 1 dB level, tt, {SOURCE}", fontsize=9)
    figure.text(0.01, 0.01, "Output: 60 GHz power over a two-period sliding window. "
                "VCC: one-period mean. IREF from the testbench's PMOS mirror.",
                fontsize=7, color="0.3")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return figure


# command line

def parser():
    options = argparse.ArgumentParser(prog="python -m orapa60.datasheet")
    options.add_argument("--run", type=Path, default=RUN, help="sign-off run folder")
    options.add_argument("--out", type=Path, default=OUT, help="folder for the PNG files")
    options.add_argument("--model-curve", type=Path,
                         help=f"model curve CSV (default RUN/{MODEL_CURVE.as_posix()})")
    options.add_argument("--figures", nargs="+", choices=FIGURES, default=list(FIGURES),
                         help="figures to draw (default all)")
    return options


def main(argv=None):
    args = parser().parse_args(argv)
    model_curve = args.model_curve or args.run / MODEL_CURVE

    # every input is read before any figure is drawn, and every figure drawn before any is written
    figures = {}
    try:
        check_run(args.run)
        if "sparameters" in args.figures:
            networks = read_networks(args.run)
        if "compression" in args.figures:
            tables = read_compression(args.run)
        if "model" in args.figures:
            curve = read_model_curve(model_curve)
            typical = read_level_table(run_file(args.run, "compression", "tt", "post.log"))
        if "wakeup" in args.figures:
            timing = read_wakeup(args.run)

        if "sparameters" in args.figures:
            figures["sparameters"] = draw_sparameters(networks)
        if "compression" in args.figures:
            figures["compression"] = draw_compression(tables)
        if "model" in args.figures:
            figures["model"] = draw_model(curve, typical)
        if "wakeup" in args.figures:
            figures["wakeup"] = draw_wakeup(timing)
    except (ValueError, OSError) as error:
        plt.close("all")
        print(f"orapa60.datasheet: {error}", file=sys.stderr)
        return 1

    args.out.mkdir(parents=True, exist_ok=True)
    for name, figure in figures.items():
        path = args.out / f"{name}.png"
        figure.savefig(path, dpi=DPI)
        plt.close(figure)
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
