import dataclasses
import functools
import os
import re
import tomllib
from pathlib import Path

HERE = Path(__file__).parent
QUOTES = "'\""


class KitError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    liberty: str
    rc: str


@dataclasses.dataclass(frozen=True)
class Cell:
    name: str
    input: str
    output: str
    sense: str
    side: dict
    pins: tuple


@dataclasses.dataclass
class Kit:
    name: str
    signoff_kit: str
    models: str
    cells_file: str
    liberty_pattern: str
    supplies: dict
    corners: dict
    cells: dict
    section: str = "{process}"
    osdi: tuple = ()
    platform: str = ""
    # the timed path's buffer, inverter and gate
    path: tuple = ()

    def corner(self, name):
        if name not in self.corners:
            raise KitError(f"kit {self.name} has no corner {name!r} (it has {', '.join(self.corners)})")
        return self.corners[name]

    def cell(self, name):
        if name not in self.cells:
            raise KitError(f"kit {self.name} has no cell {name!r} (it has {', '.join(self.cells)})")
        return self.cells[name]

    def liberty(self, corner):
        return Path(os.path.expandvars(self.liberty_pattern.format(liberty=self.corner(corner).liberty)))

    def under_signoff(self, corner):
        """Whether signoff runs this corner and hands the bench its own models and cells."""
        given = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
        return all(given) and os.environ.get("SIGNOFF_CORNER") == corner

    def supply(self, corner):
        if self.under_signoff(corner) and os.environ.get("SIGNOFF_VDD"):
            return float(os.environ["SIGNOFF_VDD"])
        return self.corner(corner).vdd

    def header(self, corner):
        """Model and cell includes of one corner. Under signoff, the files that it hands the bench.

        Compiled device models are loaded in a control block ahead of the circuit, in either case, since
        signoff's header carries no osdi command and a .spiceinit in the run folder is not read under it.
        """
        loads = [".control", *(f"pre_osdi {path}" for path in self.osdi), ".endc"] if self.osdi else []
        if self.under_signoff(corner):
            return loads + [f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"']
        point = self.corner(corner)
        section = self.section.format(process=point.process)
        return [*loads, *library_section(os.path.expandvars(self.models), section),
                f".include {os.path.expandvars(self.cells_file)}",
                f".temp {point.temp}",
                f".param vdd={point.vdd}"]

    def instance(self, name, cell, nodes):
        """An X card of a kit cell. nodes maps signal pins to nodes; supplies and side inputs are filled in."""
        info = self.cell(cell)
        wired = []
        for pin in info.pins:
            if pin in nodes:
                wired.append(nodes[pin])
            elif pin in self.supplies:
                wired.append(_rail(self.supplies[pin]))
            elif pin in info.side:
                wired.append(_rail(info.side[pin]))
            else:
                raise KitError(f"pin {pin} of {cell} is not connected")
        return f"X{name} {' '.join(wired)} {cell}"


@functools.lru_cache(maxsize=None)
def library_section(path, name):
    """The cards of one section of a model library, with whole include paths.

    ngspice reads the section itself far more slowly through .lib (9 s against 0.4 s for sky130A's tt),
    so the section is written out into the deck.
    """
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path}: no such model library")
    found, inside = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".lib" and len(words) == 2:
            inside = words[1].lower() == name.lower()
            continue
        if head == ".endl":
            if inside:
                return tuple(found)
            continue
        if not inside:
            continue
        if head in (".include", ".lib"):
            target = (path.parent / words[1].strip(QUOTES)).resolve()
            if head == ".include":
                found.append(f".include {target}")
            else:
                found.extend(library_section(str(target), words[2]))
        else:
            found.append(line)
    raise KitError(f"{path}: no section {name!r}" + (" ended by .endl" if inside else ""))


def _rail(level):
    return {"vdd": "vdd", "0": "0"}[level]


def osdi_commands(path, kit):
    """The compiled models that a kit's own .spiceinit loads, with $PDK_ROOT and $PDK filled in."""
    path = Path(os.path.expandvars(path))
    if not path.is_file():
        raise KitError(f"{path}: no such ngspice init file")
    found = []
    for line in path.read_text().splitlines():
        words = line.split(None, 1)
        if words[:1] != ["osdi"]:
            continue
        if len(words) != 2:
            raise KitError(f"{path}: osdi line without a file: {line!r}")
        target = words[1].strip().strip(QUOTES)
        if "$PDK_ROOT" in target:
            if not os.environ.get("PDK_ROOT"):
                raise KitError(f"{path}: {target} needs PDK_ROOT, which is not set")
            target = target.replace("$PDK_ROOT", os.environ["PDK_ROOT"])
        target = Path(target.replace("$PDK", kit))
        if not target.is_file():
            raise KitError(f"{path}: compiled model {target} is missing")
        found.append(str(target))
    if not found:
        raise KitError(f"{path}: no osdi line")
    return tuple(found)


def _pins(path, name):
    text = Path(os.path.expandvars(path)).read_text()
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+([^\n]*)", text)
    if not match:
        raise KitError(f"{path} has no subcircuit {name}")
    return tuple(match[1].split())


def load(name):
    path = HERE / f"{name}.toml"
    if not path.is_file():
        known = sorted(file.stem for file in HERE.glob("*.toml"))
        raise KitError(f"unknown kit {name!r} (known: {', '.join(known)})")
    return load_file(path)


def load_file(path):
    data = tomllib.loads(Path(path).read_text())
    corners = {entry["name"]: Corner(**entry) for entry in data["corner"]}
    cells = {}
    for cell, entry in data["cell"].items():
        pins = _pins(data["cells"], cell)
        side = entry.get("side", {})
        for role, pin in [("input", entry["input"]), ("output", entry["output"])] + [("side input", pin) for pin in side]:
            if pin not in pins:
                raise KitError(f"{path}: {role} {pin} of {cell} is not a pin of its subcircuit in {data['cells']} "
                               f"(it has {' '.join(pins)})")
        cells[cell] = Cell(cell, entry["input"], entry["output"], entry["sense"], side, pins)
    osdi = osdi_commands(data["osdi_from"], data["name"]) if "osdi_from" in data else ()
    chain = tuple(data.get("path", ()))
    if chain and len(chain) != 3:
        raise KitError(f"{path}: the timed path takes a buffer, an inverter and a gate, not {len(chain)} cells")
    for cell in chain:
        if cell not in cells:
            raise KitError(f"{path}: path cell {cell} has no [cell.{cell}] table")
    return Kit(data["name"], data["signoff_kit"], data["models"], data["cells"], data["liberty"],
               data["supplies"], corners, cells, data.get("section", "{process}"), osdi, data.get("platform", ""),
               chain)
