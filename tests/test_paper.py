import math

import numpy as np
import pytest

from neroma import kits, mna, ngspice, paper, realise
from neroma.parasitics import spice
from neroma.reduction import awe, krylov, order, prima

SCALE = 2 * np.pi * krylov.F_MAX
VDD = 1.8
LEVEL = paper.BOUND * VDD
MATCHED = 1e-9
DIFFERS = 1e-7


@pytest.fixture(scope="module")
def line():
    network = spice.read(paper.netlist_path())
    return network, mna.stamp(network)


def ramp(peak, at=30e-9, points=501, end=paper.END):
    """A waveform rising linearly to peak at time at and falling back to zero at end."""
    time = np.linspace(0.0, end, points)
    wave = np.interp(time, [0.0, at, end], [0.0, peak, 0.0])
    return time, wave


def step(at, points=501, end=paper.END):
    """VDD until time at, twice the bound from then on."""
    time = np.linspace(0.0, end, points)
    return time, np.where(time >= at, 2 * LEVEL, VDD)


# netlist

def test_netlist_regenerates_byte_for_byte(cases):
    written = (cases / "paper" / "lossy_line_40.spice").read_text()
    assert paper.netlist_text() == written
    assert "neroma.paper" in written.splitlines()[0]


def test_write_gives_the_same_file(tmp_path, cases):
    path = paper.write(tmp_path / "line.spice")
    assert path.read_bytes() == (cases / "paper" / "lossy_line_40.spice").read_bytes()


def test_netlist_reads_as_the_paper_line(line):
    network, system = line
    assert network.ports == ["near", "far"]
    assert [len(network.of_kind(kind)) for kind in "RLC"] == [40, 40, 40]
    assert network.total_resistance() == pytest.approx(10.0, rel=1e-12, abs=0)
    assert sum(element.value for element in network.of_kind("L")) == pytest.approx(5e-9, rel=1e-12, abs=0)
    assert network.total_capacitance() == pytest.approx(15e-12, rel=1e-12, abs=0)
    # every capacitor sits at the far end of its section, so the near end has none and the far end one
    grounded = {element.a for element in network.of_kind("C")}
    assert "far" in grounded and "near" not in grounded


# models

def test_awe_fits_five_poles_to_every_entry_below_the_limit(line):
    _, system = line
    record = awe.attempt(system, paper.ORDER)
    conditions = [entry.condition for entry in record.fits]
    print(f"AWE q=5 Hankel conditions per entry: {', '.join(f'{value:.3g}' for value in conditions)}")
    assert len(record.fits) == 4
    for entry in record.fits:
        assert entry.fitted, f"Y{entry.row + 1}{entry.column + 1}: {entry.reason}"
        assert len(entry.poles) == 5
        assert entry.condition < awe.LIMIT


def test_prima_keeps_five_columns_and_matches_two_block_moments(line):
    _, system = line
    model = prima.prima(system, paper.ORDER)
    assert model.order == 5 and model.G.shape == (5, 5) and not model.notes
    full = krylov.full_moments(system, 3)
    reduced = model.moments(3, SCALE)
    errors = [float(np.linalg.norm(a - b) / np.linalg.norm(a)) for a, b in zip(full, reduced)]
    print(f"PRIMA q=5 block moment errors: {', '.join(f'{value:.2g}' for value in errors)}")
    assert all(error <= MATCHED for error in errors[:2]), errors
    assert errors[2] >= DIFFERS, f"the third moment matches too, so the test can't fail: {errors}"


def test_resistance_and_capacitance_from_the_model_moments(line):
    # R = 10 ohm from m0, and C = 15 pF from the sum of m1 (both ports moved together draw s C_total)
    _, system = line
    model = prima.prima(system, paper.ORDER)
    m0, m1 = model.moments(2, SCALE)
    assert 1 / m0[0, 0] == pytest.approx(10.0, rel=1e-9, abs=0)
    assert -1 / m0[0, 1] == pytest.approx(10.0, rel=1e-9, abs=0)
    assert m1.sum() / SCALE == pytest.approx(15e-12, rel=1e-9, abs=0)
    realised = awe.realised(awe.attempt(system, paper.ORDER), system.ports)
    assert 1 / realised.admittance(0).real[0, 0] == pytest.approx(10.0, rel=1e-9, abs=0)


def test_highest_resonance_against_the_section_cutoff(line):
    # a ladder of L/40 and C/40 passes nothing above 2 / sqrt(L C) / 40 in angular frequency, 46.5 GHz here
    network, system = line
    built = paper.full_model(network, system)
    cutoff = 2 / math.sqrt(paper.INDUCTANCE / 40 * paper.CAPACITANCE / 40) / (2 * math.pi)
    top = max(abs(pole.imag) for pole in built.poles) / (2 * math.pi)
    assert top == pytest.approx(cutoff, rel=0.01, abs=0)
    assert len(built.poles) == 79 and built.record.passed


def test_delivered_order_search_misses_at_every_q(line):
    _, system = line
    search = order.delivered_order(system)
    print(search.describe())
    assert not search.met
    assert [q for q, _, _ in search.tried] == list(range(4, order.Q_MAX + 1, 2))


def test_models_carry_their_records(line):
    network, system = line
    _, record, built = paper.models(network)
    assert [model.method for model in built] == ["full", "awe", "prima"]
    for model in built:
        assert model.text and model.record is not None, f"{model.method}: {model.problem}"
        assert len(model.poles) == len(model.record.poles)
    assert len(built[1].poles) == 20 and len(built[2].poles) == 5


# boundedness verdict

def test_just_past_twice_the_supply_is_unbounded():
    time, wave = ramp(LEVEL * (1 + 1e-6))
    verdict = paper.bounded(time, {"near": wave, "far": np.zeros_like(wave)}, VDD)
    assert verdict.bounded is False and verdict.said == "no"
    assert verdict.passed == pytest.approx(30e-9, rel=1e-4, abs=0)


def test_just_under_twice_the_supply_is_bounded():
    time, wave = ramp(LEVEL * (1 - 1e-6))
    verdict = paper.bounded(time, {"near": wave, "far": np.zeros_like(wave)}, VDD)
    assert verdict.bounded is True and verdict.said == "yes"
    assert math.isnan(verdict.passed) and verdict.stop is None
    assert verdict.peak == pytest.approx(LEVEL * (1 - 1e-6), rel=1e-12, abs=0)


def test_negative_excess_counts():
    time, wave = ramp(-LEVEL * 1.01)
    assert paper.bounded(time, {"near": wave, "far": np.zeros_like(wave)}, VDD).bounded is False


def test_pass_time_against_a_hand_calculation():
    # v = 2 x VDD x t / 10 ns passes 2 x VDD at exactly 10 ns, between samples 1 ns apart
    time = np.arange(0.0, 20.5e-9, 1e-9)
    wave = LEVEL * time / 10e-9
    wave[10] = LEVEL * 0.99
    verdict = paper.bounded(time, {"near": wave, "far": np.zeros_like(wave)}, VDD)
    # between 0.99 x level at 10 ns and 1.1 x level at 11 ns the line passes the level at 10 + 1/11 ns
    assert verdict.passed == pytest.approx(10e-9 + 1e-9 / 11, rel=1e-12, abs=0)


@pytest.mark.parametrize("ports", [("near", "far"), ("far", "near")])
@pytest.mark.parametrize("excess", ["near", "far"])
def test_excess_on_either_port(ports, excess):
    time, wave = ramp(LEVEL * 1.01)
    waves = {port: (wave if port == excess else np.full_like(wave, VDD)) for port in ports}
    verdict = paper.bounded(time, waves, VDD)
    assert verdict.bounded is False and verdict.port == excess


@pytest.mark.parametrize("first", ["near", "far"])
def test_earliest_pass_and_greatest_peak_in_both_orders(first):
    second = "far" if first == "near" else "near"
    time, early = ramp(LEVEL * 1.5, at=10e-9)
    _, late = ramp(LEVEL * 3.0, at=40e-9)
    verdict = paper.bounded(time, {first: early, second: late}, VDD)
    assert verdict.passed == pytest.approx(10e-9 / 1.5, rel=1e-9, abs=0)
    assert verdict.peak == pytest.approx(LEVEL * 3.0, rel=1e-12, abs=0) and verdict.port == second
    verdict = paper.bounded(time, {second: late, first: early}, VDD)
    assert verdict.peak == pytest.approx(LEVEL * 3.0, rel=1e-12, abs=0) and verdict.port == second


@pytest.mark.parametrize("ports, port", [(("near", "far"), "near"), (("far", "near"), "far")])
def test_tie_of_peaks_names_the_earlier_port(ports, port):
    time = np.linspace(0.0, paper.END, 501)
    near, far = np.zeros_like(time), np.zeros_like(time)
    near[100], far[300] = 1.0, -1.0
    waves = {"near": near, "far": far}
    verdict = paper.bounded(time, {name: waves[name] for name in ports}, VDD)
    assert verdict.peak == 1.0 and verdict.port == port
    far[300] = -1.5
    for names in ports, ports[::-1]:
        assert paper.bounded(time, {name: waves[name] for name in names}, VDD).port == "far"


def test_excess_after_the_stop_is_not_judged():
    time, wave = step(25e-9)
    message = "doAnalyses: TRAN:  Timestep too small; time = 2e-08"
    verdict = paper.bounded(time, {"near": wave, "far": wave}, VDD, stop=20e-9, message=message)
    assert verdict.bounded is True and verdict.stop == 20e-9 and verdict.message == message
    assert verdict.reached <= 20e-9 and verdict.peak < LEVEL


def test_excess_before_the_stop_is_judged():
    time, wave = step(19e-9)
    verdict = paper.bounded(time, {"near": wave, "far": wave}, VDD, stop=20e-9, message="stopped")
    assert verdict.bounded is False and 19e-9 <= verdict.passed <= 19.1e-9 and verdict.stop == 20e-9


def test_excess_after_fifty_nanoseconds_is_not_judged():
    time, wave = step(55e-9, end=60e-9)
    verdict = paper.bounded(time, {"near": wave, "far": wave}, VDD)
    assert verdict.bounded is True and verdict.message == "" and verdict.reached <= 50e-9


def test_infinite_value_is_past_the_bound():
    time, wave = ramp(1.0)
    wave[300] = math.inf
    verdict = paper.bounded(time, {"near": wave, "far": wave}, VDD)
    assert verdict.bounded is False and verdict.passed == time[300]


def test_waveform_that_ends_early_says_so():
    time, wave = ramp(1.0, end=20e-9)
    verdict = paper.bounded(time, {"near": wave, "far": wave}, VDD)
    assert verdict.bounded is True and "ends at 2e-08 s" in verdict.message


@pytest.mark.parametrize("case", ["no time", "empty time", "no ports", "missing port", "short wave", "nan",
                                  "time backwards", "text", "no supply"])
def test_missing_or_garbled_waveform_has_no_value(case):
    time, wave = ramp(1.0)
    waves = {"near": wave, "far": wave.copy()}
    vdd = VDD
    if case == "no time":
        time = None
    elif case == "empty time":
        time, waves = np.array([]), {"near": np.array([]), "far": np.array([])}
    elif case == "no ports":
        waves = {}
    elif case == "missing port":
        waves["far"] = None
    elif case == "short wave":
        waves["far"] = wave[:-1]
    elif case == "nan":
        waves["far"][10] = math.nan
    elif case == "time backwards":
        time = time[::-1].copy()
    elif case == "text":
        waves["near"] = ["garbled"] * len(time)
    elif case == "no supply":
        vdd = math.nan
    verdict = paper.bounded(time, waves, vdd, message="from ngspice")
    assert verdict.bounded is None and verdict.said == "no value"
    assert verdict.message.startswith("from ngspice; ")


# raw files that end early

def raw_bytes(points, announced, extra=b""):
    header = ("Title: * test\nDate: today\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 3\n"
              f"No. Points: {announced:<8d}\nVariables:\n\t0\ttime\ttime\n\t1\tv(near)\tvoltage\n"
              "\t2\tv(far)\tvoltage\nBinary:\n").encode()
    values = np.column_stack([np.arange(points) * 1e-9, np.arange(points) * 0.1, -np.arange(points) * 0.1])
    return header + values.astype("<f8").tobytes() + extra


def test_raw_file_of_a_killed_run_is_read_to_its_last_whole_point(tmp_path):
    path = tmp_path / "run.raw"
    path.write_bytes(raw_bytes(10, 0, extra=b"\x00" * 12))
    vectors, note = ngspice.read_waveforms(path)
    assert len(vectors["time"]) == 10 and "10 whole points" in note
    assert vectors["v(far)"][-1] == pytest.approx(-0.9, rel=1e-12, abs=0)


def test_complete_raw_file_is_read_whole(tmp_path):
    path = tmp_path / "run.raw"
    path.write_bytes(raw_bytes(10, 10))
    vectors, note = ngspice.read_waveforms(path)
    assert len(vectors["time"]) == 10 and note == ""


@pytest.mark.parametrize("content", [None, b"", b"garbled\x00\x01 not a raw file"])
def test_missing_or_garbled_raw_file_gives_nothing(tmp_path, content):
    path = tmp_path / "run.raw"
    if content is not None:
        path.write_bytes(content)
    vectors, note = ngspice.read_waveforms(path)
    assert vectors == {} and note
    verdict = paper.bounded(vectors.get("time"), {"near": None, "far": None}, VDD, math.nan, note)
    assert verdict.bounded is None


# deck

def test_deck_steps_at_a_fiftieth_of_the_ramp():
    kit = kits.load(paper.KIT)
    text = paper.deck(kit, paper.CORNER, "test", "lossy_line_40", paper.netlist_text())
    ramp_time = 50e-12 / 0.6
    tran = next(line for line in text.splitlines() if line.startswith(".tran"))
    step, stop, start, largest = (float(word) for word in tran.split()[1:])
    assert step == pytest.approx(ramp_time / 50, rel=1e-8, abs=0) and largest == step
    assert stop == 50e-9 and start == 0
    assert ".save v(in) v(near) v(far)" in text
    assert "Xdrv in 0 0 vdd vdd near sky130_fd_sc_hd__inv_8" in text
    assert "Xline near far lossy_line_40" in text


# report

def test_report_lines_give_one_row_per_model(line):
    network, system = line
    _, record, built = paper.models(network)
    time, wave = ramp(1.0)
    built[0].transient = paper.Transient(paper.bounded(time, {"near": wave, "far": wave}, VDD), "full", 1000, 501)
    _, high = ramp(LEVEL * 2)
    built[1].transient = paper.Transient(
        paper.bounded(time, {"near": high, "far": wave}, VDD, 40e-9, "Timestep | too small"), "awe", 1000, 501)
    result = paper.Result("sky130A", "tt", paper.DRIVER, VDD, "folder", built, record,
                          order.delivered_order(system), 0.28e-9)
    lines = paper.report_lines(result)
    print("\n".join(lines))
    rows = [line for line in lines if line.startswith("| ") and not line.startswith("| Model")]
    assert len(rows) == 3
    # R/L of the whole line is 2e9 1/s, and half of it is the damping of every resonance; the highest resonance
    # is 46.5 GHz
    assert rows[0].startswith("| full line | 80 L and C | 79, real parts -2e+09 to -1e+09, largest imaginary part "
                              "2.92e+11 |")
    assert "| yes | yes | yes |" in rows[0]
    assert rows[1].startswith("| AWE/Padé | 5 per entry | 20, real parts ") and "to -3.02e+08, " in rows[1]
    assert "| no (Re Y sweep) | no |" in rows[1]
    assert "Timestep \\| too small" in rows[1] and "| 40 ns |" in rows[1]
    assert "| yes | yes | no value |" in rows[2]
    assert any("misses its band criterion" in line and "q from 4 to 64" in line for line in lines)
    assert lines[-1] == "* Raw files: full 0.001 MB, awe 0.001 MB, prima none, against a budget of 2 MB."
    assert not result.complete


def test_result_gives_the_model_of_each_method():
    built = [paper.Model(method, f"line_{method}", 5) for method in ("full", "awe", "prima")]
    result = paper.Result("sky130A", "tt", paper.DRIVER, VDD, "folder", built, None, None)
    assert result.model("full").method == "full" and result.model("prima").method == "prima"
    assert result.model("awe") is built[1]


# ngspice

@pytest.mark.ngspice
def test_full_line_run_stays_under_the_raw_budget(tmp_path):
    kit = kits.load(paper.KIT)
    found = paper.transient(kit, paper.CORNER, paper.NAME, paper.netlist_text(), tmp_path / "full", keep=True)
    size = (tmp_path / "full" / "run.raw").stat().st_size
    print(f"full line: {found.points} points, {size} bytes, peak {found.verdict.peak:.4g} V")
    assert size == found.raw_bytes and size < 2_000_000
    assert found.verdict.bounded is True and found.verdict.stop is None
    assert found.verdict.reached == pytest.approx(50e-9, rel=1e-9, abs=0)


@pytest.mark.ngspice
def test_time_of_flight_against_sqrt_lc(tmp_path):
    delay, message = paper.flight(tmp_path / "flight")
    print(f"time of flight {delay * 1e9:.4g} ns, sqrt(LC) {math.sqrt(5e-9 * 15e-12) * 1e9:.4g} ns")
    assert message == ""
    assert delay == pytest.approx(math.sqrt(5e-9 * 15e-12), rel=0.1, abs=0)


def linear_deck(conductance, stop="50n"):
    """An RC load with one state whose conductance sets its pole, 3e10 s^-1 per 3e-5 S, behind a 100 ohm source."""
    return "\n".join([
        "* one state behind a resistor",
        "Vin in 0 PWL(0 0 20p 0 103p 1.8)",
        "R1 in near 100",
        "Cx x 0 1e-15",
        f"Gp x 0 x 0 {conductance}",
        "Gb 0 x near 0 1e-6",
        "Gc near 0 x 0 1e-3",
        "Rf near far 10",
        "Cf far 0 1p",
        ".save v(in) v(near) v(far)",
        f".tran 1.6p {stop} 0 1.6p",
        ".end",
    ])


@pytest.mark.ngspice
def test_run_that_ngspice_gives_up_is_read_to_its_stop(tmp_path):
    # a pole at +3e10 s^-1 overflows long before 50 ns, and ngspice 45 then stops with "Timestep too small" and
    # a raw file whose point count is patched to what it wrote
    run = paper.simulate(linear_deck(-3e-5), tmp_path / "diverging")
    assert not run.ok and run.status != 0
    found = paper.outcome(run, VDD)
    verdict = found.verdict
    print(f"{verdict.said}, stop {verdict.stop}, reached {verdict.reached}, {verdict.message}")
    assert "timestep too small" in verdict.message.lower()
    assert verdict.bounded is False and verdict.passed < verdict.stop < 50e-9
    assert verdict.reached == pytest.approx(verdict.stop, rel=1e-3, abs=0)
    assert "ends early" not in verdict.message and found.points > 100


@pytest.mark.ngspice
def test_run_stopped_at_its_point_budget_is_read_to_its_last_point(tmp_path):
    # a stable state (pole at -3e10 s^-1) stays bounded, but 20 kB hold (20000 - 4096) / 32 = 497 points of
    # time and three voltages, so the run ends early
    run = paper.simulate(linear_deck(3e-5), tmp_path / "budget", budget=20_000)
    assert run.ok and run.message.startswith("ngspice stopped after 497 points at t = ")
    assert run.message.endswith("the points that fit the raw-file budget of 20000 bytes")
    found = paper.outcome(run, VDD)
    verdict = found.verdict
    print(f"{verdict.said}, stop {verdict.stop}, {found.points} points, {verdict.message}")
    assert found.raw_bytes <= 20_000 and found.points == 497
    assert verdict.bounded is True and verdict.stop < 2e-9 and verdict.stop == verdict.reached


@pytest.mark.ngspice
def test_file_size_limit_stops_a_run_whose_points_outgrow_the_budget(tmp_path, monkeypatch):
    # with room for the header taken as negative, the point budget exceeds the file budget and the process
    # limit of the file size ends ngspice as it writes
    monkeypatch.setattr(ngspice, "RAW_HEADER", -200_000)
    run = paper.simulate(linear_deck(3e-5), tmp_path / "budget", budget=20_000)
    limit = ngspice.file_limit(tmp_path / "budget", 20_000)
    assert not run.ok and f"file-size limit of its process, {limit} bytes" in run.message
    found = paper.outcome(run, VDD)
    assert found.raw_bytes <= limit and found.verdict.bounded is True


@pytest.mark.ngspice
@pytest.mark.parametrize("conductance, node", [(-3e-5, "near"), (-3e-5, "far")])
def test_watched_node_stops_the_run_where_it_passes_the_level(tmp_path, conductance, node):
    run = paper.simulate(linear_deck(conductance), tmp_path / node, watched=(node,), level=2 * VDD)
    vectors, _ = ngspice.read_waveforms(run.folder / "run.raw")
    found = paper.outcome(run, VDD)
    verdict = found.verdict
    print(f"{node}: {verdict.said}, passed {verdict.passed}, stop {verdict.stop}, {run.message}")
    assert run.ok and run.message.startswith(f"ngspice stopped at its breakpoint: stop when v({node})")
    assert run.stopped == vectors["time"][-1]
    assert verdict.bounded is False and verdict.passed <= verdict.stop == vectors["time"][-1]
    # the run ends on the first point past the level
    size = np.abs(vectors[f"v({node})"])
    assert size[-1] > 2 * VDD and np.all(size[:-1] <= 2 * VDD)


def test_control_block_stops_on_either_sign_of_each_watched_node():
    deck = ngspice.control(linear_deck(3e-5), 20_000, ("near", "far"), 3.6)
    block = deck.split(".control\n")[1].split(".endc")[0].splitlines()
    assert block == ["stop after 497", "stop when v(near) > 3.6", "stop when v(near) < -3.6",
                     "stop when v(far) > 3.6", "stop when v(far) < -3.6", "run", "write run.raw"]
    assert deck.rstrip().endswith(".endc\n.end")


@pytest.mark.parametrize("text, message", [
    ("* no end\n.save v(a)\n.tran 1p 1n\n", "does not end with .end"),
    ("* no save\n.tran 1p 1n\n.end\n", "one .save line"),
    ("* empty save\n.save\n.tran 1p 1n\n.end\n", "one .save line"),
    ("* two saves\n.save v(a)\n.save v(b)\n.tran 1p 1n\n.end\n", "one .save line"),
])
def test_control_block_refuses_a_deck_it_cannot_bound(text, message):
    with pytest.raises(ValueError, match=message):
        ngspice.control(text, 20_000)


@pytest.mark.ngspice
def test_run_that_writes_nothing_has_no_value(tmp_path):
    run = paper.simulate("* no circuit\n.tran 1p 1n\nXmissing a b nothing\n.save v(a)\n.end\n", tmp_path / "broken")
    found = paper.outcome(run, VDD)
    print(run.message, found.verdict.message)
    assert not run.ok and found.verdict.bounded is None and found.verdict.message


@pytest.mark.ngspice
def test_one_pole_at_plus_1e9_is_unbounded(tmp_path):
    g = 1 / paper.RESISTANCE
    unstable = realise.PoleResidue(["near", "far"], np.array([[g, -g], [-g, g]]), np.zeros((2, 2)),
                                   np.array([1e9 + 0j]), np.array([[1e9, 0.0]]), np.array([[1e-3, 0.0]]))
    assert np.all(unstable.all_poles.real > 0)
    kit = kits.load(paper.KIT)
    found = paper.transient(kit, paper.CORNER, "unstable", realise.subcircuit(unstable, "unstable"),
                            tmp_path / "unstable")
    verdict = found.verdict
    print(f"one pole at +1e9: {verdict.said}, peak {verdict.peak:.4g} V, passed at {verdict.passed:.4g} s, "
          f"stop {verdict.stop}, {verdict.message}, {found.raw_bytes} bytes")
    assert verdict.bounded is False and verdict.passed < 50e-9
    assert found.raw_bytes is not None and found.raw_bytes <= paper.RAW_BUDGET
