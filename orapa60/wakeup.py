"""Gain, phase and current against time through the EN edges of a transient with one tone."""

import numpy as np
from scipy.interpolate import CubicSpline

from orapa60 import tone


class WakeupError(ValueError):
    pass


def uniform(time, values, f0, start=None, stop=None):
    """Uniform samples, tone.POINTS_PER_PERIOD a period of f0, from start to stop."""
    time = np.asarray(time, dtype=float)
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    periods = int(np.floor((stop - start) * f0 + 1e-9))
    if periods < 1:
        raise WakeupError(f"{(stop - start) * 1e12:.4g} ps holds no whole period of f0")
    count = periods * tone.POINTS_PER_PERIOD
    grid = start + np.arange(count) / (tone.POINTS_PER_PERIOD * f0)
    values = np.asarray(values, dtype=float)

    # A current that swings milliamperes at f0 about a mean of microamperes is read through a
    # cubic spline of the run's own points, because straight lines between them bias the mean
    # by about a thousandth of the swing where the solver's steps follow the phase
    distinct = np.concatenate(([True], np.diff(time) > 0))
    if np.count_nonzero(distinct) < 4:
        raise WakeupError("the run has fewer than four time points")
    return grid, CubicSpline(time[distinct], values[distinct])(grid)


def sliding(time, values, f0, periods=2, start=None, stop=None, hop=tone.POINTS_PER_PERIOD // 4):
    """Complex f0 amplitude and mean over a window of whole periods that slides along the run.

    Returns (ends, amplitude, mean), each window stamped with its end time, so a change
    counts from when the whole window has seen it.
    """
    if periods < 1 or hop < 1:
        raise WakeupError("the window needs at least one period and a positive hop")
    grid, samples = uniform(time, values, f0, start, stop)
    width = periods * tone.POINTS_PER_PERIOD
    if grid.size < width:
        raise WakeupError("the run is shorter than one window")
    phasor = np.exp(-2j * np.pi * f0 * grid)
    tone_sum = np.concatenate(([0], np.cumsum(samples * phasor)))
    plain_sum = np.concatenate(([0], np.cumsum(samples)))
    last = np.arange(width, grid.size + 1, hop)
    amplitude = 2 * (tone_sum[last] - tone_sum[last - width]) / width
    mean = (plain_sum[last] - plain_sum[last - width]) / width
    ends = grid[last - 1] + 1 / (tone.POINTS_PER_PERIOD * f0)
    return ends, amplitude, mean


def crossing(time, values, level, rising, after=None):
    """First time after `after` at which the waveform crosses level in the given sense."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    above = values > level
    steps = np.flatnonzero(above[1:] & ~above[:-1]) if rising else \
        np.flatnonzero(~above[1:] & above[:-1])
    if after is not None:
        steps = steps[time[steps + 1] > after]
    if steps.size == 0:
        sense = "rises" if rising else "falls"
        raise WakeupError(f"the waveform never {sense} through {level:.4g}")
    index = steps[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def relative(amplitude, reference):
    """Gain (dB) and phase (degrees) of each amplitude against the reference."""
    if reference == 0:
        raise WakeupError("the settled reference has no tone")
    ratio = np.asarray(amplitude) / reference
    with np.errstate(divide="ignore"):
        gain = 20 * np.log10(np.abs(ratio))
    return gain, np.degrees(np.angle(ratio))


def settling_time(ends, gain_db, phase_deg, edge, until, gain_tol_db=0.5, phase_tol_deg=5.0):
    """Time from the edge to the end of the last window, before until, outside the tolerance.

    A run that is inside the tolerance from the edge on settles in no time.
    """
    inside = (ends > edge) & (ends <= until)
    if not np.any(inside):
        raise WakeupError("no window ends between the edge and the settled reference")
    outside = inside & ((np.abs(gain_db) > gain_tol_db) | (np.abs(phase_deg) > phase_tol_deg))
    if not np.any(outside):
        return 0.0
    last = np.flatnonzero(outside)[-1]
    if last == np.flatnonzero(inside)[-1]:
        raise WakeupError("the output is still outside the tolerance at the settled reference")
    return float(ends[last] - edge)


def fall_time(ends, gain_db, edge, drop_db=30.0):
    """Time from the edge until the output stays drop_db under the reference to the run's end."""
    after = ends > edge
    if not np.any(after):
        raise WakeupError("no window ends after the falling edge")
    above = after & (gain_db > -drop_db)
    if above[-1]:
        raise WakeupError(f"the output is not {drop_db:g} dB down at the end of the run "
                          f"({gain_db[-1]:.1f} dB)")
    if not np.any(above):
        return 0.0
    return float(ends[np.flatnonzero(above)[-1]] - edge)


def reference(ends, amplitude, stop, periods=20, f0=tone.F0):
    """Mean amplitude of the windows that end inside the whole periods before stop."""
    chosen = (ends <= stop) & (ends > stop - periods / f0)
    if not np.any(chosen):
        raise WakeupError("no window ends inside the reference periods")
    return complex(np.mean(amplitude[chosen]))
