"""The README's results table, written from the values.csv of a signoff run.

Run as `python3 -m echtap.results VALUES_CSV LIMITS_TOML [README]`; with README, the table
between its two result markers is replaced, otherwise it is printed.
"""

import csv
import os
import re
import sys
import tomllib
from pathlib import Path

BEGIN, END = "<!-- results: begin -->", "<!-- results: end -->"


def rows(values_path, limits_paths):
    """(row, limit, unit, typical, worst, where, count, status) for every row, in the files' order.

    typical is the worst value at the typical corner (over its samples or temperatures).
    """
    specs = []
    for path in limits_paths:
        specs += tomllib.loads(Path(path).read_text()).get("spec", [])
    if not specs:
        raise ValueError("no [[spec]] rows in the limits files")
    measured = {}
    with open(values_path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise ValueError(f"{values_path}: unexpected columns {reader.fieldnames}")
        for record in reader:
            measured.setdefault(record["row"], []).append((record["where"], float(record["value"])))
    table = []
    for spec in specs:
        name = spec["name"]
        limit = " and ".join(f"{word} {spec[key]:g}" for key, word in (("min", "at least"), ("max", "at most")) if key in spec)
        found = measured.get(name, [])
        if not found:
            table.append((name, limit, spec.get("unit", ""), None, None, "", 0, "not measured"))
            continue
        typical = [item for item in found if item[0] == "tt" or item[0].startswith("tt ")]
        worst = max(found, key=lambda item: _badness(spec, item[1]))
        typical_worst = max(typical, key=lambda item: _badness(spec, item[1]))[1] if typical else None
        status = "met" if _badness(spec, worst[1]) <= 0 else "missed"
        if spec.get("stretch"):
            status += " (stretch)"
        table.append((name, limit, spec.get("unit", ""), typical_worst, worst[1], worst[0], len(found), status))
    return table


def _badness(spec, value):
    """How far a value lies toward failing its row: larger is worse."""
    sides = []
    if "max" in spec:
        sides.append(value - spec["max"])
    if "min" in spec:
        sides.append(spec["min"] - value)
    return max(sides)


def netlists(values_path):
    """The kinds of netlist (schematic, extracted) that the run's figures come from."""
    with open(values_path, newline="") as handle:
        return sorted({record["netlist"] for record in csv.DictReader(handle)})


def markdown(table, run, kinds, source=None):
    origin = f" in {source}" if source else ""
    lines = [f"Figures from `{run}`{origin}, simulated from the {' and '.join(kinds)} netlists.", "",
             "| row | limit | unit | typical | worst | where | runs | status |", "|---|---|---|---|---|---|---|---|"]
    for name, limit, unit, typical, worst, where, count, status in table:
        shown = [f"{value:.3g}" if value is not None else "" for value in (typical, worst)]
        lines.append(f"| {name} | {limit} | {unit} | {shown[0]} | {shown[1]} | {where} | {count} | {status} |")
    return "\n".join(lines) + "\n"


def replace(readme, text):
    content = Path(readme).read_text()
    pattern = re.compile(re.escape(BEGIN) + ".*?" + re.escape(END), re.S)
    if not pattern.search(content):
        raise ValueError(f"{readme} has no result markers")
    Path(readme).write_text(pattern.sub(lambda _: f"{BEGIN}\n{text}{END}", content))


def main(argv):
    if len(argv) not in (2, 3, 4):
        print("usage: python3 -m echtap.results VALUES_CSV LIMITS_TOML [MORE_TOML] [README.md]", file=sys.stderr)
        return 2
    readme = argv[-1] if argv[-1].endswith(".md") else None
    limits = [path for path in argv[1:] if path.endswith(".toml")]
    # RESULTS_RUN names the run that wrote the values, such as a clean-clone CI run of one commit
    text = markdown(rows(argv[0], limits), "signoff run signoff/echtap.toml", netlists(argv[0]),
                    os.environ.get("RESULTS_RUN"))
    if readme:
        replace(readme, text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
