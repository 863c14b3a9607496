# ==============================================================================
#  oppoint.py    Operating-point headroom report of every transistor
# ==============================================================================

import argparse
import re
import subprocess
import sys
from pathlib import Path

from posta import netlist

CONDITIONS = [
    ("ss_cold", None),
    ("ss_hot", None),
    ("ff_hot", None),
    ("ff_hot", "vdd=1.62"),
]
MARGIN_V = 0.05
SWITCH_VDS_V = 0.02
OFF_CURRENT_A = 1e-10

# Devices that never work in saturation, with the reason printed in the report
NOT_SATURATED = [
    (re.compile(r"xdut\.xclk\."), "logic gate, fully on or off"),
    (re.compile(r"xdut\.xbpf\.xa\.x(f([1-9]|1[0-6])|s[12])$"),
     "lower device of a self-cascode stack, in triode by design"),
]

DECK_HEAD = """\
* oppoint.sp    Operating point of every transistor, both ranges
.include benches/parts/fixture.sp
.param spike=1
Vdd   vdd        0 {vdd}
Vsrc  tissue     0 0
XCK   clk        0 bench_clock_high
Vmode mode_drive 0 {vdd*spike}
Vrstl rstl_drive 0 0
Vrstb rstb_drive 0 0
Vpre  pre_drive  0 0
.control
set num_threads=1
"""

LINE = re.compile(r"^OP (\S+) (\S+) (\S+) (\S+) (\S+)$")


def write_deck(folder, devices):
    body = []
    for mode, value in (("spike", 1), ("field", 0)):
        body += [f"alterparam spike={value}", "reset", "op"]
        for path, _ in devices:
            body += [f"let vds = @{path}[vds]", f"let vdsat = @{path}[vdsat]", f"let id = @{path}[id]",
                     f'echo "OP {mode} {path} $&vds $&vdsat $&id"']
    deck = folder / "oppoint.sp"
    deck.write_text(DECK_HEAD + "\n".join(body) + "\n.endc\n.end\n")
    return deck


def write_config(folder, config, deck):
    text = Path(config).read_text()
    include = re.search(r'^include\s*=.*$', text, re.M).group(0)
    library = re.search(r'^\[library\].*?(?=^\[)', text, re.M | re.S).group(0)
    spice = re.search(r'^\[spice\].*?(?=^\[|\Z)', text, re.M | re.S).group(0)
    path = folder / "oppoint.toml"
    path.write_text(f'{include}\nname = "oppoint"\n{library}\n{spice}\n'
                    f'[[bench]]\nname = "oppoint"\ndeck = "{deck}"\n')
    return path


def classify(vds, vdsat, current, name=""):
    """Region of a device from its operating point: a listed kind, off,
    switch (no drop), saturated or low. The margin is |Vds| - |Vdsat|."""
    margin = abs(vds) - abs(vdsat)
    for pattern, reason in NOT_SATURATED:
        if pattern.search(name):
            return reason, margin
    if abs(current) < OFF_CURRENT_A:
        return "off", margin
    if abs(vds) < SWITCH_VDS_V:
        return "switch", margin
    return ("saturated" if margin >= MARGIN_V else "low"), margin


def smallest_margin(rows):
    """(margin, mode, name) of the held device with the least margin."""
    worst = None
    for mode, name, region, margin in rows:
        if region in ("saturated", "low") and (worst is None or margin < worst[0]):
            worst = (margin, mode, name)
    if worst is None:
        raise ValueError("no device held to the margin")
    return worst


def parse(log_text):
    rows = []
    for line in log_text.splitlines():
        match = LINE.match(line.strip())
        if match:
            mode, path = match.group(1), match.group(2)
            vds, vdsat, current = (float(x) for x in match.group(3, 4, 5))
            rows.append((mode, path, vds, vdsat, current))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default="signoff/posta.toml")
    parser.add_argument("--out", default="build/oppoint")
    args = parser.parse_args(argv)

    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    cells = sorted(Path("cells").glob("*.spice"))
    devices = netlist.transistors(netlist.read_subcircuits(cells), "posta_core", "xdut")
    deck = write_deck(folder, devices)
    config = write_config(folder, args.config, deck)

    report = ["# Operating-point headroom", "",
              f"Vds - Vdsat of every transistor of posta_core ({len(devices)} devices), schematic,",
              f"both ranges. 'low' marks a conducting device with |Vds| of {SWITCH_VDS_V} V or more",
              f"and a margin under {MARGIN_V} V. Devices under {OFF_CURRENT_A:g} A are off.",
              "These are not held to the margin:", ""]
    report += [f"- {pattern.pattern}: {reason}" for pattern, reason in NOT_SATURATED] + [""]
    failed = False
    for corner, at in CONDITIONS:
        runs = folder / (corner + (f"_{at.replace('=', '')}" if at else ""))
        command = ["signoff", "sim", str(config), "oppoint", "--corner", corner, "--schematic",
                   "--out", str(runs)]
        if at:
            command += ["--at", at]
        subprocess.run(command, check=True, capture_output=True, text=True)
        logs = list(runs.glob("spec/oppoint/*/run.log"))
        if len(logs) != 1:
            raise SystemExit(f"{corner} {at or ''}: {len(logs)} run logs in {runs}")
        rows = parse(logs[0].read_text())
        if len(rows) != 2 * len(devices):
            raise SystemExit(f"{corner} {at or ''}: {len(rows)} of {2 * len(devices)} devices read")

        title = f"{corner}" + (f", {at}" if at else "")
        report += [f"## {title}", "", "| range | device | Vds (V) | Vdsat (V) | Id (A) | margin (V) | region |",
                   "|---|---|---:|---:|---:|---:|---|"]
        classified = []
        for mode, path, vds, vdsat, current in rows:
            name = path[2:].rsplit(".m", 1)[0]
            region, margin = classify(vds, vdsat, current, name)
            report.append(f"| {mode} | {name} | {vds:.3f} | {vdsat:.3f} | {current:.3g} | {margin:.3f} | {region} |")
            classified.append((mode, name, region, margin))
            failed |= region == "low"
        worst = smallest_margin(classified)
        report += ["", f"Smallest margin of a conducting device: {worst[0]:.3f} V ({worst[2]}, {worst[1]} range).", ""]
        print(f"{title}: smallest margin {worst[0]:.3f} V at {worst[2]} ({worst[1]})")

    (folder / "report.md").write_text("\n".join(report) + "\n")
    print(f"report: {folder / 'report.md'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
