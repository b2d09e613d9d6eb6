import numpy as np
import pytest
import skrf

from conftest import write_raw
from orapa60 import datasheet, touchstone
from orapa60.touchstone import CORNERS

HEADER = "level  pavail_dbm  pout_dbm  gain_db  pdc_mw  pae_pct  ib_min_ua  ic_stage_ma"
PAVAIL_DBM = [-40.02, -16.17, -15.17, -14.17, -13.17, -12.17, -9.17, -6.17]
GAIN_DB = [21.65, 21.20, 21.08, 20.91, 20.71, 20.45, 19.08, 17.05]


def level_rows(shift_db=0.0):
    rows = []
    for level, (pavail, gain) in enumerate(zip(PAVAIL_DBM, GAIN_DB)):
        pavail += shift_db
        pout = pavail + gain
        pdc = 44 + level
        pae = 100 * (10 ** (pout / 10) - 10 ** (pavail / 10)) / pdc
        rows.append(f"{level:5d}  {pavail:10.2f}  {pout:8.2f}  {gain:7.2f}  {pdc:6.2f}  "
                    f"{pae:7.2f}  {15 + level:9.2f}  {18 + level:11.2f}")
    return rows


def two_port(frequency):
    """A gentle amplifier-like two-port: S21 falls from 30 dB, matches near -15 dB."""
    ghz = frequency / 1e9
    s21 = 10 ** ((30 - 0.3 * ghz) / 20) * np.exp(-1j * ghz / 10)
    s11 = 0.2 * np.exp(1j * ghz / 20)
    s22 = 0.3 * np.exp(-1j * ghz / 30)
    s12 = 1e-3 * np.exp(1j * ghz / 5)
    return s11, s21, s12, s22


def write_sparam(path, frequency):
    s11, s21, s12, s22 = two_port(frequency)
    write_raw(path, {"frequency": frequency.astype(complex), "s_1_1": s11, "s_2_1": s21,
                     "s_1_2": s12, "s_2_2": s22}, plotname="SP Analysis")


@pytest.fixture
def run(tmp_path):
    """A run folder with the five corners' sparam.raw and compression post.log."""
    folder = tmp_path / "run"
    frequency = np.arange(1, 121) * 1e9
    for number, corner in enumerate(CORNERS):
        sweep = folder / "spec" / "sparam" / corner
        sweep.mkdir(parents=True)
        write_sparam(sweep / "sparam.raw", frequency)
        levels = folder / "spec" / "compression" / corner
        levels.mkdir(parents=True)
        lines = ["gain_ss_db = 21.65", "op1db_dbm = 7.7", HEADER, *level_rows(number)]
        (levels / "post.log").write_text("\n".join(lines) + "\n")
    write_wakeup(folder / "spec" / "wakeup" / "tt" / "p1db")
    return folder


def write_wakeup(folder):
    """A run with EN high from 1 to 5 ns, the output and VCC's current following it."""
    folder.mkdir(parents=True)
    time = np.linspace(0, 6e-9, 6 * 64 * 60 + 1)
    on = (time > 1e-9) & (time < 5e-9)
    write_raw(folder / "wakeup.raw", {
        "time": time, "ven": 1.2 * on,
        "vout": np.where(on, 0.5, 0.005) * np.sin(2 * np.pi * 60e9 * time),
        "isup": np.where(on, 0.045, 1e-9)})


@pytest.fixture
def model_curve(tmp_path):
    path = tmp_path / "model_curve.csv"
    pavs = np.arange(-45, 0.5, 0.5)
    pout = pavs + 21.65 - np.log10(1 + 10 ** ((pavs + 12) / 5))
    path.write_text("pavs_dbm,pout_dbm\n"
                    + "".join(f"{a:.2f},{b:.4f}\n" for a, b in zip(pavs, pout)))
    return path


def draw(run, out, *options):
    return datasheet.main(["--run", str(run), "--out", str(out), *map(str, options)])


def post_log(run, corner="slow_hot"):
    return run / "spec" / "compression" / corner / "post.log"


def test_every_figure_is_drawn(run, model_curve, tmp_path, capsys):
    out = tmp_path / "datasheet"
    assert draw(run, out, "--model-curve", model_curve) == 0, capsys.readouterr().err
    for name in datasheet.FIGURES:
        size = (out / f"{name}.png").stat().st_size
        assert 0 < size < 100_000


def replace_word(lines, line, word, text):
    """Lines with one word of one line replaced (lines 3 to 10 are levels 0 to 7)."""
    words = lines[line].split()
    words[word] = text
    return lines[:line] + ["  ".join(words)] + lines[line + 1:]


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:-3], "has 5 rows, expected 8"),
    (lambda lines: lines[:-1] + [lines[-1][:30]], "garbled row for level 7"),
    (lambda lines: replace_word(lines, 4, 2, "5.O3"), "garbled row for level 1"),
    (lambda lines: replace_word(lines, 4, 3, "nan"), "garbled row for level 1"),
    (lambda lines: lines[:4] + lines[5:] + [lines[4]], "garbled row for level 1"),
    (lambda lines: lines + ["trailing words"], "has 9 rows, expected 8"),
    (lambda lines: lines[:2] + lines[3:], "no level table"),
    (lambda lines: replace_word(lines, 2, 5, "pae"), "no column pae_pct"),
    (lambda lines: replace_word(lines, 5, 3, "30.00"), "gain_db disagrees"),
])
def test_bad_level_table_stops_the_script(run, model_curve, tmp_path, capsys, edit, message):
    path = post_log(run)
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    out = tmp_path / "datasheet"

    assert draw(run, out, "--model-curve", model_curve) == 1
    error = capsys.readouterr().err
    assert str(path) in error and message in error
    assert not out.exists()


@pytest.mark.parametrize("bench, name", [("compression", "post.log"), ("sparam", "sparam.raw")])
def test_missing_corner_stops_the_script(run, model_curve, tmp_path, capsys, bench, name):
    (run / "spec" / bench / "fast_cold" / name).unlink()
    (run / "spec" / bench / "fast_cold").rmdir()

    assert draw(run, tmp_path / "datasheet", "--model-curve", model_curve) == 1
    error = capsys.readouterr().err
    assert "corner fast_cold is missing from the " + bench in error


def test_missing_corner_file_stops_the_script(run, model_curve, tmp_path, capsys):
    (run / "spec" / "sparam" / "tt" / "sparam.raw").unlink()
    assert draw(run, tmp_path / "datasheet", "--model-curve", model_curve) == 1
    assert "corner tt of the sparam bench has no sparam.raw" in capsys.readouterr().err


def test_wakeup_without_its_run_stops_the_script(run, model_curve, tmp_path, capsys):
    (run / "spec" / "wakeup" / "tt" / "p1db" / "wakeup.raw").unlink()
    assert draw(run, tmp_path / "datasheet", "--model-curve", model_curve) == 1
    assert "wakeup" in capsys.readouterr().err


def test_missing_run_folder_stops_the_script(tmp_path, capsys):
    assert draw(tmp_path / "nowhere", tmp_path / "datasheet") == 1
    assert "run folder" in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [
    (None, "missing model curve"),
    ("pavs_dbm,pout\n-40,-18\n-30,-8\n", "no column pout_dbm"),
    ("pavs_dbm,pout_dbm\n-40,-18\n-30\n", "row 3: garbled"),
    ("pavs_dbm,pout_dbm\n-40,-18\n-40,-18\n", "does not rise"),
])
def test_bad_model_curve_stops_the_script(run, tmp_path, capsys, text, message):
    path = tmp_path / "model_curve.csv"
    if text is not None:
        path.write_text(text)
    assert draw(run, tmp_path / "datasheet", "--model-curve", path) == 1
    assert message in capsys.readouterr().err


def test_touchstone_round_trip(tmp_path):
    frequency = np.array([1e9, 30e9, 60e9, 90e9])
    s = np.empty((frequency.size, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = two_port(frequency)
    net = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=50)

    path = touchstone.write(net, tmp_path / "orapa60_tt.s2p", "round trip")
    back = skrf.Network(str(path))
    assert np.allclose(back.f, frequency, rtol=1e-12)
    assert np.allclose(back.s, net.s, rtol=1e-12, atol=1e-15)
    assert np.allclose(back.z0, 50)


def test_touchstone_command_writes_every_corner(run, tmp_path):
    out = tmp_path / "touchstone"
    assert touchstone.main(["--run", str(run), "--out", str(out)]) == 0
    for corner in CORNERS:
        back = skrf.Network(str(out / f"orapa60_{corner}.s2p"))
        expected = two_port(back.f)
        assert np.allclose(back.s[:, 1, 0], expected[1], rtol=1e-12)
        assert np.allclose(back.s[:, 0, 1], expected[2], rtol=1e-12)


def test_touchstone_command_needs_every_corner(run, tmp_path, capsys):
    (run / "spec" / "sparam" / "slow_cold" / "sparam.raw").unlink()
    out = tmp_path / "touchstone"
    assert touchstone.main(["--run", str(run), "--out", str(out)]) == 1
    assert "corner slow_cold of the sparam bench has no sparam.raw" in capsys.readouterr().err
    assert not out.exists()
