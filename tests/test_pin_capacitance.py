import math

import numpy as np
import pytest

from neroma import characterise, kits, ngspice
from neroma.benches import loop
from neroma.characterise import PIN_RAMP, START, SimulationError

KIT = kits.load("sky130A")
NAND = "sky130_fd_sc_hd__nand3_1"
FREQUENCY = 1e9


def made_kit(folder, body):
    models = folder / "models.lib"
    models.write_text("* made models\n.lib tt\n.endl tt\n")
    cells = folder / "cells.spice"
    cells.write_text(f"* made cells\n.subckt made_cell A X VGND VPWR\n{body}\n.ends\n")
    corner = kits.Corner("tt", "tt", 1.8, 25, "none", "nominal")
    cell = kits.Cell("made_cell", "A", "X", "positive_unate", {}, ("A", "X", "VGND", "VPWR"))
    return kits.Kit("made", "made", str(models), str(cells), str(folder / "missing_{liberty}.lib"),
                    {"VPWR": "vdd", "VGND": "0"}, {"tt": corner}, {"made_cell": cell})


def made_run(capacitance, tail=0.0, spoil=None):
    """A stand-in for ngspice: one triangular pulse of source current per edge."""
    def run(deck, folder, keep=False):
        lines = deck.splitlines()
        levels = next(line for line in lines if line.startswith("Vin")).split("PWL(")[1].rstrip(")").split()
        first, last = float(levels[1]), float(levels[-1])
        stop = float(next(line for line in lines if line.startswith(".tran")).split()[2])
        edge = "rise" if last > first else "fall"
        peak = -2 * capacitance[edge] * (last - first) / PIN_RAMP
        vectors = {"time": np.array([0.0, START, START + PIN_RAMP / 2, START + PIN_RAMP, 0.9 * stop, stop]),
                   "i(vin)": np.array([0.0, 0.0, peak, 0.0, tail * peak, tail * peak])}
        if spoil:
            spoil(vectors)
        return ngspice.Run(True, "", folder, vectors)
    return run


def test_load_is_the_stage_receiver_load():
    assert characterise.RECEIVER_LOAD == loop.RECEIVER_LOAD == 5e-15


def test_input_node_holds_only_the_source_and_the_pin():
    deck = characterise.pin_deck(KIT, "tt", NAND, True, 1e-9)
    cards = [line.split()[0] for line in deck.splitlines() if "in" in line.split()]
    assert cards == ["Vin", "Xdut"]
    assert ".save i(vin)" in deck.splitlines()


@pytest.mark.parametrize("rise, fall", [(2e-15, 3e-15), (3e-15, 2e-15)])
def test_edges_are_averaged(monkeypatch, tmp_path, rise, fall):
    monkeypatch.setattr(characterise.ngspice, "run", made_run({"rise": rise, "fall": fall}))
    assert characterise.pin_capacitance(KIT, "tt", NAND, tmp_path) == pytest.approx(2.5e-15, rel=1e-9, abs=0)


def test_settling_limit(monkeypatch, tmp_path):
    share = characterise.SETTLED_SHARE
    monkeypatch.setattr(characterise.ngspice, "run", made_run({"rise": 2e-15, "fall": 2e-15}, 0.99 * share))
    characterise.pin_capacitance(KIT, "tt", NAND, tmp_path)
    monkeypatch.setattr(characterise.ngspice, "run", made_run({"rise": 2e-15, "fall": 2e-15}, 1.01 * share))
    with pytest.raises(SimulationError, match="not settled"):
        characterise.pin_capacitance(KIT, "tt", NAND, tmp_path)


def _drop_current(vectors):
    del vectors["i(vin)"]


def _nan_current(vectors):
    vectors["i(vin)"][2] = math.nan


def _short_run(vectors):
    for name in vectors:
        vectors[name] = vectors[name][:-1]


@pytest.mark.parametrize("spoil, message", [(_drop_current, "no input current"),
                                            (_nan_current, "garbled"),
                                            (_short_run, "ended at")])
def test_garbled_run_fails(monkeypatch, tmp_path, spoil, message):
    monkeypatch.setattr(characterise.ngspice, "run", made_run({"rise": 2e-15, "fall": 2e-15}, spoil=spoil))
    with pytest.raises(SimulationError, match=message):
        characterise.pin_capacitance(KIT, "tt", NAND, tmp_path)


@pytest.mark.ngspice
def test_linear_capacitor(tmp_path):
    kit = made_kit(tmp_path, "C1 A VGND 2f\nR1 X VGND 1k")
    assert characterise.pin_capacitance(kit, "tt", "made_cell", tmp_path / "runs") == pytest.approx(2e-15, rel=0.01, abs=0)


@pytest.mark.ngspice
def test_failed_run_names_its_folder(tmp_path):
    kit = made_kit(tmp_path, "M1 X A VGND VGND nomodel W=1 L=1")
    with pytest.raises(SimulationError, match="run folder") as caught:
        characterise.pin_capacitance(kit, "tt", "made_cell", tmp_path / "runs")
    assert caught.value.folder == tmp_path / "runs" / "rise"
    assert str(caught.value.folder) in str(caught.value)


@pytest.mark.ngspice
def test_short_run_is_unsettled(monkeypatch, tmp_path):
    monkeypatch.setattr(characterise, "PIN_RAMPS", 3)
    with pytest.raises(SimulationError, match="not settled") as caught:
        characterise.pin_capacitance(KIT, "tt", NAND, tmp_path)
    assert caught.value.folder == tmp_path / "rise"


@pytest.mark.ngspice
@pytest.mark.slow
def test_charge_agrees_with_ac(tmp_path):
    swing = characterise.pin_capacitance(KIT, "tt", NAND, tmp_path / "swing")

    info = KIT.cell(NAND)
    vdd = KIT.supply("tt")
    figures = []
    for bias in (0.0, vdd):
        deck = "\n".join([f"* ac {NAND} input at {bias} V", *KIT.header("tt"), f"Vsupply vdd 0 {vdd}",
                          f"Vin in 0 dc {bias} ac 1",
                          KIT.instance("dut", NAND, {info.input: "in", info.output: "out"}),
                          f"Cload out 0 {characterise.RECEIVER_LOAD}", f".ac lin 1 {FREQUENCY} {FREQUENCY}", ".end"])
        run = ngspice.run(deck, tmp_path / f"ac_{bias:g}")
        assert run.ok, run.message
        figures.append(-run.vectors["i(vin)"][0].imag / (2 * math.pi * FREQUENCY))

    # the output swings against the input, so gate-to-output charge counts twice in the swing, once at a rail
    assert 1.0 <= swing / (sum(figures) / 2) < 2.0


@pytest.mark.parametrize("rise, fall", [(1000.0, 3000.0), (3000.0, 1000.0)])
def test_drive_resistance_against_a_linear_driver(monkeypatch, tmp_path, rise, fall):
    # a linear driver R reaches 50 % of its swing after R C ln 2, so the slope of delay with load is R ln 2
    buffer = "sky130_fd_sc_hd__buf_2"

    def lumped(kit, corner, cell, input_rising, transition, load, folder, extra=()):
        resistance = rise if input_rising else fall
        return {"delay": 20e-12 + resistance * load * math.log(2), "output_rising": input_rising, "run": None}

    monkeypatch.setattr(characterise, "lumped_run", lumped)
    thresholds = characterise.liberty.thresholds(KIT.liberty("tt"))
    assert thresholds.output_threshold_pct_rise == thresholds.output_threshold_pct_fall == 50
    assert characterise.drive_resistance(KIT, "tt", buffer, tmp_path) == pytest.approx(2000.0, rel=1e-9, abs=0)
