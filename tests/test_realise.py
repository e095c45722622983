from pathlib import Path

import numpy as np
import pytest
import scipy.linalg

from neroma import mna, passivity, realise
from neroma.parasitics import spice
from neroma.reduction import prima
from neroma.reduction.model import ReducedModel
from models import ac_column, dc_current

ROUTED = Path(__file__).parent / "fixtures" / "routed"


def dense(system):
    """The full network as a model, X = I."""
    return ReducedModel("full", system.size, list(system.ports), system.G.toarray(), system.C.toarray(),
                        system.B, system.L, congruence=True)


def test_improper_term_goes_to_d_and_e():
    system = mna.stamp(spice.parse(".subckt one p\nR1 p 0 250\nC1 p 0 2p\n.ends\n"))
    realised = realise.pole_residue(dense(system))
    assert len(realised.poles) == 0
    assert realised.D[0, 0] == pytest.approx(1 / 250, rel=1e-9, abs=0)
    assert realised.E[0, 0] == pytest.approx(2e-12, rel=1e-9, abs=0)


def test_port_capacitance_beside_a_pole():
    # Y = s Cp + 1 / (R + 1 / (s C)): one pole at -1/(RC), E = Cp
    system = mna.stamp(spice.parse(".subckt one p\nCp p 0 3f\nR1 p m 100\nC1 m 0 20f\n.ends\n"))
    realised = realise.pole_residue(dense(system))
    assert realised.poles == pytest.approx([-1 / (100 * 20e-15)], rel=1e-9, abs=0)
    assert realised.E[0, 0] == pytest.approx(3e-15, rel=1e-9, abs=0)
    for s in (1e9j, 5e11j):
        want = s * 3e-15 + 1 / (100 + 1 / (s * 20e-15))
        assert realised.admittance(s)[0, 0] == pytest.approx(want, rel=1e-9, abs=0)


def test_pole_residue_equals_the_pencil(nets):
    system = mna.stamp(spice.read(nets / "long_m2.spice"))
    model = prima.prima(system, 8)
    realised = realise.pole_residue(model)
    for frequency in (1e6, 1e9, 4e10):
        s = 2j * np.pi * frequency
        assert np.abs(realised.admittance(s) - model.admittance(s)).max() <= 1e-9 * np.abs(model.admittance(s)).max()


def test_states_at_dc_are_port_sized(nets):
    system = mna.stamp(spice.read(nets / "long_m2.spice"))
    realised = realise.pole_residue(prima.prima(system, 8))
    for voltages in (np.array([1.8, 1.8]), np.array([1.8, 0.0]), np.array([0.0, 1.8])):
        states = np.abs(realised.states_at_dc(voltages))
        assert states.max() <= np.linalg.norm(voltages) * (1 + 1e-9)
        assert states.max() >= 0.1


def test_negative_capacitance_is_a_capacitor_card():
    realised = realise.PoleResidue(["p"], np.zeros((1, 1)), np.array([[-1e-15]]), np.array([]), np.zeros((0, 1)),
                                   np.zeros((0, 1)))
    text = realise.subcircuit(realised, "negative")
    assert "Ce1 p1 0 -1.000000000000e-15" in text
    assert "ddt" not in text
    assert realise.negative_capacitors(realised) == 1


def _two_port(E):
    """A two-port with conductances, the given E and one real pole, as written by the realisation."""
    D = np.array([[2e-3, -1e-3], [-1e-3, 1.5e-3]])
    pole = -2e10
    b, c = np.array([[1.0, 0.5]]) * abs(pole), np.array([[2e-4, 1e-4]])
    return realise.PoleResidue(["a", "b"], D, np.array(E), np.array([complex(pole)]), b, c)


@pytest.mark.ngspice
@pytest.mark.parametrize("net, method, q", [("short_m1", "prima", 8), ("long_m2", "prima", 8),
                                            ("long_m2", "arnoldi", 8), ("fork_m2", "arnoldi", 12)])
def test_written_subcircuit_in_ngspice_ac(nets, tmp_path, net, method, q):
    system = mna.stamp(spice.read(nets / f"{net}.spice"))
    model = prima.prima(system, q) if method == "prima" else prima.block_arnoldi(system, q)
    text = realise.subcircuit(realise.pole_residue(model), f"{net}_{method}")
    ports = len(system.ports)
    for frequency in (1e7, 2e9, 3e10):
        computed = model.admittance(2j * np.pi * frequency)
        simulated = np.column_stack([ac_column(text, f"{net}_{method}", ports, column, frequency,
                                               tmp_path / f"{frequency:g}_{column}") for column in range(ports)])
        error = np.abs(simulated - computed).max() / np.abs(computed).max()
        assert error <= 1e-6, f"{net} at {frequency:g} Hz: {error:.3g}"


@pytest.mark.ngspice
def test_capacitive_term_in_ngspice_ac(tmp_path):
    system = mna.stamp(spice.parse(".subckt two a b\nCa a 0 3f\nCab a b 2f\nR1 a m 100\nC1 m 0 20f\nR2 m b 50\n.ends\n"))
    model = dense(system)
    realised = realise.pole_residue(model)
    assert np.abs(realised.E).max() > 0
    text = realise.subcircuit(realised, "two")
    for frequency in (1e8, 5e10, 2e11):
        computed = model.admittance(2j * np.pi * frequency)
        simulated = np.column_stack([ac_column(text, "two", 2, column, frequency, tmp_path / f"{frequency:g}_{column}")
                                     for column in range(2)])
        assert np.abs(simulated - computed).max() <= 1e-6 * np.abs(computed).max()


@pytest.mark.ngspice
@pytest.mark.parametrize("label, E", [
    ("negative to ground", [[-1e-15, -2e-15], [-2e-15, 5e-15]]),
    ("not symmetric", [[4e-15, -3e-15], [-1e-15, 6e-15]]),
])
def test_capacitance_of_either_sign_and_form_in_ngspice_ac(tmp_path, label, E):
    realised = _two_port(E)
    text = realise.subcircuit(realised, "two")
    if label == "negative to ground":
        assert realise.negative_capacitors(realised) == 1
    for frequency in (1e8, 5e9, 2e11):
        computed = realised.admittance(2j * np.pi * frequency)
        simulated = np.column_stack([ac_column(text, "two", 2, column, frequency, tmp_path / f"{frequency:g}_{column}")
                                     for column in range(2)])
        assert np.abs(simulated - computed).max() <= 1e-6 * np.abs(computed).max(), label


def test_repeated_pole_is_refused():
    # a Jordan block: G = I, C = [[1, 1], [0, 1]] tau has one defective eigenvalue
    tau = 1e-12
    model = ReducedModel("arnoldi", 2, ["p"], np.eye(2), np.array([[tau, tau], [0.0, tau]]), np.array([[0.0], [1.0]]),
                         np.array([[1.0], [0.0]]))
    with pytest.raises(realise.RealisationError, match="differs from the model"):
        realise.pole_residue(model)


def test_agreement_limit_just_past(monkeypatch, nets):
    system = mna.stamp(spice.read(nets / "short_m1.spice"))
    model = prima.prima(system, 4)
    realise.pole_residue(model)
    shifted = realise.PoleResidue.admittance

    def off(self, s, share):
        Y = shifted(self, s)
        return Y + share * np.abs(model.admittance(s)).max()

    assert realise.pole_residue(model).agreement <= 1e-12
    monkeypatch.setattr(realise.PoleResidue, "admittance", lambda self, s: off(self, s, 0.9e-8))
    assert realise.pole_residue(model).agreement == pytest.approx(0.9e-8, rel=1e-3, abs=0)
    monkeypatch.setattr(realise.PoleResidue, "admittance", lambda self, s: off(self, s, 1.1e-8))
    with pytest.raises(realise.RealisationError, match="over the limit of 1e-08") as raised:
        realise.pole_residue(model)
    assert raised.value.agreement == pytest.approx(1.1e-8, rel=1e-3, abs=0)


def test_agreement_is_the_worst_of_the_check_frequencies(monkeypatch, nets):
    system = mna.stamp(spice.read(nets / "short_m1.spice"))
    model = prima.prima(system, 4)
    shifted = realise.PoleResidue.admittance
    for worst in realise.CHECK_FREQUENCIES:
        def off(self, s, worst=worst):
            share = 5e-9 if np.isclose(s.imag, 2 * np.pi * worst) else 1e-9
            return shifted(self, s) + share * np.abs(model.admittance(s)).max()

        monkeypatch.setattr(realise.PoleResidue, "admittance", off)
        assert realise.pole_residue(model).agreement == pytest.approx(5e-9, rel=1e-3, abs=0), worst


def _real_poles(*ratios):
    """Y = sum of 1/(1 + s tau r) over r = 1 and the ratios: A = diag(tau r) has norm tau, and each real pole
    lies at -1/(tau r)."""
    tau, sizes = 1e-12, [1.0, *ratios]
    size = len(sizes)
    return ReducedModel("prima", size, ["p"], np.eye(size), np.diag([tau * r for r in sizes]), np.ones((size, 1)),
                        np.ones((size, 1)), congruence=True)


def _split(*ratios):
    """(finite poles, D) of the realised model."""
    realised = realise.pole_residue(_real_poles(*ratios))
    return len(realised.poles), realised.D[0, 0]


def test_split_at_rounding_just_past_on_each_side():
    # a lone eigenvalue joins D + sE at 1e-8 of the norm and below, and stays a pole above
    assert _split(1.1e-8) == (2, pytest.approx(0.0, abs=1e-9))
    assert _split(0.9e-8) == (1, pytest.approx(1.0, rel=1e-6, abs=0))


def test_split_gap_just_past_on_each_side():
    # above the rounding level an eigenvalue joins only within a factor 100 of the one below it
    assert _split(0.5e-8, 0.5e-8 * 99) == (1, pytest.approx(2.0, rel=1e-6, abs=0))
    assert _split(0.5e-8, 0.5e-8 * 101) == (2, pytest.approx(1.0, rel=1e-6, abs=0))
    assert _split(0.5e-8 * 101, 0.5e-8) == (2, pytest.approx(1.0, rel=1e-6, abs=0))


def test_split_limit_just_past_on_each_side():
    # a chain of near neighbours stops at 1e-6 of the norm
    assert _split(0.9e-8, 0.5e-6, 0.9e-6) == (1, pytest.approx(3.0, rel=1e-6, abs=0))
    assert _split(0.9e-8, 0.5e-6, 1.1e-6) == (2, pytest.approx(2.0, rel=1e-6, abs=0))


def test_isolated_fast_pole_of_a_routed_net_stays_finite():
    # sky130hd net_1 at q = 46: a real pole at -5.7e19 rad/s, 1000 times above the Jordan blocks at zero;
    # taken into D + sE its first-order term left E indefinite (least eigenvalue -6.2e-7 of the largest)
    system = mna.stamp(spice.read(ROUTED / "sky130hd" / "net_1.spice"))
    model = prima.prima(system, 46)
    realised = realise.pole_residue(model)
    assert realised.poles.real.min() == pytest.approx(-5.69e19, rel=1e-2)
    record = passivity.check(model, realised)
    assert record.e_definite is True and record.passed, record.lines()


def test_split_of_a_rank_deficient_c():
    # one resistor and one capacitor at q = 3: C^ has rank one and the pencil has no finite eigenvalue
    system = mna.stamp(spice.parse(".subckt x a b\nR1 a b 10\nC1 b 0 1f\n.ends\n"))
    model = prima.prima(system, 3)
    assert np.linalg.matrix_rank(model.C, tol=1e-9 * np.abs(model.C).max()) == 1
    realised = realise.pole_residue(model)
    assert len(realised.poles) == 0
    assert realised.D == pytest.approx(np.array([[0.1, -0.1], [-0.1, 0.1]]), rel=1e-9, abs=0)
    assert realised.E == pytest.approx(np.array([[0.0, 0.0], [0.0, 1e-15]]), abs=1e-27)


def _far_pair(residue):
    """A full-rank C: a slow real pole and a stable pair at -1.5e16 +- 2.3e20j whose terms are each
    200 times |Y| in the band and whose sum nearly cancels there."""
    slow, pair = -1e10, complex(-1.5e16, 2.3e20)
    A = np.zeros((3, 3))
    A[0, 0] = slow
    A[1:, 1:] = [[pair.real, pair.imag], [-pair.imag, pair.real]]
    # residue c b^T of the pair from the complex state z = x1 + j x2
    weight = 1j * residue * pair
    B = np.array([[1e-3 * -slow], [1.0], [0.0]])
    L = np.array([[1.0], [weight.real], [-weight.imag]])
    return ReducedModel("prima", 3, ["p"], -A, np.eye(3), B, L, congruence=True)


def test_split_of_a_full_rank_c_with_a_far_pair():
    model = _far_pair(-0.2)
    finite = scipy.linalg.eigvals(model.G, -model.C)
    assert np.all(np.isfinite(finite)) and np.abs(finite).max() > 2e20
    realised = realise.pole_residue(model)
    assert realised.poles == pytest.approx([-1e10], rel=1e-6, abs=0)
    for frequency in (1e6, 1e9, 5e10):
        s = 2j * np.pi * frequency
        assert abs(realised.admittance(s) - model.admittance(s)).max() <= 1e-8 * abs(model.admittance(s)).max()


def test_states_count_a_complex_pair_twice():
    pair = realise.PoleResidue(["p"], np.zeros((1, 1)), np.zeros((1, 1)), np.array([complex(-1e9, 2e9), -3e9]),
                               np.ones((2, 1), complex), np.ones((2, 1), complex))
    assert pair.states == 3
    assert len(pair.all_poles) == 3


def test_e_of_a_nilpotent_part_is_the_congruence_of_c():
    # the first-order term of the split's block is symmetric only to rounding, the congruence exactly
    system = mna.stamp(spice.read(ROUTED / "sky130hd" / "net_1.spice"))
    model = prima.prima(system, 46)
    E = realise.pole_residue(model).E
    assert np.any(E) and np.array_equal(E, E.T)
    # its least eigenvalue is a few eps of its largest, so it is held to the record's own limit
    assert passivity.nonnegative(E)


def _both_kinds(derivative):
    """A two-port with a real pole, a complex pair, a skew E and a D of its own, in either form."""
    D = np.array([[2e-3, -1e-3], [-1e-3, 1.5e-3]])
    E = np.array([[4e-15, -3e-15], [-1e-15, 6e-15]])
    poles = np.array([complex(-2e10), complex(-3e9, 8e9)])
    b = np.array([[1.0, 0.5], [0.3 + 0.2j, -0.4j]]) * np.abs(poles)[:, None]
    c = np.array([[2e-4, 1e-4], [1e-4 - 5e-5j, 3e-5 + 2e-5j]])
    return realise.PoleResidue(["a", "b"], D, E, poles, b, c, derivative=derivative)


def test_derivative_form_is_the_same_terms_less_their_dc_values():
    ordinary, derivative = _both_kinds(False), _both_kinds(True)
    # the derivative form at DC is D itself, and the ordinary form there is D - sum c b^T / p
    assert derivative.admittance(0.0) == pytest.approx(derivative.D, rel=1e-15, abs=0)
    shift = sum(np.outer(c, b) / p + (np.outer(c.conj(), b.conj()) / p.conjugate() if p.imag else 0)
                for p, b, c in zip(ordinary.poles, ordinary.b, ordinary.c))
    for s in (0.0, 2j * np.pi * 1e8, 2j * np.pi * 5e10):
        assert np.abs(derivative.admittance(s) - ordinary.admittance(s) - shift.real).max() <= 1e-12 * np.abs(
            ordinary.admittance(s)).max()
    # the closed form of one real pole: c b^T / (s - p) + c b^T / p vanishes at s = 0
    single = realise.PoleResidue(["a"], np.zeros((1, 1)), np.zeros((1, 1)), np.array([complex(-1e9)]),
                                 np.array([[1e9]]), np.array([[2e-3]]), derivative=True)
    assert single.admittance(0.0)[0, 0] == 0
    s = 1e9
    assert single.admittance(s)[0, 0] == pytest.approx(2e-3 * 1e9 * s / (-1e9 * (s + 1e9)), rel=1e-12)


@pytest.mark.parametrize("derivative", [False, True])
def test_read_gives_back_the_model_as_written(derivative):
    realised = _both_kinds(derivative)
    back = realise.read(realise.subcircuit(realised, "two"))
    assert back.derivative is derivative and back.ports == ["p1", "p2"]
    assert back.poles == pytest.approx(realised.poles, rel=1e-12, abs=0)
    for s in (0.0, 2j * np.pi * 1e6, 2j * np.pi * 1e9, 2j * np.pi * 5e11):
        want = realised.admittance(s)
        assert np.abs(back.admittance(s) - want).max() <= 1e-11 * np.abs(want).max()


@pytest.mark.ngspice
def test_derivative_form_in_ngspice_ac_and_at_dc(tmp_path):
    realised = _both_kinds(True)
    text = realise.subcircuit(realised, "two")
    assert "Vx2r" in text and "Fc2i_2" in text and "Gc" not in text
    for frequency in (1e6, 1.3e9, 2e11):
        computed = realised.admittance(2j * np.pi * frequency)
        simulated = np.column_stack([ac_column(text, "two", 2, column, frequency, tmp_path / f"{frequency:g}_{column}")
                                     for column in range(2)])
        assert np.abs(simulated - computed).max() <= 1e-6 * np.abs(computed).max()
    # both ports at 1 V draw D's row sums alone, (2e-3 - 1e-3) + (-1e-3 + 1.5e-3) = 1.5 mA
    assert dc_current(text, "two", 2, tmp_path / "op") == pytest.approx(1.5e-3, rel=1e-9)


@pytest.mark.parametrize("change, match", [
    (lambda text: text.replace("Gp1 ", "Gq1 "), "is not one that"),
    (lambda text: text.replace("Gp1 x1 0 x1 0 ", "Gp1 x1 0 x1 "), "is not one that"),
    (lambda text: text.replace("Gp1 x1 0 x1 0 2", "Gp1 x1 0 x1 0 nan*2"), "is not one that"),
    (lambda text: text.replace("Gp1 x1 0 x1 0 ", "Gp1 x1 0 x1 0 nan\nGp9 x1 0 x1 0 "), "is not one that"),
    (lambda text: text + text.splitlines()[1] + "\n", "no .subckt"),
    (lambda text: text.replace(".ends two\n", text.splitlines()[1] + "\n.ends two\n"), "is not one that"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("Gp1 ")), "no Gp card"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("Gp2ri ")), "conjugate pair"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("Cx2i ")), "state capacitors"),
    (lambda text: text.replace("Fc1_1 p1 0 Vx1", "Gc1_1 p1 0 x1 0"), "mixes"),
    (lambda text: text.replace("Gd1_2 p1 0 p2 0", "Gd1_2 p1 0 p9 0"), "not a port"),
    (lambda text: "", "no .subckt"),
])
def test_read_refuses_a_card_it_does_not_know_or_a_pole_that_is_not_whole(change, match):
    text = change(realise.subcircuit(_both_kinds(True), "two"))
    with pytest.raises(realise.RealisationError, match=match):
        realise.read(text)


def _far_terms(derivative):
    """A two-port with no DC path, m0 = [[g, -g], [-g, g]], whose diagonal entries each hold one term r s / (s - p)
    far above the band, as AWE fits them. In the ordinary form D = m0 + diag(r) cancels the pole terms at DC only to
    the 13 digits of the cards, a few 1e-10 S against g of 0.012 S."""
    g, pole = 0.0123456789, -1.2345678901234567e20
    r = np.array([2345.6789012345678, 1876.5432109876543])
    m0 = np.array([[g, -g], [-g, g]])
    D = m0 if derivative else m0 + np.diag(r)
    return realise.PoleResidue(["a", "b"], D, np.zeros((2, 2)), np.array([complex(pole)] * 2),
                               np.eye(2) * abs(pole), np.diag(-r).astype(complex), derivative=derivative)


def test_record_judges_the_cards_not_the_floating_point_model():
    ordinary = _far_terms(False)
    # the floating-point model itself holds Re Y within the record's limit
    worst, _ = passivity.worst_hermitian(ordinary, passivity.sweep_frequencies(ordinary.all_poles))
    assert worst >= -passivity.SWEEP
    # its cards do not: D and the pole's terms are each rounded to 13 digits
    record = passivity.judge("awe", 1, ordinary, "no pencil", "no pencil")
    assert not record.sweep_ok and record.failures() == ["Re Y sweep"]
    # the same model in the derivative form has no D to cancel, and its cards hold
    assert passivity.judge("awe", 1, _far_terms(True), "no pencil", "no pencil").passed
