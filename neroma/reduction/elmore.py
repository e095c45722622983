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
    """Elmore delay T_D from each net's driver port (driven) to each of its receiver ports (open).

    loads maps a receiver port to its pin capacitance, in farads. T_D = -m1 of the voltage transfer,
    with coupling capacitors grounded at full value, so the nets of a bus are apart and each driver port's
    source reaches its own receivers only.
    """
    network = grounded(network)
    extra = [Element("C", f"Cload_{port}", port, GROUND, value) for port, value in (loads or {}).items() if value > 0]
    driven = dataclasses.replace(network, elements=list(network.elements) + extra, ports=network.drivers, nets=())
    system = mna_module.stamp(driven)
    lu = sparse_linalg.splu(system.G.tocsc())
    index = {node: k for k, node in enumerate(system.nodes)}
    found = {}
    for column, group in enumerate(network.groups):
        steady = lu.solve(system.B[:, column])
        first = lu.solve(system.C @ steady)
        found.update((port, float(first[index[port]])) for port in group[1:])
    return found


@dataclasses.dataclass
class ElmoreModel:
    """A lumped load on each driver port, and every receiver port following its driver through one RC stage."""

    ports: list
    loads: dict
    delays: dict
    pins: dict
    followers: dict
    method: str = "elmore"

    @property
    def order(self):
        return len(self.delays)

    @property
    def poles(self):
        return np.array([-1.0 / delay for delay in self.delays.values()], dtype=complex)


def model(network, pins):
    """pins maps each receiver port to the pin capacitance of the cell on it, in farads."""
    missing = [port for port in network.receivers if port not in pins]
    if missing:
        raise ValueError(f"no pin capacitance for receiver ports {', '.join(missing)} of {network.name}")
    island = network.islands()
    wire = dict.fromkeys(network.drivers, 0.0)
    owner = {island[driver]: driver for driver in network.drivers}
    for element in grounded(network).of_kind("C"):
        node = element.a if element.a != GROUND else element.b
        wire[owner[island[node]]] += element.value
    loads = {group[0]: wire[group[0]] + sum(pins[port] for port in group[1:]) for group in network.groups}
    followers = {port: group[0] for group in network.groups for port in group[1:]}
    return ElmoreModel(list(network.ports), loads, delays(network, pins), dict(pins), followers)


def subcircuit(model, name):
    """A capacitor on each driver port, and a VCVS on each receiver port after an RC stage of time constant T_D
    fed by its own driver port."""
    number = "{:.12e}".format
    pins = {port: f"p{k + 1}" for k, port in enumerate(model.ports)}
    lines = [f".subckt {name} {' '.join(pins.values())}"]
    for k, (driver, load) in enumerate(model.loads.items(), 1):
        lines.append(f"Cdrive{'' if k == 1 else k} {pins[driver]} 0 {number(load)}")
    for port, delay in model.delays.items():
        k = pins[port][1:]
        if not delay > 0:
            raise ValueError(f"Elmore delay {delay!r} of port {port} is not positive")
        lines += [f"Ein{k} a{k} 0 {pins[model.followers[port]]} 0 1",
                  f"Rst{k} a{k} x{k} {number(delay / STATE_CAPACITANCE)}",
                  f"Cst{k} x{k} 0 {number(STATE_CAPACITANCE)}",
                  f"Eout{k} {pins[port]} 0 x{k} 0 1"]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
