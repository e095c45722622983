import dataclasses

import numpy as np


@dataclasses.dataclass
class ReducedModel:
    """Y^(s) = L^T (G + sC)^-1 B with dense matrices in SI units.

    congruence is true where G and C came from X^T G X and X^T C X, so that their definiteness can be checked.
    """

    method: str
    order: int
    ports: list
    G: np.ndarray
    C: np.ndarray
    B: np.ndarray
    L: np.ndarray
    congruence: bool = False
    notes: list = dataclasses.field(default_factory=list)

    def admittance(self, s):
        return self.L.T @ np.linalg.solve(self.G + s * self.C, self.B.astype(complex))

    def sweep(self, frequencies):
        return np.array([self.admittance(2j * np.pi * f) for f in frequencies])

    def moments(self, count, scale):
        """Block moments L^T A^i R in scaled time, A = -G^-1 C scale, R = G^-1 B."""
        A = -np.linalg.solve(self.G, self.C * scale)
        current, found = np.linalg.solve(self.G, self.B), []
        for _ in range(count):
            found.append(self.L.T @ current)
            current = A @ current
        return found
