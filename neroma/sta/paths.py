import collections
import dataclasses
import math
import os
import re
from pathlib import Path

from neroma.sta import annotation, design, timing
from neroma.sta.annotation import StaError

SCRIPT = Path(__file__).with_name("path.tcl")
INPUT = "in"
EDGES = timing.EDGES
SYMBOLS = {"^": "rise", "v": "fall"}
# prima_delivered sets one PRIMA order for every net, and the path's nets each have their own
REFUSED = ("prima_delivered",)
BEGIN = re.compile(r"neroma begin (\S+)")
END = re.compile(r"neroma end (\S+)")
NUMBER = r"-?\d+\.\d+"
ROW = re.compile(rf" *(?:{NUMBER} +)?(?P<slew>{NUMBER}) +(?P<delay>{NUMBER}) +(?P<arrival>{NUMBER}) "
                 rf"(?P<symbol>[\^v]) (?P<pin>\S+) \((?P<cell>[^()\s]+)\)")
START = re.compile(r"Startpoint: \S.*")
# the lines of a path report that hold no pin
FRAME = [re.compile(pattern) for pattern in (
    r"Endpoint: \S.*", r"Path Group: \S.*", r"Path Type: \S.*", r" *Cap +Slew +Delay +Time +Description",
    r"-+", rf" +{NUMBER} +{NUMBER} [\^v] input external delay", rf" +{NUMBER} +data arrival time",
    r"\(Path is unconstrained\)")]
NO_PATH = "No paths found."
# one pin name as get_pins takes it, with no space, wildcard or Tcl special character
PIN_NAME = re.compile(r"[^\s*?{}\[\]\\\"$;]+")


@dataclasses.dataclass(frozen=True)
class Row:
    """A pin of the reported path: the edge at the pin, its transition, the delay to it and its arrival (s)."""

    pin: str
    cell: str
    edge: str
    slew: float
    delay: float
    arrival: float


@dataclasses.dataclass
class PathTiming:
    """The rows of the path from the input through one pin for each input edge, or None with the reason where sta
    was killed, and the Liberty's own warnings by message."""

    calculator: str
    through: str
    rows: dict
    kit: collections.Counter
    message: str = ""

    def row(self, edge, pin):
        """The Row of a pin on the path of an input edge."""
        if self.rows is None:
            raise StaError(f"the path has no figures under {self.calculator}: {self.message}")
        for row in self.rows[edge]:
            if row.pin == pin:
                return row
        raise StaError(f"the {edge} path through {self.through} has no row of {pin}")


def run(liberty, calculator, verilog, spef, transition, through, expected, folder):
    """The PathTiming of the written path under one calculator, in a process of its own.

    transition is the input's transition in Liberty terms (s), and expected the edge at through for each input
    edge ({"rise": "fall", "fall": "rise"} where the path inverts).
    """
    files = annotation.inputs(liberty, verilog, spef)
    name = timing.calculator_name(calculator)
    if calculator in REFUSED:
        raise StaError(f"{calculator} sets one PRIMA order for every net, and the path's nets each have their own")
    if not isinstance(transition, (int, float)) or not math.isfinite(transition) or transition <= 0:
        raise ValueError(f"the input transition must be a positive time in seconds, not {transition!r}")
    if not PIN_NAME.fullmatch(through):
        raise ValueError(f"{through!r} is not one pin name")
    if set(expected) != set(EDGES) or not set(expected.values()) <= set(EDGES):
        raise ValueError(f"expected must give rise or fall for each input edge, not {expected!r}")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, NEROMA_LIBERTY=str(files["Liberty"]), NEROMA_CALCULATOR=name,
                       NEROMA_VERILOG=str(files["Verilog"]), NEROMA_SPEF=str(files["SPEF"]),
                       NEROMA_MODULE=design.PATH_MODULE, NEROMA_TRANSITION=f"{transition * 1e12:.6g}",
                       NEROMA_INPUT=INPUT, NEROMA_THROUGH=through)
    result = annotation.launch(SCRIPT, environment, f"with {calculator}, in {folder}", timing.TIMEOUT, folder)
    (folder / "sta.log").write_text(result.stdout)
    if result.returncode > 0:
        errors = [line for line in result.stdout.splitlines() if line.startswith("Error")]
        said = "; ".join(errors) if errors else "no Error line"
        raise StaError(f"sta {calculator} exited with code {result.returncode} ({said}), in {folder}")
    if result.returncode < 0:
        kit = collections.Counter(annotation.kit_message(line, files["Liberty"])
                                  for line in result.stdout.splitlines()
                                  if annotation.MESSAGE.match(line) and str(files["Liberty"]) in line)
        how = annotation.signal_name(-result.returncode)
        return PathTiming(calculator, through, None, kit, f"OpenSTA {calculator} was killed by {how} on the path")
    rows, kit = parse(result.stdout, files["Liberty"], files["Verilog"], files["SPEF"], through, expected, folder)
    return PathTiming(calculator, through, rows, kit)


def parse(output, liberty, verilog, spef, through, expected, folder="."):
    """({input edge: [Row]}, the Liberty's warnings by message) of what sta printed for the path script."""
    sections, current, outside = {}, None, []
    for line in output.splitlines():
        begin, end = BEGIN.fullmatch(line), END.fullmatch(line)
        if begin:
            if current is not None:
                raise StaError(f"sta began the {begin[1]} section before it ended the {current} one, in {folder}")
            if begin[1] not in EDGES or begin[1] in sections:
                raise StaError(f"sta printed a {begin[1]} section that was not asked for or twice, in {folder}")
            current, sections[begin[1]] = begin[1], []
        elif end:
            if end[1] != current:
                raise StaError(f"sta ended the {end[1]} section while in {current}, in {folder}")
            current = None
        elif line.startswith("neroma "):
            raise StaError(f"cannot read the line {line!r} that sta printed, in {folder}")
        elif annotation.MESSAGE.match(line) or current is None:
            outside.append(line)
        else:
            sections[current].append(line)
    if current is not None:
        raise StaError(f"sta did not end the {current} section, in {folder}")
    missing = [edge for edge in EDGES if edge not in sections]
    if missing:
        raise StaError(f"sta printed no {' or '.join(missing)} section, in {folder}")

    # annotation and warnings
    read = annotation.parse("\n".join(outside), liberty, verilog, spef)
    if read.problems:
        raise StaError(f"OpenSTA warned on the path that Neroma wrote: {'; '.join(read.problems)}")

    rows = {edge: _section(lines, edge, folder) for edge, lines in sections.items()}
    for edge in EDGES:
        found = [row for row in rows[edge] if row.pin == through]
        if not found:
            raise StaError(f"the {edge} path that sta printed has no row of {through}, in {folder}")
        if found[0].edge != expected[edge]:
            raise StaError(f"a {edge} input gives {found[0].edge} at {through} where {expected[edge]} was expected, "
                           f"in {folder}")
    return rows, read.kit


def _section(lines, edge, folder):
    rows, starts = [], 0
    for line in lines:
        found = ROW.fullmatch(line)
        if found:
            if any(row.pin == found["pin"] for row in rows):
                raise StaError(f"sta printed {found['pin']} twice on the {edge} path, in {folder}")
            rows.append(Row(found["pin"], found["cell"], SYMBOLS[found["symbol"]],
                            *(float(found[field]) * 1e-12 for field in ("slew", "delay", "arrival"))))
        elif line.strip() == NO_PATH:
            raise StaError(f"sta found no path from {INPUT} on a {edge} input, in {folder}")
        elif START.fullmatch(line):
            starts += 1
        elif line.strip() and not any(pattern.fullmatch(line) for pattern in FRAME):
            raise StaError(f"cannot read the line {line!r} of the {edge} path, in {folder}")
    if starts != 1 or not rows:
        raise StaError(f"sta printed {starts} path reports and {len(rows)} rows for a {edge} input, in {folder}")
    return rows
