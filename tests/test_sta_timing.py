import math
import re
import sys
from pathlib import Path

import pytest

from neroma import kits
from neroma.parasitics import spice
from neroma.reduction import elmore
from neroma.sta import design, timing
from neroma.sta.annotation import StaError
from test_sta import IHP, NETS, SKY, sta  # noqa: F401  (sta is a fixture)


def written(folder, setup=SKY, case="fork_m2", module="stage"):
    """A written stage and its Liberty: its netlist, SPEF and the pins of the driver and every receiver."""
    name, corner, driver, receiver = setup
    kit = kits.load(name)
    network = spice.read(NETS / name / f"{case}.spice")
    verilog, spef = design.write(folder, kit, driver, receiver, network, [network.name], [("drv", "in")], module)
    pins = design.pins(kit, driver, receiver, network, [("drv", "in")])
    listed = tuple(dict.fromkeys(pin for pair in pins.values() for pin in pair))
    return kit.liberty(corner), timing.Stage(module, verilog, spef, 50e-12, listed), network, pins


def test_kit_liberty_launches_no_current_source_calculator():
    for name, corner, _, _ in (SKY, IHP):
        running, skipped = timing.launched(kits.load(name).liberty(corner))
        assert running == ["dmp_ceff_elmore", "dmp_ceff_two_pole", "arnoldi"]
        assert skipped == ["ccs_ceff", "prima", "prima_delivered"]


@pytest.mark.parametrize("tables, expected", [(("output_current_rise", "output_current_fall"), True),
                                              (("output_current_rise",), False),
                                              (("output_current_fall",), False), ((), False)])
def test_current_source_tables_decide_the_launch(tmp_path, tables, expected):
    path = tmp_path / "cells.lib"
    path.write_text("library (x) {\n" + "".join(f"  {name} () {{ }}\n" for name in tables) + "}\n")
    assert timing.current_tables(path) is expected
    running, skipped = timing.launched(path)
    assert (running == list(timing.CALCULATORS)) is expected
    assert (skipped == []) is expected


def test_missing_liberty(tmp_path):
    with pytest.raises(StaError, match="no such Liberty file"):
        timing.launched(tmp_path / "none.lib")


def test_unknown_calculator(tmp_path):
    liberty, stage, _, _ = written(tmp_path)
    with pytest.raises(StaError, match="unknown delay calculator 'lumped'"):
        timing.run(liberty, "lumped", [stage], tmp_path / "run")


@pytest.mark.parametrize("setup", [SKY, IHP])
def test_every_launched_calculator_times_a_written_stage(sta, tmp_path, setup):
    liberty, stage, _, pins = written(tmp_path / "stage", setup)
    running, _ = timing.launched(liberty)
    for calculator in running:
        found = timing.run(liberty, calculator, [stage], tmp_path / calculator)
        assert (found.processes, found.retries) == (1, 0)
        figures = found.outcomes["stage"].figures
        assert set(figures) == {(pin, edge) for pin in stage.pins for edge in timing.EDGES}
        for driving, receiving in pins.values():
            for edge in timing.EDGES:
                (leaving, slewed), (arrival, slew) = figures[(driving, edge)], figures[(receiving, edge)]
                # a buffer's delay into a wire of some hundred fF is tens to hundreds of ps, and the wire adds to it
                assert 10e-12 < leaving < arrival < 2e-9
                assert 1e-12 < slewed and 1e-12 < slew < 2e-9


def test_current_source_calculators_fall_back_on_a_kit_liberty(sta, tmp_path):
    # OpenSTA times ccs_ceff and prima as dmp_ceff_elmore where the Liberty has no current-source tables, which is
    # why they are not launched on these kits
    liberty, stage, _, _ = written(tmp_path / "stage")
    figures = {calculator: timing.run(liberty, calculator, [stage], tmp_path / calculator).outcomes["stage"].figures
               for calculator in ("dmp_ceff_elmore", "ccs_ceff", "prima", "arnoldi")}
    for calculator in ("ccs_ceff", "prima"):
        assert figures[calculator].keys() == figures["dmp_ceff_elmore"].keys()
        for key, (arrival, slew) in figures[calculator].items():
            reference = figures["dmp_ceff_elmore"][key]
            assert abs(arrival - reference[0]) <= 1e-6 * reference[0]
            assert abs(slew - reference[1]) <= 1e-6 * reference[1]
    # a calculator of its own gives other figures on the same stage, by far more
    assert any(abs(arrival - figures["dmp_ceff_elmore"][key][0]) > 1e-3 * arrival
               for key, (arrival, _) in figures["arnoldi"].items())


def test_a_stage_in_a_shared_process_times_as_alone(sta, tmp_path):
    liberty, first, _, _ = written(tmp_path / "stages", case="long_m2", module="stage0")
    _, second, _, _ = written(tmp_path / "stages", case="fork_m2", module="stage1")
    for calculator in ("dmp_ceff_elmore", "arnoldi"):
        shared = timing.run(liberty, calculator, [first, second], tmp_path / calculator / "shared")
        assert shared.processes == 1
        for stage in (first, second):
            alone = timing.run(liberty, calculator, [stage], tmp_path / calculator / stage.module)
            together = shared.outcomes[stage.module].figures
            for key, (arrival, slew) in alone.outcomes[stage.module].figures.items():
                assert abs(together[key][0] - arrival) <= 1e-9 * arrival
                assert abs(together[key][1] - slew) <= 1e-9 * slew


def test_prima_at_the_delivered_order_is_set(sta, tmp_path):
    liberty, stage, _, _ = written(tmp_path / "stage")
    listing = tmp_path / "run"
    found = timing.run(liberty, "prima_delivered", [timing.dataclasses.replace(stage, order=6)], listing)
    assert found.outcomes["stage"].figures
    assert "{6}" in (listing / "shared1" / "stages.tcl").read_text()


def test_a_warning_on_the_written_spef_fails_the_step(sta, tmp_path):
    liberty, stage, _, _ = written(tmp_path / "stage")
    text = stage.spef.read_text()
    assert re.search(r"\bfork_m2:7\b", text)
    stage.spef.write_text(re.sub(r"\bfork_m2:7\b", "w:n1", text))
    with pytest.raises(StaError, match=f"OpenSTA warned on files that Neroma wrote for stage: Warning.*"
                                       f"{re.escape(str(stage.spef))}"):
        timing.run(liberty, "dmp_ceff_elmore", [stage], tmp_path / "run")


def test_an_unannotated_driver_fails_the_step(sta, tmp_path):
    liberty, stage, _, _ = written(tmp_path / "stage")
    stage.spef.write_text(re.sub(r"\*D_NET out1 .*?\*END\n", "", stage.spef.read_text(), flags=re.S))
    with pytest.raises(StaError, match="unannotated driver r1/Y"):
        timing.run(liberty, "dmp_ceff_elmore", [stage], tmp_path / "run")


def test_a_garbled_spef_fails_the_step(sta, tmp_path):
    liberty, stage, _, _ = written(tmp_path / "stage")
    stage.spef.write_text(re.sub(r"\*D_NET fork_m2 \S+", "*D_NET", stage.spef.read_text()))
    with pytest.raises(StaError):
        timing.run(liberty, "dmp_ceff_elmore", [stage], tmp_path / "run")


def ramp_delay(tau, ramp):
    """The delay from the 50 % point of a straight ramp from 0 to 100 % in ramp seconds to the 50 % point of its
    response through one pole of time constant tau."""
    if ramp > 0 and 1 - tau / ramp * -math.expm1(-ramp / tau) >= 0.5:
        # the response crosses while the ramp still rises: t = ramp / 2 + tau (1 - exp(-t / tau))
        crossing = ramp / 2 + tau
        for _ in range(200):
            crossing = ramp / 2 + tau * -math.expm1(-crossing / tau)
    else:
        # after the ramp: 1 - tau / ramp (exp(ramp / tau) - 1) exp(-t / tau) = 1 / 2
        crossing = tau * math.log(2 * tau / ramp * math.expm1(ramp / tau)) if ramp > 0 else tau * math.log(2)
    return crossing - ramp / 2


def test_ramp_delay_by_hand():
    # a step gives ln 2 tau, and a ramp much slower than tau gives tau
    assert abs(ramp_delay(1.0, 0.0) - math.log(2)) < 1e-9
    assert abs(ramp_delay(1.0, 1e-6) - math.log(2)) < 1e-6
    assert abs(ramp_delay(1.0, 40.0) - 1.0) < 1e-6
    # the two forms meet where the response crosses 50 % as the ramp ends, 1 - (1 - exp(-x)) / x = 1 / 2
    edge = 1.5936242600400401
    assert abs(ramp_delay(1.0, edge * (1 - 1e-9)) - ramp_delay(1.0, edge * (1 + 1e-9))) < 1e-6
    # and in between the delay grows with the ramp
    assert math.log(2) < ramp_delay(1.0, 1.0) < ramp_delay(1.0, 3.0) < 1.0


def test_wire_delay_against_the_elmore_delay_of_the_net(sta, tmp_path):
    """A second calculation: dmp_ceff_elmore's wire delay to the far end of long_m2 against the delay of the
    driver pin's transition, as a straight ramp, through one pole at the net's Elmore delay, loaded by the
    receiver's pin capacitance of the Liberty."""
    from neroma import liberty as liberty_file

    for setup in (SKY, IHP):
        liberty, stage, network, pins = written(tmp_path / setup[0], setup, case="long_m2")
        kit = kits.load(setup[0])
        units = liberty_file.thresholds(liberty)
        pin = (liberty_file.pin_capacitance(liberty, setup[3], kit.cell(setup[3]).input)
               * units.capacitive_load_unit)
        [(port, (driving, receiving))] = pins.items()
        tau = elmore.model(network, {port: pin}).delays[port]
        figures = timing.run(liberty, "dmp_ceff_elmore", [stage], tmp_path / setup[0] / "run").outcomes["stage"].figures
        for edge in timing.EDGES:
            (leaving, transition), (arrival, _) = figures[(driving, edge)], figures[(receiving, edge)]
            expected = ramp_delay(tau, units.ramp(transition, edge == "rise"))
            # a factor of 2 either way, or a step's ln 2 in place of a ramp's, falls far outside
            print(setup[0], edge, f"wire {(arrival - leaving) * 1e12:.4g} ps, hand {expected * 1e12:.4g} ps, "
                                  f"Elmore {tau * 1e12:.4g} ps")
            assert abs((arrival - leaving) - expected) <= 0.1 * expected


# a stub of sta that times every stage of its listing but is killed by SIGSEGV on each whose number is a multiple
# of three, alone or shared, and prints what the stage script prints otherwise
STUB = """#!{python}
import os, re, signal, sys
listing = open(os.environ["NEROMA_STAGES"]).read()
alone = len(re.findall(r"^  \\{{", listing, re.M)) == 1
for module, pins in re.findall(r"^  \\{{(\\S+) .* \\{{(.*)\\}}\\}}$", listing, re.M):
    print("neroma begin " + module, flush=True)
    print("Found 0 unannotated drivers.")
    print("Found 0 partially unannotated drivers.", flush=True)
    number = int(module.removeprefix("stage"))
    if {crashes}:
        os.kill(os.getpid(), signal.SIGSEGV)
    for pin in pins.split():
        for edge in ("rise", "fall"):
            print(f"neroma pin {{pin}} {{edge}} {{100 + number}} 50")
    print("neroma end " + module, flush=True)
"""


def stub(tmp_path, monkeypatch, crashes):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "sta"
    program.write_text(STUB.format(python=sys.executable, crashes=crashes))
    program.chmod(0o755)
    monkeypatch.setenv("PATH", str(folder))
    liberty = tmp_path / "cells.lib"
    liberty.write_text("library (x) { }\n")
    stages = []
    for number in range(20):
        stages.append(timing.Stage(f"stage{number}", tmp_path / f"stage{number}.v", tmp_path / f"stage{number}.spef",
                                   50e-12, ("drv/X", "r1/A")))
    return liberty, stages


def test_a_calculator_that_crashes_on_every_third_stage(tmp_path, monkeypatch):
    liberty, stages = stub(tmp_path, monkeypatch, "number % 3 == 0")
    found = timing.run(liberty, "arnoldi", stages, tmp_path / "run")
    timed = [module for module, outcome in found.outcomes.items() if outcome.figures is not None]
    crashed = {module: outcome.message for module, outcome in found.outcomes.items() if outcome.figures is None}
    assert len(found.outcomes) == 20 and len(timed) == 13 and len(crashed) == 7
    assert sorted(crashed) == sorted(f"stage{number}" for number in range(0, 20, 3))
    for message in crashed.values():
        assert message == ("OpenSTA arnoldi was killed by SIGSEGV on this stage alone, after its shared process "
                           "was killed by SIGSEGV on it")
    # a shared process for the first stage and after each crash, and one process alone for each crash
    assert (found.processes, found.retries) == (8 + 7, 7)
    assert found.outcomes["stage19"].figures[("r1/A", "fall")] == (119e-12, 50e-12)


def test_a_stage_that_crashes_only_when_shared_is_timed_alone(tmp_path, monkeypatch):
    liberty, stages = stub(tmp_path, monkeypatch, "number == 5 and not alone")
    found = timing.run(liberty, "dmp_ceff_elmore", stages, tmp_path / "run")
    assert all(outcome.figures is not None for outcome in found.outcomes.values())
    assert found.outcomes["stage5"].retried
    assert found.outcomes["stage5"].message == "timed alone after its shared process was killed by SIGSEGV on it"
    assert found.outcomes["stage5"].figures[("drv/X", "rise")] == (105e-12, 50e-12)
    assert not found.outcomes["stage6"].retried
    assert (found.processes, found.retries) == (3, 1)


@pytest.mark.parametrize("body, message", [
    ("import os, signal; os.kill(os.getpid(), signal.SIGSEGV)", "killed by SIGSEGV outside any stage"),
    ("print('Error: stage.tcl, 3 cannot open'); raise SystemExit(1)", "exited with code 1 \\(Error: stage.tcl"),
    ("pass", "ended without timing stage0"),
    ("print('neroma begin stage0'); print('Found 0 unannotated drivers.'); "
     "print('Found 0 partially unannotated drivers.'); print('neroma end stage0')", "no figures of drv/X rise"),
    ("print('neroma begin stage0'); print('neroma pin drv/X rise 1e2ps 50'); print('neroma end stage0')",
     "cannot read the time '1e2ps'"),
    ("print('Information: something')", "printed 'Information: something' outside any stage"),
    ("print('neroma begin stage7')", "not asked for"),
    ("print('neroma begin stage0'); print('neroma end stage1')", "ended stage1 while in stage0"),
])
def test_broken_sta_fails_the_step(tmp_path, monkeypatch, body, message):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "sta"
    program.write_text(f"#!{sys.executable}\n{body}\n")
    program.chmod(0o755)
    monkeypatch.setenv("PATH", str(folder))
    liberty = tmp_path / "cells.lib"
    liberty.write_text("library (x) { }\n")
    stage = timing.Stage("stage0", tmp_path / "stage0.v", tmp_path / "stage0.spef", 50e-12, ("drv/X", "r1/A"))
    with pytest.raises(StaError, match=message):
        timing.run(liberty, "dmp_ceff_elmore", [stage], tmp_path / "run")


def test_no_sta(tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    liberty = tmp_path / "cells.lib"
    liberty.write_text("library (x) { }\n")
    stage = timing.Stage("stage0", tmp_path / "stage0.v", tmp_path / "stage0.spef", 50e-12, ("drv/X",))
    with pytest.raises(StaError, match="not on PATH"):
        timing.run(liberty, "dmp_ceff_elmore", [stage], tmp_path / "run")


def test_liberty_warnings_are_counted_by_message_and_an_infinite_arrival_is_nan(tmp_path):
    liberty = Path("/kit/cells.lib")
    stage = timing.Stage("stage0", Path("/run/stage0.v"), Path("/run/stage0.spef"), 50e-12, ("r1/A",))
    output = ("Warning 1110: /kit/cells.lib line 12, cell x has no area.\n"
              "Warning 1110: /kit/cells.lib line 40, cell x has no area.\n"
              "neroma begin stage0\n"
              "Found 0 unannotated drivers.\n"
              "Found 0 partially unannotated drivers.\n"
              "neroma pin r1/A rise INF INF\n"
              "neroma pin r1/A fall 120.5 40\n"
              "neroma end stage0\n")
    timed, begun, kit = timing.parse(output, liberty, [stage])
    assert begun is None
    assert kit == {"Warning 1110: cell x has no area.": 2}
    rise, fall = timed["stage0"].figures[("r1/A", "rise")], timed["stage0"].figures[("r1/A", "fall")]
    assert math.isnan(rise[0]) and math.isnan(rise[1])
    assert fall == (120.5e-12, 40e-12)


def test_stages_of_one_module_name_are_refused(tmp_path):
    liberty = tmp_path / "cells.lib"
    liberty.write_text("library (x) { }\n")
    stage = timing.Stage("stage0", tmp_path / "a.v", tmp_path / "a.spef", 50e-12, ("r1/A",))
    with pytest.raises(StaError, match="share a module name: stage0"):
        timing.run(liberty, "arnoldi", [stage, stage], tmp_path / "run")


def test_two_pole_keeps_the_driver_transition_but_has_a_wire_delay(sta, tmp_path):
    # in a process of its own, dmp_ceff_two_pole gives the far end of long_m2 the driver pin's transition, and a
    # wire delay as dmp_ceff_elmore does
    liberty, stage, _, pins = written(tmp_path / "stage", case="long_m2")
    [(driving, receiving)] = pins.values()
    figures = {calculator: timing.run(liberty, calculator, [stage], tmp_path / calculator).outcomes["stage"].figures
               for calculator in ("dmp_ceff_two_pole", "dmp_ceff_elmore")}
    for edge in timing.EDGES:
        two_pole, elmore_ = figures["dmp_ceff_two_pole"], figures["dmp_ceff_elmore"]
        assert abs(two_pole[(receiving, edge)][1] - two_pole[(driving, edge)][1]) <= 0.1e-12
        assert elmore_[(receiving, edge)][1] - elmore_[(driving, edge)][1] > 1e-12
        wire = two_pole[(receiving, edge)][0] - two_pole[(driving, edge)][0]
        assert wire > 0.5 * (elmore_[(receiving, edge)][0] - elmore_[(driving, edge)][0]) > 10e-12


def test_two_pole_after_another_calculator_in_one_process_has_no_wire_delay(sta, tmp_path):
    """Why each calculator has a process of its own: set after dmp_ceff_elmore has timed the stage, in the same
    process, dmp_ceff_two_pole gives the far end the driver pin's arrival."""
    import subprocess

    liberty, stage, _, pins = written(tmp_path / "stage", case="long_m2")
    [(driving, receiving)] = pins.values()
    script = tmp_path / "switch.tcl"
    report = f"puts \"[get_property [get_pins {driving}] arrival_max_rise] " \
             f"[get_property [get_pins {receiving}] arrival_max_rise]\""
    script.write_text(f"read_liberty {liberty}\nset_cmd_units -time ps\nread_verilog {stage.verilog}\n"
                      f"link_design stage\nread_spef {stage.spef}\nset_input_transition 50 [all_inputs]\n"
                      f"sta::find_timing\n{report}\nset_delay_calculator dmp_ceff_two_pole\nsta::find_timing\n"
                      f"{report}\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    (leaving, arrival), (leaving_after, arrival_after) = [map(float, line.split())
                                                          for line in result.stdout.strip().splitlines()[-2:]]
    assert arrival - leaving > 10
    assert abs(arrival_after - leaving_after) <= 0.1
