import concurrent.futures
import dataclasses
import math
import time
from pathlib import Path

from neroma import characterise, delivery, liberty, measure, ngspice, testbench
from neroma.benches import networks, stage
from neroma.benches.loop import (CRAWL, RAMP_START, RECEIVER_LOAD, STEP_POINTS, Case, bounded, input_crossing,
                                 jobs_default, max_step, model_of, reference, reference_stop, say, share)
from neroma.parasitics import spice
from neroma.playback import METHODS, cards
from neroma.reduction import elmore
from neroma.sta import design, paths, timing
from neroma.sta.annotation import StaError

# the path's nets in turn, and the port of fork_m2 at the end of its 600 um branch, whose gate drives short_m1
NETS = ("long_m2", "fork_m2", "short_m1")
BRANCH = "far2"
# the net name of a path case, which plays back every net of NETS
NET = "path"
STAGES = len(NETS)
# a path run is about three stage runs long, so it takes three times the points of one
POINTS = STAGES
FIGURES = ("cell", "wire", "slew")


@dataclasses.dataclass(frozen=True)
class Link:
    """One stage of the path as its deck wires it: the driving cell, the cell at each receiver port, the net, the
    nodes at the driver's input and output and at each receiver port, and the port that carries the path on."""

    index: int
    driver: str
    receiver: str
    net: str
    input: str
    output: str
    ends: dict
    onward: str


def links(kit, nets):
    """The three Links of the path of a kit over the networks of NETS."""
    if len(kit.path) != STAGES:
        raise ValueError(f"kit {kit.name} names no timed path (path = [buffer, inverter, gate] in its TOML)")
    buffer, inverter, gate = kit.path
    found, node = [], "in"
    for index, (driver, receiver, network) in enumerate(zip((buffer, inverter, gate), (inverter, gate, gate), nets),
                                                        1):
        ports = network.receivers
        if len(ports) > 1 and BRANCH not in ports:
            raise ValueError(f"{network.name} has {len(ports)} receiver ports and none named {BRANCH}")
        onward = BRANCH if len(ports) > 1 else ports[0]
        ends = {port: f"s{index}_{k}" for k, port in enumerate(ports, 1)}
        found.append(Link(index, driver, receiver, network.name, node, f"d{index}", ends, onward))
        node = ends[onward]
    return found


def sink(kit):
    """The last gate's input pin, where the path ends, as OpenSTA names it."""
    return f"{design.PATH_LAST}/{kit.cell(kit.path[2]).input}"


def cases(kit, corner, slews=(50e-12,)):
    """Both edges of the path at one corner, on the nets of the corner's extraction variant."""
    if not kit.path:
        return []
    variant = kit.corner(corner).rc
    return [Case(kit.name, corner, NET, kit.path[0], kit.path[2], rising, slew, variant)
            for rising in (True, False) for slew in slews]


def prepared_nets(case):
    return [networks.prepare(case.kit, net, case.variant) for net in NETS]


def deck(kit, case, chain, nets, model, stop, thresholds, built=None, points=STEP_POINTS * POINTS):
    """The path deck with the full nets (model "full") or with each net's model, and the input ramp's 0 to 100 %
    time."""
    vdd = kit.supply(case.corner)
    ramp = thresholds.ramp(case.slew, case.rising)
    stages = []
    for link, network, made in zip(chain, nets, built or [None] * STAGES):
        driver, receiver = kit.cell(link.driver), kit.cell(link.receiver)
        name, text = (network.name, spice.write(network)) if model == "full" else (made.name, made.text)
        loads = [{"instance": kit.instance(f"g{link.index}_{k}", link.receiver,
                                           {receiver.input: node, receiver.output: f"o{link.index}_{k}"}),
                  "output": f"o{link.index}_{k}"}
                 for k, (port, node) in enumerate(link.ends.items(), 1)
                 if port != link.onward or link.index == STAGES]
        stages.append({"index": link.index, "driver": kit.instance(f"drv{link.index}", link.driver,
                                                                   {driver.input: link.input,
                                                                    driver.output: link.output}),
                       "ports": [link.output, *link.ends.values()], "net_name": name, "loads": loads,
                       "net_text": text})
    saved = [f"v({node})" for node in watched(chain)]
    return testbench.render("path.sp.j2",
        title=f"{case.key} {model}", header=kit.header(case.corner), start_level=0 if case.rising else vdd,
        end_level=vdd if case.rising else 0, ramp_start=RAMP_START, ramp_end=RAMP_START + ramp, stages=stages,
        receiver_load=RECEIVER_LOAD, saved=saved, step=f"{max_step(stop, points):.6g}", stop=stop), ramp


def figures(kit, case, chain, vectors, thresholds):
    """The path delay from the input's crossing to the last receiver pin's, the slew there, and each stage's cell
    delay, wire delay and slew at the port that carries the path on. A crossing that is never found leaves nan in
    every figure after it."""
    vdd = kit.supply(case.corner)
    time, rising, start, began = vectors["time"], case.rising, math.nan, math.nan
    stages = []
    for link in chain:
        out_rising = characterise.output_rising(kit, link.driver, rising)
        levels = thresholds.levels(vdd, rising, out_rising)
        if link.index == 1:
            start = began = input_crossing(thresholds.ramp(case.slew, rising), levels["input"] / vdd, rising)
        else:
            start = measure.crossing(time, vectors[f"v({link.input})"], levels["input"], rising, start)
        leaving = measure.crossing(time, vectors[f"v({link.output})"], levels["output"], out_rising, start)
        far = vectors[f"v({link.ends[link.onward]})"]
        arrival = measure.crossing(time, far, levels["output"], out_rising, start)
        stages.append({"cell": leaving - start, "wire": arrival - leaving, "arrival": arrival,
                       "slew": measure.slew(time, far, levels["lower"], levels["upper"], out_rising, start,
                                            thresholds.slew_derate_from_library)})
        rising = out_rising
    return {"delay": stages[-1]["arrival"] - began, "slew": stages[-1]["slew"], "stages": stages}


def complete(found):
    return not any(math.isnan(value) for value in
                   [found["delay"], found["slew"]] + [stage[name] for stage in found["stages"] for name in FIGURES])


NO_FIGURES = {"delay": math.nan, "slew": math.nan,
              "stages": [dict.fromkeys(FIGURES + ("arrival",), math.nan) for _ in range(STAGES)]}


def error_pct(model, full):
    """|model - full| / full of a path delay, in per cent."""
    return abs(model - full) / abs(full) * 100


def watched(chain):
    """Every driver output and receiver port of the path."""
    return [node for link in chain for node in (link.output, *link.ends.values())]


def window(kit, case, chain, nets, folder, ramp):
    """10 x (ramp + the sum over the stages of R_drive C_total + largest Elmore delay), with each driver's
    resistance and each receiver's pin capacitance from their own runs."""
    total = RAMP_START + ramp
    for link, network in zip(chain, nets):
        pin = networks.pin_capacitance(kit, case.corner, link.receiver, folder)
        lumped = elmore.model(network, {port: pin for port in network.receivers})
        resistance = networks.drive_resistance(kit, case.corner, link.driver, folder)
        total += resistance * max(lumped.loads.values()) + max(lumped.delays.values())
    return 10 * total


def link_case(case, link, rising):
    """The single-stage case of one link, as its models are kept: the net, its driver and its receiver."""
    return dataclasses.replace(case, net=link.net, driver=link.driver, receiver=link.receiver, rising=rising)


def run_case(kit, case, folder, keep=False, methods=METHODS, points=STEP_POINTS, progress=False):
    """The path with its full nets in a window doubled at most loop.DOUBLINGS times until every figure is there, then
    with each method's models of all three nets in that window. Returns a row per method."""
    prepared = prepared_nets(case)
    nets = [ready.network for ready in prepared]
    chain = links(kit, nets)
    thresholds = liberty.thresholds(kit.liberty(case.corner))
    base = Path(folder) / case.key
    shared = Path(folder) / case.kit / case.corner
    points = None if points is None else points * POINTS
    size = {"states": sum(delivery.internal_states(network) for network in nets),
            "cards": sum(cards(spice.write(network)) for network in nets)}
    _, ramp = deck(kit, case, chain, nets, "full", 1e-9, thresholds)
    stop = window(kit, case, chain, nets, shared, ramp)

    # reference
    began = time.monotonic()
    if progress:
        say(f"{case.key}: full nets running ({size['states']} states, {size['cards']} cards)")
    result, full, stop = reference(kit, case, watched(chain), lambda window: deck(kit, case, chain, nets, "full",
                                                                                  window, thresholds, None, points)[0],
                                   lambda vectors: figures(kit, case, chain, vectors, thresholds), complete,
                                   base / "full", keep, stop, what="the path")
    step = max_step(stop, points)
    counted = result.points
    stopped = reference_stop(result, stop)
    if progress:
        say(f"{case.key}: full nets done in {time.monotonic() - began:.1f} s" + (f", {stopped}" if stopped else ""))
    sunk = sink(kit)
    rows = [row(case, sunk, "", "full", full, full, stop, step, stopped, base / "full", result, size)]

    # models, a failed or silent run being that method's outcome
    rising = edges(kit, case.rising)
    for method in methods:
        built = [model_of(kit, link_case(case, link, edge), method, shared) for link, edge in zip(chain, rising)]
        made = {"states": _total([model.states for model in built]), "cards": _total([model.cards for model in built]),
                "agreement": max((model.agreement for model in built if not math.isnan(model.agreement)),
                                 default=math.nan)}
        order = "/".join(str(model.order) for model in built)
        lacking = [f"{link.net}: {model.problem}" for link, model in zip(chain, built) if not model.text]
        if lacking:
            message = f"no {method} model of " + "; ".join(lacking)
            if progress:
                say(f"{case.key}: {method} not run, {message}")
            rows.append(row(case, sunk, order, method, NO_FIGURES, full, stop, step, message, "", None, made))
            continue
        began = time.monotonic()
        if progress:
            say(f"{case.key}: {method} running ({made['states']} states, {made['cards']} cards)")
        text = deck(kit, case, chain, nets, method, stop, thresholds, built, points)[0]
        result = bounded(kit, case, watched(chain), text, base / method, keep, CRAWL * counted)
        if result.ok and not result.passed:
            found, message = figures(kit, case, chain, result.vectors, thresholds), result.message
            if math.isnan(found["delay"]):
                message = ngspice.joined("the last receiver pin never crossed", message)
        else:
            found, message = NO_FIGURES, result.message
        if progress:
            say(f"{case.key}: {method} done in {time.monotonic() - began:.1f} s" + (f", {message}" if message else ""))
        rows.append(row(case, sunk, order, method, found, full, stop, step, message, base / method, result, made))
    return rows


def _total(values):
    return None if any(value is None for value in values) else sum(values)


# columns of the path's figures in results.csv, empty on the rows of other benches
COLUMNS = ["path_error_pct"] + [f"stage{index}_{name}_ps" for index in range(1, STAGES + 1) for name in FIGURES]


def row(case, sunk, order, model, found, full, stop, step, message, folder, result=None, size=None):
    """A row of results.csv of one run of the path, with the full nets' path delay and slew beside it."""
    size = size or {}
    stopped = result.stopped if result is not None else None
    split = {f"stage{index}_{name}_ps": stage[name] * 1e12
             for index, stage in enumerate(found["stages"], 1) for name in FIGURES}
    return {
        "kit": case.kit, "corner": case.corner, "variant": case.variant, "net": case.net,
        "driver": networks.short(case.driver), "receiver": networks.short(case.receiver), "edge": case.edge,
        "slew_ps": case.slew * 1e12, "victim": "", "sink": sunk, "role": "path", "model": model, "order": order,
        "states": "" if size.get("states") is None else size["states"],
        "cards": "" if size.get("cards") is None else size["cards"],
        "realisation_error": "" if size.get("agreement") is None or math.isnan(size["agreement"])
        else size["agreement"],
        "delay_ps": found["delay"] * 1e12, "wire_delay_ps": math.nan, "slew_out_ps": found["slew"] * 1e12,
        "full_delay_ps": full["delay"] * 1e12, "full_slew_ps": full["slew"] * 1e12,
        "delay_share": share(found["delay"], full["delay"]), "slew_share": share(found["slew"], full["slew"]),
        "path_error_pct": error_pct(found["delay"], full["delay"]), **split,
        "glitch_mv": math.nan, "full_glitch_mv": math.nan, "glitch_error_mv": math.nan, "window_ns": stop * 1e9,
        "step_ps": step * 1e12, "points": result.points if result is not None else "",
        "cpu_s": result.cpu if result is not None else "",
        "stopped_ns": "" if stopped is None else stopped * 1e9, "message": message,
        "folder": str(folder), "key": f"{case.key}/{sunk}", "raw_bytes": result.raw_bytes if result is not None else 0,
    }


# the second calculation of a path delay, the sum of single-stage delays each run at the slew that the path gives at
# that stage's input, must lie within this share of the path run's delay; a straight ramp in place of each stage's
# real input and a 5 fF load in place of the next stage keep the two a few per cent apart, while a path of the other
# edge lies further off on sky130A
SUM_LIMIT = 0.05


def stage_sum(kit, case, full, folder):
    """The second calculation of the full-net path delay of a case, from its full row: each stage run alone on the
    stage bench with the edge and the slew that the path gives at its input. Returns the path delay, each stage's
    delay and input slew, and their sum, in ps."""
    nets = [ready.network for ready in prepared_nets(case)]
    rising, slew, stages = case.rising, case.slew, []
    for link in links(kit, nets):
        single = link_case(case, link, rising)
        single = dataclasses.replace(single, slew=slew)
        rows = stage.run_case(kit, single, folder, methods=())
        [found] = [row for row in rows if row["sink"] == link.onward]
        stages.append({"delay_ps": found["delay_ps"], "slew_ps": slew * 1e12, "edge": single.edge})
        slew = full[f"stage{link.index}_slew_ps"] * 1e-12
        rising = characterise.output_rising(kit, link.driver, rising)
    summed = sum(found["delay_ps"] for found in stages)
    return {"path_ps": full["delay_ps"], "stages": stages, "sum_ps": summed}


def sum_agrees(path_delay, summed, limit=SUM_LIMIT):
    """Whether a sum of stage delays lies within limit of the path delay; a missing figure never does."""
    return abs(summed - path_delay) <= limit * abs(path_delay)


def pins(kit):
    """For each stage in turn, (its driver's input pin, output pin, the receiver pin that carries the path on), as
    OpenSTA names them on the written path."""
    nets = [networks.network_of(kit.name, net) for net in NETS]
    chain = links(kit, nets)
    gate = design.path_gate(nets[1].receivers.index(chain[1].onward) + 1)
    instances = [design.PATH_BUFFER, design.PATH_INVERTER, gate, design.PATH_LAST]
    found = []
    for index, link in enumerate(chain):
        cell, receiver = kit.cell(link.driver), kit.cell(link.receiver)
        found.append((f"{instances[index]}/{cell.input}", f"{instances[index]}/{cell.output}",
                      f"{instances[index + 1]}/{receiver.input}"))
    return found


def edges(kit, rising):
    """Whether each stage's input rises, in turn, and then whether the last receiver pin does."""
    found = [rising]
    for cell in kit.path:
        found.append(characterise.output_rising(kit, cell, found[-1]))
    return found


def expected_edges(kit):
    """The edge at the last receiver pin for each input edge."""
    return {edge: "rise" if edges(kit, edge == "rise")[-1] else "fall" for edge in timing.EDGES}


def sta_figures(kit, timed, edge):
    """The path figures of one input edge from OpenSTA's rows: the arrival at the last receiver pin, its
    transition, and each stage's cell delay, wire delay and transition at its far end."""
    stages = []
    for entering, leaving, reaching in pins(kit):
        start, out, far = (timed.row(edge, pin) for pin in (entering, leaving, reaching))
        stages.append({"cell": out.arrival - start.arrival, "wire": far.arrival - out.arrival,
                       "slew": far.slew, "arrival": far.arrival})
    begun = timed.row(edge, paths.INPUT).arrival
    return {"delay": stages[-1]["arrival"] - begun, "slew": stages[-1]["slew"], "stages": stages}


def full_figures(found):
    """The path figures of a full row of results.csv, in seconds."""
    return {"delay": found["delay_ps"] * 1e-12, "slew": found["slew_out_ps"] * 1e-12,
            "stages": [{name: found[f"stage{index}_{name}_ps"] * 1e-12 for name in FIGURES}
                       for index in range(1, STAGES + 1)]}


def timed(kit, chosen, played, folder, jobs=None, keep=False, calculators=timing.CALCULATORS):
    """(rows, report lines) of OpenSTA's calculators on the path cases among chosen, each calculator in a process
    of its own at each corner and slew, against the full-net rows among played."""
    chosen = [case for case in chosen if case.net == NET]
    full = {row["key"]: row for row in played if row["model"] == "full" and row["role"] == "path"}
    sunk, expected = sink(kit), expected_edges(kit)
    groups = {}
    for case in chosen:
        groups.setdefault((case.corner, case.variant, case.slew), []).append(case)
    tasks, said = {}, []
    for (corner, variant, slew), cases_of in groups.items():
        where = Path(folder) / kit.name / corner / f"{slew * 1e12:g}ps"
        nets = [networks.prepare(kit.name, net, variant).network for net in NETS]
        verilog, spef = design.write_path(where, kit, kit.path, nets, BRANCH)
        liberty_file = kit.liberty(corner)
        running, _ = timing.launched(liberty_file)
        for calculator in calculators:
            if calculator in paths.REFUSED:
                reason = (f"{timing.NOT_LAUNCHED}{calculator} sets one PRIMA order for every net, and the path's "
                          f"nets each have their own")
            elif calculator not in running:
                reason = timing.fallback_reason(liberty_file)
            else:
                reason = None
            tasks[(corner, variant, slew, calculator)] = (liberty_file, verilog, spef, where / calculator, reason)
    with concurrent.futures.ThreadPoolExecutor(jobs or jobs_default()) as pool:
        futures = {key: pool.submit(paths.run, liberty_file, key[3], verilog, spef, key[2], sunk, expected, run_in)
                   for key, (liberty_file, verilog, spef, run_in, reason) in tasks.items() if reason is None}
        outcomes = {key: future.result() for key, future in futures.items()}
    rows = []
    for (corner, variant, slew, calculator), (_, verilog, spef, run_in, reason) in tasks.items():
        outcome = outcomes.get((corner, variant, slew, calculator))
        if outcome is not None and outcome.rows is None:
            said.append(f"* {corner} {calculator}: {outcome.message}")
        for case in groups[(corner, variant, slew)]:
            key = f"{case.key}/{sunk}"
            if key not in full:
                raise StaError(f"no full-net row of {key}, so OpenSTA's path has nothing to stand beside")
            if reason is None and outcome.rows is not None:
                found, message = sta_figures(kit, outcome, case.edge), ""
            else:
                found, message = NO_FIGURES, reason or outcome.message
            made = row(case, sunk, "", timing.method(calculator), found, full_figures(full[key]), math.nan, math.nan,
                       message, run_in if reason is None else "")
            rows.append(dict(made, window_ns="", step_ps=""))
    if not keep:
        for where in {task[1] for task in tasks.values()} | {task[2] for task in tasks.values()}:
            where.unlink()
    launched = sorted({key[3] for key in futures})
    said.insert(0, f"* {len(futures)} OpenSTA processes timed the path of {kit.name} at {len(groups)} corners under "
                   f"{', '.join(launched) or 'no calculator'}, each read at {sunk}")
    return rows, said
