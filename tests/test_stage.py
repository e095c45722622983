import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from neroma import kits, liberty, ngspice, playback
from neroma.benches import loop, networks, runner, stage
from neroma.parasitics import spice

NETS = Path(__file__).parent / "cases" / "nets"
KIT = kits.load("sky130A")
BUF, NAND = "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__nand3_1"


@pytest.fixture(autouse=True)
def pin(monkeypatch):
    """A fixed receiver pin capacitance, so that a stage test runs no cell characterisation of its own."""
    monkeypatch.setattr(networks, "pin_capacitance", lambda kit, corner, cell, folder: 2e-15)


def test_share_floor_and_percentage():
    assert loop.share(31e-12, 30e-12) == pytest.approx(0.5, rel=1e-6, abs=0)
    assert loop.share(105e-12, 100e-12) == pytest.approx(1.0, rel=1e-6, abs=0)
    assert loop.share(95e-12, 100e-12) == pytest.approx(1.0, rel=1e-6, abs=0)
    assert loop.share(105.1e-12, 100e-12) > 1.0
    assert loop.share(100e-12, 105.1e-12) < loop.share(105.1e-12, 100e-12)
    assert math.isnan(loop.share(math.nan, 100e-12))


def test_window_rule(monkeypatch, tmp_path):
    monkeypatch.setattr(networks, "drive_resistance", lambda kit, corner, cell, folder: 2000.0)
    monkeypatch.setattr(networks, "pin_capacitance", lambda kit, corner, cell, folder: 3e-15)
    case = loop.Case("sky130A", "ss", "fork_m2", BUF, NAND, False, 50e-12)
    prepared = networks.prepare("sky130A", "fork_m2")
    thresholds = liberty.thresholds(KIT.liberty("ss"))
    total = prepared.network.total_capacitance() + 2 * 3e-15
    wire = max(loop.elmore.delays(prepared.network, {"far1": 3e-15, "far2": 3e-15}).values())
    assert wire == loop.elmore.delays(prepared.network, {"far1": 3e-15, "far2": 3e-15})["far2"]
    ramp = 50e-12 / 0.6
    want = 10 * (loop.RAMP_START + ramp + 2000.0 * total + wire)
    assert stage.window(KIT, case, prepared, tmp_path, thresholds, ramp) == pytest.approx(want, rel=1e-12, abs=0)


def _case(net="short_m1", rising=True, corner="tt"):
    return loop.Case("sky130A", corner, net, BUF, NAND, rising, 50e-12)


def test_failed_reference_stops(monkeypatch, tmp_path):
    monkeypatch.setattr(networks, "drive_resistance", lambda *arguments: 1000.0)
    monkeypatch.setattr(loop.ngspice, "run", lambda deck, folder, keep=False, **options: ngspice.Run(False, "Timestep too small", Path(folder), {}))
    with pytest.raises(loop.ReferenceFailed, match="Timestep too small.*full"):
        stage.run_case(KIT, _case(), tmp_path)


@pytest.mark.ngspice
def test_failed_model_run_is_nan(monkeypatch, tmp_path):
    real = ngspice.run

    def run(deck, folder, keep=False, **options):
        if Path(folder).name == "prima":
            return ngspice.Run(False, "doAnalyses: TRAN:  Timestep too small", Path(folder), {})
        return real(deck, folder, keep, **options)

    monkeypatch.setattr(loop.ngspice, "run", run)
    rows = stage.run_case(KIT, _case(), tmp_path)
    model = rows[-1]
    assert model["model"] == "prima" and math.isnan(model["delay_share"]) and "Timestep" in model["message"]


# ngspice runs no .meas in batch mode with -r, so this deck measures in a control block and writes its own raw file
MEASURES = """
.control
run
meas tran tin when v(in)={half} {edge}=1
meas tran tfar when v(rcv1)={half} {edge}=1
meas tran tdrv when v(drv)={half} {edge}=1
meas tran tlow when v(rcv1)={low} {edge}=1
meas tran thigh when v(rcv1)={high} {edge}=1
write meas.raw v(in) v(drv) v(rcv1)
.endc
"""


def _measured(deck, folder, names):
    """ngspice's own meas results of a deck, and the vectors that its control block wrote to meas.raw."""
    folder.mkdir()
    (folder / ".spiceinit").write_text("\n".join(ngspice.SPICEINIT) + "\n")
    (folder / "meas.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "-o", "meas.log", "meas.sp"], cwd=folder, capture_output=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)), stdin=subprocess.DEVNULL)
    assert done.returncode == 0
    log = (folder / "meas.log").read_text()
    meas = {name: float(value) for name, value in re.findall(rf"(?m)^({'|'.join(names)})\s*=\s*(\S+)", log)}
    assert len(meas) == len(names), log[-2000:]
    return meas, ngspice.read_raw(folder / "meas.raw")


@pytest.mark.ngspice
@pytest.mark.parametrize("rising", [True, False])
def test_figures_agree_with_ngspice_meas(tmp_path, rising):
    case = _case("long_m2", rising)
    prepared = networks.prepare("sky130A", "long_m2")
    thresholds = liberty.thresholds(KIT.liberty("tt"))
    deck, _ = stage.deck(KIT, case, prepared, "full", 3e-9, thresholds)
    vdd = KIT.corner("tt").vdd
    edge = "rise" if rising else "fall"
    # the stage saves no v(in), since its crossing is known from the ramp, so ngspice's own meas of it is the check
    deck = deck.replace(".save ", ".save v(in) ")
    deck = deck.replace(".end\n", MEASURES.format(half=0.5 * vdd, low=0.2 * vdd, high=0.8 * vdd, edge=edge) + ".end\n")
    meas, vectors = _measured(deck, tmp_path / edge, ("tin", "tfar", "tdrv", "tlow", "thigh"))
    figures = stage.figures(case, KIT, vectors, thresholds, prepared.network)["far"]
    slew = (meas["thigh"] - meas["tlow"]) if rising else (meas["tlow"] - meas["thigh"])
    assert figures["delay"] == pytest.approx(meas["tfar"] - meas["tin"], abs=0.5e-12)
    assert figures["wire_delay"] == pytest.approx(meas["tfar"] - meas["tdrv"], abs=0.5e-12)
    assert figures["slew"] == pytest.approx(slew, abs=0.5e-12)
    assert figures["delay"] > 100e-12 and figures["slew"] > 100e-12


def test_report_worst_in_both_orders_and_nan_first():
    from neroma import report

    rows = [{"key": "a", "delay_share": 0.2}, {"key": "b", "delay_share": 0.7}]
    assert report.worst(rows, "delay_share")["key"] == "b"
    assert report.worst(rows[::-1], "delay_share")["key"] == "b"
    rows.append({"key": "c", "delay_share": math.nan})
    assert report.worst(rows, "delay_share")["key"] == "c"
    assert report.worst(rows[::-1], "delay_share")["key"] == "c"


def _flat_run(crossing_at):
    """A fake ngspice run whose far end crosses only when the window reaches crossing_at."""
    stops = []

    def run(deck, folder, keep=False, **options):
        stop = float(re.search(r"(?m)^\.tran \S+ (\S+)", deck)[1])
        stops.append(stop)
        time = np.linspace(0, stop, 2001)
        rising = np.clip((time - 20e-12) / 100e-12, 0, 1) * 1.8
        far = np.clip((time - crossing_at) / 100e-12, 0, 1) * 1.8
        return ngspice.Run(True, "", Path(folder), {"time": time, "v(in)": rising, "v(drv)": rising, "v(rcv1)": far})

    return run, stops


def test_window_doubles_at_most_twice(monkeypatch, tmp_path):
    monkeypatch.setattr(networks, "drive_resistance", lambda *arguments: 1000.0)
    monkeypatch.setattr(stage, "window", lambda *arguments: 1e-9)
    run, stops = _flat_run(3.5e-9)
    monkeypatch.setattr(loop.ngspice, "run", run)
    rows = stage.run_case(KIT, _case(), tmp_path)
    assert stops[:3] == pytest.approx([1e-9, 2e-9, 4e-9], rel=1e-6, abs=0)
    assert rows[0]["full_delay_ps"] > 3000

    run, stops = _flat_run(4.5e-9)
    monkeypatch.setattr(loop.ngspice, "run", run)
    with pytest.raises(loop.ReferenceFailed, match="2 doublings"):
        stage.run_case(KIT, _case(), tmp_path / "late")
    assert stops == pytest.approx([1e-9, 2e-9, 4e-9], rel=1e-6, abs=0)


def test_bench_exits_non_zero_on_a_failed_reference(monkeypatch, tmp_path, capsys):
    from neroma import cli

    monkeypatch.setattr(networks, "drive_resistance", lambda *arguments: 1000.0)
    monkeypatch.setattr(loop.ngspice, "run", lambda deck, folder, keep=False, **options: ngspice.Run(False, "singular matrix", Path(folder), {}))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cli.main(["bench", "single", "--kit", "sky130A", "--corner", "tt", "--jobs", "1"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "reference run failed (singular matrix)" in captured.err


def test_input_ramp_follows_the_edge_thresholds():
    import dataclasses

    prepared = networks.prepare("sky130A", "short_m1")
    thresholds = liberty.thresholds(KIT.liberty("tt"))
    skewed = dataclasses.replace(thresholds, slew_lower_threshold_pct_fall=10.0, slew_upper_threshold_pct_fall=90.0)
    _, rise = stage.deck(KIT, _case(rising=True), prepared, "full", 1e-9, skewed)
    _, fall = stage.deck(KIT, _case(rising=False), prepared, "full", 1e-9, skewed)
    assert rise == pytest.approx(50e-12 / 0.6, rel=1e-6, abs=0)
    assert fall == pytest.approx(50e-12 / 0.8, rel=1e-6, abs=0)


FORK = Path(__file__).parent / "cases" / "stage" / "fork3.spice"


@pytest.fixture
def fork(monkeypatch):
    real = networks.net_file
    monkeypatch.setattr(networks, "net_file",
                        lambda kit, net, variant="nominal": FORK if net == "fork3" else real(kit, net, variant))
    monkeypatch.setattr(networks, "drive_resistance", lambda *arguments: 1000.0)
    return _case("fork3")


@pytest.mark.ngspice
def test_every_sink_is_a_row(fork, tmp_path):
    rows = stage.run_case(KIT, fork, tmp_path)
    keyed = {(row["model"], row["sink"]): row for row in rows}
    assert sorted(keyed) == sorted((model, sink) for model in ("full", *loop.METHODS) for sink in ("near", "far"))
    assert len({row["key"] for row in rows}) == 2 and all(row["key"].endswith("/" + row["sink"]) for row in rows)
    assert all(row["folder"].endswith(row["model"]) for row in rows if not row["message"])
    assert keyed["full", "far"]["delay_ps"] > keyed["full", "near"]["delay_ps"] + 20
    for sink in ("near", "far"):
        assert keyed["prima", sink]["delay_share"] <= 1 and keyed["prima", sink]["slew_share"] <= 1


@pytest.mark.ngspice
def test_second_sink_agrees_with_ngspice_meas(fork, tmp_path):
    prepared = networks.prepare("sky130A", "fork3")
    thresholds = liberty.thresholds(KIT.liberty("tt"))
    deck, _ = stage.deck(KIT, fork, prepared, "full", 3e-9, thresholds)
    half = 0.5 * KIT.corner("tt").vdd
    measures = (".control\nrun\n"
                f"meas tran tin when v(in)={half} rise=1\nmeas tran tnear when v(rcv1)={half} rise=1\n"
                f"meas tran tfar when v(rcv2)={half} rise=1\nwrite meas.raw v(in) v(drv) v(rcv1) v(rcv2)\n.endc\n")
    deck = deck.replace(".save ", ".save v(in) ")
    meas, vectors = _measured(deck.replace(".end\n", measures + ".end\n"), tmp_path / "meas", ("tin", "tnear", "tfar"))
    figures = stage.figures(fork, KIT, vectors, thresholds, prepared.network)
    assert figures["near"]["delay"] == pytest.approx(meas["tnear"] - meas["tin"], abs=0.5e-12)
    assert figures["far"]["delay"] == pytest.approx(meas["tfar"] - meas["tin"], abs=0.5e-12)
    assert meas["tfar"] - meas["tnear"] > 20e-12


def test_cases_take_each_edge_once():
    chosen = loop.cases(KIT, "tt", ["short_m1"], BUF, [NAND])
    assert sorted(case.edge for case in chosen) == ["fall", "rise"]


def test_row_figures_in_picoseconds():
    prepared = networks.prepare("sky130A", "short_m1")
    figures = {"delay": 123e-12, "wire_delay": 45e-12, "slew": 67e-12}
    full = {"delay": 120e-12, "wire_delay": 44e-12, "slew": 70e-12}
    row = loop.row(_case(), prepared.order, "prima", "far", figures, full, 2e-9, 2e-12, "", "runs")
    assert (row["delay_ps"], row["wire_delay_ps"], row["slew_out_ps"]) == pytest.approx((123, 45, 67), rel=1e-6, abs=0)
    assert (row["full_delay_ps"], row["full_slew_ps"]) == pytest.approx((120, 70), rel=1e-6, abs=0)
    assert row["delay_share"] == pytest.approx(3 / 6, rel=1e-6, abs=0) and row["slew_share"] == pytest.approx(3 / 3.5, rel=1e-6, abs=0)
    assert row["window_ns"] == pytest.approx(2, rel=1e-6, abs=0) and row["order"] == prepared.order
    assert row["step_ps"] == pytest.approx(2, rel=1e-6, abs=0) and row["realisation_error"] == ""
    sized = loop.row(_case(), 8, "prima", "far", figures, full, 2e-9, 2e-12, "", "runs",
                     size={"states": 8, "cards": 30, "agreement": 3e-14})
    assert sized["realisation_error"] == 3e-14 and sized["states"] == 8


def test_bench_prints_every_gated_sink_and_nan_for_a_missing_model(fork, monkeypatch, tmp_path, capsys):
    from neroma import pending, study

    sky130 = next(part for part in study.SAMPLES["ci"] if part["kit"] == "sky130A")
    monkeypatch.setattr(study, "SAMPLES", {"ci": [dict(sky130, nets=["fork3"], drivers=[BUF], receivers=[NAND],
                                                       routed=None)]})
    listed = tmp_path / "pending"
    listed.write_text("miss:sky130A/tt/fork3/buf_2/nand3_1/fall/50ps/near  delay share 1.4 measured\n")
    monkeypatch.setattr(pending, "LIST", listed)

    def results(kit, chosen, folder, jobs=None, keep=False, methods=loop.METHODS):
        assert methods == ("prima",)
        rows = []
        for case in chosen:
            for sink, share in (("near", 0.25), ("far", 0.5)):
                if not (case.edge == "rise" and sink == "far"):
                    rows.append({"key": f"{case.key}/{sink}", "model": "prima", "delay_share": share, "slew_share": share})
        return rows

    monkeypatch.setattr(runner, "run_all", results)
    study.bench_single("sky130A", corner="tt", folder=tmp_path / "bench")
    captured = capsys.readouterr()
    printed = [line.split(" = ")[1] for line in captured.out.splitlines() if line.startswith("prima_delay_share")]
    # rise: near printed, far missing; fall: near is listed, far printed
    assert sorted(printed) == ["0.25", "0.5", "nan"]
    assert "rise/50ps/far has no PRIMA model" in captured.err


@pytest.mark.ngspice
def test_an_unstable_model_is_played_back_and_reported_as_measured(monkeypatch, tmp_path):
    """A one-pole model with its pole at +1e9 1/s between the two ports: the run either fails or gives a figure
    far off the full net's, and neither becomes a default."""
    from neroma import realise

    unstable = realise.PoleResidue(["near", "far"], np.array([[1e-3, -1e-3], [-1e-3, 1e-3]]), np.zeros((2, 2)),
                                   np.array([1e9 + 0j]), np.array([[1e9, -1e9]]), np.array([[1e-3, -1e-3]]))
    text = realise.subcircuit(unstable, "unstable")
    monkeypatch.setattr(networks, "drive_resistance", lambda *arguments: 1000.0)
    monkeypatch.setattr(loop, "model_of", lambda kit, case, method, folder: playback.Playback("awe", "unstable", text, 1))
    rows = stage.run_case(KIT, _case(), tmp_path, methods=("awe",))
    model = rows[-1]
    assert model["model"] == "awe" and model["folder"].endswith("awe")
    assert math.isnan(model["delay_share"]) or model["delay_share"] > 1
    if math.isnan(model["delay_share"]):
        assert model["message"]


def test_each_method_plays_its_own_model(tmp_path):
    case = _case("long_m2")
    for method in loop.METHODS:
        model = loop.model_of(KIT, case, method, tmp_path)
        assert model.method == method and model.name.startswith(f"long_m2_{method}")
        assert model.text.startswith(f".subckt {model.name} ")


def test_elmore_model_of_a_case_takes_the_measured_pin(tmp_path):
    case = _case("long_m2", corner="ff")
    network = networks.prepare("sky130A", "long_m2").network
    model = networks.elmore_model(KIT, case, tmp_path)
    drive = float(next(line for line in model.text.splitlines() if line.startswith("Cdrive")).split()[-1])
    assert drive == pytest.approx(network.total_capacitance() + 2e-15, rel=1e-9, abs=0)
    resistor = float(next(line for line in model.text.splitlines() if line.startswith("Rst2")).split()[-1])
    delay = loop.elmore.delays(network, {"far": 2e-15})["far"]
    assert resistor * loop.elmore.STATE_CAPACITANCE == pytest.approx(delay, rel=1e-9, abs=0)


def test_model_that_never_crosses_is_nan_with_its_reason(monkeypatch, tmp_path):
    monkeypatch.setattr(networks, "drive_resistance", lambda *arguments: 1000.0)
    monkeypatch.setattr(stage, "window", lambda *arguments: 1e-9)
    full, _ = _flat_run(0.5e-9)

    def run(deck, folder, keep=False, **options):
        found = full(deck, folder, keep)
        if Path(folder).name != "full":
            found.vectors["v(rcv1)"] = np.zeros_like(found.vectors["time"])
        return found

    monkeypatch.setattr(loop.ngspice, "run", run)
    model = stage.run_case(KIT, _case(), tmp_path, methods=("prima",))[-1]
    assert model["model"] == "prima" and math.isnan(model["delay_ps"]) and math.isnan(model["delay_share"])
    assert model["message"] == "a crossing was never found"


def test_method_without_a_model_is_nan_with_its_problem(monkeypatch, tmp_path):
    monkeypatch.setattr(networks, "drive_resistance", lambda *arguments: 1000.0)
    monkeypatch.setattr(stage, "window", lambda *arguments: 1e-9)
    run, _ = _flat_run(0.5e-9)
    monkeypatch.setattr(loop.ngspice, "run", run)
    monkeypatch.setattr(loop, "model_of",
                        lambda kit, case, method, folder: playback.Playback("awe", "none", problem="no order fits"))
    rows = stage.run_case(KIT, _case(), tmp_path, methods=("awe",))
    assert [row["model"] for row in rows] == ["full", "awe"]
    assert math.isnan(rows[1]["slew_share"]) and rows[1]["message"] == "no order fits" and rows[1]["folder"] == ""


@pytest.mark.parametrize("rising, expected", [(True, 0.3), (False, 0.7)])
def test_input_crossing_of_the_ideal_ramp(rising, expected):
    assert loop.input_crossing(100e-12, 0.3, rising) == pytest.approx(loop.RAMP_START + expected * 100e-12,
                                                                      rel=1e-12, abs=0)


def test_stage_deck_saves_the_driver_output_and_the_receiver_ports_only():
    prepared = networks.prepare("sky130A", "long_m2")
    deck, _ = stage.deck(KIT, _case("long_m2"), prepared, "full", 3e-9, liberty.thresholds(KIT.liberty("tt")))
    assert [line for line in deck.splitlines() if line.startswith(".save")] == [".save v(drv) v(rcv1)"]


def _stopped_run(crossing_at, stop_at, passed):
    """A fake bounded run that ends at stop_at, by the point count or by a node passing its level."""
    full, _ = _flat_run(crossing_at)

    def run(deck, folder, keep=False, **options):
        found = full(deck, folder, keep)
        kept = found.vectors["time"] <= stop_at
        vectors = {name: values[kept] for name, values in found.vectors.items()}
        what = "stop when v(rcv1) > 3.6" if passed else "stop after 12448"
        return ngspice.Run(True, f"ngspice stopped at {what}", Path(folder), vectors, 1000, 0, stop_at,
                           int(kept.sum()), passed)

    return run


@pytest.mark.parametrize("crossing, stop, passed, said", [
    (0.8e-9, 0.5e-9, False, "never crossed its thresholds before ngspice stopped at stop after"),
    (0.3e-9, 0.9e-9, True, "v\\(rcv1\\) > 3.6"),
])
def test_reference_stopped_early_or_past_twice_the_supply_fails(monkeypatch, tmp_path, crossing, stop, passed, said):
    # a reference stopped by the count before its crossings fails at once, since a longer window would stop there too
    monkeypatch.setattr(networks, "drive_resistance", lambda *arguments: 1000.0)
    monkeypatch.setattr(stage, "window", lambda *arguments: 1e-9)
    monkeypatch.setattr(loop.ngspice, "run", _stopped_run(crossing, stop, passed))
    with pytest.raises(loop.ReferenceFailed, match=said):
        stage.run_case(KIT, _case(), tmp_path)


@pytest.mark.parametrize("passed", [False, True])
def test_model_stopped_after_its_crossings(monkeypatch, tmp_path, passed):
    # a stop by the point count keeps the figures measured before it, one past twice the supply has none
    monkeypatch.setattr(networks, "drive_resistance", lambda *arguments: 1000.0)
    monkeypatch.setattr(stage, "window", lambda *arguments: 1e-9)
    full, _ = _flat_run(0.3e-9)
    stopped = _stopped_run(0.3e-9, 0.9e-9, passed)
    monkeypatch.setattr(loop.ngspice, "run", lambda deck, folder, keep=False, **options: (
        full(deck, folder, keep) if Path(folder).name == "full" else stopped(deck, folder, keep)))
    full_row, model = stage.run_case(KIT, _case(), tmp_path, methods=("prima",))
    assert model["stopped_ns"] == pytest.approx(0.9, rel=1e-9, abs=0) and full_row["stopped_ns"] == ""
    assert "ngspice stopped at" in model["message"]
    assert math.isnan(model["delay_share"]) == passed
    if not passed:
        assert model["delay_ps"] == pytest.approx(full_row["delay_ps"], rel=1e-9, abs=0)


def test_every_stage_run_is_bounded_by_count_and_by_twice_the_supply(monkeypatch, tmp_path):
    # the full net's run is held to the raw-file budget, each model's also to three times the full net's points
    asked, full = {}, _flat_run(0.3e-9)[0]

    def run(deck, folder, keep=False, **options):
        asked[Path(folder).name] = options
        found = full(deck, folder, keep)
        found.points = 2001
        return found

    monkeypatch.setattr(networks, "drive_resistance", lambda *arguments: 1000.0)
    monkeypatch.setattr(stage, "window", lambda *arguments: 1e-9)
    monkeypatch.setattr(loop.ngspice, "run", run)
    stage.run_case(KIT, _case(), tmp_path, methods=("prima",))
    bounds = {"budget": 1_000_000, "watched": ["drv", "rcv1"], "level": pytest.approx(3.6)}
    assert asked == {"full": dict(bounds, limit=None), "prima": dict(bounds, limit=6003)}


@pytest.mark.parametrize("corner, routed", [("tt", 26), ("ss", 0)])
def test_bench_gates_the_routed_nets_at_the_typical_corner(monkeypatch, tmp_path, capsys, corner, routed):
    from neroma import study

    chosen = []

    def results(kit, cases, folder, jobs=None, keep=False, methods=loop.METHODS):
        chosen.extend(cases)
        return [{"key": key, "model": "prima", "delay_share": 0.0, "slew_share": 0.0}
                for case in cases for key in study.sink_keys(case)]

    monkeypatch.setattr(runner, "run_all", results)
    study.bench_single("sky130A", corner=corner, folder=tmp_path / "bench")
    printed = [line for line in capsys.readouterr().out.splitlines() if line.startswith("prima_delay_share")]
    assert sum(case.variant == networks.ROUTED_VARIANT for case in chosen) == routed
    sinks = sum(len(networks.prepare("sky130A", case.net, case.variant).network.ports) - 1 for case in chosen)
    assert len(printed) == sinks == 30 + (218 if routed else 0)


def test_routed_net_is_read_from_the_flow_spef():
    network = networks.network_of("sky130A", "_119___021_", "routed")
    assert network.source.endswith("routed/sky130hd/gcd.spef")
    assert network.name == "_119___021_" and len(network.ports) == 6
    assert all(":" in port for port in network.ports)
    with pytest.raises(FileNotFoundError, match="0 nets named nonet"):
        networks.routed_network("sky130A", "nonet")


def test_the_sample_routed_nets_are_in_the_spef():
    for kit in ("sky130A", "ihp-sg13g2"):
        names = {networks.spef.safe(name) for name in networks.spef.nets(networks.routed_spef(kit))}
        assert set(networks.routed_nets(kit)) <= names


@pytest.mark.ngspice
@pytest.mark.parametrize("keep", [False, True])
def test_stage_spef_and_netlist_are_kept_with_keep(fork, tmp_path, keep):
    stage.run_case(KIT, fork, tmp_path, keep=keep, methods=("prima",))
    written = sorted(path.name for path in tmp_path.rglob("stage.*"))
    assert written == (["stage.spef", "stage.v"] if keep else [])
    if keep:
        back = networks.spef.read(next(tmp_path.rglob("stage.spef")), ["fork3"])
        assert back.total_capacitance() == pytest.approx(networks.prepare("sky130A", "fork3").network.total_capacitance())


def test_a_net_given_again_is_taken_and_another_of_its_name_is_refused(monkeypatch):
    monkeypatch.setattr(networks, "_made", {})
    first = spice.read(NETS / "sky130A" / "short_m1.spice")
    networks.provide("sky130A", "short_m1", "spice", first)
    networks.provide("sky130A", "short_m1", "spice", spice.read(NETS / "sky130A" / "short_m1.spice"))
    assert networks.network_of("sky130A", "short_m1", "spice") is first
    with pytest.raises(ValueError, match="given twice, as two different networks"):
        networks.provide("sky130A", "short_m1", "spice", spice.read(NETS / "sky130A" / "long_m2.spice"))


def test_run_all_gives_rows_in_case_order_and_each_case_to_done_as_it_ends():
    import threading

    # the slow case ends only once done has been given the fast one, so the order of the two ends is fixed: had the
    # slow case ended as soon as the fast one had begun to end, the two could reach the pool in either order
    fast_done = threading.Event()

    def run_case(kit, case, folder, keep, methods, points, progress):
        if case == "slow":
            assert fast_done.wait(10)
        return [f"{case} row"]

    ended = []

    def done(case, made):
        ended.append(case)
        if case == "fast":
            fast_done.set()

    rows = loop.run_all(KIT, ["slow", "fast"], "unused", run_case, jobs=2, done=done)
    assert rows == ["slow row", "fast row"] and ended == ["fast", "slow"]


def test_run_all_stops_at_a_failed_case_and_starts_no_other():
    import threading

    started, never, first_done = [], threading.Event(), threading.Event()

    def run_case(kit, case, folder, keep, methods, points, progress):
        started.append(case)
        if case == "second":
            # fails only once done has been given the first case, which fixes the order in which the two end
            assert first_done.wait(10)
            raise loop.ReferenceFailed("reference run failed")
        if case == "third":
            # the worker may take the third case as the second fails, and then holds it while the rest are cancelled
            never.wait(2)
        return [case]

    ended = []

    def done(case, made):
        ended.append(case)
        first_done.set()

    with pytest.raises(loop.ReferenceFailed):
        loop.run_all(KIT, ["first", "second", "third", "fourth"], "unused", run_case, jobs=1, done=done)
    assert started[:2] == ["first", "second"] and "fourth" not in started and ended == ["first"]
