"""The emitter-return column and EREF pad check of tests/gds_returns.py, on synthetic cases and on the drawn core."""

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tests" / "gds_returns.py"
CORE = ROOT / "build" / "gds" / "orapa60_core.gds"

# expected verdict of each column and of the EREF pad, or a line that must be printed when one is missing
CASES = {
    "clean": {"E1": "clear", "E2": "clear", "E3": "clear", "EREF": "clear"},
    "edge_touch": {"E1": "clear", "E2": "clear", "E3": "clear", "EREF": "clear"},
    "tied_over_topmetal2": {"E1": "clear", "E2": "clear", "E3": "clear", "EREF": "clear"},
    "metal3_wire": {"E1": "clear", "E2": "Metal3 1 shape 7.00 um2", "E3": "clear", "EREF": "clear"},
    "via": {"E1": "clear", "E2": "clear", "E3": "Via2 1 via", "EREF": "clear"},
    "mim": {"E1": "MIM 1 shape 3.00 um2", "E2": "clear", "E3": "clear", "EREF": "clear"},
    "no_plane": {"E1": "no Metal1 over 24.00 um2", "E2": "clear", "E3": "clear", "EREF": "clear"},
    "plane_slot": {"E1": "clear", "E2": "no Metal1 over 0.50 um2", "E3": "clear", "EREF": "clear"},
    "floating_plane": {"E1": "clear", "E2": "clear", "E3": "Metal1 off GND over 42.00 um2", "EREF": "clear"},
    "pad_short": {"E1": "pad misses 9.00 um2, TopMetal1 1 foreign shape", "E2": "clear", "E3": "clear",
                  "EREF": "clear"},
    "reference_stitched": {"E1": "clear", "E2": "clear", "E3": "clear", "EREF": "clear"},
    "reference_off_plane": {"E1": "clear", "E2": "clear", "E3": "clear", "EREF": "no Metal1 over 3.38 um2"},
    "reference_island": {"E1": "clear", "E2": "clear", "E3": "clear",
                         "EREF": "Via1 1 via off GND, Metal1 off GND over 6.76 um2"},
    "reference_pin_only": {"E1": "clear", "E2": "clear", "E3": "clear", "EREF": "label not on Metal2"},
}
MISSING = {
    "no_e3_label": "no E3 column",
    "no_ground_label": "no GND label",
    "no_reference_label": "no EREF pad",
}


@pytest.fixture(scope="session")
def cases(python_exe, tmp_path_factory):
    folder = tmp_path_factory.mktemp("returns")
    done = subprocess.run([python_exe, str(SCRIPT), "--cases", str(folder)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert set(done.stdout.split()) == set(CASES) | set(MISSING)
    return folder


def run(python_exe, gds):
    done = subprocess.run([python_exe, str(SCRIPT), str(gds)], capture_output=True, text=True)
    assert "Traceback" not in done.stderr, done.stderr
    columns = {}
    for line in done.stdout.splitlines():
        words = line.split()
        if words and words[0] in ("column", "pad"):
            assert words[1] not in columns, done.stdout
            columns[words[1]] = line
    return done, columns


def verdict(line):
    if line.endswith(" clear"):
        return "clear"
    assert " fails: " in line, line
    return line.split(" fails: ", 1)[1]


@pytest.mark.parametrize("name", CASES)
def test_case_verdicts(python_exe, cases, name):
    done, columns = run(python_exe, cases / f"{name}.gds")
    expected = CASES[name]
    assert {stage: verdict(line) for stage, line in columns.items()} == expected, done.stdout
    assert done.returncode == (0 if set(expected.values()) == {"clear"} else 1), done.stdout
    for stage, line in columns.items():
        size = {"E1": "column E1 8.00 x 3.00", "EREF": "pad EREF 2.60 x 2.60"}.get(stage, f"column {stage} 14.00 x 3.00")
        assert line.startswith(f"{size} um "), line


@pytest.mark.parametrize("name", MISSING)
def test_missing_label_fails(python_exe, cases, name):
    done, _ = run(python_exe, cases / f"{name}.gds")
    assert done.returncode != 0, done.stdout
    assert MISSING[name] in done.stdout, done.stdout


def test_missing_gds_fails(python_exe, tmp_path):
    done, columns = run(python_exe, tmp_path / "absent.gds")
    assert done.returncode != 0
    assert not columns
    assert "no GDS" in done.stdout


def test_drawn_core_columns_are_clear(python_exe):
    if not CORE.is_file():
        pytest.fail(f"{CORE} is missing, draw it with make layout")
    done, columns = run(python_exe, CORE)
    assert sorted(columns) == ["E1", "E2", "E3", "EREF"], done.stdout
    assert all(verdict(line) == "clear" for line in columns.values()), done.stdout
    assert done.returncode == 0, done.stdout
