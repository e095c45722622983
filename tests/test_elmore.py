import math

import numpy as np
import pytest

from neroma import ngspice, passivity
from neroma.parasitics.network import Element, Network
from neroma.reduction import elmore

FEMTO = 1e-15


def tree(coupling=0.0):
    """d -R1- a, a -R2- s1, a -R3- s2, with C1 at a, C2 at s1 and C3 at s2."""
    elements = [Element("R", "R1", "d", "a", 100.0), Element("R", "R2", "a", "s1", 200.0),
                Element("R", "R3", "a", "s2", 300.0), Element("C", "C1", "a", "0", 1 * FEMTO),
                Element("C", "C2", "s1", "0", 2 * FEMTO), Element("C", "C3", "s2", "0", 3 * FEMTO)]
    if coupling:
        elements.append(Element("C", "Cc", "s1", "s2", coupling))
    return Network("tree", elements, ["d", "s1", "s2"])


def test_delays_of_a_tree_against_the_sum_of_r_times_downstream_c():
    # T_D(s1) = R1 (C1 + C2 + C3 + 2 pins) + R2 (C2 + pin), T_D(s2) likewise with R3 and C3
    pin = 0.5 * FEMTO
    found = elmore.delays(tree(), {"s1": pin, "s2": pin})
    assert found["s1"] == pytest.approx(100 * 7e-15 + 200 * 2.5e-15, rel=1e-12, abs=0)
    assert found["s2"] == pytest.approx(100 * 7e-15 + 300 * 3.5e-15, rel=1e-12, abs=0)


def test_coupling_is_grounded_at_full_value():
    found = elmore.delays(tree(coupling=1 * FEMTO))
    assert found["s1"] == pytest.approx(100 * 8e-15 + 200 * 3e-15, rel=1e-12, abs=0)
    assert found["s2"] == pytest.approx(100 * 8e-15 + 300 * 4e-15, rel=1e-12, abs=0)
    assert elmore.model(tree(coupling=1 * FEMTO), {"s1": 0.0, "s2": 0.0}).loads["d"] == pytest.approx(8e-15, rel=1e-6, abs=0)


def test_driver_port_carries_the_net_and_the_pins():
    built = elmore.model(tree(), {"s1": 0.5 * FEMTO, "s2": 0.25 * FEMTO})
    assert built.loads["d"] == pytest.approx(6.75e-15, rel=1e-12, abs=0)
    assert built.order == 2
    assert sorted(built.poles.real) == pytest.approx(sorted(-1 / value for value in built.delays.values()), rel=1e-6, abs=0)


def test_a_receiver_port_without_a_pin_capacitance_fails():
    with pytest.raises(ValueError, match="s2"):
        elmore.model(tree(), {"s1": 0.5 * FEMTO})


def test_a_delay_that_is_not_positive_is_refused():
    built = elmore.model(tree(), {"s1": 0.0, "s2": 0.0})
    built.delays["s2"] = 0.0
    with pytest.raises(ValueError, match="not positive"):
        elmore.subcircuit(built, "bad")


def test_record_judges_the_poles_and_the_driver_port():
    built = elmore.model(tree(), {"s1": 0.5 * FEMTO, "s2": 0.5 * FEMTO})
    record = passivity.check_elmore(built)
    assert record.passed and record.g_definite == "controlled sources"
    assert "driver port only" in record.lines()[-1]
    built.loads["d"] = -1 * FEMTO
    assert not passivity.check_elmore(built).passed


@pytest.mark.ngspice
def test_subcircuit_step_response_in_ngspice(tmp_path):
    """A 1 V step on the driver port: each receiver port reaches 1 - 1/e at its own T_D, and the source
    charges the driver port's capacitor with C V."""
    built = elmore.model(tree(), {"s1": 0.5 * FEMTO, "s2": 0.5 * FEMTO})
    text = elmore.subcircuit(built, "tree_elmore")
    deck = "\n".join(["* elmore step", text, "Xm d s1 s2 tree_elmore", "Vd d 0 PWL(0 0 1e-15 1)",
                      ".options reltol=1e-6", ".tran 1e-15 20e-12 0 1e-15", ".save v(s1) v(s2) i(vd)", ".end"])
    run = ngspice.run(deck, tmp_path)
    assert run.ok, run.message
    time = run.vectors["time"]
    for port in ("s1", "s2"):
        wave = run.vectors[f"v({port})"]
        level = 1 - math.exp(-1)
        crossed = time[np.flatnonzero(wave >= level)[0]]
        assert crossed == pytest.approx(built.delays[port] + 1e-15, rel=0.02, abs=0)
    charge = -np.trapezoid(run.vectors["i(vd)"], time)
    assert charge == pytest.approx(built.loads["d"], rel=0.02, abs=0)
