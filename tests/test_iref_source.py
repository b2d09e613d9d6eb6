import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, write_raw
from orapa60 import iref_source

STOP_S = 400e-9

# settled means of each run: stage currents in A, pin voltage, delivered current
IDEAL = {"ic1": 5.9e-3, "ic2": 17.1e-3, "ic3": 18.36e-3, "viref": 0.88, "isource": 1e-3}
PMOS = {"ic1": 5.9e-3 * 0.97, "ic2": 17.1e-3 * 0.96, "ic3": 18.36e-3 * 0.98, "viref": 0.879,
        "isource": 0.965e-3, "vsd": 0.19, "vsdsat": 0.11}


def time_axis(stop=STOP_S, seed=2):
    """Steps drawn between 20 and 50 ps, like the deck's transient."""
    rng = np.random.default_rng(seed)
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(20e-12, 50e-12, int(stop / 20e-12)))))
    return np.append(time[time < stop], stop)


def run_file(folder, source, means, flag, stop=STOP_S, tau=5e-9, omit=()):
    time = time_axis(stop)

    # every vector starts 5 % off and settles, so the window mean must skip the start
    settle = 1 + 0.05 * np.exp(-time / tau)
    vectors = {"time": time, "run": flag + 0 * time}
    vectors.update({name: value * settle for name, value in means.items()})
    write_raw(folder / f"iref_{source}.raw",
              {name: value for name, value in vectors.items() if name not in omit})


def both_runs(folder, ideal=IDEAL, pmos=PMOS, ideal_file=(), pmos_file=()):
    run_file(folder, "ideal", ideal, 0, **dict(ideal_file))
    run_file(folder, "pmos", pmos, 1, **dict(pmos_file))


@pytest.fixture
def run_post(monkeypatch, capsys):
    """Run the post in-process on a run folder and return (status, figures, stderr)."""
    def run(folder, *args):
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
        status = iref_source.main([str(arg) for arg in args])
        out, err = capsys.readouterr()
        figures = {}
        for line in out.splitlines():
            name, value = line.split("=")
            figures[name.strip()] = float(value)
        return status, figures, err

    return run


def test_figures_of_both_sources(tmp_path, run_post):
    both_runs(tmp_path)
    status, figures, stderr = run_post(tmp_path, "--stop-ns", 400)
    assert status == 0, stderr
    for source, means in (("ideal", IDEAL), ("pmos", PMOS)):
        assert figures[f"ic_input_ma_{source}"] == pytest.approx(1e3 * means["ic1"], rel=1e-6)
        assert figures[f"ic_driver_ma_{source}"] == pytest.approx(1e3 * means["ic2"], rel=1e-6)
        assert figures[f"ic_output_ma_{source}"] == pytest.approx(1e3 * means["ic3"], rel=1e-6)
        assert figures[f"viref_v_{source}"] == pytest.approx(means["viref"], rel=1e-6)
        assert figures[f"iref_ma_{source}"] == pytest.approx(1e3 * means["isource"], rel=1e-6)

    # the driver is furthest off
    assert figures["ic_source_error_pct"] == pytest.approx(4, rel=1e-5)
    assert figures["pmos_vsd_v"] == pytest.approx(0.19, rel=1e-6)
    assert figures["pmos_vsdsat_v"] == pytest.approx(0.11, rel=1e-6)
    assert figures["pmos_vds_margin_v"] == pytest.approx(0.08, rel=1e-5)


def test_error_counts_a_stage_above_the_ideal_run(tmp_path, run_post):
    pmos = dict(PMOS, ic3=18.36e-3 * 1.05)
    both_runs(tmp_path, pmos=pmos)
    status, figures, stderr = run_post(tmp_path, "--stop-ns", 400)
    assert status == 0, stderr
    assert figures["ic_source_error_pct"] == pytest.approx(5, rel=1e-5)


def test_margin_goes_negative_out_of_saturation(tmp_path, run_post):
    both_runs(tmp_path, pmos=dict(PMOS, vsd=0.09))
    status, figures, stderr = run_post(tmp_path, "--stop-ns", 400)
    assert status == 0, stderr
    assert figures["pmos_vds_margin_v"] == pytest.approx(-0.02, rel=1e-5)


@pytest.mark.parametrize("source, missing", [
    ("ideal", "ic1"), ("ideal", "viref"), ("ideal", "isource"), ("ideal", "run"),
    ("pmos", "ic3"), ("pmos", "isource"), ("pmos", "vsd"), ("pmos", "vsdsat")])
def test_missing_vector_fails(tmp_path, source, missing, run_post):
    both_runs(tmp_path, **{f"{source}_file": {"omit": (missing,)}})
    status, figures, stderr = run_post(tmp_path, "--stop-ns", 400)
    assert status == 1 and not figures
    assert f"no vector {missing}" in stderr


@pytest.mark.parametrize("source", ["ideal", "pmos"])
def test_missing_file_fails(tmp_path, source, run_post):
    both_runs(tmp_path)
    (tmp_path / f"iref_{source}.raw").unlink()
    status, figures, stderr = run_post(tmp_path, "--stop-ns", 400)
    assert status == 1 and not figures
    assert f"iref_{source}.raw" in stderr


def test_first_run_written_again_fails(tmp_path, run_post):
    run_file(tmp_path, "ideal", IDEAL, 0)
    run_file(tmp_path, "pmos", dict(IDEAL, vsd=0.0, vsdsat=0.11), 0)
    status, figures, stderr = run_post(tmp_path, "--stop-ns", 400)
    assert status == 1 and not figures
    assert "iref_pmos.raw holds the run with use_pmos = 0" in stderr


def test_transient_cut_short_fails(tmp_path, run_post):
    both_runs(tmp_path, pmos_file={"stop": 250e-9})
    status, figures, stderr = run_post(tmp_path, "--stop-ns", 400)
    assert status == 1 and not figures
    assert "iref_pmos.raw ends at 250 ns, not at 400 ns" in stderr


def test_unsettled_run_fails(tmp_path, run_post):
    both_runs(tmp_path, pmos_file={"tau": 150e-9})
    status, figures, stderr = run_post(tmp_path, "--stop-ns", 400)
    assert status == 1 and not figures
    assert "in iref_pmos.raw moved" in stderr


def test_wrong_ideal_current_fails(tmp_path, run_post):
    both_runs(tmp_path, ideal=dict(IDEAL, isource=0.9e-3))
    status, figures, stderr = run_post(tmp_path, "--stop-ns", 400)
    assert status == 1 and not figures
    assert "the ideal source delivers 0.9 mA, not 1 mA" in stderr


def test_no_current_fails(tmp_path, run_post):
    both_runs(tmp_path, pmos=dict(PMOS, isource=0.0))
    status, figures, stderr = run_post(tmp_path, "--stop-ns", 400)
    assert status == 1 and not figures
    assert "isource in iref_pmos.raw is 0 A" in stderr


@pytest.mark.parametrize("args, message", [
    ((), "--stop-ns"),
    (("--stop-ns", 0), "--stop-ns must be positive"),
    (("--stop-ns", 400, "--window-ns", "nan"), "--window-ns must be positive"),
    (("--stop-ns", 40, "--settle-ns", 50), "reach back past the start")])
def test_bad_options_fail(tmp_path, args, message, run_post):
    both_runs(tmp_path)
    status, figures, stderr = run_post(tmp_path, *args)
    assert status == 1 and not figures
    assert message in stderr


def test_command_line_exit_status(tmp_path):
    both_runs(tmp_path, pmos_file={"omit": ("vsd",)})
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), PYTHONPATH=str(ROOT))
    done = subprocess.run([sys.executable, "-m", "orapa60.iref_source", "--stop-ns", "400"],
                          cwd=tmp_path, env=env, capture_output=True, text=True)
    assert done.returncode == 1 and not done.stdout
    assert "no vector vsd" in done.stderr
