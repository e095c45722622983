import math
import subprocess
import sys
import time
from pathlib import Path

from neroma import report, study
from neroma.benches import loop, networks, runner

# a figure at a step rule agrees with the same figure at a fixed STEP_FLOOR within these
SHARE_AGREEMENT = 0.01
GLITCH_AGREEMENT_MV = 0.1
CANDIDATES = (500, 1000, 1500, 2000, 3000, 5000)
FIXED = "fixed"
COLUMNS = ["rule", "key", "role", "delay_ps", "slew_ps", "glitch_mv", "window_ns", "step_ps", "points", "cpu_s"]


class StepStudyError(Exception):
    pass


def rule_name(points):
    return FIXED if points is None else str(points)


def reference_rows(rows):
    """{key: row} of the full-net rows of one rule, with each figure in ps or mV."""
    found = {}
    for row in rows:
        if row["model"] != "full":
            continue
        if row["key"] in found:
            raise StepStudyError(f"two full-net rows of {row['key']}")
        found[row["key"]] = {"key": row["key"], "case": row["key"][:-len(row["sink"]) - 1], "role": row["role"],
                             "delay_ps": row["full_delay_ps"], "slew_ps": row["full_slew_ps"],
                             "glitch_mv": row["full_glitch_mv"], "window_ns": row["window_ns"],
                             "step_ps": row["step_ps"], "points": row["points"], "cpu_s": row["cpu_s"]}
    return found


def deviations(fixed, rule):
    """One row per port of what the rule moves: the delay and slew as shares of their bound at the fixed step
    (loop.share), the glitch in mV. A figure missing on either side is nan, and a port that only one side has is
    an error."""
    if set(fixed) != set(rule):
        only = sorted(set(fixed) ^ set(rule))
        raise StepStudyError(f"the fixed step and the rule ran different ports, {only[0]} among {len(only)}")
    found = []
    for key, base in fixed.items():
        moved = rule[key]
        if moved["role"] != base["role"]:
            raise StepStudyError(f"{key} is a {base['role']} at the fixed step and a {moved['role']} at the rule")
        if base["role"] == "victim":
            row = {"delay": math.nan, "slew": math.nan,
                   "glitch_mv": abs(moved["glitch_mv"] - base["glitch_mv"])}
        else:
            row = {"delay": loop.share(moved["delay_ps"] * 1e-12, base["delay_ps"] * 1e-12),
                   "slew": loop.share(moved["slew_ps"] * 1e-12, base["slew_ps"] * 1e-12), "glitch_mv": math.nan}
        found.append(dict(row, key=key, role=base["role"]))
    return found


def summary(moved, fixed, rule):
    """The worst deviation of each figure with its port, whether the rule meets the agreement, and the CPU time
    and points of the rule's reference runs against the fixed step's."""
    switching = [row for row in moved if row["role"] != "victim"]
    victims = [row for row in moved if row["role"] == "victim"]
    worst = {}
    for figure, rows, limit in (("delay", switching, SHARE_AGREEMENT), ("slew", switching, SHARE_AGREEMENT),
                                ("glitch_mv", victims, GLITCH_AGREEMENT_MV)):
        if not rows:
            worst[figure] = (math.nan, "", None)
            continue
        row = report.worst(rows, figure)
        worst[figure] = (row[figure], row["key"], row[figure] <= limit)
    return {"worst": worst, "meets": all(verdict is not False for _, _, verdict in worst.values()),
            "ports": len(moved), "cpu_s": _total(rule, "cpu_s"), "fixed_cpu_s": _total(fixed, "cpu_s"),
            "points": _total(rule, "points"), "fixed_points": _total(fixed, "points")}


def _total(rows, column):
    """The sum over cases, counting each case once although each of its ports has a row."""
    return sum({row["case"]: row[column] for row in rows.values()}.values())


def chosen(summaries):
    """The fewest points a window, the largest step, among the rules that meet the agreement, or None."""
    meeting = [points for points, found in summaries.items() if found["meets"]]
    return min(meeting) if meeting else None


def run(sample, name, candidates=CANDIDATES, jobs=None, out=Path("build/steps"), kit_names=None, corners=None):
    """The full net of every case of the sample at a fixed STEP_FLOOR and at each rule; writes steps.csv and
    steps.md."""
    candidates = tuple(candidates or CANDIDATES)
    if min(candidates) < 1:
        raise StepStudyError(f"a step rule needs one point a window or more, not {min(candidates)}")
    started = time.time()
    folder = out / name
    figures = {None: {}}
    figures.update({points: {} for points in candidates})
    for kit, cases in study.sample_cases(sample, kit_names, corners):
        for points in figures:
            print(f"neroma: {kit.name}, {len(cases)} cases at the {rule_name(points)} rule", file=sys.stderr)
            rows = runner.run_all(kit, cases, folder / "runs" / rule_name(points), jobs, methods=(), points=points)
            found = reference_rows(rows)
            figures[points].update(found)
    write_csv(figures, folder / "steps.csv")
    summaries = {points: summary(deviations(figures[None], figures[points]), figures[None], figures[points])
                 for points in candidates}
    command = (f"neroma steps --sample {sample} --run {name} --points {' '.join(str(p) for p in candidates)}"
               + (f" --kit {' '.join(kit_names)}" if kit_names else "")
               + (f" --corner {' '.join(corners)}" if corners else ""))
    text = "\n".join(lines(summaries, command, commit(), time.time() - started)) + "\n"
    (folder / "steps.md").write_text(text)
    print(f"neroma: wrote {folder / 'steps.csv'} and {folder / 'steps.md'}", file=sys.stderr)
    return summaries


def write_csv(figures, path):
    rows = [dict(row, rule=rule_name(points)) for points, found in figures.items() for row in found.values()]
    study.write_results(rows, path, COLUMNS, 9)


def commit():
    try:
        found = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"], capture_output=True,
                               text=True, cwd=networks.ROOT, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (not a git checkout)"
    return found


def _figure(value, verdict, unit=""):
    if math.isnan(value):
        return "no value" if verdict is None else "nan"
    return f"{value:.3g}{unit}"


def lines(summaries, command, made_at, seconds):
    best = chosen(summaries)
    out = [f"Generated by `{command}` at commit {made_at}, in {seconds:.0f} s. Each rule's maximum step is "
           f"max(1 ps, window / N). Delay and slew deviations are shares of their bound, |rule - fixed| / max(5 % "
           f"of fixed, 2 ps), and must be {SHARE_AGREEMENT:g} or less; glitch deviations are in mV and must be "
           f"{GLITCH_AGREEMENT_MV:g} mV or less. CPU time and points are those of the full-net runs alone.", "",
           "| N | worst delay | worst slew | worst glitch | meets | points | CPU s | CPU gain |",
           "|---|---|---|---|---|---|---|---|"]
    for points, found in sorted(summaries.items()):
        worst = found["worst"]
        gain = found["fixed_cpu_s"] / found["cpu_s"] if found["cpu_s"] else math.nan
        out.append(f"| {points} | {_figure(*worst['delay'][::2])} | {_figure(*worst['slew'][::2])} | "
                   f"{_figure(*worst['glitch_mv'][::2], ' mV')} | {'yes' if found['meets'] else 'no'} | "
                   f"{found['points']} | {found['cpu_s']:.0f} | {gain:.2f}x |")
    fixed = next(iter(summaries.values()))
    out += ["", f"At the fixed 1 ps step the same runs took {fixed['fixed_cpu_s']:.0f} s of CPU time and "
                f"{fixed['fixed_points']} points over {fixed['ports']} ports."]
    out += ["", "Worst port of each figure:", ""]
    for points, found in sorted(summaries.items()):
        named = ", ".join(f"{figure} `{key}`" for figure, (_, key, _) in found["worst"].items() if key)
        out.append(f"* N = {points}: {named}")
    out += ["", f"Chosen: N = {best}." if best is not None else "Chosen: none of the rules meets the agreement."]
    return out
