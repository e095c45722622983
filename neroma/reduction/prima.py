import numpy as np

from neroma.reduction.krylov import arnoldi
from neroma.reduction.model import ReducedModel


def congruence(mna, X, order=None):
    return ReducedModel("prima", order or X.shape[1], list(mna.ports), X.T @ (mna.G @ X), X.T @ (mna.C @ X),
                        X.T @ mna.B, X.T @ mna.L, congruence=True)


def prima(mna, order, lu=None):
    basis = arnoldi(mna, order, lu=lu)
    model = congruence(mna, basis.X)
    if basis.order < order:
        model.notes.append(f"the Krylov space closed at {basis.order} columns, below the order {order} asked for")
    return model


def block_arnoldi(mna, order, lu=None):
    """The model of the Hessenberg matrix: Y^(s) = L^T X (I - s H / scale)^-1 X^T R."""
    basis = arnoldi(mna, order, lu=lu, hessenberg=True)
    q = basis.order
    return ReducedModel("arnoldi", q, list(mna.ports), np.eye(q), -basis.H / basis.scale,
                        basis.X.T @ basis.R, basis.X.T @ mna.L)
