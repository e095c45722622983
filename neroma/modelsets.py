import dataclasses
import math
import statistics
from pathlib import Path

import numpy as np

from neroma import characterise, kits, liberty, ngspice

MODEL_KIT = "sky130A"
MODEL_SETS = {
    "combined": "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice",
    "discrete": "$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice",
}

# the set that signoff hands the gated benches, and the one the kit names
BENCH_SET = "combined"

KINDS = ("delay", "transition")


class ModelSetError(Exception):
    pass


class NothingToCompare(ModelSetError):
    pass


@dataclasses.dataclass
class Row(characterise.Row):
    corner: str = ""
    model_set: str = ""


def model_kit(kit, model_set):
    """A copy of the kit that reads one model set."""
    if kit.name != MODEL_KIT:
        raise NothingToCompare(f"kit {kit.name} has one model set only, so there is nothing to compare")
    if model_set not in MODEL_SETS:
        raise ModelSetError(f"unknown model set {model_set!r} (known: {', '.join(MODEL_SETS)})")
    return dataclasses.replace(kit, models=MODEL_SETS[model_set])


def check_sets(kit, corners):
    """Fails unless every model set holds a section for every corner, outside signoff."""
    for corner in corners:
        kit.corner(corner)

        # under signoff the kit header is the model file that signoff hands the bench, so
        # both sets would run the same models
        if kit.under_signoff(corner):
            raise ModelSetError(f"corner {corner} runs under signoff, whose own model header "
                                f"would replace both model sets")
        for model_set in MODEL_SETS:
            try:
                model_kit(kit, model_set).header(corner)
            except kits.KitError as problem:
                raise ModelSetError(f"model set {model_set}: {problem}") from None


def middle_point(kit, corner, cell, input_rising):
    """The middle entry of a cell arc's delay and transition tables, in seconds and farads."""
    path = kit.liberty(corner)
    limits = liberty.thresholds(path)
    info = kit.cell(cell)
    edge = "rise" if characterise.output_rising(kit, cell, input_rising) else "fall"
    arc = liberty.tables(path, cell, info.output, info.input)
    delays, transitions = arc[f"cell_{edge}"], arc[f"{edge}_transition"]
    if not (np.array_equal(delays.index_1, transitions.index_1)
            and np.array_equal(delays.index_2, transitions.index_2)):
        raise liberty.LibertyError(f"{path}: {cell} cell_{edge} and {edge}_transition "
                                   f"have different indexes")
    row, column = len(delays.index_1) // 2, len(delays.index_2) // 2
    return {"edge": edge,
            "transition": delays.index_1[row] * limits.time_unit,
            "load": delays.index_2[column] * limits.capacitive_load_unit,
            "delay": delays.values[row, column] * limits.time_unit,
            "slew": transitions.values[row, column] * limits.time_unit}


def point_run(kit, corner, cell, input_rising, model_set, folder):
    """Delay and transition rows of one arc at its middle table point with one model set."""
    point = middle_point(kit, corner, cell, input_rising)
    result = characterise.lumped_run(model_kit(kit, model_set), corner, cell, input_rising,
                                     point["transition"], point["load"], folder)
    rows = []
    for kind, table in (("delay", point["delay"]), ("transition", point["slew"])):
        simulated = result[kind]
        if math.isnan(simulated):
            raise characterise.SimulationError(
                f"no {kind} of {cell} {point['edge']} with the {model_set} models", result["run"].folder)
        rows.append(Row(cell, point["edge"], point["transition"], point["load"], kind, table, simulated,
                        (simulated - table) / table * 100, str(result["run"].folder), corner, model_set))
    return rows


def compare(kit, corners, folder, jobs=None):
    """Rows of every kit cell and both edges at each corner's middle table point, once per model set."""
    if kit.name != MODEL_KIT:
        raise NothingToCompare(f"kit {kit.name} has one model set only, so there is nothing to compare")
    folder = Path(folder)
    check_sets(kit, corners)

    work = []
    for corner in corners:
        for cell in kit.cells:
            for input_rising in (True, False):
                edge = "rise" if input_rising else "fall"
                for model_set in MODEL_SETS:
                    work.append((corner, cell, input_rising, model_set,
                                 folder / corner / model_set / cell / f"input_{edge}"))

    with ngspice.pool(jobs) as executor:
        futures = [executor.submit(point_run, kit, *job) for job in work]
        return [row for future in futures for row in future.result()]


def _ordered(names, known):
    known = list(known)
    return sorted(set(names), key=lambda name: (known.index(name) if name in known else len(known), name))


def change(rows, kind, reference, other):
    """Median over matching arcs of the other set's simulated value over the reference set's, less one, in %."""
    values = {reference: {}, other: {}}
    for row in rows:
        if row.kind != kind or row.model_set not in values:
            continue
        key = (row.corner, row.cell, row.edge)
        if key in values[row.model_set]:
            raise ModelSetError(f"two {kind} rows of {row.cell} {row.edge} at {row.corner} "
                                f"with the {row.model_set} models")
        values[row.model_set][key] = row.simulated
    if set(values[reference]) != set(values[other]):
        raise ModelSetError(f"the {reference} and {other} {kind} rows cover different arcs")
    figures = [*values[reference].values(), *values[other].values()]
    if not figures or any(math.isnan(value) for value in figures):
        return math.nan
    return statistics.median((values[other][key] / values[reference][key] - 1) * 100
                             for key in values[reference])


def _sentence(corner, rows, sets):
    reference = BENCH_SET if BENCH_SET in sets else sets[0]
    others = [name for name in sets if name != reference]
    if not others:
        return f"At {corner} only the {reference} models were run, so nothing is compared."
    sentences = []
    for other in others:
        delay = change(rows, "delay", reference, other)
        transition = change(rows, "transition", reference, other)
        if math.isnan(delay) or math.isnan(transition):
            sentences.append(f"At {corner} a figure is missing, so the {other} and {reference} "
                             f"models are not compared.")
            continue
        pace = "slower than" if delay > 0 else "faster than" if delay < 0 else "as fast as"
        sentences.append(
            f"At {corner} the {other} models are {pace} the {reference} ones, with a median delay "
            f"{abs(delay):.3g} % {'longer' if delay >= 0 else 'shorter'} and a median transition "
            f"{abs(transition):.3g} % {'longer' if transition >= 0 else 'shorter'} at the same point.")
    return " ".join(sentences)


def report_lines(rows):
    """Markdown lines of the signed median table error of each model set, one table a corner."""
    if not rows:
        raise ModelSetError("no model set rows to report")
    lines = [f"The gated kit_tables bench runs the {BENCH_SET} models, which signoff hands it. "
             f"Errors are signed, (simulated - table) / table, at the middle entry of each cell's "
             f"own tables, with every kit cell and both edges."]
    for corner in _ordered((row.corner for row in rows), ()):
        chosen = [row for row in rows if row.corner == corner]
        sets = _ordered((row.model_set for row in chosen), MODEL_SETS)
        lines += ["", f"Corner {corner}:", "",
                  "| Model set | Delay (%) | Transition (%) | All figures (%) |",
                  "|---|---|---|---|"]
        for model_set in sets:
            mine = [row for row in chosen if row.model_set == model_set]
            figures = [characterise.summary([row for row in mine if row.kind == kind])["signed_median"]
                       for kind in KINDS]
            figures.append(characterise.summary(mine)["signed_median"])
            lines.append(f"| {model_set} | " + " | ".join(f"{value:.4g}" for value in figures) + " |")
        lines += ["", _sentence(corner, chosen, sets)]
    return lines
