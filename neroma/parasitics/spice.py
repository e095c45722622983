import re
from pathlib import Path

from neroma.parasitics.network import GROUND, Element, Network, NetworkError, merge_zero_values, text_of

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?([a-z]*)", re.I)
UNITS = {"R": ("ohm", "ohms", ""), "C": ("f", ""), "L": ("h", "")}
GROUNDS = {"0", "gnd", "gnd!"}
SAFE = re.compile(r"[A-Za-z0-9_]+")


def value(word, kind, where):
    match = NUMBER.fullmatch(word)
    if not match:
        raise NetworkError(f"{where}: {word!r} is not a number")
    number, scale, unit = match.groups()
    if unit.lower() not in UNITS[kind]:
        raise NetworkError(f"{where}: unknown unit {unit!r} in {word!r}")
    return float(number) * SCALES.get((scale or "").lower(), 1.0)


def _cards(text):
    """(line number, words) of each card, with continuation lines joined."""
    cards = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$")[0].split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise NetworkError(f"line {number}: a continuation line with nothing before it")
            cards[-1][1].extend(line[1:].split())
            continue
        cards.append((number, line.split()))
    return cards


def _node(word):
    return GROUND if word.lower() in GROUNDS else word


def parse(text, source="<text>", ports=None, name=None, nets=()):
    """A Network from R, C and L cards, in or out of one .subckt whose pins are the ports.

    nets gives the number of ports of each net in turn, driver first, where the netlist holds more than one
    (a bus: (2, 2)).
    """
    elements, pins, subckt, ended, pin_line, names = [], None, None, False, 0, {}
    for number, words in _cards(text):
        where = f"{source}:{number}"
        head = words[0].lower()
        if head == ".subckt":
            if subckt is not None:
                raise NetworkError(f"{where}: a second .subckt; one net per file")
            if len(words) < 3:
                raise NetworkError(f"{where}: .subckt needs a name and its pins")
            subckt, pins, pin_line = words[1], [_node(word) for word in words[2:]], number
            continue
        if head == ".ends":
            if subckt is None or ended:
                raise NetworkError(f"{where}: .ends without its .subckt")
            ended = True
            continue
        if head == ".end":
            break
        if ended:
            raise NetworkError(f"{where}: a card after .ends")
        kind = head[0].upper()
        if kind not in UNITS or head.startswith("."):
            raise NetworkError(f"{where}: {words[0]!r} is not an R, C or L card")
        if len(words) < 4:
            raise NetworkError(f"{where}: {words[0]} needs two nodes and a value")
        word = words[3]
        if "=" in word:
            key, _, word = word.partition("=")
            if key.lower() != kind.lower():
                raise NetworkError(f"{where}: {words[3]!r} is not the value of a {kind} card")
        extra = [extra for extra in words[4:] if not re.fullmatch(r"(?i)(m|tc1|tc2|w|l)=\S+", extra)]
        if extra:
            raise NetworkError(f"{where}: unexpected {extra[0]!r} on {words[0]}")
        a, b = _node(words[1]), _node(words[2])
        amount = value(word, kind, where)
        if amount < 0:
            raise NetworkError(f"{where}: {words[0]} has a value of {amount:g}, which must not be negative")
        if a == b:
            raise NetworkError(f"{where}: {words[0]} has both ends on node {a}")
        if words[0].lower() in names:
            raise NetworkError(f"{where}: {words[0]} is named twice (first on line {names[words[0].lower()]})")
        names[words[0].lower()] = number
        elements.append(Element(kind, words[0], a, b, amount, number))
    if subckt is not None and not ended:
        raise NetworkError(f"{source}: .subckt {subckt} has no .ends")
    if not elements:
        raise NetworkError(f"{source}: no R, C or L card")

    if ports is None:
        if pins is None:
            raise NetworkError(f"{source}: no .subckt pins and no ports given")
        ports = pins
    ports = [_node(port) for port in ports]
    lines = {}
    for port in ports:
        lines.setdefault(port, []).append(pin_line if pins and port in pins else 0)
    known = {node for element in elements for node in (element.a, element.b)}
    for port in ports:
        if port not in known:
            raise NetworkError(f"{source}: port {port} touches no element")
    port_lines = {port: [line for line in numbers if line] for port, numbers in lines.items()}
    elements, summary = merge_zero_values(elements, ports, source)
    network = Network(name or subckt or Path(source).stem, elements, ports, source, port_lines, summary, tuple(nets))
    return network.check()


def read(path, ports=None, nets=()):
    return parse(text_of(path, "netlist"), str(path), ports, nets=nets)


def safe_names(nodes):
    """A SPICE name for each node: the node's own where it holds only letters, digits and _, else one with every
    other character turned into _ and a number added where two would meet."""
    names, taken = {}, {node.lower() for node in nodes if SAFE.fullmatch(node)}
    for node in nodes:
        if SAFE.fullmatch(node) or node == GROUND:
            names[node] = node
            continue
        base = re.sub(r"[^A-Za-z0-9_]", "_", node)
        name, count = base, 1
        while name.lower() in taken or name.lower() in GROUNDS:
            count += 1
            name = f"{base}_{count}"
        taken.add(name.lower())
        names[node] = name
    return names


def write(network, path=None, header=()):
    """The network as a .subckt, the form that read() and ngspice take, with node names that SPICE takes."""
    names = safe_names([*network.ports, *(node for element in network.elements for node in (element.a, element.b))])
    lines = [f"* {line}" for line in header]
    lines.append(f".subckt {network.name} {' '.join(names[port] for port in network.ports)}")
    for element in network.elements:
        lines.append(f"{element.name} {names[element.a]} {names[element.b]} {element.value:.12e}")
    lines.append(f".ends {network.name}")
    text = "\n".join(lines) + "\n"
    if path:
        Path(path).write_text(text)
    return text
