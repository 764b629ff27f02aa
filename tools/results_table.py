"""Results table of a signoff report, as Markdown rows for the README and the datasheet."""

import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "junstim.toml"

# "VALUE UNIT (LIMITS) at WHERE; N values from LOW to HIGH, K outside"
ITEM = re.compile(r"^(?P<value>[-+0-9.eE]+)(?: (?P<unit>[^(]+?))? \((?P<limits>[^)]*)\) at "
                  r"(?P<where>[^;]+?)(?:; (?P<count>\d+) values from (?P<low>\S+) to "
                  r"(?P<high>[^,]+)(?:, \d+ outside)?)?$")

BASIS = {
    "model": "model, parameters from the extracted core",
    "logic": "logic",
    "flow": "routed sequencer",
    "watchdog": "watchdog and I_ref mirror, schematic",
    "swap": "bridge and its rails, schematic",
}
CHANNEL = "extracted core, other blocks schematic"
# words that a row's own text leaves to its figure's name
PREFIX = {"setup_slack": "setup slack", "hold_slack": "hold slack"}
STRETCH = re.compile(r"^stretch row (?P<name>\w+), (?:met|missed) on the \w+: (?P<text>.*)$")


class TableError(RuntimeError):
    """A report line that the table cannot read."""


def rows_of(path):
    """Every [[spec]] row of a configuration and the files it includes, by name."""
    data = tomllib.loads(Path(path).read_text())
    rows = {row["name"]: row for row in data.get("spec", [])}
    for name in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        rows.update(rows_of(ROOT / name))
    return rows


def limit_text(row):
    """The row's bar as it reads in the tables, for example '≥ -4, ≤ 4 %'."""
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    unit = row.get("unit", "")
    return ", ".join(parts) + (f" {unit}" if unit else "")


def meets(row, value):
    """Whether a value meets the row's bar."""
    return row.get("min", float("-inf")) <= value <= row.get("max", float("inf"))


def table(report, rows):
    """The Markdown lines of every row in the report, in its order."""
    lines = ["| row | limit | worst (where) | range | basis | status |",
             "| --- | --- | --- | --- | --- | --- |"]
    spec = report["checks"]["spec"]
    stretch = [STRETCH.match(note) for note in spec.get("notes", [])]
    items = spec["items"] + [{"name": match["name"], "status": "pass", "text": match["text"]}
                             for match in stretch if match]
    for item in items:
        row = rows.get(item["name"])
        if row is None:
            raise TableError(f"{item['name']}: no such row in the configuration")
        match = ITEM.match(item["text"].strip())
        if not match:
            raise TableError(f"{item['name']}: unreadable result {item['text']!r}")
        value = float(match["value"])
        unit = f" {match['unit']}" if match["unit"] else ""
        spread = f"{match['low']} to {match['high']}" if match["count"] else ""
        status = "met" if meets(row, value) else "missed"
        if row.get("stretch"):
            status += " (stretch)"
        elif item["status"] != "pass":
            status = item["status"]
        bench = row["figure"].split(".")[0]
        about = row.get("about", row["name"])
        for word, prefix in PREFIX.items():
            if word in row["figure"] and prefix not in about:
                about = f"{prefix}, {about}"
        lines.append(f"| {about} | {limit_text(row)} | {match['value']}{unit} "
                     f"({match['where']}) | {spread} | {BASIS.get(bench, CHANNEL)} | {status} |")
    return lines


def main(argv):
    if len(argv) != 2:
        print("usage: results_table.py REPORT.json", file=sys.stderr)
        return 2
    report = json.loads(Path(argv[1]).read_text())
    print("\n".join(table(report, rows_of(CONFIG))))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (OSError, KeyError, ValueError, TableError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        sys.exit(1)
