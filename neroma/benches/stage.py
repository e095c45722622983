from pathlib import Path

from neroma import characterise, liberty, measure, testbench
from neroma.benches import networks
from neroma.benches.loop import (METHODS, RAMP_START, RECEIVER_LOAD, STEP_POINTS, Bench, input_crossing, max_step,
                                 play, window)
from neroma.parasitics import spice

# (driver instance, design input) of a single net's stage, as its deck, netlist and SPEF name them
DRIVERS = (("drv", "in"),)


def deck(kit, case, prepared, model, stop, thresholds, built=None, points=STEP_POINTS):
    """The stage deck of the full net (model "full") or of a model played back, and the input ramp's 0 to 100 %
    time."""
    vdd = kit.supply(case.corner)
    driver, receiver = kit.cell(case.driver), kit.cell(case.receiver)
    ramp = thresholds.ramp(case.slew, case.rising)
    network = prepared.network
    if model == "full":
        net_name, net_text = network.name, spice.write(network)
    else:
        net_name, net_text = built.name, built.text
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


def figures(case, kit, vectors, thresholds, network):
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


def run_case(kit, case, folder, keep=False, methods=METHODS, points=STEP_POINTS, progress=False):
    """The full net, then each model, all in the same window and at the same maximum step. Returns a row per model
    and receiver port."""
    prepared = networks.prepare(case.kit, case.net, case.variant)
    network = prepared.network
    thresholds = liberty.thresholds(kit.liberty(case.corner))
    bench = Bench(lambda model, stop, built=None: deck(kit, case, prepared, model, stop, thresholds, built,
                                                       points)[0],
                  lambda vectors: figures(case, kit, vectors, thresholds, network),
                  dict.fromkeys(network.receivers, "receiver"), ["drv", *receiver_nodes(network)], drivers=DRIVERS)
    _, ramp = deck(kit, case, prepared, "full", 1e-9, thresholds)
    return play(kit, case, prepared, bench, window(kit, case, prepared, Path(folder) / case.kit / case.corner,
                                                   thresholds, ramp), folder, keep, methods, points, progress)
