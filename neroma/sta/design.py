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
        wire = Network(port, [Element("R", "R1", "port", "pin", INPUT_WIRE)], ["port", "pin"])
        parts.append((wire, [spef.Net(port, [spef.Pin(port, "I"), spef.Pin(f"{instance}:{driving.input}", "I",
                                                                                   driver)])]))
    nets, numbered = [], receivers(network)
    for (instance, _), group, name in zip(drivers, network.groups, names):
        connected = [spef.Pin(f"{instance}:{driving.output}", "O", driver)]
        for port in group[1:]:
            index = numbered[port][1:]
            connected.append(spef.Pin(f"r{index}:{receiving.input}", "I", receiver))
            instances.append(Instance(f"r{index}", receiver, {receiving.input: name,
                                                              receiving.output: f"out{index}"}))
            load = Network(f"out{index}", [Element("C", "C1", "pin", GROUND, RECEIVER_LOAD)], ["pin"])
            parts.append((load, [spef.Net(f"out{index}", [spef.Pin(f"r{index}:{receiving.output}", "O",
                                                                   receiver)])]))
        nets.append(spef.Net(name, connected))
    parts.insert(len(drivers), (network, nets))
    inputs = [port for _, port in drivers]
    return verilog(module, inputs, instances), parts, [(port, "I") for port in inputs]


def write(folder, kit, driver, receiver, network, names, drivers, module=MODULE):
    """MODULE.v and MODULE.spef of a played-back network in folder, the module and the SPEF's design so named."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text, parts, ports = stage(kit, driver, receiver, network, names, drivers, module)
    (folder / f"{module}.v").write_text(text)
    spef.write(folder / f"{module}.spef", module, parts, ports)
    return folder / f"{module}.v", folder / f"{module}.spef"
