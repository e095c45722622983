import math
import re

import numpy as np
import pytest

from neroma import kits, measure, ngspice, passivity, pending, report, study
from neroma.benches import bus, loop, networks, runner
from neroma.parasitics import spice
from neroma.parasitics.network import Element, Network, NetworkError
from neroma.reduction import elmore

FEMTO = 1e-15
KIT = kits.load("sky130A")
BUF, INV, NAND = "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__nand3_1"


def pair(segments=2, resistance=100.0, ground=1 * FEMTO, coupling=2 * FEMTO, nets=(2, 2)):
    """Two parallel wires of equal segments, each node coupled to its neighbour on the other wire."""
    elements = []
    for wire in ("a", "v"):
        nodes = [f"{wire}_near"] + [f"{wire}{k}" for k in range(1, segments)] + [f"{wire}_far"]
        for k in range(segments):
            elements.append(Element("R", f"R{wire}{k}", nodes[k], nodes[k + 1], resistance))
        elements += [Element("C", f"C{wire}{k}", node, "0", ground) for k, node in enumerate(nodes)]
    for k in range(segments + 1):
        first = "a_near" if k == 0 else "a_far" if k == segments else f"a{k}"
        second = "v_near" if k == 0 else "v_far" if k == segments else f"v{k}"
        elements.append(Element("C", f"Cc{k}", first, second, coupling))
    return Network("pair", elements, ["a_near", "a_far", "v_near", "v_far"], "pair", nets=nets)


# glitch measurement

def test_glitch_takes_the_larger_excursion_in_either_order():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    up_first = np.array([0.0, 0.2, 0.0, -0.1, 0.0])
    down_first = np.array([0.0, -0.3, 0.0, 0.2, 0.0])
    assert measure.glitch(time, up_first, 0.0) == pytest.approx(0.2)
    assert measure.glitch(time, up_first[::-1], 0.0) == pytest.approx(0.2)
    assert measure.glitch(time, down_first, 0.0) == pytest.approx(-0.3)
    assert measure.glitch(time, down_first[::-1], 0.0) == pytest.approx(-0.3)


def test_glitch_is_measured_from_the_rail_given():
    time = np.array([0.0, 1.0, 2.0])
    wave = np.array([1.8, 1.95, 1.7])
    assert measure.glitch(time, wave, 1.8) == pytest.approx(0.15)
    # the same wave against the other rail is a swing, not a glitch
    assert measure.glitch(time, wave, 0.0) == pytest.approx(1.95)


def test_glitch_ignores_what_comes_before_its_start():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.5, 0.0, 0.1, 0.0])
    assert measure.glitch(time, wave, 0.0) == pytest.approx(0.5)
    assert measure.glitch(time, wave, 0.0, after=1.0) == pytest.approx(0.1)


@pytest.mark.parametrize("time, wave, after", [
    ([0.0, 1.0], [0.0, math.nan], -math.inf),
    ([0.0, 1.0], [0.0, 0.1], 2.0),
])
def test_glitch_without_a_sample_to_judge_is_nan(time, wave, after):
    assert math.isnan(measure.glitch(time, wave, 0.0, after))


@pytest.mark.parametrize("time, wave", [([], []), ([0.0, 1.0], [0.0]), ([1.0, 0.0], [0.0, 0.1])])
def test_glitch_of_a_garbled_waveform_fails(time, wave):
    with pytest.raises(ValueError):
        measure.glitch(time, wave, 0.0)


@pytest.mark.ngspice
@pytest.mark.parametrize("rail, rising", [(0.0, True), (1.0, True), (1.0, False)])
def test_glitch_of_a_victim_coupled_to_an_ideal_ramp_matches_the_hand_calculation(tmp_path, rail, rising):
    """A ramp of slope k through Cc into R to the rail, with Cg to ground: v - rail = R Cc k (1 - exp(-t / tau)),
    tau = R (Cc + Cg), has its peak where the ramp ends."""
    resistance, coupling, ground, ramp, swing = 2e3, 20 * FEMTO, 30 * FEMTO, 200e-12, 1.2
    slope = swing / ramp * (1 if rising else -1)
    tau = resistance * (coupling + ground)
    expected = resistance * coupling * slope * (1 - math.exp(-ramp / tau))
    start, end = (0.0, swing) if rising else (swing, 0.0)
    deck = "\n".join(["* coupled victim", f"Vagg agg 0 PWL(0 {start} 10p {start} {10e-12 + ramp} {end})",
                      f"Vrail rail 0 {rail}", f"Rhold victim rail {resistance}", f"Cc agg victim {coupling}",
                      f"Cg victim 0 {ground}", ".options reltol=1e-6", ".tran 0.1p 1n 0 0.1p", ".save v(victim)",
                      ".end"])
    run = ngspice.run(deck, tmp_path)
    assert run.ok, run.message
    found = measure.glitch(run.vectors["time"], run.vectors["v(victim)"], rail)
    assert found == pytest.approx(expected, rel=0.02)
    assert abs(expected) > 0.1


# networks of several nets

def test_nets_share_out_the_ports_driver_first():
    network = pair().check()
    assert network.groups == [["a_near", "a_far"], ["v_near", "v_far"]]
    assert network.drivers == ["a_near", "v_near"]
    assert network.receivers == ["a_far", "v_far"]


def test_a_bus_read_as_one_net_names_the_ports_without_a_path():
    with pytest.raises(NetworkError, match="a_near and v_near have no resistor path.*names its nets' ports"):
        pair(nets=()).check()


@pytest.mark.parametrize("nets, words", [((2, 1), "do not share out the 4 ports"), ((4, 0), "do not share out"),
                                         ((1, 3), "ports a_far and v_near have no resistor path")])
def test_nets_that_do_not_fit_the_ports_fail(nets, words):
    # (1, 3) makes a_far the driver of a net that holds v_near and v_far
    with pytest.raises(NetworkError, match=words):
        pair(nets=nets).check()


def test_nets_joined_by_a_resistor_fail():
    network = pair()
    network.elements.append(Element("R", "Rshort", "a1", "v1", 10.0, 99))
    with pytest.raises(NetworkError, match="a_near and v_near drive separate nets but a resistor path joins them"):
        network.check()


def test_a_victim_wire_without_its_resistor_fails():
    network = pair()
    network.elements = [element for element in network.elements if element.name != "Rv1"]
    with pytest.raises(NetworkError, match="v_near and v_far have no resistor path"):
        network.check()


def test_the_reader_takes_the_nets_of_a_bus():
    text = spice.write(pair())
    assert spice.parse(text, "pair.spice", nets=(2, 2)).groups[1] == ["v_near", "v_far"]
    with pytest.raises(NetworkError, match="no resistor path"):
        spice.parse(text, "pair.spice")


# elmore on a bus

def test_elmore_grounds_the_coupling_and_keeps_each_net_to_itself():
    # two segments of 100 ohm: T_D = R (C_mid + C_far) + R C_far, every node 1 fF to ground and 2 fF coupled
    network = pair()
    node = 1 * FEMTO + 2 * FEMTO
    pin = 0.5 * FEMTO
    found = elmore.delays(network, {"a_far": pin, "v_far": 2 * pin})
    assert found["a_far"] == pytest.approx(100 * (2 * node + pin) + 100 * (node + pin), rel=1e-12, abs=0)
    assert found["v_far"] == pytest.approx(100 * (2 * node + 2 * pin) + 100 * (node + 2 * pin), rel=1e-12, abs=0)
    built = elmore.model(network, {"a_far": pin, "v_far": 2 * pin})
    assert built.loads == pytest.approx({"a_near": 3 * node + pin, "v_near": 3 * node + 2 * pin}, rel=1e-12)
    assert built.followers == {"a_far": "a_near", "v_far": "v_near"}
    record = passivity.check_elmore(built)
    assert record.passed and "driver ports only" in record.lines()[-1]
    built.loads["v_near"] = -1 * FEMTO
    assert not passivity.check_elmore(built).passed


@pytest.mark.ngspice
def test_elmore_bus_victim_stays_at_its_rail_when_the_aggressor_steps(tmp_path):
    built = elmore.model(pair(), {"a_far": 0.5 * FEMTO, "v_far": 0.5 * FEMTO})
    text = elmore.subcircuit(built, "pair_elmore")
    deck = "\n".join(["* elmore bus step", text, "Xm an af vn vf pair_elmore", "Va an 0 PWL(0 0 1e-15 1)",
                      "Vv vn 0 0", ".tran 1e-15 20e-12 0 1e-15", ".save v(af) v(vf)", ".end"])
    run = ngspice.run(deck, tmp_path)
    assert run.ok, run.message
    assert np.max(np.abs(run.vectors["v(vf)"])) == 0.0
    assert run.vectors["v(af)"][-1] > 0.99


# bench levels and roles

@pytest.mark.parametrize("cell, victim, level", [(BUF, "low", 0.0), (BUF, "high", 1.8), (INV, "low", 1.8),
                                                 (INV, "high", 0.0), (NAND, "low", 1.8)])
def test_quiet_input_holds_the_victim_at_its_rail(cell, victim, level):
    case = loop.Case("sky130A", "tt", "bus2_m2", cell, NAND, True, 50e-12, victim=victim)
    assert bus.quiet_input(KIT, case) == level
    assert bus.rail(KIT, case) == (1.8 if victim == "high" else 0.0)


def test_a_victim_state_that_is_neither_rail_fails():
    case = loop.Case("sky130A", "tt", "bus2_m2", BUF, NAND, True, 50e-12, victim="middle")
    with pytest.raises(ValueError, match="victim state 'middle'"):
        bus.rail(KIT, case)


def test_bus_roles_need_two_nets_of_two_ports():
    assert bus.roles(pair()) == ("a_far", "v_far")
    with pytest.raises(loop.ReferenceFailed, match="not nets of 4 ports"):
        bus.roles(pair(nets=()))


def test_bus_case_keys_name_the_victim_state():
    chosen = bus.cases(KIT, "tt", ["bus2_m2"], [BUF], [NAND])
    assert [case.key.split("/", 5)[5] for case in chosen] == [
        "rise/50ps/victim-low", "rise/50ps/victim-high", "fall/50ps/victim-low", "fall/50ps/victim-high"]


# pending and report by role

def victim_row(model, error, key="k/vic_far", glitch=5.0, full=5.0):
    return {"kit": "sky130A", "corner": "tt", "net": "bus2_m2", "variant": "nominal", "victim": "low",
            "role": "victim", "model": model, "order": 16, "key": key, "glitch_mv": glitch, "full_glitch_mv": full,
            "glitch_error_mv": error, "delay_share": math.nan, "slew_share": math.nan, "delay_ps": math.nan,
            "full_delay_ps": math.nan, "slew_out_ps": math.nan, "full_slew_ps": math.nan, "message": "",
            "folder": f"runs/{key}/{model}", "window_ns": 2.0}


@pytest.mark.parametrize("error, fails", [("9.99", False), ("10", False), ("10.01", True), ("nan", True), ("", True)])
def test_a_victim_row_is_judged_on_its_glitch_alone(error, fails):
    row = {"key": "k", "role": "victim", "glitch_error_mv": error, "delay_share": "nan", "slew_share": "nan"}
    assert pending.failed(row) is fails


@pytest.mark.parametrize("row, words", [({"key": "k", "role": "victim", "glitch_error_mv": "ten"}, "is not a number"),
                                        ({"key": "k", "role": "bystander"}, "unknown role")])
def test_a_garbled_bus_row_fails(row, words):
    with pytest.raises(pending.PendingError, match=words):
        pending.failed(row)


def test_pending_check_names_a_victim_over_its_bound():
    results = [{"key": "a/vic_far", "model": "prima", "role": "victim", "glitch_error_mv": "12.5",
                "delay_share": "nan", "slew_share": "nan"},
               {"key": "a/agg_far", "model": "prima", "role": "aggressor", "glitch_error_mv": "nan",
                "delay_share": "0.1", "slew_share": "0.2"}]
    problems = pending.check([], results, set())
    assert problems == ["a/vic_far misses its bound (glitch error mv 12.5) and is outside the gated sample with no "
                        "miss: row"]


def test_worst_glitch_counts_a_missing_value_first_or_last():
    rows = [victim_row("prima", 0.5, key="a"), victim_row("prima", math.nan, key="b"), victim_row("prima", 2.0, key="c")]
    for ordered in (rows, rows[::-1]):
        assert report.worst(ordered, "glitch_error_mv")["key"] == "b"
    rows = [victim_row("prima", 0.5, key="a"), victim_row("prima", 2.0, key="c")]
    for ordered in (rows, rows[::-1]):
        table = report._glitch_folders(ordered)
        assert "| prima | 2 | 5 | 5 | runs/c/prima |" in table


def test_bus_findings_state_elmore_zero_glitch_and_the_delay_shares():
    aggressor = [dict(victim_row("elmore", math.nan, key="x/agg_far"), role="aggressor", delay_share=share,
                      slew_share=0.5, delay_ps=delay, full_delay_ps=100.0)
                 for share, delay in ((3.0, 115.0), (0.4, 98.0))]
    quiet = [victim_row("elmore", 180.0, glitch=0.0, full=-180.0, key="y/vic_far"),
             victim_row("elmore", 40.0, glitch=0.0, full=40.0, key="z/vic_far")]
    for ordered in (aggressor + quiet, (aggressor + quiet)[::-1]):
        lines = report._bus_findings(ordered)
        assert any("largest excursion of its victim from the rail is 0 mV on 2 of 2 victims" in line
                   and "up to 180 mV" in line for line in lines)
        assert "* elmore glitch: 2 of 2 victims over 10 mV, worst 180 mV (y/vic_far)" in lines
        assert any(line.startswith("* elmore aggressor delay: 1 of 2 aggressor far ends over the bound, worst share 3 ")
                   and "longer than the full net's on 1 of the 2" in line for line in lines)


def test_side_by_side_reads_the_glitch_of_the_victims():
    rows = [victim_row("prima", 0.25, key="a"), victim_row("prima", 0.75, key="b")]
    for ordered in (rows, rows[::-1]):
        table = report._side_by_side(ordered, {"glitch error (mV)": "glitch_error_mv"})
        assert table[0] == "| method | corner | sky130A glitch error (mV) |"
        assert table[2] == "| prima | tt | 0.75 |"


def test_switching_and_victim_rows_part():
    rows = [victim_row("prima", 0.1), dict(victim_row("prima", math.nan), role="aggressor")]
    assert [row["role"] for row in report.switching(rows)] == ["aggressor"]
    assert [row["role"] for row in report.victims(rows)] == ["victim"]
    assert report.part_of(rows[0]) == "bus"


# bench output

def test_bus_bench_prints_each_figure_by_role(monkeypatch, tmp_path):
    import io

    def fake(kit, chosen, folder, jobs=None, keep=False, methods=loop.METHODS):
        found = []
        for case in chosen[:1]:
            found += [{"key": f"{case.key}/agg_far", "model": "prima", "role": "aggressor", "delay_share": 0.25,
                       "slew_share": 0.5, "glitch_error_mv": math.nan},
                      {"key": f"{case.key}/vic_far", "model": "prima", "role": "victim", "delay_share": math.nan,
                       "slew_share": math.nan, "glitch_error_mv": 1.5}]
        return found

    class Network:
        receivers = ["agg_far", "vic_far"]

        def __init__(self):
            self.groups = [["agg_near", "agg_far"], ["vic_near", "vic_far"]]

    class Prepared:
        network = Network()

    monkeypatch.setattr(networks, "prepare", lambda kit, net, variant="nominal": Prepared())
    monkeypatch.setattr(runner, "run_all", fake)
    monkeypatch.setattr(study, "write_results", lambda rows, path: None)
    monkeypatch.setattr(pending, "read", lambda path=pending.LIST: [])
    out = io.StringIO()
    study.bench_bus("sky130A", out=out, corner="tt", folder=tmp_path)
    lines = out.getvalue().splitlines()
    assert lines[:3] == ["prima_delay_share = 0.25", "prima_slew_share = 0.5", "prima_glitch_error_mv = 1.5"]
    # eleven more cases gated with no figures: nan of each role's figures, so signoff sees no value
    assert len(lines) == 3 + 11 * 3
    assert lines.count("prima_glitch_error_mv = nan") == 11
    assert all(re.fullmatch(r"prima_\w+ = \S+", line) for line in lines)


@pytest.mark.ngspice
@pytest.mark.parametrize("victim", ["low", "high"])
def test_bus_glitch_matches_ngspice_own_measurement_of_the_same_run(tmp_path, victim):
    from neroma import liberty

    case = loop.Case("sky130A", "tt", "bus2_m2", BUF, NAND, True, 50e-12, victim=victim)
    network = networks.prepare("sky130A", "bus2_m2").network
    thresholds = liberty.thresholds(KIT.liberty("tt"))
    # sky130A thresholds: 50 % delay, 20 % and 80 % slew
    measures = [".meas tran vmax max v(vrcv)", ".meas tran vmin min v(vrcv)",
                ".meas tran arrival when v(arcv)=0.9 rise=1", ".meas tran lower when v(arcv)=0.36 rise=1",
                ".meas tran upper when v(arcv)=1.44 rise=1"]
    deck, _ = bus.deck(KIT, case, network, "full", 3e-9, thresholds, measures=measures)
    # ngspice measures nothing in batch mode with a raw file named, so the run is the bench's own, under its
    # control block
    run = loop.bounded(KIT, case, list(bus.NODES), deck, tmp_path, keep=False)
    assert run.ok, run.message
    log = (tmp_path / "run.log").read_text()
    said = {name: float(re.search(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE | re.IGNORECASE).group(1))
            for name in ("vmax", "vmin", "arrival", "lower", "upper")}
    level = bus.rail(KIT, case)
    excursions = [said["vmax"] - level, said["vmin"] - level]
    expected = max(excursions, key=abs)
    figures = bus.figures(KIT, case, run.vectors, thresholds, network)
    found = figures["vic_far"]["glitch"]
    assert found == pytest.approx(expected, rel=1e-6, abs=1e-6)
    # a rising aggressor lifts the victim, above ground and above the supply alike
    assert found > 0.05

    # the aggressor's far end against ngspice's crossings, the input crossing being the ideal ramp's
    start = loop.input_crossing(thresholds.ramp(case.slew, True), 0.5, True)
    assert thresholds.slew_derate_from_library == 1.0
    assert figures["agg_far"]["delay"] == pytest.approx(said["arrival"] - start, rel=1e-3)
    assert figures["agg_far"]["slew"] == pytest.approx(said["upper"] - said["lower"], rel=1e-3)
    assert math.isnan(figures["agg_far"]["glitch"]) and math.isnan(figures["vic_far"]["delay"])


@pytest.mark.ngspice
def test_a_victim_that_is_not_at_its_rail_stops_the_bench(monkeypatch, tmp_path):
    monkeypatch.setattr(networks, "pin_capacitance", lambda kit, corner, cell, folder: 2e-15)
    monkeypatch.setattr(networks, "drive_resistance", lambda kit, corner, cell, folder: 1000.0)
    # the buffer's input held high puts its output, and the victim, at the supply, not at the low rail asked for
    monkeypatch.setattr(bus, "quiet_input", lambda kit, case: kit.supply(case.corner))
    case = loop.Case("sky130A", "tt", "bus2_m2", BUF, NAND, True, 50e-12, victim="low")
    with pytest.raises(loop.ReferenceFailed, match=r"victim's far end starts at 1\.8 V, not at its low rail of 0 V"):
        bus.run_case(KIT, case, tmp_path, methods=())


@pytest.mark.parametrize("start, level, passes", [(0.0179, 0.0, True), (0.0181, 0.0, False), (1.7821, 1.8, True),
                                                  (1.7819, 1.8, False), (-0.0181, 0.0, False), (math.nan, 0.0, False)])
def test_victim_quiet_within_one_percent_of_the_supply(start, level, passes):
    if passes:
        bus.quiet(np.array([start, 0.5]), level, 1.8, "low", "run")
    else:
        with pytest.raises(loop.ReferenceFailed, match="victim's far end starts at"):
            bus.quiet(np.array([start, 0.5]), level, 1.8, "low", "run")


def test_a_victim_with_no_sample_is_not_quiet():
    with pytest.raises(loop.ReferenceFailed, match="starts at nan V"):
        bus.quiet(np.array([]), 0.0, 1.8, "low", "run")


@pytest.mark.ngspice
def test_bus_is_written_as_two_coupled_nets_with_keep(monkeypatch, tmp_path):
    from neroma.parasitics import spef

    monkeypatch.setattr(networks, "pin_capacitance", lambda kit, corner, cell, folder: 2e-15)
    monkeypatch.setattr(networks, "drive_resistance", lambda kit, corner, cell, folder: 1000.0)
    case = loop.Case("sky130A", "tt", "bus2_m2", BUF, NAND, False, 50e-12, victim="high")
    bus.run_case(KIT, case, tmp_path, keep=True, methods=())
    [path] = tmp_path.rglob("stage.spef")
    assert spef.nets(path) == ["in", "quiet", "aggressor", "victim", "out1", "out2"]
    back = spef.read(path, ["aggressor", "victim"])
    network = networks.prepare("sky130A", "bus2_m2").network
    assert back.nets == (2, 2)
    assert back.total_capacitance() == pytest.approx(network.total_capacitance(), rel=1e-12)
    verilog = (path.parent / "stage.v").read_text()
    assert f"{BUF} vic (.A(quiet), .X(victim));" in verilog and f"{NAND} r2 (.A(victim), .Y(out2));" in verilog
