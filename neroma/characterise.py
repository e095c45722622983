import csv
import dataclasses
import math
import os
import statistics
import sys
from pathlib import Path

import numpy as np

from neroma import kits, liberty, measure, ngspice, testbench

START = 20e-12
ATTEMPTS = 3

# first window, before anything is known of the cell: a fixed intrinsic delay plus a
# weak driver charging the load, doubled when the output has not finished its edge
INTRINSIC = 100e-12
WEAK_DRIVE = 10e3

# zero-based table index positions, the second, fourth and sixth of seven
POINTS = (1, 3, 5)

DRIVE_TRANSITION = 50e-12
DRIVE_LOADS = (10e-15, 40e-15)

# the output load of every receiver cell, in the stage testbench and in its pin capacitance runs
RECEIVER_LOAD = 5e-15

# pin capacitance runs, a rail-to-rail ramp
PIN_RAMP = 50e-12
PIN_RAMPS = 40
SETTLED_SHARE = 1e-3


class SimulationError(Exception):
    def __init__(self, message, folder):
        super().__init__(f"{message} (run folder {folder})")
        self.folder = folder


@dataclasses.dataclass
class Row:
    cell: str
    edge: str
    transition: float
    load: float
    kind: str
    table: float
    simulated: float
    error_pct: float
    folder: str


def output_rising(kit, cell, input_rising):
    sense = kit.cell(cell).sense
    if sense == "positive_unate":
        return input_rising
    if sense == "negative_unate":
        return not input_rising
    raise kits.KitError(f"cell {cell} has timing sense {sense}, only unate arcs are supported")


def cell_deck(kit, corner, cell, input_rising, title, ramp, load_f, stop, extra=()):
    """One cell between an ideal input ramp of the given 0 to 100 % time and a lumped load."""
    vdd = kit.supply(corner)
    info = kit.cell(cell)
    number = "{:.9g}".format
    return testbench.render("cell.sp.j2",
        title=title,
        header=kit.header(corner),
        vdd=number(vdd),
        first=number(0.0 if input_rising else vdd),
        last=number(vdd if input_rising else 0.0),
        start=number(START),
        end=number(START + ramp),
        instance=kit.instance("dut", cell, {info.input: "in", info.output: "out"}),
        load=number(load_f),
        step=number(ramp / 50),
        stop=number(stop),
        extra=list(extra),
    )


def lumped_deck(kit, corner, cell, input_rising, transition_s, load_f, stop, extra=()):
    limits = liberty.thresholds(kit.liberty(corner))
    ramp = limits.ramp(transition_s, input_rising)
    edge = "rise" if input_rising else "fall"
    title = f"lumped load {cell} input {edge} {transition_s:.9g} s load {load_f:.9g} F"
    return cell_deck(kit, corner, cell, input_rising, title, ramp, load_f, stop, extra)


def lumped_run(kit, corner, cell, input_rising, transition_s, load_f, folder, extra=()):
    """Delay and output transition in seconds of one cell arc into a lumped load."""
    limits = liberty.thresholds(kit.liberty(corner))
    vdd = kit.supply(corner)
    nominal = limits.voltage * limits.voltage_unit
    if abs(nominal - vdd) > 1e-6:
        raise kits.KitError(f"corner {corner} supplies {vdd} V, its Liberty file is for {nominal} V")
    rising = output_rising(kit, cell, input_rising)
    levels = limits.levels(vdd, input_rising, rising)
    ramp = limits.ramp(transition_s, input_rising)
    window = 10 * (ramp + INTRINSIC + WEAK_DRIVE * load_f)

    # the output crossing is searched from the start of the ramp, not from the input
    # crossing, because a slow input into a light load can give a negative delay
    for attempt in range(ATTEMPTS):
        stop = START + window * 2 ** attempt
        deck = lumped_deck(kit, corner, cell, input_rising, transition_s, load_f, stop, extra)
        result = ngspice.run(deck, folder)
        if not result.ok:
            raise SimulationError(result.message, result.folder)
        time, wave_in, wave_out = (result.vectors[name] for name in ("time", "v(in)", "v(out)"))
        passed = measure.crossing(time, wave_in, levels["input"], input_rising)
        arrived = measure.crossing(time, wave_out, levels["output"], rising, START)
        transition = measure.slew(time, wave_out, levels["lower"], levels["upper"], rising, START,
                                  limits.slew_derate_from_library)
        if not (math.isnan(arrived) or math.isnan(transition)):
            break
    return {"delay": arrived - passed, "transition": transition, "output_rising": rising,
            "run": result}


def drive_resistance(kit, corner, cell, folder):
    """Output resistance in ohms from the growth of delay with load, both edges averaged.

    Each edge's slope is divided by the RC time constants that a linear driver needs to
    reach the Liberty delay threshold (ln 2 at 50 %).
    """
    folder = Path(folder)
    limits = liberty.thresholds(kit.liberty(corner))
    resistances = []
    for input_rising in (True, False):
        edge = "rise" if input_rising else "fall"
        delays = []
        for index, load in enumerate(DRIVE_LOADS):
            result = lumped_run(kit, corner, cell, input_rising, DRIVE_TRANSITION, load,
                                folder / f"{edge}_{index}")
            if math.isnan(result["delay"]):
                raise SimulationError(f"no output crossing of {cell}", result["run"].folder)
            delays.append(result["delay"])
        slope = (delays[1] - delays[0]) / (DRIVE_LOADS[1] - DRIVE_LOADS[0])
        if result["output_rising"]:
            constants = math.log(100 / (100 - limits.output_threshold_pct_rise))
        else:
            constants = math.log(100 / limits.output_threshold_pct_fall)
        resistances.append(slope / constants)
    return sum(resistances) / len(resistances)


def pin_deck(kit, corner, cell, input_rising, stop):
    edge = "rise" if input_rising else "fall"
    return cell_deck(kit, corner, cell, input_rising, f"pin capacitance {cell} input {edge}", PIN_RAMP, RECEIVER_LOAD,
                     stop, [".save i(vin)"])


def pin_capacitance(kit, corner, cell, folder):
    """Input pin capacitance in farads, the charge of a full supply swing over the swing.

    The rising and falling runs are averaged. The current over the last tenth of each run
    must have fallen below SETTLED_SHARE of its peak, or the charge is not all counted.
    """
    folder = Path(folder)
    vdd = kit.supply(corner)
    stop = START + PIN_RAMPS * PIN_RAMP
    figures = []
    for input_rising in (True, False):
        edge = "rise" if input_rising else "fall"
        result = ngspice.run(pin_deck(kit, corner, cell, input_rising, stop), folder / edge)
        if not result.ok:
            raise SimulationError(result.message, result.folder)

        time = result.vectors.get("time")
        current = result.vectors.get("i(vin)")
        if time is None or current is None or len(time) < 2 or len(time) != len(current):
            raise SimulationError(f"no input current of {cell} in the run", result.folder)
        if not (np.all(np.isfinite(current)) and np.all(np.diff(time) > 0)):
            raise SimulationError(f"garbled input current of {cell}", result.folder)
        if time[-1] < stop * (1 - 1e-9):
            raise SimulationError(f"run of {cell} ended at {time[-1]:.4g} s, before {stop:.4g} s",
                                  result.folder)

        # settling
        peak = np.abs(current).max()
        tail = np.abs(current[time >= 0.9 * time[-1]]).max()
        if not (peak > 0 and tail <= SETTLED_SHARE * peak):
            raise SimulationError(f"input current of {cell} has not settled by {stop:.4g} s "
                                  f"({tail:.3g} A at the end, peak {peak:.3g} A)", result.folder)

        # charge into the pin, which is minus the source current
        charge = -np.sum(np.diff(time) * (current[1:] + current[:-1]) / 2)
        figures.append(charge / (vdd if input_rising else -vdd))
    return sum(figures) / len(figures)


def kit_tables(kit, corner, jobs=None, folder=None, progress=None):
    """Lumped-load runs at Liberty table points of every kit cell, one row a figure."""
    folder = Path(folder) if folder else Path("build") / "kit_tables" / kit.name / corner / "runs"
    path = kit.liberty(corner)
    limits = liberty.thresholds(path)

    work = []
    for cell, info in kit.cells.items():
        arc = liberty.tables(path, cell, info.output, info.input)
        for input_rising in (True, False):
            edge = "rise" if output_rising(kit, cell, input_rising) else "fall"
            delays, transitions = arc[f"cell_{edge}"], arc[f"{edge}_transition"]
            if not (np.array_equal(delays.index_1, transitions.index_1)
                    and np.array_equal(delays.index_2, transitions.index_2)):
                raise liberty.LibertyError(f"{path}: {cell} cell_{edge} and {edge}_transition "
                                           f"have different indexes")
            for row in POINTS:
                for column in POINTS:
                    work.append({
                        "cell": cell, "edge": edge, "input_rising": input_rising,
                        "transition": delays.index_1[row] * limits.time_unit,
                        "load": delays.index_2[column] * limits.capacitive_load_unit,
                        "delay": delays.values[row, column] * limits.time_unit,
                        "slew": transitions.values[row, column] * limits.time_unit,
                        "folder": folder / cell / f"{edge}_{row}_{column}"})

    with ngspice.pool(jobs) as executor:
        futures = [executor.submit(lumped_run, kit, corner, point["cell"], point["input_rising"],
                                   point["transition"], point["load"], point["folder"])
                   for point in work]
        rows = []
        for count, (point, future) in enumerate(zip(work, futures), 1):
            result = future.result()
            for kind, table, simulated in (("delay", point["delay"], result["delay"]),
                                           ("transition", point["slew"], result["transition"])):
                rows.append(Row(point["cell"], point["edge"], point["transition"], point["load"],
                                kind, table, simulated, (simulated - table) / table * 100,
                                str(result["run"].folder)))
            if progress:
                progress(f"kit_tables {corner}: {count}/{len(work)} runs")
    return rows


def summary(rows):
    """Median and worst absolute error and median signed error in %, nan when any figure is missing."""
    signed = [row.error_pct for row in rows]
    errors = [abs(error) for error in signed]
    if not errors or any(math.isnan(error) for error in errors):
        return {"median": math.nan, "worst": math.nan, "signed_median": math.nan}
    return {"median": statistics.median(errors), "worst": max(errors),
            "signed_median": statistics.median(signed)}


def worst_row(rows):
    """The row with the largest absolute error. A row with no value counts as the worst, since its run failed."""
    return max(rows, key=lambda row: math.inf if math.isnan(row.error_pct) else abs(row.error_pct))


def write_csv(rows, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["cell", "edge", "transition_s", "load_f", "kind", "table_s",
                         "simulated_s", "error_pct", "folder"])
        for row in rows:
            writer.writerow([row.cell, row.edge, f"{row.transition:.6g}", f"{row.load:.6g}",
                             row.kind, f"{row.table:.6g}", f"{row.simulated:.6g}",
                             f"{row.error_pct:.4f}", row.folder])


def bench_kit_tables(kit_name, corner=None, jobs=None, out=None):
    """Print the median table error of the kit cells at one corner. Returns the exit status."""
    out = out or sys.stdout

    def report(text):
        print(text, file=sys.stderr, flush=True)

    corner = corner or os.environ.get("SIGNOFF_CORNER")
    if not corner:
        report("kit_tables: no corner given and SIGNOFF_CORNER is not set")
        print("median_error_pct = nan", file=out)
        return 1

    if os.environ.get("SIGNOFF_DIR"):
        base = Path(os.environ["SIGNOFF_DIR"])
        runs, table = base / "runs" / "kit_tables", base / "kit_tables.csv"
    else:
        base = Path("build") / "kit_tables" / kit_name / corner
        runs, table = base / "runs", base / "kit_tables.csv"

    try:
        kit = kits.load(kit_name)
        rows = kit_tables(kit, corner, jobs, runs, report)
    except (SimulationError, kits.KitError, liberty.LibertyError) as problem:
        report(f"kit_tables: {problem}")
        print("median_error_pct = nan", file=out)
        return 1

    write_csv(rows, table)
    figures = summary(rows)
    for row in rows:
        if math.isnan(row.simulated):
            report(f"kit_tables: no {row.kind} for {row.cell} {row.edge} (run folder {row.folder})")
    print(f"median_error_pct = {figures['median']:.4g}", file=out)
    report(f"kit_tables {corner}: {len(rows)} figures, worst {figures['worst']:.4g} %, "
           f"table in {table}")
    return 1 if math.isnan(figures["median"]) else 0
