import sys

import pytest

from neroma import kits
from neroma.benches import networks
from neroma.sta import design, paths, timing
from neroma.sta.annotation import StaError
from test_sta import IHP, SKY, sta  # noqa: F401  (sta is a fixture)

NETS = ("long_m2", "fork_m2", "short_m1")
BRANCH = "far2"
# the buffer keeps the edge and the inverter and the gate each turn it over
AT_LAST = {"rise": "rise", "fall": "fall"}


def written(folder, setup):
    name, corner = setup[:2]
    kit = kits.load(name)
    nets = [networks.network_of(name, net) for net in NETS]
    verilog, spef = design.write_path(folder, kit, kit.path, nets, BRANCH)
    return kit, kit.liberty(corner), verilog, spef


@pytest.mark.parametrize("setup", [SKY, IHP])
def test_every_launched_calculator_times_the_path_through_the_last_gate(sta, tmp_path, setup):
    kit, liberty, verilog, spef = written(tmp_path / "path", setup)
    running, _ = timing.launched(liberty)
    for calculator in running:
        found = paths.run(liberty, calculator, verilog, spef, 50e-12, "last/A", AT_LAST, tmp_path / calculator)
        assert found.message == "" and (tmp_path / calculator / "sta.log").is_file()
        for edge in timing.EDGES:
            rows = found.rows[edge]
            assert rows[0].pin == "in" and rows[0].edge == edge and rows[-1].pin == "last/Y"
            assert found.row(edge, "last/A").edge == edge
            assert found.row(edge, "inverter/Y").edge != edge
            assert found.row(edge, "gate2/A").cell == kit.path[2]
            assert all(later.arrival >= earlier.arrival for earlier, later in zip(rows, rows[1:]))
            # a few stages of some hundred ps each
            assert 100e-12 < found.row(edge, "last/A").arrival < 5e-9


def test_the_path_to_the_inverter_times_as_a_stage(sta, tmp_path):
    """A second calculation: the path's arrival at the inverter's input against the stage of the buffer driving
    long_m2 into the inverter, timed on its own."""
    kit, liberty, verilog, spef = written(tmp_path / "path", SKY)
    found = paths.run(liberty, "dmp_ceff_elmore", verilog, spef, 50e-12, "inverter/A", AT_LAST, tmp_path / "run")

    network = networks.network_of(SKY[0], "long_m2")
    drivers = [("drv", "in")]
    stage_verilog, stage_spef = design.write(tmp_path / "stage", kit, kit.path[0], kit.path[1], network,
                                             [network.name], drivers)
    [(_, receiving)] = design.pins(kit, kit.path[0], kit.path[1], network, drivers).values()
    stage = timing.Stage("stage", stage_verilog, stage_spef, 50e-12, (receiving,))
    figures = timing.run(liberty, "dmp_ceff_elmore", [stage], tmp_path / "stage_run").outcomes["stage"].figures
    for edge in timing.EDGES:
        arrival, slew = figures[(receiving, edge)]
        row = found.row(edge, "inverter/A")
        assert abs(row.arrival - arrival) <= 1e-3 * arrival
        assert abs(row.slew - slew) <= 1e-3 * slew
    # the two edges differ by far more than that, so a swapped edge shows
    rise, fall = (figures[(receiving, edge)][0] for edge in timing.EDGES)
    assert abs(rise - fall) > 0.05 * rise


def test_a_pin_not_in_the_design_fails(sta, tmp_path):
    _, liberty, verilog, spef = written(tmp_path / "path", SKY)
    with pytest.raises(StaError, match=r"exited with code 1 \(Error.*report_checks"):
        paths.run(liberty, "dmp_ceff_elmore", verilog, spef, 50e-12, "nowhere/A", AT_LAST, tmp_path / "run")


ANNOTATED = "Found 0 unannotated drivers.\nFound 0 partially unannotated drivers.\n"
RISE = """Startpoint: in (input port)
Endpoint: last/Y (internal pin)
Path Group: unconstrained
Path Type: max

      Cap      Slew     Delay      Time   Description
-------------------------------------------------------------------------------
                       0.0000    0.0000 ^ input external delay
   1.8070   50.0000    0.0000    0.0000 ^ in (in)
            50.0000    0.0000    0.0000 ^ buffer/A (sky130_fd_sc_hd__buf_2)
  96.4476  467.0776  377.8713  377.8713 ^ buffer/X (sky130_fd_sc_hd__buf_2)
           475.5861   50.4307  428.3021 ^ inverter/A (sky130_fd_sc_hd__inv_8)
 113.6958  153.3379  146.5814  574.8834 v inverter/Y (sky130_fd_sc_hd__inv_8)
           183.3714   51.7775  626.6609 v gate2/A (sky130_fd_sc_hd__nand3_1)
  10.8363  134.0926  176.8721  803.5331 ^ gate2/Y (sky130_fd_sc_hd__nand3_1)
           134.0967    0.5866  804.1197 ^ last/A (sky130_fd_sc_hd__nand3_1)
   5.0000   81.6771  101.3086  905.4283 v last/Y (sky130_fd_sc_hd__nand3_1)
                               905.4283   data arrival time
-------------------------------------------------------------------------------
(Path is unconstrained)


"""
# the falling path, as sta printed it up to the last gate's input
FALL = """Startpoint: in (input port)
Endpoint: last/Y (internal pin)
Path Group: unconstrained
Path Type: max

      Cap      Slew     Delay      Time   Description
-------------------------------------------------------------------------------
                       0.0000    0.0000 v input external delay
   1.6470   50.0000    0.0000    0.0000 v in (in)
            50.0000    0.0000    0.0000 v buffer/A (sky130_fd_sc_hd__buf_2)
  94.8206  222.6400  253.8725  253.8725 v buffer/X (sky130_fd_sc_hd__buf_2)
           239.5575   47.3556  301.2281 v inverter/A (sky130_fd_sc_hd__inv_8)
 113.8898  183.1019  215.5824  516.8105 ^ inverter/Y (sky130_fd_sc_hd__inv_8)
           208.5939   52.1804  568.9909 ^ gate2/A (sky130_fd_sc_hd__nand3_1)
  10.7393  137.1403  164.8497  733.8406 v gate2/Y (sky130_fd_sc_hd__nand3_1)
           137.1403    0.5780  734.4186 v last/A (sky130_fd_sc_hd__nand3_1)
                               734.4186   data arrival time
-------------------------------------------------------------------------------
(Path is unconstrained)


"""


def section(edge, text):
    return f"neroma begin {edge}\n{text}neroma end {edge}\n"


OUTPUT = ANNOTATED + section("rise", RISE) + section("fall", FALL)
# a stub of sta that prints a given output, with the Liberty's and SPEF's names put in, and ends as told
STUB = """#!{python}
import os, signal, sys
text = open({output!r}).read()
sys.stdout.write(text.format(liberty=os.environ["NEROMA_LIBERTY"], spef=os.environ["NEROMA_SPEF"]))
sys.stdout.flush()
{ending}
"""


def stubbed(tmp_path, monkeypatch, output, ending="", calculator="dmp_ceff_elmore"):
    folder = tmp_path / "bin"
    folder.mkdir()
    (tmp_path / "output.txt").write_text(output)
    program = folder / "sta"
    program.write_text(STUB.format(python=sys.executable, output=str(tmp_path / "output.txt"), ending=ending))
    program.chmod(0o755)
    monkeypatch.setenv("PATH", str(folder))
    files = [tmp_path / name for name in ("cells.lib", "path.v", "path.spef")]
    for path in files:
        path.write_text("\n")
    liberty, verilog, spef = files
    return paths.run(liberty, calculator, verilog, spef, 50e-12, "last/A", AT_LAST, tmp_path / "run")


def test_a_stubbed_report_is_read_in_seconds(tmp_path, monkeypatch):
    found = stubbed(tmp_path, monkeypatch, OUTPUT)
    assert [row.pin for row in found.rows["fall"]][-2:] == ["gate2/Y", "last/A"]
    assert len(found.rows["rise"]) == 9
    row = found.row("rise", "inverter/A")
    assert (row.cell, row.edge) == ("sky130_fd_sc_hd__inv_8", "rise")
    assert abs(row.slew - 475.5861e-12) < 1e-18 and abs(row.delay - 50.4307e-12) < 1e-18
    assert abs(row.arrival - 428.3021e-12) < 1e-18
    assert found.row("fall", "inverter/Y").edge == "rise"
    assert abs(found.row("fall", "last/A").arrival - 734.4186e-12) < 1e-18
    assert (tmp_path / "run" / "sta.log").read_text() == OUTPUT
    with pytest.raises(StaError, match="no row of last/Y"):
        found.row("fall", "last/Y")


@pytest.mark.parametrize("output, message", [
    (ANNOTATED + section("rise", RISE) + section("fall", "No paths found.\n"), "no path from in on a fall input"),
    (ANNOTATED + section("rise", RISE), "no fall section"),
    (OUTPUT + section("rise", RISE), "rise section that was not asked for or twice"),
    (ANNOTATED + section("rise", RISE) + "neroma begin fall\n" + FALL, "did not end the fall section"),
    (ANNOTATED + section("rise", RISE + RISE) + section("fall", FALL), "printed in twice on the rise path"),
    (ANNOTATED + section("rise", RISE.replace("Startpoint: in (input port)\n", "")) + section("fall", FALL),
     "printed 0 path reports and 9 rows for a rise input"),
    (ANNOTATED + section("rise", RISE) + section("fall", "\n"), "printed 0 path reports and 0 rows for a fall input"),
    (OUTPUT.replace("^ last/A", "v last/A"), "a rise input gives fall at last/A where rise was expected"),
    (OUTPUT.replace("v last/A", "^ last/A"), "a fall input gives rise at last/A where fall was expected"),
    (OUTPUT.replace("           137.1403    0.5780  734.4186 v last/A (sky130_fd_sc_hd__nand3_1)\n", ""),
     "the fall path that sta printed has no row of last/A"),
    (OUTPUT.replace("113.6958  153.3379", "113.6958  INF"), "cannot read the line .*inverter/Y"),
    (OUTPUT.replace("Path Type: max", "Path Kind: max"), "cannot read the line 'Path Kind: max'"),
    (OUTPUT.replace("neroma end fall", "neroma done fall"), "cannot read the line 'neroma done fall'"),
    (OUTPUT.replace("Found 0 unannotated drivers.", "Found 1 unannotated drivers.\n gate1/Y"),
     "unannotated driver gate1/Y"),
    ("Warning 1650: {spef} line 30, net fork_m2 node w:n1 not found.\n" + OUTPUT,
     "OpenSTA warned on the path that Neroma wrote: Warning 1650: .*path.spef line 30"),
    (section("rise", RISE) + section("fall", FALL), "no 'Found N unannotated drivers.' line"),
])
def test_a_broken_report_fails_the_step(tmp_path, monkeypatch, output, message):
    with pytest.raises(StaError, match=message):
        stubbed(tmp_path, monkeypatch, output)


def test_an_error_exit_fails_the_step(tmp_path, monkeypatch):
    output = ANNOTATED + "neroma begin rise\nError 511: path.tcl line 1, report_checks command failed.\n"
    with pytest.raises(StaError, match=r"exited with code 1 \(Error 511: path.tcl line 1, report_checks"):
        stubbed(tmp_path, monkeypatch, output, "raise SystemExit(1)")


def test_a_crash_gives_no_figures_and_names_the_signal(tmp_path, monkeypatch):
    output = "Warning 1110: {liberty} line 12, cell x has no area.\n" + ANNOTATED + "neroma begin rise\n"
    found = stubbed(tmp_path, monkeypatch, output, "os.kill(os.getpid(), signal.SIGSEGV)", "arnoldi")
    assert found.rows is None
    assert found.message == "OpenSTA arnoldi was killed by SIGSEGV on the path"
    assert found.kit == {"Warning 1110: cell x has no area.": 1}
    with pytest.raises(StaError, match="no figures under arnoldi: .*SIGSEGV"):
        found.row("rise", "last/A")


def test_liberty_warnings_are_counted_and_pass(tmp_path, monkeypatch):
    warnings = ("Warning 1110: {liberty} line 12, cell x has no area.\n"
                "Warning 1110: {liberty} line 40, cell x has no area.\n")
    found = stubbed(tmp_path, monkeypatch, warnings + OUTPUT)
    assert found.kit == {"Warning 1110: cell x has no area.": 2}
    assert found.row("rise", "last/A").edge == "rise"


def test_prima_at_the_delivered_order_is_refused(tmp_path, monkeypatch):
    with pytest.raises(StaError, match="prima_delivered sets one PRIMA order for every net"):
        stubbed(tmp_path, monkeypatch, OUTPUT, calculator="prima_delivered")


@pytest.mark.parametrize("calculator", ["ccs_ceff", "prima", "arnoldi", "dmp_ceff_two_pole"])
def test_other_calculators_are_taken(tmp_path, monkeypatch, calculator):
    assert stubbed(tmp_path, monkeypatch, OUTPUT, calculator=calculator).calculator == calculator


def test_an_unknown_calculator_is_refused(tmp_path, monkeypatch):
    with pytest.raises(StaError, match="unknown delay calculator 'lumped'"):
        stubbed(tmp_path, monkeypatch, OUTPUT, calculator="lumped")


def test_no_sta(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    files = [tmp_path / name for name in ("cells.lib", "path.v", "path.spef")]
    for path in files:
        path.write_text("\n")
    with pytest.raises(StaError, match="not on PATH"):
        paths.run(files[0], "dmp_ceff_elmore", files[1], files[2], 50e-12, "last/A", AT_LAST, tmp_path / "run")


@pytest.mark.parametrize("change, error, message", [
    ({"spef": "none.spef"}, StaError, "no such SPEF file"),
    ({"through": "last/A gate1/A"}, ValueError, "not one pin name"),
    ({"through": "*/A"}, ValueError, "not one pin name"),
    ({"expected": {"rise": "rise"}}, ValueError, "rise or fall for each input edge"),
    ({"expected": {"rise": "up", "fall": "fall"}}, ValueError, "rise or fall for each input edge"),
    ({"transition": 0.0}, ValueError, "positive time"),
    ({"transition": float("nan")}, ValueError, "positive time"),
])
def test_a_bad_input_is_refused(tmp_path, change, error, message):
    for name in ("cells.lib", "path.v", "path.spef"):
        (tmp_path / name).write_text("\n")
    arguments = dict(liberty=tmp_path / "cells.lib", calculator="dmp_ceff_elmore", verilog=tmp_path / "path.v",
                     spef=tmp_path / "path.spef", transition=50e-12, through="last/A", expected=AT_LAST,
                     folder=tmp_path / "run")
    arguments.update(change)
    if "spef" in change:
        arguments["spef"] = tmp_path / change["spef"]
    with pytest.raises(error, match=message):
        paths.run(**arguments)
