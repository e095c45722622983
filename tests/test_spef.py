import gzip
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from neroma import kits, mna
from neroma.parasitics import spef, spice
from neroma.parasitics.network import GROUND, NetworkError
from neroma.sta import design

ROUTED = Path(__file__).parent / "fixtures" / "routed"
NETS = Path(__file__).parent / "cases" / "nets"
SPEF = {"sky130hd": ROUTED / "sky130hd" / "gcd.spef", "ihp-sg13g2": ROUTED / "ihp-sg13g2" / "gcd.spef"}
PAIRS = {"sky130hd": ("_079_", "_119_/_124_"), "ihp-sg13g2": ("resp_msg[1]", "resp_msg[2]")}
FREQUENCIES = (1e6, 1e9, 1e11)
ROUTED_NETS = sorted(ROUTED.glob("*/*.spice"))

SMALL = """*SPEF "IEEE 1481-1998"
*DESIGN "small"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 a
*2 b
*3 u1
*4 u2
*5 u3
*6 u4

*D_NET *1 0.004
*CONN
*I *3:X O *D buf
*I *4:A I *D inv
*CAP
1 *3:X 0.001
2 *1:1 0.001
3 *1:1 *2:1 0.002
*RES
1 *3:X *1:1 10
2 *1:1 *4:A 20
*END

*D_NET *2 0.003
*CONN
*I *5:X O *D buf
*I *6:A I *D inv
*CAP
1 *2:1 0.001
2 *1:1 *2:1 0.002
*RES
1 *5:X *2:1 30
2 *2:1 *6:A 40
*END
"""


def admittances(network):
    system = mna.stamp(network)
    return [system.admittance(2j * np.pi * frequency) for frequency in FREQUENCIES]


def same_admittance(first, second, tolerance=1e-12):
    for one, other in zip(admittances(first), admittances(second)):
        assert np.abs(one - other).max() <= tolerance * np.abs(other).max()


def small(tmp_path, text=SMALL):
    path = tmp_path / "small.spef"
    path.write_text(text)
    return path


def spef_name(path):
    return re.search(r"(?m)^\* SPEF net: (\S+) \(", path.read_text())[1]


@pytest.mark.parametrize("path", ROUTED_NETS, ids=lambda path: f"{path.parent.name}/{path.stem}")
def test_routed_net_from_spef_is_its_spice_form(path):
    from_spef = spef.read(SPEF[path.parent.name], [spef_name(path)])
    from_spice = spice.read(path)
    assert len(from_spef.ports) == len(from_spice.ports)
    assert from_spef.name == from_spice.name
    same_admittance(from_spef, from_spice)


def test_small_pair_reads_its_coupling_once(tmp_path):
    network = spef.read(small(tmp_path), ["a", "b"])
    assert network.ports == ["u1:X", "u2:A", "u3:X", "u4:A"]
    assert network.nets == (2, 2)
    coupling = [element for element in network.elements if element.kind == "C" and GROUND not in (element.a, element.b)]
    assert [(element.a, element.b, element.value) for element in coupling] == [("a:1", "b:1", 2e-15)]
    assert network.total_capacitance() == pytest.approx(5e-15, rel=1e-12)


def test_small_net_alone_grounds_its_coupling(tmp_path):
    network = spef.read(small(tmp_path), ["b"])
    assert network.summary.grounded_coupling == 1
    assert network.total_capacitance() == pytest.approx(3e-15, rel=1e-12)
    assert network.ports == ["u3:X", "u4:A"]


@pytest.mark.parametrize("kit", sorted(PAIRS))
def test_gcd_pair_keeps_each_coupling_once(kit):
    first, second = PAIRS[kit]
    pair = spef.read(SPEF[kit], [first, second])
    alone = [spef.read(SPEF[kit], [name]) for name in (first, second)]
    between = sum(element.value for element in pair.elements if element.kind == "C"
                  and GROUND not in (element.a, element.b)
                  and (element.a in alone[0].nodes) != (element.b in alone[0].nodes))
    assert between > 0
    # each net alone grounds the coupling at full value, so the pair holds it once less
    summed = sum(network.total_capacitance() for network in alone)
    assert pair.total_capacitance() == pytest.approx(summed - between, rel=1e-12)
    assert pair.nets == (len(alone[0].ports), len(alone[1].ports))


def test_differing_coupling_names_both_lines(tmp_path):
    text = SMALL.replace("2 *1:1 *2:1 0.002", "2 *1:1 *2:1 0.0025")
    with pytest.raises(NetworkError) as raised:
        spef.read(small(tmp_path, text), ["a", "b"])
    message = str(raised.value)
    assert "line 26" in message and "line 38" in message and "\n" not in message


def test_total_difference_is_in_the_summary(tmp_path):
    network = spef.read(small(tmp_path, SMALL.replace("*D_NET *1 0.004", "*D_NET *1 0.0041")), ["a", "b"])
    assert "a *D_NET total 4.1 fF, +2.5 % from its capacitors" in network.describe()
    assert "b *D_NET total 3 fF, equal to its capacitors" in network.describe()


BAD = [
    ("no driver", ("*I *3:X O *D buf", "*I *3:X I *D buf"), "has no driver", 19),
    ("two drivers", ("*I *4:A I *D inv", "*I *4:A O *D inv"), "2 drivers, on lines 21, 22", None),
    ("unknown unit", ("*C_UNIT 1 PF", "*C_UNIT 1 NF"), "unknown unit 'NF'", 7),
    ("garbled value", ("1 *3:X 0.001", "1 *3:X 0.0o1"), "'0.0o1' is not a number", 24),
    ("negative value", ("1 *3:X 0.001", "1 *3:X -0.001"), "must not be negative", 24),
    ("dangling node", ("2 *1:1 *4:A 20", "2 *1:1 *1:2 20\n3 *1:9 *4:A 20"), "dangling", None),
    ("unmapped name", ("*I *4:A I *D inv", "*I *9:A I *D inv"), "*9 is not in the *NAME_MAP", 22),
    ("foreign node", ("2 *1:1 *4:A 20", "2 *1:1 *6:A 20"), "u4:A is not a node of net a", 29),
    ("unknown section", ("*RES\n1 *3:X", "*FOO\n*RES\n1 *3:X"), "*FOO is not part of the SPEF", 27),
    ("no end", ("20\n*END\n\n*D_NET *2", "20\n\n*D_NET *2"), "before the *END", 31),
    ("cut node name", ("1 *3:X 0.001", "1 *3: 0.001"), "'*3:' is not a node name", 24),
    ("sections out of order", ("*RES\n1 *3:X *1:1 10", "*CAP\n1 *3:X *1:1 10"), "*CAP out of order", 27),
    ("port that is a pin", ("*I *5:X O *D buf", "*P *5:X O"), "'*5:X' is not a port", 34),
    ("pin listed twice", ("*I *4:A I *D inv", "*I *4:A I *D inv\n*I *4:A I *D inv"), "u2:A is listed twice", 23),
    ("attribute without its value", ("*I *4:A I *D inv", "*I *4:A I *D"), "*D needs 1 value", 22),
    ("bidirectional pin and no driver", ("*I *3:X O *D buf", "*I *3:X B *D buf"),
     "net a has no driver, and its bidirectional pin u1:X (line 21) is not taken for its driver", 21),
]


@pytest.mark.parametrize("old, new, said, line", [(*case[1], *case[2:]) for case in BAD], ids=[case[0] for case in BAD])
def test_bad_input_is_a_one_line_error_naming_its_line(tmp_path, old, new, said, line):
    assert old in SMALL
    path = small(tmp_path, SMALL.replace(old, new, 1))
    with pytest.raises(NetworkError) as raised:
        spef.read(path, ["a", "b"])
    message = str(raised.value)
    assert said in message and "\n" not in message
    assert message.startswith(str(path))
    if line:
        assert f"{path}:{line}:" in message


def test_net_the_file_lacks(tmp_path):
    with pytest.raises(NetworkError, match=r"no net 'c' in the file \(2 nets"):
        spef.read(small(tmp_path), ["c"])
    with pytest.raises(NetworkError, match="2 nets in the file, so one must be named"):
        spef.read(small(tmp_path))
    with pytest.raises(NetworkError, match="no such file"):
        spef.read(tmp_path / "none.spef", ["a"])
    binary = tmp_path / "binary.spef"
    binary.write_bytes(b"*SPEF \xff\xfe")
    with pytest.raises(NetworkError, match="not a text SPEF file"):
        spef.read(binary, ["a"])
    with pytest.raises(NetworkError, match=r"small.spef:20: unknown connection attribute '\*X'"):
        spef.read(small(tmp_path, SMALL.replace("*6 u4\n", "*6 u4\n\n*PORTS\nin I *X 1\n")), ["a"])


def test_units_scale_values(tmp_path):
    text = SMALL.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF").replace("*R_UNIT 1 OHM", "*R_UNIT 2 KOHM")
    network = spef.read(small(tmp_path, text), ["a"])
    values = {element.name: element.value for element in network.elements}
    assert sorted(value for value in values.values() if value < 1) == pytest.approx([1e-18, 1e-18, 2e-18])
    assert sorted(value for value in values.values() if value > 1) == [20000.0, 40000.0]


def written(network, names, tmp_path):
    nets = [spef.Net(name, [spef.Pin(f"d{index}:X", "O", "buf")] +
                     [spef.Pin(f"r{index}_{k}:A", "I", "inv") for k in range(1, len(group))])
            for index, (name, group) in enumerate(zip(names, network.groups))]
    path = tmp_path / "written.spef"
    spef.write(path, "stage", [(network, nets)], [("in", "I")])
    return path


@pytest.mark.parametrize("source", ["fork_m2", "bus2_m2", "routed"])
def test_written_spef_reads_back_the_same(tmp_path, source):
    if source == "routed":
        network, names = spef.read(SPEF["ihp-sg13g2"], list(PAIRS["ihp-sg13g2"])), ["aggressor", "victim"]
    elif source == "bus2_m2":
        network, names = spice.read(NETS / "sky130A" / "bus2_m2.spice", nets=(2, 2)), ["aggressor", "victim"]
    else:
        network = spice.read(NETS / "sky130A" / "fork_m2.spice")
        names = [network.name]
    path = written(network, names, tmp_path)
    back = spef.read(path, names)
    assert [len(group) for group in back.groups] == [len(group) for group in network.groups]
    assert len(back.elements) == len(network.elements)
    same_admittance(back, network)

    text = path.read_text()
    internal = set(re.findall(r"\b(\w+):(\w+)\b", text))
    assert all(net in names and index.isdigit() for net, index in internal if not net.startswith(("d", "r")))
    if len(names) == 2:
        # each coupling capacitor under both nets
        sections = re.findall(r"\*D_NET (\w+) .*?\*END", text, flags=re.S)
        assert sections == names
        couplings = [set(re.findall(r"(?m)^\d+ (\S+ \S+) \S+$", block))
                     for block in re.split(r"\*D_NET ", text)[1:]]
        assert couplings[0] & couplings[1]


def test_stage_spef_holds_every_driver_net(tmp_path):
    kit = kits.load("sky130A")
    network = spice.read(NETS / "sky130A" / "fork_m2.spice")
    verilog, path = design.write(tmp_path, kit, "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__nand3_1", network,
                                 [network.name], [("drv", "in")])
    assert spef.nets(path) == ["in", "fork_m2", "out1", "out2"]
    for name in ("out1", "out2"):
        load = spef.read(path, [name])
        assert load.total_capacitance() == pytest.approx(5e-15)
    same_admittance(spef.read(path, ["fork_m2"]), network)
    text = verilog.read_text()
    assert "sky130_fd_sc_hd__buf_2 drv (.A(in), .X(fork_m2));" in text
    assert "sky130_fd_sc_hd__nand3_1 r2 (.A(fork_m2), .Y(out2));" in text


STA_TOTALS = """read_liberty $::env(LIBERTY)
read_verilog $::env(VERILOG)
link_design stage
read_spef $::env(SPEF)
report_net -digits 6 aggressor
report_net -digits 6 victim
"""


def test_opensta_sees_the_coupling_of_both_nets(tmp_path):
    # a writer that lists a coupling under one net only leaves the other net short of it in OpenSTA
    if shutil.which("sta") is None:
        pytest.fail("sta (OpenSTA) is not on PATH")
    kit = kits.load("ihp-sg13g2")
    network = spef.read(SPEF["ihp-sg13g2"], list(PAIRS["ihp-sg13g2"]))
    verilog, path = design.write(tmp_path, kit, "sg13g2_buf_4", "sg13g2_nor2_2", network, ["aggressor", "victim"],
                                 [("agg", "in"), ("vic", "quiet")])
    script = tmp_path / "totals.tcl"
    script.write_text(STA_TOTALS)
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                            env={"PATH": os.environ["PATH"], "LIBERTY": str(kit.liberty("typ")),
                                 "VERILOG": str(verilog), "SPEF": str(path)},
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    wires = [float(value) * 1e-12 for value in re.findall(r"Wire capacitance: ([\d.]+)", result.stdout)]
    islands = network.islands()
    expected = []
    for group in network.groups:
        mine = {node for node in network.nodes if islands[node] == islands[group[0]]}
        expected.append(sum(element.value for element in network.of_kind("C") if {element.a, element.b} & mine))
    assert wires == pytest.approx(expected, rel=1e-4)


def test_sink_without_a_resistor_path_names_both_lines(tmp_path):
    text = SMALL.replace("2 *1:1 *4:A 20\n", "").replace("3 *1:1 *2:1 0.002\n", "3 *1:1 *2:1 0.002\n4 *4:A 0.001\n", 1)
    with pytest.raises(NetworkError, match=r"ports u1:X and u2:A have no resistor path between them, lines 21, 22$"):
        spef.read(small(tmp_path, text), ["a"])


def test_floating_piece_of_a_net_is_an_error(tmp_path):
    text = SMALL.replace("2 *1:1 *4:A 20\n", "2 *1:1 *4:A 20\n3 *1:5 *1:6 5\n").replace(
        "3 *1:1 *2:1 0.002\n", "3 *1:1 *2:1 0.002\n4 *1:5 0.001\n5 *1:6 0.001\n", 1)
    with pytest.raises(NetworkError, match=r"node a:5 has no resistor or inductor path to a port or to ground"):
        spef.read(small(tmp_path, text), ["a"])


def test_names_with_spef_delimiters_are_escaped_and_read_back(tmp_path):
    network = spice.read(NETS / "sky130A" / "short_m1.spice")
    nets = [spef.Net("data[3]", [spef.Pin("u/1:X", "O", "buf"), spef.Pin("u2:A", "I", "inv")])]
    path = tmp_path / "escaped.spef"
    text = spef.write(path, "stage", [(network, nets)])
    assert "*D_NET data\\[3\\] " in text and "*I u\\/1:X O *D buf" in text
    back = spef.read(path, ["data[3]"])
    assert back.ports == ["u/1:X", "u2:A"]
    same_admittance(back, network)


def test_spice_form_of_a_spef_net_keeps_every_node_apart():
    network = spef.read(SPEF["sky130hd"], ["_119_/_021_"])
    text = spice.write(network)
    assert ":" not in text and "/" not in text
    back = spice.parse(text, "written.spice")
    assert len(back.nodes) == len(network.nodes)
    same_admittance(back, network)
    names = spice.safe_names(["a:1", "a_1", "a/1", "b"])
    assert names == {"a:1": "a_1_2", "a_1": "a_1", "a/1": "a_1_3", "b": "b"}


def test_a_net_named_twice_or_a_pin_on_two_nets_fails(tmp_path):
    with pytest.raises(NetworkError, match="a net is named twice"):
        spef.read(small(tmp_path), ["a", "a"])
    text = SMALL.replace("*I *6:A I *D inv", "*I *4:A I *D inv").replace("2 *2:1 *6:A 40", "2 *2:1 *4:A 40")
    with pytest.raises(NetworkError, match=r"small.spef:35: u2:A is also on net a"):
        spef.read(small(tmp_path, text), ["a", "b"])


def test_writer_needs_a_name_for_each_net_and_a_pin_for_each_port(tmp_path):
    network = spef.read(small(tmp_path), ["a", "b"])
    pins = [spef.Pin("d:X", "O", "buf"), spef.Pin("r:A", "I", "inv")]
    with pytest.raises(NetworkError, match="1 net names for 2 nets"):
        spef.write(None, "stage", [(network, [spef.Net("a", pins)])])
    with pytest.raises(NetworkError, match="net b has 2 ports and 1 pins"):
        spef.write(None, "stage", [(network, [spef.Net("a", pins), spef.Net("b", pins[:1])])])


def test_difference_of_a_stated_total():
    from neroma.parasitics.network import difference

    assert difference(4.1e-15, 4e-15) == "+2.5 % from its capacitors"
    assert difference(3.9e-15, 4e-15) == "-2.5 % from its capacitors"
    assert difference(4e-15, 4e-15 * (1 + 1e-13)) == "equal to its capacitors"
    assert difference(1e-15, 0.0) == "its capacitors 0 fF"


def test_stage_net_names_are_verilog_identifiers(tmp_path):
    network = spice.read(NETS / "sky130A" / "short_m1.spice")
    verilog, path = design.write(tmp_path, kits.load("sky130A"), "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__nand3_1",
                                 network, ["1net.a"], [("drv", "in")])
    assert ".X(n1net_a)" in verilog.read_text()
    assert spef.nets(path) == ["in", "n1net_a", "out1"]


def routed(tmp_path, changes, name="gcd.spef"):
    text = SPEF["sky130hd"].read_text()
    for old, new in changes:
        assert text.count(old) == 1
        text = text.replace(old, new)
    path = tmp_path / name
    path.write_text(text)
    return path


SINKS = [
    ("pin", "net210", "*I *639:A0 I", "*I *639:A0 B", "_148_:A0"),
    ("pin of a net driven by a port", "req_msg[16]", "*I *854:A I", "*I *854:A B", "input10:A"),
    ("output port", "resp_msg[0]", "*P resp_msg[0] O", "*P resp_msg[0] B", "resp_msg[0]"),
]


@pytest.mark.parametrize("net, old, new, pin", [case[1:] for case in SINKS], ids=[case[0] for case in SINKS])
def test_bidirectional_sink_of_a_driven_net(tmp_path, net, old, new, pin):
    path = routed(tmp_path, [(old, new)])
    network = spef.read(path, [net])
    plain = spef.read(SPEF["sky130hd"], [net])
    assert network.ports == plain.ports
    assert pin in network.ports[1:]
    same_admittance(network, plain)
    conn, _ = spef.load(path).parse(net)
    assert [entry.direction for entry in conn if entry.node == pin] == ["B"]


def test_bidirectional_sink_keeps_the_conn_order_driver_first(tmp_path):
    path = routed(tmp_path, [("*I *683:D I", "*I *683:D B")])
    assert spef.read(path, ["net210"]).ports == ["place194:X", "_192_:D", "_148_:A0"]
    path = routed(tmp_path, [("*I *683:D I", "*I *683:D B"), ("*I *639:A0 I", "*I *639:A0 B")])
    assert spef.read(path, ["net210"]).ports == ["place194:X", "_192_:D", "_148_:A0"]


REFUSED = [
    ("bidirectional pin and no driver", "net210", [("*I *948:X O", "*I *948:X B")],
     "net net210 has no driver, and its bidirectional pin place194:X (line 2046) is not taken", 2046),
    ("bidirectional input port", "req_msg[16]", [("*P req_msg[16] I", "*P req_msg[16] B")],
     "net req_msg[16] has no driver, and its bidirectional port req_msg[16] (line 2103) is not taken", 2103),
    ("two bidirectional pins and no driver", "net210",
     [("*I *948:X O", "*I *948:X B"), ("*I *683:D I", "*I *683:D B")],
     "bidirectional pin _192_:D (line 2044) and pin place194:X (line 2046) are not taken", 2044),
    ("two drivers and a bidirectional pin", "net210",
     [("*I *683:D I", "*I *683:D O"), ("*I *639:A0 I", "*I *639:A0 B")],
     "net net210 has 2 drivers, on lines 2044, 2046", None),
]


@pytest.mark.parametrize("net, changes, said, line", [case[1:] for case in REFUSED], ids=[case[0] for case in REFUSED])
def test_net_without_one_clear_driver_is_refused(tmp_path, net, changes, said, line):
    path = routed(tmp_path, changes)
    with pytest.raises(NetworkError) as raised:
        spef.read(path, [net])
    message = str(raised.value)
    assert said in message and "\n" not in message
    assert message.startswith(f"{path}:{line}: " if line else f"{path}: ")


@pytest.mark.parametrize("name", ["gcd.spef.gz", "gcd.spef", "gcd"])
def test_gzip_spef_is_loaded_by_its_suffix_or_its_magic_bytes(tmp_path, name):
    path = tmp_path / name
    path.write_bytes(gzip.compress(SPEF["sky130hd"].read_bytes()))
    assert spef.nets(path) == spef.nets(SPEF["sky130hd"])
    network = spef.read(path, ["net210"])
    assert network.source == str(path)
    same_admittance(network, spef.read(SPEF["sky130hd"], ["net210"]))


def test_error_in_a_gzip_spef_names_the_file_and_line(tmp_path):
    path = routed(tmp_path, [("3 *948:X 4.08289e-05", "3 *948:X 4.0o289e-05")], "gcd.spef")
    packed = tmp_path / "gcd.spef.gz"
    packed.write_bytes(gzip.compress(path.read_bytes()))
    with pytest.raises(NetworkError, match=rf"^{re.escape(str(packed))}:2050: '4.0o289e-05' is not a number$"):
        spef.read(packed, ["net210"])
