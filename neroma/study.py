import csv
import os
import sys
import time
from pathlib import Path

from neroma import kits, pending, report
from neroma.benches import bus, loop, networks, path, runner, stage
from neroma.sta import bench as sta_bench

SAMPLES = {
    "ci": [
        {
            "kit": "sky130A",
            "corners": ["tt", "ss", "ff"],
            "nets": ["short_m1", "long_m2", "fork_m2", "top_long"],
            "drivers": ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__nand3_1"],
            "receivers": ["sky130_fd_sc_hd__nand3_1"],
            "slews": [50e-12],
            "routed": {"corners": ["tt"], "driver": "sky130_fd_sc_hd__buf_2"},
            "buses": ["bus2_m2"],
            "path": {"slews": [50e-12]},
        },
        {
            "kit": "ihp-sg13g2",
            "corners": ["typ", "slow", "fast"],
            "nets": ["short_m1", "long_m2", "fork_m2", "top_long"],
            "drivers": ["sg13g2_buf_4", "sg13g2_inv_1", "sg13g2_nor2_2"],
            "receivers": ["sg13g2_nor2_2"],
            "slews": [50e-12],
            "routed": {"corners": ["typ"], "driver": "sg13g2_buf_4"},
            "buses": ["bus2_m2"],
            "path": {"slews": [50e-12]},
        },
    ],
}
COLUMNS = ["key", "kit", "corner", "variant", "net", "driver", "receiver", "edge", "slew_ps", "victim", "sink", "role",
           "model", "order", "states", "cards", "realisation_error", "delay_ps", "wire_delay_ps", "slew_out_ps",
           "full_delay_ps", "full_slew_ps", "delay_share", "slew_share", "glitch_mv", "full_glitch_mv",
           "glitch_error_mv", *path.COLUMNS, "window_ns", "step_ps", "points", "cpu_s", "stopped_ns", "raw_bytes",
           "message", "folder"]


class StudyError(Exception):
    pass


def sample_cases(name, kit_names=None, corners=None):
    """[(kit, cases)] of a sample, narrowed to some kits and to the corners among theirs that are named."""
    if name not in SAMPLES:
        raise StudyError(f"unknown sample {name!r} (known: {', '.join(SAMPLES)})")
    parts = SAMPLES[name]
    known = [part["kit"] for part in parts]
    for kit_name in kit_names or ():
        if kit_name not in known:
            raise StudyError(f"sample {name} has no kit {kit_name!r} (it has {', '.join(known)})")
    found, named = [], set()
    for part in parts:
        if kit_names and part["kit"] not in kit_names:
            continue
        kit = kits.load(part["kit"])
        chosen = []
        for corner in part["corners"]:
            if corners and corner not in corners:
                continue
            named.add(corner)
            chosen += loop.cases(kit, corner, part["nets"], part["drivers"], part["receivers"], part["slews"])
            chosen += bus.cases(kit, corner, part.get("buses", ()), part["drivers"], part["receivers"],
                                part["slews"])
            if "path" in part:
                chosen += path.cases(kit, corner, part["path"]["slews"])
        routed = part.get("routed")
        for corner in routed["corners"] if routed else ():
            if corners and corner not in corners:
                continue
            chosen += loop.cases(kit, corner, networks.routed_nets(kit.name), routed["driver"], part["receivers"],
                                 part["slews"], networks.ROUTED_VARIANT)
        if chosen:
            found.append((kit, chosen))
    unknown = sorted(set(corners or ()) - named)
    if unknown:
        raise StudyError(f"sample {name} has no corner {', '.join(unknown)} in the kits chosen")
    return found


def write_results(rows, path, columns=COLUMNS, digits=6):
    results = Results(path, columns, digits)
    results.add(rows)


class Results:
    """A results.csv that is begun with its header and takes rows as they come. Each add opens the file and closes
    it again, so the rows given are in the file when a stop comes after it."""

    def __init__(self, path, columns=COLUMNS, digits=6):
        self.path, self.columns, self.digits = Path(path), columns, digits
        self.path.parent.mkdir(parents=True, exist_ok=True)
        with open(self.path, "w", newline="") as handle:
            csv.DictWriter(handle, columns).writeheader()

    def add(self, rows):
        with open(self.path, "a", newline="") as handle:
            writer = csv.DictWriter(handle, self.columns, extrasaction="ignore")
            for row in rows:
                writer.writerow({key: (f"{value:.{self.digits}g}" if isinstance(value, float) else value)
                                 for key, value in row.items()})


def run(sample, name, jobs, corners=None, out=Path("build/study"), keep=False, kit_names=None):
    """The sample's stages on every kit, the cells against their tables, the model sets and the lossy line."""
    from neroma import characterise, modelsets, paper

    started = time.time()
    folder = out / name
    rows, tables, sections = [], {}, []
    for kit, chosen in sample_cases(sample, kit_names, corners):
        played = runner.run_all(kit, chosen, folder / "runs", jobs, keep)
        timed, summary = sta_bench.run(kit, [case for case in chosen if case.net != path.NET], played,
                                       folder / "sta", jobs, keep)
        path_timed, path_said = path.timed(kit, chosen, played, folder / "sta_path", jobs, keep)
        rows += played + timed + path_timed
        write_results(rows, folder / "results.csv")
        named = list(dict.fromkeys(case.corner for case in chosen))
        for corner in named:
            where = folder / "kit_tables" / kit.name / corner
            found = characterise.kit_tables(kit, corner, jobs, where / "runs", _progress)
            characterise.write_csv(found, where / "kit_tables.csv")
            tables[(kit.name, corner)] = dict(characterise.summary(found), count=len(found),
                                              worst_row=characterise.worst_row(found))
        try:
            compared = modelsets.report_lines(modelsets.compare(kit, named, folder / "modelsets" / kit.name, jobs))
        except modelsets.NothingToCompare as reason:
            compared = [f"Not run: {reason}"]
        sections.append((f"Model sets of {kit.name}", compared))
        sections.append((f"OpenSTA on {kit.name}", sta_bench.lines(summary) + path_said))
        sections.append((f"Second calculation of the path delay, {kit.name}",
                         second_calculation(kit, chosen, played, folder / "second")))
    print("neroma: the paper's lossy line", file=sys.stderr)
    sections.append(("The paper's lossy line", paper.report_lines(paper.run(folder / "paper", jobs))))
    write_results(rows, folder / "results.csv")
    command = (f"neroma study --sample {sample} --run {name}" + (f" --kit {' '.join(kit_names)}" if kit_names else "")
               + (f" --corner {' '.join(corners)}" if corners else ""))
    report.write(rows, folder, name, command, time.time() - started, tables, sections)
    print(f"neroma: wrote {folder / 'results.csv'} and {folder / 'report.md'}", file=sys.stderr)
    return rows


def second_calculation(kit, chosen, played, folder):
    """The report's lines of the path delay against the sum of its stages run alone, at the first corner of the
    kit's path cases, on both edges."""
    cases = [case for case in chosen if case.net == path.NET]
    if not cases:
        return [f"Not run: the sample has no path case of {kit.name}"]
    full = {row["key"]: row for row in played if row["model"] == "full" and row["role"] == "path"}
    lines = [f"Each stage of the path is run alone on the stage bench, with the edge and the input slew that the "
             f"full-net path gives at its input, and the sum of the three delays must lie within "
             f"{path.SUM_LIMIT * 100:g} % of the path delay.", ""]
    for case in [case for case in cases if case.corner == cases[0].corner]:
        found = path.stage_sum(kit, case, full[f"{case.key}/{path.sink(kit)}"], folder)
        deviation = (found["sum_ps"] - found["path_ps"]) / found["path_ps"] * 100
        verdict = "within" if path.sum_agrees(found["path_ps"], found["sum_ps"]) else "beyond"
        stages = " + ".join(f"{stage['delay_ps']:.2f}" for stage in found["stages"])
        slews = ", ".join(f"{stage['slew_ps']:.1f}" for stage in found["stages"])
        lines.append(f"* {case.corner} {case.edge}: path {found['path_ps']:.2f} ps, stages {stages} = "
                     f"{found['sum_ps']:.2f} ps at input slews of {slews} ps, {deviation:+.2f} %, {verdict} the "
                     f"limit")
    return lines


def _progress(text):
    print(f"neroma: {text}", file=sys.stderr)


def sink_roles(case):
    """{row key: role} of the receiver ports of a case: the aggressor's and the victim's far end on a bus, the last
    receiver pin on the path."""
    if case.net == path.NET:
        return {f"{case.key}/{path.sink(kits.load(case.kit))}": "path"}
    network = networks.prepare(case.kit, case.net, case.variant).network
    if case.victim:
        aggressor, victim = bus.roles(network)
        return {f"{case.key}/{aggressor}": "aggressor", f"{case.key}/{victim}": "victim"}
    return {f"{case.key}/{sink}": "receiver" for sink in network.receivers}


def sink_keys(case):
    return list(sink_roles(case))


# figures that a bench prints of a PRIMA row, those that its role is bounded on
PRINTED = {role: tuple(bounds) for role, bounds in pending.BOUNDS.items()}


# the signoff benches and the runner's bench of each
BENCHES = {"single": stage, "bus": bus, "path": path}


def _bench(name, kit_name, out=None, corner=None, jobs=None, folder=None):
    """One corner of one kit of the CI sample, its single nets, its buses or its path; prints the PRIMA figures of
    the gated ports only."""
    out = out or sys.stdout
    corner = corner or os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise StudyError(f"bench {name}: no corner (set SIGNOFF_CORNER or give --corner)")
    folder = Path(folder or os.environ.get("SIGNOFF_DIR") or f"build/bench/{name}/{kit_name}/{corner}")
    [(kit, chosen)] = sample_cases("ci", [kit_name], [corner])
    chosen = [case for case in chosen if runner.bench_of(case) is BENCHES[name]]
    if not chosen:
        raise StudyError(f"bench {name}: the CI sample has no such case of {kit_name} at {corner}")
    rows = pending.read(pending.LIST)
    gated = {key: role for case in chosen for key, role in sink_roles(case).items()
             if not pending.excluded(rows, key)}
    results = runner.run_all(kit, [case for case in chosen if any(key in gated for key in sink_keys(case))],
                             folder / "runs", jobs, methods=("prima",))
    write_results(results, folder / f"{name}.csv")
    printed = set()
    for result in results:
        if result["model"] == "prima" and result["key"] in gated:
            for column in PRINTED[gated[result["key"]]]:
                print(f"prima_{column} = {result[column]:.6g}", file=out)
            printed.add(result["key"])
    for key in sorted(set(gated) - printed):
        print(f"neroma: {key} has no PRIMA model and no miss: row", file=sys.stderr)
        for column in PRINTED[gated[key]]:
            print(f"prima_{column} = nan", file=out)


def bench_single(kit_name, out=None, corner=None, jobs=None, folder=None):
    """The single nets of one corner of one kit of the CI sample; prints the shares of the gated receiver ports."""
    _bench("single", kit_name, out, corner, jobs, folder)


def bench_bus(kit_name, out=None, corner=None, jobs=None, folder=None):
    """The buses of one corner of one kit of the CI sample; prints the aggressor's delay and slew shares and the
    victim's glitch error in mV of the gated cases."""
    _bench("bus", kit_name, out, corner, jobs, folder)


def bench_path(kit_name, out=None, corner=None, jobs=None, folder=None):
    """The timed path of one corner of one kit of the CI sample; prints the PRIMA path error in per cent of each
    gated edge."""
    _bench("path", kit_name, out, corner, jobs, folder)
