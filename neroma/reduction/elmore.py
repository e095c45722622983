import dataclasses

import numpy as np
import scipy.sparse.linalg as sparse_linalg

from neroma import mna as mna_module
from neroma.parasitics.network import Element


def delays(network, loads=None):
    """Elmore delay T_D from the driver port (ports[0], driven) to each receiver port (open).

    loads maps a receiver port to its pin capacitance, in farads. T_D = -m1 of the voltage transfer.
    """
    extra = [Element("C", f"Cload_{port}", port, "0", value) for port, value in (loads or {}).items() if value > 0]
    driven = dataclasses.replace(network, elements=list(network.elements) + extra, ports=[network.ports[0]])
    system = mna_module.stamp(driven)
    lu = sparse_linalg.splu(system.G.tocsc())
    steady = lu.solve(system.B[:, 0])
    first = lu.solve(system.C @ steady)
    index = {node: k for k, node in enumerate(system.nodes)}
    return {port: float(first[index[port]]) for port in network.ports[1:]}
