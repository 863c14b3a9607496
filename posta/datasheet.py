# ==============================================================================
#  datasheet.py    Datasheet and README tables from a sign-off run
# ==============================================================================

import argparse
import csv
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from posta.crossings import number, read_config, simple_table

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold"]
HEADER = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"^(\w+)((?: \w+=\S+)*)(?: sample (\d+))?$")
EXTRACTED = re.compile(r"^\* (\w+), extracted by Magic$")

DOC_START = ".. datasheet tables start"
DOC_END = ".. datasheet tables end"
README_START = "<!-- results table start -->"
README_END = "<!-- results table end -->"


@dataclass
class Value:
    corner: str
    sample: int | None
    value: float
    unit: str
    point: str = ""


# ------------------------------------------------------------------------------
#  Run results
# ------------------------------------------------------------------------------

def read_values(path):
    """Figures of a sign-off run's spec/values.csv by row name. A missing
    file, a wrong header or an unreadable line raises."""
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != HEADER:
            raise ValueError(f"{path}: header {header} is not {HEADER}")
        values = {}
        for number, line in enumerate(reader, start=2):
            if len(line) != len(HEADER):
                raise ValueError(f"{path}:{number}: {len(line)} fields")
            name, where, text, unit, _ = line
            match = WHERE.match(where)
            if match is None:
                raise ValueError(f"{path}:{number}: corner '{where}' not understood")
            try:
                value = float(text)
            except ValueError:
                raise ValueError(f"{path}:{number}: value '{text}' is not a number") from None
            sample = int(match.group(3)) if match.group(3) else None
            point = match.group(2).strip()
            values.setdefault(name, []).append(Value(match.group(1), sample, value, unit, point))
    if not values:
        raise ValueError(f"{path}: no figures")
    return values


def extracted_cells(cells_spice):
    """Cells that a run simulated from Magic's extraction, from the headers
    of the cells.spice that signoff writes into each run folder."""
    text = Path(cells_spice).read_text()
    return sorted(match.group(1) for line in text.splitlines() if (match := EXTRACTED.match(line)))


# ------------------------------------------------------------------------------
#  Figures of a row
# ------------------------------------------------------------------------------

def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "max" in row:
        text = f"≤ {row['max']:g}{unit}"
    elif "min" in row:
        text = f"≥ {row['min']:g}{unit}"
    else:
        raise ValueError(f"row {row.get('name')} has no limit")
    return f"{text} (stretch)" if row.get("stretch") else text


def worst(row, found):
    """(text, corners) of the worst figure of a row against its limit: the
    highest for a lone max, the lowest for a lone min, and the lowest and
    highest for a range."""
    if not found:
        raise ValueError(f"row {row['name']} has no figure")
    low = min(found, key=lambda item: item.value)
    high = max(found, key=lambda item: item.value)
    if "min" in row and "max" in row:
        if low.value == high.value:
            return number(low.value), low.corner
        corners = low.corner if low.corner == high.corner else f"{low.corner}, {high.corner}"
        return f"{number(low.value)} to {number(high.value)}", corners
    if "max" in row:
        return number(high.value), high.corner
    if "min" in row:
        return number(low.value), low.corner
    raise ValueError(f"row {row['name']} has no limit")


def at_corner(found, corner):
    """Text of a row's figure at one corner, a range over samples."""
    here = [item.value for item in found if item.corner == corner]
    if not here:
        return "–"
    if len(here) == 1:
        return number(here[0])
    return f"{number(min(here))} to {number(max(here))} ({len(here)})"


def judged(row, found):
    """met or MISSED for every figure of a row."""
    low, high = row.get("min", float("-inf")), row.get("max", float("inf"))
    verdict = "met" if all(low <= item.value <= high for item in found) else "missed"
    return f"stretch {verdict}" if row.get("stretch") else verdict


# ------------------------------------------------------------------------------
#  Tables
# ------------------------------------------------------------------------------

def row_source(row, netlists):
    """Where a row's figure comes from: the model, the logic tools or the
    transistor netlists of the run."""
    bench = row["figure"].split(".", 1)[0]
    if bench in ("channel", "channel_modes"):
        return f"{netlists}, controller gates in Icarus"
    return {"model": "model", "ctrl_bench": "RTL and gates, Icarus",
            "ctrl_flow": "OpenROAD flow",
            "ctrl_powerup": "routed cells, transistors"}.get(bench, netlists)


def characteristics(values, rows, source):
    """Lines of the corner table: every row that the run printed."""
    header = ["Row", "Limit", *CORNERS, "Source"]
    body = []
    for row in rows:
        found = values.get(row["name"])
        if not found:
            continue
        body.append([row.get("about", row["name"]), limit_text(row),
                     *(at_corner(found, corner) for corner in CORNERS), row_source(row, source)])
    return header, body


def missing(values, rows):
    """Rows of a configuration that the run printed no figure for."""
    return [row["name"] for row in rows if not values.get(row["name"])]


def results(values, rows, source):
    """Markdown lines of the README's results table."""
    lines = ["| Row | Limit | Worst | Corner | Result | Source |", "|---|---|---|---|---|---|"]
    for row in rows:
        found = values.get(row["name"])
        if not found:
            lines.append(f"| {row.get('about', row['name'])} | {limit_text(row)} | not measured | | | "
                         f"{row_source(row, source)} |")
            continue
        text, corners = worst(row, found)
        unit = f" {row['unit']}" if row.get("unit") else ""
        lines.append(f"| {row.get('about', row['name'])} | {limit_text(row)} | {text}{unit} | {corners} | "
                     f"{judged(row, found)} | {row_source(row, source)} |")
    return lines


def replace_between(text, start, end, body):
    head, found, rest = text.partition(start)
    if not found or end not in rest:
        raise ValueError(f"markers {start} and {end} not found")
    return f"{head}{start}\n\n{body.rstrip()}\n\n{end}{rest.split(end, 1)[1]}"


def source_text(cells):
    if not cells:
        return "schematic"
    return "extracted " + " and ".join(cells) + ", other blocks schematic"


# ------------------------------------------------------------------------------
#  Main
# ------------------------------------------------------------------------------

def configuration_section(title, config, run, revision):
    _, rows, _ = read_config(config)
    values = read_values(Path(run) / "spec" / "values.csv")
    tt_folders = sorted((Path(run) / "spec").glob("*/tt/cells.spice"))
    cells = sorted({cell for folder in tt_folders for cell in extracted_cells(folder)})
    source = "extracted LNA" if cells else "schematic"
    header, body = characteristics(values, rows, source)
    lines = [f"{title}, generated by ``posta.datasheet`` from ``signoff run {config}`` on revision "
             f"{revision}. Its netlists: {source_text(cells)}. A range over mismatch samples gives the "
             f"sample count in parentheses.", "", *simple_table(header, body), ""]
    absent = missing(values, rows)
    if absent:
        lines += ["The run printed no figure for these rows: " + ", ".join(absent) + ".", ""]
    return lines, values, rows, source


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default="build/signoff/posta")
    parser.add_argument("--core-run", default="build/signoff/posta_lna")
    parser.add_argument("--config", default="signoff/posta.toml")
    parser.add_argument("--core-config", default="signoff/posta_lna.toml")
    parser.add_argument("--revision", required=True)
    parser.add_argument("--doc", default="doc/datasheet.rst")
    parser.add_argument("--readme", default="README.md")
    args = parser.parse_args(argv)

    channel, values, rows, source = configuration_section("Table 5.1 lists the channel's rows", args.config,
                                                  args.run, args.revision)
    core, core_values, core_rows, core_source = configuration_section("Table 5.2 lists the drawn core's rows",
                                                         args.core_config, args.core_run, args.revision)
    document = Path(args.doc)
    document.write_text(replace_between(document.read_text(), DOC_START, DOC_END,
                                        "\n".join(channel + core)))
    readme = Path(args.readme)
    table = results(values, rows, source) + results(core_values, core_rows, core_source)[2:]
    readme.write_text(replace_between(readme.read_text(), README_START, README_END, "\n".join(table)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
