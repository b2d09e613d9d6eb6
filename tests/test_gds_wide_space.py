"""The wide-line space check of tests/gds_wide_space.py, on synthetic cases and on the drawn core."""

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tests" / "gds_wide_space.py"
CORE = ROOT / "build" / "gds" / "orapa60_core.gds"

# the rule each case breaks, or None for a case that keeps every rule
CASES = {"narrow_gap_e": "M5.e fails: 0.210 um", "kept_gap_e": None, "narrow_gap_f": "M5.f fails: 0.310 um",
         "kept_gap_f": None, "short_run_e": None, "narrow_pair": None}


def run(python_exe, gds):
    done = subprocess.run([python_exe, str(SCRIPT), str(gds)], capture_output=True, text=True)
    assert "Traceback" not in done.stderr, done.stderr
    return done


@pytest.fixture(scope="session")
def cases(python_exe, tmp_path_factory):
    folder = tmp_path_factory.mktemp("wide_space")
    done = subprocess.run([python_exe, str(SCRIPT), "--cases", str(folder)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert set(done.stdout.split()) == set(CASES)
    return folder


@pytest.mark.parametrize("name", CASES)
def test_case_verdicts(python_exe, cases, name):
    done = run(python_exe, cases / f"{name}.gds")
    if CASES[name] is None:
        assert done.returncode == 0 and "wide-line spaces clear" in done.stdout, done.stdout
    else:
        assert done.returncode == 1 and CASES[name] in done.stdout, done.stdout
        assert len(done.stdout.splitlines()) == 1, done.stdout


def test_missing_gds_fails(python_exe, tmp_path):
    done = run(python_exe, tmp_path / "absent.gds")
    assert done.returncode != 0 and "no GDS" in done.stdout


def test_drawn_core_keeps_wide_line_spaces(python_exe):
    if not CORE.is_file():
        pytest.fail(f"{CORE} is missing, draw it with make layout")
    done = run(python_exe, CORE)
    assert done.returncode == 0 and "wide-line spaces clear" in done.stdout, done.stdout
