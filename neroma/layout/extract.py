import argparse
import dataclasses
import math
import os
import re
import shlex
import subprocess
import sys
import time
from pathlib import Path

from neroma.layout import techfile

HERE = Path(__file__).parent
SEGMENT_LENGTH = 10.0
# extraction variant and the Magic style that gives it, alike on both kits
STYLES = {"nominal": "ngspice()", "hrhc": "ngspice(hrhc)", "lrlc": "ngspice(lrlc)"}
VARIANTS = tuple(STYLES)
STYLE_LINE = re.compile(r"\* extraction style (\S+) variant (\S+)")
# Magic writes a node's lumped resistance in whole ohms (rscale 1000 milliohms),
# so it lies within half an ohm of sheet resistance times squares.
RESISTANCE_UNIT = 1000
ROUNDING = 0.5
FLOAT_MARGIN = 1e-9
EXT_RECORDS = {"timestamp", "version", "tech", "style", "scale", "resistclasses",
               "node", "substrate", "equiv", "port", "cap"}


class ExtractError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Ext:
    tech: str
    style: str
    nodes: dict
    resistclasses: tuple = ()   # milliohms per square of each resist class, in Magic's order
    rscale: float = RESISTANCE_UNIT
    couplings: dict = dataclasses.field(default_factory=dict)   # (node, node) to F, in Magic's order
    lines: dict = dataclasses.field(default_factory=dict)       # node or node pair to "file:line"


@dataclasses.dataclass(frozen=True)
class Coupling:
    first: str
    second: str
    capacitance: float
    spacing: float    # um from edge to edge


@dataclasses.dataclass(frozen=True)
class Piece:
    name: str
    layer: str
    start: tuple
    end: tuple
    width: float
    resistance: float
    capacitance: float
    sheet: float      # ohm per square of the layer, from the kit's technology file
    cell: str = ""    # .ext file of the cell that the piece shares with other wires

    @property
    def length(self):
        return abs(self.end[0] - self.start[0]) + abs(self.end[1] - self.start[1])

    @property
    def squares(self):
        return self.length / self.width

    @property
    def expected(self):
        return self.sheet * self.squares

    @property
    def segments(self):
        return max(1, math.ceil(self.length / SEGMENT_LENGTH - 1e-9))


def _number(token, where, what):
    try:
        value = float(token)
    except ValueError:
        raise ExtractError(f"{where}: {what} {token!r} is not a number") from None
    if not math.isfinite(value):
        raise ExtractError(f"{where}: {what} {token!r} is not finite")
    return value


def parse_ext(text, source):
    """Lumped R (ohm) and C to ground (F) of every node in a Magic .ext file, and the coupling C (F) between nodes."""
    tech = style = scale = None
    resistclasses = ()
    nodes, couplings, lines = {}, {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{source}:{number}"
        try:
            fields = shlex.split(line)
        except ValueError as error:
            raise ExtractError(f"{where}: {error}") from None
        if not fields:
            continue
        record = fields[0]
        if record not in EXT_RECORDS:
            raise ExtractError(f"{where}: unexpected record {record!r} for a bare wire")
        if record == "tech":
            tech = fields[1] if len(fields) == 2 else None
        elif record == "style":
            style = fields[1] if len(fields) == 2 else None
        elif record == "scale":
            if len(fields) != 4:
                raise ExtractError(f"{where}: scale needs three values")
            scale = [_number(token, where, "scale") for token in fields[1:]]
        elif record == "resistclasses":
            resistclasses = tuple(_number(token, where, "resist class") for token in fields[1:])
        elif record == "node":
            if scale is None:
                raise ExtractError(f"{where}: node before the scale line")
            if len(fields) < 7:
                raise ExtractError(f"{where}: node record is cut short")
            resistance = _number(fields[2], where, "node resistance")
            capacitance = _number(fields[3], where, "node capacitance")
            if resistance <= 0 or capacitance <= 0:
                raise ExtractError(f"{where}: node {fields[1]} has no resistance or capacitance")
            # rscale is in milliohm, cscale in attofarad
            nodes[fields[1]] = (resistance * scale[0] * 1e-3, capacitance * scale[1] * 1e-18)
            lines[fields[1]] = where
        elif record == "cap":
            if scale is None:
                raise ExtractError(f"{where}: cap before the scale line")
            if len(fields) != 4:
                raise ExtractError(f"{where}: a cap record needs two nodes and a value, found {line.strip()!r}")
            first, second = fields[1:3]
            value = _number(fields[3], where, "coupling capacitance")
            if value <= 0:
                raise ExtractError(f"{where}: coupling capacitance {fields[3]} between {first} and {second} is not"
                                   f" positive")
            if first == second:
                raise ExtractError(f"{where}: cap record couples node {first} to itself")
            for pair in ((first, second), (second, first)):
                if pair in couplings:
                    raise ExtractError(f"{where}: a second cap record between {first} and {second}"
                                       f" (first at {lines[pair]})")
            couplings[first, second] = value * scale[1] * 1e-18
            lines[first, second] = where
    if tech is None or style is None or scale is None:
        raise ExtractError(f"{source}: tech, style or scale line missing or malformed")
    for pair in couplings:
        for name in pair:
            if name not in nodes:
                raise ExtractError(f"{lines[pair]}: cap record couples {name}, which is no node of the file")
    return Ext(tech, style, nodes, resistclasses, scale[0], couplings, lines)


def cell_couplings(ext, source, members):
    """The cap records of ext between the wires of a shared cell, each wire coupled to at least one other.

    A wire without a record would leave the bus uncoupled, so its node line is named.
    """
    found = [(first, second, value) for (first, second), value in ext.couplings.items()
             if first in members and second in members]
    for name in members:
        if not any(name in (first, second) for first, second, _ in found):
            where = ext.lines.get(name, str(source))
            others = ", ".join(other for other in members if other != name)
            raise ExtractError(f"{where}: node {name} shares its cell with {others}, but no cap record couples it"
                               f" to them")
    return found


def read_variant(text, source):
    """The extraction variant that the header line of an extracted netlist names."""
    found = [line for line in text.splitlines() if line.startswith("* extraction style")]
    if not found:
        raise ExtractError(f"{source}: no '* extraction style STYLE variant VARIANT' line")
    if len(found) > 1:
        raise ExtractError(f"{source}: {len(found)} extraction style lines, expected one")
    match = STYLE_LINE.fullmatch(found[0])
    if match is None:
        raise ExtractError(f"{source}: cannot read {found[0]!r}")
    style, variant = match.groups()
    if variant not in STYLES:
        raise ExtractError(f"{source}: unknown extraction variant {variant!r}, expected one of {', '.join(VARIANTS)}")
    if style != STYLES[variant]:
        raise ExtractError(f"{source}: variant {variant} is extracted with style {STYLES[variant]}, not {style}")
    return variant


def netlist_name(net, variant):
    return f"{net}.spice" if variant == "nominal" else f"{net}.{variant}.spice"


def read_manifest(path):
    tech = version = style = None
    entries, cells = [], {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        where = f"{path}:{number}"
        fields = line.split()
        if fields[:1] == ["tech"] and len(fields) == 2:
            tech = fields[1]
        elif fields[:1] == ["techversion"] and len(fields) == 2:
            version = fields[1]
        elif fields[:1] == ["style"] and len(fields) == 2:
            style = fields[1]
        elif fields[:1] == ["piece"] and len(fields) == 9:
            ext, name, layer = fields[1:4]
            x0, y0, x1, y1, width = (_number(token, where, "coordinate") for token in fields[4:])
            if width <= 0:
                raise ExtractError(f"{where}: piece {name} has width {width:g}")
            entries.append((ext, name, layer, (x0, y0), (x1, y1), width))
        elif fields[:1] == ["cell"] and len(fields) >= 4:
            if fields[1] in cells:
                raise ExtractError(f"{where}: a second cell line for {fields[1]}")
            cells[fields[1]] = (fields[2:], where)
        else:
            raise ExtractError(f"{where}: cannot read {line!r}")
    if tech is None or version is None or style is None or not entries:
        raise ExtractError(f"{path}: tech, techversion, style or pieces missing")

    # shared cells
    held = {}
    for ext, name, *_ in entries:
        held.setdefault(ext, []).append(name)
    for ext, (members, where) in cells.items():
        if sorted(members) != sorted(held.get(ext, [])):
            raise ExtractError(f"{where}: cell {ext} lists {', '.join(members)}, but the pieces drawn in it are"
                               f" {', '.join(held.get(ext, [])) or 'none'}")
    for ext, names in held.items():
        if len(names) > 1 and ext not in cells:
            raise ExtractError(f"{path}: pieces {', '.join(names)} share {ext}, but no cell line lists them")
    if cells:
        alone = [names[0] for ext, names in held.items() if ext not in cells]
        if alone:
            raise ExtractError(f"{path}: piece {alone[0]} has a cell of its own, but a net with shared cells must"
                               f" put every piece in one")
    return tech, version, style, entries, {ext: members for ext, (members, _) in cells.items()}


def layer_sheet(ext, source, tech, layer):
    """Sheet resistance of layer in the extraction style of ext, read from the technology file tech.

    The resist class that the file gives the layer must hold the same value in
    the resistclasses record of ext, and the file must open as many classes as
    that record lists, so that the file is read as Magic read it.
    """
    if ext.rscale != RESISTANCE_UNIT:
        raise ExtractError(f"{source}: resistance unit {ext.rscale:g} milliohm, but the resistance check"
                           f" takes Magic's whole ohms ({RESISTANCE_UNIT} milliohm)")
    if not ext.resistclasses:
        raise ExtractError(f"{source}: no resistclasses record to match the technology file {tech} against")
    try:
        sheet = techfile.sheet_resistance(tech, ext.style, layer)
    except techfile.TechError as error:
        raise ExtractError(f"{source}: sheet resistance of {layer}: {error}") from None
    if sheet.classes != len(ext.resistclasses) or ext.resistclasses[sheet.index] != sheet.milliohms:
        listed = " ".join(f"{value:g}" for value in ext.resistclasses)
        raise ExtractError(f"{source}: Magic's resist classes ({listed}) are not the {sheet.classes} classes of"
                           f" style {ext.style} in {tech}, which give {layer} {sheet.milliohms} milliohm/sq as"
                           f" class {sheet.index} at {sheet.where}")
    return sheet


def check_resistance(piece, where):
    """Stops unless Magic's resistance of piece is its sheet resistance times its squares, to Magic's rounding.

    where names the technology file (and line) that gave piece.sheet.
    """
    expected = piece.expected
    margin = ROUNDING + FLOAT_MARGIN * max(1.0, abs(expected))
    if not abs(piece.resistance - expected) <= margin:
        raise ExtractError(f"piece {piece.name} on {piece.layer}: Magic gives {piece.resistance:g} ohm, but"
                           f" {piece.sheet:g} ohm/sq ({where}) over {piece.length:g} um / {piece.width:g} um"
                           f" = {piece.squares:.6g} squares gives {expected:.6g} ohm, more than"
                           f" {ROUNDING:g} ohm of rounding apart")


def magic_version():
    try:
        result = subprocess.run(["magic", "--version"], capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise ExtractError(f"magic --version failed: {error}") from None
    return result.stdout.strip()


def _complaints(log):
    lines = log.read_text(errors="replace").splitlines()
    found = [line for line in lines if not line[:1].isspace()
             and any(word in line.lower() for word in ("error", "unknown", "unrecognized", "nothing here"))]
    return "\n".join(found[-5:]) or "\n".join(lines[-5:])


def run_magic(kit, net, work, variant="nominal"):
    """Runs the recipe of net in work at one extraction variant and returns the pieces with their R and C."""
    if variant not in STYLES:
        raise ExtractError(f"unknown extraction variant {variant!r}, expected one of {', '.join(VARIANTS)}")
    style = STYLES[variant]
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise ExtractError("PDK_ROOT is not set")
    rcfile = Path(pdk) / kit / "libs.tech" / "magic" / f"{kit}.magicrc"
    if not rcfile.is_file():
        raise ExtractError(f"kit {kit!r} has no Magic startup file at {rcfile}")
    recipe = HERE / kit / f"{net}.tcl"
    if not recipe.is_file():
        raise ExtractError(f"no recipe for net {net!r} of kit {kit} at {recipe}")

    magic = magic_version()

    # fresh scratch folder
    work.mkdir(parents=True, exist_ok=True)
    for stale in work.iterdir():
        if stale.is_file():
            stale.unlink()

    log = work / "magic.log"
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(recipe)]
    environment = dict(os.environ, NEROMA_EXTRACT_STYLE=style)
    started = time.monotonic()
    with log.open("w") as output:
        try:
            result = subprocess.run(command, cwd=work, stdin=subprocess.DEVNULL, env=environment,
                                    stdout=output, stderr=subprocess.STDOUT)
        except OSError as error:
            raise ExtractError(f"cannot start magic: {error}") from None
    elapsed = time.monotonic() - started
    if result.returncode != 0:
        raise ExtractError(f"magic exited with {result.returncode} on {recipe} (log {log}):\n{_complaints(log)}")

    # Magic exits with 0 after a Tcl error in the recipe, so the manifest and
    # every .ext file are checked for instead.
    manifest = work / f"{net}.pieces"
    if not manifest.is_file():
        raise ExtractError(f"magic wrote no {manifest} (log {log}):\n{_complaints(log)}")
    tech, version, asked, entries, cells = read_manifest(manifest)
    if asked != style:
        raise ExtractError(f"{manifest}: the recipe asked for style {asked}, not {style}")
    pieces, read = [], {}
    for ext_name, name, layer, start, end, width in entries:
        ext_path = work / ext_name
        if ext_name not in read:
            if not ext_path.is_file():
                raise ExtractError(f"magic wrote no {ext_path} (log {log}):\n{_complaints(log)}")
            ext = parse_ext(ext_path.read_text(), ext_path)
            if ext.tech != kit:
                raise ExtractError(f"{ext_path}: technology {ext.tech}, expected {kit}")
            if ext.style != style:
                raise ExtractError(f"{ext_path}: Magic extracted with style {ext.style}, but variant {variant}"
                                   f" needs {style} (log {log}):\n{_complaints(log)}")
            if ext_name in cells:
                if sorted(ext.nodes) != sorted(cells[ext_name]):
                    raise ExtractError(f"{ext_path}: expected the nodes {', '.join(cells[ext_name])}, found"
                                       f" {list(ext.nodes)}")
            elif list(ext.nodes) != [name]:
                raise ExtractError(f"{ext_path}: expected the single node {name}, found {list(ext.nodes)}")
            read[ext_name] = ext
        ext = read[ext_name]
        resistance, capacitance = ext.nodes[name]
        sheet = layer_sheet(ext, ext_path, tech, layer)
        piece = Piece(name, layer, start, end, width, resistance, capacitance, sheet.ohms,
                      ext_name if ext_name in cells else "")
        check_resistance(piece, sheet.where)
        pieces.append(piece)

    # coupling within shared cells
    # Magic orders a cap record's nodes by position, the netlist by the recipe
    order = {piece.name: index for index, piece in enumerate(pieces)}
    couplings = []
    for ext_name, members in cells.items():
        for first, second, value in cell_couplings(read[ext_name], work / ext_name, members):
            first, second = sorted((first, second), key=order.get)
            couplings.append(side_by_side(pieces[order[first]], pieces[order[second]], value))
    context = {"magic": magic, "tech": tech, "techversion": version, "style": style, "variant": variant,
               "recipe": recipe, "seconds": elapsed, "couplings": tuple(couplings)}
    return pieces, context


def side_by_side(first, second, capacitance):
    """The coupling between two straight pieces that run parallel from the same start to the same end.

    The coupling is shared out segment by segment, so the segments of the two pieces must face each other.
    """
    def axis(piece):
        return 0 if piece.start[1] == piece.end[1] else 1

    along = axis(first)
    across = 1 - along
    if (axis(second) != along or first.start[along] != second.start[along]
            or first.end[along] != second.end[along] or first.start[across] == second.start[across]):
        raise ExtractError(f"pieces {first.name} and {second.name} couple, but do not run side by side from the"
                           f" same start to the same end ({_point(first.start)} to {_point(first.end)} and"
                           f" {_point(second.start)} to {_point(second.end)})")
    spacing = abs(first.start[across] - second.start[across]) - (first.width + second.width) / 2
    if spacing <= 0:
        raise ExtractError(f"pieces {first.name} and {second.name} overlap, {spacing:g} um apart")
    return Coupling(first.name, second.name, capacitance, spacing)


def _point(point):
    return f"({point[0]:g}, {point[1]:g})"


def join(pieces, prefix=""):
    """Ports, nodes and segments (from, to, R, C) of the pieces joined into a tree at their end points.

    A piece joins the net where the first piece starts or where an earlier piece
    ends. The first start is the near port, and every end that no later piece
    starts from is a receiver port, in the order of the pieces. A prefix goes in
    front of every node name (agg_near, agg_n1), for nets that share a netlist.
    """
    if not pieces:
        raise ExtractError("the net has no pieces")
    leaves, later = set(), set()
    for index in range(len(pieces) - 1, -1, -1):
        if pieces[index].end not in later:
            leaves.add(index)
        later.add(pieces[index].start)
    lead = f"{prefix}_" if prefix else ""
    receivers = ["far"] if len(leaves) == 1 else [f"far{number}" for number in range(1, len(leaves) + 1)]
    receivers = [lead + name for name in receivers]
    names = dict(zip(sorted(leaves), receivers))

    origin = pieces[0].start
    known = {origin: lead + "near"}
    ended = {}
    nodes, segments, inner = [lead + "near"], [], 0
    for index, piece in enumerate(pieces):
        if piece.start not in known:
            raise ExtractError(f"piece {piece.name} starts at {_point(piece.start)}, which is neither the start of"
                               f" {pieces[0].name} nor the end of an earlier piece")
        if piece.end in ended:
            raise ExtractError(f"piece {piece.name} ends at {_point(piece.end)}, where piece {ended[piece.end]}"
                               f" already ends")
        if piece.end == origin:
            raise ExtractError(f"piece {piece.name} ends at {_point(piece.end)}, where the net starts")

        resistance, capacitance = piece.resistance / piece.segments, piece.capacitance / piece.segments
        node = known[piece.start]
        for step in range(1, piece.segments + 1):
            if step == piece.segments and index in names:
                following = names[index]
            else:
                inner += 1
                following = f"{lead}n{inner}"
            segments.append((node, following, resistance, capacitance))
            nodes.append(following)
            node = following
        known[piece.end] = node
        ended[piece.end] = piece.name
    return [lead + "near"] + receivers, nodes, segments


def spice_number(value):
    """Shortest exponent form within 1e-12 of value, which drops float noise.

    Seventeen significant digits always give the value back, so the loop ends within its claim.
    """
    for digits in range(17):
        text = f"{value:.{digits}e}"
        if abs(float(text) - value) <= 1e-12 * abs(value):
            break
    return text


def netlist(net, pieces, context):
    # every piece of a shared cell is a net of its own, named after the piece
    couplings = context.get("couplings", ())
    if couplings and not all(piece.cell for piece in pieces):
        raise ExtractError(f"net {net} has coupling, so every piece must be in a shared cell")
    if any(piece.cell for piece in pieces):
        joined = {piece.name: join([piece], piece.name) for piece in pieces}
    else:
        joined = {"": join(pieces)}
    ports = [port for own, _, _ in joined.values() for port in own]
    nodes = [node for _, own, _ in joined.values() for node in own]
    segments = [segment for _, _, own in joined.values() for segment in own]
    grounded = dict.fromkeys(nodes, 0.0)
    for first, second, _, capacitance in segments:
        grounded[first] += capacitance / 2
        grounded[second] += capacitance / 2

    tech = str(context["tech"])
    pdk = os.environ.get("PDK_ROOT", "")
    if pdk and tech.startswith(pdk.rstrip("/") + "/"):
        tech = "$PDK_ROOT" + tech[len(pdk.rstrip("/")):]
    recipe = Path(context["recipe"])
    root = HERE.parent.parent
    if recipe.is_relative_to(root):
        recipe = recipe.relative_to(root)

    lines = [f"* generator neroma.layout.extract: {net} distributed RC, {SEGMENT_LENGTH:g} um segments or shorter,"
             " pi sections",
             f"* magic {context['magic']}",
             f"* technology {tech} version {context['techversion']}",
             f"* extraction style {context['style']} variant {context['variant']}",
             f"* recipe {recipe}"]
    for piece in pieces:
        lines.append(f"* piece {piece.name} {piece.layer} length {piece.length:g} um width {piece.width:g} um"
                     f" segments {piece.segments} R {spice_number(piece.resistance)}"
                     f" C {spice_number(piece.capacitance)} sheet {piece.sheet:g} expected {piece.expected:.1f}")
    for coupling in couplings:
        lines.append(f"* coupling {coupling.first} {coupling.second} spacing {coupling.spacing:g} um"
                     f" C {spice_number(coupling.capacitance)}")
    lines.append(f".subckt {net} {' '.join(ports)}")
    for index, (first, second, resistance, _) in enumerate(segments, 1):
        lines.append(f"R{index} {first} {second} {spice_number(resistance)}")
    cards = [(node, "0", capacitance) for node, capacitance in grounded.items()]

    # coupling as pi sections between facing nodes, so the end nodes take half a segment's share
    for coupling in couplings:
        first, second = joined[coupling.first][1], joined[coupling.second][1]
        share = coupling.capacitance / (len(first) - 1)
        for index, (node, other) in enumerate(zip(first, second)):
            cards.append((node, other, share / 2 if index in (0, len(first) - 1) else share))
    for index, (node, other, capacitance) in enumerate(cards, 1):
        lines.append(f"C{index} {node} {other} {spice_number(capacitance)}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m neroma.layout.extract",
                                     description="Extract a wire with Magic and write its distributed RC netlist.")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--net", required=True)
    parser.add_argument("--variant", choices=VARIANTS, default="nominal",
                        help="extraction variant (default nominal)")
    parser.add_argument("--out", type=Path,
                        help="netlist to write (default tests/cases/nets/KIT/NET.spice, or NET.VARIANT.spice)")
    parser.add_argument("--work", type=Path, default=Path("build/layout"),
                        help="scratch folder, one subfolder per kit, net and variant")
    args = parser.parse_args(argv)
    if args.out is None:
        args.out = Path("tests/cases/nets") / args.kit / netlist_name(args.net, args.variant)

    try:
        pieces, context = run_magic(args.kit, args.net, args.work / args.kit / args.net / args.variant, args.variant)
        text = netlist(args.net, pieces, context)
    except ExtractError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    for piece in pieces:
        print(f"{args.kit} {args.net} {args.variant} {piece.name}: R {piece.resistance:g} ohm,"
              f" C {piece.capacitance:g} F, {piece.segments} segments")
    for coupling in context["couplings"]:
        print(f"{args.kit} {args.net} {args.variant} {coupling.first} to {coupling.second}:"
              f" C {coupling.capacitance:g} F at {coupling.spacing:g} um")
    print(f"{args.kit} {args.net} {args.variant}: magic took {context['seconds']:.2f} s, wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
