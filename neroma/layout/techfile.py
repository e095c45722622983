import dataclasses
import re
from pathlib import Path

INCLUDE_DEPTH = 8


class TechError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Line:
    where: str
    tokens: tuple


@dataclasses.dataclass(frozen=True)
class Sheet:
    """The resist line of a layer in one extraction style."""
    milliohms: int
    index: int        # resist class, counted in the order Magic numbers them
    classes: int      # resist classes of the style
    where: str        # file and line of the resist line

    @property
    def ohms(self):
        return self.milliohms / 1000


@dataclasses.dataclass(frozen=True)
class Sidewall:
    """A sidewall line that couples two facing edges of a layer in one extraction style."""
    attofarads: float  # aF per um of facing edge at 1 um separation
    offset: float      # um added to the separation
    where: str         # file and line of the sidewall line

    def per_length(self, spacing):
        """Coupling in aF per um of facing edge between edges spacing um apart."""
        return self.attofarads / (spacing + self.offset)


def _tokens(text, where):
    """Magic's token rules: blanks separate, a leading double quote runs to the next one, a backslash escapes."""
    tokens = []
    position = 0
    steps = _steps(text, where)
    while True:
        next(steps)
        while position < len(text) and text[position].isspace():
            next(steps)
            position += 1
        if position == len(text):
            return tokens
        quoted = text[position] == '"'
        if quoted:
            position += 1
        token = []
        while position < len(text):
            next(steps)
            char = text[position]
            if (quoted and char == '"') or (not quoted and char.isspace()):
                position += 1
                break
            if char == "\\":
                position += 1
                if position == len(text):
                    break
                char = text[position]
            token.append(char)
            position += 1
        tokens.append("".join(token))


def _steps(text, where):
    """The loop steps that a scan of text may take, and a TechError at the first one past them.

    Every step of the inner loops consumes a character, and every step of the outer
    loop but the last starts a token of one character or more, so a line of n characters
    takes 2 n + 1 steps at most. A step that does not move on would otherwise loop for ever.
    """
    limit = 2 * len(text) + 1
    yield from range(limit)
    raise TechError(f"{where}: the line was not split into tokens within {limit} steps (length {len(text)})")


def _lines(path, folder, depth=0):
    try:
        text = path.read_text(errors="strict")
    except (OSError, UnicodeDecodeError) as error:
        raise TechError(f"cannot read technology file {path}: {error}") from None
    pending, start = None, None
    for number, raw in enumerate(text.splitlines(), 1):
        if raw.lstrip().startswith("#"):
            continue
        if pending is None:
            pending, start = "", number
        pending += raw.rstrip("\r")
        if pending.endswith("\\"):
            pending = pending[:-1]
            continue
        text_line, pending = pending, None
        where = f"{path}:{start}"
        tokens = tuple(_tokens(text_line, where))
        if not tokens:
            continue
        if tokens[0] == "include" and len(tokens) > 1:
            if depth >= INCLUDE_DEPTH:
                raise TechError(f"{where}: includes nested deeper than {INCLUDE_DEPTH}")
            name = tokens[1] if tokens[1].endswith(".tech") else tokens[1] + ".tech"
            yield from _lines(folder / name, folder, depth + 1)
            continue
        yield Line(where, tokens)
    if pending is not None:
        raise TechError(f"{path}:{start}: the last line ends in a backslash")


def _names(token):
    return [name.lstrip("*") for name in token.split(",") if name]


class Tech:
    def __init__(self, path):
        self.path = Path(path)
        sections, current = {}, None
        for line in _lines(self.path, self.path.parent):
            if current is None:
                if len(line.tokens) != 1:
                    raise TechError(f"{line.where}: expected a section name, found {' '.join(line.tokens)!r}")
                current = sections.setdefault(line.tokens[0], [])
            elif line.tokens == ("end",):
                current = None
            else:
                current.append(line)
        if current is not None:
            raise TechError(f"{self.path}: the last section has no end line")
        for needed in ("planes", "types", "extract"):
            if needed not in sections:
                raise TechError(f"{self.path}: no {needed} section")

        self.planes = {}
        for line in sections["planes"]:
            names = _names(line.tokens[0])
            for name in names:
                self.planes[name] = names[0]
        self.types, self.home = {}, {}
        for line in sections["types"]:
            if len(line.tokens) != 2:
                raise TechError(f"{line.where}: a type line needs a plane and its names")
            plane = self.planes.get(line.tokens[0].lstrip("-"))
            names = _names(line.tokens[1])
            if plane is None or not names:
                raise TechError(f"{line.where}: cannot read type line {' '.join(line.tokens)!r}")
            for name in names:
                self.types[name] = names[0]
            self.home[names[0]] = plane
        self.contacts = {self.types.get(line.tokens[0], line.tokens[0])
                         for line in sections.get("contact", []) if line.tokens[0] != "stackable"}
        self.aliases = {}
        for line in sections.get("aliases", []):
            if len(line.tokens) != 2:
                raise TechError(f"{line.where}: an alias line needs a name and a type list")
            self.aliases[line.tokens[0]] = line.tokens[1]
        self.extract = sections["extract"]

    def holds(self, types, layer, aliases=()):
        """Whether the type list (Magic's DBTechNameMask syntax) holds layer, a type that is no contact."""
        for item in self._items(types):
            negate = item.startswith("~")
            item = item[1:] if negate else item
            if item.startswith("("):
                close = _closing(item)
                if close is None:
                    raise TechError(f"unmatched parenthesis in type list {types!r}")
                found = self.holds(item[1:close], layer, aliases)
                rest = item[close + 1:]
            else:
                name, slash, plane = item.partition("/")
                found = self._name_holds(name, layer, aliases)
                rest = slash + plane
            if negate:
                found = not found
            if rest:
                if not rest.startswith("/") or rest[1:] not in self.planes:
                    raise TechError(f"cannot read {rest!r} in type list {types!r}")
                found = found and self.home[layer] == self.planes[rest[1:]]
            if found:
                return True
        return False

    def _name_holds(self, name, layer, aliases):
        if name in self.aliases:
            if name in aliases:
                raise TechError(f"alias {name} refers to itself")
            return self.holds(self.aliases[name], layer, aliases + (name,))
        # '*x' adds the contacts that have x as a residue; layer is no contact
        return self.types.get(name.lstrip("*")) == layer

    @staticmethod
    def _items(types):
        items, depth, start = [], 0, 0
        for position, char in enumerate(types):
            depth += {"(": 1, ")": -1}.get(char, 0)
            if char == "," and depth == 0:
                items.append(types[start:position])
                start = position + 1
        items.append(types[start:])
        return [item for item in items if item and item != "0"]

    def style_lines(self, style):
        """The extract lines that Magic reads for style, after its variants lines."""
        lines, inside, active, seen, variant = [], False, False, False, ""
        for line in self.extract:
            keyword = line.tokens[0]
            if keyword == "style":
                inside = style in _style_names(line)
                active, seen = inside, seen or inside
                if inside:
                    variant = style[len(line.tokens[1]):]
            elif not inside:
                continue
            elif keyword == "variants":
                if len(line.tokens) != 2 or not all(line.tokens[1].split(",")):
                    raise TechError(f"{line.where}: cannot read variants line {' '.join(line.tokens)!r}")
                active = any(name == "*" or name == variant for name in line.tokens[1].split(","))
            elif active:
                lines.append(line)
        if not seen:
            raise TechError(f"{self.path}: the extract section has no style {style}")
        return lines


def _closing(item):
    depth = 0
    for position, char in enumerate(item):
        depth += {"(": 1, ")": -1}.get(char, 0)
        if depth == 0:
            return position
    return None


def _style_names(line):
    tokens = line.tokens
    if len(tokens) == 2:
        return [tokens[1]]
    if len(tokens) == 4 and tokens[2] == "variants" and all(tokens[3].split(",")):
        return [tokens[1] + variant for variant in tokens[3].split(",")]
    raise TechError(f"{line.where}: cannot read style line {' '.join(tokens)!r}")


def sheet_resistance(path, style, layer):
    """The resist line of layer in extraction style (such as 'ngspice()') of the technology file at path."""
    tech = Tech(path)
    kind = tech.types.get(layer)
    if kind is None:
        raise TechError(f"{path}: layer {layer} is not a type of the technology")
    if kind in tech.contacts:
        raise TechError(f"{path}: layer {layer} is a contact, and only wire layers have a sheet resistance here")
    index, found = 0, None
    for line in tech.style_lines(style):
        if line.tokens[0] != "resist":
            continue
        tokens = line.tokens
        if len(tokens) not in (3, 4):
            raise TechError(f"{line.where}: a resist line needs types, milliohms per square and an optional"
                            f" corner fraction, found {' '.join(tokens)!r}")
        try:
            holds = tech.holds(tokens[1], kind)
            if len(tokens) == 4:
                float(tokens[3])
        except (TechError, ValueError) as error:
            raise TechError(f"{line.where}: cannot read resist line {' '.join(tokens)!r}: {error}") from None
        if tokens[2] == "None":
            # Magic drops these types from extraction and opens no resist class
            if holds:
                raise TechError(f"{line.where}: style {style} extracts no resistance for layer {layer}")
            continue
        if not re.fullmatch(r"\d+", tokens[2]):
            raise TechError(f"{line.where}: resist value {tokens[2]!r} is not a whole number of milliohms per"
                            f" square")
        if holds:
            found = (int(tokens[2]), index, line.where)
        index += 1
    if found is None:
        raise TechError(f"{path}: style {style} has no resist value for layer {layer}")
    milliohms, position, where = found
    return Sheet(milliohms, position, index, where)


def sidewalls(path, style, layer):
    """The defaultsidewall and sidewall lines of style that couple an edge of layer to a facing edge of layer.

    Magic adds up every line that matches, so all of them are returned. Values
    are read as microns, and a style in lambda units is refused.
    """
    tech = Tech(path)
    kind = tech.types.get(layer)
    if kind is None:
        raise TechError(f"{path}: layer {layer} is not a type of the technology")
    lines = tech.style_lines(style)
    units = [line for line in lines if line.tokens[0] == "units"]
    if not units or units[-1].tokens[1:] != ("microns",):
        where = units[-1].where if units else str(path)
        raise TechError(f"{where}: style {style} does not give its capacitance in microns")

    found = []
    for line in lines:
        keyword, tokens = line.tokens[0], line.tokens
        if keyword == "defaultsidewall" and len(tokens) in (4, 5):
            types, values = (tokens[1],), tokens[3:]
            if tokens[2] not in tech.planes:
                raise TechError(f"{line.where}: unknown plane {tokens[2]!r} in {' '.join(tokens)!r}")
            plane = tech.planes[tokens[2]]
        elif keyword == "sidewall" and len(tokens) in (6, 7):
            types, values, plane = (tokens[1], tokens[4]), tokens[5:], None
        elif keyword in ("defaultsidewall", "sidewall"):
            raise TechError(f"{line.where}: cannot read {keyword} line {' '.join(tokens)!r}")
        else:
            continue
        try:
            holds = all(tech.holds(names, kind) for names in types)
            attofarads = float(values[0])
            offset = float(values[1]) if len(values) == 2 else 0.0
        except (TechError, ValueError) as error:
            raise TechError(f"{line.where}: cannot read {keyword} line {' '.join(tokens)!r}: {error}") from None
        if holds and (plane is None or tech.home[kind] == plane):
            found.append(Sidewall(attofarads, offset, line.where))
    if not found:
        raise TechError(f"{path}: style {style} has no sidewall line for {layer} facing {layer}")
    return tuple(found)
