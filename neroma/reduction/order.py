import dataclasses

import numpy as np

from neroma.reduction.krylov import F_MAX, arnoldi, factor
from neroma.reduction.prima import congruence

Q_MAX = 64
TOLERANCE = 0.01
POINTS = 40
F_LOW = 1e6
ROW_SUM_FLOOR = 1e-9


@dataclasses.dataclass
class OrderSearch:
    """The orders tried, each with its worst entry error and worst row-sum error (shares of 1).

    dimension is that of the Krylov space as reached, after deflation. Where the space closes at or
    before the order reached by the search, the net gains nothing from reduction and is delivered as
    itself, with dimension as its state count.
    """

    ports: int
    order: int | None
    tried: list
    q_max: int = Q_MAX
    dimension: int = 0
    itself: bool = False
    basis: object = dataclasses.field(default=None, repr=False)

    @property
    def met(self):
        return self.order is not None

    @property
    def closed(self):
        return self.dimension < self.q_max

    def describe(self):
        return "; ".join(f"q={q}: entry {entry:.3g}, row sum {rows:.3g}" for q, entry, rows in self.tried)


def q_limit(ports):
    return max(Q_MAX, 4 * ports)


def frequencies(points=POINTS, low=F_LOW, high=F_MAX):
    return np.logspace(np.log10(low), np.log10(high), points)


def errors(full, reduced):
    """Worst entry error relative to each entry's peak over the band, and worst row-sum error relative to
    the full row sum at each frequency."""
    peak = np.abs(full).max(axis=0)
    entry = (np.abs(reduced - full) / np.where(peak > 0, peak, 1.0)).max()
    rows_full, rows_reduced = full.sum(axis=2), reduced.sum(axis=2)
    floor = ROW_SUM_FLOOR * np.abs(full).max()
    rows = (np.abs(rows_reduced - rows_full) / np.maximum(np.abs(rows_full), floor)).max()
    return float(entry), float(rows)


def delivered_order(mna, q_max=None, tolerance=TOLERANCE, lu=None):
    """Smallest q in 2N, 3N, ... q_max whose PRIMA model meets the band criterion, from the network alone.

    The search starts at 2N because at q = N the common-mode direction can leave the model with no
    capacitance to ground, and a wide, low-resistance wire then passes with no charge at all.
    """
    ports = len(mna.ports)
    q_max = q_max or q_limit(ports)
    band = frequencies()
    full = mna.sweep(band)
    basis = arnoldi(mna, q_max, lu=lu or factor(mna))
    found = OrderSearch(ports, None, [], q_max, basis.order, basis=basis)
    for q in range(2 * ports, q_max + 1, ports):
        if found.closed and q >= found.dimension:
            found.itself, found.order = True, found.dimension
            return found
        model = congruence(mna, basis.X[:, :q], q)
        entry, rows = errors(full, model.sweep(band))
        found.tried.append((q, entry, rows))
        if entry <= tolerance and rows <= tolerance:
            found.order = q
            return found
    return found
