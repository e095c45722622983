import dataclasses
import gzip
import re
import zlib
from decimal import Decimal, InvalidOperation
from pathlib import Path

from neroma.parasitics.network import GROUND, Element, Network, NetworkError, merge_zero_values, text_of

UNITS = {
    "*T_UNIT": {"NS": Decimal("1e-9"), "PS": Decimal("1e-12")},
    "*C_UNIT": {"PF": Decimal("1e-12"), "FF": Decimal("1e-15")},
    "*R_UNIT": {"OHM": Decimal(1), "KOHM": Decimal(1000)},
    "*L_UNIT": {"HENRY": Decimal(1), "MH": Decimal("1e-3"), "UH": Decimal("1e-6")},
}
HEADER = ("*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW", "*DIVIDER", "*DELIMITER",
          "*BUS_DELIMITER")
SECTIONS = ("CONN", "CAP", "RES", "INDUC")
ATTRIBUTES = {"*C": 2, "*L": 1, "*S": 2, "*D": 1}
DIRECTIONS = ("I", "O", "B")


@dataclasses.dataclass
class Entry:
    """One *CONN line: a design port (*P) or an instance pin (*I)."""

    kind: str
    node: str
    direction: str
    cell: str
    line: int


@dataclasses.dataclass
class Section:
    """A *D_NET as found: its name, stated total and lines, parsed only when the net is read."""

    name: str
    total: float
    line: int
    lines: list


class Spef:
    """The header, name map and net sections of a SPEF file."""

    def __init__(self, text, source):
        self.source = source
        self.names, self.units, self.header, self.nets = {}, {}, {}, {}
        self.delimiter = ":"
        self._scan(text.splitlines())

    def fail(self, line, message):
        raise NetworkError(f"{self.source}:{line}: {message}")

    def _scan(self, lines):
        section, net = None, None
        for number, raw in enumerate(lines, 1):
            text = raw.split("//", 1)[0].strip()
            if not text:
                continue
            words = text.split()
            head = words[0]
            if net is not None:
                if head == "*END":
                    if len(words) != 1:
                        self.fail(number, "*END takes nothing on its line")
                    net = None
                elif head in ("*D_NET", "*D_PNET", "*R_NET", "*R_PNET"):
                    self.fail(number, f"{head} before the *END of the net on line {net.line}")
                else:
                    net.lines.append((number, words))
                continue

            if head in HEADER:
                if self.nets:
                    self.fail(number, f"{head} after the first *D_NET")
                if len(words) < 2:
                    self.fail(number, f"{head} has no value")
                self.header[head] = " ".join(words[1:]).strip('"')
                if head == "*DELIMITER":
                    if len(words[1]) != 1:
                        self.fail(number, "*DELIMITER must be one character")
                    self.delimiter = words[1]
                section = None
            elif head in UNITS:
                self._unit(words, number)
                section = None
            elif head in ("*NAME_MAP", "*PORTS"):
                if len(words) != 1:
                    self.fail(number, f"{head} takes nothing on its line")
                section = head
            elif head == "*D_NET":
                if len(words) != 3:
                    self.fail(number, "*D_NET needs a net and its total capacitance")
                for unit in ("*C_UNIT", "*R_UNIT"):
                    if unit not in self.units:
                        self.fail(number, f"*D_NET before {unit}")
                name = self.name(words[1], number)
                if name in self.nets:
                    self.fail(number, f"net {name} has a second *D_NET (the first is on line {self.nets[name].line})")
                net = self.nets[name] = Section(name, self.value(words[2], "*C_UNIT", number), number, [])
                section = None
            elif section == "*NAME_MAP" and re.fullmatch(r"\*\d+", head):
                if len(words) != 2:
                    self.fail(number, "a *NAME_MAP entry needs an index and a name")
                if head[1:] in self.names:
                    self.fail(number, f"{head} is mapped twice")
                self.names[head[1:]] = unescape(words[1])
            elif section == "*PORTS" and not head.startswith("*") or section == "*PORTS" and head[1:].isdigit():
                if len(words) < 2 or words[1] not in DIRECTIONS:
                    self.fail(number, "a *PORTS entry needs a name and a direction I, O or B")
                self._attributes(words[2:], number)
            else:
                self.fail(number, f"{head} is not part of the SPEF that Neroma reads"
                          if head.startswith("*") else f"cannot read {text!r} here")
        if net is not None:
            self.fail(len(lines), f"the net of line {net.line} has no *END")
        if not self.nets:
            self.fail(len(lines), "no *D_NET")

    def _unit(self, words, number):
        head = words[0]
        if self.nets:
            self.fail(number, f"{head} after the first *D_NET")
        if len(words) != 3:
            self.fail(number, f"{head} needs a multiplier and a unit")
        unit = words[2].upper()
        if unit not in UNITS[head]:
            self.fail(number, f"unknown unit {words[2]!r} in {head} (known: {', '.join(UNITS[head])})")
        try:
            scale = Decimal(words[1])
        except InvalidOperation:
            self.fail(number, f"{words[1]!r} is not a number")
        if not scale.is_finite() or scale <= 0:
            self.fail(number, f"the multiplier {words[1]!r} of {head} must be positive")
        self.units[head] = scale * UNITS[head][unit]

    def value(self, word, unit, number):
        if unit not in self.units:
            self.fail(number, f"a value before {unit}")
        try:
            amount = Decimal(word)
        except InvalidOperation:
            self.fail(number, f"{word!r} is not a number")
        if not amount.is_finite():
            self.fail(number, f"{word!r} is not a finite number")
        if amount < 0:
            self.fail(number, f"the value {word} must not be negative")
        return float(amount * self.units[unit])

    def name(self, token, number):
        if token.startswith("*"):
            if not token[1:].isdigit():
                self.fail(number, f"{token!r} is not a *NAME_MAP index")
            if token[1:] not in self.names:
                self.fail(number, f"{token} is not in the *NAME_MAP")
            return self.names[token[1:]]
        return unescape(token)

    def node(self, token, number):
        """A node's name in the form net:k, instance:pin or port, with mapped names resolved."""
        cut = None
        for position, character in enumerate(token):
            if character == self.delimiter and (position == 0 or token[position - 1] != "\\"):
                cut = position
        if cut is None:
            return self.name(token, number)
        if cut in (0, len(token) - 1):
            self.fail(number, f"{token!r} is not a node name")
        return f"{self.name(token[:cut], number)}:{unescape(token[cut + 1:])}"

    def parse(self, name):
        """The *CONN entries and R, C and L entries of one net, as (kind, id, node, node or None, value, line)."""
        net = self.nets[name]
        conn, entries, section = [], [], None
        for number, words in net.lines:
            head = words[0]
            if head in ("*CONN", "*CAP", "*RES", "*INDUC"):
                if len(words) != 1:
                    self.fail(number, f"{head} takes nothing on its line")
                if section is not None and SECTIONS.index(head[1:]) <= SECTIONS.index(section):
                    self.fail(number, f"{head} out of order in the net of line {net.line}")
                if head == "*INDUC" and "*L_UNIT" not in self.units:
                    self.fail(number, "*INDUC before *L_UNIT")
                section = head[1:]
            elif section == "CONN" and head in ("*P", "*I"):
                if len(words) < 3 or words[2] not in DIRECTIONS:
                    self.fail(number, f"{head} needs a name and a direction I, O or B")
                node = self.node(words[1], number)
                if (head == "*I") != (":" in node):
                    self.fail(number, f"{words[1]!r} is not {'an instance pin' if head == '*I' else 'a port'}")
                if any(entry.node == node for entry in conn):
                    self.fail(number, f"{node} is listed twice in *CONN")
                conn.append(Entry(head[1], node, words[2], self._attributes(words[3:], number), number))
            elif section == "CONN" and head == "*N":
                if len(words) != 5 or words[2] != "*C":
                    self.fail(number, "*N needs a node and *C x y")
            elif section == "CAP" and not head.startswith("*"):
                if len(words) not in (3, 4):
                    self.fail(number, "a *CAP entry needs an id, one or two nodes and a value")
                nodes = [self.node(word, number) for word in words[1:-1]]
                entries.append(("C", head, nodes[0], nodes[1] if len(nodes) == 2 else None,
                                self.value(words[-1], "*C_UNIT", number), number))
            elif section in ("RES", "INDUC") and not head.startswith("*"):
                if len(words) != 4:
                    self.fail(number, f"a *{section} entry needs an id, two nodes and a value")
                entries.append(("R" if section == "RES" else "L", head, self.node(words[1], number),
                                self.node(words[2], number),
                                self.value(words[3], "*R_UNIT" if section == "RES" else "*L_UNIT", number), number))
            elif section is None:
                self.fail(number, f"{head} before *CONN in the net of line {net.line}")
            else:
                self.fail(number, f"{head} is not part of the SPEF that Neroma reads" if head.startswith("*")
                          else f"cannot read {' '.join(words)!r} in *{section}")
        if not conn:
            self.fail(net.line, f"net {name} has no *CONN entry")
        return conn, entries

    def _attributes(self, words, number):
        cell, position = "", 0
        while position < len(words):
            key = words[position]
            if key not in ATTRIBUTES:
                self.fail(number, f"unknown connection attribute {key!r}")
            if position + ATTRIBUTES[key] >= len(words):
                self.fail(number, f"{key} needs {ATTRIBUTES[key]} value{'s' if ATTRIBUTES[key] > 1 else ''}")
            if key == "*D":
                cell = words[position + 1]
            position += 1 + ATTRIBUTES[key]
        return cell


def safe(name):
    """A net's name as SPICE and Verilog take it, every character other than a letter, digit or _ turned into _."""
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def unescape(text):
    return re.sub(r"\\(.)", r"\1", text)


def compressed(path):
    """Whether a file is gzip data, by its .gz suffix or its first two bytes."""
    path = Path(path)
    if path.suffix.lower() == ".gz":
        return True
    with open(path, "rb") as handle:
        return handle.read(2) == b"\x1f\x8b"


def unzipped(path, what):
    """The text of a gzip-compressed parasitics file, decompressed in memory, or an error naming the file."""
    data = Path(path).read_bytes()
    # an empty file decompresses to nothing in Python, so it is refused here as gzip -d refuses it
    if not data:
        raise NetworkError(f"{path}: an empty file, not gzip data")
    try:
        data = gzip.decompress(data)
    except (OSError, EOFError, zlib.error) as error:
        raise NetworkError(f"{path}: cannot decompress ({error})") from None
    try:
        return data.decode()
    except UnicodeDecodeError as error:
        raise NetworkError(f"{path}: not a text {what} once decompressed (byte {error.start} is not UTF-8)") from None


def load(path):
    if Path(path).is_file() and compressed(path):
        return Spef(unzipped(path, "SPEF file"), str(path))
    return Spef(text_of(path, "SPEF file"), str(path))


def nets(path):
    """The names of the nets of a SPEF file, in file order."""
    return list(load(path).nets)


def read(path, names=None, spef=None):
    """The named nets of a SPEF file as one Network, the ports of each net in turn, driver first.

    A coupling capacitor to a net that is not read is grounded at its full value. Between two nets that are read,
    each node pair is kept once, since OpenRCX lists it under both nets.
    """
    spef = spef or load(path)
    if names is None:
        if len(spef.nets) != 1:
            raise NetworkError(f"{spef.source}: {len(spef.nets)} nets in the file, so one must be named")
        names = list(spef.nets)
    if isinstance(names, str):
        names = [names]
    if not names:
        raise NetworkError(f"{spef.source}: no net named")
    for name in names:
        if name not in spef.nets:
            raise NetworkError(f"{spef.source}: no net {name!r} in the file ({len(spef.nets)} nets; "
                               f"`neroma nets {spef.source}` lists them)")
    if len(set(names)) != len(names):
        raise NetworkError(f"{spef.source}: a net is named twice")

    parsed = {name: spef.parse(name) for name in names}
    owner = {}
    for name, (conn, entries) in parsed.items():
        for entry in conn:
            if entry.node in owner:
                raise NetworkError(f"{spef.source}:{entry.line}: {entry.node} is also on net {owner[entry.node]}")
            owner[entry.node] = name

    def own(node, name):
        if owner.get(node) == name:
            return True
        net, _, index = node.rpartition(":")
        return net == name and index.isdigit()

    def whose(node):
        return next((name for name in names if own(node, name)), None)

    elements, ports, port_lines, counts, totals = [], [], {}, [], []
    grounded, coupled = 0, {}
    for name in names:
        conn, entries = parsed[name]
        section = spef.nets[name]
        ports += _ports(spef, name, conn, port_lines)
        counts.append(len(conn))
        summed = 0.0
        for kind, ident, a, b, amount, line in entries:
            where = f"{spef.source}:{line}"
            if kind == "C":
                summed += amount
            if b is None:
                if not own(a, name):
                    raise NetworkError(f"{where}: {a} is not a node of net {name}")
            elif kind in "RL":
                for node in (a, b):
                    if not own(node, name):
                        raise NetworkError(f"{where}: {node} is not a node of net {name}")
            elif not own(a, name) and not own(b, name):
                raise NetworkError(f"{where}: neither {a} nor {b} is a node of net {name}")
            elif not (own(a, name) and own(b, name)):
                inside, outside = (a, b) if own(a, name) else (b, a)
                if whose(outside) is None:
                    a, b = inside, None
                    grounded += 1
                else:
                    pair = frozenset((a, b))
                    if pair in coupled and coupled[pair][0] != name:
                        first_net, first_line, first_amount = coupled[pair]
                        if first_amount != amount:
                            raise NetworkError(f"{spef.source}: the coupling of {a} and {b} is {first_amount:.6g} F "
                                               f"on line {first_line} under {first_net} and {amount:.6g} F on line "
                                               f"{line} under {name}")
                        continue
                    coupled[pair] = (name, line, amount)
            if a == b:
                raise NetworkError(f"{where}: {kind} {ident} has both ends on node {a}")
            elements.append(Element(kind, f"{kind}{len(elements) + 1}", a, GROUND if b is None else b, amount, line))
        totals.append((name, section.total, summed))

    elements, summary = merge_zero_values(elements, ports, spef.source)
    summary.grounded_coupling = grounded
    summary.totals = totals
    network = Network(safe("_".join(names)), elements, ports, spef.source, port_lines, summary, tuple(counts))
    return network.check()


def _ports(spef, name, conn, port_lines):
    """The driver of a net, then its sinks in *CONN order. A bidirectional pin or port is a sink, never the driver."""
    drivers = [entry for entry in conn if entry.direction != "B" and (entry.kind == "I") == (entry.direction == "O")]
    both = [entry for entry in conn if entry.direction == "B"]
    if not drivers and both:
        listed = [f"{'port' if entry.kind == 'P' else 'pin'} {entry.node} (line {entry.line})" for entry in both]
        listed = " and ".join(filter(None, (", ".join(listed[:-1]), listed[-1])))
        spef.fail(both[0].line, f"net {name} has no driver, and its bidirectional {listed} "
                                f"{'is' if len(both) == 1 else 'are'} not taken for its driver")
    if not drivers:
        spef.fail(spef.nets[name].line, f"net {name} has no driver (no *I pin of direction O and no *P port of "
                                        f"direction I)")
    if len(drivers) > 1:
        raise NetworkError(f"{spef.source}: net {name} has {len(drivers)} drivers, on lines "
                           f"{', '.join(str(entry.line) for entry in drivers)}")
    ordered = drivers + [entry for entry in conn if entry is not drivers[0]]
    for entry in ordered:
        port_lines.setdefault(entry.node, []).append(entry.line)
    return [entry.node for entry in ordered]


@dataclasses.dataclass(frozen=True)
class Pin:
    """Where a port of a written net attaches: an instance pin (instance:pin, with its cell) or a design port."""

    name: str
    direction: str
    cell: str = ""


@dataclasses.dataclass
class Net:
    """A net to write: its name and the pin of each port of its group, driver first."""

    name: str
    pins: list


SCALES = {"C": ("FF", 1e15), "R": ("OHM", 1.0), "L": ("HENRY", 1.0)}


def escape(name):
    return re.sub(r"([^A-Za-z0-9_])", r"\\\1", name)


def _token(name):
    instance, colon, pin = name.rpartition(":")
    return f"{escape(instance)}:{escape(pin)}" if colon else escape(name)


def write(path, design, parts, ports=()):
    """SPEF of the nets of each (network, [Net per group of its ports]) part, with internal nodes as NET:k.

    A capacitor between two nets is written under both, as OpenRCX writes it, because OpenSTA gives a net no
    coupling that stands only under the other one.
    """
    listed = []
    for network, written in parts:
        groups = network.groups
        if len(written) != len(groups):
            raise NetworkError(f"{network.name}: {len(written)} net names for {len(groups)} nets")
        island = network.islands()
        net_of_root, names = {}, {}
        for group, net in zip(groups, written):
            if len(net.pins) != len(group):
                raise NetworkError(f"{network.name}: net {net.name} has {len(group)} ports and {len(net.pins)} pins")
            net_of_root[island[group[0]]] = net
            names.update(zip(group, (pin.name for pin in net.pins)))
        counters = {net.name: 0 for net in written}
        entries = {net.name: {"C": [], "R": [], "L": []} for net in written}

        def name(node):
            if node not in names:
                net = net_of_root[island[node]]
                counters[net.name] += 1
                names[node] = f"{net.name}:{counters[net.name]}"
            return names[node]

        for element in network.elements:
            nets = [net_of_root[island[node]] for node in (element.a, element.b) if node != GROUND]
            nodes = " ".join(_token(name(node)) for node in (element.a, element.b) if node != GROUND)
            for owner in dict.fromkeys(net.name for net in nets):
                entries[owner][element.kind].append((nodes, element.value))
        listed += [(net, entries[net.name]) for net in written]

    lines = ['*SPEF "IEEE 1481-1998"', f'*DESIGN "{design}"', '*DATE ""', '*VENDOR "Neroma"', '*PROGRAM "neroma"',
             '*VERSION ""', '*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"', "*DIVIDER /", "*DELIMITER :",
             "*BUS_DELIMITER []", "*T_UNIT 1 PS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", ""]
    if ports:
        lines += ["*PORTS"] + [f"{escape(port)} {direction}" for port, direction in ports] + [""]
    for net, kinds in listed:
        total = sum(value for _, value in kinds["C"])
        lines += [f"*D_NET {escape(net.name)} {format(total * 1e15, '.12g')}", "*CONN"]
        lines += [f"*I {_token(pin.name)} {pin.direction} *D {pin.cell}" if pin.cell else
                  f"*P {escape(pin.name)} {pin.direction}" for pin in net.pins]
        for kind, section in (("C", "*CAP"), ("R", "*RES"), ("L", "*INDUC")):
            if kinds[kind]:
                lines.append(section)
                lines += [f"{index} {nodes} {number(value, kind)}" for index, (nodes, value) in
                          enumerate(kinds[kind], 1)]
        lines += ["*END", ""]
    text = "\n".join(lines)
    if path:
        Path(path).write_text(text)
    return text


def number(value, kind):
    return format(value * SCALES[kind][1], ".15g")
