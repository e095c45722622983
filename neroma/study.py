import csv
import math
import sys
import time
from pathlib import Path

from neroma import kits, pending, stage

SAMPLES = {
    "ci": {
        "kit": "sky130A",
        "corners": ["tt", "ss", "ff"],
        "nets": ["short_m1", "long_m2"],
        "driver": "sky130_fd_sc_hd__buf_2",
        "receivers": ["sky130_fd_sc_hd__nand3_1", "sky130_fd_sc_hd__inv_8"],
        "slews": [50e-12],
    },
}
COLUMNS = ["key", "kit", "corner", "net", "driver", "receiver", "edge", "slew_ps", "model", "order", "delay_ps",
           "wire_delay_ps", "slew_out_ps", "full_delay_ps", "full_slew_ps", "delay_share", "slew_share",
           "window_ns", "message", "folder"]


def sample_cases(name, corners=None):
    if name not in SAMPLES:
        raise KeyError(f"unknown sample {name!r} (known: {', '.join(SAMPLES)})")
    sample = SAMPLES[name]
    kit = kits.load(sample["kit"])
    chosen = []
    for corner in corners or sample["corners"]:
        chosen += stage.cases(kit, corner, sample["nets"], sample["driver"], sample["receivers"], sample["slews"])
    return kit, chosen


def write_results(rows, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, COLUMNS, extrasaction="ignore")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value) for key, value in row.items()})


def histograms(rows, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    made = []
    models = [row for row in rows if row["model"] != "full"]
    for figure in ("delay", "slew_out"):
        errors = [100 * (row[f"{figure}_ps"] - row[f"full_{'delay' if figure == 'delay' else 'slew'}_ps"])
                  / row[f"full_{'delay' if figure == 'delay' else 'slew'}_ps"] for row in models
                  if not math.isnan(row[f"{figure}_ps"])]
        if not errors:
            continue
        fig, axes = plt.subplots(figsize=(5, 3.2))
        axes.hist(errors, bins=20)
        axes.set_xlabel(f"PRIMA {figure.replace('_out', '')} error against the full net (%)")
        axes.set_ylabel("cases")
        axes.set_title(f"{models[0]['kit']}, {len(errors)} cases")
        fig.tight_layout()
        name = f"prima_{figure}_error.png"
        fig.savefig(folder / name, dpi=100)
        plt.close(fig)
        made.append(name)
    return made


def worst(rows, figure):
    """The row with the largest figure. A row with no value counts as the worst, since its run failed."""
    return max(rows, key=lambda row: math.inf if math.isnan(row[figure]) else row[figure])


def report(rows, folder, run, command, seconds):
    lines = [f"# Neroma study {run}", "", f"Made by `{command}` in {seconds:.0f} s.", ""]
    nets = sorted({row["net"] for row in rows})
    kit = rows[0]["kit"] if rows else ""
    lines += ["## Delivered PRIMA order", "", "| net | ports | order | search |", "|---|---|---|---|"]
    for net in nets:
        prepared = stage.prepare(kit, net)
        lines.append(f"| {net} | {len(prepared.network.ports)} | {prepared.search.order or 'missed at q_max'} | "
                     f"{prepared.search.describe()} |")
    lines += ["", "## Worst PRIMA share per corner", "",
              "A share is the error over max(5 % of the full-net figure, 2 ps); the bound is 1.", "",
              "| corner | cases | worst delay share | case | worst slew share | case |", "|---|---|---|---|---|---|"]
    for corner in dict.fromkeys(row["corner"] for row in rows):
        chosen = [row for row in rows if row["corner"] == corner and row["model"] == "prima"]
        if not chosen:
            continue
        worst_delay, worst_slew = worst(chosen, "delay_share"), worst(chosen, "slew_share")
        lines.append(f"| {corner} | {len(chosen)} | {worst_delay['delay_share']:.3g} | {worst_delay['key']} | "
                     f"{worst_slew['slew_share']:.3g} | {worst_slew['key']} |")
    failed = [row for row in rows if row["model"] == "prima" and row["message"]]
    if failed:
        lines += ["", "## Model runs without a value", ""] + [f"* {row['key']}: {row['message']}" for row in failed]
    lines += ["", "## Passivity", ""]
    for net in nets:
        prepared = stage.prepare(kit, net)
        if prepared.record:
            lines += [f"* {net}: " + "; ".join(prepared.record.lines())]
    pictures = histograms(rows, folder)
    if pictures:
        lines += ["", "## Error histograms", ""] + [f"![{name}]({name})" for name in pictures]
    (folder / "report.md").write_text("\n".join(lines) + "\n")


def run(sample, name, jobs, corners=None, out=Path("build/study")):
    started = time.time()
    kit, chosen = sample_cases(sample, corners)
    folder = out / name
    rows = stage.run_all(kit, chosen, folder / "runs", jobs)
    write_results(rows, folder / "results.csv")
    command = f"neroma study --sample {sample} --run {name}" + (f" --corner {' '.join(corners)}" if corners else "")
    report(rows, folder, name, command, time.time() - started)
    print(f"neroma: wrote {folder / 'results.csv'} and {folder / 'report.md'}", file=sys.stderr)
    return rows


def bench_single(out=sys.stdout, corner=None, jobs=None, folder=None):
    """One corner of the CI sample; prints the shares of the gated cases only."""
    import os

    corner = corner or os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise SystemExit("neroma bench single: no corner (set SIGNOFF_CORNER or give --corner)")
    folder = Path(folder or os.environ.get("SIGNOFF_DIR") or f"build/bench/single/{corner}")
    kit, chosen = sample_cases("ci", [corner])
    rows = pending.read(pending.LIST)
    gated = [case for case in chosen if not pending.excluded(rows, case.key)]
    results = stage.run_all(kit, gated, folder / "runs", jobs)
    write_results(results, folder / "single.csv")
    for result in results:
        if result["model"] == "prima":
            print(f"prima_delay_share = {result['delay_share']:.6g}", file=out)
            print(f"prima_slew_share = {result['slew_share']:.6g}", file=out)
    missing = [case.key for case in gated if not any(r["key"] == case.key and r["model"] == "prima" for r in results)]
    for key in missing:
        print(f"neroma: {key} has no PRIMA model and no miss: row", file=sys.stderr)
        print("prima_delay_share = nan", file=out)
        print("prima_slew_share = nan", file=out)
