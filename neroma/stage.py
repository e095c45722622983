import collections
import dataclasses
import math
import os
import sys
import threading
from pathlib import Path

from neroma import characterise, delivery, kits, liberty, measure, ngspice, playback, testbench
from neroma.playback import METHODS, cards
from neroma.layout import extract
from neroma.parasitics import spef, spice
from neroma.sta import design
from neroma.reduction import elmore

ROOT = Path(__file__).resolve().parent.parent
ROUTED = Path("tests") / "fixtures" / "routed"
ROUTED_VARIANT = "routed"
ROUTED_SPEF = "gcd.spef"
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
# nets that hold more than one net: ports of each, driver first
BUSES = {"bus2_m2": (2, 2)}
VICTIM_STATES = ("low", "high")
# (driver instance, design input) of a single net's stage, as its deck, netlist and SPEF name them
DRIVERS = (("drv", "in"),)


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


def short(cell):
    """A cell's name without its library prefix: buf_2 for sky130_fd_sc_hd__buf_2, buf_4 for sg13g2_buf_4."""
    return cell.split("__")[-1].removeprefix("sg13g2_")


def share(model, full):
    return abs(model - full) / max(SHARE_PERCENT * abs(full), SHARE_FLOOR)


def net_file(kit, net, variant="nominal"):
    """The extracted netlist of a drawn net at one extraction variant, which its header must name."""
    name = extract.netlist_name(net, variant)
    for base in (ROOT, Path.cwd()):
        path = base / "tests" / "cases" / "nets" / kit / name
        if path.is_file():
            named = extract.read_variant(path.read_text(), path)
            if named != variant:
                raise extract.ExtractError(f"{path}: its header names variant {named}, not {variant}")
            return path
    raise FileNotFoundError(f"no extracted netlist {name} of {kit} under tests/cases/nets/{kit}/")


def routed_folder(kit):
    """The routed nets of the flow platform of a kit, as committed under tests/fixtures/routed/."""
    platform = kits.load(kit).platform
    if not platform:
        raise FileNotFoundError(f"kit {kit} names no flow platform, so it has no routed nets")
    for base in (ROOT, Path.cwd()):
        folder = base / ROUTED / platform
        if folder.is_dir():
            return folder
    raise FileNotFoundError(f"no routed nets of {kit} under {ROUTED / platform}/")


def routed_nets(kit):
    """The routed nets of the sample: those whose SPICE form is committed beside the flow's SPEF."""
    found = sorted(path.stem for path in routed_folder(kit).glob("*.spice"))
    if not found:
        raise FileNotFoundError(f"no routed nets of {kit} in {routed_folder(kit)}")
    return found


def routed_spef(kit):
    path = routed_folder(kit) / ROUTED_SPEF
    if not path.is_file():
        raise FileNotFoundError(f"no SPEF of the routed design of {kit} at {path}")
    return path


def routed_network(kit, net):
    """A routed net read from the flow's SPEF, named as its SPICE form is (req_msg_16_ for req_msg[16])."""
    path = routed_spef(kit)
    found = once(("spef", str(path)), lambda: spef.load(path))
    names = [name for name in found.nets if spef.safe(name) == net]
    if len(names) != 1:
        raise FileNotFoundError(f"{path}: {len(names)} nets named {net} once their names are made safe for SPICE")
    return spef.read(path, names, found)


_locks = collections.defaultdict(threading.Lock)
_locks_lock = threading.Lock()
_made = {}


def once(key, make):
    """make() for key, run once per process even when several workers ask for it at the same time."""
    with _locks_lock:
        lock = _locks[key]
    with lock:
        if key not in _made:
            _made[key] = make()
        return _made[key]


def network_of(kit, net, variant="nominal"):
    """The network of a net of a kit at one extraction variant, or a routed net, once per process."""
    def make():
        if variant == ROUTED_VARIANT:
            return routed_network(kit, net)
        return spice.read(net_file(kit, net, variant), nets=BUSES.get(net, ()))

    return once(("network", kit, net, variant), make)


def provide(kit, net, variant, network):
    """Registers a network that the user gives as the net of that kit, name and variant for the runs of this
    process."""
    with _locks_lock:
        known = _made.setdefault(("network", kit, net, variant), network)
    if known is not network:
        raise ValueError(f"{kit} net {net} ({variant}) was given twice")


def prepare(kit, net, variant="nominal"):
    """The net of a kit at one extraction variant with its delivered PRIMA model, once per process."""
    return once(("prima", kit, net, variant),
                lambda: delivery.deliver(network_of(kit, net, variant), f"{net}_prima"))


def net_models(kit, net, variant="nominal"):
    """The models of a net that serve every driver, receiver and corner of its variant: AWE, block Arnoldi and
    PRIMA."""
    return once(("models", kit, net, variant), lambda: _net_models(kit, net, variant))


def _net_models(kit, net, variant):
    prepared = prepare(kit, net, variant)
    return {"prima": playback.prima_model(prepared), "arnoldi": playback.arnoldi_model(prepared, f"{net}_arnoldi"),
            "awe": playback.awe_model(prepared, f"{net}_awe")}


def elmore_model(kit, case, folder):
    """The Elmore model of the case's net, loaded by the pin capacitance of its receiver cell at its corner."""
    def make():
        network = prepare(case.kit, case.net, case.variant).network
        pin = pin_capacitance(kit, case.corner, case.receiver, folder)
        return playback.elmore_model(network, pin, f"{case.net}_elmore_{short(case.receiver)}_{case.corner}")

    return once(("elmore", case.kit, case.corner, case.net, case.receiver), make)


def elmore_recorded(kit, corner, net, receiver):
    """The Elmore model that a run of this process built, or None. receiver may be the short name."""
    for key, made in _made.items():
        if key[0] == "elmore" and key[1:4] == (kit, corner, net) and short(key[4]) == short(receiver):
            return made
    return None


def measured(kit):
    """{(corner, cell): {"pin": F, "drive": ohm}} of what the runs of this process measured of the kit's cells."""
    found = {}
    for key, value in _made.items():
        if key[0] in ("pin", "drive") and key[1] == kit:
            found.setdefault((key[2], key[3]), {})[key[0]] = value
    return found


def drive_resistance(kit, corner, cell, folder):
    return once(("drive", kit.name, corner, cell),
                lambda: characterise.drive_resistance(kit, corner, cell, Path(folder) / "drive" / short(cell)))


def pin_capacitance(kit, corner, cell, folder):
    return once(("pin", kit.name, corner, cell),
                lambda: characterise.pin_capacitance(kit, corner, cell, Path(folder) / "pin" / short(cell)))


def max_step(stop, points=STEP_POINTS):
    """The maximum step of a run in a window of stop seconds: stop / points, never below STEP_FLOOR, and
    STEP_FLOOR itself where points is None."""
    if points is None:
        return STEP_FLOOR
    if not points >= 1:
        raise ValueError(f"a step rule of {points} points a window")
    return max(STEP_FLOOR, stop / points)


def _deck(kit, case, prepared, model, stop, thresholds, playback=None, points=STEP_POINTS):
    """The stage deck of the full net (model "full") or of a model played back."""
    vdd = kit.supply(case.corner)
    driver, receiver = kit.cell(case.driver), kit.cell(case.receiver)
    ramp = thresholds.ramp(case.slew, case.rising)
    network = prepared.network
    if model == "full":
        net_name, net_text = network.name, spice.write(network)
    else:
        net_name, net_text = playback.name, playback.text
    nodes = ["drv"] + receiver_nodes(network)
    receivers = [{"instance": kit.instance(f"r{k}", case.receiver, {receiver.input: node, receiver.output: f"out{k}"}),
                  "output": f"out{k}"} for k, node in enumerate(nodes[1:], 1)]
    return testbench.render("stage.sp.j2",
        title=f"{case.key} {model}", header=kit.header(case.corner), start_level=0 if case.rising else vdd,
        end_level=vdd if case.rising else 0, ramp_start=RAMP_START, ramp_end=RAMP_START + ramp,
        driver=kit.instance("drv", case.driver, {driver.input: "in", driver.output: "drv"}),
        ports=nodes, net_name=net_name, receivers=receivers, receiver_load=RECEIVER_LOAD, net_text=net_text,
        saved=["v(drv)", *(f"v({node})" for node in nodes[1:])], step=f"{max_step(stop, points):.6g}",
        stop=stop), ramp


def receiver_nodes(network):
    return [f"rcv{k}" for k in range(1, len(network.ports))]


def input_crossing(ramp, share, rising):
    """Time at which the ideal input ramp of the stage deck passes the given share of the supply.

    The source is a straight PWL segment, so its crossing is known exactly and v(in) is not saved, which keeps a
    slow corner's longest window under the raw-file budget.
    """
    return RAMP_START + ramp * (share if rising else 1 - share)


def _figures(case, kit, vectors, thresholds, network):
    """Delay, wire delay and slew at every receiver port, keyed by the port's name in the net."""
    out_rising = characterise.output_rising(kit, case.driver, case.rising)
    vdd = kit.supply(case.corner)
    levels = thresholds.levels(vdd, case.rising, out_rising)
    time, driven = vectors["time"], vectors["v(drv)"]
    start = input_crossing(thresholds.ramp(case.slew, case.rising), levels["input"] / vdd, case.rising)
    leaving = measure.crossing(time, driven, levels["output"], out_rising, start)
    found = {}
    for sink, node in zip(network.ports[1:], receiver_nodes(network)):
        far = vectors[f"v({node})"]
        arrival = measure.crossing(time, far, levels["output"], out_rising, start)
        found[sink] = {"delay": arrival - start, "wire_delay": arrival - leaving,
                       "slew": measure.slew(time, far, levels["lower"], levels["upper"], out_rising, start,
                                            thresholds.slew_derate_from_library)}
    return found


# figures that each role must have
NEEDED = {"receiver": ("delay", "wire_delay", "slew"), "aggressor": ("delay", "wire_delay", "slew"),
          "victim": ("glitch",)}


def _missing(figures, roles):
    """A port whose role's figures are not all there."""
    return any(math.isnan(figures[port][name]) for port, role in roles.items() for name in NEEDED[role])


def window(kit, case, prepared, folder, thresholds, ramp):
    """10 x (ramp + R_drive C_total + largest Elmore delay), with the driver's resistance and the receiver's pin
    capacitance from their own runs."""
    pin = pin_capacitance(kit, case.corner, case.receiver, folder)
    lumped = elmore.model(prepared.network, {port: pin for port in prepared.network.receivers})
    resistance = drive_resistance(kit, case.corner, case.driver, folder)
    return 10 * (RAMP_START + ramp + resistance * max(lumped.loads.values()) + max(lumped.delays.values()))


def model_of(kit, case, method, folder):
    if method == "elmore":
        return elmore_model(kit, case, folder)
    return net_models(case.kit, case.net, case.variant)[method]


def bounded(kit, case, watched, deck, folder, keep, limit=None):
    """A stage run held to the raw-file budget, and to limit points where given, and stopped where a watched node
    passes twice the supply either way, as a diverging model does long before the window ends."""
    return ngspice.run(deck, folder, keep, budget=RAW_BUDGET, watched=watched,
                       level=UNBOUNDED * kit.supply(case.corner), limit=limit)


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
    drivers: tuple = DRIVERS
    names: tuple = ()


def run_case(kit, case, folder, keep=False, methods=METHODS, points=STEP_POINTS):
    """The full net, then each model, all in the same window and at the same maximum step. Returns a row per model
    and receiver port."""
    prepared = prepare(case.kit, case.net, case.variant)
    network = prepared.network
    thresholds = liberty.thresholds(kit.liberty(case.corner))
    bench = Bench(lambda model, stop, built=None: _deck(kit, case, prepared, model, stop, thresholds, built,
                                                        points)[0],
                  lambda vectors: _figures(case, kit, vectors, thresholds, network),
                  dict.fromkeys(network.receivers, "receiver"), ["drv", *receiver_nodes(network)])
    _, ramp = _deck(kit, case, prepared, "full", 1e-9, thresholds)
    return play(kit, case, prepared, bench, window(kit, case, prepared, Path(folder) / case.kit / case.corner,
                                                   thresholds, ramp), folder, keep, methods, points)


def play(kit, case, prepared, bench, stop, folder, keep=False, methods=METHODS, points=STEP_POINTS):
    """The full net in a window doubled at most DOUBLINGS times until its ports have their figures, then each model
    in that window.

    Every run stops after the points that fit the raw-file budget, and a model run after CRAWL times the points
    of the full-net run, so a run that crawls ends with its message and its stop time as the outcome of its model.
    A model run that passes twice the supply has no figures.
    """
    base = Path(folder) / case.key
    shared = Path(folder) / case.kit / case.corner
    network = prepared.network
    written = design.write(base, kit, case.driver, case.receiver, network, bench.names or [network.name],
                           bench.drivers)

    # reference
    spent = 0.0
    for attempt in range(DOUBLINGS + 1):
        result = bounded(kit, case, bench.watched, bench.deck("full", stop), base / "full", keep)
        spent += result.cpu
        if not result.ok or result.passed:
            raise ReferenceFailed(f"reference run failed ({result.message}) in {result.folder}")
        if bench.check:
            bench.check(result)
        full = bench.figures(result.vectors)
        if not _missing(full, bench.roles):
            break
        if result.stopped is not None:
            raise ReferenceFailed(f"the far end never crossed its thresholds before {result.message}, in "
                                  f"{result.folder}")
        if attempt < DOUBLINGS:
            stop *= 2
    else:
        raise ReferenceFailed(f"the far end never crossed its thresholds within {stop:.3g} s after {DOUBLINGS} "
                              f"doublings of the window, in {result.folder}")
    step = max_step(stop, points)
    counted = result.points
    # the reference's CPU time holds every window it tried
    result = dataclasses.replace(result, cpu=spent)
    size = {"states": delivery.internal_states(network), "cards": cards(spice.write(network))}
    rows = [_row(case, "", "full", port, full[port], full[port], stop, step, "", base / "full", result, size,
                 role)
            for port, role in bench.roles.items()]

    # models, a failed or silent run being that model's outcome
    for method in methods:
        model = model_of(kit, case, method, shared)
        size = {"states": model.states, "cards": model.cards, "agreement": model.agreement}
        if not model.text:
            rows += [_row(case, model.order, method, port, NO_FIGURES, full[port], stop, step, model.problem, "",
                          None, size, role) for port, role in bench.roles.items()]
            continue
        result = bounded(kit, case, bench.watched, bench.deck(method, stop, model), base / method, keep,
                         CRAWL * counted)
        if result.ok and not result.passed:
            figures, message = bench.figures(result.vectors), result.message
            if _missing(figures, bench.roles):
                message = ngspice.joined("a crossing was never found", message)
        else:
            figures, message = {port: dict(NO_FIGURES) for port in bench.roles}, result.message
        rows += [_row(case, model.order, method, port, figures[port], full[port], stop, step, message,
                      base / method, result, size, role) for port, role in bench.roles.items()]
    if not keep:
        for path in written:
            path.unlink()
    return rows


def _row(case, order, model, sink, figures, full, stop, step, message, folder, result=None, size=None,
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


def cases(kit, corner, nets, drivers, receivers, slews=(50e-12,), variant=None):
    """Every case of the nets, drivers, receivers, slews and both edges at one corner, on the nets of the corner's
    own extraction variant unless another is named (routed nets have one extraction for every corner)."""
    if isinstance(drivers, str):
        drivers = [drivers]
    variant = variant or kit.corner(corner).rc
    return [Case(kit.name, corner, net, driver, receiver, rising, slew, variant)
            for net in nets for driver in drivers for receiver in receivers for rising in (True, False)
            for slew in slews]


def bus_cases(kit, corner, nets, drivers, receivers, slews=(50e-12,), variant=None):
    """Every case of the buses with the aggressor switching both ways, once with the victim held low and once
    held high."""
    return [dataclasses.replace(case, victim=state) for case in cases(kit, corner, nets, drivers, receivers, slews,
                                                                      variant) for state in VICTIM_STATES]


def run_all(kit, chosen, folder, jobs=None, keep=False, methods=METHODS, points=STEP_POINTS):
    """Every case, in a pool of ngspice workers. A failed reference run stops everything."""
    from neroma import bus

    rows, done = [], 0
    with ngspice.pool(jobs or jobs_default()) as pool:
        futures = [pool.submit(bus.run_case if case.victim else run_case, kit, case, folder, keep, methods, points)
                   for case in chosen]
        for future in futures:
            rows.extend(future.result())
            done += 1
            print(f"neroma: {done}/{len(futures)} cases", file=sys.stderr)
    return rows


def jobs_default():
    return int(os.environ.get("NEROMA_JOBS", 0)) or ngspice.cores()
