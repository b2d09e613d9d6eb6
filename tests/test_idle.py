import numpy as np
import pytest

from conftest import run_post, uneven_time, write_raw

# stage currents in A: 98.3, 95 and 102 % of 6, 18 and 18 x 1 mA
CURRENTS_A = {"ic1": 5.9e-3, "ic2": 17.1e-3, "ic3": 18.36e-3}


def idle_file(folder, currents=CURRENTS_A, omit=()):
    time = uneven_time(3e-9)

    # the currents settle after the supply step, so the window mean must skip the start
    settle = np.where(time < 0.5e-9, 0.5, 1.0)
    vectors = {"time": time, "vout": 1e-4 * np.sin(2 * np.pi * 47e9 * time),
               "isup": 0.0419 * settle, "vdd": 1.2 + 0 * time, "viref": 0.88 + 0 * time}
    vectors.update({name: value * settle for name, value in currents.items()})
    write_raw(folder / "idle.raw", {name: value for name, value in vectors.items()
                                    if name not in omit})


def test_idle_ratios_to_the_reference(tmp_path):
    idle_file(tmp_path)
    status, figures, _, stderr = run_post(tmp_path, "idle", "--window-ns", 2)
    assert status == 0, stderr
    assert figures["ic_input_ratio_pct"] == pytest.approx(100 * 5.9 / 6, rel=1e-6)
    assert figures["ic_driver_ratio_pct"] == pytest.approx(95, rel=1e-6)
    assert figures["ic_output_ratio_pct"] == pytest.approx(102, rel=1e-6)

    # the driver is furthest off, and below
    assert figures["ic_ratio_error_pct"] == pytest.approx(5, rel=1e-6)

    # the figures that were printed before stay
    assert figures["pdc_mw"] == pytest.approx(1.2 * 41.9, rel=1e-6)
    assert figures["ic_input_ma"] == pytest.approx(5.9, rel=1e-6)
    assert figures["ic_driver_ma"] == pytest.approx(17.1, rel=1e-6)
    assert figures["ic_output_ma"] == pytest.approx(18.36, rel=1e-6)
    assert figures["viref_v"] == pytest.approx(0.88)


def test_idle_ratios_follow_the_reference_current(tmp_path):
    idle_file(tmp_path)
    status, figures, _, stderr = run_post(tmp_path, "idle", "--window-ns", 2, "--iref-ma", 0.9)
    assert status == 0, stderr
    assert figures["ic_driver_ratio_pct"] == pytest.approx(95 / 0.9, rel=1e-6)
    assert figures["ic_output_ratio_pct"] == pytest.approx(102 / 0.9, rel=1e-6)

    # now the output is furthest off, and above
    assert figures["ic_ratio_error_pct"] == pytest.approx(102 / 0.9 - 100, rel=1e-6)


@pytest.mark.parametrize("missing", ["ic1", "ic2", "ic3"])
def test_idle_missing_stage_current_fails(tmp_path, missing):
    idle_file(tmp_path, omit=(missing,))
    status, figures, _, stderr = run_post(tmp_path, "idle", "--window-ns", 2)
    assert status == 1 and not figures
    assert f"no vector {missing}" in stderr


@pytest.mark.parametrize("iref", [0, -1, "nan"])
def test_idle_reference_current_must_be_positive(tmp_path, iref):
    idle_file(tmp_path)
    status, figures, _, stderr = run_post(tmp_path, "idle", "--iref-ma", iref)
    assert status == 1 and not figures
    assert "--iref-ma must be positive" in stderr
