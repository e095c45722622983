import collections
import dataclasses
import math

import pytest

from neroma import kits
from neroma.benches import bus, loop, networks, stage
from neroma.sta import bench, timing
from neroma.sta.annotation import StaError

SKY = kits.load("sky130A")
BUF, INV, NAND = "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__nand3_1"


def full_rows(cases, delay=300.0, slew=200.0):
    """Full-net rows of every receiver port of the cases, as run_all gives them."""
    rows = []
    for case in cases:
        network = networks.prepare(case.kit, case.net, case.variant).network
        if case.victim:
            ports = dict(zip(bus.roles(network), ("aggressor", "victim")))
        else:
            ports = dict.fromkeys(network.receivers, "receiver")
        for port, role in ports.items():
            rows.append({"key": f"{case.key}/{port}", "model": "full", "role": role, "full_delay_ps": delay,
                         "full_slew_ps": slew})
    return rows


class Fake:
    """timing.run in place of OpenSTA: each pin's arrival and transition differ by pin, edge and calculator, and
    the stages named in crashed have no figures."""

    def __init__(self, crashed=(), warnings=None, unreached=()):
        self.crashed, self.calls, self.warnings = set(crashed), [], warnings or collections.Counter()
        self.unreached = set(unreached)

    def __call__(self, liberty, calculator, stages, folder):
        self.calls.append((str(liberty), calculator, [stage.module for stage in stages],
                           [stage.order for stage in stages]))
        outcomes = {}
        for stage_ in stages:
            if stage_.module in self.crashed:
                outcomes[stage_.module] = timing.Outcome(None, "killed by SIGSEGV alone", True)
                continue
            figures = {}
            for index, pin in enumerate(stage_.pins):
                for edge, offset in (("rise", 0.0), ("fall", 7.0)):
                    # the driver pin first, then the receiver pins, each later
                    figures[(pin, edge)] = ((100.0 + 20 * index + offset) * 1e-12, (40.0 + index + offset) * 1e-12)
                    if pin in self.unreached:
                        # sta prints INF at a pin that no path reaches, which the runner keeps as nan
                        figures[(pin, edge)] = (math.nan, math.nan)
            outcomes[stage_.module] = timing.Outcome(figures)
        return timing.Timing(calculator, outcomes, 1, 0, collections.Counter(self.warnings))


def single(driver=BUF, corner="tt", net="long_m2"):
    return loop.cases(SKY, corner, [net], driver, [NAND])


def test_a_buffer_reads_the_receiver_pin_at_its_own_edge(monkeypatch, tmp_path):
    fake = Fake()
    monkeypatch.setattr(timing, "run", fake)
    chosen = single()
    rows, summary = bench.run(SKY, chosen, full_rows(chosen), tmp_path)
    elmore = {row["edge"]: row for row in rows if row["model"] == "sta_dmp_ceff_elmore"}
    # drv/X is pin 0 and r1/A pin 1; a buffer's output rises with its input
    assert elmore["rise"]["delay_ps"] == pytest.approx(120.0)
    assert elmore["rise"]["wire_delay_ps"] == pytest.approx(20.0)
    assert elmore["rise"]["slew_out_ps"] == pytest.approx(41.0)
    assert elmore["fall"]["delay_ps"] == pytest.approx(127.0)
    assert elmore["fall"]["slew_out_ps"] == pytest.approx(48.0)
    # against the full net's 300 ps and 200 ps: |120 - 300| / 15
    assert elmore["rise"]["delay_share"] == pytest.approx(12.0)
    assert elmore["rise"]["slew_share"] == pytest.approx(159.0 / 10)
    # the calculators run in a pool, so they may start in any order
    assert sorted(call[1] for call in fake.calls) == ["arnoldi", "dmp_ceff_elmore", "dmp_ceff_two_pole"]
    assert summary.processes == 3 and summary.retries == 0
    # the written netlist and SPEF are gone unless kept
    assert not list(tmp_path.rglob("*.spef")) and not list(tmp_path.rglob("*.v"))


def test_an_inverter_reads_the_opposite_edge(monkeypatch, tmp_path):
    monkeypatch.setattr(timing, "run", Fake())
    chosen = single(INV)
    rows, _ = bench.run(SKY, chosen, full_rows(chosen), tmp_path)
    elmore = {row["edge"]: row for row in rows if row["model"] == "sta_arnoldi"}
    # the input rises, so the receiver pin falls
    assert elmore["rise"]["delay_ps"] == pytest.approx(127.0)
    assert elmore["fall"]["delay_ps"] == pytest.approx(120.0)


def test_fallback_rows_name_it_and_have_no_figure(monkeypatch, tmp_path):
    monkeypatch.setattr(timing, "run", Fake())
    chosen = single()
    rows, summary = bench.run(SKY, chosen, full_rows(chosen), tmp_path)
    for calculator in ("ccs_ceff", "prima", "prima_delivered"):
        chosen_rows = [row for row in rows if row["model"] == f"sta_{calculator}"]
        assert len(chosen_rows) == 2
        for row in chosen_rows:
            assert math.isnan(row["delay_ps"]) and math.isnan(row["delay_share"])
            assert row["message"].startswith("not launched: sky130_fd_sc_hd__tt_025C_1v80.lib has no "
                                             "output_current_rise or output_current_fall")
            assert row["order"] == "" and timing.not_launched(row)
    assert set(summary.fallback["tt"]) == {"ccs_ceff", "prima", "prima_delivered"}
    assert ("* sta_ccs_ceff, sta_prima, sta_prima_delivered not launched at tt: the corner's Liberty has no "
            "output_current_rise or output_current_fall tables, so OpenSTA would time them as dmp_ceff_elmore "
            "without a message, and their rows name the fallback") in bench.lines(summary)
    assert "* no warning on reading sky130_fd_sc_hd__tt_025C_1v80.lib" in bench.lines(summary)


def test_current_source_tables_launch_prima_at_the_delivered_order(monkeypatch, tmp_path):
    fake = Fake()
    monkeypatch.setattr(timing, "run", fake)
    monkeypatch.setattr(timing, "current_tables", lambda liberty: True)
    chosen = single()
    rows, _ = bench.run(SKY, chosen, full_rows(chosen), tmp_path)
    order = networks.prepare("sky130A", "long_m2", "nominal").order
    calls = {call[1]: call[3] for call in fake.calls}
    assert sorted(calls) == sorted(timing.CALCULATORS)
    assert calls["prima_delivered"] == [order] and calls["prima"] == [None]
    assert {row["order"] for row in rows if row["model"] == "sta_prima_delivered"} == {order}
    assert all(not math.isnan(row["delay_ps"]) for row in rows)


def test_a_crashed_stage_has_nan_rows_with_its_reason(monkeypatch, tmp_path):
    monkeypatch.setattr(timing, "run", Fake(crashed={"stage1"}))
    chosen = single(net="long_m2") + single(net="short_m1")
    rows, _ = bench.run(SKY, chosen, full_rows(chosen), tmp_path)
    short = [row for row in rows if row["net"] == "short_m1" and row["model"] == "sta_arnoldi"]
    assert len(short) == 2
    for row in short:
        assert math.isnan(row["delay_ps"]) and row["message"] == "killed by SIGSEGV alone" and row["folder"] == ""
    assert all(not math.isnan(row["delay_ps"]) for row in rows
               if row["net"] == "long_m2" and row["model"] == "sta_arnoldi")


def test_a_bus_has_the_aggressor_row_of_each_victim_state(monkeypatch, tmp_path):
    fake = Fake()
    monkeypatch.setattr(timing, "run", fake)
    chosen = bus.cases(SKY, "tt", ["bus2_m2"], BUF, [NAND])
    rows, summary = bench.run(SKY, chosen, full_rows(chosen), tmp_path)
    elmore = [row for row in rows if row["model"] == "sta_dmp_ceff_elmore"]
    assert len(chosen) == 4 and len(elmore) == 4
    assert {row["role"] for row in elmore} == {"aggressor"}
    assert {(row["edge"], row["victim"]) for row in elmore} == {(edge, state) for edge in ("rise", "fall")
                                                                for state in ("low", "high")}
    # one stage for both edges and both victim states, with the aggressor's driver and receiver pins
    [item] = summary.written["tt"]
    assert item.stage.pins == ("agg/X", "r1/A")
    assert len(fake.calls[0][2]) == 1


def test_one_stage_per_net_driver_receiver_and_slew_at_each_corner(monkeypatch, tmp_path):
    fake = Fake()
    monkeypatch.setattr(timing, "run", fake)
    chosen = single() + single(INV) + single(corner="ss") + loop.cases(SKY, "tt", ["long_m2"], BUF, [NAND],
                                                                       (100e-12,))
    rows, summary = bench.run(SKY, chosen, full_rows(chosen), tmp_path)
    assert {corner: len(items) for corner, items in summary.written.items()} == {"tt": 3, "ss": 1}
    assert [item.stage.transition for item in summary.written["tt"]] == [50e-12, 50e-12, 100e-12]
    assert len(rows) == len(chosen) * len(timing.CALCULATORS)
    assert {call[0] for call in fake.calls} == {str(SKY.liberty("tt")), str(SKY.liberty("ss"))}


def test_a_case_without_a_full_net_row_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(timing, "run", Fake())
    chosen = single()
    with pytest.raises(StaError, match="no full-net row of sky130A/tt/long_m2/buf_2/nand3_1/fall/50ps/far"):
        bench.run(SKY, chosen, full_rows(chosen[:1]), tmp_path)


def test_liberty_warnings_are_kept_once_per_file(monkeypatch, tmp_path):
    monkeypatch.setattr(timing, "run", Fake(warnings={"Warning 1: cell x has no area.": 2}))
    chosen = single() + single(corner="ss")
    _, summary = bench.run(SKY, chosen, full_rows(chosen), tmp_path)
    # three calculators read each Liberty, and each file's warnings are counted as one process printed them
    assert summary.kit_warnings == {str(SKY.liberty(corner)): {"Warning 1: cell x has no area.": 2}
                                    for corner in ("tt", "ss")}
    said = bench.lines(summary)
    assert ("* the kit's Liberty sky130_fd_sc_hd__tt_025C_1v80.lib drew 2 warnings on its read: Warning 1: cell x "
            "has no area. (2)") in said


def summary_of(pairs):
    """A Summary of one stage per (growth, wire) pair of two_pole figures, in ps."""
    written, outcomes = [], {}
    for number, (growth, wire) in enumerate(pairs):
        module = f"stage{number}"
        item = bench.Written(timing.Stage(module, None, None, 50e-12, ("drv/X", "r1/A")), [], {"far": ("drv/X", "r1/A")})
        written.append(item)
        outcomes[module] = timing.Outcome({("drv/X", edge): (100e-12, 40e-12) for edge in timing.EDGES}
                                          | {("r1/A", edge): ((100 + wire) * 1e-12, (40 + growth) * 1e-12)
                                             for edge in timing.EDGES})
    found = timing.Timing("dmp_ceff_two_pole", outcomes, 1, 0, collections.Counter())
    return bench.Summary("sky130A", timings={("tt", "dmp_ceff_two_pole"): found}, written={"tt": written})


def test_wire_lines_count_kept_transitions_and_take_the_largest_in_either_order():
    pairs = [(0.0, 30.0), (0.099, 0.05), (0.1001, 12.0), (8.5, 0.0)]
    for ordered in (pairs, pairs[::-1]):
        [line] = bench.wire_lines(summary_of(ordered))
        # 0.0 and 0.099 ps keep the transition, 0.1001 ps does not; 0.05 and 0.0 ps are no wire delay
        assert line == ("* sta_dmp_ceff_two_pole: of 8 sink edges, 4 keep the driver pin's transition and 4 have no "
                        "wire delay, each within 0.1 ps; the largest growth of the transition along the wire is "
                        "8.5 ps and the largest wire delay 30 ps")


def test_crash_lines_count_retries_and_stages_without_figures():
    found = timing.Timing("arnoldi", {"stage0": timing.Outcome(None, "killed", True),
                                      "stage1": timing.Outcome({}, "timed alone", True)}, 4, 2, collections.Counter())
    summary = bench.Summary("sky130A", timings={("tt", "arnoldi"): found}, written={"tt": []})
    said = bench.lines(summary)
    assert said[0] == "* 4 OpenSTA processes over 0 stages at 1 corners, 2 of them a stage timed alone after a crash"
    assert "* tt arnoldi: 2 stages retried alone, 1 of them crashed alone too and have no figures" in said


def test_prima_at_a_net_delivered_as_itself_has_no_order_to_set(monkeypatch, tmp_path):
    fake = Fake()
    monkeypatch.setattr(timing, "run", fake)
    monkeypatch.setattr(timing, "current_tables", lambda liberty: True)
    real = networks.prepare
    monkeypatch.setattr(networks, "prepare", lambda kit, net, variant="nominal": dataclasses.replace(
        real(kit, net, variant), model=None))
    chosen = single()
    rows, _ = bench.run(SKY, chosen, full_rows(chosen), tmp_path)
    delivered = [row for row in rows if row["model"] == "sta_prima_delivered"]
    assert delivered and all(row["message"] == "Neroma delivers this net as itself, so it has no PRIMA order to set"
                             for row in delivered)
    assert {call[1]: call[2] for call in fake.calls}["prima_delivered"] == []


def test_a_pin_that_no_path_reaches_has_a_nan_row_that_says_so(monkeypatch, tmp_path):
    monkeypatch.setattr(timing, "run", Fake(unreached={"r1/A"}))
    chosen = single()
    rows, _ = bench.run(SKY, chosen, full_rows(chosen), tmp_path)
    for row in rows:
        if not timing.not_launched(row):
            assert math.isnan(row["delay_ps"]) and math.isnan(row["delay_share"])
            assert row["message"] == "OpenSTA found no arrival or transition at the pin"


@pytest.mark.ngspice
def test_openstas_figures_of_each_edge_against_the_full_net(tmp_path):
    """A second simulation: OpenSTA's delay and transition at the far end of long_m2 under dmp_ceff_elmore against
    the full net's ngspice run of the same stage, close enough on each edge that the other edge's figure, or twice
    the figure, would fall outside."""
    chosen = single()
    played = [row for case in chosen for row in stage.run_case(SKY, case, tmp_path / "runs", methods=())]
    rows, summary = bench.run(SKY, chosen, played, tmp_path / "sta", jobs=2)
    assert summary.processes == 3 and summary.retries == 0
    timed = {row["edge"]: row for row in rows if row["model"] == "sta_dmp_ceff_elmore"}
    full = {row["edge"]: row for row in played}
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        for figure, limit in (("delay_ps", 0.1), ("slew_out_ps", 0.2)):
            reference = full[edge][figure]
            assert abs(timed[edge][figure] - reference) <= limit * reference
            # the other edge's figure and a factor of 2 each miss by more than the limit
            assert abs(full[other][figure] - reference) > 2 * limit * reference
            assert abs(2 * timed[edge][figure] - reference) > limit * reference
