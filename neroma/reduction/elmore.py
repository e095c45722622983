import dataclasses

import numpy as np
import scipy.sparse.linalg as sparse_linalg

from neroma import mna as mna_module
from neroma.parasitics.network import GROUND, Element

STATE_CAPACITANCE = 1e-15


def grounded(network):
    """The network with every capacitor between two of its nodes split into one of full value at each end."""
    elements = []
    for element in network.elements:
        if element.kind == "C" and GROUND not in (element.a, element.b):
            elements += [dataclasses.replace(element, name=f"{element.name}_a", b=GROUND),
                         dataclasses.replace(element, name=f"{element.name}_b", a=element.b, b=GROUND)]
        else:
            elements.append(element)
    return dataclasses.replace(network, elements=elements)


def delays(network, loads=None):
    """Elmore delay T_D from the driver port (ports[0], driven) to each receiver port (open).

    loads maps a receiver port to its pin capacitance, in farads. T_D = -m1 of the voltage transfer,
    with coupling capacitors grounded at full value.
    """
    network = grounded(network)
    extra = [Element("C", f"Cload_{port}", port, GROUND, value) for port, value in (loads or {}).items() if value > 0]
    driven = dataclasses.replace(network, elements=list(network.elements) + extra, ports=[network.ports[0]])
    system = mna_module.stamp(driven)
    lu = sparse_linalg.splu(system.G.tocsc())
    steady = lu.solve(system.B[:, 0])
    first = lu.solve(system.C @ steady)
    index = {node: k for k, node in enumerate(system.nodes)}
    return {port: float(first[index[port]]) for port in network.ports[1:]}


@dataclasses.dataclass
class ElmoreModel:
    """A lumped load on the driver port, and every receiver port following it through one RC stage."""

    ports: list
    capacitance: float
    delays: dict
    pins: dict
    method: str = "elmore"

    @property
    def order(self):
        return len(self.delays)

    @property
    def poles(self):
        return np.array([-1.0 / delay for delay in self.delays.values()], dtype=complex)


def model(network, pins):
    """pins maps each receiver port to the pin capacitance of the cell on it, in farads."""
    missing = [port for port in network.ports[1:] if port not in pins]
    if missing:
        raise ValueError(f"no pin capacitance for receiver ports {', '.join(missing)} of {network.name}")
    total = grounded(network).total_capacitance() + sum(pins[port] for port in network.ports[1:])
    return ElmoreModel(list(network.ports), total, delays(network, pins), dict(pins))


def subcircuit(model, name):
    """The driver port's capacitor, and a VCVS on each receiver port after an RC stage of time constant T_D."""
    number = "{:.12e}".format
    ports = [f"p{k + 1}" for k in range(len(model.ports))]
    lines = [f".subckt {name} {' '.join(ports)}", f"Cdrive p1 0 {number(model.capacitance)}"]
    for k, (port, delay) in enumerate(zip(ports[1:], model.delays.values()), 2):
        if not delay > 0:
            raise ValueError(f"Elmore delay {delay!r} of port {model.ports[k - 1]} is not positive")
        lines += [f"Ein{k} a{k} 0 p1 0 1",
                  f"Rst{k} a{k} x{k} {number(delay / STATE_CAPACITANCE)}",
                  f"Cst{k} x{k} 0 {number(STATE_CAPACITANCE)}",
                  f"Eout{k} {port} 0 x{k} 0 1"]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
