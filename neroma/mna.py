import dataclasses

import numpy as np
import scipy.sparse as sparse
import scipy.sparse.linalg as sparse_linalg

from neroma.parasitics.network import GROUND


@dataclasses.dataclass
class Mna:
    """G x + C dx/dt = B u, y = L^T x, with x = [node voltages; inductor currents; port source currents]."""

    G: sparse.csc_matrix
    C: sparse.csc_matrix
    B: np.ndarray
    L: np.ndarray
    nodes: list
    inductors: list
    ports: list

    @property
    def size(self):
        return self.G.shape[0]

    def admittance(self, s):
        """Y(s) = L^T (G + sC)^-1 B by a complex sparse LU."""
        factor = sparse_linalg.splu((self.G + s * self.C).tocsc().astype(complex))
        return self.L.T @ factor.solve(self.B.astype(complex))

    def sweep(self, frequencies):
        return np.array([self.admittance(2j * np.pi * f) for f in frequencies])


def stamp(network):
    nodes = network.nodes
    index = {node: k for k, node in enumerate(nodes)}
    inductors = network.of_kind("L")
    count, branches = len(nodes), len(inductors) + len(network.ports)
    size = count + branches

    def entries():
        for element in network.elements:
            if element.kind == "L":
                continue
            value = 1.0 / element.value if element.kind == "R" else element.value
            a, b = index.get(element.a), index.get(element.b)
            for row, column, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
                if row is not None and column is not None:
                    yield element.kind, row, column, sign * value

    stamped = {"R": ([], [], []), "C": ([], [], [])}
    for kind, row, column, amount in entries():
        rows, columns, values = stamped[kind]
        rows.append(row), columns.append(column), values.append(amount)
    conductance, capacitance = (sparse.coo_matrix((values, (rows, columns)), shape=(count, count))
                                for rows, columns, values in (stamped["R"], stamped["C"]))

    # incidence of inductor and port source branches
    incidence = sparse.lil_matrix((count, branches))
    for column, element in enumerate(inductors):
        for node, sign in ((element.a, 1.0), (element.b, -1.0)):
            if node != GROUND:
                incidence[index[node], column] = sign
    for k, port in enumerate(network.ports):
        incidence[index[port], len(inductors) + k] = 1.0
    incidence = incidence.tocsc()
    inductance = sparse.diags([element.value for element in inductors] + [0.0] * len(network.ports))

    # branch rows are KVL times -1, so C stays nonnegative definite and B equals L
    G = sparse.bmat([[conductance, incidence], [-incidence.T, None]], format="csc")
    C = sparse.bmat([[capacitance, None], [None, inductance]], format="csc")
    B = np.zeros((size, len(network.ports)))
    B[count + len(inductors):, :] = -np.eye(len(network.ports))
    return Mna(G, C, B, B.copy(), nodes, [element.name for element in inductors], list(network.ports))
