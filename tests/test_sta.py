import re
import shutil
from pathlib import Path

import pytest

from neroma import kits
from neroma.parasitics import spice
from neroma.sta import annotation, design
from neroma.sta.annotation import StaError

NETS = Path(__file__).parent / "cases" / "nets"
SKY = ("sky130A", "tt", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__nand3_1")
IHP = ("ihp-sg13g2", "typ", "sg13g2_buf_4", "sg13g2_nor2_2")


@pytest.fixture
def sta():
    # without sta the check can't run, and that is a failure, never a skip
    if shutil.which("sta") is None:
        pytest.fail("sta (OpenSTA) is not on PATH")


def written(folder, setup=SKY, case="fork_m2"):
    name, corner, driver, receiver = setup
    kit = kits.load(name)
    if case.startswith("bus"):
        network = spice.read(NETS / name / f"{case}.spice", nets=(2, 2))
        names, drivers = ["aggressor", "victim"], [("agg", "in"), ("vic", "quiet")]
    else:
        network = spice.read(NETS / name / f"{case}.spice")
        names, drivers = [network.name], [("drv", "in")]
    verilog, spef = design.write(folder, kit, driver, receiver, network, names, drivers)
    return kit.liberty(corner), verilog, spef


def test_kit_cells_exist():
    for name, _, driver, receiver in (SKY, IHP):
        assert {driver, receiver} <= set(kits.load(name).cells)


@pytest.mark.parametrize("setup, case", [(SKY, "fork_m2"), (IHP, "fork_m2"), (SKY, "bus2_m2")])
def test_written_stage_is_clean(sta, tmp_path, setup, case):
    assert annotation.check(*written(tmp_path, setup, case)) == []


def test_colon_node_name(sta, tmp_path):
    liberty, verilog, spef = written(tmp_path)
    text = spef.read_text()
    assert re.search(r"\bfork_m2:7\b", text)
    spef.write_text(re.sub(r"\bfork_m2:7\b", "w:n1", text))
    problems = annotation.check(liberty, verilog, spef)
    assert any(str(spef) in problem and problem.startswith("Warning") for problem in problems)


def test_missing_output_net(sta, tmp_path):
    liberty, verilog, spef = written(tmp_path)
    text = spef.read_text()
    spef.write_text(re.sub(r"\*D_NET out1 .*?\*END\n", "", text, flags=re.S))
    output = kits.load("sky130A").cell(SKY[3]).output
    assert f"{spef}: unannotated driver r1/{output}" in annotation.check(liberty, verilog, spef)


def test_missing_spef(tmp_path):
    liberty, verilog, spef = written(tmp_path)
    spef.unlink()
    with pytest.raises(StaError, match="no such SPEF file"):
        annotation.check(liberty, verilog, spef)


def test_garbled_spef(sta, tmp_path):
    liberty, verilog, spef = written(tmp_path)
    spef.write_text(re.sub(r"\*D_NET fork_m2 \S+", "*D_NET", spef.read_text()))
    try:
        problems = annotation.check(liberty, verilog, spef)
    except StaError as error:
        assert "syntax error" in str(error)
    else:
        assert problems


def test_no_sta(monkeypatch, tmp_path):
    files = written(tmp_path / "stage")
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(StaError, match="not on PATH"):
        annotation.check(*files)


@pytest.mark.parametrize("body, message", [("kill -SEGV $$", "killed by SIGSEGV"),
                                           ("exit 0", "no 'Found N unannotated drivers.' line"),
                                           ("echo 'Found 1 unannotated drivers.'; "
                                            "echo 'Found 0 partially unannotated drivers.'", "counted 1")])
def test_broken_sta(monkeypatch, tmp_path, body, message):
    files = written(tmp_path / "stage")
    fake = tmp_path / "bin" / "sta"
    fake.parent.mkdir()
    fake.write_text(f"#!/bin/sh\n{body}\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", str(fake.parent))
    with pytest.raises(StaError, match=message):
        annotation.check(*files)


def test_liberty_warnings_apart():
    output = ("Warning 1110: /kit/cells.lib line 12, cell x has no area.\n"
              "Warning 1110: /kit/cells.lib line 40, cell x has no area.\n"
              "Warning 1650: /run/stage.spef line 41, net w not found.\n"
              "Found 0 unannotated drivers.\n"
              "Found 1 partially unannotated drivers.\n"
              " drv/X\n"
              "  r1/A\n")
    result = annotation.parse(output, "/kit/cells.lib", "/run/stage.v", "/run/stage.spef")
    assert result.kit == {"Warning 1110: cell x has no area.": 2}
    assert result.problems == ["Warning 1650: /run/stage.spef line 41, net w not found.",
                               "/run/stage.spef: partially unannotated driver drv/X, unannotated loads r1/A"]


def test_stage_of_cells_that_the_liberty_lacks_is_a_problem(sta, tmp_path):
    # OpenSTA keeps an unknown cell as a black box and still counts no unannotated driver, so only its warning on
    # the netlist tells
    _, verilog, spef = written(tmp_path)
    other = kits.load("ihp-sg13g2").liberty("typ")
    problems = annotation.check(other, verilog, spef)
    assert problems and any(str(verilog) in problem for problem in problems)
