import gzip
from pathlib import Path

import numpy as np
import pytest

from neroma import mna
from neroma.parasitics import reader, spef, spice
from neroma.parasitics.network import NetworkError

ROUTED = Path(__file__).parent / "fixtures" / "routed" / "sky130hd"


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


def packed(path, data):
    path.write_bytes(gzip.compress(data))
    return path


def same_elements(network, other):
    assert network.ports == other.ports
    assert [(element.kind, element.a, element.b, element.value) for element in network.elements] == \
        [(element.kind, element.a, element.b, element.value) for element in other.elements]


@pytest.mark.parametrize("name", ["gcd.spef.gz", "gcd.gz", "gcd"])
def test_gzip_spef_is_read_as_spef(tmp_path, name):
    path = packed(tmp_path / name, (ROUTED / "gcd.spef").read_bytes())
    network, variant = reader.read(path, ["net210"])
    assert variant == "spef"
    assert network.source == str(path)
    same_elements(network, spef.read(ROUTED / "gcd.spef", ["net210"]))
    with pytest.raises(NetworkError, match="--nets is for a SPICE netlist"):
        reader.read(path, (), (2, 2))


def test_gzip_spef_is_known_by_the_suffix_under_gz(tmp_path):
    text = "// extracted\n" + (ROUTED / "gcd.spef").read_text()
    network, variant = reader.read(packed(tmp_path / "gcd.spef.gz", text.encode()), ["net210"])
    assert variant == "spef"
    assert network.port_lines["place194:X"] == [2047]


@pytest.mark.parametrize("name", ["net210.spice.gz", "net210.gz"])
def test_gzip_spice_netlist_is_read_as_spice(tmp_path, name):
    path = packed(tmp_path / name, (ROUTED / "net210.spice").read_bytes())
    network, variant = reader.read(path)
    assert variant == "spice"
    assert network.name == "net210"
    same_elements(network, spice.read(ROUTED / "net210.spice"))
    with pytest.raises(NetworkError, match=r"--net names a net of a SPEF file, and this is a SPICE netlist"):
        reader.read(path, ["net210"])


def test_error_in_a_gzip_spice_netlist_names_the_file_and_line(cases, tmp_path):
    path = packed(tmp_path / "garbled_value.spice.gz", (cases / "parasitics" / "garbled_value.spice").read_bytes())
    with pytest.raises(NetworkError, match=r"garbled_value\.spice\.gz:3: '4\.3x5' is not a number$"):
        reader.read(path)


def damaged(kind):
    data = gzip.compress((ROUTED / "gcd.spef").read_bytes())
    if kind == "cut in half":
        return data[:len(data) // 2]
    if kind == "trailer cut":
        return data[:-4]
    if kind == "byte flipped":
        return data[:len(data) // 2] + bytes([data[len(data) // 2] ^ 0xFF]) + data[len(data) // 2 + 1:]
    if kind == "block type garbled":
        # the first byte after the 10-byte gzip header starts the first deflate block; 11 is no block type
        return data[:10] + bytes([data[10] | 0x06]) + data[11:]
    if kind == "empty":
        return b""
    if kind == "plain text":
        return (ROUTED / "gcd.spef").read_bytes()
    return gzip.compress(b"*SPEF \xff\xfe\n")


@pytest.mark.parametrize("which", ["reader.read", "spef.load"])
@pytest.mark.parametrize("kind, said", [
    ("cut in half", "cannot decompress"),
    ("trailer cut", "cannot decompress"),
    ("byte flipped", "cannot decompress (CRC check failed)"),
    ("block type garbled", "cannot decompress (Error -3 while decompressing data: invalid block type)"),
    ("empty", "an empty file, not gzip data"),
    ("plain text", "cannot decompress (Not a gzipped file"),
    ("not text", "not a text"),
])
def test_damaged_gzip_is_a_one_line_error_naming_the_file(tmp_path, which, kind, said):
    path = tmp_path / "gcd.spef.gz"
    path.write_bytes(damaged(kind))
    with pytest.raises(NetworkError) as raised:
        reader.read(path, ["net210"]) if which == "reader.read" else spef.load(path)
    message = str(raised.value)
    assert message.startswith(f"{path}: ") and said in message and "\n" not in message
