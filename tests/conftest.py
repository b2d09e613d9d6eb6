import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))


def write_raw(path, vectors, plotname="Transient Analysis", binary=True):
    """Write one plot in ngspice's raw format, complex if any vector is complex."""
    names = list(vectors)
    values = np.column_stack([np.asarray(vectors[name]) for name in names])
    is_complex = np.iscomplexobj(values)
    kind = {"time": "time", "frequency": "frequency"}
    lines = ["Title: orapa60 test", "Date: Thu Jan  1 00:00:00  1970", f"Plotname: {plotname}",
             f"Flags: {'complex' if is_complex else 'real'}", f"No. Variables: {len(names)}",
             f"No. Points: {len(values)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind.get(name, 'voltage')}" for index, name in enumerate(names)]

    with open(path, "ab") as out:
        if binary:
            out.write(("\n".join(lines) + "\nBinary:\n").encode())
            out.write(values.astype("<c16" if is_complex else "<f8").tobytes())
            return
        out.write(("\n".join(lines) + "\nValues:\n").encode())
        for point, row in enumerate(values):
            words = [f"{v.real:.15e},{v.imag:.15e}" if is_complex else f"{v:.15e}" for v in row]
            out.write((f" {point}\t" + "\n\t".join(words) + "\n\n").encode())


def uneven_time(stop, f0=60e9, seed=1):
    """A time axis with steps drawn between 1/100 and 1/50 of a period, like a transient."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(1 / (100 * f0), 1 / (50 * f0), int(100 * f0 * stop) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.append(time, stop)


def run_post(folder, *args):
    """Run the post script in a run folder and return (status, figures, stdout, stderr)."""
    env = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    done = subprocess.run([sys.executable, "-m", "orapa60.post", *map(str, args)],
                          cwd=folder, env=env, capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        if "=" in line:
            name, value = line.split("=")
            figures[name.strip()] = float(value)
    return done.returncode, figures, done.stdout, done.stderr


@pytest.fixture
def ngspice(tmp_path):
    """Run a deck with ngspice -b in the test's own folder, one thread."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")

    def run(deck):
        (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
        (tmp_path / "deck.cir").write_text(deck)
        done = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=tmp_path,
                              capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
        return tmp_path

    return run


# the GDS checks run in the Python that has the klayout module
@pytest.fixture(scope="session")
def python_exe():
    python = os.environ.get("PYTHON_EXE")
    if not python:
        pytest.fail("PYTHON_EXE is not set, so the klayout module cannot be reached")
    done = subprocess.run([python, "-c", "import klayout.db"], capture_output=True, text=True)
    if done.returncode != 0:
        pytest.fail(f"{python} has no klayout module: {done.stderr}")
    return python
