import concurrent.futures
import dataclasses
import math
import os
import sys
import time
from pathlib import Path

from neroma import characterise, delivery, ngspice
from neroma.benches import networks
from neroma.benches.networks import short
from neroma.parasitics import spice
from neroma.playback import METHODS, cards
from neroma.reduction import elmore
from neroma.sta import design

RAW_BUDGET = 1_000_000
UNBOUNDED = 2.0
# a model that needs more points than this many times the full net's in the same window is crawling
CRAWL = 3
RECEIVER_LOAD = characterise.RECEIVER_LOAD
# every run of one comparison steps at most window / STEP_POINTS, never below STEP_FLOOR; STEP_POINTS is the
# fewest points a window that kept every full-net figure of the CI sample within the step study's agreement
STEP_FLOOR = 1e-12
STEP_POINTS = 3000
RAMP_START = 20e-12
DOUBLINGS = 2
SHARE_PERCENT = 0.05
SHARE_FLOOR = 2e-12
NO_FIGURES = {"delay": math.nan, "wire_delay": math.nan, "slew": math.nan, "glitch": math.nan}
# figures that each role must have
NEEDED = {"receiver": ("delay", "wire_delay", "slew"), "aggressor": ("delay", "wire_delay", "slew"),
          "victim": ("glitch",)}


class ReferenceFailed(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Case:
    kit: str
    corner: str
    net: str
    driver: str
    receiver: str
    rising: bool
    slew: float
    variant: str = "nominal"
    # the quiet level of a bus's victim far end, low or high; empty for a single net
    victim: str = ""

    @property
    def edge(self):
        return "rise" if self.rising else "fall"

    @property
    def key(self):
        key = f"{self.kit}/{self.corner}/{self.net}/{short(self.driver)}/{short(self.receiver)}/{self.edge}/{self.slew * 1e12:g}ps"
        return f"{key}/victim-{self.victim}" if self.victim else key


@dataclasses.dataclass
class Bench:
    """What the run loop needs of a testbench: its deck of the full net or of a model, its figures of a run, the
    role of each port that it measures, the nodes to watch, and a check of the reference run."""

    deck: object
    figures: object
    roles: dict
    watched: list
    check: object = None
    # (driver instance, design input) of each net, and each net's name, as the stage's SPEF and Verilog give them
    drivers: tuple = ()
    names: tuple = ()


def share(model, full):
    return abs(model - full) / max(SHARE_PERCENT * abs(full), SHARE_FLOOR)


def max_step(stop, points=STEP_POINTS):
    """The maximum step of a run in a window of stop seconds: stop / points, never below STEP_FLOOR, and
    STEP_FLOOR itself where points is None."""
    if points is None:
        return STEP_FLOOR
    if not points >= 1:
        raise ValueError(f"a step rule of {points} points a window")
    return max(STEP_FLOOR, stop / points)


def input_crossing(ramp, share, rising):
    """Time at which the ideal input ramp of a bench deck passes the given share of the supply.

    The source is a straight PWL segment, so its crossing is known exactly and v(in) is not saved, which keeps a
    slow corner's longest window under the raw-file budget.
    """
    return RAMP_START + ramp * (share if rising else 1 - share)


def missing(figures, roles):
    """A port whose role's figures are not all there."""
    return any(math.isnan(figures[port][name]) for port, role in roles.items() for name in NEEDED[role])


def window(kit, case, prepared, folder, thresholds, ramp):
    """10 x (ramp + R_drive C_total + largest Elmore delay), with the driver's resistance and the receiver's pin
    capacitance from their own runs."""
    pin = networks.pin_capacitance(kit, case.corner, case.receiver, folder)
    lumped = elmore.model(prepared.network, {port: pin for port in prepared.network.receivers})
    resistance = networks.drive_resistance(kit, case.corner, case.driver, folder)
    return 10 * (RAMP_START + ramp + resistance * max(lumped.loads.values()) + max(lumped.delays.values()))


def model_of(kit, case, method, folder):
    if method == "elmore":
        return networks.elmore_model(kit, case, folder)
    return networks.net_models(case.kit, case.net, case.variant)[method]


def bounded(kit, case, watched, deck, folder, keep, limit=None):
    """A bench run held to the raw-file budget, and to limit points where given, and stopped where a watched node
    passes twice the supply either way, as a diverging model does long before the window ends."""
    return ngspice.run(deck, folder, keep, budget=RAW_BUDGET, watched=watched,
                       level=UNBOUNDED * kit.supply(case.corner), limit=limit)


def say(text):
    print(f"neroma: {text}", file=sys.stderr, flush=True)


def reference_stop(result, stop):
    """Where the full net's run stopped before the end of its window, though its ports have their figures."""
    if result.stopped is None:
        return ""
    return f"the reference run stopped at {result.stopped * 1e9:.3g} ns of its {stop * 1e9:.3g} ns window ({result.message})"


def reference(kit, case, watched, deck, figures, complete, folder, keep, stop, check=None, what="the far end"):
    """(run, figures, window) of a reference run in a window doubled at most DOUBLINGS times until complete(figures)
    holds. The run's CPU time holds every window that it tried. A failed run, one stopped before its figures are
    all there, and one that lacks them after the last doubling raise ReferenceFailed."""
    spent = 0.0
    for attempt in range(DOUBLINGS + 1):
        result = bounded(kit, case, watched, deck(stop), folder, keep)
        spent += result.cpu
        if not result.ok or result.passed:
            raise ReferenceFailed(f"reference run failed ({result.message}) in {result.folder}")
        if check:
            check(result)
        found = figures(result.vectors)
        if complete(found):
            return dataclasses.replace(result, cpu=spent), found, stop
        if result.stopped is not None:
            raise ReferenceFailed(f"{what} never crossed its thresholds before {result.message}, in {result.folder}")
        if attempt < DOUBLINGS:
            stop *= 2
    raise ReferenceFailed(f"{what} never crossed its thresholds within {stop:.3g} s after {DOUBLINGS} doublings of "
                          f"the window, in {result.folder}")


def play(kit, case, prepared, bench, stop, folder, keep=False, methods=METHODS, points=STEP_POINTS,
         progress=False):
    """The full net in a window doubled at most DOUBLINGS times until its ports have their figures, then each model
    in that window.

    Every run stops after the points that fit the raw-file budget, and a model run after CRAWL times the points
    of the full-net run, so a run that crawls ends with its message and its stop time as the outcome of its model.
    A model run that passes twice the supply has no figures. With progress, each run is named as it starts and
    its time given as it ends.
    """
    base = Path(folder) / case.key
    shared = Path(folder) / case.kit / case.corner
    network = prepared.network
    written = design.write(base, kit, case.driver, case.receiver, network, bench.names or [network.name],
                           bench.drivers)
    size = {"states": delivery.internal_states(network), "cards": cards(spice.write(network))}

    # reference
    began = time.monotonic()
    if progress:
        say(f"{case.key}: full net running ({size['states']} states, {size['cards']} cards)")
    result, full, stop = reference(kit, case, bench.watched, lambda window: bench.deck("full", window),
                                   bench.figures, lambda found: not missing(found, bench.roles), base / "full", keep,
                                   stop, bench.check, "the far end")
    step = max_step(stop, points)
    counted = result.points
    stopped = reference_stop(result, stop)
    if progress:
        say(f"{case.key}: full net done in {time.monotonic() - began:.1f} s" + (f", {stopped}" if stopped else ""))
    rows = [row(case, "", "full", port, full[port], full[port], stop, step, stopped, base / "full", result, size,
                role)
            for port, role in bench.roles.items()]

    # models, a failed or silent run being that model's outcome
    for method in methods:
        model = model_of(kit, case, method, shared)
        made = {"states": model.states, "cards": model.cards, "agreement": model.agreement}
        if not model.text:
            if progress:
                say(f"{case.key}: {method} not run, {model.problem}")
            rows += [row(case, model.order, method, port, NO_FIGURES, full[port], stop, step, model.problem, "",
                         None, made, role) for port, role in bench.roles.items()]
            continue
        began = time.monotonic()
        if progress:
            say(f"{case.key}: {method} running ({made['states']} states, {made['cards']} cards)")
        result = bounded(kit, case, bench.watched, bench.deck(method, stop, model), base / method, keep,
                         CRAWL * counted)
        if result.ok and not result.passed:
            figures, message = bench.figures(result.vectors), result.message
            if missing(figures, bench.roles):
                message = ngspice.joined("a crossing was never found", message)
        else:
            figures, message = {port: dict(NO_FIGURES) for port in bench.roles}, result.message
        if progress:
            say(f"{case.key}: {method} done in {time.monotonic() - began:.1f} s" + (f", {message}" if message else ""))
        rows += [row(case, model.order, method, port, figures[port], full[port], stop, step, message,
                     base / method, result, made, role) for port, role in bench.roles.items()]
    if not keep:
        for path in written:
            path.unlink()
    return rows


def row(case, order, model, sink, figures, full, stop, step, message, folder, result=None, size=None,
        role="receiver"):
    size = size or {}
    stopped = result.stopped if result is not None else None
    glitch, full_glitch = figures.get("glitch", math.nan) * 1e3, full.get("glitch", math.nan) * 1e3
    return {
        "kit": case.kit, "corner": case.corner, "variant": case.variant, "net": case.net,
        "driver": short(case.driver),
        "receiver": short(case.receiver), "edge": case.edge, "slew_ps": case.slew * 1e12, "victim": case.victim,
        "sink": sink, "role": role, "model": model, "order": order,
        "states": "" if size.get("states") is None else size["states"],
        "cards": "" if size.get("cards") is None else size["cards"],
        "realisation_error": "" if size.get("agreement") is None or math.isnan(size["agreement"])
        else size["agreement"],
        "delay_ps": figures["delay"] * 1e12, "wire_delay_ps": figures["wire_delay"] * 1e12,
        "slew_out_ps": figures["slew"] * 1e12, "full_delay_ps": full["delay"] * 1e12,
        "full_slew_ps": full["slew"] * 1e12, "delay_share": share(figures["delay"], full["delay"]),
        "slew_share": share(figures["slew"], full["slew"]), "glitch_mv": glitch, "full_glitch_mv": full_glitch,
        "glitch_error_mv": abs(glitch - full_glitch), "window_ns": stop * 1e9,
        "step_ps": step * 1e12, "points": result.points if result is not None else "",
        "cpu_s": result.cpu if result is not None else "",
        "stopped_ns": "" if stopped is None else stopped * 1e9, "message": message,
        "folder": str(folder), "key": f"{case.key}/{sink}", "raw_bytes": result.raw_bytes if result is not None else 0,
    }


def run_all(kit, chosen, folder, run_case, jobs=None, keep=False, methods=METHODS, points=STEP_POINTS,
            progress=False, done=None):
    """Every case through run_case, in a pool of ngspice workers, with the rows in the order of the cases.

    done(case, rows) is called in this thread as each case ends, in the order they end. A failed reference run or an
    interrupt stops everything: the cases not yet started are cancelled, and those running are waited for and
    dropped.
    """
    rows, count = [None] * len(chosen), 0
    with ngspice.pool(jobs or jobs_default()) as pool:
        futures = {pool.submit(run_case, kit, case, folder, keep, methods, points, progress): index
                   for index, case in enumerate(chosen)}
        try:
            for future in concurrent.futures.as_completed(futures):
                index = futures[future]
                rows[index] = future.result()
                count += 1
                if done:
                    done(chosen[index], rows[index])
                say(f"{count}/{len(futures)} cases")
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return [found for made in rows for found in made]


def cases(kit, corner, nets, drivers, receivers, slews=(50e-12,), variant=None):
    """Every case of the nets, drivers, receivers, slews and both edges at one corner, on the nets of the corner's
    own extraction variant unless another is named (routed nets have one extraction for every corner)."""
    if isinstance(drivers, str):
        drivers = [drivers]
    variant = variant or kit.corner(corner).rc
    return [Case(kit.name, corner, net, driver, receiver, rising, slew, variant)
            for net in nets for driver in drivers for receiver in receivers for rising in (True, False)
            for slew in slews]


def jobs_default():
    return int(os.environ.get("NEROMA_JOBS", 0)) or ngspice.cores()
