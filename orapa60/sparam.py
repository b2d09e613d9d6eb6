"""Two-port figures from an ngspice sp run."""

import numpy as np
import skrf

from orapa60 import rawfile

Z0 = 50.0


class SparamError(ValueError):
    pass


def network(plot):
    """skrf Network (z0 = 50 ohm) from the s_1_1, s_2_1, s_1_2 and s_2_2 vectors of a plot."""
    frequency = plot.scale
    s = np.empty((frequency.size, 2, 2), dtype=complex)
    for row in (1, 2):
        for column in (1, 2):
            s[:, row - 1, column - 1] = plot[f"s_{row}_{column}"]
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise SparamError("the frequency grid must rise through at least two points")
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=Z0)


def read_network(path):
    return network(rawfile.load(path, "s_1_1", "s_2_1", "s_1_2", "s_2_2"))


def _db(s):
    return 20 * np.log10(np.maximum(np.abs(s), 1e-15))


def _band_samples(frequency, values, start, stop):
    """Grid points inside [start, stop] plus both edges, interpolated where off the grid."""
    slack = 1e-9 * frequency[-1]
    if start < frequency[0] - slack or stop > frequency[-1] + slack or stop < start:
        raise SparamError(f"band {start / 1e9:g} to {stop / 1e9:g} GHz is outside the sweep "
                          f"({frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz)")
    start, stop = max(start, frequency[0]), min(stop, frequency[-1])
    inside = (frequency > start) & (frequency < stop)
    points = np.concatenate(([start], frequency[inside], [stop]))
    return points, np.interp(points, frequency, values)


def s21_db(net, frequency=60e9):
    """S21 in dB at one frequency, interpolated on the dB magnitude."""
    _, values = _band_samples(net.f, _db(net.s[:, 1, 0]), frequency, frequency)
    return float(values[0])


def worst_transmission_db(net, start=57e9, stop=64e9):
    """Largest |S21| in dB over the band, edges included."""
    _, values = _band_samples(net.f, _db(net.s[:, 1, 0]), start, stop)
    return float(np.max(values))


def worst_match_db(net, port, start=57e9, stop=64e9):
    """Largest |S11| (port 1) or |S22| (port 2) in dB over the band, edges included."""
    _, values = _band_samples(net.f, _db(net.s[:, port - 1, port - 1]), start, stop)
    return float(np.max(values))


def stability(net):
    """Rollett K and |delta| at every frequency of the network."""
    s11, s12, s21, s22 = net.s[:, 0, 0], net.s[:, 0, 1], net.s[:, 1, 0], net.s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore"):
        k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    return k, np.abs(delta)


def least_k(net, start=1e9, stop=120e9):
    """Least Rollett K over the band and its frequency (Hz)."""
    points, values = _band_samples(net.f, stability(net)[0], start, stop)
    worst = np.argmin(values)
    return float(values[worst]), float(points[worst])


def largest_delta(net, start=1e9, stop=120e9):
    """Largest |delta| over the band and its frequency (Hz)."""
    points, values = _band_samples(net.f, stability(net)[1], start, stop)
    worst = np.argmax(values)
    return float(values[worst]), float(points[worst])


def s21_peak(net):
    """Largest S21 (dB) of the sweep and its frequency (Hz)."""
    values = _db(net.s[:, 1, 0])
    peak = np.argmax(values)
    return float(values[peak]), float(net.f[peak])
