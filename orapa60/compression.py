"""Gain, 1 dB compression, saturation and PAE from a level sweep."""

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

REFERENCE_DBM = -40.0
KNEE_OFFSETS_DB = (-2, -1, 0, 1, 2)
OVERDRIVE_OFFSETS_DB = (5, 8)
WIDEST_BRACKET_DB = 4.0


class CompressionError(ValueError):
    pass


def small_signal_gain(pin_dbm, pout_dbm):
    """Gain of level 0, the small-signal reference."""
    return float(pout_dbm[0] - pin_dbm[0])


def placement(gain_db, expected_op1db_dbm):
    """Available input levels 1 to 7 around the expected input 1 dB point."""
    expected_ip1db = expected_op1db_dbm - (gain_db - 1)
    offsets = KNEE_OFFSETS_DB + OVERDRIVE_OFFSETS_DB
    return [expected_ip1db + offset for offset in offsets]


def one_db_point(pin_dbm, pout_dbm):
    """Output and input 1 dB compression points, (OP1dB, IP1dB) in dBm.

    Compression (dB) against input (dBm) is interpolated by a monotone PCHIP curve
    through the levels, which follows a hard knee where a straight line would not.
    """
    pin_dbm = np.asarray(pin_dbm, dtype=float)
    pout_dbm = np.asarray(pout_dbm, dtype=float)
    order = np.argsort(pin_dbm)
    pin, pout = pin_dbm[order], pout_dbm[order]
    if np.any(np.diff(pin) <= 0):
        raise CompressionError("two levels share one input power")
    compression = small_signal_gain(pin_dbm, pout_dbm) - (pout - pin)

    # bracket the first crossing of 1 dB
    above = np.flatnonzero(compression >= 1)
    if above.size == 0:
        raise CompressionError(f"the sweep never reaches 1 dB of compression "
                               f"(at most {compression.max():.2f} dB)")
    crossing = above[0]
    if crossing == 0:
        raise CompressionError("the reference level is already compressed")
    if np.any(compression[crossing:] < 1):
        raise CompressionError("compression falls back below 1 dB at a higher level, "
                               "so the 1 dB point is ambiguous")
    if pin[crossing] - pin[crossing - 1] > WIDEST_BRACKET_DB:
        raise CompressionError(f"the 1 dB point lies between {pin[crossing - 1]:.2f} and "
                               f"{pin[crossing]:.2f} dBm input, too far apart to resolve it, "
                               f"so the levels must be placed nearer the knee")

    # The reference sits far below the knee, and its long interval would flatten the
    # curve's slope at the knee, so we leave it out whenever a knee level lies below 1 dB.
    first = 1 if crossing >= 2 else 0
    curve = PchipInterpolator(pin[first:], compression[first:])
    ip1db = brentq(lambda level: curve(level) - 1, pin[crossing - 1], pin[crossing])
    return ip1db + small_signal_gain(pin_dbm, pout_dbm) - 1, ip1db


def saturated_power(pout_dbm):
    return float(np.max(pout_dbm))


def pae(pin_dbm, pout_dbm, pdc_mw):
    """Power-added efficiency of each level, in percent."""
    added_mw = 10 ** (np.asarray(pout_dbm) / 10) - 10 ** (np.asarray(pin_dbm) / 10)
    return 100 * added_mw / np.asarray(pdc_mw)


def pae_at_backoff(pin_dbm, pout_dbm, pdc_mw, op1db_dbm, backoff_db=6.0):
    """PAE at the given back-off below OP1dB, interpolated against output power in mW."""
    order = np.argsort(pin_dbm)
    efficiency = pae(pin_dbm, pout_dbm, pdc_mw)[order]
    pout_mw = 10 ** (np.asarray(pout_dbm)[order] / 10)
    target_mw = 10 ** ((op1db_dbm - backoff_db) / 10)

    above = np.flatnonzero(pout_mw >= target_mw)
    if above.size == 0 or above[0] == 0:
        raise CompressionError(f"no pair of levels brackets {op1db_dbm - backoff_db:.2f} dBm "
                               f"output")
    pair = slice(above[0] - 1, above[0] + 1)
    return float(np.interp(target_mw, pout_mw[pair], efficiency[pair]))
