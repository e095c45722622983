import math
import re
from pathlib import Path

import pytest

from neroma.layout import extract

NETS = Path(__file__).parent / "cases" / "nets" / "sky130A"
PIECE = re.compile(r"\* piece (\S+) (\S+) length (\S+) um width (\S+) um segments (\d+) R (\S+) C (\S+)$")
EXPECTED_SEGMENTS = {"short_m1": 10, "long_m2": 100}

GOOD_EXT = """timestamp 1797718155
version 8.3
tech sky130A
style ngspice()
scale 1000 1 500000
node "p1" 893 77980.6 0 -14 m2 0 0 5600000 400056
substrate "VSUBS" 0 0 -1073741817 -1073741817 space 0 0
"""


def read_netlist(net):
    path = NETS / f"{net}.spice"
    lines = path.read_text().splitlines()
    header = [line for line in lines if line.startswith("*")]
    assert lines[:len(header)] == header, f"{path}: comments must come first"
    pieces = [PIECE.match(line) for line in header if line.startswith("* piece ")]
    assert pieces and all(pieces), f"{path}: unreadable piece line"
    pieces = [(float(match[3]), int(match[5]), float(match[6]), float(match[7])) for match in pieces]

    body = lines[len(header):]
    assert body[0] == f".subckt {net} near far"
    assert body[-1] == ".ends"
    resistors, capacitors = [], {}
    for line in body[1:-1]:
        fields = line.split()
        assert len(fields) == 4, f"{path}: unexpected card {line!r}"
        if fields[0].startswith("R"):
            resistors.append((fields[1], fields[2], float(fields[3])))
        elif fields[0].startswith("C"):
            assert fields[2] == "0"
            capacitors[fields[1]] = capacitors.get(fields[1], 0.0) + float(fields[3])
        else:
            pytest.fail(f"{path}: unexpected card {line!r}")
    return header, pieces, resistors, capacitors


@pytest.mark.parametrize("net", sorted(EXPECTED_SEGMENTS))
def test_header_names_the_sources(net):
    header = "\n".join(read_netlist(net)[0])
    for needed in ("generator neroma.layout.extract", "magic 8.3.629", "sky130A.tech",
                   "variant nominal", f"recipe neroma/layout/{net}.tcl"):
        assert needed in header


@pytest.mark.parametrize("net", sorted(EXPECTED_SEGMENTS))
def test_segments_per_length(net):
    _, pieces, resistors, _ = read_netlist(net)
    length = sum(piece[0] for piece in pieces)
    assert len(resistors) == sum(piece[1] for piece in pieces) == EXPECTED_SEGMENTS[net]
    assert len(resistors) >= length / 10


@pytest.mark.parametrize("net", sorted(EXPECTED_SEGMENTS))
def test_totals_match_extraction(net):
    _, pieces, resistors, capacitors = read_netlist(net)
    assert math.isclose(sum(value for *_, value in resistors), sum(piece[2] for piece in pieces), rel_tol=1e-9)
    assert math.isclose(sum(capacitors.values()), sum(piece[3] for piece in pieces), rel_tol=1e-9)


@pytest.mark.parametrize("net", sorted(EXPECTED_SEGMENTS))
def test_pi_sections(net):
    _, pieces, resistors, capacitors = read_netlist(net)

    # chain from near to far
    order = [resistors[0][0]] + [second for _, second, _ in resistors]
    assert order[0] == "near" and order[-1] == "far"
    assert all(resistors[index][0] == order[index] for index in range(len(resistors)))
    assert set(capacitors) == set(order)

    expected = dict.fromkeys(order, 0.0)
    index = 0
    for _, segments, resistance, capacitance in pieces:
        for _ in range(segments):
            assert math.isclose(resistors[index][2], resistance / segments, rel_tol=1e-9)
            expected[order[index]] += capacitance / segments / 2
            expected[order[index + 1]] += capacitance / segments / 2
            index += 1
    for node, value in expected.items():
        assert math.isclose(capacitors[node], value, rel_tol=1e-9), node


def test_ext_units():
    ext = extract.parse_ext(GOOD_EXT, "p1.ext")
    resistance, capacitance = ext.nodes["p1"]
    assert (ext.tech, ext.style) == ("sky130A", "ngspice()")
    assert math.isclose(resistance, 893.0)
    assert math.isclose(capacitance, 77980.6e-18)


def test_garbled_number_names_the_line():
    garbled = GOOD_EXT.replace('"p1" 893 ', '"p1" 8.9x3 ')
    with pytest.raises(extract.ExtractError, match=r"p1\.ext:6: node resistance '8\.9x3'"):
        extract.parse_ext(garbled, "p1.ext")


def test_missing_capacitance_names_the_line():
    cut = GOOD_EXT.replace(' 77980.6 0 -14 m2 0 0 5600000 400056', '')
    with pytest.raises(extract.ExtractError, match=r"p1\.ext:6:"):
        extract.parse_ext(cut, "p1.ext")


def test_unknown_kit_stops(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    status = extract.main(["--kit", "nokit", "--net", "long_m2", "--out", str(tmp_path / "out.spice"),
                           "--work", str(tmp_path / "work")])
    assert status == 1
    assert "nokit" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()
