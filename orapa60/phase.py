"""Phase shifter figures: the table from code to DAC words, and the errors over the 32 states."""

import re
from pathlib import Path

import numpy as np

STATES = 32
STEP_DEG = 360.0 / STATES
MAGNITUDE_BITS = 5
FULL_SCALE = 2**MAGNITUDE_BITS - 1

_ENTRY = re.compile(r"^\s*5'd(\d+)\s*:\s*phase_table\s*=\s*12'b([01]{12})\s*;")


class PhaseError(ValueError):
    pass


def signed(word):
    """A 6-bit DAC word {sign, magnitude} as a signed integer."""
    magnitude = word & FULL_SCALE
    return -magnitude if word >> MAGNITUDE_BITS else magnitude


def read_table(path):
    """The 32 (I, Q) pairs of the generated SystemVerilog table, by code."""
    entries = {}
    for line in Path(path).read_text().splitlines():
        match = _ENTRY.match(line)
        if match:
            code, bits = int(match[1]), int(match[2], 2)
            if code in entries:
                raise PhaseError(f"{path}: code {code} appears twice")
            entries[code] = (signed(bits >> 6), signed(bits & 0x3F))
    if sorted(entries) != list(range(STATES)):
        raise PhaseError(f"{path}: expected codes 0 to {STATES - 1}, found {sorted(entries)}")
    return [entries[code] for code in range(STATES)]


def wrap_deg(angle):
    return (np.asarray(angle, dtype=float) + 180.0) % 360.0 - 180.0


def phase_errors_deg(s21):
    """Each state's phase less its ideal step, with the mean offset removed.

    The states are taken in code order, and code k is meant to sit k steps of 11.25 degrees
    from code 0, so the error is the phase of s21[k] / s21[0] less k steps. The mean is taken
    on the unit circle, so a wrap at 180 degrees doesn't bias it.
    """
    s21 = np.asarray(s21, dtype=complex)
    if s21.shape != (STATES,):
        raise PhaseError(f"expected {STATES} states, got {s21.shape}")
    ideal = np.radians(STEP_DEG * np.arange(STATES))
    rotated = s21 / np.abs(s21) * np.exp(-1j * ideal)
    offset = np.angle(np.mean(rotated))
    return np.degrees(np.angle(rotated * np.exp(-1j * offset)))


def phase_rms_deg(s21):
    return float(np.sqrt(np.mean(phase_errors_deg(s21) ** 2)))


def gain_db(s21):
    return 20 * np.log10(np.maximum(np.abs(np.asarray(s21, dtype=complex)), 1e-15))


def gain_rms_db(s21):
    gains = gain_db(s21)
    return float(np.sqrt(np.mean((gains - gains.mean()) ** 2)))


def mean_gain_db(s21):
    """Mean gain of the states, as the mean of their dB figures."""
    return float(np.mean(gain_db(s21)))
