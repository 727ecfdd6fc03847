"""Results table of the README, from the values that a sign-off run leaves.

    python3 doc/results.py build/signoff/guevolt/spec/values.csv signoff/guevolt.toml
"""

import csv
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path


def read(config):
    """A configuration with the files that it includes, rows and benches in order."""
    text = tomllib.loads(Path(config).read_text())
    merged = {"spec": [], "bench": [], "cell": []}
    included = text.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        for key, entries in read(name).items():
            merged[key] += entries
    for key in merged:
        merged[key] += text.get(key, [])
    return merged


def netlist_text(row, benches, drawn, netlist):
    if netlist == "layout":
        return "extracted"
    cells = benches.get(row["figure"].split(".")[0], [])
    cells = [cells] if isinstance(cells, str) else cells
    extracted = [cell for cell in cells if cell in drawn]
    if not extracted:
        return "schematic"
    if len(extracted) == len(cells):
        return "extracted"
    return f"extracted {', '.join(extracted)}, schematic of the rest"


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']} {unit}".strip()
    if "min" in row:
        return f"at least {row['min']} {unit}".strip()
    return f"at most {row['max']} {unit}".strip()


def margin(row, value):
    """How far inside its limits a value is; negative outside."""
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    return min(margins)


def number(value):
    return f"{value:.4g}"


def statuses(table_md):
    """Status column of signoff's own table, by the row's description."""
    found = {}
    for line in Path(table_md).read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        found[cells[0]] = cells[-1]
    return found


def drive_current(values):
    """The rectifier's IVC drive current at typical, from the same run's rectifier bench."""
    logs = sorted(Path(values).parent.glob("rectifier/typical*/run.log"))
    for log in logs:
        found = re.search(r"^idrive_ua\s*=\s*(\S+)", log.read_text(), re.MULTILINE)
        if found:
            return float(found.group(1))
    raise SystemExit(f"no idrive_ua in a typical rectifier run under {Path(values).parent}")


def row_text(row, values):
    """The row's name, with what its figure counts where the name alone misleads."""
    if row["name"] == "quiescent":
        return (f"quiescent: bias, regulator and detector current from VRECT with no load; the "
                f"rectifier's IVC drive current ({drive_current(values):.1f} uA at typical, from the "
                f"rectifier bench of the same run) is a loss inside the efficiency and is not counted")
    return row["name"]


def table(values, config):
    found = defaultdict(list)
    for entry in csv.DictReader(open(values)):
        found[entry["row"]].append((entry["where"], float(entry["value"]), entry["netlist"]))
    status = statuses(Path(values).with_name("table.md"))
    setup = read(config)
    benches = {bench["name"]: bench.get("cell", []) for bench in setup["bench"]}
    drawn = {cell["name"] for cell in setup["cell"] if "layout" in cell}

    lines = ["| Row | Limit | Typical | Worst | Netlist | Status |", "|---|---|---|---|---|---|"]
    for row in setup["spec"]:
        runs = found.get(row["name"])
        state = status.get(row.get("about", row["name"]), "")
        if not runs:
            lines.append(f"| {row_text(row, values)} | {limit_text(row)} | | no value | | {state} |")
            continue
        unit = row.get("unit", "")
        typical = [value for where, value, _ in runs if where.split()[0] == "typical" and "sample" not in where]
        where, worst, netlist = min(runs, key=lambda run: margin(row, run[1]))
        typical_text = ", ".join(f"{number(value)} {unit}".strip() for value in typical)
        worst_text = f"{number(worst)} {unit} ({where})".replace("  ", " ")
        if margin(row, worst) < 0:
            worst_text += ", missed"
        netlist = netlist_text(row, benches, drawn, netlist)
        lines.append(f"| {row_text(row, values)} | {limit_text(row)} | {typical_text} | {worst_text} | {netlist} | {state} |")
    return "\n".join(lines)


if __name__ == "__main__":
    print(table(*sys.argv[1:3]))
