# ==============================================================================
#  runs.py    Single-bench signoff sim runs and their printed results
# ==============================================================================

import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

SUMMARY = re.compile(r"^(\S+) (\S+)((?: \w+=\S+)*): (.*)$")
FIGURE = re.compile(r"^([A-Za-z]\w*)=(\S+)$")
ROW = re.compile(r"^row (\w+), ([^:]+): (\S+) (\S+) \((.*)\) at (\S+)(?: \w+=\S+)*$")
UNMEASURED = re.compile(r"^row (\w+), not measured: (.*)$")
CUT_SHORT = re.compile(r"^([A-Za-z]\w*=\S+) and (\d+) more$")
LOGGED = re.compile(r"^([A-Za-z]\w*) = (\S+)$")

# ngspice log lines that show an operating point found only by a fallback,
# or not at all
LOG_MARKS = [
    ("Transient op started", "operating point by the transient fallback"),
    ("Timestep too small", "timestep too small"),
    ("timestep too small", "timestep too small"),
]


@dataclass
class Row:
    name: str
    status: str
    value: float | None
    unit: str
    limit: str


@dataclass
class Run:
    tag: str
    bench: str
    corner: str
    code: int
    figures: dict = field(default_factory=dict)
    rows: list = field(default_factory=list)
    notes: list = field(default_factory=list)
    error: str = ""

    @property
    def failed(self):
        return self.code != 0 or bool(self.error) or any(row.status != "met" for row in self.rows)


# ------------------------------------------------------------------------------
#  Output of one run
# ------------------------------------------------------------------------------

def logged_figures(folder, bench, corner):
    """Every "name = value" line that the bench's post or command printed in
    its run folder, for a result line that signoff cut short."""
    figures = {}
    for name in ("post.log", "command.log"):
        for log in sorted(Path(folder).glob(f"spec/{bench}/{corner}/{name}")):
            for line in log.read_text(errors="replace").splitlines():
                if match := LOGGED.match(line.strip()):
                    try:
                        figures[match.group(1)] = float(match.group(2))
                    except ValueError:
                        pass
    return figures


def parse_output(text, bench, corner, folder=None):
    """Figures, judged rows, notes and error of the text that signoff sim
    prints for one bench at one corner. A result line cut short ("and 6
    more") is completed from the run folder's logs."""
    figures, rows, notes, error = {}, [], [], ""
    lines = text.splitlines()
    summary = SUMMARY.match(lines[0]) if lines else None
    if summary is None or summary.group(1) != bench or summary.group(2) != corner:
        return figures, rows, notes, f"no result line for {bench} at {corner}"

    items = summary.group(4).split(", ")
    cut = CUT_SHORT.match(items[-1].strip())
    if cut:
        items[-1] = cut.group(1)
    for item in items:
        match = FIGURE.match(item.strip())
        if not match:
            error = summary.group(4)
            break
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            error = summary.group(4)
            break
    if cut and not error:
        logged = logged_figures(folder, bench, corner) if folder else {}
        extra = {name: value for name, value in logged.items() if name not in figures}
        if len(extra) < int(cut.group(2)):
            error = f"{cut.group(2)} figures cut from the result line and not found in the run's logs"
        else:
            figures.update(extra)

    for line in lines[1:]:
        if match := ROW.match(line):
            name, status, value, unit, limit, _ = match.groups()
            status = "met" if status.startswith("met") else status
            rows.append(Row(name, status, float(value), unit, limit))
        elif match := UNMEASURED.match(line):
            rows.append(Row(match.group(1), "not measured", None, "", match.group(2)))
        elif line.lower().startswith("note"):
            notes.append(line.split(":", 1)[-1].strip())
    return figures, rows, notes, error


def log_notes(folder):
    """Fallback marks found in the ngspice logs below a run folder."""
    found = []
    for log in sorted(Path(folder).glob("spec/*/*/run.log")):
        text = log.read_text(errors="replace")
        for mark, note in LOG_MARKS:
            if mark in text and note not in found:
                found.append(note)
    return found


# ------------------------------------------------------------------------------
#  Running
# ------------------------------------------------------------------------------

def load(tag, bench, corner, out):
    """The Run kept in out/tag by an earlier simulate."""
    folder = Path(out) / tag
    try:
        code = int((folder / "sim.code").read_text())
        stdout = (folder / "sim.out").read_text()
        stderr = (folder / "sim.err").read_text()
    except (OSError, ValueError):
        return Run(tag, bench, corner, -1, error="not run")
    figures, rows, notes, error = parse_output(stdout, bench, corner, folder)
    notes += [note for note in log_notes(folder) if note not in notes]
    if code != 0 and not error and not rows:
        error = (stderr.strip().splitlines() or ["signoff sim failed"])[-1]
    return Run(tag, bench, corner, code, figures, rows, notes, error)


def simulate(config, tag, bench, corner, out, parameters=(), samples=0, schematic=True):
    """One bench at one corner, in its own folder out/tag. With schematic
    false, drawn leaves are simulated from their extracted layout."""
    folder = Path(out) / tag
    command = ["signoff", "sim", str(config), bench, "--corner", corner,
               "--samples", str(samples), "-j", "1", "--out", str(folder)]
    if schematic:
        command.append("--schematic")
    for parameter in parameters:
        command += ["--at", parameter]
    result = subprocess.run(command, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sim.out").write_text(result.stdout)
    (folder / "sim.err").write_text(result.stderr)
    (folder / "sim.code").write_text(f"{result.returncode}\n")
    return load(tag, bench, corner, out)


def simulate_all(entries, jobs):
    """Runs of (config, tag, bench, corner, out, parameters) entries, at
    most jobs at a time, in the order given."""
    with ThreadPoolExecutor(jobs) as pool:
        return list(pool.map(lambda entry: simulate(*entry), entries))
