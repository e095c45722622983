import csv
import dataclasses
import math
from pathlib import Path

import pytest

from neroma import cli, compare, kits
from neroma.parasitics import reader
from neroma.parasitics.network import NetworkError

ROUTED = Path(__file__).parent / "fixtures" / "routed"
NETS = Path(__file__).parent / "cases" / "nets"
IHP_SPEF = ROUTED / "ihp-sg13g2" / "gcd.spef"
SKY_SPEF = ROUTED / "sky130hd" / "gcd.spef"


def _run(capsys, *words):
    status = cli.main(["compare", *map(str, words)])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


@pytest.mark.parametrize("words, said", [
    (["--kit", "nokit", "--corner", "typ"], "unknown kit 'nokit'"),
    (["--kit", "ihp-sg13g2", "--corner", "tt"], "has no corner 'tt'"),
    (["--kit", "ihp-sg13g2", "--corner", "typ", "--driver", "buf_9"], "has no cell 'buf_9'"),
    (["--kit", "ihp-sg13g2", "--corner", "typ", "--receiver", "nor2_2/Q"], "has no input pin 'Q'"),
    (["--kit", "ihp-sg13g2", "--corner", "typ", "--net", "nonet"], "no net 'nonet' in the file"),
    (["--kit", "ihp-sg13g2", "--corner", "typ", "--net", "net143", "--net", "net84"], "not nets of 9+3 ports"),
    (["--kit", "ihp-sg13g2", "--corner", "typ", "--slew", "-5"], "input slew must be a positive time"),
])
def test_wrong_names_are_one_line_and_exit_2(capsys, tmp_path, words, said):
    options = {"--driver": "buf_4", "--receiver": "nor2_2", "--net": "net143"}
    for index in range(0, len(words), 2):
        options.pop(words[index], None)
    flat = [word for pair in options.items() for word in pair]
    status, out, err = _run(capsys, IHP_SPEF, *words, *flat, "--out", tmp_path)
    assert status == 2
    assert said in err and err.count("\n") == 1 and "Traceback" not in err
    assert not (tmp_path / "results.csv").exists()


def test_net_option_belongs_to_spef_and_nets_to_spice(tmp_path):
    with pytest.raises(NetworkError, match="--net names a net of a SPEF file"):
        reader.read(NETS / "sky130A" / "short_m1.spice", ["net1"])
    with pytest.raises(NetworkError, match="--nets is for a SPICE netlist"):
        reader.read(IHP_SPEF, ["net143"], (2, 2))
    network, kind = reader.read(NETS / "sky130A" / "bus2_m2.spice", nets=(2, 2))
    assert (kind, network.nets) == ("spice", (2, 2))
    network, kind = reader.read(IHP_SPEF, ["net84"])
    assert (kind, len(network.ports)) == ("spef", 3)
    # a SPEF file is known by its first line whatever its name
    renamed = tmp_path / "net84.txt"
    renamed.write_text(IHP_SPEF.read_text())
    assert reader.read(renamed, ["net84"])[1] == "spef"


def test_switching_pin_trades_places_with_a_side_input():
    kit = kits.load("sky130A")
    pinned, names = compare.pinned(kit, ["buf_2", "nand3_1/B"])
    assert names == ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__nand3_1"]
    nand = pinned.cell("sky130_fd_sc_hd__nand3_1")
    assert (nand.input, nand.side) == ("B", {"C": "vdd", "A": "vdd"})
    assert kit.cell("sky130_fd_sc_hd__nand3_1").input == "A"
    assert pinned.instance("r1", "sky130_fd_sc_hd__nand3_1", {"B": "net", "Y": "out"}).startswith("Xr1 vdd net vdd")


def test_switching_pin_is_refused_where_side_levels_differ_or_a_cell_takes_two():
    kit = kits.load("sky130A")
    nand = kit.cell("sky130_fd_sc_hd__nand3_1")
    mixed = dataclasses.replace(kit, cells={**kit.cells, nand.name: dataclasses.replace(nand, side={"B": "vdd", "C": "0"})})
    with pytest.raises(kits.KitError, match="held at different levels"):
        compare.pinned(mixed, ["buf_2", "nand3_1/B"])
    with pytest.raises(kits.KitError, match="drives and receives at different pins"):
        compare.pinned(kit, ["nand3_1/A", "nand3_1/C"])
    assert compare.pinned(kit, ["nand3_1", "nand3_1/A"])[1] == [nand.name, nand.name]


def _row(model, role="receiver", sink="far", **figures):
    row = {"model": model, "order": 4, "sink": sink, "edge": "rise", "victim": "", "role": role, "message": "",
           "delay_ps": 100.0, "slew_out_ps": 40.0, "delay_share": 0.5, "slew_share": 0.25, "glitch_mv": math.nan,
           "glitch_error_mv": math.nan, "key": f"k/rise/{sink}", "folder": ""}
    row.update(figures)
    return row


def test_table_leaves_blank_what_a_role_lacks_and_prints_nan_for_a_failed_model():
    text = compare.table([_row("full", delay_share=0.0, slew_share=0.0),
                          _row("awe", delay_ps=math.nan, delay_share=math.nan, slew_out_ps=math.nan,
                               slew_share=math.nan)])
    header, full, awe = text.splitlines()
    assert header.split() == ["method", "order", "sink", "edge", "delay", "ps", "slew", "ps", "delay", "share",
                              "slew", "share"]
    assert full.split() == ["full", "4", "far", "rise", "100", "40"]
    assert awe.split() == ["awe", "4", "far", "rise", "nan", "nan", "nan", "nan"]


def test_table_of_a_bus_gives_the_victim_its_glitch_only():
    text = compare.table([_row("prima", victim="low"),
                          _row("prima", role="victim", sink="vic", victim="low", delay_ps=math.nan,
                               slew_out_ps=math.nan, delay_share=math.nan, slew_share=math.nan, glitch_mv=25.0,
                               glitch_error_mv=0.125)])
    header, aggressor, victim = text.splitlines()
    assert "glitch error mV" in header
    assert aggressor.split() == ["prima", "4", "far", "rise", "low", "100", "40", "0.5", "0.25"]
    assert victim.split() == ["prima", "4", "vic", "rise", "low", "25", "0.125"]


def test_messages_once_per_model_with_their_cases():
    rows = [_row("awe", sink=sink, message="no order fits", key=f"k/{edge}/{sink}")
            for edge in ("rise", "fall") for sink in ("a/b:A", "c:A")]
    rows += [_row("full", sink="c:A", key="k/rise/c:A", message="the reference run stopped")]
    assert compare.messages(rows) == ["awe in 2 of 2 cases: no order fits",
                                      "full net (reference) in 1 of 2 cases: the reference run stopped"]


def test_table_leaves_out_a_calculator_that_was_not_launched():
    rows = [_row("full"), _row("sta_prima", message="not launched: no current tables", delay_ps=math.nan),
            _row("sta_arnoldi", message="")]
    assert [line.split()[0] for line in compare.table(rows).splitlines()[1:]] == ["full", "sta_arnoldi"]


@pytest.mark.parametrize("values", [(0.5, 0.25, math.nan), (math.nan, 0.25, 0.5), (0.25, math.nan, 0.5)])
def test_worst_is_the_largest_value_whatever_the_order_and_counts_the_rows_without_one(values):
    rows = [_row("awe", sink=f"s{index}", delay_share=value) for index, value in enumerate(values)]
    found, missing = compare.worst(rows, "delay_share")
    assert (found["delay_share"], missing) == (0.5, 1)
    assert compare.worst([_row("awe", delay_share=math.nan)], "delay_share") == (None, 1)


def test_summary_gives_one_line_per_method_with_its_worst_and_its_size():
    full = dict(_row("full", delay_share=0.0, slew_share=0.0), states=14, cards=191)
    rows = [full]
    for sink, delay, slew in (("a", 0.5, 2.0), ("b", 3.0, math.nan)):
        rows.append(dict(_row("awe", sink=sink, delay_share=delay, slew_share=slew), states=815, cards=29599))
    for edge in ("rise", "fall"):
        rows.append(dict(_row("prima", delay_share=math.nan, slew_share=math.nan, edge=edge), states="", cards=""))
    rows += [_row("sta_arnoldi", edge="fall", delay_share=4.0, slew_share=1.0),
             _row("sta_prima", message="not launched: no current tables")]
    assert compare.summary(rows) == [
        "awe: worst delay share 3 (rise at b); worst slew share 2 (rise at a), 1 of 2 rows without one; 815 states "
        "and 29599 cards against the net's own 14 and 191 (58.2 times its states)",
        "prima: no delay share in any of 2 rows; no slew share in any of 2 rows",
        "sta_arnoldi: worst delay share 4 (fall at far); worst slew share 1 (fall at far)",
        "sta_prima: not launched"]


def test_summary_of_a_bus_gives_the_victims_worst_glitch_error():
    rows = [_row("full", delay_share=0.0, slew_share=0.0, victim="low")]
    for victim, error in (("low", 0.5), ("high", 1.5)):
        rows.append(_row("prima", victim=victim, sink="agg", delay_share=0.125, slew_share=0.0625))
        rows.append(_row("prima", role="victim", sink="vic", victim=victim, delay_share=math.nan,
                         slew_share=math.nan, glitch_mv=20.0, glitch_error_mv=error))
    assert compare.summary(rows) == ["prima: worst delay share 0.125 (rise at agg, victim low); worst slew share "
                                     "0.0625 (rise at agg, victim low); worst glitch error 1.5 mV (rise at vic, "
                                     "victim high)"]


def test_methods_are_chosen_by_name_and_an_unknown_one_is_refused():
    assert compare.chosen_methods(None) == (list(compare.playback.METHODS), list(compare.timing.CALCULATORS))
    assert compare.chosen_methods(["sta_arnoldi", "prima", "awe"]) == (["awe", "prima"], ["arnoldi"])
    with pytest.raises(compare.CompareError, match="no method 'pade'"):
        compare.chosen_methods(["prima", "pade"])


def test_an_unknown_method_is_one_line_and_exit_2(capsys, tmp_path):
    status, out, err = _run(capsys, SKY_SPEF, "--net", "net210", "--kit", "sky130A", "--corner", "tt", "--driver",
                            "buf_2", "--receiver", "nand3_1", "--methods", "prima", "sta_pade", "--out", tmp_path)
    assert status == 2 and "no method 'sta_pade'" in err and err.count("\n") == 1
    assert not (tmp_path / "results.csv").exists()


def test_prima_delivered_as_itself_says_what_was_compared():
    from neroma import delivery

    network = reader.read(IHP_SPEF, ["net143"])[0]
    found = delivery.deliver(network)
    [line] = compare.delivered(found)
    assert line.startswith(f"prima: net143 is delivered as itself, because its delivered order q={found.search.order} "
                           f"is not below the net's own {delivery.internal_states(network)} internal states")
    assert compare.delivered(delivery.deliver(reader.read(NETS / "sky130A" / "long_m2.spice")[0])) == []


@pytest.mark.ngspice
def test_compare_a_routed_net_from_the_spef(capsys, tmp_path):
    status, out, err = _run(capsys, SKY_SPEF, "--net", "net210", "--kit", "sky130A", "--corner", "tt",
                            "--driver", "buf_2", "--receiver", "nand3_1", "--out", tmp_path, "--jobs", "2")
    assert status == 0, err
    with open(tmp_path / "results.csv") as handle:
        rows = list(csv.DictReader(handle))
    # two sinks and two edges, of the full net, four models and six OpenSTA calculators
    assert len(rows) == 2 * 2 * (1 + 4 + 6)
    assert {row["sink"] for row in rows} == {"_192_:D", "_148_:A0"}
    assert {row["variant"] for row in rows} == {"spef"}
    for row in rows:
        if row["model"] == "prima":
            assert float(row["delay_share"]) <= 1 and float(row["slew_share"]) <= 1
    lines = out.splitlines()
    assert lines[0].startswith("net210: 3 ports")
    assert lines[1].split()[:4] == ["method", "order", "sink", "edge"]
    # the calculators that were not launched have their message and no line in the table
    table = lines[2:2 + 32]
    assert len([line for line in table if line.startswith("sta_")]) == 12
    for line in table:
        assert line.startswith(("full", "elmore", "awe", "arnoldi", "prima", "sta_dmp_ceff_elmore",
                                "sta_dmp_ceff_two_pole", "sta_arnoldi"))
        assert "nan" not in line
    assert lines[-11].startswith("neroma: 44 rows written to")
    said = "\n".join(lines[2 + 32:-11])
    for calculator in ("ccs_ceff", "prima", "prima_delivered"):
        assert f"sta_{calculator} in 2 of 2 cases: not launched" in said
    assert "neroma: prima: net210 is delivered as itself, because its Krylov space closes" in said
    assert "neroma: OpenSTA: 3 OpenSTA processes over 1 stages" in said
    methods = [line.removeprefix("neroma: ").split(":")[0] for line in lines[-10:]]
    assert methods == ["elmore", "awe", "arnoldi", "prima", "sta_dmp_ceff_elmore", "sta_dmp_ceff_two_pole",
                       "sta_arnoldi", "sta_ccs_ceff", "sta_prima", "sta_prima_delivered"]
    assert "against the net's own 3 and 44" in lines[-9]
    # progress names each run of each case
    for edge in ("rise", "fall"):
        for method in ("full net", "elmore", "awe", "arnoldi", "prima"):
            assert f"sky130A/tt/net210/buf_2/nand3_1/{edge}/50ps: {method} running" in err
            assert f"sky130A/tt/net210/buf_2/nand3_1/{edge}/50ps: {method} done in" in err
    assert not list(tmp_path.rglob("*.spef")) and not list(tmp_path.rglob("*.v"))


@pytest.mark.ngspice
def test_methods_leave_the_others_out(capsys, tmp_path):
    status, out, err = _run(capsys, SKY_SPEF, "--net", "net197", "--kit", "sky130A", "--corner", "tt", "--driver",
                            "buf_2", "--receiver", "nand3_1", "--methods", "prima", "--out", tmp_path, "--jobs", "2")
    assert status == 0, err
    with open(tmp_path / "results.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert {row["model"] for row in rows} == {"full", "prima"} and len(rows) == 2 * 16 * 2
    assert "awe running" not in err and "OpenSTA" not in out + err
    said = [line for line in out.splitlines() if line.startswith("neroma: prima:")]
    assert len(said) == 2
    assert said[0].startswith("neroma: prima: net197 is delivered as itself, because its delivered order q=")
    assert said[1].startswith("neroma: prima: worst delay share 0 (")
    assert said[1].endswith("; 15 states and 214 cards against the net's own 15 and 214")


def test_a_stopped_compare_keeps_the_cases_that_ended(monkeypatch, capsys, tmp_path):
    from neroma.benches import networks, stage

    def run_case(kit, case, folder, keep, methods, points, progress):
        if case.rising:
            return [{"key": f"{case.key}/far", "model": "full", "sink": "far", "delay_ps": 12.5}]
        raise KeyboardInterrupt

    monkeypatch.setattr(stage, "run_case", run_case)
    monkeypatch.setattr(networks, "_made", {})
    status, _, err = _run(capsys, SKY_SPEF, "--net", "net210", "--kit", "sky130A", "--corner", "tt", "--driver",
                          "buf_2", "--receiver", "nand3_1", "--out", tmp_path, "--jobs", "1")
    assert status == 130 and "stopped by an interrupt" in err
    with open(tmp_path / "results.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert [(row["key"], row["delay_ps"]) for row in rows] == [("sky130A/tt/net210/buf_2/nand3_1/rise/50ps/far",
                                                                "12.5")]


@pytest.mark.ngspice
def test_a_reference_run_stopped_by_the_budget_is_said_on_its_row(monkeypatch, capsys, tmp_path):
    from neroma.benches import loop

    # the budget is lowered so that the full net's run stops after its far ends have crossed, as a long window at
    # a slow corner does with the budget as it is
    monkeypatch.setattr(loop, "RAW_BUDGET", 450_000)
    status, out, err = _run(capsys, SKY_SPEF, "--net", "net_1", "--kit", "sky130A", "--corner", "tt", "--driver",
                            "buf_2", "--receiver", "nand3_1", "--methods", "prima", "--out", tmp_path, "--jobs", "2")
    assert status == 0, err
    with open(tmp_path / "results.csv") as handle:
        rows = [row for row in csv.DictReader(handle) if row["model"] == "full"]
    assert len(rows) == 2 * 22
    for row in rows:
        assert row["stopped_ns"] and float(row["stopped_ns"]) < float(row["window_ns"])
        assert row["message"].startswith("the reference run stopped at ")
        assert "the points that fit the raw-file budget of 450000 bytes" in row["message"]
    assert out.count("neroma: full net (reference) in 2 of 2 cases: the reference run stopped at ") == 1
    # 88 rows of 22 sinks, and one line for the method
    [line] = [line for line in out.splitlines() if line.startswith("neroma: prima: worst")]
    assert line.endswith("; 19 states and 233 cards against the net's own 19 and 233")


def test_nets_lists_each_net_with_its_pins_and_total(capsys, tmp_path):
    from test_spef import SMALL

    path = tmp_path / "small.spef"
    path.write_text(SMALL)
    assert cli.main(["nets", str(path)]) == 0
    assert capsys.readouterr().out.splitlines() == ["a  2 pins  4 fF", "b  2 pins  3 fF"]
    assert cli.main(["nets", str(tmp_path / "none.spef")]) == 2
    assert "no such file" in capsys.readouterr().err
