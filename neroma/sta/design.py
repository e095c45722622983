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


def stage(kit, driver, receiver, network, names, drivers):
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
    nets, index = [], 0
    for (instance, _), group, name in zip(drivers, network.groups, names):
        pins = [spef.Pin(f"{instance}:{driving.output}", "O", driver)]
        for _ in group[1:]:
            index += 1
            pins.append(spef.Pin(f"r{index}:{receiving.input}", "I", receiver))
            instances.append(Instance(f"r{index}", receiver, {receiving.input: name,
                                                              receiving.output: f"out{index}"}))
            load = Network(f"out{index}", [Element("C", "C1", "pin", GROUND, RECEIVER_LOAD)], ["pin"])
            parts.append((load, [spef.Net(f"out{index}", [spef.Pin(f"r{index}:{receiving.output}", "O",
                                                                   receiver)])]))
        nets.append(spef.Net(name, pins))
    parts.insert(len(drivers), (network, nets))
    inputs = [port for _, port in drivers]
    return verilog(MODULE, inputs, instances), parts, [(port, "I") for port in inputs]


def write(folder, kit, driver, receiver, network, names, drivers):
    """stage.v and stage.spef of a played-back network in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text, parts, ports = stage(kit, driver, receiver, network, names, drivers)
    (folder / f"{MODULE}.v").write_text(text)
    spef.write(folder / f"{MODULE}.spef", MODULE, parts, ports)
    return folder / f"{MODULE}.v", folder / f"{MODULE}.spef"
