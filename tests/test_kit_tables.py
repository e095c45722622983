import dataclasses
import io
import math
import re

import pytest

from neroma import characterise, kits, liberty
from neroma.characterise import Row


def rows(errors):
    return [Row("made_inv", "rise", 1e-10, 1e-14, "delay", 1.0, 1.0 + error / 100, error, "")
            for error in errors]


def test_median_of_even_count_either_order():
    errors = [-4.0, 1.0, 30.0, 2.0]
    expected = {"median": 3.0, "worst": 30.0, "signed_median": 1.5}
    assert characterise.summary(rows(errors)) == expected
    assert characterise.summary(rows(errors[::-1])) == expected


def test_value_past_the_line_is_reported_as_is():
    figures = characterise.summary(rows([25.01, -25.02]))
    assert figures["median"] == pytest.approx(25.015, rel=1e-6, abs=0)
    assert figures["worst"] == pytest.approx(25.02, rel=1e-6, abs=0)
    assert figures["signed_median"] == pytest.approx(-0.005, rel=1e-6, abs=0)


@pytest.mark.parametrize("errors, signed, median", [
    ([-10.0, 7.0, -2.0], -2.0, 7.0),
    ([10.0, -7.0, 2.0], 2.0, 7.0),
])
def test_signed_median_of_unequal_values_either_order(errors, signed, median):
    for order in (errors, errors[::-1]):
        figures = characterise.summary(rows(order))
        assert figures["signed_median"] == signed and figures["median"] == median


@pytest.mark.parametrize("errors, signed", [
    ([5.0, -0.001, -6.0], -0.001),
    ([-5.0, 0.001, 6.0], 0.001),
])
def test_signed_median_just_past_zero(errors, signed):
    for order in (errors, errors[::-1]):
        figures = characterise.summary(rows(order))
        assert figures["signed_median"] == signed
        assert figures["median"] == 5.0


def test_missing_figure_gives_nan():
    figures = characterise.summary(rows([1.0, math.nan, 2.0]))
    assert math.isnan(figures["median"]) and math.isnan(figures["worst"])
    assert math.isnan(figures["signed_median"])


def test_ramp_follows_derate(monkeypatch):
    kit = kits.load("sky130A")
    limits = liberty.thresholds(kit.liberty("tt"))
    made = liberty.Thresholds(**{**limits.__dict__, "slew_derate_from_library": 0.5})
    monkeypatch.setattr(liberty, "thresholds", lambda path: made)
    deck = characterise.lumped_deck(kit, "tt", "sky130_fd_sc_hd__buf_2", True, 60e-12, 1e-14, 1e-9)
    line = next(line for line in deck.splitlines() if line.startswith("Vin"))
    points = [float(value) for value in line.split("PWL(")[1].rstrip(")").split()]
    # a 60 ps library transition is 30 ps between 20 % and 80 %, so 50 ps from rail to rail
    assert points[4] - points[2] == pytest.approx(50e-12, rel=1e-6, abs=0)


def test_unknown_kit_fails():
    out = io.StringIO()
    assert characterise.bench_kit_tables("nokit", corner="tt", out=out) != 0
    assert out.getvalue() == "median_error_pct = nan\n"


def test_lumped_step_is_a_fiftieth_of_the_ramp():
    kit = kits.load("sky130A")
    ramp = liberty.thresholds(kit.liberty("tt")).ramp(60e-12, True)
    deck = characterise.lumped_deck(kit, "tt", "sky130_fd_sc_hd__buf_2", True, 60e-12, 1e-14, 1e-9)
    step, stop, _, most = (float(value) for value in next(line for line in deck.splitlines()
                                                           if line.startswith(".tran")).split()[1:])
    assert step == most == pytest.approx(ramp / 50, rel=1e-6, abs=0)
    assert stop == pytest.approx(1e-9, rel=1e-6, abs=0)


def test_worst_row_in_either_order_with_a_missing_figure_worst():
    found = rows([-30.0, 20.0, 29.9])
    assert characterise.worst_row(found).error_pct == -30.0
    assert characterise.worst_row(found[::-1]).error_pct == -30.0
    missing = rows([math.nan, -30.0, 20.0])
    assert math.isnan(characterise.worst_row(missing).error_pct)
    assert math.isnan(characterise.worst_row(missing[::-1]).error_pct)


class SupplyChecked(Exception):
    pass


def kit_supplying(monkeypatch, vdd):
    """sky130A with its tt corner at vdd, stopped just after lumped_run's supply check."""
    def stop(*args):
        raise SupplyChecked

    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setattr(characterise, "output_rising", stop)
    kit = kits.load("sky130A")
    kit.corners["tt"] = dataclasses.replace(kit.corners["tt"], vdd=vdd)
    return kit


@pytest.mark.parametrize("vdd", [1.800005, 1.799995, 1.8000015])
def test_supply_off_the_liberty_voltage_is_refused(monkeypatch, tmp_path, vdd):
    kit = kit_supplying(monkeypatch, vdd)
    message = f"corner tt supplies {re.escape(str(vdd))} V, its Liberty file is for"
    with pytest.raises(kits.KitError, match=message):
        characterise.lumped_run(kit, "tt", "sky130_fd_sc_hd__buf_2", True, 60e-12, 1e-14, tmp_path)


@pytest.mark.parametrize("vdd", [1.8, 1.8000005, 1.7999995])
def test_supply_within_a_microvolt_passes(monkeypatch, tmp_path, vdd):
    kit = kit_supplying(monkeypatch, vdd)
    with pytest.raises(SupplyChecked):
        characterise.lumped_run(kit, "tt", "sky130_fd_sc_hd__buf_2", True, 60e-12, 1e-14, tmp_path)
