"""Output 1 dB point of a chain of stages from each stage's own figures."""

import numpy as np


def cascade_op1db(op1db_dbm, gain_db):
    """OP1dB (dBm) of stages in signal order, from each stage's OP1dB (dBm) and gain (dB).

    1/OP1dB = sum over stages i of 1/(OP1dB_i * G_(i+1) * ... * G_N), in linear power.
    The first stage's gain does not enter, but one gain is given for every stage.
    """
    op1db_mw = 10 ** (np.asarray(op1db_dbm, dtype=float) / 10)
    gain = 10 ** (np.asarray(gain_db, dtype=float) / 10)
    if op1db_mw.ndim != 1 or op1db_mw.shape != gain.shape or op1db_mw.size == 0:
        raise ValueError("give one OP1dB and one gain for every stage")

    # gain from each stage's output to the chain's output
    following = np.append(np.cumprod(gain[::-1])[::-1][1:], 1.0)
    return float(10 * np.log10(1 / np.sum(1 / (op1db_mw * following))))
