import numpy as np
import pytest

from orapa60 import phase, phasebench, tabletext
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
    with pytest.raises(ValueError):
        tabletext.svh_text([(32, 0)] * 32, "test")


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
