"""Tone measures on a transient with a non-uniform time step."""

import numpy as np

F0 = 60e9
FLOOR_DBM = -150.0
POINTS_PER_PERIOD = 64


class ToneError(ValueError):
    pass


def dbm(power_w):
    """Power in dBm, clamped at the floor so that a quiet signal stays finite."""
    power_mw = np.maximum(np.asarray(power_w, dtype=float) * 1e3, 10 ** (FLOOR_DBM / 10))
    return float(10 * np.log10(power_mw))


def load_dbm(amplitude, resistance=50.0):
    """Power delivered to a resistor by a tone of the given peak amplitude."""
    return dbm(np.abs(amplitude) ** 2 / (2 * resistance))


def available_dbm(emf, resistance=50.0):
    """Available power of a source with the given peak EMF and resistance."""
    return dbm(np.abs(emf) ** 2 / (8 * resistance))


def last_periods(time, f0, periods=20):
    """Window (start, stop) in seconds of the last whole periods that end at the last point."""
    stop = float(time[-1])
    return stop - periods / f0, stop


def last_seconds(time, duration):
    stop = float(time[-1])
    return stop - duration, stop


def resample(time, values, window, f0=F0):
    """Uniform samples over [start, stop), at least 64 a period of f0."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    start, stop = window
    if time.shape != values.shape or time.size < 2:
        raise ToneError("time and waveform differ in length or hold fewer than two points")
    if np.any(np.diff(time) < 0):
        raise ToneError("time does not rise monotonically")
    if start < time[0] - 1e-18 or stop > time[-1] + 1e-18 or stop <= start:
        raise ToneError(f"window {start:.4g} to {stop:.4g} s is outside the transient "
                        f"({time[0]:.4g} to {time[-1]:.4g} s)")

    # no coarser than the simulator's own steps inside the window
    native = np.count_nonzero((time >= start) & (time <= stop))
    count = max(int(np.ceil(POINTS_PER_PERIOD * f0 * (stop - start))), native)
    grid = start + (stop - start) * np.arange(count) / count
    return grid, np.interp(grid, time, values)


def fundamental(time, values, f0=F0, periods=20):
    """Complex peak amplitude a of the f0 tone, v(t) = Re(a exp(j 2 pi f0 t)), by DFT."""
    grid, samples = resample(time, values, last_periods(time, f0, periods), f0)
    return complex(2 * np.mean(samples * np.exp(-2j * np.pi * f0 * grid)))


def window_mean(time, values, window, f0=F0):
    return float(np.mean(resample(time, values, window, f0)[1]))


def ac_power_dbm(time, values, window, resistance=50.0, f0=F0):
    """Power of the waveform less its mean into a resistor, in dBm."""
    _, samples = resample(time, values, window, f0)
    return dbm(np.var(samples) / resistance)


def strongest_line(time, values, window, resistance=50.0, f0=F0):
    """Frequency (Hz) and power (dBm into the resistor) of the largest line above DC."""
    grid, samples = resample(time, values, window, f0)
    hann = np.hanning(samples.size)
    spectrum = np.fft.rfft((samples - np.mean(samples)) * hann)
    amplitude = 2 * np.abs(spectrum) / np.sum(hann)
    bin_hz = 1 / (samples.size * (grid[1] - grid[0]))
    peak = 1 + int(np.argmax(amplitude[1:]))

    # A tone between two bins reads up to 1.4 dB low through the Hann window, so we
    # place it from the ratio of the two largest bins and undo the window's response.
    left = amplitude[peak - 1]
    right = amplitude[peak + 1] if peak + 1 < amplitude.size else 0.0
    side, neighbour = (1, right) if right > left else (-1, left)
    ratio = neighbour / amplitude[peak] if amplitude[peak] > 0 else 0.0
    offset = max(0.0, (2 * ratio - 1) / (ratio + 1))
    peak_amplitude = amplitude[peak] * (1 - offset ** 2) / np.sinc(offset)
    frequency = (peak + side * offset) * bin_hz
    return float(frequency), load_dbm(peak_amplitude, resistance)
