import collections
import dataclasses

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


@dataclasses.dataclass
class Network:
    """Resistors, capacitors and inductors between named nodes, and the ordered ports where cells attach."""

    name: str
    elements: list
    ports: list
    source: str = ""
    port_lines: dict = dataclasses.field(default_factory=dict)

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

        # conductive islands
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

        # ports of one net
        groups = collections.defaultdict(list)
        for port in self.ports:
            groups[root(port)].append(port)
        if len(groups) > 1:
            first, second = [ports[0] for ports in groups.values()][:2]
            lines = [str(line) for port in (first, second) for line in self.port_lines.get(port, [])]
            raise NetworkError(f"{self.source}: ports {first} and {second} have no resistor path between them"
                               + (f", lines {', '.join(lines)}" if lines else ""))
        return self
