import io
import math
import re

import numpy as np
import pytest

from neroma import kits, liberty, ngspice, pending, playback, report, study
from neroma.benches import loop, networks, path, runner
from neroma.parasitics.network import Element, Network
from neroma.sta import paths as sta_paths
from neroma.sta import timing

KIT = kits.load("sky130A")
NAND = "sky130_fd_sc_hd__nand3_1"


def _case(rising=True, corner="tt"):
    [case] = [case for case in path.cases(KIT, corner) if case.rising == rising]
    return case


def _nets(variant="nominal"):
    return [networks.prepare("sky130A", net, variant).network for net in path.NETS]


def test_each_kit_chains_its_buffer_inverter_and_gate_through_the_three_nets():
    for name, cells in (("sky130A", ("buf_2", "inv_8", "nand3_1")), ("ihp-sg13g2", ("buf_4", "inv_1", "nor2_2"))):
        kit = kits.load(name)
        nets = [networks.network_of(name, net) for net in path.NETS]
        chain = path.links(kit, nets)
        assert [networks.short(link.driver) for link in chain] == list(cells)
        assert [networks.short(link.receiver) for link in chain] == [cells[1], cells[2], cells[2]]
        assert [link.net for link in chain] == list(path.NETS)
        # the gate at the 600 um branch drives the last net, and each stage's input is the last one's far end
        assert [link.onward for link in chain] == ["far", "far2", "far"]
        assert [link.input for link in chain] == ["in", chain[0].ends["far"], chain[1].ends["far2"]]
        assert path.sink(kit) == "last/A"


def test_a_fork_without_the_600_um_branch_port_fails():
    fork = Network("fork", [Element("R", "R1", "near", "a", 1.0), Element("R", "R2", "a", "b", 1.0)],
                   ["near", "a", "b"])
    nets = [networks.network_of("sky130A", "long_m2"), fork, networks.network_of("sky130A", "short_m1")]
    with pytest.raises(ValueError, match="none named far2"):
        path.links(KIT, nets)


def test_a_kit_path_of_two_cells_fails(tmp_path):
    text = (kits.HERE / "sky130A.toml").read_text().replace('name = "sky130A"', 'name = "nokit"')
    text = re.sub(r'path = \[[^]]*\]', 'path = ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_8"]', text)
    (tmp_path / "nokit.toml").write_text(text)
    with pytest.raises(kits.KitError, match="not 2 cells"):
        kits.load_file(tmp_path / "nokit.toml")
    text = text.replace('"sky130_fd_sc_hd__inv_8"]', '"sky130_fd_sc_hd__inv_8", "nocell"]')
    (tmp_path / "nokit.toml").write_text(text)
    with pytest.raises(kits.KitError, match="path cell nocell"):
        kits.load_file(tmp_path / "nokit.toml")


def test_deck_loads_every_gate_output_that_ends_the_path():
    case = _case()
    nets = _nets()
    chain = path.links(KIT, nets)
    thresholds = liberty.thresholds(KIT.liberty("tt"))
    deck, ramp = path.deck(KIT, case, chain, nets, "full", 5e-9, thresholds)
    assert ramp == pytest.approx(thresholds.ramp(50e-12, True))
    instances = re.findall(r"^X(\S+) (.*)$", deck, re.MULTILINE)
    cells = {name: words.split()[-1] for name, words in instances}
    assert cells["drv1"].endswith("buf_2") and cells["drv2"].endswith("inv_8") and cells["drv3"].endswith("nand3_1")
    # one gate at the 300 um branch and the last gate carry the 5 fF; the gate at far2 is the third driver
    assert sorted(name for name in cells if name.startswith("g")) == ["g2_1", "g3_1"]
    assert len(re.findall(r"^Cload\S+ \S+ 0 5e-15$", deck, re.MULTILINE)) == 2
    # the nand's side inputs B and C sit at the supply
    assert re.search(r"^Xdrv3 s2_2 vdd vdd ", deck, re.MULTILINE)
    assert re.search(r"^Xnet2 d2 s2_1 s2_2 fork_m2$", deck, re.MULTILINE)
    assert ".save v(d1) v(s1_1) v(d2) v(s2_1) v(s2_2) v(d3) v(s3_1)" in deck


def _vectors(last_crosses=True):
    """Ramps of 100 ps at each node in turn of a rising path on a 1.8 V supply, 100 ps apart."""
    time = np.linspace(0, 2e-9, 2001)
    ramp = lambda start, rising=True: np.clip((time - start) / 100e-12, 0, 1) * 1.8 if rising else \
        1.8 - np.clip((time - start) / 100e-12, 0, 1) * 1.8
    vectors = {"time": time}
    # buffer rises, inverter falls, nand rises
    for index, (node, rising) in enumerate([("d1", True), ("s1_1", True), ("d2", False), ("s2_1", False),
                                            ("s2_2", False), ("d3", True), ("s3_1", True)]):
        vectors[f"v({node})"] = ramp(100e-12 * (index + 1), rising)
    if not last_crosses:
        vectors["v(s3_1)"] = np.zeros_like(time)
    return vectors


def test_figures_by_hand_on_ramps():
    case = _case()
    chain = path.links(KIT, _nets())
    thresholds = liberty.thresholds(KIT.liberty("tt"))
    found = path.figures(KIT, case, chain, _vectors(), thresholds)
    start = loop.input_crossing(thresholds.ramp(50e-12, True), 0.5, True)
    # the 50 % point of the ramp starting at k x 100 ps is k x 100 ps + 50 ps; s3_1 is the seventh
    assert found["delay"] == pytest.approx(750e-12 - start, rel=1e-9)
    # 20 % to 80 % of a 100 ps ramp
    assert found["slew"] == pytest.approx(60e-12, rel=1e-6)
    assert [stage["cell"] for stage in found["stages"]] == pytest.approx([150e-12 - start, 100e-12, 100e-12],
                                                                         rel=1e-9)
    assert [stage["wire"] for stage in found["stages"]] == pytest.approx([100e-12, 200e-12, 100e-12], rel=1e-9)
    assert path.complete(found)


def test_a_path_whose_last_stage_never_crosses_has_no_delay():
    case = _case()
    chain = path.links(KIT, _nets())
    found = path.figures(KIT, case, chain, _vectors(last_crosses=False), liberty.thresholds(KIT.liberty("tt")))
    assert math.isnan(found["delay"]) and math.isnan(found["slew"]) and not path.complete(found)
    assert not math.isnan(found["stages"][1]["wire"])
    full = path.figures(KIT, case, chain, _vectors(), liberty.thresholds(KIT.liberty("tt")))
    made = path.row(case, "last/A", "4", "prima", found, full, 2e-9, 1e-12, "", "folder")
    assert math.isnan(made["path_error_pct"]) and math.isnan(made["delay_ps"])


def test_path_error_against_a_hand_calculation():
    # 823 ps against a full path of 800 ps: 23 / 800 = 2.875 %, and 800 against 823 is 2.7947 %
    assert abs(path.error_pct(823e-12, 800e-12) - 2.875) < 1e-9
    assert abs(path.error_pct(800e-12, 823e-12) - 100 * 23 / 823) < 1e-9
    assert abs(path.error_pct(777e-12, 800e-12) - 2.875) < 1e-9
    assert math.isnan(path.error_pct(math.nan, 800e-12))


def _rows(errors):
    return [{"path_error_pct": error, "model": "prima", "corner": "tt", "edge": edge, "message": ""}
            for error, edge in zip(errors, ["rise", "fall", "rise", "fall"])]


def test_worst_path_error_counts_a_run_without_a_value_as_worst():
    for errors in ([math.nan, 3.0, 7.0], [3.0, 7.0, math.nan], [math.nan, 3.0, 7.0, math.nan]):
        assert math.isnan(report.worst(_rows(errors), "path_error_pct")["path_error_pct"])
    assert report.worst(_rows([3.0, 7.0]), "path_error_pct")["path_error_pct"] == 7.0
    assert report.worst(_rows([7.0, 3.0]), "path_error_pct")["path_error_pct"] == 7.0
    lines = report._path_worst(_rows([math.nan, 3.0, 7.0, math.nan]))
    assert lines == ["* prima: no value at tt rise (no message)"]


def test_sum_of_stages_just_inside_and_past_its_limit():
    assert path.SUM_LIMIT == 0.05
    assert path.sum_agrees(1000.0, 1049.9) and path.sum_agrees(1000.0, 950.1)
    assert not path.sum_agrees(1000.0, 1050.1) and not path.sum_agrees(1000.0, 949.9)
    assert not path.sum_agrees(1000.0, math.nan) and not path.sum_agrees(math.nan, 1000.0)


@pytest.mark.ngspice
def test_path_delay_against_the_sum_of_its_stages_run_alone(tmp_path):
    """The second calculation at sky130A tt: each stage run alone with the path's own input slew; the other edge's
    path delay is beyond the limit, so a swapped edge shows."""
    found = {}
    for rising in (True, False):
        case = _case(rising)
        [full] = path.run_case(KIT, case, tmp_path, methods=())
        found[case.edge] = path.stage_sum(KIT, case, full, tmp_path)
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        assert path.sum_agrees(found[edge]["path_ps"], found[edge]["sum_ps"]), found[edge]
        assert not path.sum_agrees(found[other]["path_ps"], found[edge]["sum_ps"])
        assert [stage["edge"] for stage in found[edge]["stages"]] == [edge, edge, "fall" if edge == "rise" else "rise"]


@pytest.mark.ngspice
def test_path_delay_against_ngspice_own_measurement_of_the_same_run(tmp_path):
    case = _case(False)
    nets = _nets()
    chain = path.links(KIT, nets)
    thresholds = liberty.thresholds(KIT.liberty("tt"))
    deck, ramp = path.deck(KIT, case, chain, nets, "full", 4e-9, thresholds)
    # sky130A thresholds: 50 % delay, 20 % and 80 % slew; the input falls, so the last pin falls too
    measures = ".meas tran arrival when v(s3_1)=0.9 fall=1\n.meas tran buffer when v(d1)=0.9 fall=1\n"
    head, tail = deck.rsplit("\n.end", 1)
    run = loop.bounded(KIT, case, path.watched(chain), head + "\n" + measures + ".end" + tail, tmp_path, False)
    assert run.ok, run.message
    log = (tmp_path / "run.log").read_text()
    said = {name: float(re.search(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE | re.IGNORECASE).group(1))
            for name in ("arrival", "buffer")}
    start = loop.input_crossing(ramp, 0.5, False)
    found = path.figures(KIT, case, chain, run.vectors, thresholds)
    assert abs(found["delay"] - (said["arrival"] - start)) < 1e-3 * found["delay"]
    assert abs(found["stages"][0]["cell"] - (said["buffer"] - start)) < 1e-3 * found["stages"][0]["cell"]


@pytest.mark.ngspice
def test_a_model_whose_far_end_never_switches_is_nan_with_its_message(tmp_path, monkeypatch):
    """short_m1 replaced by a model whose far end is held at ground through 1 ohm: the last pin never crosses."""
    held = ".subckt held near far\nR1 near far 1e6\nR2 far 0 1\n.ends held\n"
    original = path.model_of

    def model_of(kit, case, method, folder):
        if case.net == "short_m1":
            return playback.Playback("prima", "held", held, 1, states=0)
        return original(kit, case, method, folder)

    monkeypatch.setattr(path, "model_of", model_of)
    rows = path.run_case(KIT, _case(), tmp_path, methods=("prima",))
    full, model = rows
    assert full["model"] == "full" and full["path_error_pct"] == 0
    assert math.isnan(model["delay_ps"]) and math.isnan(model["path_error_pct"])
    assert "the last receiver pin never crossed" in model["message"]
    # the first two stages still have their figures
    assert not math.isnan(model["stage2_wire_ps"]) and math.isnan(model["stage3_wire_ps"])


def test_a_model_that_is_missing_on_one_net_is_nan_with_the_net_named(tmp_path, monkeypatch):
    original = path.model_of

    def model_of(kit, case, method, folder):
        if case.net == "fork_m2":
            return playback.Playback("awe", "fork_m2_awe", problem="no AWE order meets its condition")
        return playback.Playback("awe", f"{case.net}_awe", "* text\n", 2, states=2)

    monkeypatch.setattr(path, "model_of", model_of)
    monkeypatch.setattr(path, "bounded", lambda *arguments, **named: ngspice.Run(True, "", tmp_path, _vectors(),
                                                                                 points=100, cpu=1.0))
    monkeypatch.setattr(networks, "drive_resistance", lambda *arguments: 1000.0)
    monkeypatch.setattr(networks, "pin_capacitance", lambda *arguments: 2e-15)
    rows = path.run_case(KIT, _case(), tmp_path, methods=("awe",))
    assert math.isnan(rows[1]["path_error_pct"])
    assert rows[1]["message"] == "no awe model of fork_m2: no AWE order meets its condition"
    assert rows[1]["order"] == "2//2" and rows[1]["folder"] == ""


def test_a_miss_of_the_path_bound_needs_its_row():
    row = {"key": "sky130A/tt/path/buf_2/nand3_1/rise/50ps/last/A", "model": "prima", "role": "path",
           "path_error_pct": "10.01", "delay_share": "0", "slew_share": "0"}
    assert pending.failed(row)
    assert not pending.failed(dict(row, path_error_pct="9.99"))
    assert pending.failed(dict(row, path_error_pct=""))
    problems = pending.check([], [row], set())
    assert problems == [f"{row['key']} misses its bound (path error pct 10.01) and is outside the gated sample with "
                        f"no miss: row"]


def test_bench_prints_the_prima_path_error_of_each_gated_edge(monkeypatch, tmp_path):
    def results(kit, chosen, folder, jobs=None, keep=False, methods=loop.METHODS):
        assert methods == ("prima",) and {case.net for case in chosen} == {path.NET}
        return [{"key": f"{case.key}/last/A", "model": "prima", "role": "path", "path_error_pct": 0.5}
                for case in chosen if case.rising]

    monkeypatch.setattr(runner, "run_all", results)
    monkeypatch.setattr(study, "write_results", lambda rows, where: None)
    monkeypatch.setattr(pending, "read", lambda where=pending.LIST: [])
    out = io.StringIO()
    study.bench_path("sky130A", out=out, corner="ss", folder=tmp_path)
    # the falling edge has no row, so signoff sees no value for it
    assert out.getvalue().splitlines() == ["prima_path_error_pct = 0.5", "prima_path_error_pct = nan"]


def test_a_path_case_belongs_to_the_path_bench():
    case = _case()
    assert runner.bench_of(case) is path
    assert study.sink_roles(case) == {f"{case.key}/last/A": "path"}


def test_expected_edges_and_pins_of_each_kit():
    assert path.expected_edges(KIT) == {"rise": "rise", "fall": "fall"}
    assert path.pins(KIT) == [("buffer/A", "buffer/X", "inverter/A"), ("inverter/A", "inverter/Y", "gate2/A"),
                              ("gate2/A", "gate2/Y", "last/A")]
    ihp = kits.load("ihp-sg13g2")
    assert path.pins(ihp)[2] == ("gate2/A", "gate2/Y", "last/A") and path.expected_edges(ihp)["fall"] == "fall"


def _full_rows(case):
    full = {"delay": 800e-12, "slew": 100e-12,
            "stages": [{"cell": 300e-12, "wire": 50e-12, "slew": 400e-12, "arrival": 0.0} for _ in range(3)]}
    return [path.row(case, "last/A", "", "full", full, full, 2e-9, 1e-12, "", "folder")]


def test_opensta_rows_of_the_path_on_both_edges(tmp_path):
    chosen = path.cases(KIT, "tt")
    played = [row for case in chosen for row in _full_rows(case)]
    rows, said = path.timed(KIT, chosen, played, tmp_path, jobs=2)
    assert len(rows) == 2 * len(timing.CALCULATORS)
    for row in rows:
        if row["model"] in ("sta_ccs_ceff", "sta_prima", "sta_prima_delivered"):
            assert timing.not_launched(row) and math.isnan(row["path_error_pct"])
            continue
        assert not row["message"] and row["role"] == "path" and row["window_ns"] == ""
        stages = sum(row[f"stage{index}_{name}_ps"] for index in (1, 2, 3) for name in ("cell", "wire"))
        assert abs(stages - row["delay_ps"]) < 1e-6 * row["delay_ps"]
        # a rising input arrives later at the last pin than a falling one on this path of sky130A
        assert row["path_error_pct"] == pytest.approx(abs(row["delay_ps"] - 800) / 800 * 100)
    delays = {(row["model"], row["edge"]): row["delay_ps"] for row in rows if not row["message"]}
    assert all(delays[(model, "rise")] > delays[(model, "fall")] for model, _ in delays)
    assert said[0].startswith("* 3 OpenSTA processes timed the path of sky130A at 1 corners")
    assert not list(tmp_path.rglob("path.spef"))


def test_a_crashed_opensta_path_is_nan_with_the_signal(tmp_path, monkeypatch):
    chosen = path.cases(KIT, "tt")
    played = [row for case in chosen for row in _full_rows(case)]
    monkeypatch.setattr(sta_paths, "run", lambda liberty_file, calculator, *arguments: sta_paths.PathTiming(
        calculator, "last/A", None, None, f"OpenSTA {calculator} was killed by SIGSEGV on the path"))
    rows, said = path.timed(KIT, chosen, played, tmp_path, calculators=("arnoldi",))
    assert [row["message"] for row in rows] == ["OpenSTA arnoldi was killed by SIGSEGV on the path"] * 2
    assert all(math.isnan(row["path_error_pct"]) for row in rows)
    assert "* tt arnoldi: OpenSTA arnoldi was killed by SIGSEGV on the path" in said


def test_opensta_without_a_full_row_fails(tmp_path):
    from neroma.sta.annotation import StaError

    with pytest.raises(StaError, match="no full-net row"):
        path.timed(KIT, path.cases(KIT, "tt"), [], tmp_path, calculators=("arnoldi",))


def test_report_path_section_lists_methods_and_the_stage_split():
    case = _case()
    rows = _full_rows(case) + [dict(_full_rows(case)[0], model="prima", delay_ps=808.0, path_error_pct=1.0),
                               dict(_full_rows(case)[0], model="sta_prima", delay_ps=math.nan,
                                    path_error_pct=math.nan, message=timing.fallback_reason(KIT.liberty("tt")))]
    lines = report.path_lines(rows, "sky130A", ["buf_2", "inv_8", "nand3_1"], path.NETS)
    assert "| full | 800.00 |  | not run |  |" in lines
    assert "| prima | 808.00 | 1 | not run |  |" in lines
    assert not any(line.startswith("| sta_prima") for line in lines)
    assert "| 1: buf_2 into `long_m2` | 300.0 | 50.0 | 400.0 | not run | not run | not run |" in lines
    assert "* prima: worst 1 % at tt rise" in lines
