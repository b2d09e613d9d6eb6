import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, write_raw
from orapa60 import dac

VDD = 1.2
DWELL = 25e-9
EDGE = 50e-12
SCHEDULE = [0, 15, 16, 15, 0, 31, 63, 31, 0, 63, 47, 48]
OFF = 2e-9
OWN = 400e-6


def write_new(path, vectors, **options):
    """write_raw appends a plot, so a file written again starts afresh."""
    path.unlink(missing_ok=True)
    write_raw(path, vectors, **options)


def ideal(ibias, gain=1.0):
    return gain * ibias * np.arange(dac.MAGNITUDES)


def write_dc(folder, ibias_ua, active_p=None, active_n=None, off=OFF, iset_ua=None,
             codes=None, omit=()):
    ibias = ibias_ua * 1e-6
    active_p = ideal(ibias) if active_p is None else np.asarray(active_p)
    active_n = active_p if active_n is None else np.asarray(active_n)
    off = np.full(dac.MAGNITUDES, off) if np.isscalar(off) else np.asarray(off)
    vectors = {
        "code": np.arange(2 * dac.MAGNITUDES, dtype=float) if codes is None else codes,
        "ip": np.concatenate((active_p, off)),
        "in": np.concatenate((off, active_n)),
    }
    vectors["isupply"] = vectors["ip"] + vectors["in"] + OWN
    vectors["iset"] = np.full(2 * dac.MAGNITUDES, (iset_ua or ibias_ua) * 1e-6)
    write_new(folder / f"dac_dc{ibias_ua:g}.raw",
              {name: value for name, value in vectors.items() if name not in omit},
              plotname="DC transfer characteristic")


def write_force(folder, full=31 * 32e-6, change_pct=(5.0, 6.0), levels=(0.82, 0.95)):
    low_p, low_n = (full * (1 + pct / 100) for pct in change_pct)
    vectors = {
        "code": np.array([31.0, 31.0, 63.0, 63.0]),
        "vheld": np.array([levels[0], levels[1], levels[0], levels[1]]),
        "ip": np.array([low_p, full, OFF, OFF]),
        "in": np.array([OFF, OFF, low_n, full]),
        "iset": np.full(4, 32e-6),
    }
    write_new(folder / "dac_force.raw", vectors, plotname="DC transfer characteristic")


def bit_wave(time, schedule, bit):
    levels = [(code >> bit) & 1 for code in schedule]
    wave = np.full(len(time), VDD * levels[0])
    for index in range(1, len(schedule)):
        start = index * DWELL
        ramp = np.clip((time - start) / EDGE, 0, 1)
        wave += VDD * (levels[index] - levels[index - 1]) * ramp
    return wave


def output_wave(time, schedule, currents, taus):
    """Each step moves the output exponentially from the last code's current to the next."""
    wave = np.full(len(time), currents[schedule[0]])
    for index in range(1, len(schedule)):
        start = index * DWELL + EDGE / 2
        after = time >= start
        change = currents[schedule[index]] - currents[schedule[index - 1]]
        wave[after] += change * (1 - np.exp(-(time[after] - start) / taus[index]))
    return wave


def write_tran(folder, schedule=SCHEDULE, tau=1e-9, taus=None, dc_p=None, dc_n=None,
               stop=None, omit=()):
    stop = len(schedule) * DWELL if stop is None else stop
    time = np.arange(0, stop + 1e-15, 10e-12)
    taus = [tau] * len(schedule) if taus is None else taus
    full = ideal(32e-6)
    off = np.full(dac.MAGNITUDES, OFF)
    dc_p = np.concatenate((full, off)) if dc_p is None else dc_p
    dc_n = np.concatenate((off, full)) if dc_n is None else dc_n
    vectors = {"time": time,
               "ip": output_wave(time, schedule, dc_p, taus),
               "in": output_wave(time, schedule, dc_n, taus),
               "vsupply": np.full(len(time), VDD),
               "iset": np.full(len(time), 32e-6)}
    for bit, name in zip(range(5, -1, -1), dac.BITS):
        vectors[name] = bit_wave(time, schedule, bit)
    write_new(folder / "dac_tran.raw",
              {name: value for name, value in vectors.items() if name not in omit})


def write_all(folder, **tran):
    for ibias_ua in (16, 32, 64):
        write_dc(folder, ibias_ua)
    write_force(folder)
    write_tran(folder, **tran)


@pytest.fixture
def run_post(monkeypatch, capsys):
    """Run the post in-process on a run folder and return (status, figures, lines, stderr)."""
    def run(folder, *args):
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
        status = dac.main(["--ibias-ua", "16", "32", "64", *map(str, args)])
        out, err = capsys.readouterr()
        figures = {}
        for line in out.splitlines():
            if "=" in line:
                name, value = line.split("=")
                figures[name.strip()] = float(value)
        return status, figures, out.splitlines(), err

    return run


def test_ideal_dac(tmp_path, run_post):
    write_all(tmp_path)
    status, figures, lines, stderr = run_post(tmp_path)
    assert status == 0, stderr
    for ibias_ua in (16, 32, 64):
        assert figures[f"dnl_lsb_{ibias_ua}ua"] == pytest.approx(0, abs=1e-9)
        assert figures[f"inl_lsb_{ibias_ua}ua"] == pytest.approx(0, abs=1e-9)
        assert figures[f"lsb_error_pct_{ibias_ua}ua"] == pytest.approx(0, abs=1e-9)
    assert figures["off_current_ua"] == pytest.approx(1e6 * OFF, rel=1e-6)
    assert figures["fs_pos_ua"] == pytest.approx(31 * 32, rel=1e-6)
    assert figures["fs_neg_ua"] == pytest.approx(31 * 32, rel=1e-6)
    assert figures["fs_difference_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["supply_ua"] == pytest.approx(31 * 32 + 1e6 * (OFF + OWN), rel=1e-6)
    assert figures["own_supply_ua"] == pytest.approx(1e6 * OWN, rel=1e-6)

    # the worse sign is the N side's 6 %
    assert figures["compliance_pct"] == pytest.approx(6, rel=1e-6)

    # a full-scale step leaves the 1 % band after tau x ln(100); the edge's middle is its start
    assert figures["settle_ns"] == pytest.approx(np.log(100), abs=0.02)
    assert sum(" settles in " in line for line in lines) == len(SCHEDULE) - 1
    assert "step +31 to -31 at 150 ns settles in" in "\n".join(lines)


def test_dnl_and_inl_against_the_end_points(tmp_path, run_post):
    write_all(tmp_path)
    active = ideal(16e-6)
    active[16:] += 0.3 * 16e-6
    write_dc(tmp_path, 16, active_p=ideal(16e-6), active_n=active)
    status, figures, _, stderr = run_post(tmp_path)
    assert status == 0, stderr

    # the end-point LSB is 1 + 0.3/31 of the ideal one
    lsb = 1 + 0.3 / 31
    assert figures["dnl_lsb_16ua"] == pytest.approx(1.3 / lsb - 1, rel=1e-6)
    assert figures["inl_lsb_16ua"] == pytest.approx(15 - 15 / lsb, rel=1e-6)
    assert figures["lsb_error_pct_16ua"] == pytest.approx(100 * 0.3 / 31, rel=1e-6)
    assert figures["dnl_lsb"] == pytest.approx(1.3 / lsb - 1, rel=1e-6)
    assert figures["dnl_lsb_32ua"] == pytest.approx(0, abs=1e-9)


def test_worst_over_bias_currents(tmp_path, run_post):
    write_all(tmp_path)
    active = ideal(64e-6, gain=0.9)
    active[1] += 0.2 * 64e-6
    write_dc(tmp_path, 64, active_p=active, active_n=ideal(64e-6))
    status, figures, _, stderr = run_post(tmp_path)
    assert status == 0, stderr
    assert figures["dnl_lsb"] == figures["dnl_lsb_64ua"]
    assert figures["dnl_lsb"] == pytest.approx(0.2 / 0.9, rel=1e-6)
    assert figures["inl_lsb"] == pytest.approx(0.2 / 0.9, rel=1e-6)
    assert figures["lsb_error_pct_64ua"] == pytest.approx(-10, rel=1e-6)


def test_off_current_is_the_largest_of_either_side(tmp_path, run_post):
    write_all(tmp_path)
    off = np.full(dac.MAGNITUDES, OFF)
    off[20] = -5e-8
    write_dc(tmp_path, 16, off=off)
    status, figures, _, stderr = run_post(tmp_path)
    assert status == 0, stderr
    assert figures["off_current_ua"] == pytest.approx(0.05, rel=1e-6)


def test_slowest_step_sets_the_figure(tmp_path, run_post):
    write_all(tmp_path)
    taus = [1e-9] * len(SCHEDULE)
    taus[6] = 2e-9
    write_tran(tmp_path, taus=taus)
    status, figures, lines, stderr = run_post(tmp_path)
    assert status == 0, stderr
    assert figures["settle_ns"] == pytest.approx(2 * np.log(100), abs=0.02)


def test_a_smaller_step_settles_sooner(tmp_path, run_post):
    write_all(tmp_path, schedule=[0, 15, 16])
    status, figures, lines, stderr = run_post(tmp_path)
    assert status == 0, stderr

    # 15 LSB, then 1 LSB, against a band of 0.31 LSB
    assert figures["settle_ns"] == pytest.approx(np.log(15 / 0.31), abs=0.02)


@pytest.mark.parametrize("missing", ["dac_dc16.raw", "dac_dc32.raw", "dac_dc64.raw",
                                     "dac_force.raw", "dac_tran.raw"])
def test_missing_file_fails(tmp_path, missing, run_post):
    write_all(tmp_path)
    (tmp_path / missing).unlink()
    status, figures, _, stderr = run_post(tmp_path)
    assert status == 1 and not figures
    assert missing in stderr


@pytest.mark.parametrize("missing", ["ip", "in", "isupply", "iset"])
def test_missing_dc_vector_fails(tmp_path, missing, run_post):
    write_all(tmp_path)
    write_dc(tmp_path, 32, omit=(missing,))
    status, figures, _, stderr = run_post(tmp_path)
    assert status == 1 and not figures
    assert f"no vector {missing}" in stderr


@pytest.mark.parametrize("missing", ["ip", "vsign", "vm0", "vsupply"])
def test_missing_transient_vector_fails(tmp_path, missing, run_post):
    write_all(tmp_path, omit=(missing,))
    status, figures, _, stderr = run_post(tmp_path)
    assert status == 1 and not figures
    assert f"no vector {missing}" in stderr


def test_wrong_bias_current_fails(tmp_path, run_post):
    write_all(tmp_path)
    write_dc(tmp_path, 64, iset_ua=32)
    status, figures, _, stderr = run_post(tmp_path)
    assert status == 1 and not figures
    assert "dac_dc64.raw was run at IBIAS = 32 to 32 uA, not 64 uA" in stderr


def test_dc_sweep_cut_short_fails(tmp_path, run_post):
    write_all(tmp_path)
    codes = np.arange(2 * dac.MAGNITUDES, dtype=float)
    codes[40:] = 39
    write_dc(tmp_path, 16, codes=codes)
    status, figures, _, stderr = run_post(tmp_path)
    assert status == 1 and not figures
    assert "dac_dc16.raw does not hold the codes 0 to 63 in order" in stderr


def test_dead_side_fails(tmp_path, run_post):
    write_all(tmp_path)
    write_dc(tmp_path, 32, active_n=np.zeros(dac.MAGNITUDES))
    status, figures, _, stderr = run_post(tmp_path)
    assert status == 1 and not figures
    assert "full scale 0 uA is not above zero code 0 uA" in stderr


def test_missing_held_point_fails(tmp_path, run_post):
    write_all(tmp_path)
    write_force(tmp_path, levels=(0.82, 0.9))
    status, figures, _, stderr = run_post(tmp_path)
    assert status == 1 and not figures
    assert "no single point at code +31 with the output held at 0.95 V" in stderr


def test_unsettled_step_fails(tmp_path, run_post):
    write_all(tmp_path, tau=5e-9)
    status, figures, _, stderr = run_post(tmp_path)
    assert status == 1 and not figures
    assert "is still outside the 1 % band" in stderr or "not at its DC current" in stderr


def test_final_current_away_from_dc_fails(tmp_path, run_post):
    write_all(tmp_path)
    full = ideal(32e-6)
    full[31] *= 0.99
    write_dc(tmp_path, 32, active_p=full)
    status, figures, _, stderr = run_post(tmp_path)
    assert status == 1 and not figures
    assert "step +0 to +31 at 125 ns: output p ends at 992 uA, not at its DC current 982.08 uA" \
        in stderr


def test_transient_without_steps_fails(tmp_path, run_post):
    write_all(tmp_path, schedule=[31])
    status, figures, _, stderr = run_post(tmp_path)
    assert status == 1 and not figures
    assert "dac_tran.raw holds no code step" in stderr


def test_transient_cut_short_fails(tmp_path, run_post):
    write_all(tmp_path, stop=len(SCHEDULE) * DWELL - 22e-9)
    status, figures, _, stderr = run_post(tmp_path)
    assert status == 1 and not figures
    assert "step -15 to -16 at 275 ns has only 2.97 ns before the next" in stderr


@pytest.mark.parametrize("args, message", [
    (("--nominal-ua", 48), "--nominal-ua 48 is not among --ibias-ua"),
    (("--band-pct", 0), "--band-pct must be positive"),
    (("--held-v", 0.95, 0.82), "--held-v takes a low and a higher positive voltage"),
    (("--final-ns", "nan"), "--final-ns must be positive")])
def test_bad_options_fail(tmp_path, args, message, run_post):
    write_all(tmp_path)
    status, figures, _, stderr = run_post(tmp_path, *args)
    assert status == 1 and not figures
    assert message in stderr


def test_command_line_exit_status(tmp_path):
    write_all(tmp_path, omit=("vm4",))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), PYTHONPATH=str(ROOT))
    done = subprocess.run([sys.executable, "-m", "orapa60.dac", "--ibias-ua", "16", "32", "64"],
                          cwd=tmp_path, env=env, capture_output=True, text=True)
    assert done.returncode == 1 and not done.stdout
    assert "no vector vm4" in done.stderr


def test_dc_only_needs_no_force_or_transient(tmp_path, monkeypatch, capsys):
    write_dc(tmp_path, 68)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dac.main(["--ibias-ua", "68", "--nominal-ua", "68", "--dc-only"]) == 0
    out = capsys.readouterr().out
    assert "dnl_lsb = 0" in out
    assert "settle_ns" not in out and "compliance_pct" not in out
