import dataclasses
import math

import pytest

from neroma import characterise, kits, liberty, modelsets
from neroma.modelsets import Row

CELL = "sky130_fd_sc_hd__inv_8"


@pytest.fixture
def kit():
    return kits.load("sky130A")


def row(corner, model_set, cell, edge, kind, table, simulated):
    return Row(cell, edge, 1e-10, 1e-14, kind, table, simulated, (simulated - table) / table * 100, "", corner,
               model_set)


def made_rows():
    # ss: discrete delays 10 % and 30 % longer, transitions 10 % and 5 % shorter
    # tt: discrete delays 10 % shorter, transitions 20 % longer
    figures = [
        ("ss", "made_inv", "fall", "delay", 120e-12, 100e-12, 110e-12),
        ("ss", "made_buf", "rise", "delay", 220e-12, 200e-12, 260e-12),
        ("ss", "made_inv", "fall", "transition", 60e-12, 50e-12, 45e-12),
        ("ss", "made_buf", "rise", "transition", 90e-12, 80e-12, 76e-12),
        ("tt", "made_inv", "fall", "delay", 80e-12, 90e-12, 81e-12),
        ("tt", "made_buf", "rise", "delay", 150e-12, 160e-12, 144e-12),
        ("tt", "made_inv", "fall", "transition", 40e-12, 30e-12, 36e-12),
        ("tt", "made_buf", "rise", "transition", 50e-12, 40e-12, 48e-12),
    ]
    rows = []
    for corner, cell, edge, kind, table, combined, discrete in figures:
        rows.append(row(corner, "combined", cell, edge, kind, table, combined))
        rows.append(row(corner, "discrete", cell, edge, kind, table, discrete))
    return rows


def test_bench_set_is_the_one_the_kit_names(kit):
    assert kit.models == modelsets.MODEL_SETS[modelsets.BENCH_SET]


def test_other_kit_has_nothing_to_compare(kit, tmp_path):
    other = dataclasses.replace(kit, name="nokit")
    with pytest.raises(modelsets.NothingToCompare, match="kit nokit .*nothing to compare"):
        modelsets.compare(other, ["tt"], tmp_path / "runs")
    assert not (tmp_path / "runs").exists()


def test_unknown_model_set_fails(kit):
    with pytest.raises(modelsets.ModelSetError, match="unknown model set 'nosuchset'"):
        modelsets.model_kit(kit, "nosuchset")


def test_model_set_copy_leaves_the_kit_alone(kit):
    discrete = modelsets.model_kit(kit, "discrete")
    assert discrete.models == modelsets.MODEL_SETS["discrete"]
    assert kit.models == modelsets.MODEL_SETS["combined"]


def test_missing_model_file_fails(kit, tmp_path, monkeypatch):
    monkeypatch.setitem(modelsets.MODEL_SETS, "discrete", str(tmp_path / "absent.lib.spice"))
    with pytest.raises(modelsets.ModelSetError, match="model set discrete: .*no such model library"):
        modelsets.compare(kit, ["tt"], tmp_path / "runs")
    assert not (tmp_path / "runs").exists()


def test_model_file_without_the_section_fails(kit, tmp_path, monkeypatch):
    garbled = tmp_path / "garbled.lib.spice"
    garbled.write_text("not a model library\n.lib ss\n.endl ss\n")
    monkeypatch.setitem(modelsets.MODEL_SETS, "discrete", str(garbled))
    with pytest.raises(modelsets.ModelSetError, match="model set discrete: .*no section 'tt'"):
        modelsets.compare(kit, ["tt"], tmp_path / "runs")
    assert not (tmp_path / "runs").exists()


@pytest.mark.ngspice
def test_garbled_model_section_fails_with_its_folder(kit, tmp_path, monkeypatch):
    garbled = tmp_path / "garbled.lib.spice"
    garbled.write_text(".lib tt\nthis is not a model card\n.endl tt\n")
    monkeypatch.setitem(modelsets.MODEL_SETS, "discrete", str(garbled))
    folder = tmp_path / "run"
    with pytest.raises(characterise.SimulationError) as caught:
        modelsets.point_run(kit, "tt", CELL, True, "discrete", folder)
    assert caught.value.folder == folder


def test_unknown_corner_fails(kit, tmp_path):
    with pytest.raises(kits.KitError, match="no corner 'sf'"):
        modelsets.compare(kit, ["sf"], tmp_path / "runs")
    assert not (tmp_path / "runs").exists()


def test_signoff_header_would_replace_both_sets(kit, tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    with pytest.raises(modelsets.ModelSetError, match="corner tt runs under signoff"):
        modelsets.compare(kit, ["tt"], tmp_path / "runs")


def test_middle_point_is_the_fourth_of_seven(kit):
    path = kit.liberty("tt")
    limits = liberty.thresholds(path)
    arc = liberty.tables(path, CELL, "Y", "A")
    point = modelsets.middle_point(kit, "tt", CELL, True)
    assert point["edge"] == "fall"
    assert point["transition"] == arc["cell_fall"].index_1[3] * limits.time_unit
    assert point["load"] == arc["cell_fall"].index_2[3] * limits.capacitive_load_unit
    assert point["delay"] == arc["cell_fall"].values[3, 3] * limits.time_unit
    assert point["slew"] == arc["fall_transition"].values[3, 3] * limits.time_unit


def test_report_table_either_order():
    rows = made_rows()
    lines = modelsets.report_lines(rows)
    assert lines == modelsets.report_lines(rows[::-1])

    # ss errors: combined delays -16.67 and -9.091 %, transitions -16.67 and -11.11 %,
    # discrete delays -8.333 and 18.18 %, transitions -25 and -15.56 %
    start = lines.index("Corner ss:")
    assert lines[start + 4] == "| combined | -12.88 | -13.89 | -13.89 |"
    assert lines[start + 5] == "| discrete | 4.924 | -20.28 | -11.94 |"
    assert lines[start + 7] == ("At ss the discrete models are slower than the combined ones, with a median "
                                "delay 20 % longer and a median transition 7.5 % shorter at the same point.")
    start = lines.index("Corner tt:")
    assert lines[start + 7] == ("At tt the discrete models are faster than the combined ones, with a median "
                                "delay 10 % shorter and a median transition 20 % longer at the same point.")
    assert lines[0].startswith("The gated kit_tables bench runs the combined models")


@pytest.mark.parametrize("discrete, pace", [(100.001e-12, "slower than"), (99.999e-12, "faster than"),
                                            (100e-12, "as fast as")])
def test_change_just_past_zero(discrete, pace):
    rows = [row("tt", "combined", "made_inv", "fall", kind, 100e-12, 100e-12) for kind in modelsets.KINDS]
    rows += [row("tt", "discrete", "made_inv", "fall", kind, 100e-12, discrete) for kind in modelsets.KINDS]
    change = modelsets.change(rows, "delay", "combined", "discrete")
    assert change == pytest.approx((discrete / 100e-12 - 1) * 100, rel=1e-6, abs=0)
    assert f"discrete models are {pace} the combined ones" in modelsets.report_lines(rows)[-1]


def test_one_set_only_is_said():
    rows = [row_ for row_ in made_rows() if row_.model_set == "combined"]
    assert modelsets.report_lines(rows)[-1] == "At tt only the combined models were run, so nothing is compared."


def test_missing_figure_is_said():
    rows = made_rows()
    rows[-1].simulated = rows[-1].error_pct = math.nan
    lines = modelsets.report_lines(rows)
    assert lines[-1] == "At tt a figure is missing, so the discrete and combined models are not compared."
    # tt discrete delay errors 1.25 and -4 %
    assert lines[-3] == "| discrete | -1.375 | nan | nan |"


def test_mismatched_arcs_fail():
    rows = made_rows()[:-1]
    with pytest.raises(modelsets.ModelSetError, match="cover different arcs"):
        modelsets.report_lines(rows)


def test_no_rows_fail():
    with pytest.raises(modelsets.ModelSetError, match="no model set rows"):
        modelsets.report_lines([])


@pytest.mark.ngspice
def test_both_sets_near_the_table_at_one_point(kit, tmp_path):
    point = modelsets.middle_point(kit, "tt", CELL, True)
    path = kit.liberty("tt")
    limits = liberty.thresholds(path)
    other = liberty.tables(path, CELL, "Y", "A")["cell_rise"].values[3, 3] * limits.time_unit

    for model_set in modelsets.MODEL_SETS:
        delay, transition = modelsets.point_run(kit, "tt", CELL, True, model_set, tmp_path / model_set)
        assert (delay.edge, delay.kind, transition.kind) == ("fall", "delay", "transition")
        assert delay.table == point["delay"] and transition.table == point["slew"]
        for figure in (delay, transition):
            assert 0.5 < figure.simulated / figure.table < 2
            assert figure.error_pct == pytest.approx((figure.simulated / figure.table - 1) * 100,
                                                     rel=1e-9, abs=0)

        # the inverter's rising output is nearly twice as slow here, so a swapped edge lands nearer it
        assert abs(delay.simulated - point["delay"]) < abs(delay.simulated - other)
        assert delay.folder == str(tmp_path / model_set)


@pytest.mark.ngspice
@pytest.mark.slow
def test_compare_runs_each_set_into_its_own_folder(kit, tmp_path):
    one = dataclasses.replace(kit, cells={CELL: kit.cell(CELL)})
    rows = modelsets.compare(one, ["tt"], tmp_path, jobs=2)
    keys = sorted((row.model_set, row.edge, row.kind) for row in rows)
    assert keys == sorted((model_set, edge, kind) for model_set in modelsets.MODEL_SETS
                          for edge in ("rise", "fall") for kind in modelsets.KINDS)
    assert len({row.folder for row in rows}) == 4
    for row_ in rows:
        assert row_.folder.startswith(str(tmp_path / "tt" / row_.model_set / CELL))
