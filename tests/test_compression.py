import numpy as np
import pytest
from scipy.optimize import brentq

from conftest import run_post, uneven_time, write_raw
from orapa60 import compression
from orapa60.compression import CompressionError

GAIN_DB = 15.0
OFFSETS_DB = np.linspace(-1.5, 1.5, 7)


def tanh_amplifier(saturation_dbm):
    """AM/AM tanh curve in dBm, and its output 1 dB point."""
    saturation = 10 ** (saturation_dbm / 20)

    def pout_dbm(pin_dbm):
        drive = 10 ** ((np.asarray(pin_dbm) + GAIN_DB) / 20) / saturation
        return 20 * np.log10(saturation * np.tanh(drive))

    drive = brentq(lambda x: np.tanh(x) / x - 10 ** (-1 / 20), 0.1, 3)
    return pout_dbm, 20 * np.log10(saturation * np.tanh(drive))


def rapp_amplifier(saturation_dbm, smoothness=3):
    """AM/AM Rapp curve in dBm, and its closed-form output 1 dB point."""
    saturation = 10 ** (saturation_dbm / 20)
    twice = 2 * smoothness

    def pout_dbm(pin_dbm):
        linear = 10 ** ((np.asarray(pin_dbm) + GAIN_DB) / 20)
        return 20 * np.log10(linear / (1 + (linear / saturation) ** twice) ** (1 / twice))

    drive = (10 ** (smoothness / 10) - 1) ** (1 / twice)
    return pout_dbm, 20 * np.log10(saturation * drive) - 1


def sweep(amplifier, expected_op1db):
    levels = [compression.REFERENCE_DBM] + compression.placement(GAIN_DB, expected_op1db)
    pin = np.array(levels)
    return pin, amplifier(pin)


def test_placement():
    # expected OP1dB 5 dBm at 15 dB gain puts the input 1 dB point at -9 dBm
    assert compression.placement(15, 5) == pytest.approx([-11, -10, -9, -8, -7, -4, -1])


@pytest.mark.parametrize("offset", OFFSETS_DB)
def test_tanh_one_db_point(offset):
    amplifier, op1db = tanh_amplifier(8)
    pin, pout = sweep(amplifier, op1db + offset)
    measured, ip1db = compression.one_db_point(pin, pout)
    assert measured == pytest.approx(op1db, abs=0.1)
    assert ip1db == pytest.approx(op1db - GAIN_DB + 1, abs=0.1)


@pytest.mark.parametrize("offset", OFFSETS_DB)
def test_rapp_one_db_point(offset):
    amplifier, op1db = rapp_amplifier(8)
    pin, pout = sweep(amplifier, op1db + offset)
    assert compression.one_db_point(pin, pout)[0] == pytest.approx(op1db, abs=0.1)


def test_straight_line_is_not_enough():
    # expected 3 dB low, the knee falls between the +2 and +5 dB levels
    amplifier, op1db = rapp_amplifier(8)
    pin, pout = sweep(amplifier, op1db - 3)
    loss = GAIN_DB - (pout - pin)
    straight = np.interp(1, loss[1:], pin[1:]) + GAIN_DB - 1
    assert abs(straight - op1db) > 0.2
    assert compression.one_db_point(pin, pout)[0] == pytest.approx(op1db, abs=0.1)


def test_undecidable_sweeps_fail():
    pin = np.array([-40, -12, -11, -10, -9, -8, -5, -2])
    linear = pin + GAIN_DB
    with pytest.raises(CompressionError, match="never reaches"):
        compression.one_db_point(pin, linear)

    recovering = linear - np.array([0, 0.2, 0.5, 1.2, 0.8, 1.5, 3, 5])
    with pytest.raises(CompressionError, match="ambiguous"):
        compression.one_db_point(pin, recovering)

    # a knee below the first placed level lies 28 dB from its neighbour
    amplifier, op1db = rapp_amplifier(8)
    pin, pout = sweep(amplifier, op1db + 3)
    with pytest.raises(CompressionError, match="too far apart"):
        compression.one_db_point(pin, pout)


def test_linear_amplifier_gain_and_pae():
    pin = np.array([-40.0, -10.0, 0.0, 3.0])
    pout = pin + 12
    pdc_mw = np.full(4, 100.0)
    assert compression.small_signal_gain(pin, pout) == 12

    # at 0 dBm in: (15.849 - 1) mW over 100 mW
    efficiency = compression.pae(pin, pout, pdc_mw)
    assert efficiency[2] == pytest.approx(100 * (10 ** 1.2 - 1) / 100)
    assert compression.saturated_power(pout) == 15

    # 6 dB below a 10 dBm OP1dB: 2.512 mW out, 0.158 mW in
    backoff = compression.pae_at_backoff(pin, pout, pdc_mw, op1db_dbm=10)
    assert backoff == pytest.approx(10 ** 0.4 * (1 - 10 ** -1.2), rel=1e-9)


def level_files(folder, amplifier, pin_dbm, skip=None, omit=()):
    """Transient files of an amplifier with a class-AB supply current and base currents."""
    for level, pin in enumerate(pin_dbm):
        if level == skip:
            continue
        time = uneven_time(0.5e-9, seed=level)
        phase = 2 * np.pi * 60e9 * time
        emf = 2 * np.sqrt(2 * 50 * 1e-3 * 10 ** (pin / 10))
        out = np.sqrt(2 * 50 * 1e-3 * 10 ** (amplifier(pin) / 10))
        supply_a = 0.040 + 0.1 * out + 0.01 * np.cos(2 * phase)
        stage_a = 0.018 + 0.05 * out + 0.005 * np.cos(2 * phase)
        vectors = {"time": time, "vsrc": emf * np.cos(phase), "vout": out * np.sin(phase - 1),
                   "isup": supply_a, "vdd": 1.2 + 0 * time, "istage": stage_a,
                   "ve": 0.05 - 0.03 * np.sin(phase)}
        for device in range(1, 5):
            vectors[f"ib{device}"] = (50e-6 + device * 1e-6 + level * 2e-6) + 0 * time
            vectors[f"vc{device}"] = 1.2 + (0.1 * level + 0.01 * device) * np.sin(phase)
            vectors[f"vb{device}"] = 0.9 - (0.05 * level + 0.01 * device) * np.sin(phase)
            vectors[f"rise{device}"] = 10.0 + level + device + 0 * time
            # a slow drift, so that only the window mean gives the expected rise
            vectors[f"driver_rise{device}"] = 8.0 + 0.5 * level + device + 1e9 * time
        write_raw(folder / f"level{level}.raw",
                  {name: value for name, value in vectors.items() if name not in omit})


def test_compression_command(tmp_path):
    amplifier, op1db = rapp_amplifier(8)
    expected = op1db + 0.7
    pin = np.array([-40.0] + compression.placement(amplifier(-40.0) + 40, expected))
    level_files(tmp_path, amplifier, pin)

    status, figures, stdout, stderr = run_post(tmp_path, "compression",
                                               "--expected-op1db", expected)
    assert status == 0, stderr
    assert figures["gain_ss_db"] == pytest.approx(GAIN_DB, abs=0.02)
    assert figures["op1db_dbm"] == pytest.approx(op1db, abs=0.1)
    assert figures["ip1db_dbm"] == pytest.approx(op1db - GAIN_DB + 1, abs=0.1)
    assert figures["psat_dbm"] == pytest.approx(amplifier(pin[-1]), abs=0.05)
    assert figures["pdc_idle_mw"] == pytest.approx(1.2 * (40 + 100 * 10 ** ((-25 - 10) / 20)),
                                                   rel=1e-3)

    pdc_mw = 1.2 * (40 + 100 * np.sqrt(2 * 50 * 1e-3 * 10 ** (amplifier(pin) / 10)))
    pae = compression.pae(pin, amplifier(pin), pdc_mw)
    assert figures["pdc_max_mw"] == pytest.approx(pdc_mw.max(), rel=2e-3)
    assert figures["pae_peak_pct"] == pytest.approx(pae.max(), rel=5e-3)
    assert figures["ib_out_min_ua"] == pytest.approx(51, abs=0.01)
    out_max = np.sqrt(2 * 50 * 1e-3 * 10 ** (amplifier(pin[-1]) / 10))
    assert figures["ic_stage_max_ma"] == pytest.approx(18 + 50 * out_max, rel=2e-3)
    # the last level swings 0.72 V at its second device, whose rise is also the largest, 19 K
    assert figures["vc_peak_v"] == pytest.approx(1.2 + 0.72, abs=2e-3)
    assert figures["tj_rise_k"] == pytest.approx(19.0, abs=1e-6)

    # at the last level's second device: Vcb swings 0.3 + 1.09 V, Vce 1.15 + 0.75 V
    assert figures["vcb_peak_v"] == pytest.approx(0.3 + 1.09, abs=2e-3)
    assert figures["vce_peak_v"] == pytest.approx(1.15 + 0.75, abs=2e-3)

    # the first device at the last level, 50 + 1 + 14 uA
    assert figures["ib_out_top_ua"] == pytest.approx(65, abs=0.01)

    # the second driver device at the last level, 8 + 3.5 + 2 K, plus the drift at the
    # window's middle, 1/3 ns
    assert figures["tj_rise_driver_k"] == pytest.approx(13.5 + 1 / 3, abs=1e-3)
    assert len([line for line in stdout.splitlines() if "=" not in line]) == 9


def test_compression_command_counts_the_drivers(tmp_path):
    amplifier, op1db = rapp_amplifier(8)
    pin = np.array([-40.0] + compression.placement(GAIN_DB, op1db))
    level_files(tmp_path, amplifier, pin)
    status, figures, _, stderr = run_post(tmp_path, "compression", "--expected-op1db", op1db,
                                          "--drivers", 3)
    assert status == 0, stderr
    assert figures["tj_rise_driver_k"] == pytest.approx(14.5 + 1 / 3, abs=1e-3)


@pytest.mark.parametrize("missing", ["driver_rise2", "vb1", "ve"])
def test_compression_command_needs_every_vector(tmp_path, missing):
    amplifier, op1db = rapp_amplifier(8)
    pin = np.array([-40.0] + compression.placement(GAIN_DB, op1db))
    level_files(tmp_path, amplifier, pin, omit=(missing,))
    status, figures, _, stderr = run_post(tmp_path, "compression", "--expected-op1db", op1db)
    assert status == 1 and not figures
    assert f"no vector {missing}" in stderr


def test_compression_command_needs_every_level(tmp_path):
    amplifier, op1db = rapp_amplifier(8)
    pin = np.array([-40.0] + compression.placement(GAIN_DB, op1db))
    level_files(tmp_path, amplifier, pin, skip=5)
    status, figures, _, stderr = run_post(tmp_path, "compression", "--expected-op1db", op1db)
    assert status == 1 and not figures
    assert "level5.raw" in stderr


def test_compression_command_checks_the_placement(tmp_path):
    amplifier, op1db = rapp_amplifier(8)
    pin = np.array([-40.0] + compression.placement(GAIN_DB, op1db))
    level_files(tmp_path, amplifier, pin)
    status, _, _, stderr = run_post(tmp_path, "compression", "--expected-op1db", op1db + 1)
    assert status == 1 and "placement" in stderr
