import csv
import dataclasses
import math
import re
import tomllib
from pathlib import Path

ACCURACY_FIGURE = re.compile(r"(^|\.)(prima_\w+|median_error_pct|prima_path_error_pct)$")
LIST = Path("signoff") / "pending"


class PendingError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Row:
    key: str
    reason: str
    line: int

    @property
    def kind(self):
        return self.key.split(":", 1)[0]

    @property
    def item(self):
        return self.key.split(":", 1)[1] if ":" in self.key else ""


def matches(pattern, name):
    return re.fullmatch(".*".join(map(re.escape, pattern.split("*"))), name) is not None


def read(path=LIST):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if ":" not in parts[0] or len(parts) < 2 or len(parts[1].split()) < 3:
            raise PendingError(f"{path}:{number}: a row is KEY followed by its reason in three words or more")
        rows.append(Row(parts[0], parts[1].strip(), number))
    return rows


def misses(rows):
    return [row for row in rows if row.kind == "miss"]


def excluded(rows, key):
    return any(matches(row.item, key) for row in misses(rows))


def accuracy_specs(folder=Path("signoff")):
    """Names of spec rows whose figure is an accuracy figure, from every limits and configuration file."""
    names = set()
    for path in sorted(Path(folder).glob("*.toml")):
        for spec in tomllib.loads(path.read_text()).get("spec", []):
            if ACCURACY_FIGURE.search(str(spec.get("figure", ""))):
                names.add(spec["name"])
    return names


def _covers_accuracy(row, specs):
    if ACCURACY_FIGURE.search(row.key) or any(word in row.key for word in ("prima_", "median_error_pct")):
        return True
    parts = row.key.split(":")
    if len(parts) >= 2 and parts[1] == "spec":
        item = parts[2] if len(parts) > 2 else "*"
        return any(matches(item, name) for name in specs)
    return False


# figures of a row by its role, each with the specification's bound: shares of 1, the victim glitch error in mV,
# one figure for both kits, and the whole-path delay error in per cent
BOUNDS = {"receiver": {"delay_share": 1.0, "slew_share": 1.0}, "aggressor": {"delay_share": 1.0, "slew_share": 1.0},
          "victim": {"glitch_error_mv": 10.0}, "path": {"path_error_pct": 10.0}}


def _value(row, name):
    try:
        return float(row[name]) if row.get(name) not in ("", None) else math.nan
    except ValueError:
        raise PendingError(f"{row.get('key', 'a row')}: {name} {row[name]!r} is not a number") from None


def failed(row):
    """A PRIMA row that misses a bound of its role, or has no value."""
    role = row.get("role") or "receiver"
    if role not in BOUNDS:
        raise PendingError(f"{row.get('key', 'a row')}: unknown role {role!r}")
    return any(not _value(row, name) <= bound for name, bound in BOUNDS[role].items())


def describe(row):
    return ", ".join(f"{name.replace('_', ' ')} {row.get(name, '')}" for name in BOUNDS[row.get("role") or "receiver"])


def load_results(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: no results of the CI study; run 'neroma study --sample ci' first")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    needed = {"key", "model", "delay_share", "slew_share"}
    if not rows or not needed <= set(rows[0]):
        raise PendingError(f"{path}: no rows, or a column of {', '.join(sorted(needed))} is missing")
    return rows


def check(rows, results, specs):
    """Problems with the list: accuracy rows on it, stale or unrun misses, and unlisted exclusions."""
    problems = []
    for row in rows:
        if _covers_accuracy(row, specs):
            problems.append(f"line {row.line}: {row.key} covers an accuracy figure, which may never stand on the list; "
                            "leave the case out of the gated sample and list it as miss: instead")

    cases = {}
    for result in results:
        cases.setdefault(result["key"], {})[result["model"]] = result
    for row in misses(rows):
        hit = [models for key, models in cases.items() if matches(row.item, key)]
        if not hit:
            problems.append(f"line {row.line}: {row.key} names no case of the CI study, which no longer runs it")
        elif not any("prima" not in models or failed(models["prima"]) for models in hit):
            problems.append(f"line {row.line}: {row.key} is stale, every case under it now meets its bound")
    for key, models in sorted(cases.items()):
        if ("prima" not in models or failed(models["prima"])) and not excluded(rows, key):
            why = "has no PRIMA model (order criterion missed)" if "prima" not in models else (
                f"misses its bound ({describe(models['prima'])})")
            problems.append(f"{key} {why} and is outside the gated sample with no miss: row")
    return problems
