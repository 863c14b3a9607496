# ==============================================================================
#  crossings.py    Every bench at every crossing, figure tables
# ==============================================================================

import argparse
import subprocess
import sys
import tomllib
from pathlib import Path

from posta import runs

CONFIG = "reports/crossings.toml"
DOC_START = ".. crossings table start"
DOC_END = ".. crossings table end"


# ------------------------------------------------------------------------------
#  Configuration
# ------------------------------------------------------------------------------

def read_config(path, seen=None):
    """Benches, rows and corners of a configuration and its includes, each
    corner tagged with whether the file itself declares it."""
    seen = seen or set()
    path = Path(path)
    if path in seen:
        raise ValueError(f"{path} includes itself")
    seen.add(path)
    with open(path, "rb") as handle:
        data = tomllib.load(handle)

    benches, rows, corners = [], [], []
    includes = data.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        more = read_config(included, seen)
        benches += more[0]
        rows += more[1]
        corners += [(corner, False) for corner, _ in more[2]]
    # a command that no corner bears on has no crossing
    benches += [bench["name"] for bench in data.get("bench", []) if "no_corners" not in bench]
    rows += data.get("spec", [])
    corners += [(corner["name"], True) for corner in data.get("corner", [])]
    return benches, rows, corners


def crossings(path):
    """Corners declared in the configuration itself, not in its includes."""
    return [name for name, own in read_config(path)[2] if own]


# ------------------------------------------------------------------------------
#  Judging a figure
# ------------------------------------------------------------------------------

def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    text = " and ".join(parts)
    return f"{text} (stretch)" if row.get("stretch") else text


def judge(value, row):
    """met or missed for a value against a row's min and max."""
    if value is None:
        return "not measured"
    if "min" not in row and "max" not in row:
        raise ValueError(f"row {row.get('name')} has no limit")
    low, high = row.get("min", float("-inf")), row.get("max", float("inf"))
    return "met" if low <= value <= high else "missed"


def figure_rows(rows, bench, figure):
    """Rows that hold this figure at single runs (mismatch rows left out)."""
    return [row for row in rows if row.get("figure") == f"{bench}.{figure}" and not row.get("samples")]


def entries(run, rows):
    """(figure, value, limit, status) of every figure of a run. A row that
    signoff judged at this corner gives its own verdict. A row kept to other
    corners is compared with its limit and marked so."""
    if run.error:
        return [("run", None, "", f"FAIL: {run.error}")]
    judged = {row.name: row for row in run.rows}
    found = []
    for figure, value in run.figures.items():
        held = figure_rows(rows, run.bench, figure)
        if not held:
            found.append((figure, value, "", "no row"))
            continue
        limits, verdicts = [], []
        for row in held:
            limits.append(limit_text(row))
            if row["name"] in judged:
                status = judged[row["name"]].status
                where = ""
            else:
                status = judge(value, row)
                where = ", row held at " + " ".join(row.get("corners", [])) if row.get("corners") else ""
            if row.get("stretch"):
                verdicts.append(f"stretch {status}{where}")
            else:
                verdicts.append(("met" if status == "met" else f"FAIL: {status}") + where)
        found.append((figure, value, "; ".join(limits), "; ".join(verdicts)))

    printed = set(run.figures)
    for row in run.rows:
        name = row_figure(rows, row.name)
        if name not in printed:
            found.append((name or row.name, None, row.limit, f"FAIL: {row.status}"))
    return found


def row_figure(rows, name):
    for row in rows:
        if row.get("name") == name:
            return row["figure"].split(".", 1)[1]
    return None


def failed(status):
    return "FAIL" in status


# ------------------------------------------------------------------------------
#  Tables
# ------------------------------------------------------------------------------

def number(value):
    if value is None:
        return ""
    return f"{value:.0f}" if 1e3 <= abs(value) < 1e7 else f"{value:.4g}"


def markdown(results, rows):
    lines = ["| crossing | bench | figure | value | limit | result |", "|---|---|---|---:|---|---|"]
    notes = []
    for run in results:
        for figure, value, limit, status in entries(run, rows):
            lines.append(f"| {run.corner} | {run.bench} | {figure} | {number(value)} | {limit} | {status} |")
        notes += [f"| {run.corner} | {run.bench} | {note} |" for note in run.notes]
    lines += ["", "Operating-point notes:", ""]
    lines += ["| crossing | bench | note |", "|---|---|---|"] + notes if notes else ["none"]
    return "\n".join(lines) + "\n"


def simple_table(header, body):
    """A reStructuredText simple table."""
    widths = [max(len(line[k]) for line in [header, *body]) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    cell = lambda line: "  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip()
    return [rule, cell(header), rule, *(cell(line) for line in body), rule]


def matrix(results, rows, corners, benches):
    """Header and lines of a figure-by-corner table, failures marked. A run
    that gave no figures shows as an error in every line of its bench."""
    found = {(run.corner, run.bench): run for run in results}
    listed = {key: entries(run, rows) for key, run in found.items()}
    names, limits = [], {}
    for bench in benches:
        for corner in corners:
            run = found.get((corner, bench))
            if run is None or run.error:
                continue
            for figure, _, limit, _ in listed[(corner, bench)]:
                key = f"{bench}.{figure}"
                if key not in names:
                    names.append(key)
                limits[key] = limits.get(key) or limit
        if not any(name.startswith(f"{bench}.") for name in names):
            names.append(f"{bench}.run")
            limits[f"{bench}.run"] = ""

    body = []
    for key in names:
        bench, figure = key.split(".", 1)
        line = [key, limits[key] or "no row"]
        for corner in corners:
            run = found.get((corner, bench))
            cells = [entry for entry in listed.get((corner, bench), []) if entry[0] == figure]
            if run is None:
                line.append("not run FAIL")
            elif run.error:
                line.append("error FAIL")
            elif not cells:
                line.append("no value FAIL" if limits[key] else "no value")
            else:
                _, value, _, status = cells[0]
                text = number(value) if value is not None else "no value"
                line.append(f"{text} FAIL" if failed(status) else text)
        body.append(line)
    return ["Figure", "Limit", *corners], body


def revision():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 else "unknown"


def restructured(results, rows, groups, benches, made_on):
    lines = [f"The tables below were generated by ``posta.crossings`` from runs on revision {made_on}.", ""]
    for title, corners in groups:
        header, body = matrix(results, rows, corners, benches)
        lines += [f"{title}.", "", *simple_table(header, body), ""]
    notes = [[run.corner, run.bench, note] for run in results for note in run.notes]
    if notes:
        lines += ["Operating-point notes from ngspice's logs and signoff's output.", "",
                  *simple_table(["Crossing", "Bench", "Note"], notes), ""]
    else:
        lines += ["No run printed an operating-point note.", ""]
    return "\n".join(lines)


def replace_section(text, section):
    """text with the part between the two marker comments replaced."""
    start, end = text.find(DOC_START), text.find(DOC_END)
    if start < 0 or end < start:
        raise ValueError("the document has no crossings table markers")
    head = text[:start + len(DOC_START)]
    return f"{head}\n\n{section.rstrip()}\n\n{text[end:]}"


def groups_of(corners):
    """Corners grouped by process skew, in the order given."""
    titles = {"ss": "Slow and fast transistors", "ff": "Slow and fast transistors",
              "sf": "Fast NMOS with slow PMOS (sf)", "fs": "Slow NMOS with fast PMOS (fs)"}
    grouped = {}
    for corner in corners:
        grouped.setdefault(titles.get(corner[:2], "Other corners"), []).append(corner)
    return list(grouped.items())


# ------------------------------------------------------------------------------
#  Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--benches", nargs="*", help="run only these benches")
    parser.add_argument("--corners", nargs="*", help="run only these crossings")
    parser.add_argument("--skip", nargs="*", default=[], help="leave these benches out")
    parser.add_argument("--tables-only", action="store_true", help="tables from the runs kept in --out")
    parser.add_argument("--doc", help="document whose marked section takes the tables")
    args = parser.parse_args(argv)

    benches, rows, _ = read_config(args.config)
    corners = crossings(args.config)
    if not corners:
        raise SystemExit(f"{args.config} declares no crossing")
    benches = [bench for bench in benches if bench not in args.skip]
    out = Path(args.out)

    if not args.tables_only:
        out.mkdir(parents=True, exist_ok=True)
        (out / "revision.txt").write_text(revision() + "\n")
        chosen = [(corner, bench) for corner in corners for bench in benches
                  if (not args.benches or bench in args.benches) and (not args.corners or corner in args.corners)]
        runs.simulate_all([(args.config, f"{corner}/{bench}", bench, corner, out, (), 0, False)
                           for corner, bench in chosen],
                          args.jobs)

    results = [runs.load(f"{corner}/{bench}", bench, corner, out) for corner in corners for bench in benches]
    out.mkdir(parents=True, exist_ok=True)
    (out / "crossings.md").write_text(markdown(results, rows))
    try:
        made_on = (out / "revision.txt").read_text().strip()
    except OSError:
        made_on = "unknown"
    section = restructured(results, rows, groups_of(corners), benches, made_on)
    (out / "crossings.rst").write_text(section + "\n")
    if args.doc:
        document = Path(args.doc)
        document.write_text(replace_section(document.read_text(), section))

    failures = sum(any(failed(e[3]) for e in entries(run, rows)) or bool(run.notes) for run in results)
    print(f"{len(results)} runs, {failures} with a failure or an operating-point note; tables in {out}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
