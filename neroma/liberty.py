import dataclasses
import functools
import re
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}

TRANSITION = "input_net_transition"
LOAD = "total_output_net_capacitance"

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class LibertyError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Thresholds:
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    time_unit: float
    voltage_unit: float
    capacitive_load_unit: float
    voltage: float

    def levels(self, vdd, input_rising, output_rising):
        """Crossing levels in volts: input and output delay thresholds, and the output's slew thresholds."""
        edge_in, edge_out = ("rise" if input_rising else "fall"), ("rise" if output_rising else "fall")
        share = {
            "input": getattr(self, f"input_threshold_pct_{edge_in}"),
            "output": getattr(self, f"output_threshold_pct_{edge_out}"),
            "lower": getattr(self, f"slew_lower_threshold_pct_{edge_out}"),
            "upper": getattr(self, f"slew_upper_threshold_pct_{edge_out}"),
        }
        return {name: value / 100 * vdd for name, value in share.items()}

    def ramp(self, transition, rising):
        """0 to 100 % time of a straight ramp whose library transition, by this edge's thresholds, is given."""
        edge = "rise" if rising else "fall"
        span = getattr(self, f"slew_upper_threshold_pct_{edge}") - getattr(self, f"slew_lower_threshold_pct_{edge}")
        return transition * self.slew_derate_from_library / (span / 100)


@dataclasses.dataclass(frozen=True)
class Table:
    index_1: np.ndarray
    index_2: np.ndarray
    values: np.ndarray
    template: str


@functools.lru_cache(maxsize=8)
def _text(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"no Liberty file {path}")
    return path.read_text(errors="replace")


@functools.lru_cache(maxsize=8)
def _header(path):
    # the whole sky130 library takes the parser many seconds, the part ahead of the
    # first cell group a few milliseconds
    text = _text(path)
    first = re.search(r"(?m)^\s*cell\s*\(", text)
    if first is None:
        return _parse(text, path)
    return _parse(text[:first.start()] + "\n}\n", path)


@functools.lru_cache(maxsize=64)
def _cell(path, cell):
    text = _text(path)
    start = re.search(rf'(?m)^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{', text)
    if start is None:
        raise LibertyError(f"{path} has no cell {cell}")

    depth = 0
    for token in re.finditer(r'"(?:\\.|[^"\\])*"|/\*.*?\*/|[{}]', text[start.end() - 1:], re.S):
        if token[0] == "{":
            depth += 1
        elif token[0] == "}":
            depth -= 1
            if depth == 0:
                stop = start.end() - 1 + token.end()
                break
    else:
        raise LibertyError(f"{path}: cell {cell} has no closing brace")

    library = _parse('library ("cell") {\n' + text[start.start():stop] + "\n}\n", path)
    return library.get_groups("cell")[0]


def _parse(text, path):
    try:
        return parse_liberty(text)
    except Exception as problem:
        raise LibertyError(f"{path}: cannot parse ({problem})") from None


def _name(value):
    return str(value).strip().strip('"')


def _number(group, key, path):
    value = group.get(key)
    if value is None:
        raise LibertyError(f"{path} has no {key}")
    try:
        return float(_name(value))
    except ValueError:
        raise LibertyError(f"{path}: {key} is not a number ({value})") from None


def _unit(text, base, key, path):
    match = re.fullmatch(r"\s*([0-9.eE+-]*)\s*([a-zA-Z]*?)" + base + r"\s*", text, re.IGNORECASE)
    prefix = match[2].lower() if match else None
    if match is None or prefix not in PREFIX:
        raise LibertyError(f"{path}: unknown {key} {text!r}")
    scale = float(match[1]) if match[1] else 1.0
    return scale * PREFIX[prefix]


def thresholds(path):
    path = Path(path)
    library = _header(path)

    names = ["input_threshold_pct_rise", "input_threshold_pct_fall",
             "output_threshold_pct_rise", "output_threshold_pct_fall",
             "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
             "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall"]
    values = {name: _number(library, name, path) for name in names}

    # 1.0 is the default that the Liberty Reference Manual gives
    derate = library.get("slew_derate_from_library")
    values["slew_derate_from_library"] = 1.0 if derate is None else _number(
        library, "slew_derate_from_library", path)

    for key, base in (("time_unit", "s"), ("voltage_unit", "v")):
        if library.get(key) is None:
            raise LibertyError(f"{path} has no {key}")
        values[key] = _unit(_name(library.get(key)), base, key, path)
    load = library.get("capacitive_load_unit")
    if load is None:
        raise LibertyError(f"{path} has no capacitive_load_unit")
    if not isinstance(load, list) or len(load) != 2:
        raise LibertyError(f"{path}: unknown capacitive_load_unit {load}")
    values["capacitive_load_unit"] = float(_name(load[0])) * _unit(_name(load[1]), "f",
                                                                   "capacitive_load_unit", path)

    values["voltage"] = _voltage(library, path)
    return Thresholds(**values)


def _voltage(library, path):
    conditions = library.get_groups("operating_conditions")
    chosen = library.get("default_operating_conditions")
    if chosen is not None:
        conditions = [group for group in conditions if _name(group.args[0]) == _name(chosen)]
        if not conditions:
            raise LibertyError(f"{path} has no operating_conditions {_name(chosen)}")
    if len(conditions) == 1:
        return _number(conditions[0], "voltage", path)
    if not conditions and library.get("nom_voltage") is not None:
        return _number(library, "nom_voltage", path)
    raise LibertyError(f"{path} has no single operating_conditions group and no nom_voltage")


def _pin(path, cell, pin):
    group = _cell(Path(path), cell)
    pins = [entry for entry in group.get_groups("pin") if _name(entry.args[0]) == pin]
    if not pins:
        raise LibertyError(f"{path}: cell {cell} has no pin {pin}")
    return pins[0]


def _timing(path, cell, pin, related_pin):
    # a pin can also carry conditional arcs (when) and non-combinational ones, so the
    # unconditional arc is taken when there are several
    arcs = [group for group in _pin(path, cell, pin).get_groups("timing")
            if _name(group.get("related_pin", "")) == related_pin]
    if len(arcs) > 1:
        arcs = [group for group in arcs if group.get("when") is None]
    if len(arcs) != 1:
        raise LibertyError(f"{path}: cell {cell} pin {pin} has {len(arcs) or 'no'} "
                           f"timing groups related to {related_pin}")
    return arcs[0]


def _array(group, key):
    return np.array([[float(number) for number in _name(row).split(",")]
                     for row in group.get(key)], dtype=float)


def _table(path, group, name):
    template = _name(group.args[0]) if group.args else ""
    templates = [entry for entry in _header(path).get_groups("lu_table_template")
                 if _name(entry.args[0]) == template]
    if not templates:
        raise LibertyError(f"{path}: table {name} uses an unknown template {template!r}")
    shape = templates[0]
    variables = [_name(shape.get(key, "")) for key in ("variable_1", "variable_2")]
    if sorted(variables) != sorted([TRANSITION, LOAD]):
        raise LibertyError(f"{path}: template {template} has variables {variables}, "
                           f"expected {TRANSITION} and {LOAD}")

    first = _array(group if group.get("index_1") else shape, "index_1").ravel()
    second = _array(group if group.get("index_2") else shape, "index_2").ravel()
    values = _array(group, "values")
    if values.shape != (first.size, second.size):
        raise LibertyError(f"{path}: table {name} has {values.shape} values "
                           f"for indexes of {first.size} and {second.size}")
    if variables[0] == LOAD:
        first, second, values = second, first, values.T
    return Table(first, second, values, template)


def tables(path, cell, pin, related_pin):
    """Delay and transition tables of one arc, index_1 transition and index_2 load.

    Values are in the library's own time and capacitance units.
    """
    path = Path(path)
    arc = _timing(path, cell, pin, related_pin)
    found = {"timing_sense": _name(arc.get("timing_sense", ""))}
    for name in TABLES:
        groups = arc.get_groups(name)
        if not groups:
            raise LibertyError(f"{path}: cell {cell} arc {related_pin}->{pin} has no {name}")
        found[name] = _table(path, groups[0], name)
    return found


def timing_sense(path, cell, pin, related_pin):
    sense = _name(_timing(Path(path), cell, pin, related_pin).get("timing_sense", ""))
    if not sense:
        raise LibertyError(f"{path}: cell {cell} arc {related_pin}->{pin} has no timing_sense")
    return sense


def pin_capacitance(path, cell, pin):
    """Capacitance of a pin in the library's own capacitance unit."""
    return _number(_pin(Path(path), cell, pin), "capacitance", path)
