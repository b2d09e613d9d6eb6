"""Gain and compression model of orapa60: three Rapp stages cascaded through their interfaces.

Each stage is measured alone by its block testbench, driven from a source with the
impedance that it sees in the amplifier and loaded by the next block. Its curve maps the
available power of that source, P_avs, to the power delivered into the next block, P_del,
so its small-signal gain G is a transducer gain:

    P_del = G P_avs / (1 + (G P_avs / P_sat)^p)^(1/p)          (Rapp, in power)

The next stage's source is the same interface seen from the other side, so its available
power is the delivered power over the mismatch factor of that interface,

    P_avs,next = P_del / M,    M = 4 Rs RL / |Zs + ZL|^2,

with Zs looking back and ZL looking forward from the cut, both small-signal at the tone.
The amplifier's transducer gain is then G1 G2 G3 / (M1 M2). Every power is in mW inside
the functions and in dBm at their edges.
"""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, least_squares

from orapa60.cascade import cascade_op1db

LOWEST_DBM = -60.0
SMOOTHNESS_RANGE = (0.3, 20.0)


class ModelError(ValueError):
    pass


def mw(dbm):
    return 10 ** (np.asarray(dbm, dtype=float) / 10)


def dbm(power_mw):
    return 10 * np.log10(np.asarray(power_mw, dtype=float))


@dataclass
class Stage:
    """One stage's AM/AM curve: transducer gain (dB), saturated output (dBm) and Rapp p."""
    name: str
    gain_db: float
    psat_dbm: float
    smoothness: float

    def deliver(self, pavs_mw):
        drive = mw(self.gain_db) * np.asarray(pavs_mw, dtype=float)
        return drive / (1 + (drive / mw(self.psat_dbm)) ** self.smoothness) ** (1 / self.smoothness)

    def curve_dbm(self, pavs_dbm):
        return dbm(self.deliver(mw(pavs_dbm)))

    @property
    def op1db_dbm(self):
        """Output at 1 dB compression: (1 + y^p)^(1/p) = 10^0.1, with y = G P_avs / P_sat."""
        y = (10 ** (0.1 * self.smoothness) - 1) ** (1 / self.smoothness)
        return float(self.psat_dbm + 10 * np.log10(y) - 1)


def mismatch(z_source, z_load):
    """Share of the available power that a source delivers into a load (1 when conjugate)."""
    if z_source.real <= 0 or z_load.real <= 0:
        raise ModelError(f"an interface has a negative or zero real part (source {z_source:.3g}, "
                         f"load {z_load:.3g} ohm), so no available power is defined there")
    return float(4 * z_source.real * z_load.real / abs(z_source + z_load) ** 2)


def fit_stage(name, pavs_dbm, pdel_dbm):
    """Rapp stage through a block testbench's levels.

    The gain is the small-signal gain of the lowest level, as measured, and P_sat and p are
    fitted by least squares on the output in dB over every level.
    """
    pavs_dbm = np.asarray(pavs_dbm, dtype=float)
    pdel_dbm = np.asarray(pdel_dbm, dtype=float)
    if pavs_dbm.shape != pdel_dbm.shape or pavs_dbm.size < 4:
        raise ModelError(f"stage {name}: a fit needs at least four levels with one output each")
    if not np.all(np.isfinite(pavs_dbm)) or not np.all(np.isfinite(pdel_dbm)):
        raise ModelError(f"stage {name}: a level's power is not a finite number")
    weakest = int(np.argmin(pavs_dbm))
    gain_db = float(pdel_dbm[weakest] - pavs_dbm[weakest])

    def residual(parameters):
        return Stage(name, gain_db, *parameters).curve_dbm(pavs_dbm) - pdel_dbm

    low, high = SMOOTHNESS_RANGE
    result = least_squares(residual, [np.max(pdel_dbm) + 0.5, 2.0],
                           bounds=([-np.inf, low], [np.inf, high]), x_scale=[1.0, 0.5])
    if not result.success:
        raise ModelError(f"stage {name}: the Rapp fit did not converge ({result.message})")
    stage = Stage(name, gain_db, *map(float, result.x))
    return stage, float(np.max(np.abs(result.fun)))


@dataclass
class Amplifier:
    """Three stages in signal order and the mismatch factor of each of the two cuts."""
    stages: list
    mismatches: list

    def __post_init__(self):
        if len(self.stages) != len(self.mismatches) + 1:
            raise ModelError("give one mismatch factor between each pair of stages")
        if not all(0 < factor <= 1 + 1e-9 for factor in self.mismatches):
            raise ModelError(f"a mismatch factor lies outside (0, 1]: {self.mismatches}")

    def deliver(self, pavs_mw):
        power = np.asarray(pavs_mw, dtype=float)
        for stage, factor in zip(self.stages, self.mismatches + [1.0]):
            power = stage.deliver(power) / factor
        return power

    def curve_dbm(self, pavs_dbm):
        return dbm(self.deliver(mw(pavs_dbm)))

    @property
    def gain_db(self):
        """Transducer gain G1 G2 G3 / (M1 M2), in dB."""
        return float(sum(stage.gain_db for stage in self.stages)
                     - sum(10 * np.log10(factor) for factor in self.mismatches))

    def one_db_point(self):
        """(OP1dB, IP1dB) in dBm, where the cascaded gain has fallen 1 dB."""
        def compression(pavs):
            return self.gain_db - (self.curve_dbm(pavs) - pavs) - 1

        if compression(LOWEST_DBM) >= 0:
            raise ModelError(f"the cascade is compressed by 1 dB at {LOWEST_DBM:g} dBm input")
        upper = LOWEST_DBM
        while compression(upper) < 0:
            upper += 5
            if upper > 60:
                raise ModelError("the cascade never compresses by 1 dB below 60 dBm input")
        ip1db = brentq(compression, LOWEST_DBM, upper, xtol=1e-6)
        return float(ip1db + self.gain_db - 1), float(ip1db)

    def closed_form_op1db(self):
        """1/OP1dB = 1/OP1dB3 + 1/(OP1dB2 G3) + 1/(OP1dB1 G2 G3), in available-power terms.

        Stage k's gain and OP1dB are taken over the next cut's mismatch, G_k / M_k and
        OP1dB_k / M_k, because the next stage's curve starts from its available power.
        """
        factors = np.array(self.mismatches + [1.0])
        op1db = [stage.op1db_dbm for stage in self.stages] - 10 * np.log10(factors)
        gains = [stage.gain_db for stage in self.stages] - 10 * np.log10(factors)
        return cascade_op1db(op1db, gains)
