import numpy as np
import pytest

from conftest import write_raw
from orapa60 import compression, model, modelbench


def stage_with_op1db(name, gain_db, op1db_dbm, smoothness):
    y = (10 ** (0.1 * smoothness) - 1) ** (1 / smoothness)
    return model.Stage(name, gain_db, op1db_dbm - 10 * np.log10(y) + 1, smoothness)


def test_rapp_stage_compresses_by_one_db_at_its_op1db():
    stage = model.Stage("output", 6.0, 12.0, 2.0)
    pavs = stage.op1db_dbm - stage.gain_db + 1
    assert stage.curve_dbm(pavs) == pytest.approx(stage.op1db_dbm, abs=1e-9)
    assert stage.curve_dbm(-60) == pytest.approx(-54.0, abs=1e-6)
    assert stage.curve_dbm(60) == pytest.approx(12.0, abs=1e-3)


def test_three_rapp_stages_by_hand():
    # with p = 1 the power form composes exactly: 1/Psat = 1/10 + 1/(10*10) + 1/(10*100) mW^-1,
    # so Psat = 9.009 mW (9.547 dBm) and OP1dB = Psat + 10 log10(10^0.1 - 1) - 1 = 2.679 dBm
    stages = [model.Stage(name, 10.0, 10.0, 1.0) for name in ("input", "driver", "output")]
    amplifier = model.Amplifier(stages, [1.0, 1.0])
    op1db, ip1db = amplifier.one_db_point()
    assert amplifier.gain_db == pytest.approx(30.0, abs=1e-6)
    assert op1db == pytest.approx(2.679, abs=0.002)
    assert ip1db == pytest.approx(2.679 - 29.0, abs=0.002)
    assert amplifier.closed_form_op1db() == pytest.approx(2.679, abs=0.002)


def test_mismatch_enters_gain_and_compression():
    # a cut at half power: the input stage's saturation counts double, 1/Psat = 0.1 + 0.01 + 0.0005
    stages = [model.Stage(name, 10.0, 10.0, 1.0) for name in ("input", "driver", "output")]
    amplifier = model.Amplifier(stages, [0.5, 1.0])
    assert amplifier.gain_db == pytest.approx(30 + 10 * np.log10(2), abs=1e-6)
    assert amplifier.one_db_point()[0] == pytest.approx(10 * np.log10(1 / 0.1105) - 6.868, abs=0.003)


def test_closed_form_known_answer():
    stages = [stage_with_op1db("input", 12, -4, 2.0), stage_with_op1db("driver", 7, 2, 2.0),
              stage_with_op1db("output", 8, 6, 2.0)]
    assert model.Amplifier(stages, [1.0, 1.0]).closed_form_op1db() == pytest.approx(3.66, abs=0.01)


def test_mismatch_factor():
    assert model.mismatch(complex(50, 10), complex(50, -10)) == pytest.approx(1.0)
    assert model.mismatch(complex(50, 0), complex(12.5, 0)) == pytest.approx(0.64)
    with pytest.raises(model.ModelError):
        model.mismatch(complex(-1, 0), complex(50, 0))


@pytest.mark.parametrize("truth", [model.Stage("driver", 4.0, 8.0, 1.5),
                                   model.Stage("output", 6.5, 12.2, 3.0),
                                   model.Stage("input", 6.3, 6.4, 0.8)])
def test_stage_recovered_from_eight_levels(truth):
    # the block testbench's own placement: reference, probe, then six under the knee
    idc_ma = 18.0
    levels = [compression.REFERENCE_DBM, modelbench.probe_level(truth.gain_db, idc_ma)]
    probe_output = float(truth.curve_dbm(levels[1]))
    levels += modelbench.knee_levels(truth.gain_db, probe_output)
    pavs = np.array(levels)
    stage, misfit = model.fit_stage(truth.name, pavs, truth.curve_dbm(pavs))
    assert len(pavs) == 8
    assert misfit < 0.01
    assert stage.gain_db == pytest.approx(truth.gain_db, abs=0.1)
    assert stage.psat_dbm == pytest.approx(truth.psat_dbm, abs=0.1)
    assert stage.op1db_dbm == pytest.approx(truth.op1db_dbm, abs=0.1)


def test_fit_needs_finite_levels():
    with pytest.raises(model.ModelError, match="finite"):
        model.fit_stage("driver", [-40, -10, -5, 0], [-36, -6, np.nan, 3])
    with pytest.raises(model.ModelError, match="four levels"):
        model.fit_stage("driver", [-40, -10], [-36, -6])


def block_level(path, amplitude=0.01, points=4000):
    time = np.linspace(0, 1.5e-9, points)
    tone = np.sin(2 * np.pi * 60e9 * time)
    write_raw(path, {"time": time, "vsrc": 2 * amplitude * tone, "vdel": amplitude * tone,
                     "idel": amplitude / 10 * tone, "istage": 0.018 + 0 * time})


def test_block_levels_read_back(tmp_path):
    for level in range(2):
        block_level(tmp_path / f"level{level}.raw", amplitude=0.01 * (level + 1))
    levels = modelbench.read_block_levels(tmp_path, 10.0, 60e9, 2)
    # EMF 0.02 V peak from 10 ohm gives 5 uW available, and 0.01 V with 1 mA delivers 5 uW
    assert levels.pavs_dbm[0] == pytest.approx(10 * np.log10(0.02 ** 2 / 80 * 1e3), abs=0.03)
    assert levels.pdel_dbm[0] == pytest.approx(10 * np.log10(0.5 * 0.01 * 0.001 * 1e3), abs=0.03)
    assert levels.idc_ma[1] == pytest.approx(18.0, abs=1e-6)


def test_missing_block_result_stops_the_model(tmp_path):
    block_level(tmp_path / "level0.raw")
    with pytest.raises(model.ModelError, match="level1.raw is missing"):
        modelbench.read_block_levels(tmp_path, 10.0, 60e9, 2)


def test_truncated_block_result_stops_the_model(tmp_path):
    block_level(tmp_path / "level0.raw")
    data = (tmp_path / "level0.raw").read_bytes()
    (tmp_path / "level0.raw").write_bytes(data[:len(data) // 2])
    with pytest.raises(model.ModelError, match="unreadable"):
        modelbench.read_block_levels(tmp_path, 10.0, 60e9, 1)


def test_garbled_block_result_stops_the_model(tmp_path):
    (tmp_path / "level0.raw").write_text("Title: orapa60 test\nPlotname: nonsense\nValues:\n1 2 3\n")
    with pytest.raises(model.ModelError, match="unreadable"):
        modelbench.read_block_levels(tmp_path, 10.0, 60e9, 1)


def test_block_result_without_a_vector_stops_the_model(tmp_path):
    time = np.linspace(0, 1.5e-9, 4000)
    write_raw(tmp_path / "level0.raw", {"time": time, "vsrc": np.sin(2 * np.pi * 60e9 * time)})
    with pytest.raises(model.ModelError, match="unreadable"):
        modelbench.read_block_levels(tmp_path, 10.0, 60e9, 1)


def test_deck_must_include_the_project_netlist_once(tmp_path):
    netlist = modelbench.Netlist(tmp_path / "header.spice", tmp_path / "cells.spice")
    text = modelbench.compose("benches/block_output.sp", netlist, ["set first = 0"])
    assert f".include {tmp_path / 'cells.spice'}" in text
    assert "spice/orapa60.spice" not in text
    assert ".include /" in text.split("benches/blocks.spice")[0].splitlines()[-1] + "/"


def block_sweep(stage, levels_dbm):
    pavs = np.asarray(levels_dbm, dtype=float)
    return modelbench.BlockLevels(pavs, np.array([stage.curve_dbm(p) for p in pavs]),
                                  np.full(pavs.size, 18.0))


def test_block_figures_report_the_block_1db_point_where_resolved():
    stage = stage_with_op1db("output", 8.0, 5.0, 2.0)
    knee = 5.0 - 8.0 + 1
    levels = block_sweep(stage, [-40, knee - 3, knee - 2, knee - 1, knee, knee + 1, knee + 2, knee + 4])
    fitted, figures = modelbench.block_figures("output", levels)
    assert figures["output_op1db_dbm"] == pytest.approx(5.0, abs=0.15)
    assert fitted.gain_db == pytest.approx(8.0, abs=0.05)


def test_block_figures_leave_out_an_unresolved_1db_point(capsys):
    stage = stage_with_op1db("output", 8.0, 5.0, 2.0)
    knee = 5.0 - 8.0 + 1
    # the knee falls between two levels 8 dB apart
    levels = block_sweep(stage, [-40, knee - 12, knee - 10, knee - 8, knee - 6, knee - 4, knee + 4, knee + 8])
    fitted, figures = modelbench.block_figures("output", levels)
    assert "output_op1db_dbm" not in figures
    assert "output_rapp_op1db_dbm" in figures
    assert "not resolved" in capsys.readouterr().err
