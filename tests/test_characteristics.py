import pytest

from orapa60 import characteristics


def run_folder(tmp_path, values):
    (tmp_path / "spec").mkdir()
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},dB,configured"
                                               for row, where, value in values]
    (tmp_path / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    return tmp_path


def test_spread_over_corners_and_samples(tmp_path):
    run = run_folder(tmp_path, [("s21", "tt", 21.0), ("s21", "slow_hot", 15.5), ("s21", "fast_cold", 25.0),
                                ("s21_mismatch", "tt sample 1", 20.2), ("s21_mismatch", "tt sample 2", 21.9)])
    values = characteristics.read_values(run)
    assert characteristics.spread(run, values, ("row", "s21")) == (15.5, 21.0, 25.0)
    assert characteristics.spread(run, values, ("row", "s21_mismatch")) == (20.2, None, 21.9)


def test_printed_figures_per_corner(tmp_path):
    run = run_folder(tmp_path, [])
    for number, corner in enumerate(characteristics.CORNERS):
        folder = run / "spec" / "idle" / corner
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"pout_dbm = -100\npdc_mw = {40 + number}\n")
    assert characteristics.spread(run, {}, ("bench", "idle", "pdc_mw")) == (40.0, 40.0, 44.0)


def test_missing_corner_figure_fails(tmp_path):
    run = run_folder(tmp_path, [])
    with pytest.raises(characteristics.CharacteristicsError, match="pdc_mw is not printed"):
        characteristics.spread(run, {}, ("bench", "idle", "pdc_mw"))


def test_missing_row_fails(tmp_path):
    run = run_folder(tmp_path, [("s21", "tt", 21.0)])
    with pytest.raises(characteristics.CharacteristicsError, match="row s22"):
        characteristics.spread(run, characteristics.read_values(run), ("row", "s22"))


def test_garbled_values_fail(tmp_path):
    run = run_folder(tmp_path, [("s21", "tt", "twenty")])
    with pytest.raises(characteristics.CharacteristicsError, match="garbled"):
        characteristics.read_values(run)


def test_missing_values_fail(tmp_path):
    with pytest.raises(characteristics.CharacteristicsError, match="missing"):
        characteristics.read_values(tmp_path)
