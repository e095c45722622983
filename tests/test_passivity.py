import numpy as np
import pytest
import scipy.linalg

from neroma import mna, passivity
from neroma.parasitics import spice
from neroma.reduction import prima
from neroma.reduction.model import ReducedModel

ONE_PORT = ".subckt one p\nR1 p m 1\nR2 m 0 1\nC1 m 0 1\n.ends\n"


def test_hand_case_passes():
    record = passivity.check(prima.prima(mna.stamp(spice.parse(ONE_PORT)), 2))
    assert record.stable and record.g_definite is True and record.c_definite is True and record.sweep_ok
    assert record.passed
    assert record.poles == pytest.approx([-2.0], rel=1e-6, abs=0)


def test_negative_conductance_is_flagged():
    model = ReducedModel("prima", 1, ["p"], np.array([[-1.0]]), np.array([[1.0]]), np.array([[1.0]]),
                         np.array([[1.0]]), congruence=True)
    record = passivity.check(model)
    assert not record.stable
    assert record.poles == pytest.approx([1.0], rel=1e-6, abs=0)
    assert record.g_definite is False
    assert not record.sweep_ok
    assert not record.passed
    assert any("VIOLATED" in line for line in record.lines())


def test_negative_capacitance_is_flagged():
    model = ReducedModel("prima", 2, ["p"], np.eye(2), np.diag([1e-12, -1e-15]), np.array([[1.0], [0.0]]),
                         np.array([[1.0], [0.0]]), congruence=True)
    record = passivity.check(model)
    assert record.c_definite is False
    assert not record.passed


def test_stable_but_not_passive_is_caught_by_the_sweep():
    # Y = [[1, 3], [3, 1]] / (1 + s tau): stable poles, and Re Y has an eigenvalue of -2 at DC
    model = ReducedModel("arnoldi", 2, ["a", "b"], np.eye(2), np.eye(2) * 1e-12, np.array([[1.0, 3.0], [3.0, 1.0]]),
                         np.eye(2))
    record = passivity.check(model)
    assert record.stable
    assert record.g_definite == "no congruence form"
    assert not record.sweep_ok
    assert record.sweep_worst == pytest.approx(-2.0 / 4.0, rel=1e-3, abs=0)
    assert "not applicable" in record.lines()[1]


def test_sweep_adds_one_point_per_complex_pole():
    poles = np.array([-1e9 + 2e10j, -1e9 - 2e10j, -3e9])
    frequencies = passivity.sweep_frequencies(poles)
    assert len(frequencies) == 201
    assert 2e10 / (2 * np.pi) in frequencies


def test_sweep_worst_picks_the_least_in_both_orders():
    first = ReducedModel("arnoldi", 1, ["p"], np.eye(1), np.eye(1) * 1e-9, np.array([[-1.0]]), np.eye(1))
    worst_low, at_low = passivity.worst_hermitian(first, [1e3, 1e12])
    worst_high, at_high = passivity.worst_hermitian(first, [1e12, 1e3])
    assert worst_low == worst_high == pytest.approx(-1.0, rel=1e-6, abs=0)
    assert at_low == at_high == 1e3


def test_long_m2_prima_record(nets):
    system = mna.stamp(spice.read(nets / "long_m2.spice"))
    record = passivity.check(prima.prima(system, 8))
    assert record.passed
    assert record.lines()[-1].startswith("Re Y sweep: no violation at 200 + ")


def test_definiteness_just_past_its_limit():
    assert passivity.nonnegative(np.diag([1.0, -0.9e-12]))
    assert not passivity.nonnegative(np.diag([1.0, -1.1e-12]))


def test_sweep_just_past_its_limit():
    def record(worst):
        return passivity.Record("prima", 1, np.array([-1.0]), True, True, True, 200, worst, 1e9)

    assert record(-0.9e-9).sweep_ok and record(-0.9e-9).passed
    assert not record(-1.1e-9).sweep_ok and not record(-1.1e-9).passed


class _Sampled:
    """An admittance known only at given frequencies, for the sweep pick."""

    def __init__(self, values):
        self.values = values

    def admittance(self, s):
        return np.array([[self.values[round(s.imag / (2 * np.pi))]]])


def test_sweep_counts_a_missing_value_as_the_worst_first_or_last():
    values = {1e3: 1.0, 1e6: -0.5, 1e9: complex(np.nan, 0)}
    worst, where = passivity.worst_hermitian(_Sampled(values), [1e9, 1e3, 1e6])
    assert np.isnan(worst) and where == 1e9
    worst, where = passivity.worst_hermitian(_Sampled(values), [1e3, 1e6, 1e9])
    assert np.isnan(worst) and where == 1e9
    record = passivity.Record("prima", 1, np.array([-1.0]), True, True, True, 200, worst, where)
    assert not record.sweep_ok and "Re Y sweep" in record.failures()


def test_record_judges_the_split_not_the_pencil():
    from tests.test_realise import _far_pair

    model = _far_pair(-0.2)
    assert np.abs(scipy.linalg.eigvals(model.G, -model.C)).max() > 2e20
    record = passivity.check(model)
    assert record.poles == pytest.approx([-1e10], rel=1e-6, abs=0)
    assert record.sweep_points == 200
    assert record.passed, record.lines()


def test_record_of_a_rank_deficient_c():
    system = mna.stamp(spice.parse(".subckt x a b\nR1 a b 10\nC1 b 0 1f\n.ends\n"))
    record = passivity.check(prima.prima(system, 3))
    assert len(record.poles) == 0 and record.passed


# E is judged as its cards write it: the capacitors carry its symmetric part, and its skew part is written only where
# it passes 1e-9 of E's largest entry, which puts E - E^T at 2e-9 of it, past the record's limit of 1e-9
@pytest.mark.parametrize("E, passed", [
    ([[2e-15, -1e-15], [-1e-15, 2e-15]], True),
    ([[2e-15, -1e-15], [-1e-15 * (1 + 0.9e-9 * 2), 2e-15]], True),
    # E - E^T at 1.1e-9 of the largest entry, whose skew part (0.55e-9) is not written, so the file is symmetric
    ([[2e-15, -1e-15], [-1e-15 * (1 + 1.1e-9 * 2), 2e-15]], True),
    # a skew part of 0.9e-9 and of 1.1e-9 of the largest entry, on either side of what the cards carry
    ([[2e-15, -1e-15], [-1e-15 * (1 + 0.9e-9 * 4), 2e-15]], True),
    ([[2e-15, -1e-15], [-1e-15 * (1 + 1.1e-9 * 4), 2e-15]], False),
    ([[1e-15, -2e-15], [-2e-15, 1e-15]], False),
])
def test_realised_e_must_be_symmetric_and_nonnegative(E, passed):
    from neroma import realise

    realised = realise.PoleResidue(["a", "b"], np.eye(2) * 1e-3, np.array(E), np.array([]), np.zeros((0, 2)),
                                   np.zeros((0, 2)))
    model = ReducedModel("prima", 2, ["a", "b"], np.eye(2), np.eye(2), np.eye(2), np.eye(2), congruence=True)
    record = passivity.check(model, realised)
    assert record.e_definite is passed
    assert ("E" in record.failures()) is not passed
