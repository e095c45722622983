import re
from pathlib import Path

import numpy as np
import pytest

from neroma import delivery, mna, passivity, realise
from neroma.parasitics import spice
from neroma.reduction import prima
from models import ac_column

ROUTED = Path(__file__).parent / "fixtures" / "routed"
NETS = sorted(ROUTED.glob("*/*.spice"))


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


# nets whose model at q = 2N realises within a few times its agreement limit, on one side of it under one BLAS build
# and on the other under another; each is named on the open item of the realisation
NEAR_LIMIT = {"ihp-sg13g2/net143"}


@pytest.mark.parametrize("path", NETS, ids=_name)
def test_routed_prima_at_2n_is_judged_as_realised(path):
    system = mna.stamp(spice.read(path))
    model = prima.prima(system, 2 * len(system.ports))
    if _name(path) in NEAR_LIMIT:
        from neroma import pending, report

        try:
            record = passivity.check(model)
        except realise.RealisationError as error:
            assert realise.AGREEMENT < error.agreement < report.NEAR_LIMIT * realise.AGREEMENT
            [row] = [row for row in pending.read(pending.LIST) if row.key.startswith("todo:realise-")]
            assert path.stem in row.reason
            return
    else:
        record = passivity.check(model)
    assert record.passed, record.lines()


@pytest.mark.ngspice
def test_routed_model_with_negative_capacitors_in_ngspice_ac(tmp_path):
    # net138's model at q = 2N realises about five decades inside the agreement limit under numpy 2.4.6 and 2.5.5
    system = mna.stamp(spice.read(ROUTED / "ihp-sg13g2" / "net138.spice"))
    model = prima.prima(system, 16)
    realised = realise.pole_residue(model)
    assert realise.negative_capacitors(realised) >= 1
    text = realise.subcircuit(realised, "net138_prima")
    ports = len(system.ports)
    for frequency in (1e8, 5e10):
        computed = model.admittance(2j * np.pi * frequency)
        simulated = np.column_stack([ac_column(text, "net138_prima", ports, column, frequency,
                                                tmp_path / f"{frequency:g}_{column}") for column in range(ports)])
        assert np.abs(simulated - computed).max() <= 1e-6 * np.abs(computed).max()


@pytest.mark.ngspice
def test_record_sweep_of_a_written_model_against_ngspice_ac(tmp_path):
    # the record reads Re Y off the model's cards; ngspice's AC run of the same file at the record's worst frequency
    # must give the same least eigenvalue, to well within the record's limit, wherever the rounding of the cards puts
    # it (the written block Arnoldi model of net131 at its delivered order)
    from neroma import playback

    found = delivery.deliver(spice.read(ROUTED / "ihp-sg13g2" / "net131.spice"))
    built = playback.arnoldi_model(found, "net131_arnoldi")
    frequency = built.record.sweep_frequency
    ports = len(found.system.ports)
    Y = np.column_stack([ac_column(built.text, "net131_arnoldi", ports, column, frequency, tmp_path / f"{column}")
                         for column in range(ports)])
    least = np.linalg.eigvalsh((Y + Y.conj().T) / 2).min() / np.linalg.norm(Y, 2)
    assert abs(least - built.record.sweep_worst) <= 0.1 * passivity.SWEEP
    assert (least >= -passivity.SWEEP) == built.record.sweep_ok


def test_rounding_level_e_is_taken_as_zero():
    # at q = 27 the capacitance of this net's ports sits in its poles, and what is left in E is rounding
    system = mna.stamp(spice.read(ROUTED / "ihp-sg13g2" / "clknet_0_clk.spice"))
    model = prima.prima(system, 27)
    realised = realise.pole_residue(model)
    assert not np.any(realised.E)
    assert passivity.check(model, realised).passed


def test_arnoldi_right_half_plane_poles_are_ritz_values_of_the_jordan_blocks():
    # at q = 2N the projected H holds Ritz values of the Jordan blocks at zero that the ports' sC terms give A;
    # they lie far above rounding, so the split keeps them as real poles of the model, of either sign
    system = mna.stamp(spice.read(ROUTED / "ihp-sg13g2" / "clk.spice"))
    below = prima.block_arnoldi(system, 4)
    A = below.C
    sizes = np.sort(np.abs(np.linalg.eigvals(A))) / np.linalg.norm(A, 2)
    assert 1e-5 < sizes[0] < 1e-4 and 1e-3 < sizes[1] < 1e-2
    record = passivity.check(below)
    assert record.failures() == ["poles"]
    assert sorted(pole.real for pole in record.poles if pole.real > 0) == pytest.approx([4.4e15, 1.0e17], rel=0.05)
    assert passivity.check(prima.prima(system, 4)).passed

    # where the Krylov space closes, the same Ritz values fall to rounding and join D + sE
    closed = prima.block_arnoldi(system, 6)
    sizes = np.sort(np.abs(np.linalg.eigvals(closed.C))) / np.linalg.norm(closed.C, 2)
    assert np.all(sizes[:4] < 1e-8)
    record = passivity.check(closed)
    assert record.passed and len(record.poles) == 2


SPLIT = Path(__file__).parent / "fixtures" / "split" / "ihp-sg13g2"


@pytest.mark.parametrize("name", ["_009_", "net136"])
def test_split_keeps_e_nonnegative_on_nets_whose_record_failed_on_e(name):
    # the earlier split took a real pole of these models into D + sE, whose first-order term left E indefinite
    system = mna.stamp(spice.read(SPLIT / f"{name}.spice"))
    model = prima.prima(system, 2 * len(system.ports))
    realised = realise.pole_residue(model)
    assert np.any(realised.E)
    record = passivity.check(model, realised)
    assert record.e_definite is True and record.passed, record.lines()


def test_net_whose_model_misses_the_agreement_is_itself():
    # listed as todo:realise-ihp-sg13g2-_019_ until its q = 10 model realises within the limit; the miss is a
    # few times the limit, and its digits differ between BLAS builds, so only its side of the limit is held
    system = mna.stamp(spice.read(SPLIT / "_019_.spice"))
    with pytest.raises(realise.RealisationError, match="differs from the model by .* over the limit") as raised:
        realise.pole_residue(prima.prima(system, 10))
    assert raised.value.agreement > realise.AGREEMENT
    found = delivery.deliver(spice.read(SPLIT / "_019_.spice"))
    assert found.ok and found.itself
    from neroma import pending
    assert any(row.key == "todo:realise-ihp-sg13g2-_019_" for row in pending.read(pending.LIST))
