# ==============================================================================
#  netlist.py    Hierarchical walk of the channel's SPICE cells
# ==============================================================================

import re
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")


def read_subcircuits(paths):
    """Subcircuit name -> (ports, instance lines) of every .subckt in the
    files, with continuation lines joined and comments dropped."""
    subcircuits = {}
    for path in paths:
        lines = []
        for raw in Path(path).read_text().splitlines():
            text = raw.split("$")[0].rstrip()
            if not text or text.lstrip().startswith("*"):
                continue
            if text.startswith("+") and lines:
                lines[-1] += " " + text[1:]
            else:
                lines.append(text)

        current = None
        for line in lines:
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1].lower()
                ports = [w for w in words[2:] if "=" not in w]
                subcircuits[current] = (ports, [])
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword.startswith("x"):
                subcircuits[current][1].append(words)
    return subcircuits


def transistors(subcircuits, top, prefix=""):
    """(ngspice device path, model) of every kit MOS below top. The kit's
    FETs are subcircuits holding one BSIM4 device named m<model>."""
    if top not in subcircuits:
        raise KeyError(f"no subcircuit {top}")
    found = []
    for words in subcircuits[top][1]:
        name = words[0].lower()
        nodes = [w for w in words[1:] if "=" not in w]
        model = nodes[-1].lower()
        path = f"{prefix}.{name}" if prefix else name
        if MOS.fullmatch(model):
            found.append((f"m.{path}.m{model}", model))
        elif model in subcircuits:
            found += transistors(subcircuits, model, path)
    return found
