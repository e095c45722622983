import dataclasses

import numpy as np
import scipy.linalg
import scipy.sparse.linalg as sparse_linalg

F_MAX = 50e9
DEFLATION = 1e-12


class ReductionError(Exception):
    pass


@dataclasses.dataclass
class Basis:
    """Orthonormal X of the block Krylov space of A = -G^-1 C and R = G^-1 B, with Arnoldi's H.

    C is scaled by the time scale, so moments and H are in scaled time s~ = s / scale.
    """

    X: np.ndarray
    H: np.ndarray
    R: np.ndarray
    scale: float
    blocks: list
    solves: int

    @property
    def order(self):
        return self.X.shape[1]


def factor(mna):
    try:
        return sparse_linalg.splu(mna.G.tocsc())
    except RuntimeError as error:
        raise ReductionError(f"G is singular ({error}); the network has a floating part") from None


def _orthonormal(block, norms):
    """Orthonormal columns of a block by pivoted QR.

    A column is deflated when what is left of it falls to DEFLATION of its own norm before
    orthogonalisation (norms), since the rest is rounding and would cost the basis its orthonormality.
    """
    Q, R, pivots = scipy.linalg.qr(block, mode="economic", pivoting=True)
    left = np.abs(np.diag(R))
    kept = np.ascontiguousarray(Q[:, left > DEFLATION * np.asarray(norms, dtype=float)[pivots[:left.size]]])
    return kept, kept.T @ block


def arnoldi(mna, order, scale=2 * np.pi * F_MAX, lu=None, hessenberg=False):
    """Block Arnoldi: one LU of G and one back-substitution per column.

    hessenberg=True adds one more block of back-substitutions, for the column of H that belongs to the last block.
    """
    lu = lu or factor(mna)
    C = (mna.C * scale).tocsr()
    R = lu.solve(mna.B)
    solves = [R.shape[1]]
    first, _ = _orthonormal(R, np.linalg.norm(R, axis=0))
    blocks, columns = [first], []

    def step():
        # V = -C X, so that H is the Hessenberg matrix of A and not of -A
        V = -(C @ blocks[-1])
        W = np.ascontiguousarray(lu.solve(V))
        solves[0] += W.shape[1]
        start = np.linalg.norm(W, axis=0)
        coefficients = []
        for earlier in blocks:
            coefficient = earlier.T @ W
            W -= earlier @ coefficient
            coefficients.append(coefficient)
        following, height = _orthonormal(W, start)
        return following, coefficients + [height]

    while sum(block.shape[1] for block in blocks) < order:
        following, coefficients = step()
        columns.append(coefficients)
        if following.shape[1] == 0:
            break
        blocks.append(following)
    if hessenberg and len(columns) < len(blocks):
        columns.append(step()[1])

    X = np.hstack(blocks)
    edges = np.cumsum([0] + [block.shape[1] for block in blocks])
    H = np.zeros((edges[-1], edges[-1]))
    for k, coefficients in enumerate(columns):
        for j, coefficient in enumerate(coefficients[: len(blocks)]):
            H[edges[j]:edges[j + 1], edges[k]:edges[k + 1]] = coefficient
    q = min(order, X.shape[1])
    return Basis(X[:, :q], H[:q, :q], R, scale, [block.shape[1] for block in blocks], solves[0])


def moments(L, A_apply, R, count):
    """Block moments L^T A^i R for i < count."""
    found, current = [], R
    for _ in range(count):
        found.append(L.T @ current)
        current = A_apply(current)
    return found


def full_moments(mna, count, scale=2 * np.pi * F_MAX, lu=None):
    lu = lu or factor(mna)
    C = mna.C * scale
    return moments(mna.L, lambda block: -lu.solve(C @ block), lu.solve(mna.B), count)
