import dataclasses
import math

import numpy as np

from neroma import realise
from neroma.reduction.krylov import F_MAX

DEFINITE = 1e-12
SWEEP = 1e-9
SYMMETRIC = 1e-9


@dataclasses.dataclass
class Record:
    """Passivity checks of one model as realised. A check that does not apply holds its reason as a string."""

    method: str
    order: int
    poles: np.ndarray
    stable: bool
    g_definite: object
    c_definite: object
    sweep_points: int
    sweep_worst: float
    sweep_frequency: float
    e_definite: object = True
    negative_capacitors: int = 0
    scope: str = ""

    @property
    def sweep_ok(self):
        return self.sweep_worst >= -SWEEP

    @property
    def passed(self):
        return (self.stable and self.sweep_ok
                and all(value is not False for value in (self.g_definite, self.c_definite, self.e_definite)))

    def failures(self):
        """The names of the checks that failed."""
        named = [("poles", not self.stable), ("G^ + G^T", self.g_definite is False),
                 ("C^", self.c_definite is False), ("E", self.e_definite is False), ("Re Y sweep", not self.sweep_ok)]
        return [name for name, failed in named if failed]

    def lines(self):
        def verdict(value, what):
            if isinstance(value, str):
                return f"{what}: not applicable ({value})"
            return f"{what}: {'nonnegative' if value else 'VIOLATED'}"

        unstable = [pole for pole in self.poles if pole.real >= 0]
        extra = self.sweep_points - 200
        sweep = (f"no violation at 200 + {extra} points" if self.sweep_ok else
                 f"VIOLATED at {self.sweep_frequency:.4g} Hz, lambda_min/|Y| = {self.sweep_worst:.3g} "
                 f"({self.sweep_points} points)")
        capacitors = ("E symmetric and nonnegative" if self.e_definite is True else
                      "E: VIOLATED (not symmetric or not nonnegative definite)")
        if self.negative_capacitors:
            capacitors += f", written with {self.negative_capacitors} negative capacitor cards"
        if self.scope:
            sweep += f", {self.scope}"
        return [f"{self.method} q={self.order}: {len(self.poles)} finite poles, "
                + ("all in the left half-plane" if self.stable else f"{len(unstable)} with Re(p) >= 0, largest {max(p.real for p in unstable):.4g}"),
                verdict(self.g_definite, "G^ + G^T"), verdict(self.c_definite, "C^"), capacitors,
                f"Re Y sweep: {sweep}"]


def poles(model):
    """Finite poles of the model as realised."""
    return realise.pole_residue(model).all_poles


def nonnegative(matrix):
    symmetric = (matrix + matrix.T) / 2
    values = np.linalg.eigvalsh(symmetric)
    largest = np.abs(values).max() if values.size else 0.0
    return bool(values.min() >= -DEFINITE * largest) if values.size else True


def symmetric_nonnegative(matrix):
    scale = np.abs(matrix).max() if matrix.size else 0.0
    if scale == 0:
        return True
    return bool(np.abs(matrix - matrix.T).max() <= SYMMETRIC * scale) and nonnegative(matrix)


def sweep_frequencies(pole_list, points=200, low=1e3, high=10 * F_MAX):
    extra = sorted({abs(pole.imag) / (2 * np.pi) for pole in pole_list if abs(pole.imag) > 0})
    return np.concatenate([np.logspace(np.log10(low), np.log10(high), points), extra])


def worst_hermitian(model, frequencies):
    """Least eigenvalue of (Y + Y^H)/2 relative to |Y|, and where. A point with no finite value is the worst."""
    worst, where = np.inf, 0.0
    for frequency in frequencies:
        Y = model.admittance(2j * np.pi * frequency)
        if not np.all(np.isfinite(Y)):
            return math.nan, float(frequency)
        norm = np.linalg.norm(Y, 2)
        least = np.linalg.eigvalsh((Y + Y.conj().T) / 2).min()
        share = least / norm if norm > 0 else 0.0
        if share < worst:
            worst, where = share, frequency
    return float(worst), float(where)


def check(model, realised=None, text=None):
    """The record of the model as its subcircuit is written: the poles, E and the sweep come from the cards of the
    one pole-residue split (text, where it is written already), while the definiteness of G^ + G^T and C^ is read
    off the congruence pencil."""
    realised = realised or realise.pole_residue(model)
    if model.congruence:
        g_definite = nonnegative(model.G + model.G.T)
        c_definite = nonnegative(model.C)
    else:
        g_definite = c_definite = "no congruence form"
    return judge(model.method, model.order, realised, g_definite, c_definite, text)


def judge(method, order, realised, g_definite, c_definite, text=None):
    """The record of a pole-residue model as written: its poles, E and the Re Y sweep are read back from the cards
    of its subcircuit, text where it is written already, each value as the card gives it. The pencil checks come
    in already judged or as a reason."""
    written = realise.read(text if text is not None else realise.subcircuit(realised, "record"))
    found = written.all_poles
    stable = bool(np.all(found.real < 0))
    frequencies = sweep_frequencies(found)
    worst, where = worst_hermitian(written, frequencies)
    return Record(method, order, found, stable, g_definite, c_definite, len(frequencies), worst, where,
                  symmetric_nonnegative(written.E), realise.negative_capacitors(written))


def check_elmore(model):
    """Elmore's receiver ports are controlled sources with no admittance of their own, so only the poles of its
    RC stages and the driver ports' lumped capacitors are judged."""
    found = model.poles
    frequencies = sweep_frequencies(found)
    count = len(model.loads)
    driver = realise.PoleResidue(list(model.loads), np.zeros((count, count)), np.diag(list(model.loads.values())),
                                 np.array([]), np.zeros((0, count)), np.zeros((0, count)))
    worst, where = worst_hermitian(driver, frequencies)
    reason = "controlled sources"
    return Record(model.method, model.order, found, bool(np.all(found.real < 0)), reason, reason,
                  len(frequencies), worst, where, symmetric_nonnegative(driver.E), 0, scope="driver port only" if count == 1 else "driver ports only")
