import collections
import concurrent.futures
import dataclasses
import math
import sys
import time
from pathlib import Path

from neroma import characterise
from neroma.benches import bus, loop, networks, stage
from neroma.sta import design, timing
from neroma.sta.annotation import StaError

# a wire delay or a growth of the transition along the wire within this is counted as none
SAME = 0.1e-12


@dataclasses.dataclass
class Written:
    """A written stage and the cases that it times."""

    stage: timing.Stage
    cases: list
    # {receiver port: (driver output pin, receiver input pin)} of the switching ports
    pins: dict
    order: int = None


@dataclasses.dataclass
class Summary:
    """What OpenSTA did for one kit: processes and retries per corner and calculator, the Liberty's warnings once
    per file, and the calculators that were not launched."""

    kit: str
    timings: dict = dataclasses.field(default_factory=dict)
    kit_warnings: dict = dataclasses.field(default_factory=dict)
    fallback: dict = dataclasses.field(default_factory=dict)
    # {corner: [Written]}
    written: dict = dataclasses.field(default_factory=dict)

    @property
    def processes(self):
        return sum(timing.processes for timing in self.timings.values())

    @property
    def retries(self):
        return sum(timing.retries for timing in self.timings.values())


def stage_key(case):
    return case.corner, case.net, case.variant, case.driver, case.receiver, case.slew, bool(case.victim)


def write_stages(kit, cases, folder):
    """{corner: [Written]} of the cases, each stage's netlist and SPEF under folder/CORNER/.

    The cases of one corner that share a net, driver, receiver and input slew are one stage, because OpenSTA times
    both edges at once and takes no victim level. OpenSTA gives no glitch, so only the switching ports are read.
    """
    grouped = collections.defaultdict(dict)
    for case in cases:
        grouped[case.corner].setdefault(stage_key(case), []).append(case)
    found = {}
    for corner, stages in grouped.items():
        found[corner] = []
        for index, chosen in enumerate(stages.values()):
            case = chosen[0]
            prepared = networks.prepare(case.kit, case.net, case.variant)
            network = prepared.network
            if case.victim:
                names, drivers = bus.NAMES, bus.DRIVERS
                switching = [bus.roles(network)[0]]
            else:
                names, drivers = [network.name], stage.DRIVERS
                switching = list(network.receivers)
            module = f"stage{index}"
            verilog, spef = design.write(Path(folder) / corner, kit, case.driver, case.receiver, network, names,
                                         drivers, module)
            pins = design.pins(kit, case.driver, case.receiver, network, drivers)
            pins = {port: pins[port] for port in switching}
            listed = tuple(dict.fromkeys(pin for pair in pins.values() for pin in pair))
            found[corner].append(Written(timing.Stage(module, verilog, spef, case.slew, listed), chosen, pins,
                                         prepared.order))
    return found


def calculator_stages(written, calculator):
    """The stages as one calculator takes them: prima_delivered at Neroma's delivered order, where there is one."""
    if calculator != "prima_delivered":
        return [item.stage for item in written]
    return [dataclasses.replace(item.stage, order=item.order) for item in written if item.order is not None]


def run(kit, cases, played, folder, jobs=None, keep=False, calculators=timing.CALCULATORS):
    """(rows, Summary) of OpenSTA's calculators on every switching receiver port of every case, against the
    full-net rows among played, with jobs processes at a time (as many as ngspice's workers by default)."""
    started = time.time()
    folder = Path(folder) / kit.name
    full = {row["key"]: row for row in played if row["model"] == "full"}
    written = write_stages(kit, cases, folder)
    summary = Summary(kit.name, written=written)
    tasks = {}
    for corner, items in written.items():
        path = kit.liberty(corner)
        running, skipped = timing.launched(path)
        summary.fallback[corner] = {name: timing.fallback_reason(path) for name in skipped if name in calculators}
        for calculator in [name for name in running if name in calculators]:
            tasks[(corner, calculator)] = (path, calculator_stages(items, calculator))
    with concurrent.futures.ThreadPoolExecutor(jobs or loop.jobs_default()) as pool:
        futures = {key: pool.submit(timing.run, path, key[1], stages, folder / key[0] / key[1])
                   for key, (path, stages) in tasks.items()}
        for (corner, calculator), future in futures.items():
            found = future.result()
            summary.timings[(corner, calculator)] = found
            if found.processes:
                summary.kit_warnings.setdefault(str(kit.liberty(corner)), found.kit)
            print(f"neroma: OpenSTA {kit.name} {corner} {calculator}: {len(tasks[(corner, calculator)][1])} stages, "
                  f"{found.processes} processes, {found.retries} retries", file=sys.stderr)
    rows = []
    for corner, items in written.items():
        for item in items:
            for calculator in calculators:
                found = summary.timings.get((corner, calculator))
                rows += _rows(kit, item, calculator, found, summary.fallback[corner].get(calculator), full,
                              folder / corner / calculator)
            if not keep:
                for path in (item.stage.verilog, item.stage.spef):
                    path.unlink()
    print(f"neroma: OpenSTA on {kit.name}: {summary.processes} processes, {summary.retries} retries, "
          f"{time.time() - started:.1f} s", file=sys.stderr)
    return rows, summary


def _rows(kit, item, calculator, found, fallback, full, folder):
    rows = []
    for case in item.cases:
        edge = "rise" if characterise.output_rising(kit, case.driver, case.rising) else "fall"
        for port, (driving, receiving) in item.pins.items():
            key = f"{case.key}/{port}"
            if key not in full:
                raise StaError(f"no full-net row of {key}, so OpenSTA's figures of it have nothing to stand beside")
            order = item.order if calculator == "prima_delivered" and not fallback else ""
            if fallback:
                figures, message = None, fallback
            elif calculator == "prima_delivered" and item.order is None:
                figures, message = None, "Neroma delivers this net as itself, so it has no PRIMA order to set"
            else:
                outcome = found.outcomes[item.stage.module]
                figures, message = outcome.figures, outcome.message
            if figures is None:
                values = dict(loop.NO_FIGURES)
            else:
                arrival, slew = figures[(receiving, edge)]
                values = dict(loop.NO_FIGURES, delay=arrival, wire_delay=arrival - figures[(driving, edge)][0],
                              slew=slew)
                if math.isnan(arrival) or math.isnan(slew):
                    message = "OpenSTA found no arrival or transition at the pin"
            rows.append(row(case, port, timing.method(calculator), order, values, full[key], message,
                            folder if figures is not None else ""))
    return rows


def row(case, port, model, order, values, full, message, folder):
    """A row of results.csv of an OpenSTA figure, with the full net's figures of the same case and port."""
    delay, slew = values["delay"], values["slew"]
    full_delay, full_slew = full["full_delay_ps"] * 1e-12, full["full_slew_ps"] * 1e-12
    return {
        "kit": case.kit, "corner": case.corner, "variant": case.variant, "net": case.net,
        "driver": networks.short(case.driver), "receiver": networks.short(case.receiver), "edge": case.edge,
        "slew_ps": case.slew * 1e12, "victim": case.victim, "sink": port, "role": full["role"], "model": model,
        "order": order, "states": "", "cards": "", "realisation_error": "",
        "delay_ps": delay * 1e12, "wire_delay_ps": values["wire_delay"] * 1e12, "slew_out_ps": slew * 1e12,
        "full_delay_ps": full["full_delay_ps"], "full_slew_ps": full["full_slew_ps"],
        "delay_share": loop.share(delay, full_delay), "slew_share": loop.share(slew, full_slew),
        "glitch_mv": math.nan, "full_glitch_mv": math.nan, "glitch_error_mv": math.nan, "window_ns": "",
        "step_ps": "", "points": "", "cpu_s": "", "stopped_ns": "", "message": message, "folder": str(folder),
        "key": full["key"], "raw_bytes": 0,
    }


def wire_lines(summary):
    """For each calculator that ran, how many sink edges keep the driver pin's transition and how many have no wire
    delay, within SAME, with the largest growth of the transition and the largest wire delay."""
    said = []
    for calculator in timing.CALCULATORS:
        pairs = []
        for corner, items in summary.written.items():
            found = summary.timings.get((corner, calculator))
            if found is None:
                continue
            for item in items:
                outcome = found.outcomes.get(item.stage.module)
                if outcome is None or outcome.figures is None:
                    continue
                figures = outcome.figures
                for driving, receiving in item.pins.values():
                    for edge in timing.EDGES:
                        (leaving, slewed), (arrival, slew) = figures[(driving, edge)], figures[(receiving, edge)]
                        pairs.append((arrival - leaving, slew - slewed))
        if not pairs:
            continue
        wires, growths = [wire for wire, _ in pairs], [growth for _, growth in pairs]
        same = sum(1 for growth in growths if abs(growth) <= SAME)
        none = sum(1 for wire in wires if abs(wire) <= SAME)
        said.append(f"* {timing.method(calculator)}: of {len(pairs)} sink edges, {same} keep the driver pin's transition and "
                    f"{none} have no wire delay, each within {SAME * 1e12:g} ps; the largest growth of the transition "
                    f"along the wire is {max(growths) * 1e12:.4g} ps and the largest wire delay "
                    f"{max(wires) * 1e12:.4g} ps")
    return said


def lines(summary):
    """The report's lines of what OpenSTA did on one kit."""
    stages = sum(len(items) for items in summary.written.values())
    said = [f"* {summary.processes} OpenSTA processes over {stages} stages at "
            f"{len(summary.written)} corners, {summary.retries} of them a stage timed alone after a crash"]
    for (corner, calculator), found in summary.timings.items():
        crashed = [module for module, outcome in found.outcomes.items() if outcome.figures is None]
        if found.retries:
            said.append(f"* {corner} {calculator}: {found.retries} stages retried alone, {len(crashed)} of them "
                        f"crashed alone too and have no figures")
    skipped = collections.defaultdict(list)
    for corner, reasons in summary.fallback.items():
        if reasons:
            skipped[tuple(reasons)].append(corner)
    for calculators, corners in skipped.items():
        said.append(f"* {', '.join(timing.method(name) for name in calculators)} not launched at {', '.join(corners)}: "
                    f"the corner's Liberty has no {' or '.join(timing.CURRENT_TABLES)} tables, so OpenSTA would "
                    f"time them as {timing.FALLBACK} without a message, and their rows name the fallback")
    quiet = [Path(path).name for path, warnings in summary.kit_warnings.items() if not warnings]
    if quiet:
        said.append(f"* no warning on reading {', '.join(quiet)}")
    for path, warnings in summary.kit_warnings.items():
        if warnings:
            listed = "; ".join(f"{message} ({count})" for message, count in warnings.most_common())
            said.append(f"* the kit's Liberty {Path(path).name} drew {sum(warnings.values())} warnings on its read: "
                        f"{listed}")
    return said + wire_lines(summary)

