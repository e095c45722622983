import csv
import dataclasses
import math
from pathlib import Path

import pytest

from neroma import cli, compare, kits, parasitics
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
        parasitics.read(NETS / "sky130A" / "short_m1.spice", ["net1"])
    with pytest.raises(NetworkError, match="--nets is for a SPICE netlist"):
        parasitics.read(IHP_SPEF, ["net143"], (2, 2))
    network, reader = parasitics.read(NETS / "sky130A" / "bus2_m2.spice", nets=(2, 2))
    assert (reader, network.nets) == ("spice", (2, 2))
    network, reader = parasitics.read(IHP_SPEF, ["net84"])
    assert (reader, len(network.ports)) == ("spef", 3)
    # a SPEF file is known by its first line whatever its name
    renamed = tmp_path / "net84.txt"
    renamed.write_text(IHP_SPEF.read_text())
    assert parasitics.read(renamed, ["net84"])[1] == "spef"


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
    rows += [_row("full", sink="c:A", key="k/rise/c:A", message="slow")]
    assert compare.messages(rows) == ["awe in 2 of 2 cases: no order fits"]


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
    table = lines[2:2 + 44]
    assert len([line for line in table if line.startswith("sta_")]) == 24
    for line in table:
        if line.startswith(("sta_dmp_ceff_elmore", "sta_dmp_ceff_two_pole", "sta_arnoldi")):
            assert "nan" not in line
    assert lines[-1].startswith("neroma: 44 rows written to")
    said = "\n".join(lines[2 + 44:])
    for calculator in ("ccs_ceff", "prima", "prima_delivered"):
        assert f"sta_{calculator} in 2 of 2 cases: not launched" in said
    assert "neroma: OpenSTA: 3 OpenSTA processes over 1 stages" in said
    assert not list(tmp_path.rglob("*.spef")) and not list(tmp_path.rglob("*.v"))


def test_nets_lists_each_net_with_its_pins_and_total(capsys, tmp_path):
    from test_spef import SMALL

    path = tmp_path / "small.spef"
    path.write_text(SMALL)
    assert cli.main(["nets", str(path)]) == 0
    assert capsys.readouterr().out.splitlines() == ["a  2 pins  4 fF", "b  2 pins  3 fF"]
    assert cli.main(["nets", str(tmp_path / "none.spef")]) == 2
    assert "no such file" in capsys.readouterr().err
