import functools
import math
import os
import re
import shutil
import subprocess
from fractions import Fraction
from pathlib import Path

import pytest

from neroma.layout import extract, techfile
from neroma.parasitics import spice

NETS = Path(__file__).parent / "cases" / "nets"
SNIPPETS = Path(__file__).parent / "cases" / "layout"
KITS = ("sky130A", "ihp-sg13g2")
PIECE = re.compile(r"\* piece (\S+) (\S+) length (\S+) um width (\S+) um segments (\d+) R (\S+) C (\S+)"
                   r" sheet (\S+) expected (\S+)$")
EXPECTED_SEGMENTS = {"short_m1": 10, "long_m2": 100, "fork_m2": 140, "top_long": 200, "bus2_m2": 200}
# the pieces from near to each receiver port, in port order
PATHS = {
    "short_m1": {"far": ["p1"]},
    "long_m2": {"far": ["p1"]},
    "fork_m2": {"far1": ["p1", "p2"], "far2": ["p1", "p3"]},
    "top_long": {"far": ["p1"]},
}
BUS = "bus2_m2"
# .subckt pins of every net, in order
PORTS = {net: ["near", *paths] for net, paths in PATHS.items()} | {BUS: ["agg_near", "agg_far", "vic_near", "vic_far"]}
# layer, length and width of every piece as drawn by the recipe
GEOMETRY = {
    "sky130A": {
        "short_m1": {"p1": ("metal1", 100, 0.14)},
        "long_m2": {"p1": ("metal2", 1000, 0.14)},
        "fork_m2": {"p1": ("metal2", 500, 0.14), "p2": ("metal2", 300, 0.14), "p3": ("metal2", 600, 0.14)},
        "top_long": {"p1": ("metal4", 2000, 0.3)},
        "bus2_m2": {"agg": ("metal2", 1000, 0.14), "vic": ("metal2", 1000, 0.14)},
    },
    "ihp-sg13g2": {
        "short_m1": {"p1": ("metal1", 100, 0.16)},
        "long_m2": {"p1": ("metal2", 1000, 0.2)},
        "fork_m2": {"p1": ("metal2", 500, 0.2), "p2": ("metal2", 300, 0.2), "p3": ("metal2", 600, 0.2)},
        "top_long": {"p1": ("metal6", 2000, 1.64)},
        "bus2_m2": {"agg": ("metal2", 1000, 0.2), "vic": ("metal2", 1000, 0.2)},
    },
}
# minimum width rule of every drawn layer, as Magic's DRC names it
WIDTH_RULES = {
    "sky130A": {"metal1": "met1.1", "metal2": "met2.1", "metal4": "met4.1"},
    "ihp-sg13g2": {"metal1": "M1.a", "metal2": "M2.a", "metal6": "TM1.a"},
}
# minimum spacing of metal2 to metal2 in um, and the rule that Magic's DRC names
SPACING_RULES = {"sky130A": (0.14, "met2.2"), "ihp-sg13g2": (0.21, "M2.b")}
TECH_VERSIONS = {"sky130A": "1.0.493", "ihp-sg13g2": "1.0.0"}
CASES = [(kit, net, variant) for kit in KITS for net in sorted(EXPECTED_SEGMENTS) for variant in extract.VARIANTS]
TREE_CASES = [case for case in CASES if case[1] in PATHS]
BUS_CASES = [(kit, variant) for kit in KITS for variant in extract.VARIANTS]
COUPLING = re.compile(r"\* coupling (\S+) (\S+) spacing (\S+) um C (\S+)$")

GOOD_EXT = """timestamp 1797718155
version 8.3
tech sky130A
style ngspice()
scale 1000 1 500000
node "p1" 893 77980.6 0 -14 m2 0 0 5600000 400056
substrate "VSUBS" 0 0 -1073741817 -1073741817 space 0 0
"""

# long_m2_p1.ext as Magic 8.3.629 wrote it for sky130A (a backslash joins the long lines)
LONG_M2_EXT = """timestamp 1797722215
version 8.3
tech sky130A
style ngspice()
scale 1000 1 500000
resistclasses 4400000 2200000 950000 3050000 120000 197000 114000 191000 120000 197000 114000 191000 48200 \
319800 2000000 48200 48200 12800 125 125 47 47 29 5
node "p1" 893 77980.6 0 -14 m2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 \
5600000 400056 0 0 0 0 0 0 0 0
substrate "VSUBS" 0 0 -1073741817 -1073741817 space 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 \
0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
"""

# 1000 um of met2 at 0.14 um and 0.125 ohm/sq: 6250/7 = 892.857... ohm, which Magic writes as 893
LONG_M2_EXPECTED = Fraction(125, 1000) * Fraction(1000) / Fraction(14, 100)


def kit_tech(kit):
    """The kit's own Magic technology file; a missing kit fails, never skips."""
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    path = Path(pdk) / kit / "libs.tech" / "magic" / f"{kit}.tech"
    assert path.is_file(), f"no technology file {path}"
    return path


def long_m2_piece(resistance, sheet=0.125):
    return extract.Piece("p1", "metal2", (0.0, 0.0), (1000.0, 0.0), 0.14, resistance, 7.79806e-14, sheet)


def snippet_copy(tmp_path, old, new):
    """mini.tech and its include in tmp_path, with old replaced by new in the extract section."""
    shutil.copy(SNIPPETS / "mini.tech", tmp_path / "mini.tech")
    text = (SNIPPETS / "mini-extract.tech").read_text()
    assert text.count(old) == 1
    (tmp_path / "mini-extract.tech").write_text(text.replace(old, new))
    number = text[:text.index(old)].count("\n") + 1
    return tmp_path / "mini.tech", f"mini-extract.tech:{number}"


def exact_squares(sheet, length, width):
    """Sheet resistance times squares in exact arithmetic, so that a half ohm stays a half ohm."""
    return Fraction(str(sheet)) * Fraction(str(length)) / Fraction(str(width))


def netlist_path(kit, net, variant):
    return NETS / kit / extract.netlist_name(net, variant)


@functools.cache
def kit_sheet(kit, style, layer):
    return techfile.sheet_resistance(kit_tech(kit), style, layer)


def read_netlist(kit, net, variant="nominal"):
    header, pieces, resistors, capacitors, couplings = read_cards(kit, net, variant)
    assert net == BUS or not couplings, f"{net}: capacitors between two nets"
    return header, pieces, resistors, capacitors


def read_cards(kit, net, variant="nominal"):
    """Header, pieces, resistors, capacitors to ground by node, and capacitors between two nodes."""
    path = netlist_path(kit, net, variant)
    lines = path.read_text().splitlines()
    header = [line for line in lines if line.startswith("*")]
    assert lines[:len(header)] == header, f"{path}: comments must come first"
    pieces = [PIECE.match(line) for line in header if line.startswith("* piece ")]
    assert pieces and all(pieces), f"{path}: unreadable piece line"
    pieces = {match[1]: (float(match[3]), int(match[5]), float(match[6]), float(match[7])) for match in pieces}

    body = lines[len(header):]
    assert body[0] == f".subckt {net} {' '.join(PORTS[net])}"
    assert body[-1] == ".ends"
    resistors, capacitors, couplings = [], {}, []
    for line in body[1:-1]:
        fields = line.split()
        assert len(fields) == 4, f"{path}: unexpected card {line!r}"
        if fields[0].startswith("R"):
            resistors.append((fields[1], fields[2], float(fields[3])))
        elif fields[0].startswith("C") and fields[2] == "0":
            capacitors[fields[1]] = capacitors.get(fields[1], 0.0) + float(fields[3])
        elif fields[0].startswith("C"):
            couplings.append((fields[1], fields[2], float(fields[3])))
        else:
            pytest.fail(f"{path}: unexpected card {line!r}")
    return header, pieces, resistors, capacitors, couplings


@pytest.mark.parametrize("kit, net, variant", CASES)
def test_header_names_the_sources(kit, net, variant):
    header = read_netlist(kit, net, variant)[0]
    assert header[1:5] == ["* magic 8.3.629",
                           f"* technology $PDK_ROOT/{kit}/libs.tech/magic/{kit}.tech version"
                           f" {TECH_VERSIONS[kit]}",
                           f"* extraction style {extract.STYLES[variant]} variant {variant}",
                           f"* recipe neroma/layout/{kit}/{net}.tcl"]
    assert header[0].startswith(f"* generator neroma.layout.extract: {net} ")


@pytest.mark.parametrize("kit, net, variant", CASES)
def test_header_variant_matches_the_file_name(kit, net, variant):
    path = netlist_path(kit, net, variant)
    named = path.name.removesuffix(".spice").removeprefix(net).lstrip(".") or "nominal"
    assert extract.read_variant(path.read_text(), path) == named == variant


def test_every_committed_netlist_is_known():
    found = sorted(str(path.relative_to(NETS)) for path in NETS.glob("*/*.spice"))
    assert found == sorted(str(netlist_path(*case).relative_to(NETS)) for case in CASES)
    assert len(found) == 30


@pytest.mark.parametrize("kit, net, variant", CASES)
def test_segments_per_length(kit, net, variant):
    _, pieces, resistors, _ = read_netlist(kit, net, variant)
    length = sum(piece[0] for piece in pieces.values())
    assert len(resistors) == sum(piece[1] for piece in pieces.values()) == EXPECTED_SEGMENTS[net]
    assert len(resistors) >= length / 10
    for length, segments, *_ in pieces.values():
        assert segments >= length / 10


@pytest.mark.parametrize("kit, net, variant", CASES)
def test_totals_match_extraction(kit, net, variant):
    _, pieces, resistors, capacitors = read_netlist(kit, net, variant)
    assert math.isclose(sum(value for *_, value in resistors), sum(piece[2] for piece in pieces.values()),
                        rel_tol=1e-9)
    assert math.isclose(sum(capacitors.values()), sum(piece[3] for piece in pieces.values()), rel_tol=1e-9)


@pytest.mark.parametrize("kit, net, variant", TREE_CASES)
def test_pi_sections(kit, net, variant):
    _, pieces, resistors, capacitors = read_netlist(kit, net, variant)

    # a tree grown from near, one new node per resistor
    seen = ["near"]
    for first, second, _ in resistors:
        assert first in seen and second not in seen, (first, second)
        seen.append(second)
    assert set(capacitors) == set(seen)
    leaves = [node for node in seen if node not in {first for first, _, _ in resistors}]
    assert leaves == list(PATHS[net])

    expected = dict.fromkeys(seen, 0.0)
    index = 0
    for _, segments, resistance, capacitance in pieces.values():
        for _ in range(segments):
            first, second, value = resistors[index]
            assert math.isclose(value, resistance / segments, rel_tol=1e-9)
            expected[first] += capacitance / segments / 2
            expected[second] += capacitance / segments / 2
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


def hand_piece(name, start, end, resistance, capacitance):
    return extract.Piece(name, "metal2", start, end, 0.14, resistance, capacitance, 0.125)


# p1 25 um from near, p2 15 um down from its end, p3 12 um up from near, p4 15 um on from p2
HAND_TREE = [
    hand_piece("p1", (0.0, 0.0), (25.0, 0.0), 30.0, 3e-15),
    hand_piece("p2", (25.0, 0.0), (25.0, -15.0), 20.0, 2e-15),
    hand_piece("p3", (0.0, 0.0), (0.0, 12.0), 14.0, 1e-15),
    hand_piece("p4", (25.0, -15.0), (40.0, -15.0), 18.0, 4e-15),
]
HAND_CONTEXT = {"magic": "8.3.629", "tech": "/pdk/sky130A.tech", "techversion": "1.0.493", "style": "ngspice()",
                "variant": "nominal", "recipe": "hand.tcl", "seconds": 0.0}


def test_tree_join():
    ports, nodes, segments = extract.join(HAND_TREE)
    assert ports == ["near", "far1", "far2"]
    assert nodes == ["near", "n1", "n2", "n3", "n4", "n5", "n6", "far1", "n7", "far2"]
    assert [(first, second) for first, second, _, _ in segments] == [
        ("near", "n1"), ("n1", "n2"), ("n2", "n3"),
        ("n3", "n4"), ("n4", "n5"),
        ("near", "n6"), ("n6", "far1"),
        ("n5", "n7"), ("n7", "far2")]

    # R and C of every piece, shared out over its own segments
    start = 0
    for piece in HAND_TREE:
        own = segments[start:start + piece.segments]
        start += piece.segments
        assert math.isclose(sum(segment[2] for segment in own), piece.resistance, rel_tol=1e-12)
        assert math.isclose(sum(segment[3] for segment in own), piece.capacitance, rel_tol=1e-12)
        assert len({segment[2] for segment in own}) == 1
    assert start == len(segments)


@pytest.mark.parametrize("swapped", [False, True])
def test_receivers_follow_the_piece_order(swapped):
    trunk, down, up = HAND_TREE[0], HAND_TREE[1], hand_piece("p5", (25.0, 0.0), (25.0, 30.0), 40.0, 5e-15)
    branches = [up, down] if swapped else [down, up]
    network = spice.parse(extract.netlist("hand", [trunk, *branches], HAND_CONTEXT), "hand.spice")
    assert network.ports == ["near", "far1", "far2"]
    assert math.isclose(path_resistance(network, "far1"), trunk.resistance + branches[0].resistance)
    assert math.isclose(path_resistance(network, "far2"), trunk.resistance + branches[1].resistance)


def test_chain_keeps_the_far_name():
    chain = [hand_piece("p1", (0.0, 0.0), (20.0, 0.0), 10.0, 1e-15),
             hand_piece("p2", (20.0, 0.0), (20.0, 20.0), 10.0, 1e-15)]
    ports, nodes, _ = extract.join(chain)
    assert ports == ["near", "far"]
    assert nodes == ["near", "n1", "n2", "n3", "far"]


def test_tree_netlist_reads_back():
    network = spice.parse(extract.netlist("hand", HAND_TREE, HAND_CONTEXT), "hand.spice")
    assert network.ports == ["near", "far1", "far2"]
    assert math.isclose(path_resistance(network, "far1"), 14.0)
    assert math.isclose(path_resistance(network, "far2"), 30.0 + 20.0 + 18.0)
    assert math.isclose(network.total_capacitance(), 10e-15)


@pytest.mark.parametrize("start", [(25.001, 0.0), (24.999, 0.0), (0.0, 0.001), (12.0, 0.0)])
def test_piece_from_no_known_point_fails(start):
    stray = hand_piece("p9", start, (start[0], 50.0), 9.0, 1e-15)
    with pytest.raises(extract.ExtractError, match=r"piece p9 starts at .* neither the start of p1 nor the end"):
        extract.join(HAND_TREE + [stray])


def test_piece_from_a_later_end_fails():
    with pytest.raises(extract.ExtractError, match="piece p4 starts at"):
        extract.join([HAND_TREE[0], HAND_TREE[3], HAND_TREE[1]])


@pytest.mark.parametrize("end", [(25.0, -15.0), (0.0, 12.0)])
def test_two_pieces_ending_on_one_point_fail(end):
    closing = hand_piece("p9", (0.0, 0.0), end, 9.0, 1e-15)
    with pytest.raises(extract.ExtractError, match=r"piece p9 ends at .* where piece p[23] already ends"):
        extract.join(HAND_TREE + [closing])


def test_piece_ending_where_the_net_starts_fails():
    back = hand_piece("p9", (0.0, 12.0), (0.0, 0.0), 9.0, 1e-15)
    with pytest.raises(extract.ExtractError, match="piece p9 ends at .* where the net starts"):
        extract.join(HAND_TREE + [back])


def test_no_pieces_fail():
    with pytest.raises(extract.ExtractError, match="no pieces"):
        extract.join([])


def test_unknown_kit_stops(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    status = extract.main(["--kit", "nokit", "--net", "long_m2", "--out", str(tmp_path / "out.spice"),
                           "--work", str(tmp_path / "work")])
    assert status == 1
    assert "nokit" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


@pytest.mark.parametrize("kit, net, variant", CASES)
def test_header_holds_sheet_and_expected_resistance(kit, net, variant):
    header = read_netlist(kit, net, variant)[0]
    for match in (PIECE.match(line) for line in header if line.startswith("* piece ")):
        layer, length, width, resistance = match[2], float(match[3]), float(match[4]), float(match[6])
        sheet, expected = float(match[8]), float(match[9])
        assert sheet == kit_sheet(kit, extract.STYLES[variant], layer).ohms
        assert match[9] == f"{sheet * length / width:.1f}"
        assert abs(resistance - expected) <= extract.ROUNDING + 0.05
        assert abs(Fraction(resistance) - exact_squares(match[8], match[3], match[4])) <= extract.ROUNDING


@pytest.mark.parametrize("kit, net, variant", CASES)
def test_pieces_as_drawn(kit, net, variant):
    header = read_netlist(kit, net, variant)[0]
    drawn = {match[1]: (match[2], float(match[3]), float(match[4]))
             for match in (PIECE.match(line) for line in header if line.startswith("* piece "))}
    assert drawn == GEOMETRY[kit][net]


def path_resistance(network, port):
    """Resistance from near to port along the resistors of a tree."""
    links = {}
    for element in network.of_kind("R"):
        links.setdefault(element.a, []).append((element.b, element.value))
        links.setdefault(element.b, []).append((element.a, element.value))
    found, stack = {"near": 0.0}, ["near"]
    while stack:
        node = stack.pop()
        for other, value in links.get(node, []):
            if other not in found:
                found[other] = found[node] + value
                stack.append(other)
    return found[port]


@pytest.mark.parametrize("kit, net, variant", TREE_CASES)
def test_committed_net_reads_back(kit, net, variant):
    network = spice.read(netlist_path(kit, net, variant))
    _, pieces, _, _ = read_netlist(kit, net, variant)
    resistors = network.of_kind("R")
    assert network.ports == ["near", *PATHS[net]]
    assert len(resistors) == EXPECTED_SEGMENTS[net]
    assert len(resistors) >= sum(piece[0] for piece in pieces.values()) / 10
    assert len(network.nodes) == len(resistors) + 1
    for port, names in PATHS[net].items():
        assert math.isclose(path_resistance(network, port), sum(pieces[name][2] for name in names), rel_tol=1e-9)
    assert math.isclose(network.total_capacitance(), sum(piece[3] for piece in pieces.values()), rel_tol=1e-9)


@pytest.mark.parametrize("kit, net, variant", CASES)
def test_committed_resistance_is_sheet_times_squares(kit, net, variant):
    # every piece read back from the resistors, against the kit's sheet resistance of the variant
    _, _, resistors, _ = read_netlist(kit, net, variant)
    start = 0
    for name, (layer, length, width) in GEOMETRY[kit][net].items():
        segments = max(1, math.ceil(length / extract.SEGMENT_LENGTH))
        total = sum(value for *_, value in resistors[start:start + segments])
        start += segments
        whole = round(total)
        assert abs(total - whole) <= 1e-9 * whole, (name, total)
        milliohms = kit_sheet(kit, extract.STYLES[variant], layer).milliohms
        assert abs(whole - exact_squares(Fraction(milliohms, 1000), length, width)) <= extract.ROUNDING, name
    assert start == len(resistors)


@pytest.mark.parametrize("variant, ohms", [("nominal", 440), ("hrhc", 515), ("lrlc", 365)])
def test_ihp_long_m2_resistance(variant, ohms):
    # 1000 um / 0.20 um = 5000 squares at 88, 103 and 73 milliohm/sq
    network = spice.read(netlist_path("ihp-sg13g2", "long_m2", variant))
    assert path_resistance(network, "far") == pytest.approx(ohms, rel=1e-9, abs=0)


# Metal2 of ihp-sg13g2 to substrate per variant (defaultareacap aF/um2, defaultperimeter aF/um)
IHP_METAL2_CAPACITANCE = {"nominal": (18.180, 34.798), "hrhc": (19.561, 38.041), "lrlc": (16.737, 31.517)}


@pytest.mark.parametrize("variant", extract.VARIANTS)
def test_ihp_long_m2_capacitance_by_hand(variant):
    area, perimeter = 1000 * 0.2, 2 * (1000 + 0.2)
    areacap, fringe = IHP_METAL2_CAPACITANCE[variant]
    network = spice.read(netlist_path("ihp-sg13g2", "long_m2", variant))
    assert network.total_capacitance() == pytest.approx((area * areacap + perimeter * fringe) * 1e-18,
                                                        rel=1e-5, abs=0)


@pytest.mark.parametrize("kit, net", [(kit, net) for kit in KITS for net in sorted(EXPECTED_SEGMENTS)])
def test_corners_order_resistance_and_capacitance(kit, net):
    pieces = {variant: read_netlist(kit, net, variant)[1] for variant in extract.VARIANTS}
    for name in GEOMETRY[kit][net]:
        high, nominal, low = (pieces[variant][name] for variant in ("hrhc", "nominal", "lrlc"))
        assert high[2] > nominal[2] > low[2], name
        assert high[3] > nominal[3] > low[3], name


# the coupled two-bit bus

# bus2_m2_bus.ext as Magic 8.3.629 wrote it for sky130A (a backslash joins the long lines)
BUS_EXT = """timestamp 1797771200
version 8.3
tech sky130A
style ngspice()
scale 1000 1 500000
resistclasses 4400000 2200000 950000 3050000 120000 197000 114000 191000 120000 197000 114000 191000 48200 \
319800 2000000 48200 48200 12800 125 125 47 47 29 5
node "agg" 893 41397.5 0 -14 m2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 \
5600000 400056 0 0 0 0 0 0 0 0
node "vic" 893 41397.5 0 42 m2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 \
5600000 400056 0 0 0 0 0 0 0 0
substrate "VSUBS" 0 0 -1073741817 -1073741817 space 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 \
0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
cap "agg" "vic" 113636
"""
BUS_CAP = 'cap "agg" "vic" 113636'


def bus_coupling(kit, variant):
    """The coupling line of the committed bus and its C cards between the two wires."""
    header, pieces, _, _, couplings = read_cards(kit, BUS, variant)
    found = [COUPLING.match(line) for line in header if line.startswith("* coupling ")]
    assert len(found) == 1 and found[0], header
    return found[0], pieces, couplings


@pytest.mark.parametrize("kit, variant", BUS_CASES)
def test_bus_ports_in_order(kit, variant):
    lines = netlist_path(kit, BUS, variant).read_text().splitlines()
    assert [line for line in lines if line.startswith(".subckt")] == \
        [".subckt bus2_m2 agg_near agg_far vic_near vic_far"]


@pytest.mark.parametrize("kit, variant", BUS_CASES)
def test_bus_wires_are_chains_of_100_segments(kit, variant):
    _, pieces, resistors, capacitors, _ = read_cards(kit, BUS, variant)
    assert len(resistors) == 200
    for wire in ("agg", "vic"):
        chain = [f"{wire}_near", *(f"{wire}_n{index}" for index in range(1, 100)), f"{wire}_far"]
        own = [resistor for resistor in resistors if resistor[0].startswith(f"{wire}_")]
        assert [(first, second) for first, second, _ in own] == list(zip(chain, chain[1:]))
        length, segments, resistance, capacitance = pieces[wire]
        assert (length, segments) == (1000, 100)
        assert math.isclose(sum(value for *_, value in own), resistance, rel_tol=1e-9)
        for index, node in enumerate(chain):
            share = capacitance / segments / (2 if index in (0, segments) else 1)
            assert math.isclose(capacitors[node], share, rel_tol=1e-9), node


@pytest.mark.parametrize("kit, variant", BUS_CASES)
def test_bus_coupling_pi_sections(kit, variant):
    line, _, couplings = bus_coupling(kit, variant)
    assert line.group(1, 2) == ("agg", "vic")
    total = float(line[4])
    assert len(couplings) == 101
    for index, (first, second, value) in enumerate(couplings):
        suffix = "near" if index == 0 else "far" if index == 100 else f"n{index}"
        assert (first, second) == (f"agg_{suffix}", f"vic_{suffix}")
        assert math.isclose(value, total / 100 / (2 if index in (0, 100) else 1), rel_tol=1e-9), first
    assert math.isclose(sum(value for *_, value in couplings), total, rel_tol=1e-9)


@pytest.mark.parametrize("kit, variant", BUS_CASES)
def test_bus_coupling_by_hand(kit, variant):
    # Magic couples two facing edges of length L at spacing s by value * L / (s + offset) for every
    # sidewall line of the layer, value in aF/um and offset in um (units microns)
    line, pieces, couplings = bus_coupling(kit, variant)
    spacing = SPACING_RULES[kit][0]
    assert float(line[3]) == spacing
    rules = techfile.sidewalls(kit_tech(kit), extract.STYLES[variant], "metal2")
    estimate = pieces["agg"][0] * sum(rule.per_length(spacing) for rule in rules) * 1e-18
    assert sum(value for *_, value in couplings) == pytest.approx(estimate, rel=0.25, abs=0)


@pytest.mark.parametrize("kit, variant", BUS_CASES)
def test_bus_coupling_takes_the_offset_on_the_grid(kit, variant):
    # Magic's figures match the offset cut toward zero to whole 5 nm grid steps (-0.033 um as -0.030 um)
    line, pieces, _ = bus_coupling(kit, variant)
    [rule] = techfile.sidewalls(kit_tech(kit), extract.STYLES[variant], "metal2")
    offset = int(round(rule.offset * 1000) / 5) * 5 / 1000
    expected = pieces["agg"][0] * rule.attofarads / (SPACING_RULES[kit][0] + offset) * 1e-18
    assert float(line[4]) == pytest.approx(expected, rel=5e-6, abs=0)


@pytest.mark.parametrize("kit, variant", BUS_CASES)
def test_bus_neighbour_shields_the_substrate(kit, variant):
    # a bare wire's C is mostly fringe off its two long sides, and the neighbour takes most of one side
    _, bus, _, _, _ = read_cards(kit, BUS, variant)
    _, alone, _, _ = read_netlist(kit, "long_m2", variant)
    assert bus["agg"][3] == bus["vic"][3]
    assert 0.5 * alone["p1"][3] < bus["vic"][3] < 0.6 * alone["p1"][3]


def test_sidewall_rules_from_the_kit_files():
    sky130A = techfile.sidewalls(kit_tech("sky130A"), "ngspice()", "metal2")
    assert [(rule.attofarads, rule.offset) for rule in sky130A] == [(50.0, 0.3)]
    assert "sky130A.tech:" in sky130A[0].where
    ihp = techfile.sidewalls(kit_tech("ihp-sg13g2"), "ngspice(hrhc)", "metal2")
    assert [(rule.attofarads, rule.offset) for rule in ihp] == [(45.307, -0.032)]
    assert "ihp-sg13g2-extract.tech:" in ihp[0].where
    assert ihp[0].per_length(0.21) == pytest.approx(45.307 / 0.178)


def test_sidewall_rules_need_microns_and_a_rule(tmp_path):
    with pytest.raises(techfile.TechError, match=r"mini\.tech: style ngspice\(\) does not give its capacitance in"
                                                 r" microns"):
        techfile.sidewalls(SNIPPETS / "mini.tech", "ngspice()", "metal2")
    tech, _ = snippet_copy(tmp_path, " cscale 1\n", " cscale 1\n units microns\n")
    with pytest.raises(techfile.TechError, match="has no sidewall line for metal2 facing metal2"):
        techfile.sidewalls(tech, "ngspice()", "metal2")


@pytest.mark.parametrize("line, found", [
    ("defaultsidewall allm2 metal2 50 0.3", [(50.0, 0.3)]),
    ("defaultsidewall allm2 metal2 40", [(40.0, 0.0)]),
    ("defaultsidewall allm1 metal1 44 0.25", []),
    ("sidewall allm2 ~(allm2)/metal2 allm2 allm2 30 -0.02", [(30.0, -0.02)]),
    ("sidewall allm2 ~(allm2)/metal2 allm1 allm1 30", []),
])
def test_sidewall_line_for_the_layer(tmp_path, line, found):
    added = f" units microns\n {line}\n defaultsidewall m3 metal3 9\n"
    tech, _ = snippet_copy(tmp_path, " cscale 1\n", " cscale 1\n" + added)
    if found:
        assert [(rule.attofarads, rule.offset) for rule in techfile.sidewalls(tech, "ngspice()", "metal2")] == found
    else:
        with pytest.raises(techfile.TechError, match="no sidewall line"):
            techfile.sidewalls(tech, "ngspice()", "metal2")


@pytest.mark.parametrize("line, message", [
    ("defaultsidewall allm2 metal2 5x0", "cannot read defaultsidewall line"),
    ("defaultsidewall allm2 metal9 50", "unknown plane 'metal9'"),
    ("defaultsidewall allm2 metal2 50 0.3 1", "cannot read defaultsidewall line"),
    ("sidewall allm2 space allm2 50", "cannot read sidewall line"),
])
def test_garbled_sidewall_line_fails(tmp_path, line, message):
    tech, where = snippet_copy(tmp_path, " cscale 1\n", f" cscale 1\n units microns\n {line}\n")
    number = int(where.rsplit(":", 1)[1]) + 2
    with pytest.raises(techfile.TechError, match=rf"mini-extract\.tech:{number}: .*{re.escape(message)}"):
        techfile.sidewalls(tech, "ngspice()", "metal2")


def test_bus_ext_units():
    ext = extract.parse_ext(BUS_EXT, "bus2_m2_bus.ext")
    assert list(ext.nodes) == ["agg", "vic"]
    assert ext.nodes["vic"] == (pytest.approx(893.0), pytest.approx(41397.5e-18))
    assert ext.couplings == {("agg", "vic"): pytest.approx(113636e-18)}
    assert extract.cell_couplings(ext, "bus2_m2_bus.ext", ["agg", "vic"]) == \
        [("agg", "vic", pytest.approx(113636e-18))]
    sheet = extract.layer_sheet(ext, "bus2_m2_bus.ext", kit_tech("sky130A"), "metal2")
    extract.check_resistance(long_m2_piece(ext.nodes["vic"][0], sheet.ohms), sheet.where)


@pytest.mark.parametrize("record, number, message", [
    ('cap "agg" "vic" 1136x36', 10, "coupling capacitance '1136x36' is not a number"),
    ('cap "agg" "vic" nan', 10, "coupling capacitance 'nan' is not finite"),
    ('cap "agg" "vic"', 10, "a cap record needs two nodes and a value"),
    ('cap "agg" "vic" 113636 0', 10, "a cap record needs two nodes and a value"),
    ('cap "agg" "vic" -113636', 10, "coupling capacitance -113636 between agg and vic is not positive"),
    ('cap "agg" "vic" 0', 10, "coupling capacitance 0 between agg and vic is not positive"),
    ('cap "agg" "vic 113636', 10, "No closing quotation"),
    ('cap "agg" "vox" 113636', 10, "cap record couples vox, which is no node of the file"),
    ('cap "agg" "agg" 113636', 10, "cap record couples node agg to itself"),
    (BUS_CAP + '\ncap "vic" "agg" 5', 11, r"a second cap record between vic and agg \(first at bus2_m2_bus\.ext:10\)"),
])
def test_garbled_cap_record_names_the_line(record, number, message):
    text = BUS_EXT.replace(BUS_CAP, record)
    with pytest.raises(extract.ExtractError, match=rf"^bus2_m2_bus\.ext:{number}: {message}"):
        extract.parse_ext(text, "bus2_m2_bus.ext")


def test_coupled_cell_without_cap_record_names_the_node_line():
    ext = extract.parse_ext(BUS_EXT.replace(BUS_CAP + "\n", ""), "bus2_m2_bus.ext")
    assert ext.couplings == {}
    with pytest.raises(extract.ExtractError, match=r"^bus2_m2_bus\.ext:7: node agg shares its cell with vic, but no"
                                                   r" cap record couples it"):
        extract.cell_couplings(ext, "bus2_m2_bus.ext", ["agg", "vic"])


BUS_MANIFEST = ["tech /pdk/sky130A.tech", "techversion 1.0.493", "style ngspice()",
                "piece bus2_m2_bus.ext agg metal2 0 0 1000 0 0.14",
                "piece bus2_m2_bus.ext vic metal2 0 0.28 1000 0.28 0.14",
                "cell bus2_m2_bus.ext agg vic"]


def test_manifest_records_the_shared_cell(tmp_path):
    manifest = tmp_path / "bus2_m2.pieces"
    manifest.write_text("\n".join(BUS_MANIFEST) + "\n")
    _, _, _, entries, cells = extract.read_manifest(manifest)
    assert cells == {"bus2_m2_bus.ext": ["agg", "vic"]}
    assert [entry[:2] for entry in entries] == [("bus2_m2_bus.ext", "agg"), ("bus2_m2_bus.ext", "vic")]


@pytest.mark.parametrize("lines, message", [
    (BUS_MANIFEST[:5], "pieces agg, vic share bus2_m2_bus.ext, but no cell line lists them"),
    (BUS_MANIFEST[:5] + ["cell bus2_m2_bus.ext agg vix"],
     r"bus2_m2\.pieces:6: cell bus2_m2_bus\.ext lists agg, vix, but the pieces drawn in it are agg, vic"),
    (BUS_MANIFEST + ["cell bus2_m2_bus.ext agg vic"], r"bus2_m2\.pieces:7: a second cell line"),
    (BUS_MANIFEST + ["piece bus2_m2_p3.ext p3 metal2 0 5 1000 5 0.14"], "piece p3 has a cell of its own"),
    (BUS_MANIFEST[:5] + ["cell bus2_m2_bus.ext agg"], "cannot read"),
])
def test_manifest_with_a_wrong_cell_line_fails(tmp_path, lines, message):
    manifest = tmp_path / "bus2_m2.pieces"
    manifest.write_text("\n".join(lines) + "\n")
    with pytest.raises(extract.ExtractError, match=message):
        extract.read_manifest(manifest)


def bus_piece(name, start, end, resistance, capacitance):
    return extract.Piece(name, "metal2", start, end, 0.14, resistance, capacitance, 0.125, "hand_bus.ext")


def test_bus_netlist_by_hand():
    aggressor = bus_piece("agg", (0.0, 0.0), (20.0, 0.0), 20.0, 2e-15)
    victim = bus_piece("vic", (0.0, 0.28), (20.0, 0.28), 22.0, 4e-15)
    coupling = extract.side_by_side(aggressor, victim, 6e-15)
    assert coupling.spacing == pytest.approx(0.14)
    text = extract.netlist("hand", [aggressor, victim], HAND_CONTEXT | {"couplings": (coupling,)})
    lines = text.splitlines()
    assert lines[7] == "* coupling agg vic spacing 0.14 um C 6e-15"
    assert lines[8:] == [
        ".subckt hand agg_near agg_far vic_near vic_far",
        "R1 agg_near agg_n1 1e+01", "R2 agg_n1 agg_far 1e+01",
        "R3 vic_near vic_n1 1.1e+01", "R4 vic_n1 vic_far 1.1e+01",
        "C1 agg_near 0 5e-16", "C2 agg_n1 0 1e-15", "C3 agg_far 0 5e-16",
        "C4 vic_near 0 1e-15", "C5 vic_n1 0 2e-15", "C6 vic_far 0 1e-15",
        "C7 agg_near vic_near 1.5e-15", "C8 agg_n1 vic_n1 3e-15", "C9 agg_far vic_far 1.5e-15",
        ".ends"]


def test_coupling_needs_shared_cells():
    aggressor, victim = HAND_TREE[0], hand_piece("p9", (0.0, 0.28), (25.0, 0.28), 30.0, 3e-15)
    coupling = extract.Coupling("p1", "p9", 1e-15, 0.14)
    with pytest.raises(extract.ExtractError, match="every piece must be in a shared cell"):
        extract.netlist("hand", [aggressor, victim], HAND_CONTEXT | {"couplings": (coupling,)})


@pytest.mark.parametrize("start, end, message", [
    ((5.0, 0.28), (20.0, 0.28), "do not run side by side"),
    ((20.0, 0.28), (0.0, 0.28), "do not run side by side"),
    ((0.0, 0.28), (0.0, 20.28), "do not run side by side"),
    ((0.0, 0.0), (20.0, 0.0), "do not run side by side"),
    ((0.0, 0.1), (20.0, 0.1), "overlap"),
])
def test_coupled_pieces_must_run_side_by_side(start, end, message):
    aggressor = bus_piece("agg", (0.0, 0.0), (20.0, 0.0), 20.0, 2e-15)
    with pytest.raises(extract.ExtractError, match=f"pieces agg and vic .*{message}"):
        extract.side_by_side(aggressor, bus_piece("vic", start, end, 20.0, 2e-15), 1e-15)


@pytest.mark.parametrize("layer", ["metal1", "metal2", "met1", "met2"])
def test_sky130A_sheet_from_the_kit_file(layer):
    sheet = techfile.sheet_resistance(kit_tech("sky130A"), "ngspice()", layer)
    assert sheet.milliohms == 125 and sheet.ohms == 0.125
    assert "sky130A.tech:" in sheet.where


def test_sky130A_sheet_matches_the_ext_resist_classes():
    ext = extract.parse_ext(LONG_M2_EXT, "long_m2_p1.ext")
    assert len(ext.resistclasses) == 24
    sheet = extract.layer_sheet(ext, "long_m2_p1.ext", kit_tech("sky130A"), "metal2")
    assert (sheet.ohms, sheet.index, sheet.classes) == (0.125, 19, 24)
    extract.check_resistance(long_m2_piece(ext.nodes["p1"][0], sheet.ohms), sheet.where)


def test_resist_classes_that_differ_from_the_tech_file_stop(tmp_path):
    ext = extract.parse_ext(LONG_M2_EXT.replace(" 12800 125 125 47 ", " 12800 125 130 47 "), "long_m2_p1.ext")
    with pytest.raises(extract.ExtractError, match=r"long_m2_p1\.ext: Magic's resist classes .* class 19"):
        extract.layer_sheet(ext, "long_m2_p1.ext", kit_tech("sky130A"), "metal2")
    short = extract.parse_ext(LONG_M2_EXT.replace(" 29 5\n", " 29\n"), "long_m2_p1.ext")
    with pytest.raises(extract.ExtractError, match="are not the 24 classes"):
        extract.layer_sheet(short, "long_m2_p1.ext", kit_tech("sky130A"), "metal2")
    with pytest.raises(extract.ExtractError, match="no resistclasses record"):
        extract.layer_sheet(extract.parse_ext(GOOD_EXT, "p1.ext"), "p1.ext", kit_tech("sky130A"), "metal2")


@pytest.mark.parametrize("styles", [("ngspice", "swapped"), ("swapped", "ngspice")])
@pytest.mark.parametrize("variants", [("()", "(hrhc)", "(lrlc)"), ("(lrlc)", "(hrhc)", "()")])
def test_sheet_from_the_variant_block(styles, variants):
    # variants.tech holds the blocks of style ngspice in the order (), (hrhc), (lrlc) and of swapped reversed
    tech = SNIPPETS / "variants.tech"
    for style in styles:
        for variant in variants:
            sheet = techfile.sheet_resistance(tech, style + variant, "metal2")
            assert sheet.milliohms == {"()": 88, "(hrhc)": 103, "(lrlc)": 73}[variant]
            assert (sheet.index, sheet.classes) == (0, 1)


def test_ihp_sheet_follows_the_style_name():
    # Metal2 at 0.20 um over 1000 um: 440 ohm nominal, 515 ohm with hrhc (Magic 8.3.629 wrote both)
    tech = kit_tech("ihp-sg13g2")
    for style, milliohms in (("ngspice()", 88), ("ngspice(hrhc)", 103)):
        sheet = techfile.sheet_resistance(tech, style, "metal2")
        assert sheet.milliohms == milliohms and sheet.classes == 12
        assert "ihp-sg13g2-extract.tech:" in sheet.where
        assert round(sheet.ohms * 1000 / 0.20, 6) == {88: 440, 103: 515}[milliohms]


def test_sheet_follows_style_variants_and_includes():
    tech = SNIPPETS / "mini.tech"
    assert techfile.sheet_resistance(tech, "ngspice()", "metal2") == \
        techfile.Sheet(88, 2, 3, f"{SNIPPETS / 'mini-extract.tech'}:10")
    assert techfile.sheet_resistance(tech, "ngspice()", "met1").milliohms == 110
    # the hrhc value is continued on the next line with a backslash
    assert techfile.sheet_resistance(tech, "ngspice(hrhc)", "m2").milliohms == 103
    assert techfile.sheet_resistance(tech, "lvs", "metal2") == \
        techfile.Sheet(1, 0, 1, f"{SNIPPETS / 'mini-extract.tech'}:23")


def test_lines_ahead_of_the_first_style_belong_to_no_style(tmp_path):
    # the case holds "variants *" and a 50 milliohm metal2 resist line ahead of the first style
    shutil.copy(SNIPPETS / "mini.tech", tmp_path / "mini.tech")
    shutil.copy(SNIPPETS / "mini-extract-preamble.tech", tmp_path / "mini-extract.tech")
    tech, where = tmp_path / "mini.tech", tmp_path / "mini-extract.tech"
    assert techfile.sheet_resistance(tech, "ngspice()", "metal2") == techfile.Sheet(88, 2, 3, f"{where}:13")
    assert techfile.sheet_resistance(tech, "ngspice(hrhc)", "metal2") == techfile.Sheet(103, 2, 3, f"{where}:18")
    assert techfile.sheet_resistance(tech, "lvs", "metal2") == techfile.Sheet(1, 0, 1, f"{where}:26")


@pytest.mark.parametrize("text, tokens", [
    ("", []),
    ("a", ["a"]),
    (' resist "(allm2)/metal2 x"\t8\\8  ""', ["resist", "(allm2)/metal2 x", "88", ""]),
])
def test_tokens(text, tokens):
    assert techfile._tokens(text, "mini.tech:4") == tokens


def test_tokenizer_stops_one_step_past_its_limit():
    # a line of two characters may take 5 steps
    steps = techfile._steps("ab", "mini.tech:4")
    for _ in range(5):
        next(steps)
    with pytest.raises(techfile.TechError, match=r"mini\.tech:4: the line was not split into tokens within 5 steps"):
        next(steps)


@pytest.mark.parametrize("layer, message", [
    ("metal3", r"mini\.tech: style ngspice\(\) has no resist value for layer metal3"),
    ("m3fill", r"mini-extract\.tech:20: style ngspice\(\) extracts no resistance for layer m3fill"),
    ("via1", "layer via1 is a contact"),
    ("metal9", "layer metal9 is not a type"),
])
def test_layer_without_resist_value_fails(layer, message):
    with pytest.raises(techfile.TechError, match=message):
        techfile.sheet_resistance(SNIPPETS / "mini.tech", "ngspice()", layer)


def test_unknown_style_fails():
    with pytest.raises(techfile.TechError, match=r"mini\.tech: the extract section has no style ngspice\(lrlc\)"):
        techfile.sheet_resistance(SNIPPETS / "mini.tech", "ngspice(lrlc)", "metal2")


@pytest.mark.parametrize("old, new, message", [
    ("metal2         88", "metal2         8x8", "resist value '8x8' is not a whole number"),
    ("metal2         88", "metal2         88 0.5 1", "a resist line needs types"),
    ("metal2         88", "metal2         88 half", "cannot read resist line"),
    ("(allm2)/metal2         88", "(allm2/metal2         88", "unmatched parenthesis"),
    ("(allm2)/metal2         88", "(allm2)/metal9         88", "cannot read '/metal9'"),
])
def test_garbled_resist_line_fails(tmp_path, old, new, message):
    tech, where = snippet_copy(tmp_path, old, new)
    with pytest.raises(techfile.TechError, match=re.escape(where) + ": .*" + re.escape(message)):
        techfile.sheet_resistance(tech, "ngspice()", "metal2")


def test_garbled_resist_line_stops_the_piece(tmp_path):
    tech, where = snippet_copy(tmp_path, "metal2         88", "metal2         8x8")
    ext = extract.Ext("mini", "ngspice()", {}, (3000000, 110, 88))
    with pytest.raises(extract.ExtractError, match=r"p1\.ext: sheet resistance of metal2: .*" + re.escape(where)):
        extract.layer_sheet(ext, "p1.ext", tech, "metal2")


def test_unreadable_tech_file_fails(tmp_path):
    with pytest.raises(techfile.TechError, match=r"cannot read technology file .*missing\.tech"):
        techfile.sheet_resistance(tmp_path / "missing.tech", "ngspice()", "metal2")
    shutil.copy(SNIPPETS / "mini.tech", tmp_path / "mini.tech")
    with pytest.raises(techfile.TechError, match=r"cannot read technology file .*mini-extract\.tech"):
        techfile.sheet_resistance(tmp_path / "mini.tech", "ngspice()", "metal2")


@pytest.mark.parametrize("offset", [-0.49, 0.49, -0.5, 0.5])
def test_resistance_within_rounding_passes(offset):
    assert math.isclose(float(LONG_M2_EXPECTED), 892.857142857, rel_tol=1e-9)
    piece = long_m2_piece(float(LONG_M2_EXPECTED) + offset)
    assert math.isclose(piece.expected, float(LONG_M2_EXPECTED), rel_tol=1e-12)
    extract.check_resistance(piece, "sky130A.tech:4991")


def test_magic_figure_passes():
    extract.check_resistance(long_m2_piece(893.0), "sky130A.tech:4991")


@pytest.mark.parametrize("offset", [-0.500001, 0.500001, -0.51, 0.51, -50.0, 50.0])
def test_resistance_past_rounding_stops(offset):
    piece = long_m2_piece(float(LONG_M2_EXPECTED) + offset)
    with pytest.raises(extract.ExtractError) as caught:
        extract.check_resistance(piece, "/pdk/sky130A.tech:4991")
    message = str(caught.value)
    for needed in ("piece p1", "metal2", f"{piece.resistance:g} ohm", "892.857 ohm", "0.125 ohm/sq",
                   "/pdk/sky130A.tech:4991"):
        assert needed in message


def test_resistance_check_refuses_other_units():
    ext = extract.parse_ext(LONG_M2_EXT.replace("scale 1000 1", "scale 1 1"), "long_m2_p1.ext")
    with pytest.raises(extract.ExtractError, match="whole ohms"):
        extract.layer_sheet(ext, "long_m2_p1.ext", kit_tech("sky130A"), "metal2")


HEADER = """* generator neroma.layout.extract: long_m2 distributed RC, 10 um segments or shorter, pi sections
* magic 8.3.629
* technology $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.tech version 1.0.0
* extraction style ngspice(hrhc) variant hrhc
* recipe neroma/layout/ihp-sg13g2/long_m2.tcl
.subckt long_m2 near far
R1 near far 515
.ends
"""
STYLE_LINE = "* extraction style ngspice(hrhc) variant hrhc\n"


@pytest.mark.parametrize("variant", extract.VARIANTS)
def test_read_variant(variant):
    text = HEADER.replace(STYLE_LINE, f"* extraction style {extract.STYLES[variant]} variant {variant}\n")
    assert extract.read_variant(text, "long_m2.spice") == variant


@pytest.mark.parametrize("text, message", [
    (HEADER.replace(STYLE_LINE, ""), "no '\\* extraction style STYLE variant VARIANT' line"),
    (HEADER.replace(STYLE_LINE, STYLE_LINE * 2), "2 extraction style lines, expected one"),
    (HEADER.replace(STYLE_LINE, STYLE_LINE + STYLE_LINE.replace("hrhc", "lrlc")), "2 extraction style lines"),
    (HEADER.replace(STYLE_LINE, STYLE_LINE.replace("hrhc", "typical")), "unknown extraction variant 'typical'"),
    (HEADER.replace(STYLE_LINE, STYLE_LINE.replace("variant hrhc", "variant lrlc")),
     r"variant lrlc is extracted with style ngspice\(lrlc\), not ngspice\(hrhc\)"),
    (HEADER.replace(STYLE_LINE, STYLE_LINE.replace(" variant hrhc", "")), "cannot read"),
    (HEADER.replace(STYLE_LINE, STYLE_LINE.replace("variant hrhc", "variant hrhc lrlc")), "cannot read"),
])
def test_read_variant_fails(text, message):
    with pytest.raises(extract.ExtractError, match=r"^/nets/long_m2\.spice: " + message):
        extract.read_variant(text, Path("/nets/long_m2.spice"))


def test_unknown_variant_on_the_command_line_stops(tmp_path, capsys):
    with pytest.raises(SystemExit) as caught:
        extract.main(["--kit", "ihp-sg13g2", "--net", "long_m2", "--variant", "typical",
                      "--out", str(tmp_path / "out.spice"), "--work", str(tmp_path / "work")])
    assert caught.value.code == 2
    # argparse quotes the choices on some Python versions and not on others
    said = capsys.readouterr().err.replace("'", "")
    assert "argument --variant: invalid choice: typical (choose from nominal, hrhc, lrlc)" in said
    assert not (tmp_path / "out.spice").exists()
    assert not (tmp_path / "work").exists()


def test_unknown_variant_stops_before_magic(tmp_path):
    with pytest.raises(extract.ExtractError, match="unknown extraction variant 'hrlc', expected one of nominal,"):
        extract.run_magic("ihp-sg13g2", "long_m2", tmp_path / "work", "hrlc")
    assert not (tmp_path / "work").exists()


def test_default_netlist_names():
    assert [extract.netlist_name("fork_m2", variant) for variant in extract.VARIANTS] == \
        ["fork_m2.spice", "fork_m2.hrhc.spice", "fork_m2.lrlc.spice"]


def test_manifest_without_style_fails(tmp_path):
    manifest = tmp_path / "long_m2.pieces"
    lines = ["tech /pdk/ihp-sg13g2.tech", "techversion 1.0.0", "style ngspice(hrhc)",
             "piece long_m2_p1.ext p1 metal2 0 0 1000 0 0.2"]
    manifest.write_text("\n".join(lines) + "\n")
    assert extract.read_manifest(manifest)[2] == "ngspice(hrhc)"
    manifest.write_text("\n".join(lines[:2] + lines[3:]) + "\n")
    with pytest.raises(extract.ExtractError, match="tech, techversion, style or pieces missing"):
        extract.read_manifest(manifest)


# Magic runs, each well under a second

def magic_run(kit, script, cwd, **environment):
    rcfile = Path(os.environ["PDK_ROOT"]) / kit / "libs.tech" / "magic" / f"{kit}.magicrc"
    assert shutil.which("magic"), "magic is not on PATH"
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)], cwd=cwd,
                            env=dict(os.environ, **environment), stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout[-2000:]
    return result.stdout


@pytest.mark.parametrize("kit", KITS)
def test_drawn_widths_are_the_drc_minimum(kit, tmp_path):
    kit_tech(kit)
    drawn = {(layer, width) for pieces in GEOMETRY[kit].values() for layer, _, width in pieces.values()}
    # one 5 nm grid step under the drawn width must break the layer's width rule, the drawn width none
    expected = {}
    for layer, width in sorted(drawn):
        expected[layer, f"{width - 0.005:.3f}"] = WIDTH_RULES[kit][layer]
        expected[layer, f"{width:.3f}"] = None
    output = magic_run(kit, SNIPPETS / "width_drc.tcl", tmp_path,
                       NEROMA_WIDTH_CASES=" ".join(f"{layer} {width}" for layer, width in expected))
    found = {}
    for line in output.splitlines():
        if line.startswith("width "):
            _, layer, width, errors = line.split(" ", 3)
            found[layer, width] = errors
    assert set(found) == set(expected)
    for case, rule in expected.items():
        if rule is None:
            assert found[case] == "{}", case
        else:
            assert re.fullmatch(r"\{\{\w+ width < [0-9.]+(um)? \(" + re.escape(rule) + r"\)\}\}", found[case]), case


# one pair of wires per {layer width spacing length} in NEROMA_SPACING_CASES
SPACING_DRC = """drc on
set index 0
foreach {layer width spacing length} $::env(NEROMA_SPACING_CASES) {
    incr index
    load pair$index -silent
    set pitch [expr {$width + $spacing}]
    box 0um 0um ${length}um ${width}um
    paint $layer
    box 0um [format %.3f $pitch]um ${length}um [format %.3f [expr {$pitch + $width}]]um
    paint $layer
    box -1um -1um [expr {$length + 1}]um [format %.3f [expr {$pitch + $width + 1}]]um
    drc check
    drc catchup
    puts "spacing $layer $spacing [list [lmap {why boxes} [drc listall why] {set why}]]"
}
quit -noprompt
"""


@pytest.mark.parametrize("kit", KITS)
def test_bus_spacing_is_the_drc_minimum(kit, tmp_path):
    # the pair as drawn, one 5 nm grid step closer and, on ihp-sg13g2, two steps closer
    spacing, rule = SPACING_RULES[kit]
    layer, length, width = GEOMETRY[kit][BUS]["agg"]
    expected = {f"{spacing:.3f}": None, f"{spacing - 0.005:.3f}": rule}
    if kit == "ihp-sg13g2":
        expected[f"{spacing - 0.010:.3f}"] = rule
    script = tmp_path / "spacing_drc.tcl"
    script.write_text(SPACING_DRC)
    output = magic_run(kit, script, tmp_path,
                       NEROMA_SPACING_CASES=" ".join(f"{layer} {width} {gap} {length}" for gap in expected))
    found = {}
    for line in output.splitlines():
        if line.startswith("spacing "):
            _, drawn, gap, errors = line.split(" ", 3)
            assert drawn == layer
            found[gap] = errors
    assert set(found) == set(expected)
    for gap, named in expected.items():
        if named is None:
            assert found[gap] == "{}", gap
        else:
            assert re.fullmatch(r"\{\{Metal2 spacing < [0-9.]+(um)? \(" + re.escape(named) + r"\)\}\}", found[gap]), gap


def test_wires_too_far_apart_to_couple_stop(tmp_path, monkeypatch):
    # at 20 um apart Magic writes the shared cell without a cap record
    recipes = tmp_path / "recipes"
    (recipes / "sky130A").mkdir(parents=True)
    wire = Path(extract.__file__).parent / "wire.tcl"
    (recipes / "sky130A" / "far_bus.tcl").write_text(
        "set net far_bus\n"
        "set pieces {\n    {agg metal2 0 0 100 0 0.14}\n    {vic metal2 0 20 100 20 0.14}\n}\n"
        "set cells {\n    {bus agg vic}\n}\n"
        f"source {wire}\n")
    monkeypatch.setattr(extract, "HERE", recipes)
    with pytest.raises(extract.ExtractError, match=r"far_bus_bus\.ext:7: node agg shares its cell with vic, but no cap"
                                                   r" record couples it"):
        extract.run_magic("sky130A", "far_bus", tmp_path / "work")
    assert "\ncap " not in (tmp_path / "work" / "far_bus_bus.ext").read_text()


@pytest.mark.parametrize("kit, net, variant", [("ihp-sg13g2", "long_m2", "hrhc"), ("sky130A", "fork_m2", "lrlc"),
                                               ("ihp-sg13g2", BUS, "nominal"), ("sky130A", BUS, "hrhc")])
def test_extraction_regenerates_the_committed_netlist(kit, net, variant, tmp_path, capsys):
    out = tmp_path / extract.netlist_name(net, variant)
    status = extract.main(["--kit", kit, "--net", net, "--variant", variant, "--out", str(out),
                           "--work", str(tmp_path / "work")])
    assert status == 0, capsys.readouterr().err
    assert out.read_text() == netlist_path(kit, net, variant).read_text()
    style = extract.STYLES[variant]
    for ext in (tmp_path / "work" / kit / net / variant).glob("*.ext"):
        assert f"\nstyle {style}\n" in ext.read_text()


def test_style_that_magic_ignores_stops(tmp_path, monkeypatch):
    # Magic keeps ngspice() after an unknown style name, which the .ext style record shows
    monkeypatch.setitem(extract.STYLES, "hrhc", "ngspice(bogus)")
    with pytest.raises(extract.ExtractError, match=r"long_m2_p1\.ext: Magic extracted with style ngspice\(\), but"
                                                   r" variant hrhc needs ngspice\(bogus\)"):
        extract.run_magic("ihp-sg13g2", "long_m2", tmp_path / "work", "hrhc")


@pytest.mark.parametrize("value, text", [(1.000000000004, "1.000000000004e+00"), (8.93e2, "8.93e+02"),
                                         (0.1 + 0.2, "3e-01"), (-2.5e-16, "-2.5e-16")])
def test_spice_number_is_shortest_within_its_claim(value, text):
    written = extract.spice_number(value)
    assert written == text
    assert abs(float(written) - value) <= 1e-12 * abs(value)
