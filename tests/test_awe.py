import math
from pathlib import Path

import numpy as np
import pytest
import scipy.optimize

from neroma import delivery, mna, playback, realise
from neroma.parasitics import spef, spice
from neroma.reduction import awe, krylov, order
from models import ac_column

SCALE = 2 * np.pi * krylov.F_MAX
ROUTED = Path(__file__).parent / "fixtures" / "routed"


@pytest.fixture
def line(nets):
    network = spice.read(nets / "long_m2.spice")
    return network, mna.stamp(network)


def single(moments, scale=1.0, orders=awe.ORDERS):
    """AWE of a one-port from its moment series."""
    return awe.from_moments(np.asarray(moments, dtype=float).reshape(-1, 1, 1), scale, ["p"], orders)


def taylor(realised, count, scale):
    """Moments of a pole-residue model in scaled time, from 1 / (s - p) = -(1/p) sum (s/p)^k, less the k = 0 term in
    the derivative form, whose pole terms vanish at DC."""
    found = [realised.D.astype(complex)] + [np.zeros_like(realised.D, dtype=complex) for _ in range(count - 1)]
    for pole, b, c in zip(realised.poles, realised.b, realised.c):
        terms = [(pole, np.outer(c, b))]
        if pole.imag != 0:
            terms.append((pole.conjugate(), np.outer(c.conj(), b.conj())))
        for value, residue in terms:
            for k in range(1 if realised.derivative else 0, count):
                found[k] = found[k] - residue / value * (scale / value) ** k
    return [moment.real for moment in found]


def time_constants(T, count=10):
    """SI moments of Y = 1e-3 + sum_k g_k s tau_k / (1 + s tau_k), with tau = T (1, 0.3, 0.1, 0.03, 0.01)."""
    taus = T * np.array([1, 0.3, 0.1, 0.03, 0.01])
    g = np.array([1, 2, 3, 4, 5]) * 1e-3
    return np.array([1e-3] + [float((g * (-1.0) ** (k - 1) * taus ** k).sum()) for k in range(1, count + 1)])


def crafted(target):
    """Moments whose q = 2 Hankel, at the entry's own rate of 2e9, has the given condition.

    The scaled coefficients are 1, -1, d, 0.5, and d is solved from the closed-form condition of [[1, -1], [-1, d]].
    """
    def exact(d):
        big = (1 + d + math.sqrt((d - 1) ** 2 + 4)) / 2
        return big * big / (d - 1)

    d = scipy.optimize.brentq(lambda d: exact(d) - target, 2, 1e16, xtol=1e-6, rtol=1e-15)
    rate, size = 2e9, 3e-3
    return np.array([1e-3] + [size * c / rate ** k for k, c in enumerate([1.0, -1.0, d, 0.5])])


# uniform line

def test_y11_of_a_uniform_line_is_stable(line):
    network, system = line
    result = awe.fit(system)
    for record in result.records:
        poles = record.fits[0].poles
        assert len(poles) == record.order and np.all(poles.real < 0), f"q={record.order}: {poles}"
    x = result.record(1).fits[0].poles[0] * network.total_resistance() * network.total_capacitance()
    assert x.real == pytest.approx(-15, rel=0.01, abs=0)


def test_two_pole_pade_of_the_closed_form():
    # sqrt(x) coth sqrt(x) = 1 + x/3 - x^2/45 + 2x^3/945 - x^4/4725, R = 1 ohm, RC = 1 s
    fit = awe.fit_entry([1, 1 / 3, -1 / 45, 2 / 945, -1 / 4725], 2)
    assert fit.fitted
    poles = np.array([(-105 - math.sqrt(7245)) / 2, (-105 + math.sqrt(7245)) / 2])
    ranked = np.argsort(fit.poles.real)
    assert fit.poles[ranked] == pytest.approx(poles, rel=1e-9, abs=0)
    assert fit.residues[ranked] == pytest.approx((315 + 14 * poles) / (2 * poles + 105), rel=1e-9, abs=0)


# condition limit

@pytest.mark.parametrize("target, chosen", [(1.01e14, 1), (0.99e14, 2)])
def test_condition_just_past_and_under_the_limit(target, chosen):
    # a condition near 1e14 carries about 2 % of rounding (eps times itself), so only its side of the limit is held
    result = single(crafted(target), orders=(1, 2))
    record = result.record(2)
    assert (record.condition > awe.LIMIT) == (chosen == 1)
    assert result.order == chosen
    if chosen == 1:
        (row, column, value, reason), = record.failed
        assert (row, column) == (0, 0) and value > awe.LIMIT
        assert reason.startswith("Hankel condition ") and float(reason.split()[-1]) > awe.LIMIT
    else:
        assert record.passed and len(result.realised.poles) in (1, 2)


def test_condition_is_taken_at_the_entry_rate():
    fast, slow = single(time_constants(1e-11)), single(time_constants(1.0))
    assert fast.order == slow.order == 5
    # the two agree to rounding amplified by the condition itself, 2e9 at q = 5
    for a, b in zip(fast.records, slow.records):
        assert a.condition == pytest.approx(b.condition, rel=1e3 * np.finfo(float).eps * b.condition, abs=0)
    moments = time_constants(1e-11)
    assert awe.condition(awe.hankel(moments[1:], 5)) > 1e30 * awe.LIMIT


def test_highest_order_is_played_back_above_a_failed_one():
    # c6 = -8.6 makes the 4 x 4 Hankel singular while the 5 x 5 one is not
    result = single([0.5, 1, -1, 2, 1, 3, -2, -8.6, 1, 2, 1])
    assert [record.passed for record in result.records] == [True, True, True, False, True]
    assert result.record(4).condition > awe.LIMIT
    assert result.order == 5 and len(result.realised.poles) > 0


def test_unstable_pole_is_realised():
    result = single([1e-3, 2e-12, 1e-22], orders=(1,))
    assert result.order == 1
    assert result.realised.poles[0].real == pytest.approx(2e10, rel=1e-12, abs=0)


# garbled input

@pytest.mark.parametrize("moments, reason", [
    ([1e-3, math.nan, -1e-22, 1e-32, -1e-42, 1e-52, -1e-62, 1e-72, -1e-82, 1e-92, -1e-102], "moment 1 is not finite"),
    ([1e-3, 1e-12, -1e-22, 1e-32, -1e-42, 1e-52, -1e-62, 1e-72, -1e-82, math.nan, -1e-102], "moment 9 is not finite"),
    ([1e-3, 1e-12, -1e-22, math.inf, -1e-42, 1e-52, -1e-62, 1e-72, -1e-82, 1e-92, -1e-102], "moment 3 is not finite"),
    ([1e-3, 1e-12, 0.0, 1e-32, -1e-42, 1e-52, -1e-62, 1e-72, -1e-82, 1e-92, -1e-102], "no rate"),
    ([1e-3, 0.0, -1e-22, 1e-32, -1e-42, 1e-52, -1e-62, 1e-72, -1e-82, 1e-92, -1e-102], "no rate"),
])
def test_garbled_moments_fail(moments, reason):
    result = single(moments)
    assert result.order is None and result.realised is None
    assert "no order" in result.problem
    for record in result.records:
        (_, _, value, said), = record.failed
        assert value == math.inf and reason in said


def test_missing_moments_fail_the_orders_that_need_them():
    result = single([1e-3, 1e-12, -1e-22])
    assert [record.passed for record in result.records] == [True, False, False, False, False]
    assert result.record(2).failed == [(0, 0, math.inf, "3 moments, 5 needed")]
    assert result.order == 1


def test_rounding_entry_has_no_poles():
    moments = np.zeros((11, 2, 2))
    moments[:, 0, 0] = moments[:, 1, 1] = time_constants(1e-11)
    moments[1:, 0, 1] = 1e-14 * time_constants(1e-11)[1:]
    moments[0, 0, 1] = -2e-3
    result = awe.from_moments(moments, 1.0, ["a", "b"])
    fits = result.record(3).fits
    assert result.order == 5
    assert len(fits[1].poles) == 0 and fits[1].direct == -2e-3 and fits[1].condition is None
    assert len(fits[2].poles) == 0 and fits[2].direct == 0.0
    assert result.realised.D[0, 1] == -2e-3



@pytest.mark.parametrize("share, poles", [(1e-11, 3), (1e-13, 0)])
def test_weak_entry_just_either_side_of_the_rounding_floor(share, poles):
    """An entry at 1e-11 of the largest is fitted, one at 1e-13 is rounding."""
    moments = np.zeros((11, 2, 2))
    moments[:, 0, 0] = moments[:, 1, 1] = time_constants(1e-11)
    moments[1:, 0, 1] = share * time_constants(1e-11)[1:]
    fits = awe.from_moments(moments, 1.0, ["a", "b"]).record(3).fits
    assert len(fits[1].poles) == poles


# worst and highest in both orders

@pytest.mark.parametrize("conditions", [[1e15, 3.0, None], [None, 3.0, 1e15]])
def test_worst_condition_either_order(conditions):
    assert awe.worst_condition(conditions) == 1e15


def test_worst_condition_of_nan_and_none():
    assert awe.worst_condition([3.0, math.nan]) == math.inf
    assert awe.worst_condition([None, None]) is None


@pytest.mark.parametrize("failing", [0, 1])
def test_failing_entry_first_and_last(failing):
    good, bad = time_constants(1e-11, 4), crafted(1.01e14)
    moments = np.zeros((5, 2, 2))
    moments[:, failing, failing] = bad
    moments[:, 1 - failing, 1 - failing] = good
    result = awe.from_moments(moments, 1.0, ["a", "b"], orders=(1, 2))
    record = result.record(2)
    assert record.condition > awe.LIMIT
    assert [(row, column) for row, column, _, _ in record.failed] == [(failing, failing)]
    assert result.order == 1


def _record(q, passed):
    fit = awe.EntryFit(0, 0, q, condition=1.0 if passed else 1e15, reason="" if passed else "Hankel condition")
    return awe.OrderRecord(q, [fit])


@pytest.mark.parametrize("tried", [
    [(1, True), (2, True), (3, False)],
    [(3, False), (2, True), (1, True)],
])
def test_highest_passing_order_either_order(tried):
    assert awe.choose([_record(q, passed) for q, passed in tried]) == (2, "")


def test_no_passing_order():
    chosen, reason = awe.choose([_record(1, False), _record(2, False)])
    assert chosen is None and "no order of 1, 2" in reason


# long_m2 at q = 3

def test_pade_property_on_long_m2(line):
    _, system = line
    result = awe.fit(system, orders=(3,))
    assert result.order == 3
    full = krylov.full_moments(system, 7, SCALE)
    model = taylor(result.realised, 7, SCALE)
    for k, (want, got) in enumerate(zip(full, model)):
        error = np.abs(got - want) / np.abs(want)
        assert error.max() <= 1e-6, f"m{k}: {error}"


@pytest.mark.ngspice
def test_realised_model_agrees(line, tmp_path):
    _, system = line
    result = awe.fit(system, orders=(3,))
    realised = result.realised
    for frequency in (1e6, 1e9, 5e10):
        s = 2j * np.pi * frequency
        Y = realised.admittance(s)
        for fit in result.record(3).fits:
            want = fit.admittance(s)
            assert abs(Y[fit.row, fit.column] - want) <= 1e-9 * abs(want)

    text = realise.subcircuit(realised, "long_m2_awe")
    computed = realised.admittance(2j * np.pi * 1e9)
    simulated = np.column_stack([ac_column(text, "long_m2_awe", 2, column, 1e9, tmp_path / f"column{column}")
                                 for column in range(2)])
    assert np.abs(simulated - computed).max() <= 1e-6 * np.abs(computed).max()


def test_delivered_order_of_prima_on_long_m2(line):
    _, system = line
    q = order.delivered_order(system).order
    assert q == 8
    record = awe.attempt(system, q)
    print(record.describe())
    assert record.order == 8 and not record.passed and len(record.failed) == 4
    # these Hankel matrices are singular to rounding, where a computed condition is noise of about 1/eps
    assert all(value > awe.LIMIT and reason.startswith("Hankel condition") for _, _, value, reason in record.failed)


def test_record_says_whether_its_poles_are_stable(line):
    record = awe.fit(line[1], orders=(3,)).records[0]
    assert record.describe() == f"q=3: worst condition {record.condition:.3g}, 12 poles, all in the left half-plane"
    unstable = single([1e-3, -1e-13, -1e-23], orders=(1,))
    assert unstable.records[0].describe().endswith("1 poles, 1 with Re(p) >= 0")


@pytest.mark.parametrize("condition, said", [(0.99e16, "9.9e+15"), (1.01e16, "over 1e+16 (rounding level)"),
                                             (math.inf, "over 1e+16 (rounding level)")])
def test_conditions_past_rounding_are_not_given_as_figures(condition, said):
    assert awe.stated(condition) == said


def test_overflowing_hankel_fails_the_entry():
    # the entry's own rate is 1e200, so the scaled moments overflow and the Hankel matrix is not finite
    entry = awe.fit_entry([0, 1, 1e-200, 1, 1], 2)
    assert not entry.fitted
    assert entry.condition == math.inf and "Hankel condition" in entry.reason


def test_entries_past_nine_ports_are_named_by_row_and_column():
    fit = awe.EntryFit(14, 14, 2, condition=1e15, reason="Hankel condition 1e+15")
    assert "failed Y(15,15) Hankel condition 1e+15" in awe.OrderRecord(2, [fit]).describe()


# entries of degree one

@pytest.fixture
def resp_msg_0():
    network = spef.read(ROUTED / "sky130hd" / "gcd.spef", ["resp_msg[0]"])
    return network, mna.stamp(network)


def corner(value, position=2, count=11):
    """Moments of Y = 2e-3 + 3e-4 s plus one later moment that is value times NO_POLE at the corner rate."""
    moments = np.zeros(count)
    moments[:2] = 2e-3, 3e-4
    rate = moments[0] / moments[1]
    moments[position] = value * awe.NO_POLE * moments[0] / rate ** position
    return moments


def test_resp_msg_0_is_modelled_as_its_conductance_and_capacitance(resp_msg_0):
    network, system = resp_msg_0
    result = awe.fit(system)
    assert result.order == 5 and not result.problem
    for record in result.records:
        assert record.describe() == f"q={record.order}: no poles, D + sE in Y(1,1), Y(2,2)"
    realised = result.realised
    assert realised.states == 0

    # one resistor between the two ports, and each port's own capacitance to ground
    resistor, = network.of_kind("R")
    grounded = [sum(element.value for element in network.of_kind("C") if port in (element.a, element.b))
                for port in network.ports]
    assert realised.D == pytest.approx(np.array([[1, -1], [-1, 1]]) / resistor.value, rel=1e-12, abs=0)
    assert np.diag(realised.E) == pytest.approx(grounded, rel=1e-12, abs=0)
    assert realised.E[0, 1] == realised.E[1, 0] == 0

    for frequency in (1e6, 1e9, 1e10):
        s = 2j * np.pi * frequency
        want = system.admittance(s)
        error = np.abs(realised.admittance(s) - want) / np.abs(want)
        assert error.max() <= 1e-12, f"{frequency:g} Hz: {error}"
        for fit in result.record(5).fits:
            assert abs(fit.admittance(s) - want[fit.row, fit.column]) <= 1e-12 * abs(want[fit.row, fit.column])


def test_resp_msg_0_playback_model(resp_msg_0):
    network, _ = resp_msg_0
    built = playback.awe_model(delivery.deliver(network), "resp_msg_0_awe")
    assert not built.problem and built.order == 5 and built.states == 0
    assert built.record.passed, built.record.lines()
    # four direct-term sources and one capacitor per port
    assert built.cards == 6
    assert sorted(line.split()[0] for line in built.text.splitlines()[1:-1]) == [
        "Ce1", "Ce2", "Gd1_1", "Gd1_2", "Gd2_1", "Gd2_2"]


@pytest.mark.ngspice
def test_resp_msg_0_model_in_ngspice_ac(resp_msg_0, tmp_path):
    network, system = resp_msg_0
    built = playback.awe_model(delivery.deliver(network), "resp_msg_0_awe")
    for frequency in (1e6, 1e9, 1e10):
        want = system.admittance(2j * np.pi * frequency)
        simulated = np.column_stack([ac_column(built.text, "resp_msg_0_awe", 2, column, frequency,
                                               tmp_path / f"{frequency:g}_{column}") for column in range(2)])
        # at 1 MHz the sC part is 2e-7 of the conductance, so the parts are held apart
        for part in (np.real, np.imag):
            error = np.abs(part(simulated) - part(want)).max() / np.abs(part(want)).max()
            assert error <= 1e-9, f"{frequency:g} Hz, {part.__name__}: {error}"


def test_degree_one_entry_beside_entries_with_poles():
    # port 8 of net298 hangs on the driver through one resistor, so its row of Y has no pole
    system = mna.stamp(spice.read(ROUTED / "sky130hd" / "net298.spice"))
    result = awe.fit(system)
    assert result.order == 5
    record = result.record(5)
    assert "D + sE in Y(8,8)," in record.describe()
    for entry in record.fits:
        if entry.row == 7 or entry.column == 7:
            assert len(entry.poles) == 0 and entry.condition is None
        else:
            assert len(entry.poles) == 5 or entry.direct == 0
    assert np.count_nonzero(result.realised.E) == 1 and result.realised.E[7, 7] > 0
    for frequency in (1e6, 1e9, 1e10):
        s = 2j * np.pi * frequency
        want = system.admittance(s)[7]
        assert np.abs(result.realised.admittance(s)[7] - want).max() <= 1e-12 * np.abs(want).max()


@pytest.mark.parametrize("position", [2, 10])
@pytest.mark.parametrize("value, linear", [(0.99, True), (1.01, False), (-0.99, True), (-1.01, False)])
def test_no_pole_limit_either_side(position, value, linear):
    moments = corner(value, position)
    result = single(moments, scale=SCALE)
    entry = result.record(1).fits[0]
    assert (entry.capacitance != 0) == linear
    if linear:
        assert result.order == 5 and len(result.realised.poles) == 0
        assert entry.direct == moments[0] and entry.capacitance == moments[1] / SCALE
        assert result.realised.E[0, 0] == moments[1] / SCALE
    elif position == 2:
        # a pole just past the limit is fitted as one
        assert entry.fitted and len(entry.poles) == 1
    else:
        assert entry.reason.startswith("no rate")


@pytest.mark.parametrize("share, linear", [(0.99, True), (1.01, False)])
def test_degree_one_with_no_direct_term_either_side_of_the_floor(share, linear):
    """With m0 = 0 there is no corner, so the block's rounding floor decides."""
    moments = np.zeros((11, 2, 2))
    moments[:, 0, 0] = moments[:, 1, 1] = time_constants(1e-11)
    moments[1, 0, 1] = -1e-13
    moments[2, 0, 1] = share * awe.ROUNDING * np.abs(moments[2]).max()
    entry = awe.from_moments(moments, 1.0, ["a", "b"]).record(1).fits[1]
    assert (entry.capacitance == -1e-13) == linear
    assert (len(entry.poles) == 0) == linear


@pytest.mark.filterwarnings("error")
@pytest.mark.parametrize("moments, reason", [
    # m0 + m1 s with a late moment far past the limit
    ([2e-3, 3e-4, 0, 0, 0, 0, 0, 1e-10, 0, 0, 0], "no rate"),
    ([2e-3, 0, 1e-10, 0, 0, 0, 0, 0, 0, 0, 0], "no rate"),
    # a lone sE with a moment that is not zero
    ([0, 3e-4, 0, 1e-30, 0, 0, 0, 0, 0, 0, 0], "no rate"),
    ([2e-3, 3e-4, 0, 0, math.nan, 0, 0, 0, 0, 0, 0], "moment 4 is not finite"),
    ([2e-3, math.inf, 0, 0, 0, 0, 0, 0, 0, 0, 0], "moment 1 is not finite"),
])
def test_garbled_degree_one_moments_fail(moments, reason):
    result = single(moments, scale=SCALE)
    assert result.order is None and result.realised is None and "no order" in result.problem
    for record in result.records:
        (_, _, value, said), = record.failed
        assert value == math.inf and reason in said
