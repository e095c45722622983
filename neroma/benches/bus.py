import dataclasses
from pathlib import Path

from neroma import characterise, liberty, measure, testbench
from neroma.benches import loop, networks
from neroma.benches.loop import (METHODS, NO_FIGURES, RAMP_START, RECEIVER_LOAD, STEP_POINTS, Bench,
                                 ReferenceFailed, input_crossing, max_step, play, window)
from neroma.parasitics import spice

# deck nodes of the aggressor's and the victim's ports, in the bus's port order
NODES = ("adrv", "arcv", "vdrv", "vrcv")
# (driver instance, design input) of the aggressor and the victim, and their nets' names, in the stage's netlist and
# SPEF
DRIVERS = (("agg", "in"), ("vic", "quiet"))
NAMES = ("aggressor", "victim")
# a victim far end further than this share of the supply from its rail before the aggressor moves is not quiet
QUIET = 0.01
VICTIM_STATES = ("low", "high")


def roles(network):
    """(aggressor far-end port, victim far-end port) of a two-wire bus, or an error naming what it holds."""
    groups = network.groups
    if [len(group) for group in groups] != [2, 2]:
        raise ReferenceFailed(f"{network.name}: the bus bench takes two nets of a driver and a receiver each, "
                              f"not nets of {'+'.join(str(len(group)) for group in groups)} ports")
    return groups[0][1], groups[1][1]


def quiet(wave, level, vdd, state, folder):
    """Stops unless the victim's far end starts within QUIET of the supply from its rail."""
    start = float(wave[0]) if len(wave) else float("nan")
    if not abs(start - level) <= QUIET * vdd:
        raise ReferenceFailed(f"the victim's far end starts at {start:.4g} V, not at its {state} rail of "
                              f"{level:.4g} V, in {folder}")


def quiet_input(kit, case):
    """The victim driver's input level that holds the victim's far end at its quiet rail."""
    vdd = kit.supply(case.corner)
    high = characterise.output_rising(kit, case.driver, True) == (case.victim == "high")
    return vdd if high else 0.0


def rail(kit, case):
    if case.victim not in ("low", "high"):
        raise ValueError(f"{case.key}: victim state {case.victim!r}, expected low or high")
    return kit.supply(case.corner) if case.victim == "high" else 0.0


def deck(kit, case, network, model, stop, thresholds, built=None, measures=(), points=STEP_POINTS):
    """The bus deck of the full net (model "full") or of a model played back, and the input ramp's 0 to 100 %
    time."""
    vdd = kit.supply(case.corner)
    driver, receiver = kit.cell(case.driver), kit.cell(case.receiver)
    ramp = thresholds.ramp(case.slew, case.rising)
    if model == "full":
        net_name, net_text = network.name, spice.write(network)
    else:
        net_name, net_text = built.name, built.text
    receivers = [{"instance": kit.instance(f"r{k}", case.receiver, {receiver.input: node, receiver.output: f"out{k}"}),
                  "output": f"out{k}"} for k, node in enumerate(NODES[1::2], 1)]
    return testbench.render("bus.sp.j2",
        title=f"{case.key} {model}", header=kit.header(case.corner), start_level=0 if case.rising else vdd,
        end_level=vdd if case.rising else 0, ramp_start=RAMP_START, ramp_end=RAMP_START + ramp,
        quiet_level=quiet_input(kit, case),
        aggressor=kit.instance("agg", case.driver, {driver.input: "in", driver.output: NODES[0]}),
        victim=kit.instance("vic", case.driver, {driver.input: "quiet", driver.output: NODES[2]}),
        ports=NODES, net_name=net_name, receivers=receivers, receiver_load=RECEIVER_LOAD, net_text=net_text,
        saved=[f"v({node})" for node in NODES], measures=list(measures),
        step=f"{max_step(stop, points):.6g}", stop=stop), ramp


def figures(kit, case, vectors, thresholds, network):
    """The aggressor far end's delay, wire delay and slew, and the victim far end's glitch, keyed by port."""
    aggressor, victim = roles(network)
    out_rising = characterise.output_rising(kit, case.driver, case.rising)
    vdd = kit.supply(case.corner)
    levels = thresholds.levels(vdd, case.rising, out_rising)
    time = vectors["time"]
    start = input_crossing(thresholds.ramp(case.slew, case.rising), levels["input"] / vdd, case.rising)
    leaving = measure.crossing(time, vectors["v(adrv)"], levels["output"], out_rising, start)
    far = vectors["v(arcv)"]
    arrival = measure.crossing(time, far, levels["output"], out_rising, start)
    switching = dict(NO_FIGURES, delay=arrival - start, wire_delay=arrival - leaving,
                     slew=measure.slew(time, far, levels["lower"], levels["upper"], out_rising, start,
                                       thresholds.slew_derate_from_library))
    quiet = dict(NO_FIGURES, glitch=measure.glitch(time, vectors["v(vrcv)"], rail(kit, case)))
    return {aggressor: switching, victim: quiet}


def run_case(kit, case, folder, keep=False, methods=METHODS, points=STEP_POINTS, progress=False):
    """The full coupled net, then each model, all in the same window and at the same maximum step. Returns the
    aggressor's and the victim's row for every model.

    The runs are bounded as the stage's are. The victim far end must sit at its rail before the aggressor moves,
    since the glitch is measured from the rail.
    """
    prepared = networks.prepare(case.kit, case.net, case.variant)
    network = prepared.network
    aggressor, victim = roles(network)
    thresholds = liberty.thresholds(kit.liberty(case.corner))
    level = rail(kit, case)

    def check(result):
        quiet(result.vectors["v(vrcv)"], level, kit.supply(case.corner), case.victim, result.folder)

    bench = Bench(lambda model, stop, built=None: deck(kit, case, network, model, stop, thresholds, built,
                                                       points=points)[0],
                  lambda vectors: figures(kit, case, vectors, thresholds, network),
                  {aggressor: "aggressor", victim: "victim"}, list(NODES), check, DRIVERS, NAMES)
    _, ramp = deck(kit, case, network, "full", 1e-9, thresholds)
    stop = window(kit, case, prepared, Path(folder) / case.kit / case.corner, thresholds, ramp)
    return play(kit, case, prepared, bench, stop, folder, keep, methods, points, progress)


def cases(kit, corner, nets, drivers, receivers, slews=(50e-12,), variant=None):
    """Every case of the buses with the aggressor switching both ways, once with the victim held low and once
    held high."""
    return [dataclasses.replace(case, victim=state) for case in loop.cases(kit, corner, nets, drivers, receivers,
                                                                           slews, variant)
            for state in VICTIM_STATES]
