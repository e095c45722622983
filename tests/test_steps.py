import math

import pytest

from neroma import cli, kits, liberty, steps
from neroma.benches import loop, networks, stage

KIT = kits.load("sky130A")
BUF, NAND = "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__nand3_1"


def test_rule_on_each_side_of_the_window_where_window_over_n_is_the_floor():
    edge = loop.STEP_POINTS * loop.STEP_FLOOR
    assert loop.max_step(edge * 0.999) == loop.STEP_FLOOR
    assert loop.max_step(edge * 1.001) == pytest.approx(loop.STEP_FLOOR * 1.001, rel=1e-9, abs=0)
    assert loop.max_step(edge * 1.001) > loop.STEP_FLOOR
    assert loop.max_step(27e-9, 5000) == pytest.approx(5.4e-12, rel=1e-9, abs=0)
    assert loop.max_step(27e-9, None) == loop.STEP_FLOOR


@pytest.mark.parametrize("points", [0, -5])
def test_rule_of_no_points_is_refused(points):
    with pytest.raises(ValueError, match="step rule"):
        loop.max_step(1e-9, points)


def test_deck_steps_at_the_rule(monkeypatch):
    monkeypatch.setattr(networks, "pin_capacitance", lambda kit, corner, cell, folder: 2e-15)
    case = loop.Case("sky130A", "tt", "long_m2", BUF, NAND, True, 50e-12)
    prepared = networks.prepare("sky130A", "long_m2")
    thresholds = liberty.thresholds(KIT.liberty("tt"))
    ruled, _ = stage.deck(KIT, case, prepared, "full", 20e-9, thresholds, points=2000)
    fixed, _ = stage.deck(KIT, case, prepared, "full", 20e-9, thresholds, points=None)
    assert ".tran 1e-11 2e-08 0 1e-11" in ruled
    assert ".tran 1e-12 2e-08 0 1e-12" in fixed


def _reference(key, delay=100.0, slew=50.0, glitch=math.nan, role="receiver", cpu=1.0, points=100):
    return {"key": key, "case": key.rsplit("/", 1)[0], "role": role, "delay_ps": delay, "slew_ps": slew,
            "glitch_mv": glitch, "window_ns": 2.0, "step_ps": 1.0, "points": points, "cpu_s": cpu}


def test_deviation_just_inside_and_just_past_the_agreement():
    # at 100 ps the bound is 5 ps, so 0.01 of it is 0.05 ps; at 20 ps the floor of 2 ps gives 0.02 ps
    fixed = {"a/x": _reference("a/x", 100.0, 20.0), "b/v": _reference("b/v", role="victim", glitch=30.0)}
    inside = {"a/x": _reference("a/x", 100.049, 20.0199), "b/v": _reference("b/v", role="victim", glitch=30.099)}
    past = {"a/x": _reference("a/x", 100.051, 20.0201), "b/v": _reference("b/v", role="victim", glitch=29.899)}
    met = steps.summary(steps.deviations(fixed, inside), fixed, inside)
    assert met["meets"]
    assert met["worst"]["delay"][0] == pytest.approx(0.049 / 5, rel=1e-6, abs=0)
    assert met["worst"]["slew"][0] == pytest.approx(0.0199 / 2, rel=1e-6, abs=0)
    assert met["worst"]["glitch_mv"][0] == pytest.approx(0.099, rel=1e-6, abs=0)
    missed = steps.summary(steps.deviations(fixed, past), fixed, past)
    assert not missed["meets"]
    assert [verdict for _, _, verdict in missed["worst"].values()] == [False, False, False]


def test_a_glitch_exactly_at_its_agreement_meets_it():
    fixed = {"b/v": _reference("b/v", role="victim", glitch=0.0)}
    for glitch, meets in ((0.1, True), (-0.1, True), (0.1000001, False)):
        rule = {"b/v": _reference("b/v", role="victim", glitch=glitch)}
        assert steps.summary(steps.deviations(fixed, rule), fixed, rule)["meets"] is meets


def test_each_figure_alone_past_its_agreement_fails_the_rule():
    fixed = {"a/x": _reference("a/x"), "b/v": _reference("b/v", role="victim", glitch=30.0)}
    for moved in ({"a/x": _reference("a/x", delay=100.06)}, {"a/x": _reference("a/x", slew=50.06)},
                  {"b/v": _reference("b/v", role="victim", glitch=30.2)}):
        rule = dict(fixed, **moved)
        assert not steps.summary(steps.deviations(fixed, rule), fixed, rule)["meets"]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_port_of_unequal_deviations_in_both_orders(order):
    keys = ["a/x", "b/x", "c/x"][::order]
    fixed = {key: _reference(key) for key in keys}
    rule = {key: _reference(key, delay=100.0 + shift) for key, shift in zip(keys, (0.01, 0.04, 0.02)[::order])}
    worst = steps.summary(steps.deviations(fixed, rule), fixed, rule)["worst"]["delay"]
    assert worst[1] == "b/x" and worst[0] == pytest.approx(0.008, rel=1e-6, abs=0)


@pytest.mark.parametrize("where", [0, -1])
def test_a_figure_missing_at_the_rule_is_the_worst_first_or_last(where):
    keys = ["a/x", "b/x", "c/x"]
    fixed = {key: _reference(key) for key in keys}
    rule = {key: _reference(key, delay=100.001) for key in keys}
    rule[keys[where]] = _reference(keys[where], delay=math.nan)
    found = steps.summary(steps.deviations(fixed, rule), fixed, rule)
    assert math.isnan(found["worst"]["delay"][0]) and found["worst"]["delay"][1] == keys[where]
    assert not found["meets"]


def test_ports_that_only_one_side_ran_are_an_error():
    fixed = {"a/x": _reference("a/x"), "b/x": _reference("b/x")}
    with pytest.raises(steps.StepStudyError, match="different ports"):
        steps.deviations(fixed, {"a/x": _reference("a/x")})
    with pytest.raises(steps.StepStudyError, match="victim"):
        steps.deviations({"a/x": _reference("a/x")}, {"a/x": _reference("a/x", role="victim")})


def test_two_full_rows_of_one_port_are_an_error():
    row = {"model": "full", "key": "a/x", "sink": "x", "role": "receiver", "full_delay_ps": 1.0, "full_slew_ps": 1.0,
           "full_glitch_mv": math.nan, "window_ns": 1.0, "step_ps": 1.0, "points": 10, "cpu_s": 0.5}
    assert list(steps.reference_rows([row, dict(row, model="prima")])) == ["a/x"]
    with pytest.raises(steps.StepStudyError, match="two full-net rows"):
        steps.reference_rows([row, row])


def test_cpu_and_points_count_each_case_once():
    # a fork's two ports come from one run
    rows = {"f/far1": _reference("f/far1", cpu=2.0, points=300), "f/far2": _reference("f/far2", cpu=2.0, points=300),
            "g/far": _reference("g/far", cpu=0.5, points=50)}
    found = steps.summary(steps.deviations(rows, rows), rows, rows)
    assert found["cpu_s"] == pytest.approx(2.5, rel=1e-9, abs=0) and found["points"] == 350


def test_largest_step_that_meets_is_chosen():
    summaries = {5000: {"meets": True}, 2000: {"meets": True}, 1000: {"meets": False}, 500: {"meets": True}}
    assert steps.chosen(summaries) == 500
    assert steps.chosen({5000: {"meets": False}}) is None


def test_study_table_names_its_command_commit_and_choice():
    fixed = {"a/x": _reference("a/x", cpu=4.0, points=4000)}
    rule = {"a/x": _reference("a/x", delay=100.01, cpu=1.0, points=900)}
    summaries = {2000: steps.summary(steps.deviations(fixed, rule), fixed, rule)}
    text = "\n".join(steps.lines(summaries, "neroma steps --run x", "abc1234", 12.0))
    assert "`neroma steps --run x` at commit abc1234" in text
    assert "| 2000 | 0.002 | 0 | no value | yes | 900 | 1 | 4.00x |" in text
    assert "Chosen: N = 2000." in text


def test_no_rule_to_study_is_refused(capsys):
    assert cli.main(["steps", "--points", "0", "--kit", "sky130A", "--corner", "tt"]) == 2
    assert "one point a window or more" in capsys.readouterr().err


@pytest.mark.ngspice
def test_one_stage_at_the_rule_and_at_the_fixed_step(monkeypatch, tmp_path):
    # sky130A ss, nand3_1 into top_long: a window of tens of ns, where the rule steps several ps
    monkeypatch.setattr(networks, "pin_capacitance", lambda kit, corner, cell, folder: 2e-15)
    monkeypatch.setattr(networks, "drive_resistance", lambda kit, corner, cell, folder: 4000.0)
    case = loop.Case("sky130A", "ss", "top_long", NAND, NAND, True, 50e-12, "hrhc")
    fixed = stage.run_case(KIT, case, tmp_path / "fixed", methods=(), points=None)
    ruled = stage.run_case(KIT, case, tmp_path / "rule", methods=())
    assert fixed[0]["step_ps"] == 1.0 and ruled[0]["step_ps"] > 2.0
    assert ruled[0]["points"] < fixed[0]["points"] / 2
    for figure in ("full_delay_ps", "full_slew_ps"):
        assert loop.share(ruled[0][figure] * 1e-12, fixed[0][figure] * 1e-12) <= steps.SHARE_AGREEMENT


def test_steps_csv_holds_every_rule_and_port(tmp_path):
    figures = {None: {"a/x": _reference("a/x")}, 3000: {"a/x": _reference("a/x", delay=100.123456789)}}
    steps.write_csv(figures, tmp_path / "steps.csv")
    lines = (tmp_path / "steps.csv").read_text().splitlines()
    assert lines[0] == ",".join(steps.COLUMNS)
    assert lines[1].startswith("fixed,a/x,receiver,100,") and lines[2].startswith("3000,a/x,receiver,100.123457,")
