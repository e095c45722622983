import math

import numpy as np

from neroma import pending, realise
from neroma.benches import loop, networks, path
from neroma.kits import load as load_kit
from neroma.sta import timing

FIGURES = {"delay": "delay_share", "slew": "slew_share"}
SIGNED = {"delay": ("delay_ps", "full_delay_ps"), "slew": ("slew_out_ps", "full_slew_ps")}
BOUND = 1.0

# shares from 1e-7 to 1e3 of the bound, the same bins for every method so the plots compare
BINS = np.logspace(-7, 3, 41)
FLOOR = 1e-7
GLITCH_BOUND = pending.BOUNDS["victim"]["glitch_error_mv"]
# glitch errors from 1e-6 mV to 1 V
GLITCH_BINS = np.logspace(-6, 3, 37)
GLITCH_FLOOR = 1e-6

# a split within this factor of its agreement limit may come out on the other side on another BLAS build
NEAR_LIMIT = 10

# the window case of the design review: ss, nand3_1 falling into top_long
WINDOW_CASES = {"sky130A": ("ss", "top_long", "nand3_1", "fall")}


def worst(rows, figure):
    """The row with the largest figure. A row with no value counts as the worst, since its run failed."""
    return max(rows, key=lambda row: math.inf if math.isnan(row[figure]) else row[figure])


def missed(rows, figure):
    """Rows over the bound, a row with no value among them."""
    return [row for row in rows if not row[figure] <= BOUND]


PARTS = {"drawn": "drawn nets", "routed": "routed nets of the gcd flow", "bus": "coupled bus with a quiet victim"}


def part_of(row):
    if row.get("victim") or row.get("net") in networks.BUSES:
        return "bus"
    return "routed" if row.get("variant") == networks.ROUTED_VARIANT else "drawn"


def switching(rows):
    """Rows whose receiver switches, which alone have a delay and a slew: every row but the quiet victim's."""
    return [row for row in rows if row.get("role") != "victim"]


def victims(rows):
    return [row for row in rows if row.get("role") == "victim"]


def parts_of(rows):
    """(part, its rows) for each part that has rows, drawn nets first."""
    return [(part, chosen) for part in PARTS if (chosen := [row for row in rows if part_of(row) == part])]


MODELS = ("elmore", "awe", "arnoldi", "prima")
# the four models, then OpenSTA's calculators
METHODS = MODELS + tuple(timing.method(calculator) for calculator in timing.CALCULATORS)


def methods_of(rows):
    """The methods that have rows, OpenSTA's calculators only where they were launched."""
    return [method for method in METHODS
            if any(row["model"] == method and not timing.not_launched(row) for row in rows)]


def histograms(rows, folder):
    """One figure per method, kit and part, delay and slew shares on the same logarithmic bins for every method."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    made = []
    for part, rows_of_part in parts_of(rows):
        glitches = victims(rows_of_part)
        rows_of_part = switching(rows_of_part)
        for kit in dict.fromkeys(row["kit"] for row in glitches):
            for method in methods_of(glitches):
                chosen = [row for row in glitches if row["kit"] == kit and row["model"] == method]
                if not chosen:
                    continue
                values = np.array([row["glitch_error_mv"] for row in chosen], dtype=float)
                found = values[~np.isnan(values)]
                fig, axis = plt.subplots(figsize=(4.5, 3))
                axis.hist(np.clip(found, GLITCH_FLOOR, GLITCH_BINS[-1]), bins=GLITCH_BINS)
                axis.axvline(GLITCH_BOUND, color="red", linewidth=1)
                axis.set_xscale("log")
                axis.set_xlabel(f"glitch error (mV, bound {GLITCH_BOUND:g})")
                axis.set_ylabel("victim far ends")
                axis.set_title(f"{found.size} values, {values.size - found.size} without")
                fig.suptitle(f"{kit} {method}, {PARTS[part]}")
                fig.tight_layout()
                name = picture_name(kit, method, part, "glitch")
                fig.savefig(folder / name, dpi=90)
                plt.close(fig)
                made.append(name)
        for kit in dict.fromkeys(row["kit"] for row in rows_of_part):
            for method in methods_of(rows_of_part):
                chosen = [row for row in rows_of_part if row["kit"] == kit and row["model"] == method]
                if not chosen:
                    continue
                fig, axes = plt.subplots(1, 2, figsize=(8, 3), sharey=True)
                for axis, (figure, column) in zip(axes, FIGURES.items()):
                    values = np.array([row[column] for row in chosen], dtype=float)
                    found = values[~np.isnan(values)]
                    axis.hist(np.clip(found, FLOOR, BINS[-1]), bins=BINS)
                    axis.axvline(BOUND, color="red", linewidth=1)
                    axis.set_xscale("log")
                    axis.set_xlabel(f"{figure} share (bound 1)")
                    axis.set_title(f"{figure}: {found.size} values, {values.size - found.size} without")
                axes[0].set_ylabel("aggressor far ends" if part == "bus" else "receiver ports")
                fig.suptitle(f"{kit} {method}, {PARTS[part]}")
                fig.tight_layout()
                name = picture_name(kit, method, part)
                fig.savefig(folder / name, dpi=90)
                plt.close(fig)
                made.append(name)
    return made


def picture_name(kit, method, part, figure="shares"):
    return f"{kit}_{method}_{part}_{figure}.png"


def _order_table(kit, nets):
    lines = ["| net | variant | as read | PRIMA | block Arnoldi | AWE | PRIMA order search |",
             "|---|---|---|---|---|---|---|"]
    for net, variant in nets:
        prepared, models = networks.prepare(kit, net, variant), networks.net_models(kit, net, variant)
        read = prepared.network.describe().split(": ", 1)[1]
        cells = []
        for method in ("prima", "arnoldi", "awe"):
            model = models[method]
            cells.append(str(model.order) if model.text else f"none ({model.problem})")
        lines.append(f"| {net} | {variant} | {read} | {' | '.join(cells)} | {prepared.search.describe()} |")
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
    for method in [method for method in methods_of(rows) if method != "prima"]:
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


def _glitch_table(rows):
    """Worst glitch error per method and corner over the victims, with the full net's largest glitch."""
    lines = ["| method | corner | victims | worst glitch error (mV) | case | largest full-net glitch (mV) |",
             "|---|---|---|---|---|---|"]
    for method in methods_of(rows):
        for corner in dict.fromkeys(row["corner"] for row in rows):
            chosen = [row for row in rows if row["corner"] == corner and row["model"] == method]
            if not chosen:
                continue
            found = worst(chosen, "glitch_error_mv")
            largest = max(chosen, key=lambda row: abs(row["full_glitch_mv"]))
            lines.append(f"| {method} | {corner} | {len(chosen)} | {found['glitch_error_mv']:.3g} | {found['key']} | "
                         f"{largest['full_glitch_mv']:.4g} |")
    return lines


def _glitch_folders(rows):
    lines = ["| method | glitch error (mV) | model glitch (mV) | full-net glitch (mV) | run folder |",
             "|---|---|---|---|---|"]
    for method in methods_of(rows):
        row = worst([row for row in rows if row["model"] == method], "glitch_error_mv")
        lines.append(f"| {method} | {row['glitch_error_mv']:.3g} | {row['glitch_mv']:.4g} | "
                     f"{row['full_glitch_mv']:.4g} | {row['folder'] or row['message']} |")
    return lines


def _bus_findings(rows):
    """Elmore's glitch, every method's glitch misses, and the aggressor's delay against the full net's."""
    lines = []
    quiet, moving = victims(rows), switching(rows)
    elmore = [row for row in quiet if row["model"] == "elmore"]
    if elmore:
        held = [row for row in elmore if not math.isnan(row["glitch_mv"])]
        largest = max((abs(row["glitch_mv"]) for row in held), default=math.nan)
        full = max((abs(row["full_glitch_mv"]) for row in elmore), default=math.nan)
        lines.append(f"* elmore glitch: Elmore grounds the coupling, so its victim far end has no path from the "
                     f"aggressor. The largest excursion of its victim from the rail is {largest:.3g} mV on "
                     f"{len(held)} of {len(elmore)} victims, against full-net glitches of up to {full:.4g} mV, so its "
                     f"glitch error is the whole glitch.")
    for method in methods_of(quiet):
        chosen = [row for row in quiet if row["model"] == method]
        over = [row for row in chosen if not row["glitch_error_mv"] <= GLITCH_BOUND]
        found = worst(chosen, "glitch_error_mv")
        lines.append(f"* {method} glitch: {len(over)} of {len(chosen)} victims over {GLITCH_BOUND:g} mV, worst "
                     f"{found['glitch_error_mv']:.3g} mV ({found['key']})")
    for method in methods_of(moving):
        chosen = [row for row in moving if row["model"] == method]
        over = missed(chosen, "delay_share")
        found = worst(chosen, "delay_share")
        longer = sum(1 for row in chosen if row["delay_ps"] > row["full_delay_ps"])
        lines.append(f"* {method} aggressor delay: {len(over)} of {len(chosen)} aggressor far ends over the bound, "
                     f"worst share {found['delay_share']:.3g} ({found['key']}); the model's delay is longer than the "
                     f"full net's on {longer} of the {len(chosen)}")
    return lines


def _awe_lines(kit, nets):
    lines = []
    for net, variant in nets:
        model = networks.net_models(kit, net, variant)["awe"]
        chosen = f"played back at {model.order} poles per entry" if model.text else f"no model ({model.problem})"
        lines.append(f"* {net} ({variant}): {chosen}")
        lines += [f"  * {note}" for note in model.notes]
    return lines


def _passivity_lines(kit, nets, rows):
    lines = []
    for net, variant in nets:
        prepared, models = networks.prepare(kit, net, variant), networks.net_models(kit, net, variant)
        where = f"* {net} ({variant}), "
        for method in ("prima", "arnoldi", "awe"):
            model = models[method]
            if model.record:
                lines.append(where + "; ".join(model.record.lines()))
            elif method == "prima" and prepared.itself:
                lines.append(where + f"prima: delivered as itself ({prepared.itself}), a network of positive R, C and L")
            else:
                lines.append(where + f"{method}: no model, {model.problem}")
    seen = set()
    for row in rows:
        if row["model"] != "elmore":
            continue
        key = (row["corner"], row["net"], row["receiver"])
        if key in seen:
            continue
        seen.add(key)
        made = networks.elmore_recorded(row["kit"], *key)
        where = f"* {row['net']}, {row['corner']}, into {row['receiver']}, "
        if made is None:
            lines.append(where + "elmore: no record, the model was not built by this process")
        else:
            lines.append(where + "; ".join(made.record.lines()))
    return lines


def _cell_lines(kit):
    lines = ["| corner | cell | pin capacitance (fF) | drive resistance (ohm) |", "|---|---|---|---|"]
    for (corner, cell), values in sorted(networks.measured(kit).items()):
        pin, drive = values.get("pin"), values.get("drive")
        lines.append(f"| {corner} | {networks.short(cell)} | {'' if pin is None else f'{pin * 1e15:.4g}'} | "
                     f"{'' if drive is None else f'{drive:.4g}'} |")
    return lines


def _window_lines(kit, rows):
    """The design review's window case of the kit, where it has one, and the case with the longest window."""
    lines = []
    full = [row for row in rows if row["model"] == "full"]
    if kit in WINDOW_CASES:
        corner, net, driver, edge = WINDOW_CASES[kit]
        chosen = [row for row in full if (row["corner"], row["net"], row["driver"], row["edge"]) == WINDOW_CASES[kit]]
        if not chosen:
            lines.append(f"* The window case ({corner}, {driver} {edge} into {net}) is not in this sample.")
        lines += [f"* window case {row['key']}: far-end delay {row['full_delay_ps']:.1f} ps, "
                  f"slew {row['full_slew_ps']:.1f} ps, window {row['window_ns'] * 1e3:.0f} ps" for row in chosen]
    if full:
        row = max(full, key=lambda row: row["window_ns"])
        lines.append(f"* longest window {row['key']}: far-end delay {row['full_delay_ps']:.1f} ps, "
                     f"slew {row['full_slew_ps']:.1f} ps, window {row['window_ns'] * 1e3:.0f} ps")
    return lines


def _without_value(row):
    """A row whose figures of its role have no value."""
    if row.get("role") == "victim":
        return math.isnan(row["glitch_error_mv"])
    return math.isnan(row["delay_share"]) or math.isnan(row["slew_share"])


def _side_by_side(rows, figures=None):
    """Worst figure per method and process corner (delay and slew shares unless others are named), a column of
    each figure per kit."""
    figures = figures or FIGURES
    kits = list(dict.fromkeys(row["kit"] for row in rows))
    corners = {kit: _corner_order(kit, {row["corner"] for row in rows if row["kit"] == kit}) for kit in kits}
    head = "| method | corner | " + " | ".join(f"{kit} {figure}" for kit in kits for figure in figures) + " |"
    lines = [head, "|---|---|" + "---|" * (len(figures) * len(kits))]
    for method in methods_of(rows):
        for place in range(max(len(names) for names in corners.values())):
            named, cells = [], []
            for kit in kits:
                corner = corners[kit][place] if place < len(corners[kit]) else None
                chosen = [row for row in rows if row["kit"] == kit and row["corner"] == corner and row["model"] == method]
                if not chosen:
                    cells += [""] * len(figures)
                    continue
                named.append(corner)
                cells += [f"{worst(chosen, column)[column]:.3g}" for column in figures.values()]
            if named:
                lines.append(f"| {method} | {' / '.join(named)} | {' | '.join(cells)} |")
    return lines


RAW_BUDGET = loop.RAW_BUDGET


def _budget_lines(rows):
    """The largest raw file of the stage runs against its budget of 1 MB."""
    sized = [row for row in rows if row.get("raw_bytes")]
    if not sized:
        return ["* no raw file size was recorded in these rows"]
    row = max(sized, key=lambda row: row["raw_bytes"])
    over = sum(1 for row in sized if row["raw_bytes"] > RAW_BUDGET)
    return [f"* largest raw file of a stage run: {row['raw_bytes'] / 1e6:.3g} MB, {row['model']} of {row['key']} "
            f"({row['folder']}), against a budget of {RAW_BUDGET / 1e6:g} MB; {over} of {len(sized)} rows over it"]


def _agreement_lines(rows):
    """The PRIMA models' realisation agreement against its limit, and the nets within NEAR_LIMIT of it."""
    found = {}
    for row in rows:
        if row["model"] == "prima" and row.get("realisation_error") not in (None, ""):
            found[(row["net"], row.get("variant", ""))] = (float(row["realisation_error"]), row["order"])
    if not found:
        return ["* no PRIMA model of these nets was split into its pole-residue form"]
    (net, variant), (value, _) = max(found.items(), key=lambda item: item[1][0])
    lines = [f"* {len(found)} PRIMA models were split, the largest error of a form against its model being {value:.3g} "
             f"({net}, {variant}), against the limit of {realise.AGREEMENT:g}"]
    near = [(net, variant, value, order) for (net, variant), (value, order) in found.items()
            if not value <= realise.AGREEMENT / NEAR_LIMIT]
    if not near:
        return lines + [f"* no net is within a factor of {NEAR_LIMIT} of the limit"]
    lines += [f"* within a factor of {NEAR_LIMIT} of the limit, where another BLAS build may deliver the net "
              f"otherwise:", "", "| net | variant | order | agreement |", "|---|---|---|---|"]
    return lines + [f"| {net} | {variant} | {order} | {value:.3g} |" for net, variant, value, order in sorted(near)]


def _cpu_lines(rows):
    """ngspice runs and their CPU time, per method, each run counted once although each port has a row."""
    runs = {}
    for row in rows:
        if row.get("folder") and row.get("cpu_s") not in (None, ""):
            runs[row["folder"]] = (row["model"], float(row["cpu_s"]))
    if not runs:
        return ["* no ngspice CPU time was recorded in these rows"]
    methods = {}
    for model, seconds in runs.values():
        count, total = methods.get(model, (0, 0.0))
        methods[model] = (count + 1, total + seconds)
    said = ", ".join(f"{model} {count} runs in {total:.0f} s" for model, (count, total) in methods.items())
    return [f"* {len(runs)} ngspice stage runs took {sum(seconds for _, seconds in runs.values()):.0f} s of CPU time "
            f"({said})"]


def _corner_order(kit, names):
    """The corners named, in the kit's own order (typical, slow, fast)."""
    from neroma import kits

    order = list(kits.load(kit).corners)
    unknown = sorted(names - set(order))
    if unknown:
        raise kits.KitError(f"kit {kit} has no corner {', '.join(unknown)}")
    return [name for name in order if name in names]


def _kit_table_lines(tables):
    lines = ["| kit | corner | figures | signed median (%) | median of absolute errors (%) | worst (%) | worst point |",
             "|---|---|---|---|---|---|---|"]
    for (kit, corner), figures in tables.items():
        row = figures["worst_row"]
        point = (f"{networks.short(row.cell)} {row.edge} {row.kind}, input {row.transition * 1e12:.4g} ps, "
                 f"load {row.load * 1e15:.4g} fF: table {row.table * 1e12:.4g} ps, ngspice {row.simulated * 1e12:.4g} ps")
        lines.append(f"| {kit} | {corner} | {figures['count']} | {figures['signed_median']:.4g} | "
                     f"{figures['median']:.4g} | {figures['worst']:.4g} | {point} |")
    return lines


def _picture_table(pictures, kits, part, figure="shares"):
    lines = ["| method | " + " | ".join(kits) + " |", "|---|" + "---|" * len(kits)]
    for method in METHODS:
        names = [picture_name(kit, method, part, figure) for kit in kits]
        if any(name in pictures for name in names):
            lines.append(f"| {method} | " + " | ".join(f"![{name}]({name})" if name in pictures else "none"
                                                      for name in names) + " |")
    return lines


def _size_table(rows):
    """States and cards of every model that was played back beside the net's own, and its worst shares."""
    lines = ["| net | variant | method | order | states | cards | net states | net cards | worst delay share | "
             "worst slew share |", "|---|---|---|---|---|---|---|---|---|---|"]
    groups, own = {}, {}
    for row in rows:
        if row["model"] in MODELS:
            groups.setdefault((row["net"], row.get("variant", ""), row["model"]), []).append(row)
        elif row["model"] == "full":
            own.setdefault((row["net"], row.get("variant", "")), row)
    for (net, variant, method), chosen in groups.items():
        first, full = chosen[0], own.get((net, variant), {})
        delay, slew = worst(chosen, "delay_share"), worst(chosen, "slew_share")
        lines.append(f"| {net} | {variant} | {method} | {first['order']} | {first.get('states', '')} | "
                     f"{first.get('cards', '')} | {full.get('states', '')} | {full.get('cards', '')} | "
                     f"{delay['delay_share']:.3g} | {slew['slew_share']:.3g} |")
    return lines


def _awe_size(rows):
    """AWE's states and cards against each net's own, as a finding beside its worst delay share."""
    nets = {}
    for row in rows:
        if row["model"] in ("awe", "full") and row.get("states") not in ("", None):
            nets.setdefault((row["net"], row.get("variant", "")), {}).setdefault(row["model"], []).append(row)
    sizes = []
    for (net, _), found in nets.items():
        if "awe" in found and "full" in found:
            model, full = found["awe"][0], found["full"][0]
            sizes.append((float(model["cards"]) / float(full["cards"]), net, model, full,
                          worst(found["awe"], "delay_share")))
    if not sizes:
        return []
    ratio, net, model, full, share = max(sizes, key=lambda size: size[0])
    return [f"* awe size: on {len(sizes)} nets its model holds {min(size[0] for size in sizes):.3g} to {ratio:.3g} "
            f"times the net's own element cards; the largest against its net is {net}, {model['states']} states and "
            f"{model['cards']} cards against the net's own {full['states']} and {full['cards']}, with a worst delay "
            f"share of {share['delay_share']:.3g}"]


def _record_counts(kit, nets):
    """How many nets of a part have a model of each method whose record passes."""
    lines = ["| method | nets | record passes | record fails | no model | checks failed (nets) |",
             "|---|---|---|---|---|---|"]
    for method in ("prima", "arnoldi", "awe"):
        passes, fails, none, checks = 0, 0, 0, {}
        for net, variant in nets:
            model = networks.net_models(kit, net, variant)[method]
            if method == "prima" and networks.prepare(kit, net, variant).itself:
                passes += 1
            elif model.record is None:
                none += 1
            elif model.record.passed:
                passes += 1
            else:
                fails += 1
                for check in model.record.failures():
                    checks[check] = checks.get(check, 0) + 1
        said = ", ".join(f"{check} {count}" for check, count in checks.items()) or "none"
        lines.append(f"| {method} | {len(nets)} | {passes} | {fails} | {none} | {said} |")
    return lines


def _run_lines(rows):
    """One line per model run and message, its receiver ports counted."""
    runs = {}
    for row in rows:
        if row["model"] != "full" and row["message"]:
            case = row["key"].rsplit("/", 1)[0]
            runs.setdefault((row["model"], case, row["message"]), []).append(row)
    return [f"* {model} {case} ({len(chosen)} ports): {message}" for (model, case, message), chosen in runs.items()]


def _path_table(rows, corner):
    """Each method's path delay and error at one corner, rising and falling."""
    lines = ["| Method | rise delay (ps) | rise error (%) | fall delay (ps) | fall error (%) |",
             "|---|---|---|---|---|"]
    for method in ("full",) + METHODS:
        chosen = {row["edge"]: row for row in rows if row["corner"] == corner and row["model"] == method}
        if not chosen or all(timing.not_launched(row) for row in chosen.values()):
            continue
        cells = []
        for edge in ("rise", "fall"):
            row = chosen.get(edge)
            if row is None:
                cells += ["not run", ""]
                continue
            error = "" if method == "full" else _number(row["path_error_pct"], ".3g")
            cells += [_number(row["delay_ps"], ".2f"), error]
        lines.append(f"| {method} | " + " | ".join(cells) + " |")
    return lines


def _number(value, form):
    return "no value" if math.isnan(value) else format(value, form)


def _split_table(rows, corner, cells, nets):
    """The full-net path at one corner stage by stage: cell delay, wire delay and slew at the stage's far end."""
    lines = ["| Stage | rise cell (ps) | rise wire (ps) | rise slew (ps) | fall cell (ps) | fall wire (ps) | "
             "fall slew (ps) |", "|---|---|---|---|---|---|---|"]
    chosen = {row["edge"]: row for row in rows if row["corner"] == corner and row["model"] == "full"}
    for index, (cell, net) in enumerate(zip(cells, nets), 1):
        values = [_number(chosen[edge][f"stage{index}_{name}_ps"], ".1f") if edge in chosen else "not run"
                  for edge in ("rise", "fall") for name in ("cell", "wire", "slew")]
        lines.append(f"| {index}: {cell} into `{net}` | " + " | ".join(values) + " |")
    return lines


def _path_worst(rows):
    """Each method's worst path error over every corner and edge of a kit, a run without a value counting worst."""
    lines = []
    for method in METHODS:
        chosen = [row for row in rows if row["model"] == method and not timing.not_launched(row)]
        if not chosen:
            continue
        found = worst(chosen, "path_error_pct")
        where = f"{found['corner']} {found['edge']}"
        if math.isnan(found["path_error_pct"]):
            lines.append(f"* {method}: no value at {where} ({found['message'] or 'no message'})")
        else:
            lines.append(f"* {method}: worst {found['path_error_pct']:.3g} % at {where}")
    return lines


def path_lines(rows, kit, cells, nets):
    """The path section of one kit: each corner's delays and errors, the full-net split, and the worst errors."""
    lines = []
    for corner in dict.fromkeys(row["corner"] for row in rows):
        lines += ["", f"### {kit} {corner}", ""] + _path_table(rows, corner)
        lines += ["", "The full-net path stage by stage, each stage from its input's crossing to the crossing at the "
                      "receiver pin that carries the path on.", ""] + _split_table(rows, corner, cells, nets)
    lines += ["", f"### Worst path error of each method, {kit}", ""] + _path_worst(rows)
    return lines


def write(rows, folder, run, command, seconds, tables=None, sections=()):
    """report.md of a study: both kits side by side first, then each kit's own detail, then further sections
    as (title, lines)."""
    paths = [row for row in rows if row.get("role") == "path"]
    rows = [row for row in rows if row.get("role") != "path"]
    kits = list(dict.fromkeys(row["kit"] for row in rows))
    parts = parts_of(rows)
    lines = [f"# Neroma study {run}", "", f"Made by `{command}` in {seconds:.0f} s.", "",
             "A share is the error of a model's figure against the full net's, over max(5 % of the full-net "
             "figure, 2 ps), so the bound is 1 for every case. PRIMA's shares are gated by the `single` bench, on "
             "the drawn nets and on the routed nets of the gcd flow alike. Elmore, AWE and block Arnoldi are not "
             "gated, and their misses are findings. OpenSTA's delay calculators, as methods sta_CALCULATOR, time the "
             "same stages from the SPEF that Neroma writes, against the same full-net figures; they judge OpenSTA and "
             "the kit's Liberty tables together, so they are findings and not gated."]
    for part, chosen in parts:
        lines += ["", f"## Worst share per method and corner, {PARTS[part]}, kit beside kit", ""]
        if part == "bus":
            lines += ["The aggressor's far end switches and has the delay and slew shares, and the quiet victim's far "
                      "end has the glitch.", ""]
        lines += _side_by_side(switching(chosen))
        if victims(chosen):
            lines += ["", f"## Worst glitch error per method and corner, {PARTS[part]}, kit beside kit", "",
                      f"The glitch is the largest excursion of the victim's far-end pin from its quiet rail, and its "
                      f"error is |model - full| in mV, with the bound at {GLITCH_BOUND:g} mV for both kits.", ""]
            lines += _side_by_side(victims(chosen), {"glitch error (mV)": "glitch_error_mv"})
    pictures = histograms(rows, folder)
    for part, chosen in parts:
        named = list(dict.fromkeys(row["kit"] for row in chosen))
        lines += ["", f"## Share histograms, {PARTS[part]}", "",
                  "Delay and slew shares on the same logarithmic bins for every method and kit, with the bound at 1.",
                  ""] + _picture_table(pictures, named, part)
        if victims(chosen):
            lines += ["", f"## Glitch histograms, {PARTS[part]}", "",
                      f"Glitch errors in mV on the same logarithmic bins for every method and kit, with the bound at "
                      f"{GLITCH_BOUND:g} mV.", ""] + _picture_table(pictures, named, part, "glitch")
    if tables:
        lines += ["", "## Cells against the kits' tables", "",
                  "Each cell arc into a lumped load at 3 x 3 points of its own Liberty table, delay and transition, "
                  "as the `kit_tables` bench runs it. The signed error is (ngspice - table) / table, so a negative "
                  "median means cells faster than their tables.", ""] + _kit_table_lines(tables)
    for kit in kits:
        nets = list(dict.fromkeys((row["net"], row.get("variant", "nominal")) for row in rows if row["kit"] == kit))
        chosen = [row for row in rows if row["kit"] == kit]
        lines += ["", f"## {kit}", "", "### Orders", ""] + _order_table(kit, nets)
        for part, rows_of_part in parts_of(chosen):
            named = PARTS[part]
            nets_of_part = [net for net in nets if part_of({"net": net[0], "variant": net[1]}) == part]
            moving = switching(rows_of_part)
            lines += ["", f"### Worst share per method and corner, {named}", ""] + _worst_table(moving)
            lines += ["", f"### Worst case of each method, {named}", ""] + _worst_folders(moving)
            if part == "bus":
                lines += ["", f"### Worst glitch error per method and corner, {named}", ""]
                lines += _glitch_table(victims(rows_of_part))
                lines += ["", f"### Worst glitch case of each method, {named}", ""]
                lines += _glitch_folders(victims(rows_of_part))
                lines += ["", f"### Findings, {named}", ""] + _bus_findings(rows_of_part)
            else:
                lines += ["", f"### Findings, {named}", ""] + _findings(moving) + _awe_size(moving)
            lines += ["", f"### Passivity records, {named}", "",
                      "A net that PRIMA delivers as itself counts as passing, since it is a network of positive R, "
                      "C and L.", ""] + _record_counts(kit, nets_of_part)
        lines += ["", "### Model size", "",
                  "States and element cards of each model as played back, the full net's own internal nodes and "
                  "cards beside them.", ""] + _size_table(switching(chosen))
        lines += ["", "### AWE orders and Hankel conditions", ""] + _awe_lines(kit, nets)
        lines += ["", "### Cells as measured", "",
                  "The pin capacitance (charge over swing) loads the Elmore models and the window, and the drive "
                  "resistance (from lumped-load runs) sets the window.", ""] + _cell_lines(kit)
        lines += ["", "### Window and raw files", ""] + _window_lines(kit, switching(chosen)) + _budget_lines(chosen)
        lines += _cpu_lines(chosen)
        lines += ["", "### Realisation agreement", "",
                  "The pole-residue form of each PRIMA model must agree with the model's pencil at 1 MHz, 1 GHz and "
                  "50 GHz, relative to the pencil's largest entry, or the net is delivered as itself.", ""]
        lines += _agreement_lines(chosen)
        failed = _run_lines(row for row in chosen if _without_value(row) and not timing.not_launched(row))
        if failed:
            lines += ["", "### Model runs without a value", ""] + failed
        stopped = _run_lines(row for row in chosen if row.get("stopped_ns") not in (None, "")
                             and not _without_value(row))
        if stopped:
            lines += ["", "### Runs measured up to a stop", ""] + stopped
        lines += ["", "### Passivity", ""] + _passivity_lines(kit, nets, chosen)
    if paths:
        lines += ["", "## Timed paths", "",
                  "The path chains three stages of a kit. The buffer drives `long_m2` into the inverter, which drives "
                  "`fork_m2` into the gate at each branch end, and the gate at the 600 µm branch drives `short_m1` "
                  "into the same gate with its 5 fF load. The path delay runs from the input's crossing to the "
                  "crossing at the last gate's input pin, at transistor level with the full nets and again with each "
                  "method's models in place of all three nets. The error is |model - full| / full in per cent. "
                  "PRIMA's is gated by the `path` bench at 10 %, and the other methods' and OpenSTA's are findings. "
                  "OpenSTA times the same path from the SPEF that Neroma writes, read at the last gate's input pin."]
        for name in dict.fromkeys(row["kit"] for row in paths):
            cells = [networks.short(cell) for cell in load_kit(name).path]
            lines += path_lines([row for row in paths if row["kit"] == name], name, cells, path.NETS)
    for title, section in sections:
        lines += ["", f"## {title}", ""] + list(section)
    (folder / "report.md").write_text("\n".join(lines) + "\n")
