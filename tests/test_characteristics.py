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


def whole_run(tmp_path):
    """A run folder with every row at every corner, and every bench figure printed."""
    corners = characteristics.CORNERS
    rows = {source[1] for _, _, source, _, _ in characteristics.ROWS if source[0] == "row"}
    run = run_folder(tmp_path, [(row, corner, 10 + number) for row in sorted(rows)
                                for number, corner in enumerate(corners)])
    figures = {}
    for _, _, source, _, _ in characteristics.ROWS:
        if source[0] == "bench":
            figures.setdefault(source[1], []).append(source[2])
    for bench, names in figures.items():
        for number, corner in enumerate(corners):
            folder = run / "spec" / bench / corner
            folder.mkdir(parents=True)
            lines = [f"{name} = {20 + index + 0.5 * number}" for index, name in enumerate(names)]
            (folder / "post.log").write_text("\n".join(lines) + "\n")
    (run / "report.json").write_text('{"inputs": {}, "verdict": "SIGNOFF PASS"}')
    return run, figures


@pytest.mark.parametrize("parameter, condition, unit", [
    ("S21", "57 GHz, nominal returns and lines", "dB"),
    ("S21", "64 GHz, nominal returns and lines", "dB"),
    ("S21 peak frequency", "1 to 120 GHz, nominal returns and lines", "GHz"),
    ("Collector-base peak", "output devices, over the sweep", "V"),
    ("Collector-emitter peak", "output devices, over the sweep", "V"),
    ("Output base current", "top level of the sweep", "uA"),
    ("Junction rise", "driver devices, over the sweep", "K"),
    ("Input stage current", "undriven, share of 6 x IREF", "%"),
    ("Driver stage current", "undriven, share of 18 x IREF", "%"),
    ("Output stage current", "undriven, share of 18 x IREF", "%"),
])
def test_new_rows_are_written(tmp_path, parameter, condition, unit):
    run, figures = whole_run(tmp_path)
    lines = characteristics.table(run)
    found = [line for line in lines if line.startswith(f"| {parameter} | {condition} |")]
    assert len(found) == 1

    # tt is the first corner, and the figures rise 0.5 a corner
    source = next(row[2] for row in characteristics.ROWS if row[:2] == (parameter, condition))
    first = 20 + figures[source[1]].index(source[2])
    last = first + 0.5 * (len(characteristics.CORNERS) - 1)
    cells = [cell.strip() for cell in found[0].strip("|").split("|")]
    assert cells[2:6] == [characteristics.number(first), characteristics.number(first),
                          characteristics.number(last), unit]


def test_every_row_needs_its_figure(tmp_path):
    run, _ = whole_run(tmp_path)
    path = run / "spec" / "compression" / "fast_hot" / "post.log"
    path.write_text("\n".join(line for line in path.read_text().splitlines()
                              if not line.startswith("tj_rise_driver_k")) + "\n")
    with pytest.raises(characteristics.CharacteristicsError,
                       match="tj_rise_driver_k is not printed"):
        characteristics.table(run)
