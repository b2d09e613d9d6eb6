import numpy as np
import pytest

from conftest import uneven_time
from orapa60 import wakeup

F0 = 60e9


def enveloped(time, envelope, phase=None):
    phase = np.zeros_like(time) if phase is None else phase
    return envelope * np.cos(2 * np.pi * F0 * time + phase)


def test_sliding_reads_amplitude_phase_and_mean():
    time = uneven_time(0.5e-9)
    wave = 0.3 + enveloped(time, 0.2 + 0 * time, 0.4 + 0 * time)
    ends, amplitude, mean = wakeup.sliding(time, wave, F0, periods=2)
    inside = ends > 0.05e-9
    assert np.allclose(np.abs(amplitude[inside]), 0.2, rtol=3e-3)
    assert np.allclose(np.angle(amplitude[inside]), 0.4, atol=3e-3)
    assert np.allclose(mean[inside], 0.3, atol=1e-3)


def test_gain_step_settles_after_the_step():
    # the output jumps 20 dB at 1 ns, then creeps in from 1 dB low with 0.5 ns
    time = uneven_time(4e-9)
    late = time > 1e-9
    envelope = np.where(late, 10 ** (-1 / 20 * np.exp(-(time - 1e-9) / 0.5e-9)), 0.1)
    ends, amplitude, _ = wakeup.sliding(time, enveloped(time, envelope), F0)
    reference = wakeup.reference(ends, amplitude, 3.9e-9, 20, F0)
    gain, phase = wakeup.relative(amplitude, reference)
    settled = wakeup.settling_time(ends, gain, phase, 0.8e-9, 3.5e-9)

    # 1 dB decays to 0.5 dB after 0.5 ns ln 2 past the step at 1 ns
    assert settled == pytest.approx(0.2e-9 + 0.5e-9 * np.log(2), abs=20e-12)


def test_phase_alone_holds_the_settling():
    time = uneven_time(3e-9)
    phase = np.where(time < 1.5e-9, np.radians(10), 0.0)
    ends, amplitude, _ = wakeup.sliding(time, enveloped(time, 1 + 0 * time, phase), F0)
    reference = wakeup.reference(ends, amplitude, 2.9e-9, 20, F0)
    gain, degrees = wakeup.relative(amplitude, reference)
    settled = wakeup.settling_time(ends, gain, degrees, 0.5e-9, 2.5e-9)
    assert settled == pytest.approx(1.0e-9, abs=40e-12)


def test_unsettled_run_fails():
    time = uneven_time(2e-9)
    envelope = 1 + 0.5 * (time > 1.9e-9)
    ends, amplitude, _ = wakeup.sliding(time, enveloped(time, envelope), F0)
    gain, phase = wakeup.relative(amplitude, amplitude[0])
    with pytest.raises(wakeup.WakeupError, match="still outside"):
        wakeup.settling_time(ends, gain, phase, 0.1e-9, 2e-9)


def test_fall_time_and_its_failure():
    time = uneven_time(3e-9)
    envelope = np.where(time < 1e-9, 1.0, np.maximum(np.exp(-(time - 1e-9) / 0.1e-9), 1e-3))
    ends, amplitude, _ = wakeup.sliding(time, enveloped(time, envelope), F0)
    gain, _ = wakeup.relative(amplitude, 1.0)

    # 30 dB down is exp(-t / 0.1 ns) = 10^-1.5, 0.345 ns after the edge
    assert wakeup.fall_time(ends, gain, 1e-9) == pytest.approx(0.345e-9, abs=40e-12)
    with pytest.raises(wakeup.WakeupError, match="not 70 dB down"):
        wakeup.fall_time(ends, gain, 1e-9, drop_db=70)


@pytest.mark.parametrize("rising, expected", [(True, 1.05e-9), (False, 3.05e-9)])
def test_crossing_finds_each_edge(rising, expected):
    time = np.linspace(0, 4e-9, 4001)
    enable = np.interp(time, [0, 1e-9, 1.1e-9, 3e-9, 3.1e-9, 4e-9], [0, 0, 1.2, 1.2, 0, 0])
    assert wakeup.crossing(time, enable, 0.6, rising) == pytest.approx(expected, abs=1e-12)
    with pytest.raises(wakeup.WakeupError, match="never"):
        wakeup.crossing(time, enable, 1.5, rising)


def test_short_run_fails():
    time = np.linspace(0, 10e-12, 50)
    with pytest.raises(wakeup.WakeupError):
        wakeup.sliding(time, np.sin(2 * np.pi * F0 * time), F0)
