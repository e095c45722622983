import math

import numpy as np

from neroma import stage

FIGURES = {"delay": "delay_share", "slew": "slew_share"}
SIGNED = {"delay": ("delay_ps", "full_delay_ps"), "slew": ("slew_out_ps", "full_slew_ps")}
BOUND = 1.0

# shares from 1e-7 to 1e3 of the bound, the same bins for every method so the plots compare
BINS = np.logspace(-7, 3, 41)
FLOOR = 1e-7

# the window case of the design review: ss, nand3_1 falling into top_long
WINDOW_CASE = ("ss", "top_long", "nand3_1", "fall")


def worst(rows, figure):
    """The row with the largest figure. A row with no value counts as the worst, since its run failed."""
    return max(rows, key=lambda row: math.inf if math.isnan(row[figure]) else row[figure])


def missed(rows, figure):
    """Rows over the bound, a row with no value among them."""
    return [row for row in rows if not row[figure] <= BOUND]


def methods_of(rows):
    return [method for method in ("elmore", "awe", "arnoldi", "prima") if any(row["model"] == method for row in rows)]


def histograms(rows, folder):
    """One figure per method and kit, delay and slew shares on the same logarithmic bins for every method."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    made = []
    for kit in dict.fromkeys(row["kit"] for row in rows):
        for method in methods_of(rows):
            chosen = [row for row in rows if row["kit"] == kit and row["model"] == method]
            fig, axes = plt.subplots(1, 2, figsize=(8, 3), sharey=True)
            for axis, (figure, column) in zip(axes, FIGURES.items()):
                values = np.array([row[column] for row in chosen], dtype=float)
                found = values[~np.isnan(values)]
                axis.hist(np.clip(found, FLOOR, BINS[-1]), bins=BINS)
                axis.axvline(BOUND, color="red", linewidth=1)
                axis.set_xscale("log")
                axis.set_xlabel(f"{figure} share (bound 1)")
                axis.set_title(f"{figure}: {found.size} values, {values.size - found.size} without")
            axes[0].set_ylabel("receiver ports")
            fig.suptitle(f"{kit} {method}")
            fig.tight_layout()
            name = f"{kit}_{method}_shares.png"
            fig.savefig(folder / name, dpi=90)
            plt.close(fig)
            made.append(name)
    return made


def _order_table(kit, nets):
    lines = ["| net | as read | PRIMA | block Arnoldi | AWE | PRIMA order search |", "|---|---|---|---|---|---|"]
    for net in nets:
        prepared, models = stage.prepare(kit, net), stage.net_models(kit, net)
        read = prepared.network.describe().split(": ", 1)[1]
        cells = []
        for method in ("prima", "arnoldi", "awe"):
            model = models[method]
            cells.append(str(model.order) if model.text else f"none ({model.problem})")
        lines.append(f"| {net} | {read} | {' | '.join(cells)} | {prepared.search.describe()} |")
    return lines


def _worst_table(rows):
    lines = ["| method | corner | ports | worst delay share | case | worst slew share | case |",
             "|---|---|---|---|---|---|---|"]
    for method in methods_of(rows):
        for corner in dict.fromkeys(row["corner"] for row in rows):
            chosen = [row for row in rows if row["corner"] == corner and row["model"] == method]
            if not chosen:
                continue
            delay, slew = worst(chosen, "delay_share"), worst(chosen, "slew_share")
            lines.append(f"| {method} | {corner} | {len(chosen)} | {delay['delay_share']:.3g} | {delay['key']} | "
                         f"{slew['slew_share']:.3g} | {slew['key']} |")
    return lines


def _worst_folders(rows):
    lines = ["| method | figure | share | run folder |", "|---|---|---|---|"]
    for method in methods_of(rows):
        chosen = [row for row in rows if row["model"] == method]
        for figure, column in FIGURES.items():
            row = worst(chosen, column)
            lines.append(f"| {method} | {figure} | {row[column]:.3g} | {row['folder'] or row['message']} |")
    return lines


def _findings(rows):
    lines = []
    for method in ("elmore", "awe", "arnoldi"):
        chosen = [row for row in rows if row["model"] == method]
        if not chosen:
            continue
        for figure, column in FIGURES.items():
            over = missed(chosen, column)
            found = worst(chosen, column)
            model, full = SIGNED[figure]
            below = sum(1 for row in chosen if row[model] < row[full])
            lines.append(f"* {method} {figure}: {len(over)} of {len(chosen)} receiver ports over the bound, "
                         f"worst share {found[column]:.3g} ({found['key']}); the model's {figure} is below the full "
                         f"net's on {below} of the {len(chosen)}")
    return lines


def _awe_lines(kit, nets):
    lines = []
    for net in nets:
        model = stage.net_models(kit, net)["awe"]
        chosen = f"played back at {model.order} poles per entry" if model.text else f"no model ({model.problem})"
        lines.append(f"* {net}: {chosen}")
        lines += [f"  * {note}" for note in model.notes]
    return lines


def _passivity_lines(kit, nets, rows):
    lines = []
    for net in nets:
        prepared, models = stage.prepare(kit, net), stage.net_models(kit, net)
        for method in ("prima", "arnoldi", "awe"):
            model = models[method]
            if model.record:
                lines.append(f"* {net}, " + "; ".join(model.record.lines()))
            elif method == "prima" and prepared.itself:
                lines.append(f"* {net}, prima: delivered as itself ({prepared.itself}), a network of positive R, C and L")
            else:
                lines.append(f"* {net}, {method}: no model, {model.problem}")
    seen = set()
    for row in rows:
        if row["model"] != "elmore":
            continue
        key = (row["corner"], row["net"], row["receiver"])
        if key in seen:
            continue
        seen.add(key)
        made = stage.elmore_recorded(row["kit"], *key)
        where = f"* {row['net']}, {row['corner']}, into {row['receiver']}, "
        if made is None:
            lines.append(where + "elmore: no record, the model was not built by this process")
        else:
            lines.append(where + "; ".join(made.record.lines()))
    return lines


def _cell_lines(kit):
    lines = ["| corner | cell | pin capacitance (fF) | drive resistance (ohm) |", "|---|---|---|---|"]
    for (corner, cell), values in sorted(stage.measured(kit).items()):
        pin, drive = values.get("pin"), values.get("drive")
        lines.append(f"| {corner} | {stage.short(cell)} | {'' if pin is None else f'{pin * 1e15:.4g}'} | "
                     f"{'' if drive is None else f'{drive:.4g}'} |")
    return lines


def _window_lines(rows):
    corner, net, driver, edge = WINDOW_CASE
    chosen = [row for row in rows if row["model"] == "full" and (row["corner"], row["net"], row["driver"],
                                                                  row["edge"]) == WINDOW_CASE]
    if not chosen:
        return [f"The window case ({corner}, {driver} {edge} into {net}) is not in this sample."]
    return [f"* {row['key']}: far-end delay {row['full_delay_ps']:.1f} ps, slew {row['full_slew_ps']:.1f} ps, "
            f"window {row['window_ns'] * 1e3:.0f} ps" for row in chosen]


def write(rows, folder, run, command, seconds):
    lines = [f"# Neroma study {run}", "", f"Made by `{command}` in {seconds:.0f} s.", "",
             "A share is the error of a model's figure against the full net's, over max(5 % of the full-net "
             "figure, 2 ps), so the bound is 1 for every case. PRIMA's shares are gated by the `single` bench. "
             "Elmore, AWE and block Arnoldi are not gated, and their misses are findings.", ""]
    for kit in dict.fromkeys(row["kit"] for row in rows):
        nets = list(dict.fromkeys(row["net"] for row in rows if row["kit"] == kit))
        chosen = [row for row in rows if row["kit"] == kit]
        lines += [f"## {kit}", "", "### Orders", ""] + _order_table(kit, nets)
        lines += ["", "### Worst share per method and corner", ""] + _worst_table(chosen)
        lines += ["", "### Worst case of each method", ""] + _worst_folders(chosen)
        lines += ["", "### Findings", ""] + _findings(chosen)
        lines += ["", "### AWE orders and Hankel conditions", ""] + _awe_lines(kit, nets)
        lines += ["", "### Cells as measured", "",
                  "The pin capacitance (charge over swing) loads the Elmore models and the window, and the drive "
                  "resistance (from lumped-load runs) sets the window.", ""] + _cell_lines(kit)
        lines += ["", "### Window", ""] + _window_lines(chosen)
        failed = [row for row in chosen if row["model"] != "full" and row["message"]]
        if failed:
            lines += ["", "### Model runs without a value", ""]
            lines += [f"* {row['model']} {row['key']}: {row['message']}" for row in failed]
        lines += ["", "### Passivity", ""] + _passivity_lines(kit, nets, chosen)
    pictures = histograms(rows, folder)
    if pictures:
        lines += ["", "## Share histograms", ""] + [f"![{name}]({name})" for name in pictures]
    (folder / "report.md").write_text("\n".join(lines) + "\n")
