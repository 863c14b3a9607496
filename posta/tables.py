# ==============================================================================
#  tables.py    Device tables for gm/ID sizing
# ==============================================================================

import argparse
import csv
import math
import os
import subprocess
import sys
import tempfile

import numpy as np

# ------------------------------------------------------------------------------
#  Sweep settings
# ------------------------------------------------------------------------------

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")

DEVICES = {
    "pfet_01v8":     {"model": "sky130_fd_pr__pfet_01v8",     "polarity": -1},
    "pfet_01v8_lvt": {"model": "sky130_fd_pr__pfet_01v8_lvt", "polarity": -1},
    "nfet_01v8":     {"model": "sky130_fd_pr__nfet_01v8",     "polarity": 1},
    "nfet_01v8_lvt": {"model": "sky130_fd_pr__nfet_01v8_lvt", "polarity": 1},
}

# Signoff corner names with the kit's process and rescap files
CORNERS = {
    "tt":      {"process": "tt", "temp": 27, "rescap": "res_typical__cap_typical"},
    "ss_cold": {"process": "ss", "temp": 0,  "rescap": "res_high__cap_high"},
    "ss_hot":  {"process": "ss", "temp": 70, "rescap": "res_high__cap_high"},
    "ff_hot":  {"process": "ff", "temp": 70, "rescap": "res_low__cap_low"},
    "ff_cold": {"process": "ff", "temp": 0,  "rescap": "res_low__cap_low"},
}

LENGTHS    = (0.5, 1.0, 2.0, 4.0, 8.0)     # um
WIDTH      = 10.0                          # um, every swept device
VDS        = 0.5                           # V, magnitude
VGS_STEP   = 0.025                         # V
VGS_MAX    = 1.5                           # V, magnitude
NOISE_FREQ = (1e1, 1e2, 1e3, 1e4, 1e5, 1e6, 1e7)

# Resampled current-density grid, A/um
DENSITY = np.logspace(-10.0, -4.0, 25)

BOLTZMANN = 1.380649e-23

COLUMNS = (
    "length_um", "id_w", "vgs", "vdsat", "gm_id", "gm_gds", "ft_hz",
    "gamma", "sid_th_w", "sid_10_w", "sid_1k_w", "svg_10_area", "svg_1k_area",
)

UNITS = {
    "length_um":   "um",
    "id_w":        "A/um",
    "vgs":         "V (magnitude)",
    "vdsat":       "V (magnitude)",
    "gm_id":       "1/V",
    "gm_gds":      "V/V",
    "ft_hz":       "Hz",
    "gamma":       "thermal noise over 4kT*gm",
    "sid_th_w":    "A^2/Hz/um, thermal drain noise per width",
    "sid_10_w":    "A^2/Hz/um, drain noise at 10 Hz per width",
    "sid_1k_w":    "A^2/Hz/um, drain noise at 1 kHz per width",
    "svg_10_area": "V^2*um^2/Hz, gate noise at 10 Hz times W*L",
    "svg_1k_area": "V^2*um^2/Hz, gate noise at 1 kHz times W*L",
}


class TableError(Exception):
    """A device table is missing, unreadable or malformed."""


# ------------------------------------------------------------------------------
#  Deck generation
# ------------------------------------------------------------------------------

def header(corner):
    setting = CORNERS[corner]
    process = setting["process"]
    res, cap = setting["rescap"].split("__")
    res = {"res_typical": "nom", "res_high": "high", "res_low": "low"}[res]
    cap = {"cap_typical": "nom", "cap_high": "high", "cap_low": "low"}[cap]
    lines = [
        f"* device tables, {corner}",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {KIT}/continuous/parameters_fet_{process}.spice",
        f".include {KIT}/continuous/parameters_res_{res}.spice",
        f".include {KIT}/continuous/parameters_cap_{cap}.spice",
        f".include {KIT}/continuous/models_global.spice",
        f".include {KIT}/continuous/models_fet.spice",
        f".include {KIT}/corners/{process}.spice",
        f".include {KIT}/corners/{process}/specialized_cells.spice",
        f".temp {setting['temp']}",
        ".option num_threads=1",
    ]
    return lines


def instances():
    """Yield (tag, device, length) for every swept transistor."""
    for device in DEVICES:
        for index, length in enumerate(LENGTHS):
            yield f"{device[0]}{device[-1]}{index}", device, length


def deck(corner):
    lines = header(corner)
    diffusion = 0.29 * WIDTH
    perimeter = 2 * WIDTH + 0.58

    # Devices, each with its own drain, gate and current sense
    for tag, device, length in instances():
        sign = DEVICES[device]["polarity"]
        model = DEVICES[device]["model"]
        lines += [
            f"Vd_{tag} d_{tag} 0 {sign * VDS}",
            f"Vg_{tag} g_{tag} 0 0 ac 1",
            f"XM_{tag} d_{tag} g_{tag} 0 0 {model} W={WIDTH} L={length} "
            f"ad={diffusion:.3f} as={diffusion:.3f} pd={perimeter:.2f} ps={perimeter:.2f}",
            f"H_{tag} o_{tag} 0 Vd_{tag} 1",
        ]

    # Gate sweep, operating point and noise at every step
    lines.append(".control")
    steps = int(round(VGS_MAX / VGS_STEP))
    for step in range(1, steps + 1):
        vgs = step * VGS_STEP
        for tag, device, _ in instances():
            lines.append(f"alter Vg_{tag} dc={DEVICES[device]['polarity'] * vgs:.4f}")
        lines.append("op")
        for tag, device, _ in instances():
            inner = f"@m.xm_{tag}.m{DEVICES[device]['model']}"
            for quantity in ("id", "gm", "gds", "cgg", "vdsat"):
                lines.append(f"let {quantity}_v = {inner}[{quantity}]")
            lines.append(f'echo "OP {tag} {vgs:.4f} $&id_v $&gm_v $&gds_v $&cgg_v $&vdsat_v"')
        for tag, _, _ in instances():
            lines += [
                "destroy all",
                f"noise v(o_{tag}) Vg_{tag} dec 1 {NOISE_FREQ[0]:g} {NOISE_FREQ[-1]:g}",
                "setplot noise1",
                "let spectrum = onoise_spectrum",
                f'echo "NOISE {tag} {vgs:.4f} $&spectrum"',
            ]
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
#  Simulation and parsing
# ------------------------------------------------------------------------------

def simulate(corner, workdir):
    path = os.path.join(workdir, f"tables_{corner}.sp")
    with open(path, "w") as handle:
        handle.write(deck(corner))
    result = subprocess.run(
        ["ngspice", "-b", path], capture_output=True, text=True, cwd=workdir,
        env=dict(os.environ, OMP_NUM_THREADS="1"),
    )
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed for {corner}:\n{result.stderr[-2000:]}")
    return result.stdout


def parse(output):
    """Return {tag: {vgs: record}} from the echoed OP and NOISE lines."""
    records = {}
    for line in output.splitlines():
        words = line.replace('"', " ").split()
        if len(words) < 3 or words[0] not in ("OP", "NOISE"):
            continue
        tag, vgs = words[1], float(words[2])
        values = [float(word) for word in words[3:]]
        entry = records.setdefault(tag, {}).setdefault(vgs, {})
        if words[0] == "OP":
            entry.update(zip(("id", "gm", "gds", "cgg", "vdsat"), values))
        else:
            entry["noise"] = np.array(values) ** 2
    return records


def reduce(records, length, temp_c):
    """Resample one device's sweep onto the density grid."""
    kt4 = 4 * BOLTZMANN * (temp_c + 273.15)
    rows = []
    for vgs in sorted(records):
        entry = records[vgs]
        if "noise" not in entry or "id" not in entry:
            continue
        current = abs(entry["id"])
        if current <= 0 or entry["gm"] <= 0:
            continue
        noise = entry["noise"]
        frequency = np.array(NOISE_FREQ)
        low = np.interp(1e1, frequency, noise)
        mid = np.interp(1e3, frequency, noise)

        # Thermal floor from the top point, with the 1/f tail removed
        slope = max(math.log10(low / mid) / 2.0, 0.5)
        flicker_top = mid * (1e3 / frequency[-1]) ** slope
        thermal = max(noise[-1] - flicker_top, 0.0)
        flicker_10 = max(low - thermal, 0.0)
        flicker_1k = max(mid - thermal, 0.0)

        area = WIDTH * length
        gm = entry["gm"]
        rows.append((
            current / WIDTH, vgs, abs(entry["vdsat"]), gm / current,
            gm / max(entry["gds"], 1e-30), gm / (2 * math.pi * max(entry["cgg"], 1e-30)),
            thermal / (kt4 * gm), thermal / WIDTH, low / WIDTH, mid / WIDTH,
            flicker_10 / gm ** 2 * area, flicker_1k / gm ** 2 * area,
        ))
    data = np.array(rows)
    order = np.argsort(data[:, 0])
    data = data[order]
    keep = np.concatenate(([True], np.diff(np.log(data[:, 0])) > 1e-9))
    data = data[keep]

    # Log-density interpolation, positive quantities in log form
    density = DENSITY[(DENSITY >= data[0, 0]) & (DENSITY <= data[-1, 0])]
    table = [np.full(density.shape, length), density]
    for column in range(1, data.shape[1]):
        values = data[:, column]
        if np.all(values > 0) and column not in (1, 2):
            table.append(np.exp(np.interp(np.log(density), np.log(data[:, 0]), np.log(values))))
        else:
            table.append(np.interp(np.log(density), np.log(data[:, 0]), values))
    return np.column_stack(table)


def write_table(path, device, corner, table):
    setting = CORNERS[corner]
    with open(path, "w", newline="") as handle:
        handle.write(f"# device {DEVICES[device]['model']}, corner {corner} "
                     f"({setting['process']}, {setting['temp']} C), |Vds| {VDS} V, W {WIDTH} um\n")
        for name in COLUMNS:
            handle.write(f"# {name}: {UNITS[name]}\n")
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in table:
            writer.writerow([f"{value:.6g}" for value in row])


def generate(out_dir, corners=tuple(CORNERS)):
    os.makedirs(out_dir, exist_ok=True)
    with tempfile.TemporaryDirectory() as workdir:
        for corner in corners:
            records = parse(simulate(corner, workdir))
            for device in DEVICES:
                blocks = []
                for tag, name, length in instances():
                    if name != device:
                        continue
                    if tag not in records:
                        raise RuntimeError(f"no sweep results for {device} L={length} at {corner}")
                    blocks.append(reduce(records[tag], length, CORNERS[corner]["temp"]))
                path = table_path(out_dir, device, corner)
                write_table(path, device, corner, np.vstack(blocks))
                print(f"wrote {path}")


# ------------------------------------------------------------------------------
#  Look-up
# ------------------------------------------------------------------------------

def table_path(directory, device, corner):
    return os.path.join(directory, f"{device}_{corner}.csv")


def read_table(path):
    """Read one table file into {column: array}, raising TableError on any fault."""
    if not os.path.isfile(path):
        raise TableError(f"table file not found: {path}")
    try:
        with open(path, newline="") as handle:
            lines = [line for line in handle if not line.startswith("#") and line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise TableError(f"cannot read table {path}: {error}") from error
    if not lines:
        raise TableError(f"table {path} holds no data")
    rows = list(csv.reader(lines))
    names = [name.strip() for name in rows[0]]
    missing = [name for name in ("length_um", "id_w", "gm_id") if name not in names]
    if missing:
        raise TableError(f"table {path} lacks columns {', '.join(missing)}")
    body = rows[1:]
    if not body:
        raise TableError(f"table {path} has a header but no rows")
    try:
        data = np.array([[float(value) for value in row] for row in body])
    except ValueError as error:
        raise TableError(f"table {path} has a non-numeric entry: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(names):
        raise TableError(f"table {path} has rows of unequal length")
    if not np.all(np.isfinite(data)):
        raise TableError(f"table {path} has non-finite entries")
    return {name: data[:, index] for index, name in enumerate(names)}


class DeviceTable:
    """One device at one corner, interpolated along current density."""

    def __init__(self, path):
        self.path = path
        self.columns = read_table(path)
        self.lengths = np.unique(self.columns["length_um"])

    @classmethod
    def open(cls, directory, device, corner):
        return cls(table_path(directory, device, corner))

    def _rows(self, length):
        if length not in self.lengths:
            raise TableError(f"L = {length} um is not in {self.path} (has {list(self.lengths)})")
        mask = self.columns["length_um"] == length
        return {name: values[mask] for name, values in self.columns.items()}

    def _column(self, rows, name):
        if name not in rows:
            raise TableError(f"column {name} is not in {self.path}")
        return rows[name]

    def at_density(self, length, density, name):
        """Quantity `name` at drain current per width `density` (A/um)."""
        rows = self._rows(length)
        grid = np.log(rows["id_w"])
        target = math.log(density)
        if not grid[0] <= target <= grid[-1]:
            raise TableError(f"ID/W = {density:g} A/um lies outside {self.path} at L = {length}")
        return float(np.interp(target, grid, self._column(rows, name)))

    def density_for(self, length, name, value):
        """Drain current per width (A/um) at which `name` equals `value`."""
        rows = self._rows(length)
        column = self._column(rows, name)
        grid = np.log(rows["id_w"])
        order = np.argsort(column)
        if not column[order[0]] <= value <= column[order[-1]]:
            raise TableError(f"{name} = {value:g} is outside {self.path} at L = {length} "
                             f"({column[order[0]]:.4g} to {column[order[-1]]:.4g})")
        return float(math.exp(np.interp(value, column[order], grid[order])))

    def max_of(self, length, name):
        return float(np.max(self._column(self._rows(length), name)))


# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Sweep kit MOS devices into gm/ID and noise tables")
    parser.add_argument("--out", default="build/tables", help="output folder")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS),
                        help="one corner (repeatable), every corner by default")
    arguments = parser.parse_args(argv)
    generate(arguments.out, tuple(arguments.corner or CORNERS))
    return 0


if __name__ == "__main__":
    sys.exit(main())
