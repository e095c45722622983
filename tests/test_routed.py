import re
from pathlib import Path

import numpy as np
import pytest

from neroma import delivery, mna, passivity, pending, realise
from neroma.parasitics import spice
from neroma.reduction import prima
from models import ac_column

ROUTED = Path(__file__).parent / "fixtures" / "routed"
NETS = sorted(ROUTED.glob("*/*.spice"))
# the one routed model whose record fails, listed on signoff/pending
E_MISS = ("sky130hd", "net_1")


def _name(path):
    return f"{path.parent.name}/{path.stem}"


def test_there_are_routed_nets():
    assert len(NETS) == 26


@pytest.mark.parametrize("path", NETS, ids=_name)
def test_routed_net_reads_with_its_zero_values(path):
    network = spice.read(path)
    written = int(re.search(r"(?m)^\* Zero-valued C: (\d+);", path.read_text())[1])
    assert network.summary.zero_capacitors == written > 0
    assert all(element.value > 0 for element in network.elements)


@pytest.mark.parametrize("path", NETS, ids=_name)
def test_routed_net_is_delivered_never_larger_than_itself(path):
    found = delivery.deliver(spice.read(path))
    assert found.ok and not found.problem
    if not found.itself:
        assert found.realised.states < delivery.internal_states(found.network)
        assert found.record.passed


@pytest.mark.parametrize("path", NETS, ids=_name)
def test_routed_prima_at_2n_is_judged_as_realised(path):
    system = mna.stamp(spice.read(path))
    model = prima.prima(system, 2 * len(system.ports))
    record = passivity.check(model)
    assert record.stable and record.sweep_ok and record.g_definite and record.c_definite
    if (path.parent.name, path.stem) == E_MISS:
        # the split takes a real pole at 5.7e19 rad/s into D + sE, whose first-order term leaves E indefinite
        assert record.failures() == ["E"]
        assert any(row.key == "todo:split-e-sky130hd-net_1" for row in pending.read(pending.LIST))
    else:
        assert record.passed, record.lines()


@pytest.mark.ngspice
def test_routed_model_with_negative_capacitors_in_ngspice_ac(tmp_path):
    system = mna.stamp(spice.read(ROUTED / "ihp-sg13g2" / "net143.spice"))
    model = prima.prima(system, 18)
    realised = realise.pole_residue(model)
    assert realise.negative_capacitors(realised) >= 1
    text = realise.subcircuit(realised, "net143_prima")
    ports = len(system.ports)
    for frequency in (1e8, 5e10):
        computed = model.admittance(2j * np.pi * frequency)
        simulated = np.column_stack([ac_column(text, "net143_prima", ports, column, frequency,
                                                tmp_path / f"{frequency:g}_{column}") for column in range(ports)])
        assert np.abs(simulated - computed).max() <= 1e-6 * np.abs(computed).max()


def test_rounding_level_e_is_taken_as_zero():
    # at q = 27 the capacitance of this net's ports sits in its poles, and what is left in E is rounding
    system = mna.stamp(spice.read(ROUTED / "ihp-sg13g2" / "clknet_0_clk.spice"))
    model = prima.prima(system, 27)
    realised = realise.pole_residue(model)
    assert not np.any(realised.E)
    assert passivity.check(model, realised).passed
