import csv
import os
import sys
import time
from pathlib import Path

from neroma import kits, pending, report, stage

SAMPLES = {
    "ci": {
        "kit": "sky130A",
        "corners": ["tt", "ss", "ff"],
        "nets": ["short_m1", "long_m2", "fork_m2", "top_long"],
        "drivers": ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__nand3_1"],
        "receivers": ["sky130_fd_sc_hd__nand3_1"],
        "slews": [50e-12],
    },
}
COLUMNS = ["key", "kit", "corner", "net", "driver", "receiver", "edge", "slew_ps", "sink", "role", "model", "order",
           "delay_ps", "wire_delay_ps", "slew_out_ps", "full_delay_ps", "full_slew_ps", "delay_share", "slew_share",
           "window_ns", "message", "folder"]


class StudyError(Exception):
    pass


def sample_cases(name, corners=None):
    if name not in SAMPLES:
        raise StudyError(f"unknown sample {name!r} (known: {', '.join(SAMPLES)})")
    sample = SAMPLES[name]
    kit = kits.load(sample["kit"])
    chosen = []
    for corner in corners or sample["corners"]:
        chosen += stage.cases(kit, corner, sample["nets"], sample["drivers"], sample["receivers"], sample["slews"])
    return kit, chosen


def write_results(rows, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, COLUMNS, extrasaction="ignore")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value) for key, value in row.items()})


def run(sample, name, jobs, corners=None, out=Path("build/study"), keep=False):
    started = time.time()
    kit, chosen = sample_cases(sample, corners)
    folder = out / name
    rows = stage.run_all(kit, chosen, folder / "runs", jobs, keep)
    write_results(rows, folder / "results.csv")
    command = f"neroma study --sample {sample} --run {name}" + (f" --corner {' '.join(corners)}" if corners else "")
    report.write(rows, folder, name, command, time.time() - started)
    print(f"neroma: wrote {folder / 'results.csv'} and {folder / 'report.md'}", file=sys.stderr)
    return rows


def sink_keys(case):
    return [f"{case.key}/{sink}" for sink in stage.prepare(case.kit, case.net).network.ports[1:]]


def bench_single(out=None, corner=None, jobs=None, folder=None):
    """One corner of the CI sample; prints the shares of the gated receiver ports only."""
    out = out or sys.stdout
    corner = corner or os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise StudyError("bench single: no corner (set SIGNOFF_CORNER or give --corner)")
    folder = Path(folder or os.environ.get("SIGNOFF_DIR") or f"build/bench/single/{corner}")
    kit, chosen = sample_cases("ci", [corner])
    rows = pending.read(pending.LIST)
    gated = {key for case in chosen for key in sink_keys(case) if not pending.excluded(rows, key)}
    results = stage.run_all(kit, [case for case in chosen if any(key in gated for key in sink_keys(case))],
                            folder / "runs", jobs, methods=("prima",))
    write_results(results, folder / "single.csv")
    printed = set()
    for result in results:
        if result["model"] == "prima" and result["key"] in gated:
            print(f"prima_delay_share = {result['delay_share']:.6g}", file=out)
            print(f"prima_slew_share = {result['slew_share']:.6g}", file=out)
            printed.add(result["key"])
    for key in sorted(gated - printed):
        print(f"neroma: {key} has no PRIMA model and no miss: row", file=sys.stderr)
        print("prima_delay_share = nan", file=out)
        print("prima_slew_share = nan", file=out)
