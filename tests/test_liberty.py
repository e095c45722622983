from pathlib import Path

import numpy as np
import pytest

from neroma import kits, liberty

CASES = Path(__file__).parent / "cases" / "liberty"


def test_tt_thresholds():
    limits = liberty.thresholds(kits.load("sky130A").liberty("tt"))
    assert (limits.input_threshold_pct_rise, limits.input_threshold_pct_fall) == (50, 50)
    assert (limits.output_threshold_pct_rise, limits.output_threshold_pct_fall) == (50, 50)
    assert (limits.slew_lower_threshold_pct_rise, limits.slew_lower_threshold_pct_fall) == (20, 20)
    assert (limits.slew_upper_threshold_pct_rise, limits.slew_upper_threshold_pct_fall) == (80, 80)
    assert limits.slew_derate_from_library == 1.0
    assert limits.time_unit == pytest.approx(1e-9, rel=1e-6, abs=0)
    assert limits.voltage_unit == 1.0
    assert limits.capacitive_load_unit == pytest.approx(1e-12, rel=1e-6, abs=0)
    assert limits.voltage == pytest.approx(1.8, rel=1e-6, abs=0)


def test_made_up_header_units():
    limits = liberty.thresholds(CASES / "swapped.lib")
    assert limits.time_unit == pytest.approx(1e-12, rel=1e-6, abs=0)
    assert limits.voltage_unit == pytest.approx(1e-3, rel=1e-6, abs=0)
    assert limits.capacitive_load_unit == pytest.approx(1e-15, rel=1e-6, abs=0)
    assert limits.slew_derate_from_library == 0.5
    assert limits.voltage == 1200


def test_missing_attribute_raises():
    with pytest.raises(liberty.LibertyError, match="output_threshold_pct_fall"):
        liberty.thresholds(CASES / "missing_threshold.lib")


def test_unknown_unit_raises():
    with pytest.raises(liberty.LibertyError, match="voltage_unit"):
        liberty.thresholds(CASES / "unknown_unit.lib")


def test_buf_2_table():
    path = kits.load("sky130A").liberty("tt")
    found = liberty.tables(path, "sky130_fd_sc_hd__buf_2", "X", "A")
    assert found["timing_sense"] == "positive_unate"
    for name in liberty.TABLES:
        table = found[name]
        assert table.values.shape == (7, 7)
        assert table.template == "del_1_7_7"
    # transitions in ns run to 1.5, total loads in pF stay below 0.5
    assert found["cell_rise"].index_1[-1] == pytest.approx(1.5, rel=1e-6, abs=0)
    assert found["cell_rise"].index_2[-1] < 0.5
    assert liberty.pin_capacitance(path, "sky130_fd_sc_hd__buf_2", "A") > 0


def test_load_first_template_is_turned():
    table = liberty.tables(CASES / "swapped.lib", "made_inv", "Y", "A")["cell_rise"]
    assert list(table.index_1) == [10, 40]
    assert list(table.index_2) == [1, 4, 16]
    assert np.array_equal(table.values, [[11, 21, 31], [12, 22, 32]])


def test_unknown_variable_raises():
    with pytest.raises(liberty.LibertyError, match="output_pin_transition"):
        liberty.tables(CASES / "swapped.lib", "made_buf", "X", "A")


def test_missing_cell_pin_table_raise():
    path = kits.load("sky130A").liberty("tt")
    with pytest.raises(liberty.LibertyError, match="sky130_fd_sc_hd__nokit_1"):
        liberty.tables(path, "sky130_fd_sc_hd__nokit_1", "X", "A")
    with pytest.raises(liberty.LibertyError, match="pin Q"):
        liberty.tables(path, "sky130_fd_sc_hd__buf_2", "Q", "A")
    with pytest.raises(liberty.LibertyError, match="related to B"):
        liberty.tables(path, "sky130_fd_sc_hd__buf_2", "X", "B")


def test_missing_table_raises():
    with pytest.raises(liberty.LibertyError, match="no cell_fall"):
        liberty.tables(CASES / "swapped.lib", "made_half", "Y", "A")


def test_levels_and_ramp_by_edge():
    import dataclasses

    base = liberty.thresholds(kits.load("sky130A").liberty("tt"))
    skewed = dataclasses.replace(base, output_threshold_pct_fall=40.0, slew_lower_threshold_pct_fall=10.0,
                                 slew_upper_threshold_pct_fall=90.0, slew_derate_from_library=0.5)
    rising = skewed.levels(2.0, True, True)
    falling = skewed.levels(2.0, True, False)
    assert rising == {"input": 1.0, "output": 1.0, "lower": 0.4, "upper": 1.6}
    assert falling == {"input": 1.0, "output": 0.8, "lower": 0.2, "upper": 1.8}
    assert skewed.ramp(60e-12, True) == pytest.approx(60e-12 * 0.5 / 0.6, rel=1e-6, abs=0)
    assert skewed.ramp(60e-12, False) == pytest.approx(60e-12 * 0.5 / 0.8, rel=1e-6, abs=0)
