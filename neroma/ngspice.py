import concurrent.futures
import contextlib
import dataclasses
import math
import os
import re
import resource
import signal
import subprocess
from pathlib import Path

import numpy as np

SPICEINIT = ["set num_threads=1", "set filetype=binary", "set ngbehavior=hsa"]

# a .spiceinit in the run folder shadows the one that SPICE_USERINIT_DIR names, and a
# later "set filetype=ascii" there beats "-D filetype=binary", so under signoff the
# settings go into a control block of the deck, which is run after every init file
SIGNOFF_CONTROL = [".control", "set num_threads=1", "set filetype=binary", ".endc"]

PROBLEM = re.compile(r"error|timestep too small|singular matrix|aborted|failed", re.IGNORECASE)
FATAL = re.compile(r"^\s*error\b|timestep too small|simulation\(s\) aborted|simulation interrupted",
                   re.IGNORECASE)

# raw-file header room
RAW_HEADER = 4096
BINARY = b"Binary:\n"


class RawError(Exception):
    pass


@dataclasses.dataclass
class Run:
    """One ngspice run. status is the exit status, negative for a signal. stopped is the time of the last point
    written where a breakpoint stopped the run (the point count or a watched level), None where it ran to the end
    of its analysis, and passed says that a watched node passed its level. points counts the points read, and cpu
    is the user and system time of the ngspice process in seconds."""

    ok: bool
    message: str
    folder: Path
    vectors: dict
    raw_bytes: int = 0
    status: int = 0
    stopped: float | None = None
    points: int = 0
    passed: bool = False
    cpu: float = math.nan


def prepare(deck, folder):
    """Writes run.sp, and the .spiceinit outside signoff, into a fresh run folder; returns ngspice's environment."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    lines = deck.splitlines()
    init = folder / ".spiceinit"
    if os.environ.get("SIGNOFF_HEADER"):
        init.unlink(missing_ok=True)
        lines = lines[:1] + SIGNOFF_CONTROL + lines[1:]
    else:
        init.write_text("\n".join(SPICEINIT) + "\n")
        environment["SPICE_USERINIT_DIR"] = str(folder)
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    for name in ("run.raw", "run.log"):
        (folder / name).unlink(missing_ok=True)
    return environment


def run(deck, folder, keep=False, budget=None, watched=(), level=None, limit=None):
    """ngspice in batch mode on deck in a fresh folder, and the vectors of its raw file.

    With a budget in bytes the run stops after the points that fit a raw file of that size, or after limit points
    where that is fewer, or where a watched node passes the level either way, and the file-size limit of the process is set to the budget as a second
    guard. A budgeted run is read to its last whole point whatever ended it.
    """
    folder = Path(folder)
    raw = folder / "run.raw"
    log = folder / "run.log"
    if budget is None:
        environment = prepare(deck, folder)
        with open(folder / "stdout.txt", "wb") as out, open(folder / "stderr.txt", "wb") as err:
            process = subprocess.Popen(["ngspice", "-b", "-r", raw.name, "-o", log.name, "run.sp"],
                                       cwd=folder, env=environment, stdin=subprocess.DEVNULL, stdout=out, stderr=err)
            status, cpu = waited(process)
    else:
        environment = prepare(control(deck, budget, watched, level, limit), folder)
        status, refused, cpu = _limited(folder, environment, file_limit(folder, budget))
        if refused:
            return Run(False, refused, folder, {}, status=status, cpu=cpu)

    said = log.read_text(errors="replace").splitlines() if log.is_file() else []
    met = []
    if budget is not None:
        # a breakpoint ends the run with "simulation interrupted", which is no error
        said = [line for line in said if "interrupted" not in line]
        met = [line.split("condition met:", 1)[1].split() for line in said if "condition met:" in line]
    fatal = [line.strip() for line in said if FATAL.search(line)]
    problems = [line.strip() for line in said if PROBLEM.search(line)]
    first = (fatal or problems or [""])[0]

    failure = ""
    if status < 0:
        failure = joined(describe_signal(-status, None if budget is None else file_limit(folder, budget)), first)
    elif status > 0:
        failure = first or f"ngspice exited with status {status}"
    elif fatal:
        failure = first

    if budget is None and failure:
        return Run(False, failure, folder, {}, status=status, cpu=cpu)
    if not failure and not raw.is_file():
        return Run(False, first or f"ngspice wrote no raw file in {folder}", folder, {}, status=status, cpu=cpu)
    size = raw.stat().st_size if raw.is_file() else 0
    if budget is None:
        try:
            vectors, note = read_raw(raw), ""
        except RawError as problem:
            return Run(False, str(problem), folder, {}, size, status, cpu=cpu)
    else:
        vectors, note = read_waveforms(raw)
    points = len(next(iter(vectors.values()), ()))
    if budget is not None and not failure and not note and "time" not in vectors:
        # with no analysis run, write puts the constants plot into the raw file
        note = f"ngspice wrote no time vector to {raw}"
    if failure or note:
        return Run(False, joined(failure, note), folder, vectors, size, status, points=points, cpu=cpu)

    stopped, message, passed = None, "", False
    if met:
        stopped = float(vectors["time"][-1]) if points else math.nan
        if met[0][:2] == ["stop", "after"]:
            fitting = points_within(deck, budget)
            why = (f"the points that fit the raw-file budget of {budget} bytes" if limit is None or limit >= fitting
                   else f"the limit of {limit} points set on the run")
            message = f"ngspice stopped after {points} points at t = {stopped:.3g} s, {why}"
        else:
            passed = True
            message = f"ngspice stopped at its breakpoint: {' '.join(met[0])} at t = {stopped:.3g} s"
        message = joined(message, first)
    if not keep:
        raw.unlink()
    return Run(True, message, folder, vectors, size, status, stopped, points, passed, cpu)


def file_limit(folder, budget):
    """The file-size limit of a budgeted run: the raw-file budget, and room for twice the deck, because ngspice
    writes a copy of the deck to a temporary file and a playback of thousands of cards outgrows the budget."""
    return budget + 2 * (Path(folder) / "run.sp").stat().st_size


def waited(process):
    """(exit status, user and system seconds) of a child process, the status negative for a signal as Popen
    gives it. The resources of this one child are read, because the pool's threads share the process's own."""
    if process.returncode is not None:
        # reaped by poll() already, with its resources gone
        return process.returncode, math.nan
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def _limited(folder, environment, limit):
    """(status, refusal, CPU seconds) of ngspice under a file-size limit of limit bytes and with no core file."""
    with open(folder / "stdout.txt", "wb") as out, open(folder / "stderr.txt", "wb") as err:
        process = subprocess.Popen(["ngspice", "-b", "-o", "run.log", "run.sp"], cwd=folder, env=environment,
                                   stdin=subprocess.DEVNULL, stdout=out, stderr=err)
        try:
            resource.prlimit(process.pid, resource.RLIMIT_CORE, (0, 0))
            resource.prlimit(process.pid, resource.RLIMIT_FSIZE, (limit, limit))
        except OSError as error:
            # a run that is over already needs no limit, one that is still going must not run without it
            if process.poll() is None:
                process.kill()
                status, cpu = waited(process)
                return status, f"no file-size limit on ngspice ({error})", cpu
        status, cpu = waited(process)
        return status, "", cpu


def describe_signal(number, limit=None):
    """Plain words for ngspice ended by signal number, limit being the file-size limit set on it."""
    if number == signal.SIGXFSZ:
        if limit is None:
            limit = resource.getrlimit(resource.RLIMIT_FSIZE)[0]
        if limit == resource.RLIM_INFINITY:
            return "ngspice was stopped by a file-size limit of its process"
        return f"ngspice was stopped by the file-size limit of its process, {limit} bytes"
    if number == signal.SIGXCPU:
        return "ngspice was stopped by the CPU-time limit of its process"
    if number == signal.SIGKILL:
        return "ngspice was killed, for example by the memory limit or a user"
    if number == signal.SIGSEGV:
        return "ngspice crashed with a segmentation fault"
    try:
        name = signal.Signals(number).name
    except ValueError:
        name = signal.strsignal(number) or f"unknown signal {number}"
    return f"ngspice was ended by {name}"


def points_within(text, budget):
    """Time points of a deck's saved vectors, time among them, that fit in budget bytes of binary raw file."""
    saved = [line.split()[1:] for line in text.splitlines() if line.lower().startswith(".save")]
    if len(saved) != 1 or not saved[0]:
        raise ValueError("the deck needs exactly one .save line with its vectors to be held to a raw-file budget")
    points = (budget - RAW_HEADER) // (8 * (len(saved[0]) + 1))
    if points < 1:
        raise ValueError(f"a raw-file budget of {budget} bytes holds no point after the header")
    return points


def control(text, budget, watched=(), level=None, limit=None):
    """The deck with a control block that runs it, stops it, and writes what it has.

    ngspice keeps the running plot in memory here, where stop conditions can see it, and a breakpoint ends the
    run at once: after the number of points that fits the raw-file budget, or where a watched node passes the
    level either way. A diverging model would otherwise hold ngspice at steps near 1e-22 s for hours.
    """
    fitting = points_within(text, budget)
    block = [".control", f"stop after {fitting if limit is None else max(1, min(fitting, limit))}"]
    for node in watched:
        block += [f"stop when v({node}) > {level:.9g}", f"stop when v({node}) < {-level:.9g}"]
    block += ["run", "write run.raw", ".endc"]
    lines = text.rstrip("\n").splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise ValueError("the deck does not end with .end")
    return "\n".join(lines[:-1] + block + [".end"]) + "\n"


def joined(*parts):
    """Non-empty messages joined with semicolons."""
    return "; ".join(part for part in parts if part)


def cores():
    """The cores this process may run on, which a CI runner can hold below the machine's count."""
    return len(os.sched_getaffinity(0))


@contextlib.contextmanager
def pool(jobs=None):
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs or cores()) as executor:
        yield executor


def read_raw(path, plot=-1):
    """Vectors of one plot of an ngspice raw file, by lower-case name.

    plot indexes the plots in file order (the last by default) or names one by its
    Plotname. Complex plots give complex vectors, except a frequency or time scale.
    """
    path = Path(path)
    data = path.read_bytes()
    plots = []
    position = 0
    while position < len(data):
        if not data[position:].strip():
            break
        vectors, name, position = _plot(data, position, path)
        plots.append((name, vectors))
    if not plots:
        raise RawError(f"{path}: no plot")

    if isinstance(plot, str):
        chosen = [vectors for name, vectors in plots if name.lower() == plot.lower()]
        if not chosen:
            raise RawError(f"{path}: no plot named {plot!r}")
        return chosen[-1]
    try:
        return plots[plot][1]
    except IndexError:
        raise RawError(f"{path}: no plot {plot} (it has {len(plots)})") from None


def _plot(data, position, path):
    header = {}
    variables = []
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends early at byte {position}")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = _count(header, "no. variables", path)
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawError(f"{path}: variable list ends early")
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawError(f"{path}: bad variable line {' '.join(fields)!r}")
                variables.append(fields)
        elif key in ("binary", "values"):
            break
        elif not header and key != "title":
            raise RawError(f"{path}: expected a Title line at byte {position - len(line) - 1}")
        else:
            header[key] = value.strip()

    count = _count(header, "no. variables", path)
    points = _count(header, "no. points", path)
    flags = header.get("flags", "").lower().split()
    complex_plot = "complex" in flags
    padded = "unpadded" not in flags
    if len(variables) != count:
        raise RawError(f"{path}: {count} variables announced, {len(variables)} listed")
    names = [fields[1].lower() for fields in variables]
    lengths = [_length(fields, points) if not padded else points for fields in variables]

    if key == "binary":
        columns, position = _binary(data, position, lengths, complex_plot, path)
    else:
        columns, position = _ascii(data, position, lengths, complex_plot, path)

    # ngspice 45 leaves the imaginary half of a complex plot's frequency scale unset
    vectors = {}
    for fields, name, column in zip(variables, names, columns):
        real_scale = complex_plot and fields[2].lower() in ("frequency", "time")
        vectors[name] = column.real.copy() if real_scale else column
    return vectors, header.get("plotname", ""), position


def _count(header, key, path):
    try:
        return int(header[key].split()[0])
    except (KeyError, IndexError, ValueError):
        raise RawError(f"{path}: missing or bad '{key}' line") from None


def _length(fields, points):
    for field in fields[3:]:
        if field.lower().startswith("dims="):
            return int(np.prod([int(size) for size in field[5:].split(",")]))
    return points


def _binary(data, position, lengths, complex_plot, path):
    width = 2 if complex_plot else 1
    points = max(lengths, default=0)

    # padded files hold every vector at every point, unpadded ones drop a vector after its end
    boundaries = sorted({0, points, *lengths})
    parts = [[] for _ in lengths]
    for start, stop in zip(boundaries, boundaries[1:]):
        active = [index for index, length in enumerate(lengths) if length > start]
        size = (stop - start) * len(active) * width * 8
        if position + size > len(data):
            raise RawError(f"{path}: truncated binary data ({len(data) - position} of {size} bytes)")
        block = np.frombuffer(data, dtype="<f8", count=size // 8, offset=position)
        block = block.reshape(stop - start, len(active), width)
        for column, index in enumerate(active):
            parts[index].append(block[:, column, :])
        position += size

    columns = []
    for part in parts:
        values = np.concatenate(part) if part else np.empty((0, width))
        columns.append(values[:, 0] + 1j * values[:, 1] if complex_plot else values[:, 0].copy())
    return columns, position


def _ascii(data, position, lengths, complex_plot, path):
    points = max(lengths, default=0)
    columns = [[] for _ in lengths]
    text_lines = data[position:].decode("latin-1").split("\n")
    line = 0
    for point in range(points):
        for index, length in enumerate(lengths):
            if point >= length:
                continue
            while line < len(text_lines) and not text_lines[line].strip():
                line += 1
            if line >= len(text_lines):
                raise RawError(f"{path}: truncated ASCII data at point {point}")
            fields = text_lines[line].split()
            line += 1
            if index == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    raise RawError(f"{path}: bad ASCII line {text_lines[line - 1]!r}")
                fields = fields[1:]
            if len(fields) != 1:
                raise RawError(f"{path}: bad ASCII line {text_lines[line - 1]!r}")
            try:
                if complex_plot:
                    real, imaginary = fields[0].split(",")
                    columns[index].append(complex(float(real), float(imaginary)))
                else:
                    columns[index].append(float(fields[0]))
            except ValueError:
                raise RawError(f"{path}: bad ASCII value {fields[0]!r}") from None

    while line < len(text_lines) and not text_lines[line].strip():
        line += 1
    consumed = len("\n".join(text_lines[:line]).encode("latin-1")) + (1 if line else 0)
    position = min(position + consumed, len(data))
    dtype = complex if complex_plot else float
    return [np.array(column, dtype=dtype) for column in columns], position


def partial_raw(path):
    """Vectors of a real binary plot whose point count was never written (a killed run), or that ends early.

    ngspice writes "No. Points: 0" until the run is over and appends points as they come, so every whole
    point after the header is read.
    """
    path = Path(path)
    data = path.read_bytes()
    at = data.find(BINARY)
    if at < 0:
        raise RawError(f"{path}: no binary data")
    names, listing, announced, flags = [], False, 0, ""
    for line in data[:at].decode("latin-1").splitlines():
        if listing and line[:1].isspace():
            fields = line.split()
            if len(fields) < 3:
                raise RawError(f"{path}: bad variable line {line!r}")
            names.append(fields[1].lower())
            continue
        key, _, value = line.partition(":")
        key = key.strip().lower()
        listing = key == "variables"
        if key == "flags":
            flags = value.lower()
        elif key == "no. points":
            try:
                announced = int(value.split()[0])
            except (IndexError, ValueError):
                raise RawError(f"{path}: bad point count {value!r}") from None
    if not names or "complex" in flags:
        raise RawError(f"{path}: no real variables before the binary data")
    body = data[at + len(BINARY):]
    points = len(body) // (8 * len(names))
    if 0 < announced <= points:
        points = announced
    values = np.frombuffer(body, dtype="<f8", count=points * len(names)).reshape(points, len(names))
    return {name: values[:, k].copy() for k, name in enumerate(names)}, points


def read_waveforms(path):
    """(vectors, note) of whatever ngspice left in a raw file, with {} and the reason where nothing can be read."""
    path = Path(path)
    if not path.is_file():
        return {}, "ngspice wrote no raw file"
    try:
        return read_raw(path), ""
    except RawError as problem:
        first = str(problem)
    try:
        vectors, points = partial_raw(path)
    except RawError as problem:
        return {}, joined(first, str(problem))
    return vectors, f"{points} whole points read of a raw file that ends early"
