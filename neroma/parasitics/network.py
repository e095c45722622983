import collections
import dataclasses
from pathlib import Path

GROUND = "0"


class NetworkError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Element:
    kind: str
    name: str
    a: str
    b: str
    value: float
    line: int = 0


def difference(stated, summed):
    """How far a stated total is from the sum of the capacitors, as the summary gives it."""
    if abs(stated - summed) <= 1e-12 * abs(summed):
        return "equal to its capacitors"
    if not summed:
        return f"its capacitors {summed * 1e15:.6g} fF"
    return f"{(stated - summed) / summed * 100:+.2g} % from its capacitors"


@dataclasses.dataclass
class Summary:
    """What the reader kept and what it took out of the cards as written."""

    zero_capacitors: int = 0
    zero_resistors: int = 0
    zero_inductors: int = 0
    shorted: int = 0
    grounded_coupling: int = 0
    # (net, *D_NET total, sum of its capacitors) of each net read from SPEF
    totals: list = dataclasses.field(default_factory=list)

    def describe(self, network):
        kept = ", ".join(f"{len(network.of_kind(kind))} {kind}" for kind in "RCL")
        removed = [(self.zero_capacitors, "zero-valued C dropped"), (self.zero_resistors, "zero-ohm R joined"),
                   (self.zero_inductors, "zero-henry L joined"), (self.shorted, "elements across joined nodes dropped"),
                   (self.grounded_coupling, "coupling C to other nets grounded")]
        said = "; ".join([f"{count} {what}" for count, what in removed if count] +
                         [f"{net} *D_NET total {stated * 1e15:.6g} fF, {difference(stated, summed)}"
                          for net, stated, summed in self.totals])
        return f"{network.name}: {len(network.ports)} ports, {len(network.nodes)} nodes, {kept}" + (f"; {said}" if said else "")


@dataclasses.dataclass
class Network:
    """Resistors, capacitors and inductors between named nodes, and the ordered ports where cells attach."""

    name: str
    elements: list
    ports: list
    source: str = ""
    port_lines: dict = dataclasses.field(default_factory=dict)
    summary: Summary = dataclasses.field(default_factory=Summary)
    # ports of each net in turn, its driver first; empty for a single net
    nets: tuple = ()

    def describe(self):
        return self.summary.describe(self)

    @property
    def groups(self):
        """The ports of each net, driver first: one group for a single net, the aggressor's and the victim's for
        a bus."""
        counts = self.nets or (len(self.ports),)
        groups, start = [], 0
        for count in counts:
            groups.append(list(self.ports[start:start + count]))
            start += count
        return groups

    @property
    def drivers(self):
        return [group[0] for group in self.groups]

    @property
    def receivers(self):
        return [port for group in self.groups for port in group[1:]]

    def islands(self):
        """The node that stands for each node's conductive island (R and L paths), ground its own."""
        parent = {node: node for node in self.nodes}
        parent[GROUND] = GROUND

        def root(node):
            while parent[node] != node:
                parent[node] = parent[parent[node]]
                node = parent[node]
            return node

        for element in self.elements:
            if element.kind in "RL":
                parent[root(element.a)] = root(element.b)
        return {node: root(node) for node in parent}

    @property
    def nodes(self):
        seen = dict.fromkeys(self.ports)
        for element in self.elements:
            seen.update(dict.fromkeys(node for node in (element.a, element.b) if node != GROUND))
        return list(seen)

    def of_kind(self, kind):
        return [element for element in self.elements if element.kind == kind]

    def total_capacitance(self):
        return sum(element.value for element in self.of_kind("C"))

    def total_resistance(self):
        return sum(element.value for element in self.of_kind("R"))

    def where(self, element):
        return f"{self.source}:{element.line}" if element.line else f"{self.source}: {element.name}"

    def check(self):
        """Reject what would make G singular or the net meaningless, naming the lines at fault."""
        if not self.ports:
            raise NetworkError(f"{self.source}: the network has no ports")
        if len(set(self.ports)) != len(self.ports):
            twice = [port for port, count in collections.Counter(self.ports).items() if count > 1]
            lines = sorted({line for port in twice for line in self.port_lines.get(port, [])})
            raise NetworkError(f"{self.source}: two ports on one node ({', '.join(twice)})"
                               + (f", lines {', '.join(map(str, lines))}" if lines else ""))
        if GROUND in self.ports:
            raise NetworkError(f"{self.source}: a port is on ground")
        if self.nets and (sum(self.nets) != len(self.ports) or min(self.nets) < 1):
            raise NetworkError(f"{self.source}: nets of {'+'.join(map(str, self.nets))} ports do not share out the "
                               f"{len(self.ports)} ports")

        # conductive islands
        island = self.islands()
        root = island.__getitem__

        # dangling nodes
        touches = collections.Counter(node for element in self.elements for node in (element.a, element.b))
        for element in self.elements:
            for node in (element.a, element.b):
                if node != GROUND and node not in self.ports and touches[node] == 1:
                    raise NetworkError(f"{self.where(element)}: node {node} is dangling (only {element.name} reaches it)")

        # floating subnetworks
        anchored = {root(port) for port in self.ports} | {root(GROUND)}
        loose = [node for node in self.nodes if root(node) not in anchored]
        if loose:
            lines = sorted({element.line for element in self.elements if element.a in loose or element.b in loose})
            raise NetworkError(f"{self.source}: node {loose[0]} has no resistor or inductor path to a port or to ground "
                               f"(floating, {len(loose)} nodes), lines {', '.join(map(str, lines[:12]))}")

        # ports of one net, and nets apart
        held = {}
        for group in self.groups:
            for port in group[1:]:
                if root(port) != root(group[0]):
                    hint = "" if self.nets else " (a netlist of several nets, such as a bus, names its nets' ports)"
                    raise NetworkError(f"{self.source}: ports {group[0]} and {port} have no resistor path between "
                                       f"them" + self._lines(group[0], port) + hint)
            if root(group[0]) in held:
                other = held[root(group[0])]
                raise NetworkError(f"{self.source}: ports {other} and {group[0]} drive separate nets but a resistor "
                                   f"path joins them" + self._lines(other, group[0]))
            held[root(group[0])] = group[0]
        return self

    def _lines(self, *ports):
        lines = [str(line) for port in ports for line in self.port_lines.get(port, [])]
        return f", lines {', '.join(lines)}" if lines else ""


def text_of(path, what):
    """The text of a parasitics file, or an error naming the file."""
    path = Path(path)
    if not path.is_file():
        raise NetworkError(f"{path}: no such file")
    try:
        return path.read_text()
    except UnicodeDecodeError as error:
        raise NetworkError(f"{path}: not a text {what} (byte {error.start} is not UTF-8)") from None


def merge_zero_values(elements, ports, source=""):
    """Drop zero-valued capacitors and join the two nodes of every zero-ohm resistor or zero-henry inductor.

    A joined group keeps the name of its port, or ground, or else of its first node. ngspice would turn a
    0 ohm card into 1e-12 ohm, which makes G needlessly stiff, so the merged network is the one written.
    """
    summary = Summary()
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    shorts = [element for element in elements if element.kind in "RL" and element.value == 0]
    for element in shorts:
        parent[root(element.b)] = root(element.a)

    groups = collections.defaultdict(list)
    for element in elements:
        for node in (element.a, element.b):
            if node in parent and node not in groups[root(node)]:
                groups[root(node)].append(node)
    rename = {}
    for members in groups.values():
        lines = sorted(element.line for element in shorts if root(element.a) == root(members[0]))
        where = f"zero-value cards on lines {', '.join(map(str, lines))}"
        held = [node for node in ports if node in members]
        if len(held) > 1:
            raise NetworkError(f"{source}: ports {' and '.join(held)} are joined into one node by {where}")
        if held and GROUND in members:
            raise NetworkError(f"{source}: port {held[0]} is joined to ground by {where}")
        keep = GROUND if GROUND in members else held[0] if held else members[0]
        rename.update((node, keep) for node in members)

    kept = []
    for element in elements:
        if element.value == 0:
            if element.kind == "C":
                summary.zero_capacitors += 1
            elif element.kind == "R":
                summary.zero_resistors += 1
            else:
                summary.zero_inductors += 1
            continue
        a, b = rename.get(element.a, element.a), rename.get(element.b, element.b)
        if a == b:
            summary.shorted += 1
            continue
        kept.append(element if (a, b) == (element.a, element.b) else dataclasses.replace(element, a=a, b=b))

    touched = {node for element in kept for node in (element.a, element.b)}
    for port in ports:
        if port not in touched:
            raise NetworkError(f"{source}: port {port} touches no element once zero values are taken out")
    return kept, summary
