import collections
import dataclasses
import math
import os
import re
from pathlib import Path

from neroma.sta import annotation
from neroma.sta.annotation import StaError

SCRIPT = Path(__file__).with_name("stage.tcl")
# a guard against a hung sta, far beyond the few seconds that a process of the study takes
TIMEOUT = 300
# OpenSTA's calculators, each in its own processes; prima_delivered is prima at Neroma's delivered order
CALCULATORS = ("dmp_ceff_elmore", "dmp_ceff_two_pole", "arnoldi", "ccs_ceff", "prima", "prima_delivered")
# calculators that need the Liberty's current-source tables, and what OpenSTA times with where there are none
CURRENT_SOURCE = ("ccs_ceff", "prima", "prima_delivered")
FALLBACK = "dmp_ceff_elmore"
# the calculators' rows in results.csv are methods sta_CALCULATOR
PREFIX = "sta_"
CURRENT_TABLES = ("output_current_rise", "output_current_fall")
EDGES = ("rise", "fall")
BEGIN = re.compile(r"neroma begin (\S+)")
END = re.compile(r"neroma end (\S+)")
PIN = re.compile(r"neroma pin (\S+) (rise|fall) (\S+) (\S+)")


@dataclasses.dataclass(frozen=True)
class Stage:
    """A written stage: its module, netlist and SPEF, the input transition in Liberty terms (s), the pins to
    report, and the PRIMA order to set (None for OpenSTA's default)."""

    module: str
    verilog: Path
    spef: Path
    transition: float
    pins: tuple
    order: int = None


@dataclasses.dataclass
class Outcome:
    """{(pin, edge): (arrival s, transition s)} of a stage, or None with the reason; retried when the stage was
    timed alone after a crash of the shared process."""

    figures: dict
    message: str = ""
    retried: bool = False


@dataclasses.dataclass
class Timing:
    calculator: str
    outcomes: dict
    processes: int
    retries: int
    # the Liberty's own warnings by message, as one process printed them on reading it
    kit: collections.Counter


def current_tables(liberty):
    """Whether a Liberty file holds current-source output tables, which ccs_ceff and prima need."""
    path = Path(liberty)
    if not path.is_file():
        raise StaError(f"{path}: no such Liberty file")
    found = set()
    with open(path, encoding="utf-8", errors="replace") as handle:
        for line in handle:
            found.update(name for name in CURRENT_TABLES if name in line)
            if len(found) == len(CURRENT_TABLES):
                return True
    return False


def launched(liberty):
    """(calculators that run, calculators not launched) for a Liberty: those of CURRENT_SOURCE run only where it has
    current-source tables, since OpenSTA otherwise times them as FALLBACK without a message."""
    if current_tables(liberty):
        return list(CALCULATORS), []
    return [name for name in CALCULATORS if name not in CURRENT_SOURCE], list(CURRENT_SOURCE)


NOT_LAUNCHED = "not launched: "


def fallback_reason(liberty):
    return (f"{NOT_LAUNCHED}{Path(liberty).name} has no {' or '.join(CURRENT_TABLES)} tables, so OpenSTA would time "
            f"this calculator as {FALLBACK}, whose rows are {method(FALLBACK)}")


def method(calculator):
    """The method name of a calculator's rows in results.csv."""
    return PREFIX + calculator


def not_launched(row):
    """Whether a row of results.csv stands for a calculator that was not launched."""
    return row["model"].startswith(PREFIX) and row["message"].startswith(NOT_LAUNCHED)


def calculator_name(calculator):
    """OpenSTA's name of a calculator of CALCULATORS."""
    if calculator not in CALCULATORS:
        raise StaError(f"unknown delay calculator {calculator!r} (known: {', '.join(CALCULATORS)})")
    return "prima" if calculator == "prima_delivered" else calculator


def run(liberty, calculator, stages, folder):
    """The Timing of every stage under one calculator. The stages share a process. A stage on which it is killed is
    timed once more alone, and has no figures only if it is killed alone too; a shared process then starts again at
    the next stage, so the bound is one retry per stage."""
    liberty = Path(liberty).absolute()
    if not liberty.is_file():
        raise StaError(f"{liberty}: no such Liberty file")
    calculator_name(calculator)
    modules = [stage.module for stage in stages]
    if len(set(modules)) != len(modules):
        raise StaError(f"stages share a module name: {', '.join(sorted({m for m in modules if modules.count(m) > 1}))}")
    folder = Path(folder)
    outcomes, processes, retries, kit = {}, 0, 0, None
    left = list(stages)
    while left:
        processes += 1
        done, crash, warnings = _process(liberty, calculator, left, folder / f"shared{processes}")
        kit = warnings if kit is None else kit
        outcomes.update(done)
        if crash is None:
            break
        position = [stage.module for stage in left].index(crash.module)
        processes += 1
        retries += 1
        alone, again, _ = _process(liberty, calculator, [left[position]], folder / f"alone{processes}")
        if again is None:
            outcomes[crash.module] = dataclasses.replace(alone[crash.module], retried=True,
                                                         message=f"timed alone after its shared process was "
                                                                 f"{crash.how} on it")
        else:
            outcomes[crash.module] = Outcome(None, f"OpenSTA {calculator} was {again.how} on this stage alone, after "
                                                   f"its shared process was {crash.how} on it", True)
        left = left[position + 1:]
    return Timing(calculator, outcomes, processes, retries, kit or collections.Counter())


@dataclasses.dataclass
class Crash:
    module: str
    how: str


def _process(liberty, calculator, stages, folder):
    """({module: Outcome} of the stages that one process timed, the Crash of the stage that it was killed on or
    None, the Liberty's warnings)."""
    folder.mkdir(parents=True, exist_ok=True)
    listing = folder / "stages.tcl"
    listing.write_text("set stages {\n" + "".join(_entry(stage) for stage in stages) + "}\n")
    environment = dict(os.environ, NEROMA_LIBERTY=str(liberty), NEROMA_CALCULATOR=calculator_name(calculator),
                       NEROMA_STAGES=str(listing.absolute()))
    result = annotation.launch(SCRIPT, environment, f"with {calculator}, in {folder}", TIMEOUT, folder)
    (folder / "sta.log").write_text(result.stdout)
    if result.returncode > 0:
        errors = [line for line in result.stdout.splitlines() if line.startswith("Error")]
        said = "; ".join(errors) if errors else "no Error line"
        raise StaError(f"sta {calculator} exited with code {result.returncode} ({said}), in {folder}")
    timed, begun, warnings = parse(result.stdout, liberty, stages, folder)
    if result.returncode == 0:
        if begun is not None or len(timed) != len(stages):
            missing = [stage.module for stage in stages if stage.module not in timed]
            raise StaError(f"sta {calculator} ended without timing {', '.join(missing)}, in {folder}")
        return timed, None, warnings
    how = f"killed by {annotation.signal_name(-result.returncode)}"
    if begun is None:
        raise StaError(f"sta {calculator} was {how} outside any stage, in {folder}")
    return timed, Crash(begun, how), warnings


def _entry(stage):
    order = "" if stage.order is None else str(int(stage.order))
    pins = " ".join(stage.pins)
    return (f"  {{{stage.module} {{{Path(stage.verilog).absolute()}}} {{{Path(stage.spef).absolute()}}} "
            f"{stage.transition * 1e12:.6g} {{{order}}} {{{pins}}}}}\n")


def parse(output, liberty, stages, folder="."):
    """({module: Outcome} of the stages whose end line is there, the module begun but not ended or None, the
    Liberty's warnings by message).

    A warning or error on a written file, an unannotated driver or a line that can't be read fails the step.
    """
    liberty = str(liberty)
    by_module = {stage.module: stage for stage in stages}
    kit, timed, section, current = collections.Counter(), {}, [], None
    lines = output.splitlines()
    for line in lines:
        begin, end = BEGIN.fullmatch(line), END.fullmatch(line)
        if begin:
            if current is not None:
                raise StaError(f"sta began {begin[1]} before it ended {current}, in {folder}")
            if begin[1] not in by_module or begin[1] in timed:
                raise StaError(f"sta began a stage {begin[1]} that was not asked for or was timed, in {folder}")
            current, section = begin[1], []
        elif end:
            if end[1] != current:
                raise StaError(f"sta ended {end[1]} while in {current}, in {folder}")
            timed[current] = _stage(section, by_module[current], liberty, kit, folder)
            current = None
        elif current is not None:
            section.append(line)
        elif not line.strip():
            continue
        elif annotation.MESSAGE.match(line) and liberty in line:
            kit[annotation.kit_message(line, liberty)] += 1
        else:
            raise StaError(f"sta printed {line!r} outside any stage, in {folder}")
    return timed, current, kit


def _stage(section, stage, liberty, kit, folder):
    figures, report = {}, []
    for line in section:
        found = PIN.fullmatch(line)
        if found:
            pin, edge = found[1], found[2]
            if pin not in stage.pins or (pin, edge) in figures:
                raise StaError(f"sta printed {line!r} for {stage.module}, which asked for no such pin or had it, "
                               f"in {folder}")
            figures[(pin, edge)] = (_time(found[3], line, stage, folder), _time(found[4], line, stage, folder))
        elif line.startswith("neroma "):
            raise StaError(f"cannot read the line {line!r} of {stage.module}, in {folder}")
        else:
            report.append(line)
    read = annotation.parse("\n".join(report), liberty, Path(stage.verilog).absolute(), Path(stage.spef).absolute())
    kit.update(read.kit)
    if read.problems:
        raise StaError(f"OpenSTA warned on files that Neroma wrote for {stage.module}: {'; '.join(read.problems)}")
    missing = [f"{pin} {edge}" for pin in stage.pins for edge in EDGES if (pin, edge) not in figures]
    if missing:
        raise StaError(f"sta printed no figures of {', '.join(missing)} for {stage.module}, in {folder}")
    return Outcome(figures)


def _time(text, line, stage, folder):
    """A time in ps as sta prints it, in seconds; a pin that no path reaches prints an infinite arrival, which is
    kept as nan."""
    try:
        value = float(text)
    except ValueError:
        raise StaError(f"cannot read the time {text!r} in {line!r} for {stage.module}, in {folder}") from None
    return value * 1e-12 if math.isfinite(value) else math.nan
