import math

from neroma import stage


FIGURES = {"delay": ("delay_ps", "full_delay_ps"), "slew": ("slew_out_ps", "full_slew_ps")}


def histograms(rows, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    made = []
    models = [row for row in rows if row["model"] != "full"]
    for figure, (column, reference) in FIGURES.items():
        errors = [100 * (row[column] - row[reference]) / row[reference] for row in models if not math.isnan(row[column])]
        if not errors:
            continue
        fig, axes = plt.subplots(figsize=(5, 3.2))
        axes.hist(errors, bins=20)
        axes.set_xlabel(f"PRIMA {figure} error against the full net (%)")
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


def write(rows, folder, run, command, seconds):
    lines = [f"# Neroma study {run}", "", f"Made by `{command}` in {seconds:.0f} s.", ""]
    nets = sorted({row["net"] for row in rows})
    kit = rows[0]["kit"] if rows else ""
    lines += ["## Delivered PRIMA order", "", "| net | as read | order | search |", "|---|---|---|---|"]
    for net in nets:
        prepared = stage.prepare(kit, net)
        delivered = "itself" if prepared.itself else prepared.order or prepared.problem
        read = prepared.network.describe().split(": ", 1)[1]
        lines.append(f"| {net} | {read} | {delivered} | {prepared.search.describe()} |")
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
        elif prepared.itself:
            lines += [f"* {net}: delivered as itself ({prepared.itself}), a network of positive R, C and L"]
        else:
            lines += [f"* {net}: no model, {prepared.problem}"]
    pictures = histograms(rows, folder)
    if pictures:
        lines += ["", "## Error histograms", ""] + [f"![{name}]({name})" for name in pictures]
    (folder / "report.md").write_text("\n".join(lines) + "\n")
