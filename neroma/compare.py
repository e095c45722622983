import dataclasses
import math
from pathlib import Path

from neroma import kits, playback
from neroma.benches import bus, loop, networks, runner
from neroma.parasitics import reader
from neroma.sta import bench as sta_bench
from neroma.sta import timing


class CompareError(Exception):
    pass


def cell(kit, name):
    """A cell of the kit by its full name or by its name without the library prefix (buf_2)."""
    if name in kit.cells:
        return name
    found = [full for full in kit.cells if networks.short(full) == name]
    if len(found) == 1:
        return found[0]
    raise kits.KitError(f"kit {kit.name} has no cell {name!r} (it has {', '.join(kit.cells)})")


def pinned(kit, cells):
    """The kit with each CELL/PIN of cells switching at that pin, and the cells' names.

    The pin that the kit's description switches trades places with a side input, which is sound only where the
    side inputs share one level (the non-controlling one of a NAND or NOR), so other cells are refused.
    """
    chosen, names = {}, []
    for text in cells:
        name, _, pin = text.partition("/")
        name = cell(kit, name)
        names.append(name)
        known = kit.cell(name)
        pin = pin or known.input
        if pin == known.input:
            switched = known
        elif pin not in known.side:
            inputs = [known.input, *known.side]
            raise kits.KitError(f"{name} has no input pin {pin!r} (its inputs are {', '.join(inputs)})")
        elif len(set(known.side.values())) != 1:
            raise kits.KitError(f"{name}: its side inputs are held at different levels, so pin {pin} can't switch "
                                f"in place of {known.input}")
        else:
            side = {other: level for other, level in known.side.items() if other != pin}
            side[known.input] = known.side[pin]
            switched = dataclasses.replace(known, input=pin, side=side)
        if chosen.get(name, switched) != switched:
            raise kits.KitError(f"{name} drives and receives at different pins ({chosen[name].input} and {pin}); "
                                f"one run takes one pin of a cell")
        chosen[name] = switched
    return dataclasses.replace(kit, cells={**kit.cells, **chosen}), names


def cases(kit, corner, network, variant, driver, receiver, slew):
    """Both edges of a single net, or both edges with the victim held low and high for a bus of two nets."""
    kit.corner(corner)
    sizes = [len(group) for group in network.groups]
    if len(sizes) == 1:
        return loop.cases(kit, corner, [network.name], driver, [receiver], (slew,), variant)
    if sizes == [2, 2]:
        return bus.cases(kit, corner, [network.name], driver, [receiver], (slew,), variant)
    raise CompareError(f"{network.name}: compare takes one net, or two nets of a driver and one receiver each (a "
                       f"bus), not nets of {'+'.join(map(str, sizes))} ports")


def chosen_methods(methods):
    """(models, calculators) of the methods named, every model and calculator where none is named."""
    known = playback.METHODS + tuple(timing.method(name) for name in timing.CALCULATORS)
    methods = list(dict.fromkeys(methods or known))
    unknown = [method for method in methods if method not in known]
    if unknown:
        raise CompareError(f"no method {', '.join(map(repr, unknown))} (known: {', '.join(known)})")
    return ([method for method in playback.METHODS if method in methods],
            [name for name in timing.CALCULATORS if timing.method(name) in methods])


def run(path, kit_name, corner, driver, receiver, names=(), nets=(), slew=50e-12, out=None, jobs=None, keep=False,
        methods=()):
    """The full net and the models chosen played back between the kit's cells, and OpenSTA's calculators chosen on
    the same stage, as rows of results.csv; with them the path of results.csv and the lines of what was delivered
    and what OpenSTA did. Each case's rows are written as the case ends, so a compare that is stopped keeps the
    cases that ended."""
    from neroma import study

    kit = kits.load(kit_name)
    kit.corner(corner)
    kit, (driver, receiver) = pinned(kit, (driver, receiver))
    if not (math.isfinite(slew) and slew > 0):
        raise CompareError(f"the input slew must be a positive time, not {slew * 1e12:g} ps")
    models, calculators = chosen_methods(methods)
    network, variant = reader.read(path, names, nets)
    chosen = cases(kit, corner, network, variant, driver, receiver, slew)
    networks.provide(kit.name, network.name, variant, network)
    out = Path(out) if out else Path("build") / "compare" / network.name
    print(network.describe(), flush=True)
    results = study.Results(out / "results.csv")
    rows = runner.run_all(kit, chosen, out / "runs", jobs, keep, models, progress=True,
                          done=lambda case, made: results.add(made))
    notes = delivered(networks.prepare(kit.name, network.name, variant)) if "prima" in models else []
    if calculators:
        timed, summary = sta_bench.run(kit, chosen, rows, out / "sta", jobs, keep, calculators)
        results.add(timed)
        rows += timed
        notes += ["OpenSTA: " + line.removeprefix("* ") for line in sta_bench.lines(summary)]
    return rows, results.path, notes


def delivered(prepared):
    """Why PRIMA's model of the net is the net itself, where it is."""
    if not prepared.itself:
        return []
    return [f"prima: {prepared.network.name} is delivered as itself, because {prepared.itself}"]


COLUMNS = [("method", "model", "{}"), ("order", "order", "{}"), ("sink", "sink", "{}"), ("edge", "edge", "{}"), ("victim", "victim", "{}"),
           ("delay ps", "delay_ps", "{:.4g}"), ("slew ps", "slew_out_ps", "{:.4g}"),
           ("delay share", "delay_share", "{:.3g}"), ("slew share", "slew_share", "{:.3g}"),
           ("glitch mV", "glitch_mv", "{:.4g}"), ("glitch error mV", "glitch_error_mv", "{:.3g}")]


def table(rows):
    """One line per method, sink and edge, with the figures of its role and a blank where a role has none. An
    OpenSTA calculator that was not launched has no line, since its message says why."""
    bus = any(row["victim"] for row in rows)
    columns = [column for column in COLUMNS if bus or column[1] not in ("victim", "glitch_mv", "glitch_error_mv")]
    lines = []
    for row in rows:
        if timing.not_launched(row):
            continue
        cells = []
        for _, key, form in columns:
            value = row[key]
            if isinstance(value, float) and (row["model"] == "full" and key.endswith(("share", "error_mv"))
                                             or math.isnan(value) and _not_of_role(row, key)):
                cells.append("")
            else:
                cells.append(form.format(value))
        lines.append(cells)
    widths = [max(len(heading), *(len(line[index]) for line in lines)) for index, (heading, _, _) in
              enumerate(columns)]
    text = ["  ".join(heading.ljust(width) for (heading, _, _), width in zip(columns, widths))]
    text += ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    return "\n".join(text)


def _not_of_role(row, key):
    if row["role"] == "victim":
        return key not in ("glitch_mv", "glitch_error_mv")
    return key in ("glitch_mv", "glitch_error_mv")


def messages(rows):
    """Each method's messages and the reference's, once each, with the number of its cases that gave it."""
    cases = {}
    for row in rows:
        if row["message"]:
            model = "full net (reference)" if row["model"] == "full" else row["model"]
            cases.setdefault((model, row["message"]), set()).add(_case(row))
    total = len({_case(row) for row in rows})
    return [f"{model} in {len(keys)} of {total} cases: {message}" for (model, message), keys in cases.items()]


def _case(row):
    return row["key"][:-len(row["sink"]) - 1]


FIGURES = (("delay share", "delay_share", "{:.3g}"), ("slew share", "slew_share", "{:.3g}"),
           ("glitch error", "glitch_error_mv", "{:.3g} mV"))


def worst(rows, column):
    """The row with the largest value of column among those that have one, and how many have none."""
    valued = [row for row in rows if not math.isnan(row[column])]
    return (max(valued, key=lambda row: row[column]) if valued else None), len(rows) - len(valued)


def summary(rows):
    """One line per method: its worst figure of each role and where, and its size beside the net's own."""
    full = next((row for row in rows if row["model"] == "full"), None)
    lines = []
    for method in dict.fromkeys(row["model"] for row in rows if row["model"] != "full"):
        chosen = [row for row in rows if row["model"] == method]
        if all(timing.not_launched(row) for row in chosen):
            lines.append(f"{method}: not launched")
            continue
        said = []
        for name, column, form in FIGURES:
            role = [row for row in chosen if not _not_of_role(row, column)]
            if not role:
                continue
            found, missing = worst(role, column)
            if found is None:
                said.append(f"no {name} in any of {len(role)} rows")
                continue
            where = f"{found['edge']} at {found['sink']}" + (f", victim {found['victim']}" if found["victim"] else "")
            said.append(f"worst {name} {form.format(found[column])} ({where})"
                        + (f", {missing} of {len(role)} rows without one" if missing else ""))
        lines.append(f"{method}: {'; '.join(said)}{_size(chosen[0], full)}")
    return lines


def _size(row, full):
    states, cards = row.get("states", ""), row.get("cards", "")
    if full is None or states in ("", None) or cards in ("", None):
        return ""
    text = f"; {states} states and {cards} cards against the net's own {full['states']} and {full['cards']}"
    if full["states"] and states > full["states"]:
        text += f" ({states / full['states']:.3g} times its states)"
    return text
