"""The lumped coil of spice/coil.spice against its Q of 15 at 60 GHz."""

import math
import subprocess
from pathlib import Path

import pytest

from orapa60 import rawfile

ROOT = Path(__file__).resolve().parents[1]
INDUCTANCE = 120e-12


def coil_impedance(tmp_path, start, stop, points=31):
    deck = tmp_path / "coil.sp"
    deck.write_text(f"""coil impedance
.include {ROOT / 'spice' / 'coil.spice'}
I1 0 a dc 0 ac 1
X1 a 0 coil l={INDUCTANCE}
.control
set num_threads=1
ac lin {points} {start} {stop}
write coil.raw v(a)
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    plot = rawfile.load(tmp_path / "coil.raw", "frequency", "v(a)")
    return plot["frequency"].real, plot["v(a)"]


def test_coil_q_is_15_at_60_ghz(tmp_path):
    frequency, impedance = coil_impedance(tmp_path, 30e9, 60e9)
    assert frequency[-1] == pytest.approx(60e9)
    q = impedance.imag / impedance.real
    assert q[-1] == pytest.approx(15, abs=0.15)
    assert impedance.imag[-1] == pytest.approx(2 * math.pi * 60e9 * INDUCTANCE, rel=0.01)


def test_coil_loss_falls_below_60_ghz(tmp_path):
    # a series-only loss model would keep the same R at 30 GHz and halve Q there
    frequency, impedance = coil_impedance(tmp_path, 30e9, 60e9)
    assert frequency[0] == pytest.approx(30e9)
    assert impedance.real[0] < 0.5 * impedance.real[-1]
    assert impedance.imag[0] / impedance.real[0] > 15
