import numpy as np
import pytest

from orapa60 import phase, phasebench
from conftest import ROOT

CASES = ROOT / "tests" / "cases"


def ideal_s21(radius=0.8, offset_deg=37.0):
    angles = np.radians(offset_deg + phase.STEP_DEG * np.arange(phase.STATES))
    return radius * np.exp(1j * angles)


def test_table_reads_back_what_was_written():
    entries = phase.read_table(CASES / "phase_table_ideal.svh")
    assert entries[0] == (25, 0)
    assert entries[8] == (0, 25)
    assert entries[16] == (-25, 0)
    assert entries[24] == (0, -25)
    assert entries[3] == (round(25 * np.cos(np.radians(33.75))), round(25 * np.sin(np.radians(33.75))))


def test_table_with_a_missing_code_is_refused(tmp_path):
    text = (CASES / "phase_table_ideal.svh").read_text().splitlines()
    path = tmp_path / "short.svh"
    path.write_text("\n".join(line for line in text if "5'd7 " not in line))
    with pytest.raises(phase.PhaseError, match="expected codes"):
        phase.read_table(path)


def test_signed_word():
    assert phase.signed(0b000101) == 5
    assert phase.signed(0b100101) == -5
    assert phase.signed(0b111111) == -31


def test_writer_refuses_a_value_out_of_range():
    with pytest.raises(phase.PhaseError):
        phase.svh_text([(32, 0)] * 32, "test")


def test_written_table_reads_back(tmp_path):
    entries = [(code - 16, 31 - code) for code in range(phase.STATES)]
    path = tmp_path / "table.svh"
    path.write_text(phase.svh_text(entries, "test"))
    assert phase.read_table(path) == entries


def test_ideal_states_have_no_error_whatever_the_offset():
    for offset in (0.0, 37.0, 179.0, -170.0):
        s21 = ideal_s21(offset_deg=offset)
        assert phase.phase_rms_deg(s21) == pytest.approx(0.0, abs=1e-9)
        assert phase.gain_rms_db(s21) == pytest.approx(0.0, abs=1e-9)
        assert phase.mean_gain_db(s21) == pytest.approx(20 * np.log10(0.8))


def test_known_errors():
    errors = np.where(np.arange(phase.STATES) % 2 == 0, 2.0, -2.0)
    gains = np.where(np.arange(phase.STATES) % 2 == 0, 0.5, -0.5)
    s21 = ideal_s21() * np.exp(1j * np.radians(errors)) * 10 ** (gains / 20)
    assert phase.phase_rms_deg(s21) == pytest.approx(2.0, rel=1e-6)
    assert phase.gain_rms_db(s21) == pytest.approx(0.5, rel=1e-6)
    assert np.allclose(phase.phase_errors_deg(s21), errors)


def test_a_constant_offset_is_removed():
    s21 = ideal_s21() * np.exp(1j * np.radians(3.0))
    assert phase.phase_rms_deg(s21) == pytest.approx(0.0, abs=1e-9)


def test_states_in_the_wrong_direction_are_far_off():
    assert phase.phase_rms_deg(np.conj(ideal_s21())) > 90


def test_bit_levels_follow_sign_and_magnitude():
    levels = phasebench.bit_levels(-19, 6, 1.2)
    # I: sign set, 19 = 10011; Q: sign clear, 6 = 00110
    assert levels == [1.2, 1.2, 0, 0, 1.2, 1.2, 0, 0, 0, 1.2, 1.2, 0]
    with pytest.raises(phasebench.BenchError):
        phasebench.bit_levels(32, 0, 1.2)


def test_settle_time_of_an_exponential_approach():
    times = np.arange(0, 17e-9, 10e-12)
    after = times > phasebench.STEP_AT_S
    track = np.where(after, 90 * (1 - np.exp(-(times - phasebench.STEP_AT_S) / 2e-9)), 0.0)
    # within 5 degrees of the final value (the mean of the last 2 ns, 0.08 degrees short of 90)
    final = 90 * (1 - np.exp(-15e-9 / 2e-9))
    assert phasebench.settle_time(times, track) == pytest.approx(2e-9 * np.log(90 / (95 - final)), abs=20e-12)


def test_settle_time_refuses_a_phase_still_moving():
    times = np.arange(0, 17e-9, 10e-12)
    track = 2e9 * times  # two degrees a nanosecond, to the end
    with pytest.raises(phasebench.BenchError, match="hasn't settled"):
        phasebench.settle_time(times, track)


def test_phase_track_follows_a_phase_step():
    f0 = 60e9
    time = np.arange(0, 2e-9, 1 / (64 * f0))
    shift = np.where(time > 1e-9, np.radians(45.0), 0.0)
    source = np.sin(2 * np.pi * f0 * time)
    output = 0.3 * np.sin(2 * np.pi * f0 * time + shift)
    times, track = phasebench.phase_track(time, output, source, f0)
    assert track[times < 0.9e-9] == pytest.approx(0.0, abs=0.05)
    assert track[times > 1.2e-9] == pytest.approx(45.0, abs=0.05)


def test_envelope_holds_each_level_to_its_end():
    text = phasebench.envelope_pwl()
    values = [float(word) for word in text[4:-1].split()]
    points = list(zip(values[0::2], values[1::2]))
    ends = phasebench.level_ends()
    emf = np.sqrt(8 * 50 * 1e-3 * 10 ** (np.array(phasebench.COMPRESSION_LEVELS_DBM) / 10))
    assert points[0] == (0.0, pytest.approx(emf[0], rel=1e-5))
    for end, value in zip(ends, emf):
        assert (pytest.approx(end, rel=1e-5), pytest.approx(value, rel=1e-5)) in points
