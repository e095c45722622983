import dataclasses
from pathlib import Path

from neroma.characterise import RECEIVER_LOAD
from neroma.parasitics import spef
from neroma.parasitics.network import GROUND, Element, Network

MODULE = "stage"
# the wire from a design input to its driver's pin, so that the input net is annotated and reads back as a net
INPUT_WIRE = 1e-3


@dataclasses.dataclass
class Instance:
    name: str
    cell: str
    pins: dict


def verilog(module, inputs, instances):
    wires = sorted({net for instance in instances for net in instance.pins.values()} - set(inputs))
    lines = [f"module {module} ({', '.join(inputs)});"]
    lines += [f"  input {name};" for name in inputs]
    lines += [f"  wire {name};" for name in wires]
    for instance in instances:
        pins = ", ".join(f".{pin}({net})" for pin, net in instance.pins.items())
        lines.append(f"  {instance.cell} {instance.name} ({pins});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def identifier(name):
    """A net's name as both Verilog and SPEF take it unescaped."""
    name = spef.safe(name)
    return f"n{name}" if name[:1].isdigit() else name


def receivers(network):
    """{receiver port: its instance}, rk for the k-th receiver port over the nets in turn."""
    return {port: f"r{k}" for k, port in enumerate((port for group in network.groups for port in group[1:]), 1)}


def pins(kit, driver, receiver, network, drivers):
    """{receiver port: (driver output pin, receiver input pin)} of the stage that stage() writes."""
    driving, receiving = kit.cell(driver), kit.cell(receiver)
    instances = receivers(network)
    return {port: (f"{instance}/{driving.output}", f"{instances[port]}/{receiving.input}")
            for (instance, _), group in zip(drivers, network.groups) for port in group[1:]}


def input_wire(port, pin, cell):
    """The SPEF part of the wire from a design input to the pin (instance:pin) of its driving cell."""
    wire = Network(port, [Element("R", "R1", "port", "pin", INPUT_WIRE)], ["port", "pin"])
    return wire, [spef.Net(port, [spef.Pin(port, "I"), spef.Pin(pin, "I", cell)])]


def output_load(name, pin, cell):
    """The SPEF part of an output net that carries the receiver load from the pin (instance:pin) of a cell."""
    load = Network(name, [Element("C", "C1", "pin", GROUND, RECEIVER_LOAD)], ["pin"])
    return load, [spef.Net(name, [spef.Pin(pin, "O", cell)])]


def stage(kit, driver, receiver, network, names, drivers, module=MODULE):
    """The Verilog netlist and the SPEF parts of a played-back network between kit cells.

    drivers gives (instance, design input) for each net of the network in turn, names the name of each net. Each
    receiver port k gets instance rk, whose output net outk carries the receiver's load as a capacitor.
    """
    driving, receiving = kit.cell(driver), kit.cell(receiver)
    names = [identifier(name) for name in names]
    instances, parts = [], []
    for (instance, port), name in zip(drivers, names):
        instances.append(Instance(instance, driver, {driving.input: port, driving.output: name}))
        parts.append(input_wire(port, f"{instance}:{driving.input}", driver))
    nets, numbered = [], receivers(network)
    for (instance, _), group, name in zip(drivers, network.groups, names):
        connected = [spef.Pin(f"{instance}:{driving.output}", "O", driver)]
        for port in group[1:]:
            index = numbered[port][1:]
            connected.append(spef.Pin(f"r{index}:{receiving.input}", "I", receiver))
            instances.append(Instance(f"r{index}", receiver, {receiving.input: name,
                                                              receiving.output: f"out{index}"}))
            parts.append(output_load(f"out{index}", f"r{index}:{receiving.output}", receiver))
        nets.append(spef.Net(name, connected))
    parts.insert(len(drivers), (network, nets))
    inputs = [port for _, port in drivers]
    return verilog(module, inputs, instances), parts, [(port, "I") for port in inputs]


def write(folder, kit, driver, receiver, network, names, drivers, module=MODULE):
    """MODULE.v and MODULE.spef of a played-back network in folder, the module and the SPEF's design so named."""
    return _written(folder, module, *stage(kit, driver, receiver, network, names, drivers, module))


def _written(folder, module, text, parts, ports):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{module}.v").write_text(text)
    spef.write(folder / f"{module}.spef", module, parts, ports)
    return folder / f"{module}.v", folder / f"{module}.spef"


# the timed path's instances: its buffer and inverter, a gate at each receiver port of the fork in turn, and the
# last gate, which ends the path at its input pin
PATH_MODULE = "path"
PATH_BUFFER, PATH_INVERTER, PATH_LAST = "buffer", "inverter", "last"


def path_gate(index):
    return f"gate{index}"


def path(kit, cells, nets, branch):
    """The Verilog netlist, SPEF parts and ports of the timed path.

    cells is (buffer, inverter, gate) and nets the networks of the three nets in turn: the buffer drives the first
    into the inverter, the inverter the second into a gate at each of its receiver ports, and the gate at port
    branch of the second drives the third into the last gate. Each gate output that ends the path carries the
    receiver load; side inputs are left unconnected, as in a stage.
    """
    buffer, inverter, gate = (kit.cell(name) for name in cells)
    first, fork, last = nets
    if branch not in fork.receivers:
        raise ValueError(f"{fork.name} has no receiver port {branch} (it has {', '.join(fork.receivers)})")
    if len(first.receivers) != 1 or len(last.receivers) != 1:
        raise ValueError(f"the path's first and last nets each need one receiver port, not {first.name} with "
                         f"{len(first.receivers)} and {last.name} with {len(last.receivers)}")
    gates = {port: path_gate(index) for index, port in enumerate(fork.receivers, 1)}
    names = [identifier(network.name) for network in nets]
    driven = names[2]
    instances = [Instance(PATH_BUFFER, cells[0], {buffer.input: "in", buffer.output: names[0]}),
                 Instance(PATH_INVERTER, cells[1], {inverter.input: names[0], inverter.output: names[1]})]
    instances += [Instance(name, cells[2], {gate.input: names[1], gate.output: driven if port == branch
                                            else f"out_{name}"}) for port, name in gates.items()]
    instances.append(Instance(PATH_LAST, cells[2], {gate.input: driven, gate.output: f"out_{PATH_LAST}"}))

    parts = [input_wire("in", f"{PATH_BUFFER}:{buffer.input}", cells[0])]
    parts.append((first, [spef.Net(names[0], [spef.Pin(f"{PATH_BUFFER}:{buffer.output}", "O", cells[0]),
                                              spef.Pin(f"{PATH_INVERTER}:{inverter.input}", "I", cells[1])])]))
    parts.append((fork, [spef.Net(names[1], [spef.Pin(f"{PATH_INVERTER}:{inverter.output}", "O", cells[1])]
                                  + [spef.Pin(f"{gates[port]}:{gate.input}", "I", cells[2])
                                     for port in fork.receivers])]))
    parts.append((last, [spef.Net(names[2], [spef.Pin(f"{gates[branch]}:{gate.output}", "O", cells[2]),
                                             spef.Pin(f"{PATH_LAST}:{gate.input}", "I", cells[2])])]))
    parts += [output_load(f"out_{name}", f"{name}:{gate.output}", cells[2])
              for name in [name for port, name in gates.items() if port != branch] + [PATH_LAST]]
    return verilog(PATH_MODULE, ["in"], instances), parts, [("in", "I")]


def write_path(folder, kit, cells, nets, branch):
    """path.v and path.spef of the timed path in folder."""
    return _written(folder, PATH_MODULE, *path(kit, cells, nets, branch))
