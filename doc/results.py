"""Writes the results table of README.md and doc/datasheet.md from the last signoff run.

The table stands between the marker lines in both files, so the two cannot drift. Run
`signoff run signoff/ulutia.toml` first (as `make test` does), then `make results`.
"""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff/ulutia.toml"
VALUES = ROOT / "build/signoff/ulutia/spec/values.csv"
TARGETS = [ROOT / "README.md", ROOT / "doc/datasheet.md"]
BEGIN = "<!-- results: written by doc/results.py from signoff run signoff/ulutia.toml -->"
END = "<!-- results end -->"


def rows_of(path):
    config = tomllib.loads(path.read_text())
    rows = []
    if "include" in config:
        rows += rows_of(ROOT / config["include"])
    return rows + config.get("spec", [])


def number(value):
    return f"{value:#.4g}".rstrip(".").replace("-", "−")


def bound(value):
    return f"{value:g}".replace("-", "−")


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{bound(row['min'])} to {bound(row['max'])}{unit}"
    if "min" in row:
        return f"at least {bound(row['min'])}{unit}"
    return f"at most {bound(row['max'])}{unit}"


def margin(row, value):
    # the smaller distance to a bound, so the worst value is the one nearest to failing
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    return min(distances)


def span(values):
    low, high = min(values), max(values)
    return number(low) if low == high else f"{number(low)} to {number(high)}"


def table(rows, values):
    lines = ["| Row | Bench | tt | Worst | Limit |", "|---|---|---|---|---|"]
    for row in rows:
        found = values.get(row["name"])
        if not found:
            raise SystemExit(f"results: row {row['name']} has no value in {VALUES}")
        unit = f" {row['unit']}" if row.get("unit") else ""
        typical = [value for where, value in found if where.split()[0].rstrip(",") == "tt"]
        where, worst = min(found, key=lambda item: margin(row, item[1]))
        corners = {where.split()[0].rstrip(",") for where, _ in found}
        worst_text = "tt only" if corners == {"tt"} else f"{number(worst)}{unit} ({where.split()[0]})"
        about = row.get("about", row["name"])
        lines.append(f"| {about} | `{row['figure'].split('.')[0]}` | {span(typical)}{unit} "
                     f"| {worst_text} | {limit(row)} |")
    return lines


def main():
    if not VALUES.is_file():
        raise SystemExit(f"results: {VALUES} is missing; run signoff run {CONFIG.relative_to(ROOT)} first")
    values = {}
    with VALUES.open() as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], []).append((record["where"], float(record["value"])))
    lines = [BEGIN, ""] + table(rows_of(CONFIG), values) + ["", END]
    for target in TARGETS:
        text = target.read_text()
        if BEGIN not in text or END not in text:
            raise SystemExit(f"results: {target} has no results markers")
        head, rest = text.split(BEGIN, 1)
        _, tail = rest.split(END, 1)
        target.write_text(head + "\n".join(lines) + tail)
        print(f"wrote the results table into {target.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
