"""Long records of the model against the transistors: compression against frequency, fine level sweeps."""

import argparse
import csv
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from orapa60 import compression, modelbench

ROOT = modelbench.ROOT
SIM = ROOT / "build" / "signoff" / "orapa60.sim.model"
OUT = ROOT / "doc" / "records"
FREQUENCIES_GHZ = (57.0, 60.0, 64.0)
FREQUENCY_LEVELS_DBM = np.arange(-30.0, 0.01, 0.5)
FINE_LEVELS_DBM = np.arange(-30.0, 0.01, 0.25)
FINE_CORNERS = ("tt", "slow_hot")
MADE_BY = ("made by `make records`, which runs `signoff sim signoff/orapa60.toml model` for the "
           "corner's header and extracted core, then `python3 -m orapa60.records`")


class RecordError(RuntimeError):
    pass


def netlist_for(corner):
    folder = SIM / "spec" / "model" / corner
    netlist = modelbench.Netlist(folder / "header.spice", folder / "cells.spice")
    for path in (netlist.header, netlist.cells, SIM / "spice" / ".spiceinit"):
        if not path.is_file():
            raise RecordError(f"{path} is missing: run `signoff sim signoff/orapa60.toml model "
                              f"--corner {corner}` first")
    if "extracted" not in netlist.cells.read_text().splitlines()[1]:
        raise RecordError(f"{netlist.cells} is not the extracted core")
    return netlist


def frequency_point(corner, f_ghz, work):
    """Model and transistors at one tone: gain, OP1dB and the largest output of the sweep."""
    netlist = netlist_for(corner)
    folder = work / f"{corner}_{f_ghz:g}GHz"
    f0 = f_ghz * 1e9
    amplifier, _ = modelbench.build_model(netlist, folder, f0)
    pavs, pout = modelbench.run_levels(netlist, folder / "amplifier", f0, FREQUENCY_LEVELS_DBM)
    measured_op1db, _ = compression.one_db_point(pavs, pout)
    model_op1db, _ = amplifier.one_db_point()
    return {
        "corner": corner, "f_ghz": f_ghz,
        "model_gain_db": amplifier.gain_db,
        "transistor_gain_db": compression.small_signal_gain(pavs, pout),
        "model_op1db_dbm": model_op1db,
        "transistor_op1db_dbm": measured_op1db,
        "op1db_difference_db": model_op1db - measured_op1db,
        "model_pout_top_dbm": float(amplifier.curve_dbm(pavs[-1])),
        "transistor_pout_top_dbm": float(pout[-1]),
    }


def fine_sweep(corner, work):
    netlist = netlist_for(corner)
    folder = work / f"{corner}_fine"
    amplifier, _ = modelbench.build_model(netlist, folder, modelbench.tone.F0)
    pavs, pout = modelbench.run_levels(netlist, folder / "amplifier", modelbench.tone.F0,
                                       FINE_LEVELS_DBM)
    model_pout = amplifier.curve_dbm(pavs)
    measured_op1db, _ = compression.one_db_point(pavs, pout)
    model_op1db, _ = amplifier.one_db_point()
    rows = [{"pavs_dbm": power, "transistor_pout_dbm": output, "model_pout_dbm": predicted,
             "difference_db": predicted - output}
            for power, output, predicted in zip(pavs, pout, model_pout)]
    return rows, model_op1db, measured_op1db


def attempt(task, *args):
    try:
        return task(*args), None
    except Exception as error:
        return None, f"{type(error).__name__}: {' '.join(str(error).split())}"


def write_csv(path, notes, columns, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        for note in notes:
            handle.write(f"# {note}\n")
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.3f}" if isinstance(value, float) else value
                             for key, value in row.items()})


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m orapa60.records")
    parser.add_argument("--jobs", type=int, default=3, help="simulations at once")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "records")
    args = parser.parse_args(argv)
    os.environ["SPICE_USERINIT_DIR"] = str(SIM / "spice")

    with ThreadPoolExecutor(args.jobs) as pool:
        frequency = [pool.submit(attempt, frequency_point, "tt", f_ghz, args.work)
                     for f_ghz in FREQUENCIES_GHZ]
        fine = {corner: pool.submit(attempt, fine_sweep, corner, args.work)
                for corner in FINE_CORNERS}
        frequency = [future.result() for future in frequency]
        fine = {corner: future.result() for corner, future in fine.items()}

    failures = 0
    columns = ["corner", "f_ghz", "model_gain_db", "transistor_gain_db", "model_op1db_dbm",
               "transistor_op1db_dbm", "op1db_difference_db", "model_pout_top_dbm",
               "transistor_pout_top_dbm", "status"]
    rows = []
    for f_ghz, (row, error) in zip(FREQUENCIES_GHZ, frequency):
        if error:
            failures += 1
            row = {"corner": "tt", "f_ghz": f_ghz}
        row["status"] = f"failed: {error}" if error else "ok"
        rows.append(row)
    write_csv(OUT / "frequency_tt.csv",
              [MADE_BY, "model from the block testbenches run at each tone, transistors from a "
               f"sweep of {len(FREQUENCY_LEVELS_DBM)} levels at 0.5 dB steps at the same tone",
               "extracted core, corner tt"], columns, rows)

    for corner, (result, error) in fine.items():
        notes = [MADE_BY, "60 GHz, available input at 0.25 dB steps; model from the block "
                 "testbenches at the same corner", f"extracted core, corner {corner}"]
        if error:
            failures += 1
            write_csv(OUT / f"fine_{corner}.csv", notes + [f"failed: {error}"], ["status"],
                      [{"status": "failed"}])
            continue
        rows, model_op1db, measured_op1db = result
        notes.append(f"OP1dB {measured_op1db:.2f} dBm on the transistors, {model_op1db:.2f} dBm "
                     f"from the model")
        write_csv(OUT / f"fine_{corner}.csv", notes,
                  ["pavs_dbm", "transistor_pout_dbm", "model_pout_dbm", "difference_db"], rows)

    for corner, (_, error) in fine.items():
        if error:
            print(f"fine sweep at {corner} failed: {error}", file=sys.stderr)
    for f_ghz, (_, error) in zip(FREQUENCIES_GHZ, frequency):
        if error:
            print(f"{f_ghz:g} GHz failed: {error}", file=sys.stderr)
    print(f"records written to {OUT}, {failures} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
