import concurrent.futures
import contextlib
import dataclasses
import os
import re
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


class RawError(Exception):
    pass


@dataclasses.dataclass
class Run:
    ok: bool
    message: str
    folder: Path
    vectors: dict
    raw_bytes: int = 0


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


def run(deck, folder, keep=False):
    folder = Path(folder)
    environment = prepare(deck, folder)
    raw = folder / "run.raw"
    log = folder / "run.log"
    with open(folder / "stdout.txt", "wb") as out, open(folder / "stderr.txt", "wb") as err:
        process = subprocess.run(["ngspice", "-b", "-r", raw.name, "-o", log.name, "run.sp"],
                                 cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                 stdout=out, stderr=err)

    text = log.read_text(errors="replace") if log.is_file() else ""
    fatal = [line.strip() for line in text.splitlines() if FATAL.search(line)]
    problems = [line.strip() for line in text.splitlines() if PROBLEM.search(line)]
    first = (fatal or problems or [""])[0]

    if process.returncode != 0:
        return Run(False, first or f"ngspice exited with status {process.returncode}", folder, {})
    if fatal:
        return Run(False, first, folder, {})
    if not raw.is_file():
        return Run(False, first or f"ngspice wrote no raw file in {folder}", folder, {})
    size = raw.stat().st_size
    try:
        vectors = read_raw(raw)
    except RawError as problem:
        return Run(False, str(problem), folder, {}, size)
    if not keep:
        raw.unlink()
    return Run(True, "", folder, vectors, size)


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
