import dataclasses
import math

import numpy as np

from neroma.realise import PoleResidue
from neroma.reduction import krylov

LIMIT = 1e14
# past about 1/eps a condition number says only that the matrix is singular to rounding, and its digits
# change with the order of floating-point operations
ROUNDING_CONDITION = 1e16
ORDERS = (1, 2, 3, 4, 5)
ROUNDING = 1e-12
NO_POLE = 1e-9


@dataclasses.dataclass
class EntryFit:
    """Y_ij(s) = direct + s capacitance + s sum_k residues_k / (s - poles_k), poles in rad/s, direct = m0.

    residues are those of F(s) = (Y_ij(s) - m0) / s, so every pole term vanishes at DC and the entry's value there is
    m0 alone. capacitance is nonzero only on an entry of degree one,
    which has no poles. condition is that of the Hankel system after the entry's own scaling, inf where no
    system could be formed, and None for an entry with no poles.
    """

    row: int
    column: int
    order: int
    direct: float = 0.0
    capacitance: float = 0.0
    poles: np.ndarray = dataclasses.field(default_factory=lambda: np.zeros(0, complex))
    residues: np.ndarray = dataclasses.field(default_factory=lambda: np.zeros(0, complex))
    condition: float | None = None
    reason: str = ""

    @property
    def fitted(self):
        return not self.reason

    def admittance(self, s):
        return self.direct + s * self.capacitance + s * np.sum(self.residues / (s - self.poles))


@dataclasses.dataclass
class OrderRecord:
    order: int
    fits: list

    @property
    def condition(self):
        return worst_condition(entry.condition for entry in self.fits)

    @property
    def failed(self):
        """(row, column, condition, reason) of every entry that did not fit."""
        return [(entry.row, entry.column, entry.condition, entry.reason) for entry in self.fits if not entry.fitted]

    @property
    def passed(self):
        return not self.failed

    def describe(self):
        worst = self.condition
        said = f"q={self.order}: worst condition {stated(worst)}" if worst is not None else f"q={self.order}: no poles"
        linear = [f"Y({entry.row + 1},{entry.column + 1})" for entry in self.fits if entry.capacitance]
        if linear:
            said += ", D + sE in " + ", ".join(linear)
        failed = "; ".join(f"Y({row + 1},{column + 1}) {reason}" for row, column, _, reason in self.failed)
        if failed:
            return said + f", failed {failed}"
        poles = [pole for entry in self.fits for pole in entry.poles]
        unstable = sum(1 for pole in poles if pole.real >= 0)
        if poles:
            said += f", {len(poles)} poles, " + (f"{unstable} with Re(p) >= 0" if unstable else
                                                 "all in the left half-plane")
        return said


@dataclasses.dataclass
class AweResult:
    """Every order tried and the model of the chosen one, with realised None where no order fits."""

    ports: list
    records: list
    order: int | None
    problem: str = ""
    realised: PoleResidue | None = None

    def record(self, order):
        return next(record for record in self.records if record.order == order)

    def describe(self):
        return "; ".join(record.describe() for record in self.records)


def stated(condition):
    return f"{condition:.3g}" if condition <= ROUNDING_CONDITION else f"over {ROUNDING_CONDITION:.0e} (rounding level)"


def worst_condition(conditions):
    """Greatest condition, with nan taken as inf, and None where no entry had one."""
    found = [math.inf if math.isnan(value) else value for value in conditions if value is not None]
    return max(found) if found else None


def hankel(coefficients, order):
    """H[i, l] = c[i + l] for i, l < order."""
    c = np.asarray(coefficients)
    return np.array([[c[i + l] for l in range(order)] for i in range(order)])


def condition(matrix):
    """2-norm condition number, inf for a singular or non-finite matrix."""
    if not np.all(np.isfinite(matrix)):
        return math.inf
    values = np.linalg.svd(matrix, compute_uv=False)
    return float(values[0] / values[-1]) if values[-1] > 0 else math.inf


def _normalised(series):
    """c_k = f_k rho^k / |f_0|, rho = |f_0 / f_1|.

    rho^k is applied one factor at a time, so every partial product lies between f_k and c_k |f_0| and
    neither overflows where those two do not. Logarithms would cost digits on SI moments.
    """
    rho = abs(series[0] / series[1])
    c = np.array(series, dtype=float)
    # an overflow leaves inf, which the Hankel condition then reports
    with np.errstate(over="ignore"):
        for k in range(1, len(c)):
            c[k:] *= rho
    return c / abs(series[0]), rho


def degree_one(moments, floor):
    """Whether Y = m0 + m1 s to rounding, judged on every moment given and not only on those an order uses.

    Each moment past m1 is taken at the entry's corner rate |m0 / m1|, where its two terms are equal, and must lie
    within NO_POLE of |m0| there, so the test does not depend on the time scale of the moments. With m0 = 0 there
    is no corner, and each must lie at or below floor instead, which for an entry alone means exactly zero.
    """
    if moments[1] == 0:
        return False
    if moments[0] == 0:
        return bool(np.all(np.abs(moments[2:]) <= floor[2:]))
    scaled, _ = _normalised(moments)
    return bool(np.all(np.abs(scaled[2:]) <= NO_POLE))


def fit_entry(moments, order, scale=1.0, floor=None, row=0, column=0):
    """Pade [q-1/q] of F(s) = (Y(s) - m0) / s, q = order, from Y(s) = sum_k moments_k (s / scale)^k.

    Every moment given is checked, not only the 2q + 1 used, because a moment that is not finite means the
    moment computation broke down and the entry then fails at every order. An entry whose moments past m0
    all lie at or below floor (per moment, 0 unless given) has no poles, and so has an entry of degree one
    (see degree_one), which is kept as m0 + m1 s / scale at every order.
    """
    moments = np.asarray(moments, dtype=float)
    entry = EntryFit(row, column, order)
    if len(moments) < 2 * order + 1:
        entry.condition, entry.reason = math.inf, f"{len(moments)} moments, {2 * order + 1} needed"
        return entry
    if not np.all(np.isfinite(moments)):
        entry.condition, entry.reason = math.inf, f"moment {int(np.argmin(np.isfinite(moments)))} is not finite"
        return entry
    entry.direct = float(moments[0])
    series = moments[1:2 * order + 1]
    floor = np.zeros(len(moments)) if floor is None else np.asarray(floor, dtype=float)
    if np.all(np.abs(series) <= floor[1:2 * order + 1]):
        return entry
    if degree_one(moments, floor):
        entry.capacitance = float(moments[1]) / scale
        return entry
    if series[0] == 0 or series[1] == 0:
        entry.condition = math.inf
        entry.reason = f"no rate (m1 = {series[0]:.3g}, m2 = {series[1]:.3g})"
        return entry

    # denominator from the Hankel system at the entry's own rate
    c, rho = _normalised(series)
    H = hankel(c, order)
    entry.condition = condition(H)
    if not entry.condition <= LIMIT:
        entry.reason = f"Hankel condition {stated(entry.condition)}"
        return entry
    try:
        b = np.concatenate([[1.0], np.linalg.solve(H, -c[order:2 * order])[::-1]])
    except np.linalg.LinAlgError:
        entry.condition, entry.reason = math.inf, "singular Hankel system"
        return entry
    if b[-1] == 0 or not np.all(np.isfinite(b)):
        entry.reason = f"denominator of degree below {order}"
        return entry

    # poles and residues of the scaled fit, then in rad/s
    poles = np.roots(b[::-1]).astype(complex)
    numerator = np.array([b[:k + 1] @ c[k::-1] for k in range(order)])
    derivative = np.arange(1, order + 1) * b[1:]
    with np.errstate(divide="ignore", invalid="ignore"):
        residues = np.polyval(numerator[::-1], poles) / np.polyval(derivative[::-1], poles)
    entry.poles = poles * rho * scale
    entry.residues = residues * abs(series[0]) * rho
    if not (np.all(np.isfinite(entry.poles)) and np.all(np.isfinite(entry.residues))):
        entry.reason = "repeated or non-finite pole"
    return entry


def fit_moments(moments, order, scale):
    """One OrderRecord from block moments in scaled time, every entry fitted on its own."""
    moments = np.asarray(moments, dtype=float)
    floor = ROUNDING * np.abs(moments).max(axis=(1, 2))
    rows, columns = moments.shape[1:]
    return OrderRecord(order, [fit_entry(moments[:, i, j], order, scale, floor, i, j)
                               for i in range(rows) for j in range(columns)])


def choose(records):
    """The highest order at which every entry fits, even above an order that failed, with a reason for None."""
    passed = [record.order for record in records if record.passed]
    if passed:
        return max(passed), ""
    orders = ", ".join(str(record.order) for record in records)
    return None, f"no order of {orders} fits every entry below the condition limit {LIMIT:.3g}"


def realised(record, ports):
    """The N x N pole-residue model of one order, one state per (entry, pole), a conjugate pair stored once.

    The model is in the derivative form: D is m0, and each pole term r s / (s - p) reaches the port through the
    state's derivative, so it vanishes at DC and no card has to cancel another there, whatever the size of r against
    m0. Unstable poles are kept. An entry of degree one puts its m1 term in E.
    """
    size = len(ports)
    D, E = np.zeros((size, size)), np.zeros((size, size))
    poles, bs, cs = [], [], []
    for entry in record.fits:
        D[entry.row, entry.column] = entry.direct
        E[entry.row, entry.column] = entry.capacitance
        for pole, residue in sorted(zip(entry.poles, entry.residues), key=lambda pair: pair[0].real):
            if pole.imag < 0:
                continue
            b, c = np.zeros(size, complex), np.zeros(size, complex)
            b[entry.column] = abs(pole)
            c[entry.row] = residue * pole / abs(pole)
            poles.append(pole), bs.append(b), cs.append(c)
    shape = (len(poles), size)
    return PoleResidue(list(ports), D, E, np.array(poles, dtype=complex),
                       np.array(bs, dtype=complex).reshape(shape), np.array(cs, dtype=complex).reshape(shape),
                       derivative=True)


def fit(mna, orders=ORDERS, scale=2 * np.pi * krylov.F_MAX, lu=None):
    """AWE at each order, from the block moments of krylov in scaled time.

    The model played back is that of the highest order at which every entry fits below LIMIT, also where a
    lower order failed.
    """
    moments = krylov.full_moments(mna, 2 * max(orders) + 1, scale, lu)
    return from_moments(moments, scale, list(mna.ports), orders)


def from_moments(moments, scale, ports, orders=ORDERS):
    records = [fit_moments(moments, order, scale) for order in orders]
    order, problem = choose(records)
    result = AweResult(list(ports), records, order, problem)
    if order is not None:
        result.realised = realised(result.record(order), ports)
    return result


def attempt(mna, order, scale=2 * np.pi * krylov.F_MAX, lu=None):
    """AWE at one order, such as the PRIMA delivered one, as its OrderRecord."""
    return fit_moments(krylov.full_moments(mna, 2 * order + 1, scale, lu), order, scale)
