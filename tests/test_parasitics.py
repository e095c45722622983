import numpy as np
import pytest

from neroma import mna
from neroma.parasitics import spice
from neroma.parasitics.network import NetworkError


@pytest.mark.parametrize("name, words", [
    ("garbled_value.spice", ["garbled_value.spice:3", "4.3x5", "not a number"]),
    ("unknown_unit.spice", ["unknown_unit.spice:4", "unknown unit"]),
    ("floating_node.spice", ["island", "floating", "lines 4, 5"]),
    ("two_ports_one_node.spice", ["two ports on one node", "lines 2"]),
    ("no_resistor_path.spice", ["no resistor path", "near", "far"]),
    ("other_card.spice", ["other_card.spice:4", "not an R, C or L card"]),
    ("dangling.spice", ["dangling.spice:4", "stub", "dangling"]),
    ("negative_value.spice", ["negative_value.spice:5", "C2", "-1e-15", "negative"]),
    ("ports_joined_by_zero_ohm.spice", ["ports near and far", "lines 3, 4"]),
    ("port_joined_to_ground.spice", ["port far", "ground", "lines 5"]),
])
def test_bad_input_names_its_lines(cases, name, words):
    with pytest.raises(NetworkError) as error:
        spice.read(cases / "parasitics" / name)
    for word in words:
        assert word in str(error.value)


def test_missing_file_fails(cases):
    with pytest.raises(NetworkError, match="no such file"):
        spice.read(cases / "parasitics" / "absent.spice")


def test_rlc_card_forms(cases):
    network = spice.read(cases / "parasitics" / "rlc_ok.spice")
    assert network.ports == ["near", "far"]
    values = {element.name: element.value for element in network.elements}
    assert values["R2"] == 2.5
    assert values["L1"] == pytest.approx(1e-9, rel=1e-6, abs=0)
    assert values["C2"] == pytest.approx(10e-15, rel=1e-6, abs=0)
    assert values["Cc"] == pytest.approx(0.5e-15, rel=1e-6, abs=0)
    assert network.total_capacitance() == pytest.approx(25.5e-15, rel=1e-6, abs=0)


def test_ports_outside_a_subcircuit():
    text = "R1 a b 10\nC1 b 0 1f\n"
    assert spice.parse(text, ports=["a", "b"]).ports == ["a", "b"]
    with pytest.raises(NetworkError, match="no .subckt pins and no ports"):
        spice.parse(text)


def test_written_network_reads_back(nets):
    network = spice.read(nets / "long_m2.spice")
    again = spice.parse(spice.write(network), "again")
    assert again.ports == network.ports
    assert again.total_resistance() == pytest.approx(network.total_resistance(), rel=1e-12, abs=0)
    assert again.total_capacitance() == pytest.approx(network.total_capacitance(), rel=1e-12, abs=0)


def test_zero_values_are_dropped_and_joined(cases):
    network = spice.read(cases / "parasitics" / "zero_values.spice")
    summary = network.summary
    assert (summary.zero_capacitors, summary.zero_resistors, summary.shorted) == (4, 1, 0)
    assert "n3a" not in network.nodes and "n3" in network.nodes
    assert all(element.value > 0 for element in network.elements)
    assert "4 zero-valued C dropped; 1 zero-ohm R joined" in network.describe()


def test_zero_values_leave_the_admittance_as_it_was(cases):
    written = mna.stamp(spice.read(cases / "parasitics" / "zero_values.spice"))
    merged = mna.stamp(spice.read(cases / "parasitics" / "zero_values_merged.spice"))
    assert written.size == merged.size == 11
    frequencies = [1e6, 1e9, 3e10]
    assert np.allclose(written.sweep(frequencies), merged.sweep(frequencies), rtol=1e-12, atol=0)


def test_deck_is_written_from_the_merged_network(cases):
    text = spice.write(spice.read(cases / "parasitics" / "zero_values.spice"))
    cards = [line.split() for line in text.splitlines() if not line.startswith((".", "*"))]
    assert len(cards) == 15
    assert all(float(card[3]) > 0 for card in cards)
    assert not any("n3a" in card for card in cards)


def test_an_element_across_joined_nodes_is_dropped():
    network = spice.parse("R1 a b 10\nR2 b c 0\nC1 b c 1f\nC2 c 0 1f\n", ports=["a"])
    assert network.summary.shorted == 1
    assert [element.name for element in network.elements] == ["R1", "C2"]
    assert network.elements[1].a == "b"


def test_a_joined_group_keeps_its_port_name():
    network = spice.parse("R1 a m 10\nR2 m x 0\nC1 x 0 1f\n", ports=["a", "x"])
    assert network.nodes == ["a", "x"]
    assert [(element.a, element.b) for element in network.elements] == [("a", "x"), ("x", "0")]


def test_subckt_without_its_ends_is_named(tmp_path):
    path = tmp_path / "open.spice"
    path.write_text(".subckt wire a b\nR1 a b 10\nC1 b 0 1f\n")
    with pytest.raises(NetworkError, match=r"open.spice: .subckt wire has no .ends$"):
        spice.read(path)
