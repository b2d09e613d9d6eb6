import numpy as np
import pytest

from conftest import run_post, write_raw
from orapa60 import sparam
from orapa60.rawfile import Plot


def two_port(frequency, s11, s21, s12, s22):
    ones = np.ones(len(frequency))
    vectors = {"frequency": np.asarray(frequency, dtype=complex)}
    for name, value in (("s_1_1", s11), ("s_2_1", s21), ("s_1_2", s12), ("s_2_2", s22)):
        vectors[name] = value * ones
    return sparam.network(Plot("test", "SP Analysis", "complex", vectors))


def from_db(level_db):
    return 10 ** (np.asarray(level_db) / 20)


def test_swapped_ports_swap_the_picks():
    frequency = np.arange(50, 71) * 1e9
    rising = from_db(-20 + (frequency - 50e9) / 1e9)
    flat = from_db(-12)
    net = two_port(frequency, rising, 2.0, 0.05, flat)
    swapped = two_port(frequency, flat, 2.0, 0.05, rising)

    assert sparam.worst_match_db(net, 1) == pytest.approx(-6)
    assert sparam.worst_match_db(net, 2) == pytest.approx(-12)
    assert sparam.worst_match_db(swapped, 1) == pytest.approx(-12)
    assert sparam.worst_match_db(swapped, 2) == pytest.approx(-6)


@pytest.mark.parametrize("slope, worst_edge", [(1, 64e9), (-1, 57e9)])
def test_band_edges_off_the_grid(slope, worst_edge):
    # grid at 50.5, 52.5, ... GHz, so neither band edge falls on it
    frequency = np.arange(50.5e9, 72e9, 2e9)
    net = two_port(frequency, from_db(-6 + slope * (frequency - worst_edge) / 1e9), 2.0,
                   0.05, 0.1)
    assert sparam.worst_match_db(net, 1) == pytest.approx(-6, abs=1e-9)


def test_k_and_delta_by_hand():
    frequency = np.linspace(1e9, 120e9, 120)

    # delta = 0.5 * 0.4 - 0.05 * 2 = 0.1, K = (1 - 0.25 - 0.16 + 0.01) / (2 * 0.1) = 3
    k, delta = sparam.stability(two_port(frequency, 0.5, 2.0, 0.05, 0.4))
    np.testing.assert_allclose(k, 3.0)
    np.testing.assert_allclose(delta, 0.1)

    # delta = 0.5j * 0.4j - 0.1 = -0.3, K = (1 - 0.25 - 0.16 + 0.09) / 0.2 = 3.4
    k, delta = sparam.stability(two_port(frequency, 0.5j, 2.0, 0.05, 0.4j))
    np.testing.assert_allclose(k, 3.4)
    np.testing.assert_allclose(delta, 0.3)


def dips(frequency, first_k, second_k):
    """Matched two-port with K = 1.5 except two dips, at 20 and at 90 GHz."""
    k = np.full(len(frequency), 1.5)
    k[frequency == 20e9] = first_k
    k[frequency == 90e9] = second_k
    loop = k - np.sqrt(k ** 2 - 1)
    return two_port(frequency, 0.0, np.sqrt(loop), np.sqrt(loop), 0.0), loop


@pytest.mark.parametrize("first_k, second_k, worst_hz", [(1.2, 1.1, 90e9), (1.1, 1.2, 20e9)])
def test_worst_k_and_delta_in_both_orders(first_k, second_k, worst_hz):
    frequency = np.linspace(1e9, 120e9, 120)
    net, loop = dips(frequency, first_k, second_k)

    assert sparam.least_k(net) == pytest.approx((1.1, worst_hz))
    assert sparam.largest_delta(net) == pytest.approx((loop.max(), worst_hz))
    assert loop.max() == pytest.approx(1.1 - np.sqrt(1.1 ** 2 - 1))


@pytest.mark.parametrize("first_db, second_db, worst", [(-9, -8, -8), (-8, -9, -8)])
def test_worst_match_in_both_orders(first_db, second_db, worst):
    frequency = np.arange(50, 71) * 1e9
    s11 = np.full(len(frequency), from_db(-15))
    s11[frequency == 58e9] = from_db(first_db)
    s11[frequency == 63e9] = from_db(second_db)
    net = two_port(frequency, s11, 2.0, 0.05, 0.1)
    assert sparam.worst_match_db(net, 1) == pytest.approx(worst)


def test_rounded_sweep_ends_are_kept():
    frequency = np.linspace(1e9, 120e9, 120)
    frequency[-1] *= 1 - 1e-15
    k = sparam.least_k(two_port(frequency, 0.5, 2.0, 0.05, 0.4))
    assert k == pytest.approx((3.0, 1e9))


def test_band_outside_the_sweep_fails():
    net = two_port(np.arange(1, 61) * 1e9, 0.1, 2.0, 0.05, 0.1)
    with pytest.raises(sparam.SparamError, match="outside"):
        sparam.worst_match_db(net, 2)
    with pytest.raises(sparam.SparamError, match="outside"):
        sparam.least_k(net)


def test_sparam_command(tmp_path):
    frequency = np.arange(1, 121) * 1e9
    s21 = from_db(20 - ((frequency - 62e9) / 10e9) ** 2)
    s11 = from_db(-10 + 0 * frequency)
    write_raw(tmp_path / "sparam.raw", {"frequency": frequency.astype(complex), "s_1_1": s11,
                                        "s_2_1": s21 + 0j, "s_1_2": 0.01 + 0 * frequency,
                                        "s_2_2": from_db(-14) + 0j * frequency},
              plotname="SP Analysis")
    status, figures, _, stderr = run_post(tmp_path, "sparam")
    assert status == 0, stderr
    assert figures["s21_db"] == pytest.approx(20 - 0.04, abs=1e-4)
    assert figures["s21_peak_db"] == pytest.approx(20) and figures["s21_peak_ghz"] == 62
    assert figures["s21_57_db"] == pytest.approx(20 - 0.25, abs=1e-4)
    assert figures["s21_64_db"] == pytest.approx(20 - 0.04, abs=1e-4)
    assert figures["s11_max_db"] == pytest.approx(-10, abs=1e-5)
    assert figures["s22_max_db"] == pytest.approx(-14, abs=1e-5)
    k, delta = sparam.stability(two_port(frequency, s11, s21, 0.01, from_db(-14)))
    assert figures["k_min"] == pytest.approx(k.min(), rel=1e-5)
    assert figures["k_min_ghz_nominal"] == 62


def write_amplifier(path, gain_db, s11_db, isolation):
    frequency = np.arange(1, 121) * 1e9
    write_raw(path, {"frequency": frequency.astype(complex),
                     "s_1_1": from_db(s11_db) + 0j * frequency,
                     "s_2_1": from_db(gain_db) + 0j * frequency,
                     "s_1_2": isolation + 0j * frequency,
                     "s_2_2": from_db(-14) + 0j * frequency},
              plotname="SP Analysis")


@pytest.mark.parametrize("order", [0, 1])
def test_sparam_variants_give_the_worst_of_each_figure(tmp_path, order):
    # one run has less gain, the other a worse S11 and less K
    runs = [(18.0, -12.0, 0.01), (21.0, -8.0, 0.05)]
    if order:
        runs.reverse()
    write_amplifier(tmp_path / "sparam.raw", *runs[0])
    write_amplifier(tmp_path / "sparam_other.raw", *runs[1])
    status, figures, _, stderr = run_post(tmp_path, "sparam", "--variants", "other")
    assert status == 0, stderr
    assert figures["s21_db"] == pytest.approx(18.0, abs=1e-4)
    assert figures["s11_max_db"] == pytest.approx(-8.0, abs=1e-4)
    k_low, _ = sparam.stability(two_port(np.arange(1, 121) * 1e9, from_db(-8.0), from_db(21.0),
                                         0.05, from_db(-14)))
    assert figures["k_min"] == pytest.approx(k_low.min(), rel=1e-5)
    assert figures["s21_db_nominal"] == pytest.approx(runs[0][0], abs=1e-4)

    # the band edges and the peak are the nominal run's alone
    for name in ("s21_57_db", "s21_64_db", "s21_peak_db"):
        assert figures[name] == pytest.approx(runs[0][0], abs=1e-4)


def test_sparam_band_edges_off_the_grid(tmp_path):
    # 150 points from 1 to 120 GHz put neither 57 nor 64 GHz on the grid; S21 falls
    # 0.1 dB a GHz after a peak at 30 GHz
    frequency = np.linspace(1e9, 120e9, 150)
    assert not np.any(np.isclose(frequency, 57e9)) and not np.any(np.isclose(frequency, 64e9))
    ghz = frequency / 1e9
    s21 = from_db(np.where(ghz < 30, 20 + 0.2 * (ghz - 30), 20 - 0.1 * (ghz - 30)))
    write_raw(tmp_path / "sparam.raw", {"frequency": frequency.astype(complex),
                                        "s_1_1": 0.1 + 0j * frequency, "s_2_1": s21 + 0j,
                                        "s_1_2": 0.01 + 0j * frequency,
                                        "s_2_2": 0.1 + 0j * frequency},
              plotname="SP Analysis")
    status, figures, _, stderr = run_post(tmp_path, "sparam")
    assert status == 0, stderr
    assert figures["s21_57_db"] == pytest.approx(17.3, abs=1e-6)
    assert figures["s21_64_db"] == pytest.approx(16.6, abs=1e-6)
    nearest = ghz[np.argmin(abs(ghz - 30))]
    assert figures["s21_peak_ghz"] == pytest.approx(nearest, rel=1e-6)
    assert figures["s21_db"] == pytest.approx(17.0, abs=1e-6)


def test_sparam_missing_s21_fails(tmp_path):
    frequency = np.arange(1, 121) * 1e9
    write_raw(tmp_path / "sparam.raw", {"frequency": frequency.astype(complex),
                                        "s_1_1": 0.1 + 0j * frequency,
                                        "s_1_2": 0.01 + 0j * frequency,
                                        "s_2_2": 0.1 + 0j * frequency},
              plotname="SP Analysis")
    status, figures, _, stderr = run_post(tmp_path, "sparam")
    assert status == 1 and not figures
    assert "no vector s_2_1" in stderr


def test_sparam_missing_variant_fails(tmp_path):
    write_amplifier(tmp_path / "sparam.raw", 18.0, -12.0, 0.01)
    status, _, _, stderr = run_post(tmp_path, "sparam", "--variants", "absent")
    assert status == 1 and "sparam_absent.raw" in stderr


def test_sparam_groups_give_their_own_worst(tmp_path):
    # the nominal run is the worst overall; each group reports only its own members
    write_amplifier(tmp_path / "sparam.raw", 15.0, -7.5, 0.01)
    write_amplifier(tmp_path / "sparam_ret_half.raw", 19.0, -11.0, 0.01)
    write_amplifier(tmp_path / "sparam_ret_double.raw", 17.0, -9.0, 0.01)
    write_amplifier(tmp_path / "sparam_wire_half.raw", 20.0, -12.0, 0.01)
    status, figures, _, stderr = run_post(tmp_path, "sparam", "--variants", "ret_double",
                                          "wire_half", "ret_half")
    assert status == 0, stderr
    assert figures["s21_db"] == pytest.approx(15.0, abs=1e-4)
    assert figures["s21_db_ret"] == pytest.approx(17.0, abs=1e-4)
    assert figures["s11_max_db_ret"] == pytest.approx(-9.0, abs=1e-4)
    assert figures["s21_db_wire"] == pytest.approx(20.0, abs=1e-4)


def test_standby_run_gives_its_largest_s21_and_leaves_the_rest(tmp_path):
    # the off run's S21 rises 1 dB a GHz through the band, so its worst is at 64 GHz
    write_amplifier(tmp_path / "sparam.raw", 18.0, -12.0, 0.01)
    frequency = np.arange(1, 121) * 1e9
    write_raw(tmp_path / "sparam_standby.raw", {
        "frequency": frequency.astype(complex), "s_1_1": from_db(-3) + 0j * frequency,
        "s_2_1": from_db(-90 + frequency / 1e9) + 0j, "s_1_2": 0.001 + 0j * frequency,
        "s_2_2": from_db(-3) + 0j * frequency}, plotname="SP Analysis")
    status, figures, _, stderr = run_post(tmp_path, "sparam", "--off", "standby")
    assert status == 0, stderr
    assert figures["s21_max_db_standby"] == pytest.approx(-26, abs=1e-6)
    assert figures["s21_db_standby"] == pytest.approx(-30, abs=1e-6)
    assert figures["s21_db"] == pytest.approx(18.0, abs=1e-4)
    assert figures["s11_max_db"] == pytest.approx(-12.0, abs=1e-4)


def test_standby_run_missing_fails(tmp_path):
    write_amplifier(tmp_path / "sparam.raw", 18.0, -12.0, 0.01)
    status, figures, _, stderr = run_post(tmp_path, "sparam", "--off", "standby")
    assert status == 1 and not figures and "sparam_standby.raw" in stderr
