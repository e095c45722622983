import argparse
import dataclasses
import math
import re
import sys
from pathlib import Path

import numpy as np

from neroma import kits, liberty, measure, mna, ngspice, passivity, realise, testbench
from neroma.parasitics import spice
from neroma.parasitics.network import GROUND, Element, Network
from neroma.reduction import awe, order, prima
from neroma.reduction.krylov import F_MAX
from neroma.reduction.model import ReducedModel

ROOT = Path(__file__).resolve().parent.parent
NETLIST = Path("tests") / "cases" / "paper" / "lossy_line_40.spice"

# the line of PRIMA, Section V-A
NAME = "lossy_line_40"
SECTIONS = 40
RESISTANCE = 10.0
INDUCTANCE = 5e-9
CAPACITANCE = 15e-12
PORTS = ("near", "far")
ORDER = 5

# transient
KIT = "sky130A"
CORNER = "tt"
DRIVER = "sky130_fd_sc_hd__inv_8"
SLEW = 50e-12
RISING = True
RAMP_START = 20e-12
END = 50e-9
STEPS_PER_RAMP = 50
BOUND = 2.0
RAW_LIMIT = 2_000_000
RAW_BUDGET = 1_900_000
FLIGHT_RAMP = 10e-12
FLIGHT_STOP = 2e-9

STOP_TIME = re.compile(r"\btime\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)", re.IGNORECASE)


def netlist_text():
    """The line as a two-port .subckt, with how its sections are arranged in the header."""
    elements, previous = [], PORTS[0]
    for k in range(1, SECTIONS + 1):
        middle, following = f"m{k}", PORTS[1] if k == SECTIONS else f"n{k}"
        elements += [Element("R", f"R{k}", previous, middle, RESISTANCE / SECTIONS),
                     Element("L", f"L{k}", middle, following, INDUCTANCE / SECTIONS),
                     Element("C", f"C{k}", following, GROUND, CAPACITANCE / SECTIONS)]
        previous = following
    header = [
        f"{NAME} written by neroma.paper (python -m neroma.paper --write)",
        f"lossy line of PRIMA, Section V-A: {SECTIONS} RLC sections, {RESISTANCE:g} ohm, {INDUCTANCE * 1e9:g} nH "
        f"and {CAPACITANCE * 1e12:g} pF in total",
        f"section k is Rk ({RESISTANCE / SECTIONS:g} ohm) from n(k-1) to mk, Lk ({INDUCTANCE / SECTIONS * 1e12:g} pH) "
        f"from mk to nk and Ck ({CAPACITANCE / SECTIONS * 1e15:g} fF) from nk to ground",
        f"n0 is the near end (port {PORTS[0]}) and n{SECTIONS} the far end (port {PORTS[1]})",
    ]
    return spice.write(Network(NAME, elements, list(PORTS)), header=header)


def netlist_path():
    for base in (ROOT, Path.cwd()):
        if (base / NETLIST).is_file():
            return base / NETLIST
    raise FileNotFoundError(f"no {NETLIST}; python -m neroma.paper --write makes it")


def write(path=None):
    path = Path(path) if path else ROOT / NETLIST
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist_text())
    return path


@dataclasses.dataclass
class Verdict:
    """bounded is None where no waveform could be judged. stop is where ngspice stopped, None where it ran to
    the end, and reached the last time judged."""

    bounded: bool | None
    peak: float = math.nan
    port: str = ""
    passed: float = math.nan
    stop: float | None = None
    reached: float = math.nan
    message: str = ""

    @property
    def said(self):
        return "no value" if self.bounded is None else "yes" if self.bounded else "no"


def bounded(time, waveforms, vdd, stop=None, message="", end=END):
    """Unbounded where |v| at any port passes BOUND x vdd before end or before stop, whichever is first.

    A waveform after the stop is not judged. Missing, misshapen or nan data gives no value, never bounded.
    An infinite value counts as past the bound.
    """
    def nothing(reason):
        return Verdict(None, stop=stop, message=ngspice.joined(message, reason))

    if not (isinstance(vdd, (int, float)) and math.isfinite(vdd) and vdd > 0):
        return nothing(f"no supply voltage ({vdd!r})")
    if time is None:
        return nothing("no time vector")
    try:
        time = np.asarray(time, dtype=float)
    except (TypeError, ValueError):
        return nothing("time is not numeric")
    if time.ndim != 1 or time.size == 0:
        return nothing("no time points")
    if not (np.all(np.isfinite(time)) and np.all(np.diff(time) > 0)):
        return nothing("time is not finite and increasing")
    if not waveforms:
        return nothing("no port waveform")
    waves = {}
    for port, wave in waveforms.items():
        if wave is None:
            return nothing(f"no waveform of {port}")
        try:
            wave = np.asarray(wave, dtype=float)
        except (TypeError, ValueError):
            return nothing(f"the waveform of {port} is not numeric")
        if wave.shape != time.shape:
            return nothing(f"{port} has {wave.size} points against {time.size} of time")
        if np.any(np.isnan(wave)):
            return nothing(f"the waveform of {port} holds nan")
        waves[port] = wave

    last = float(time[-1])
    limit = end if stop is None else min(end, stop)
    inside = time <= limit
    if not inside.any():
        return nothing(f"no point at or before {limit:.4g} s")
    time = time[inside]
    level = BOUND * vdd

    # earliest pass over the bound, and the peak
    passed, peak, where = math.inf, -math.inf, ""
    for port, wave in waves.items():
        size = np.abs(wave[inside])
        if size.max() > peak:
            peak, where = float(size.max()), port
        over = np.flatnonzero(size > level)
        if over.size:
            k = over[0]
            if k == 0 or not math.isfinite(size[k]):
                at = time[k]
            else:
                at = time[k - 1] + (level - size[k - 1]) / (size[k] - size[k - 1]) * (time[k] - time[k - 1])
            passed = min(passed, float(at))

    reached = float(time[-1])
    if stop is None and last < end * (1 - 1e-9):
        message = ngspice.joined(message, f"the waveform ends at {last:.4g} s, before {end:.4g} s")
    return Verdict(not math.isfinite(passed), peak, where, passed if math.isfinite(passed) else math.nan, stop,
                   reached, message)


@dataclasses.dataclass
class Transient:
    verdict: Verdict
    folder: Path
    raw_bytes: int | None
    points: int


def simulate(text, folder, budget=RAW_BUDGET, watched=(), level=None):
    """A bounded ngspice run that keeps its raw file, so that the caller can size it and remove it."""
    return ngspice.run(text, folder, keep=True, budget=budget, watched=watched, level=level)


def deck(kit, corner, title, net_name, net_text, driver=DRIVER, rising=RISING, stop=END):
    thresholds = liberty.thresholds(kit.liberty(corner))
    vdd = kit.supply(corner)
    info = kit.cell(driver)
    ramp = thresholds.ramp(SLEW, rising)
    number = "{:.9g}".format
    return testbench.render("paper.sp.j2",
        title=title, header=kit.header(corner), vdd=number(vdd), start_level=number(0.0 if rising else vdd),
        end_level=number(vdd if rising else 0.0), ramp_start=number(RAMP_START), ramp_end=number(RAMP_START + ramp),
        driver=[kit.instance("drv", driver, {info.input: "in", info.output: PORTS[0]})], net_name=net_name,
        net_text=net_text.rstrip("\n"), step=number(ramp / STEPS_PER_RAMP), stop=number(stop))


def outcome(run, vdd, keep=False):
    """The verdict of a finished simulation, from whatever ngspice left in its folder."""
    raw = run.folder / "run.raw"
    size = raw.stat().st_size if raw.is_file() else None
    if not keep:
        raw.unlink(missing_ok=True)

    # a breakpoint stops at the last point written; a failed run is judged to the time at which ngspice gave up,
    # failing that to the last point it wrote
    time = run.vectors.get("time")
    stop = run.stopped
    if stop is None and not run.ok:
        said = STOP_TIME.search(run.message)
        if said:
            stop = float(said[1])
        elif time is not None and len(time):
            stop = float(time[-1])
        else:
            stop = math.nan
    waves = {port: run.vectors.get(f"v({port})") for port in PORTS}
    verdict = bounded(time, waves, vdd, stop, run.message)
    return Transient(verdict, run.folder, size, 0 if time is None else len(time))


def transient(kit, corner, name, text, folder, keep=False, driver=DRIVER, budget=RAW_BUDGET):
    """One 50 ns run of a line or model behind the driver, each in its own folder."""
    run = simulate(deck(kit, corner, f"{name} behind {driver}", name, text, driver), folder, budget, PORTS,
                   BOUND * kit.supply(corner))
    return outcome(run, kit.supply(corner), keep)


def flight(folder, text=None, keep=False):
    """(delay, message) from 50 % of a matched ideal step at the near end to 50 % at the open far end.

    The far end's first step is the incident wave doubled and cut by the line's loss, about 0.76 of the
    source step here, so its 50 % point lies on that first step and the delay is close to sqrt(LC).
    """
    folder = Path(folder)
    impedance = math.sqrt(INDUCTANCE / CAPACITANCE)
    number = "{:.9g}".format
    text = text or netlist_text()
    deck_text = testbench.render("paper.sp.j2",
        title=f"{NAME} time of flight", header=[], vdd="1", start_level="0", end_level="1",
        ramp_start=number(RAMP_START), ramp_end=number(RAMP_START + FLIGHT_RAMP),
        driver=[f"Rsource in {PORTS[0]} {number(impedance)}"], net_name=NAME, net_text=text.rstrip("\n"),
        step=number(FLIGHT_RAMP / STEPS_PER_RAMP), stop=number(FLIGHT_STOP))
    run = simulate(deck_text, folder)
    if not keep:
        (folder / "run.raw").unlink(missing_ok=True)

    # a run stopped short of its end gives no delay
    vectors = run.vectors
    if not run.ok or run.stopped is not None or not all(
            name in vectors for name in ("time", "v(in)", f"v({PORTS[1]})")):
        return math.nan, run.message or "no waveform of the far end"
    delay = measure.delay(vectors["time"], vectors["v(in)"], vectors[f"v({PORTS[1]})"], 0.5, 0.5, True, True)
    return delay, "" if math.isfinite(delay) else "the far end never crossed 50 %"


@dataclasses.dataclass
class Model:
    method: str
    name: str
    order: object
    text: str = ""
    poles: np.ndarray = dataclasses.field(default_factory=lambda: np.zeros(0, complex))
    record: passivity.Record | None = None
    problem: str = ""
    transient: Transient | None = None


def full_model(network, system):
    """The line itself, judged as the congruence of its own MNA matrices with X = I."""
    model = Model("full", NAME, len(network.of_kind("L")) + len(network.of_kind("C")), spice.write(network))
    pencil = ReducedModel("full", system.size, list(system.ports), system.G.toarray(), system.C.toarray(),
                          system.B, system.L, congruence=True)
    try:
        realised = realise.pole_residue(pencil)
    except realise.RealisationError as error:
        model.problem = str(error)
        return model
    model.record = passivity.check(pencil, realised)
    model.poles = model.record.poles
    return model


def awe_model(system, record):
    model = Model("awe", f"{NAME}_awe", ORDER)
    if not record.passed:
        model.problem = record.describe()
        model.poles = np.concatenate([entry.poles for entry in record.fits])
        return model
    realised = awe.realised(record, list(system.ports))
    model.text = realise.subcircuit(realised, model.name)
    model.record = passivity.judge("awe", ORDER, realised, "no pencil", "no pencil", model.text)
    model.poles = model.record.poles
    return model


def prima_model(system):
    reduced = prima.prima(system, ORDER)
    model = Model("prima", f"{NAME}_prima", reduced.order, problem="; ".join(reduced.notes))
    try:
        realised = realise.pole_residue(reduced)
    except realise.RealisationError as error:
        model.problem = ngspice.joined(model.problem, str(error))
        return model
    model.text = realise.subcircuit(realised, model.name)
    model.record = passivity.check(reduced, realised, model.text)
    model.poles = model.record.poles
    return model


@dataclasses.dataclass
class Result:
    kit: str
    corner: str
    driver: str
    vdd: float
    folder: Path
    models: list
    awe: awe.OrderRecord
    search: order.OrderSearch
    flight: float = math.nan
    flight_message: str = ""

    def model(self, method):
        return next(model for model in self.models if model.method == method)

    @property
    def complete(self):
        """Every model built, every transient judged and the time of flight measured."""
        return math.isfinite(self.flight) and all(
            model.text and model.transient and model.transient.verdict.bounded is not None for model in self.models)


def models(network):
    system = mna.stamp(network)
    record = awe.attempt(system, ORDER)
    return system, record, [full_model(network, system), awe_model(system, record), prima_model(system)]


def run(folder, jobs=None, keep=False):
    """The line and its AWE and PRIMA models at five poles, each behind the driver in its own folder."""
    folder = Path(folder)
    network = spice.read(netlist_path())
    system, record, built = models(network)
    search = order.delivered_order(system)
    kit = kits.load(KIT)
    with ngspice.pool(jobs or ngspice.cores()) as pool:
        futures = [(model, pool.submit(transient, kit, CORNER, model.name, model.text, folder / model.method, keep))
                   for model in built if model.text]
        timed = pool.submit(flight, folder / "flight", built[0].text, keep)
        for model, future in futures:
            model.transient = future.result()
        delay, message = timed.result()
    return Result(KIT, CORNER, DRIVER, kit.supply(CORNER), folder, built, record, search, delay, message)


def _pole(pole):
    if pole.imag == 0:
        return f"{pole.real:.3g}"
    return f"{pole.real:.3g} ± j{abs(pole.imag):.3g}"


def _poles(poles):
    if not len(poles):
        return "none"
    if len(poles) <= ORDER:
        ranked = sorted((pole for pole in poles if pole.imag >= 0), key=lambda pole: -pole.real)
        return ", ".join(_pole(pole) for pole in ranked)
    # the line's resonances share one real part to rounding, so no single pole is named as the rightmost
    real, imaginary = np.real(poles), np.abs(np.imag(poles))
    return (f"{len(poles)}, real parts {real.min():.3g} to {real.max():.3g}, largest imaginary part "
            f"{imaginary.max():.3g}")


def _cell(text):
    return str(text).replace("|", "\\|")


def _row(model):
    label = {"full": "full line", "awe": "AWE/Padé", "prima": "PRIMA"}[model.method]
    order_said = {"full": f"{model.order} L and C", "awe": f"{model.order} per entry"}.get(model.method, model.order)
    poles = _poles(model.poles)
    stable = "no value" if not len(model.poles) else "yes" if np.all(model.poles.real < 0) else "no"
    if model.record is None:
        passive = "no value"
    else:
        passive = "yes" if model.record.passed else f"no ({', '.join(model.record.failures())})"
    if model.transient is None:
        cells = ["no value", "", "", "", _cell(model.problem or "no run")]
    else:
        verdict = model.transient.verdict
        peak = f"{verdict.peak:.4g} at {verdict.port}" if math.isfinite(verdict.peak) else ""
        passed = f"{verdict.passed * 1e9:.4g} ns" if math.isfinite(verdict.passed) else ""
        if verdict.stop is None:
            stop = f"ran to {verdict.reached * 1e9:.4g} ns" if math.isfinite(verdict.reached) else ""
        else:
            stop = f"{verdict.stop * 1e9:.4g} ns" if math.isfinite(verdict.stop) else "unknown"
        cells = [verdict.said, peak, passed, stop, _cell(ngspice.joined(model.problem, verdict.message))]
    return "| " + " | ".join([label, str(order_said), poles, stable, passive] + cells) + " |"


def _search_note(result):
    search = result.search
    full = result.model("full")
    in_band = [pole for pole in full.poles if abs(pole.imag) / (2 * np.pi) <= F_MAX]
    top = max((abs(pole.imag) / (2 * np.pi) for pole in full.poles), default=math.nan)
    band = (f"the full line has {len(full.poles)} poles, {len(in_band)} of them within {F_MAX / 1e9:g} GHz, "
            f"the highest resonance at {top / 1e9:.3g} GHz")
    if search.met:
        return (f"* The delivered-order search of Neroma meets its band criterion at q = {search.order} on this line "
                f"({band}).")
    tried = [q for q, _, _ in search.tried]
    best = min(search.tried, key=lambda row: max(row[1], row[2]), default=None)
    said = (f"at every q from {tried[0]} to {tried[-1]}" if tried else "at no q tried")
    if best is not None:
        said += f" (least at q = {best[0]}: entry error {best[1]:.3g}, row-sum error {best[2]:.3g})"
    return (f"* The delivered-order search of Neroma misses its band criterion ({order.TOLERANCE:.0%} up to "
            f"{F_MAX / 1e9:g} GHz) {said}, and {band}, so five poles is the paper's order and not Neroma's.")


def report_lines(result):
    """Markdown lines of the study report's section on the line, without a heading of their own."""
    level = BOUND * result.vdd
    lines = [
        f"The line of PRIMA, Section V-A ({SECTIONS} RLC sections, {RESISTANCE:g} Ω, {INDUCTANCE * 1e9:g} nH and "
        f"{CAPACITANCE * 1e12:g} pF in total) is driven at its near end by {result.driver} ({result.kit}, "
        f"{result.corner}, {result.vdd:g} V) with a {SLEW * 1e12:g} ps input {'rise' if RISING else 'fall'}, and "
        f"its far end is open. Each model is played back for {END * 1e9:g} ns. A run is unbounded when \\|v\\| at "
        f"either port passes {BOUND:g} × VDD ({level:g} V) before {END * 1e9:g} ns or before ngspice stops.",
        "",
        "| Model | Order | Poles (rad/s) | Stable | Passive | Bounded | Peak \\|v\\| (V) | Passed 2 × VDD | Stop | "
        "Message |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    lines += [_row(model) for model in result.models]
    lines.append("")
    condition = result.awe.condition
    lines.append(f"* AWE at {ORDER} poles per entry: worst Hankel condition "
                 f"{'none' if condition is None else awe.stated(condition)} against the limit {awe.LIMIT:.0e}"
                 + ("." if result.awe.passed else f", a miss ({result.awe.describe()})."))
    said = f"{result.flight * 1e9:.3g} ns" if math.isfinite(result.flight) else f"no value ({result.flight_message})"
    lines.append(f"* Time of flight of the full line, from 50 % of a matched ideal {FLIGHT_RAMP * 1e12:g} ps step at "
                 f"the near end to 50 % at the open far end: {said}, against sqrt(LC) = "
                 f"{math.sqrt(INDUCTANCE * CAPACITANCE) * 1e9:.3g} ns.")
    lines.append(_search_note(result))
    sizes = [f"{model.method} {'none' if model.transient is None or model.transient.raw_bytes is None else f'{model.transient.raw_bytes / 1e6:.3g} MB'}"
             for model in result.models]
    lines.append(f"* Raw files: {', '.join(sizes)}, against a budget of {RAW_LIMIT / 1e6:g} MB.")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m neroma.paper",
                                     description="The 40-section lossy line of the PRIMA paper")
    action = parser.add_mutually_exclusive_group(required=True)
    action.add_argument("--write", action="store_true", help=f"write {NETLIST}")
    action.add_argument("--run", metavar="FOLDER", type=Path, help="run the line and its models in FOLDER")
    parser.add_argument("--jobs", type=int, help="ngspice runs at a time")
    parser.add_argument("--keep", action="store_true", help="keep the raw files")
    arguments = parser.parse_args(argv)
    if arguments.write:
        print(f"neroma: wrote {write()}", file=sys.stderr)
        return 0
    result = run(arguments.run, arguments.jobs, arguments.keep)
    print("\n".join(report_lines(result)))
    return 0 if result.complete else 1


if __name__ == "__main__":
    sys.exit(main())
