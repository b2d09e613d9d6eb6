"""The line and landing check of tests/gds_lines.py, on synthetic cases and on the drawn core."""

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tests" / "gds_lines.py"
CORE = ROOT / "build" / "gds" / "orapa60_core.gds"
MODEL = ROOT / "spice" / "orapa60_top.spice"

# verdict of every pin and line of a case, or of the one that fails
CLEAN = {"pin A": "clear", "pin B": "clear", "pin C": "clear", "line len_ab": "clear", "line lead_c": "clear"}
CASES = {
    "clean": {},
    "own_on_line": {},
    "own_stack": {},
    "foreign_under_line": {},
    "modelled_crossing": {"line len_de": "clear"},
    "foreign_on_line": {"line len_ab": "TopMetal2 of another net 2.00 um2 at 9.00, 10.50 um"},
    "foreign_beside_line": {"line len_ab": "TopMetal2 of another net 1.00 um2 at 9.00, 13.50 um"},
    "covered_pin": {"pin B": "covered by TopMetal1 4.00 um2"},
    "pin_under_mim": {"pin B": "covered by MIM 1.00 um2"},
    "wrong_length": {"line len_ab": "the model takes 25 um"},
    "wrong_width": {"line len_ab": "the model takes it 10 um wide"},
    "off_pin": {"line len_ab": "A has no pin shape at 5.00, 11.00 um"},
    "no_b_label": {"pin B": "no B label on a pin layer", "line len_ab": "no B label on a pin layer"},
    "crossing": {"line len_de": "clear"},
    "unmodelled_line": {},
    "pieces": {"line len_ab": None, "line len_am": "clear", "line len_mb": "clear"},
    "pieces_apart": {"line len_ab": None, "line len_am": "its M end is 1.00 um from len_mb",
                     "line len_mb": "its M end is 1.00 um from len_am"},
    "pieces_narrow_model": {"line len_ab": None, "line len_am": "clear", "line len_mb": "the model takes it 2 um wide"},
}
# a line printed for the case as a whole
EXTRA = {
    "crossing": "lines len_ab and len_de meet",
    "unmodelled_line": "model line len_zz has no path in the line table",
}


@pytest.fixture(scope="session")
def cases(python_exe, tmp_path_factory):
    folder = tmp_path_factory.mktemp("lines")
    done = subprocess.run([python_exe, str(SCRIPT), "--cases", str(folder)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert set(done.stdout.split()) == set(CASES)
    return folder


def run(python_exe, gds, *options):
    done = subprocess.run([python_exe, str(SCRIPT), str(gds), *options], capture_output=True, text=True)
    assert "Traceback" not in done.stderr, done.stderr
    verdicts = {}
    for line in done.stdout.splitlines():
        words = line.split()
        if words and words[0] in ("pin", "line"):
            key = f"{words[0]} {words[1]}"
            verdict = "clear" if line.endswith(" clear") else line.split(" fails: ", 1)[1]
            assert verdicts.get(key, verdict) == verdict, done.stdout
            verdicts[key] = verdict
    return done, verdicts


@pytest.mark.parametrize("name", CASES)
def test_case_verdicts(python_exe, cases, name):
    done, verdicts = run(python_exe, cases / f"{name}.gds", "--model", str(cases / f"{name}.spice"))
    expected = {key: verdict for key, verdict in {**CLEAN, **CASES[name]}.items() if verdict}
    assert verdicts == expected, done.stdout
    failing = any(verdict != "clear" for verdict in verdicts.values()) or name in EXTRA
    assert done.returncode == (1 if failing else 0), done.stdout
    if name in EXTRA:
        assert EXTRA[name] in done.stdout, done.stdout


def test_crossing_overlap(python_exe, cases):
    done, _ = run(python_exe, cases / "modelled_crossing.gds", "--model", str(cases / "modelled_crossing.spice"))
    assert "crossing len_ab and len_de overlap 4.00 um2" in done.stdout, done.stdout


def test_missing_gds_fails(python_exe, cases, tmp_path):
    done, verdicts = run(python_exe, tmp_path / "absent.gds", "--lines", str(cases / "clean.lines.json"),
                         "--model", str(cases / "clean.spice"))
    assert done.returncode != 0 and not verdicts
    assert "no GDS" in done.stdout


def test_missing_line_table_fails(python_exe, cases, tmp_path):
    done, verdicts = run(python_exe, cases / "clean.gds", "--lines", str(tmp_path / "absent.json"),
                         "--model", str(cases / "clean.spice"))
    assert done.returncode != 0 and not verdicts
    assert "no line table" in done.stdout


def test_drawn_core_lines_are_clear(python_exe):
    if not CORE.is_file():
        pytest.fail(f"{CORE} is missing, draw it with make layout")
    done, verdicts = run(python_exe, CORE, "--model", str(MODEL))
    lines = {key.split()[1] for key in verdicts if key.startswith("line ")}
    assert lines == {"len_c12", "len_c2_rise", "len_c2_run", "len_c2_drop", "len_c23", "len_c3", "lead_c1",
                     "lead_c2", "lead_outm", "lead_vcc1", "lead_vcc2", "lead_vcc"}, done.stdout
    pins = {key.split()[1] for key in verdicts if key.startswith("pin ")}
    assert {"B1A", "B1", "C12B", "B2", "C23B", "B3A", "B3B", "VCC1", "VCC2", "VCC"} <= pins, done.stdout
    assert all(verdict == "clear" for verdict in verdicts.values()), done.stdout
    assert done.returncode == 0, done.stdout
    # the 5 um leg onto C23T over the 2 um C3A line, which cross_c3 covers
    assert "crossing len_c2_drop and len_c3 overlap 10.00 um2" in done.stdout, done.stdout
