"""Tests of the pure-Python parts of orapa60.tables."""

import math
import stat

import numpy as np
import pytest
import skrf

from orapa60 import tables

F_FT = 20e9
F_RF = 60e9


def hybrid_pi(frequency, gm=0.1, c_pi=60e-15, c_mu=5e-15, beta=500, r_b=20.0, g_o=1e-4):
    omega = 2 * math.pi * frequency
    g_pi = gm / beta
    intrinsic = np.array([
        [g_pi + 1j * omega * (c_pi + c_mu), -1j * omega * c_mu],
        [gm - 1j * omega * c_mu, g_o + 1j * omega * c_mu],
    ])
    z = np.linalg.inv(intrinsic)
    z[0, 0] += r_b
    return np.linalg.inv(z)


def pi_attenuator(loss_db, z0=50.0):
    k = 10 ** (loss_db / 20)
    shunt = z0 * (k + 1) / (k - 1)
    series = z0 * (k * k - 1) / (2 * k)
    return np.array([
        [1 / shunt + 1 / series, -1 / series],
        [-1 / series, 1 / shunt + 1 / series],
    ], dtype=complex)


def skrf_network(y, frequency):
    return skrf.Network(frequency=skrf.Frequency(frequency, frequency, 1, "Hz"), y=y[np.newaxis])


# two-port figures

def test_ft_of_hybrid_pi():
    figures = tables.two_port_figures(hybrid_pi(F_FT, r_b=0.0), hybrid_pi(F_RF))
    expected = 0.1 / (2 * math.pi * 65e-15) / 1e9
    assert figures["ft_ghz"] == pytest.approx(expected, rel=2e-3)


def test_fmax_and_gain_against_scikit_rf():
    y = hybrid_pi(F_RF)
    network = skrf_network(y, F_RF)
    figures = tables.two_port_figures(hybrid_pi(F_FT), y)

    assert figures["fmax_ghz"] == pytest.approx(60 * math.sqrt(network.unilateral_gain[0]), rel=1e-6)
    assert figures["k_60"] == pytest.approx(network.stability[0], rel=1e-6)
    assert figures["mag_60_db"] == pytest.approx(10 * math.log10(network.max_gain[0]), abs=1e-6)

    # classic estimate sqrt(fT / (8 pi rb Cmu)) for the same device
    estimate = math.sqrt(0.1 / (2 * math.pi * 65e-15) / (8 * math.pi * 20 * 5e-15)) / 1e9
    assert figures["fmax_ghz"] == pytest.approx(estimate, rel=0.1)


def test_k_matches_its_y_parameter_form():
    for y in (hybrid_pi(F_RF), hybrid_pi(F_RF, r_b=5.0), pi_attenuator(3.0)):
        (y11, y12), (y21, y22) = y
        expected = (2 * y11.real * y22.real - (y12 * y21).real) / abs(y12 * y21)
        assert tables.rollett_k(y) == pytest.approx(expected, rel=1e-9)


def test_matched_attenuator_gives_its_loss_as_mag():
    gain, k = tables.max_gain(pi_attenuator(6.0))
    assert k > 1
    assert 10 * math.log10(gain) == pytest.approx(-6.0, abs=1e-9)


def test_potentially_unstable_two_port_gives_msg():
    y = hybrid_pi(F_RF, r_b=5.0)
    gain, k = tables.max_gain(y)
    assert k < 1
    assert gain == pytest.approx(abs(y[1, 0] / y[0, 1]))


def test_port_capacitances_and_input_resistance():
    omega = 2 * math.pi * F_RF
    y11 = 1 / (8.5 + 1 / (1j * omega * 62e-15))
    y22 = 1e-3 + 1j * omega * 25e-15
    y = np.array([[y11, -1e-4j], [0.1, y22]])
    figures = tables.two_port_figures(y, y)
    assert figures["rin_60_ohm"] == pytest.approx(8.5)
    assert figures["cin_60_ff"] == pytest.approx(62.0)
    assert figures["cout_60_ff"] == pytest.approx(25.0)


# large-signal figures

def test_compression_point_of_rapp_amplifier():
    gain_db, saturation_dbm, smoothness = 10.0, 8.0, 2.0
    pin_dbm = np.arange(-20.0, 0.0)
    amplitude = 10 ** ((pin_dbm + gain_db - saturation_dbm) / 20)
    pout_dbm = saturation_dbm + 20 * np.log10(amplitude / (1 + amplitude ** (2 * smoothness)) ** (1 / (2 * smoothness)))
    expected = saturation_dbm + 10 * math.log10((10 ** (smoothness / 10) - 1) ** (1 / smoothness)) - 1

    result = tables.compression_point(pin_dbm, pout_dbm, np.linspace(1, 2, len(pin_dbm)))
    assert result["op1db_dbm"] == pytest.approx(expected, abs=0.03)
    assert result["gain_db"] == pytest.approx(gain_db, abs=0.01)


def test_compression_point_needs_a_compressed_level():
    with pytest.raises(tables.TablesError, match="never reaches 1 dB"):
        tables.compression_point(np.arange(-20.0, 0.0), np.arange(-10.0, 10.0), np.ones(20))


# failed or garbled ngspice output

def fake_ngspice(folder, script):
    path = folder / "fake_ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return str(path)


@pytest.mark.parametrize("script, message", [
    ("echo 'Error: no such vector v(nokit)'\nexit 1\n", "exited with 1"),
    (f"echo 'doAnalyses: TRAN:  Timestep too small'\necho {tables.DONE_MARK}\n", "Timestep too small"),
    ("echo 'No. of Data Rows : 3'\n", "stopped before the end"),
    (f"echo {tables.DONE_MARK}\n", "wrote no out.txt"),
])
def test_failed_ngspice_run_raises(tmp_path, script, message):
    ngspice = fake_ngspice(tmp_path, script)
    with pytest.raises(tables.TablesError, match=message):
        tables.run_ngspice(["* fake"], tmp_path / "run", "deck", ["out.txt"], ngspice=ngspice)


def test_stale_output_is_not_read(tmp_path):
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "out.txt").write_text(" frequency i(vb)\n 1 2\n")
    ngspice = fake_ngspice(tmp_path, f"echo {tables.DONE_MARK}\n")
    with pytest.raises(tables.TablesError, match="wrote no out.txt"):
        tables.run_ngspice(["* fake"], tmp_path / "run", "deck", ["out.txt"], ngspice=ngspice)


@pytest.mark.parametrize("text, message", [
    ("", "is empty"),
    (" frequency i(vb) i(vb)\n", "no data rows"),
    (" frequency i(vc) i(vc)\n 2e10 1 2\n", "has columns"),
    (" frequency i(vb) i(vb)\n 2e10 1 2\n 4e10 1\n", "line 3 has 2 fields"),
    (" frequency i(vb) i(vb)\n 2e10 1 nan(ind)\n", "not numeric"),
    (" frequency i(vb) i(vb)\n 2e10 1 nan\n", "NaN"),
])
def test_garbled_wrdata_raises(tmp_path, text, message):
    path = tmp_path / "ac.txt"
    path.write_text(text)
    with pytest.raises(tables.TablesError, match=message):
        tables.read_columns(path, ["i(vb)", "i(vb)"])


def test_garbled_operating_point_raises():
    with pytest.raises(tables.TablesError, match="garbled"):
        tables.parse_marks("OPPOINT 0 4.5e-3 0.84 x8.1\n", "OPPOINT", 1)
    with pytest.raises(tables.TablesError, match="expected 2"):
        tables.parse_marks("OPPOINT 0 4.5e-3 0.84 8.1\n", "OPPOINT", 2)


def test_missing_kit_raises(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(tables.TablesError, match="PDK_ROOT is not set"):
        tables.model_library()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(tables.TablesError, match="not found"):
        tables.model_library()
