import collections
import dataclasses
import os
import re
import shutil
import signal
import subprocess
from pathlib import Path

SCRIPT = Path(__file__).with_name("annotation.tcl")
# a guard against a hung sta, far beyond the second that a stage takes
TIMEOUT = 120
KINDS = ("unannotated", "partially unannotated")
FOUND = re.compile(r"Found (\d+) (unannotated|partially unannotated) drivers\.")
MESSAGE = re.compile(r"(Warning|Error)\b")


class StaError(Exception):
    """OpenSTA could not make the annotation check."""


@dataclasses.dataclass
class Annotation:
    """The problems of a written netlist and SPEF, and the warnings of the kit's Liberty counted by message."""

    problems: list
    kit: collections.Counter
    output: str


def check(liberty, verilog, spef, module="stage"):
    """The problems that OpenSTA finds reading a written netlist and SPEF, none when both are clean."""
    return annotate(liberty, verilog, spef, module).problems


def inputs(liberty, verilog, spef):
    """{role: absolute path} of the Liberty, Verilog and SPEF files, each of which must be there."""
    files = {}
    for role, path in (("Liberty", liberty), ("Verilog", verilog), ("SPEF", spef)):
        path = Path(path).absolute()
        if not path.is_file():
            raise StaError(f"{path}: no such {role} file")
        files[role] = path
    return files


def annotate(liberty, verilog, spef, module="stage"):
    files = inputs(liberty, verilog, spef)
    environment = dict(os.environ, NEROMA_LIBERTY=str(files["Liberty"]), NEROMA_VERILOG=str(files["Verilog"]),
                       NEROMA_SPEF=str(files["SPEF"]), NEROMA_MODULE=module)
    result = launch(SCRIPT, environment, f"on {files['SPEF']}")
    if result.returncode < 0:
        raise StaError(f"sta was killed by {signal_name(-result.returncode)} on {files['SPEF']}{_tail(result.stdout)}")
    if result.returncode:
        errors = [line for line in result.stdout.splitlines() if line.startswith("Error")]
        said = f": {'; '.join(errors)}" if errors else _tail(result.stdout)
        raise StaError(f"sta exited with code {result.returncode} on {files['SPEF']}{said}")
    return parse(result.stdout, files["Liberty"], files["Verilog"], files["SPEF"])


def launch(script, environment, where, timeout=TIMEOUT, folder=None):
    """sta run on a Tcl script with one thread, its output and errors as one text."""
    program = shutil.which("sta")
    if program is None:
        raise StaError("sta (OpenSTA) is not on PATH")
    command = [program, "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)]
    try:
        return subprocess.run(command, env=environment, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, encoding="utf-8", errors="replace",
                              timeout=timeout, cwd=folder)
    except subprocess.TimeoutExpired:
        raise StaError(f"sta did not finish within {timeout} s {where}") from None
    except OSError as error:
        raise StaError(f"sta could not be started: {error}") from None


def signal_name(number):
    try:
        return signal.Signals(number).name
    except ValueError:
        return f"signal {number}"


def kit_message(line, liberty):
    """A warning on the kit's Liberty without the file's name and line, so that it counts once by message."""
    return re.sub(re.escape(str(liberty)) + r"( line \d+)?,? *", "", line, count=1)


def _tail(output, count=5):
    lines = output.strip().splitlines()
    return f", its last lines: {' | '.join(lines[-count:])}" if lines else ", with no output"


def parse(output, liberty, verilog, spef):
    """The Annotation of what sta printed for the annotation script."""
    liberty, verilog, spef = str(liberty), str(verilog), str(spef)
    problems, kit = [], collections.Counter()
    counts, listed, kind = {}, {name: [] for name in KINDS}, None
    for line in output.splitlines():
        if not line.strip():
            continue
        found = FOUND.fullmatch(line.strip())
        if found:
            kind = found[2]
            if kind in counts:
                raise StaError(f"sta printed the count of {kind} drivers twice for {spef}")
            counts[kind] = int(found[1])
        elif MESSAGE.match(line):
            if liberty in line and spef not in line and verilog not in line:
                kit[kit_message(line, liberty)] += 1
            else:
                problems.append(line)
        elif line.startswith("  ") and not line[2].isspace() and kind == "partially unannotated" and listed[kind]:
            listed[kind][-1][1].append(line.strip())
        elif line.startswith(" ") and not line[1].isspace() and kind is not None:
            listed[kind].append((line.strip(), []))
        else:
            raise StaError(f"cannot read the line {line!r} that sta printed for {spef}")

    # report sections
    for name in KINDS:
        if name not in counts:
            raise StaError(f"sta printed no 'Found N {name} drivers.' line for {spef}")
        if counts[name] != len(listed[name]):
            raise StaError(f"sta counted {counts[name]} {name} drivers for {spef} but listed {len(listed[name])}")
    for pin, _ in listed["unannotated"]:
        problems.append(f"{spef}: unannotated driver {pin}")
    for pin, loads in listed["partially unannotated"]:
        unlisted = ", ".join(loads) or "none listed"
        problems.append(f"{spef}: partially unannotated driver {pin}, unannotated loads {unlisted}")
    return Annotation(problems, kit, output)
