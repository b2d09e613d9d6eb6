import numpy as np
import pytest

from conftest import write_raw
from orapa60 import standby

EDGE_S, STOP_S, END_S = 1e-9, 1000e-9, 6000e-9
ARGS = ["--edge-ns", 1, "--stop-ns", 1000, "--end-ns", 6000]


def deck_run(folder, vcc_standby=2e-9, vcc_pd=3e-9, output_pd=0.4e-6, tau=10e-9, en_high=False,
             run_low=True):
    """A run like the deck's: on, then standby from the EN edge, then power-down from the stop."""
    time = np.concatenate((np.linspace(0, 2e-9, 201), np.linspace(2.01e-9, END_S, 3000)))
    standby_state = (time >= EDGE_S) & (time < STOP_S)
    powerdown = time >= STOP_S
    decay = np.exp(-np.maximum(time - EDGE_S, 0) / tau)
    ivcc = np.where(time < EDGE_S, 43e-3, vcc_standby + 43e-3 * decay)
    ivcc = np.where(powerdown, vcc_pd, ivcc)
    isource = np.where(powerdown, output_pd, 1e-3)
    vrun = np.where(powerdown & run_low, 0.0, 1.2)
    ven = np.where((time < EDGE_S) | en_high, 1.2, 0.0)
    write_raw(folder / "standby.raw", {
        "time": time, "ivcc": ivcc, "isource": isource, "isupply": isource + 100e-6 * (vrun > 0),
        "viref": 0.89 + 0 * time, "ven": ven, "vrun": vrun,
        "ic1": 0 * time, "ic2": 0 * time, "ic3": 0 * time})


@pytest.fixture
def post(monkeypatch, capsys):
    def run(folder, *args):
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
        status = standby.main([str(arg) for arg in args])
        out, err = capsys.readouterr()
        return status, {line.split("=")[0].strip(): float(line.split("=")[1])
                        for line in out.splitlines()}, err
    return run


def test_state_currents(tmp_path, post):
    deck_run(tmp_path)
    status, figures, err = post(tmp_path, *ARGS)
    assert status == 0, err
    assert figures["standby_ua"] == pytest.approx(2e-3, rel=1e-2)
    # power-down counts VCC and the source's output device, not its reference branch
    assert figures["powerdown_ua"] == pytest.approx(0.403, rel=1e-3)
    assert figures["source_reference_standby_ua"] == pytest.approx(100, rel=1e-2)
    assert figures["source_reference_powerdown_ua"] == pytest.approx(0, abs=1e-9)
    assert figures["standby_iref_ma"] == pytest.approx(1, rel=1e-2)
    assert figures["on_vcc_ma"] == pytest.approx(43, rel=1e-6)
    assert figures["standby_drift_ua"] < 1e-3


def test_slow_turn_off_shows_as_drift(tmp_path, post):
    # a stage current that still decays through the standby windows
    deck_run(tmp_path, tau=150e-9)
    status, figures, err = post(tmp_path, *ARGS)
    assert status == 0, err
    assert figures["standby_drift_ua"] > 0.1


def test_en_high_in_standby_fails(tmp_path, post):
    deck_run(tmp_path, en_high=True)
    status, figures, err = post(tmp_path, *ARGS)
    assert status == 1 and not figures
    assert "EN is not low" in err


def test_source_left_running_fails(tmp_path, post):
    deck_run(tmp_path, run_low=False)
    status, figures, err = post(tmp_path, *ARGS)
    assert status == 1 and "not stopped" in err


def test_short_transient_fails(tmp_path, post):
    deck_run(tmp_path)
    status, figures, err = post(tmp_path, "--edge-ns", 1, "--stop-ns", 1000, "--end-ns", 7000)
    assert status == 1 and "ends at 6000 ns" in err
