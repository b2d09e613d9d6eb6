import numpy as np
import pytest

from conftest import run_post, uneven_time, write_raw
from orapa60 import tone

F0 = 60e9


def amplitude_for(dbm, resistance=50.0):
    """Peak voltage of a tone that delivers the given power to a resistor."""
    return np.sqrt(2 * resistance * 1e-3 * 10 ** (dbm / 10))


def test_fundamental_on_an_uneven_step():
    time = uneven_time(0.5e-9)
    wave = 0.7 + 0.2 * np.cos(2 * np.pi * F0 * time + 0.5) + 0.05 * np.cos(4 * np.pi * F0 * time)
    amplitude = tone.fundamental(time, wave, F0)
    assert abs(amplitude) == pytest.approx(0.2, rel=2e-3)
    assert np.angle(amplitude) == pytest.approx(0.5, abs=2e-3)
    assert tone.window_mean(time, wave, tone.last_periods(time, F0)) == pytest.approx(0.7, abs=1e-4)


def test_window_is_the_last_whole_periods():
    time = uneven_time(0.5e-9)
    start, stop = tone.last_periods(time, F0, periods=20)
    assert stop == time[-1] and stop - start == pytest.approx(20 / F0)

    # a step that ends before the window does not reach the mean
    step = np.where(time < stop - 21 / F0, 5.0, 1.0)
    assert tone.window_mean(time, step, (start, stop)) == pytest.approx(1.0)
    with pytest.raises(tone.ToneError, match="outside"):
        tone.fundamental(time, step, F0, periods=40)


def test_powers():
    assert tone.load_dbm(amplitude_for(-20)) == pytest.approx(-20)
    assert tone.load_dbm(1.0, 100) == pytest.approx(10 * np.log10(1 / 200 / 1e-3))

    # a matched load sees half the EMF and exactly the available power
    assert tone.available_dbm(2 * amplitude_for(3)) == pytest.approx(3)
    assert tone.load_dbm(0.0) == tone.FLOOR_DBM
    assert tone.dbm(-1e-30) == tone.FLOOR_DBM


def idle_folder(folder, wave):
    time = uneven_time(3e-9)
    write_raw(folder / "idle.raw", {
        "time": time, "vout": wave(time), "isup": 0.05 + 0 * time, "vdd": 1.2 + 0 * time,
        "ic1": 0.004 + 0 * time, "ic2": 0.012 + 0 * time, "ic3": 0.030 + 0 * time,
        "viref": 0.88 + 0 * time})
    return run_post(folder, "idle", "--window-ns", 2)


@pytest.mark.parametrize("frequency", [30e9, 60e9, 47.3e9])
def test_idle_reports_a_tone(tmp_path, frequency):
    status, figures, _, stderr = idle_folder(
        tmp_path, lambda time: 0.3 + amplitude_for(-20) * np.sin(2 * np.pi * frequency * time))
    assert status == 0, stderr
    assert figures["pout_dbm"] > -40
    assert figures["pout_dbm"] == pytest.approx(-20, abs=0.05)
    assert figures["line_ghz"] == pytest.approx(frequency / 1e9, abs=0.05)
    assert figures["line_dbm"] == pytest.approx(-20, abs=0.05)
    assert figures["pdc_mw"] == pytest.approx(60)
    assert figures["ic_input_ma"] == pytest.approx(4)
    assert figures["ic_driver_ma"] == pytest.approx(12)
    assert figures["ic_output_ma"] == pytest.approx(30)
    assert figures["viref_v"] == pytest.approx(0.88)


def test_idle_quiet_output_stays_finite(tmp_path):
    status, figures, _, stderr = idle_folder(tmp_path, lambda time: 0.3 + 0 * time)
    assert status == 0, stderr
    assert figures["pout_dbm"] == tone.FLOOR_DBM


def amplify_folder(folder, pin_dbm, gain_db):
    time = uneven_time(0.6e-9)
    emf = 2 * amplitude_for(pin_dbm)
    out = amplitude_for(pin_dbm + gain_db)
    write_raw(folder / "amplify.raw", {
        "time": time, "vsrc": emf * np.sin(2 * np.pi * F0 * time),
        "vout": 0.1 + out * np.sin(2 * np.pi * F0 * time - 2.0)})


def test_amplify_gain(tmp_path):
    amplify_folder(tmp_path, -30, 16.0)
    status, figures, _, stderr = run_post(tmp_path, "amplify", "--pin-dbm", -30)
    assert status == 0, stderr
    assert figures["gain_db"] == pytest.approx(16.0, abs=0.01)
    assert figures["pout_dbm"] == pytest.approx(-14.0, abs=0.05)
    assert figures["pavail_dbm"] == pytest.approx(-30.0, abs=0.05)


def test_amplify_catches_a_wrong_source_amplitude(tmp_path):
    amplify_folder(tmp_path, -30, 16.0)
    status, figures, _, stderr = run_post(tmp_path, "amplify", "--pin-dbm", -36)
    assert status == 1 and not figures
    assert "available input" in stderr


AMPLIFY_DECK = """linear amplifier at 60 GHz between 50 ohm ports
* -30 dBm available: EMF peak = 2 * sqrt(2 * 50 ohm * 1 uW) = 20 mV
Vs src 0 sin(0 0.02 60G)
Rs src in 50
Rin in 0 50
* vout = 10 * v(in) into the load, 20 dB of power gain
B1 drive 0 V = 20 * v(in)
Ro drive rfout 50
Rl rfout 0 50
.control
set num_threads=1
tran 0.5p 0.5n 0 0.4p
let vsrc = v(src)
let vout = v(rfout)
write amplify.raw vsrc vout
.endc
.end
"""


def test_amplify_on_an_ngspice_transient(ngspice):
    folder = ngspice(AMPLIFY_DECK)
    status, figures, _, stderr = run_post(folder, "amplify", "--pin-dbm", -30)
    assert status == 0, stderr
    assert figures["gain_db"] == pytest.approx(20, abs=0.02)
    assert figures["pavail_dbm"] == pytest.approx(-30, abs=0.05)
