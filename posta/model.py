# ==============================================================================
#  model.py    Noise and error model of the LNA
# ==============================================================================
#
# Output noise in the form of Kim and Kim, "Noise Performance Design of CMOS
# Preamplifier for the Active Semiconductor Neural Probe", Sections II-B and
# II-C, with its parameters taken from block runs at the signoff corner.

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from posta import measure
from posta.sizing import flicker_integral, thermal_integral
from posta.tables import BOLTZMANN

SPIKE_BAND     = (300.0, 5000.0)        # Hz
REFERENCE_BAND = (100.0, 1000.0)        # Hz, loop gain high, pseudo-resistors open
FIT_LOW        = 10.0                   # Hz, lowest point of the loop-gain fit
FIT_ABOVE      = 3.0                    # fit up to this multiple of the crossover
EPSILON_OX     = 3.9 * 8.8541878128e-12 # F/m
SPIKES_UV      = (50, 100, 200, 500)
NOISE_POINTS   = 471                    # 10 Hz steps, so the sweep ends on 5 kHz
GAIN_FREQUENCY = 1e3                    # Hz, channel gain that refers noise to vout

# Biphasic spike: a sharp trough and a slower hump of opposite sign
TROUGH_WIDTH = 0.1e-3                   # s, Gaussian sigma
HUMP_WIDTH   = 0.25e-3                  # s
HUMP_DELAY   = 0.4e-3                   # s, after the trough
HUMP_SHARE   = 0.4
SPIKE_RATE   = 400e3                    # Hz, synthesis sample rate
SPIKE_RECORD = 8192                     # samples, about 20 ms

PAIR_MODEL   = "sky130_fd_pr__pfet_01v8_lvt"
MIRROR_MODEL = "sky130_fd_pr__nfet_01v8_lvt"

# Each device of the first stage by its terminals in posta_lna_ota: gate,
# the unordered drain and source, body
DEVICES = {
    "m1": (PAIR_MODEL,   "inp", {"x", "tail"}, "tail"),
    "m2": (PAIR_MODEL,   "inn", {"d", "tail"}, "tail"),
    "m3": (MIRROR_MODEL, "d",   {"d", "s3"},   "vss"),
    "m4": (MIRROR_MODEL, "d",   {"x", "s4"},   "vss"),
}
# Drain, gate, source and body nets of each device at the operating point
TERMINALS = {
    "m1": ("x", "inp", "tail", "tail"),
    "m2": ("d", "inn", "tail", "tail"),
    "m3": ("d", "d", "s3", "vss"),
    "m4": ("x", "d", "s4", "vss"),
}
OP_NETS = ("inp", "inn", "tail", "x", "d", "s3", "s4", "ib_lna", "ib_buf", "tail_s", "tail_f", "vrst",
           "vcm", "vint", "lna_out")
BIAS_NETS = ("ib_lna", "ib_buf", "tail_s", "tail_f", "vrst")
SERVO_NETS = ("vcm", "lna_out", "inn", "ib_lna", "vint")
DEVICE_QUANTITIES = ("gm", "gmbs", "cgg", "cgd")
SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class ModelError(ValueError):
    pass


# ------------------------------------------------------------------------------
#  Parameters
# ------------------------------------------------------------------------------

@dataclass
class Device:
    width: float                # um, every finger together
    length: float               # um
    current: float = 0.0        # A
    gm: float = 0.0             # S
    gmbs: float = 0.0           # S
    gamma: float = 0.0          # thermal drain noise over 4kT*gm
    flicker: float = 0.0        # V^2, gate noise times f, fitted over the band
    toxe: float = 0.0           # m
    gate: float = 0.0           # F, gate to every terminal but the drain

    @property
    def k(self):
        """K of the 1/f law Svg = K / (Cox W L f), in V^2 F."""
        return self.flicker * EPSILON_OX / self.toxe * self.width * self.length * 1e-12


@dataclass
class Loop:
    gain: float                 # T0, loop gain below the dominant pole
    pole1: float                # Hz
    pole2: float                # Hz
    zero: float                 # Hz, negative for a right-half-plane zero
    error_db: float = 0.0       # worst fit error over the fitted range


@dataclass
class Gains:
    divider: float              # vin over the tissue
    noise: float                # LNA output over the OTA input, loop ideal
    signal: float               # LNA output over the tissue, loop ideal

    @property
    def penalty(self):
        """Noise gain over Cin/Cf."""
        return self.noise * self.divider / self.signal


@dataclass
class Networks:
    inp: float                  # F, reference side at inp
    inn: float                  # F, signal side at inn, Cf included


# ------------------------------------------------------------------------------
#  Noise terms
# ------------------------------------------------------------------------------

def degenerated_gm(gm, gmbs, resistance):
    """Gm3 of a mirror device over its source resistor."""
    return gm / (1 + (gm + gmbs) * resistance)


def mirror_current_noise(mirror, resistance, kt4):
    """Drain noise current of one degenerated mirror device, its resistor
    included, A^2/Hz."""
    loop = 1 + (mirror.gm + mirror.gmbs) * resistance
    device = kt4 * mirror.gamma * mirror.gm
    resistor = kt4 * resistance * (mirror.gm + mirror.gmbs) ** 2
    return (device + resistor) / loop ** 2


def thermal_density(pair, mirror, resistance, kt4):
    """Input-referred thermal noise of both halves, V^2/Hz (Kim and Kim's (5))."""
    pair_part = kt4 * pair.gamma / pair.gm
    mirror_part = mirror_current_noise(mirror, resistance, kt4) / pair.gm ** 2
    return 2 * (pair_part + mirror_part)


def flicker_density(pair, mirror, resistance):
    """Input-referred 1/f noise of both halves times f, V^2 (Kim and Kim's (6))."""
    ratio = degenerated_gm(mirror.gm, mirror.gmbs, resistance) / pair.gm
    return 2 * (pair.flicker + mirror.flicker * ratio ** 2)


def gate_penalty(gate_inp, gate_inn, networks):
    """Power factor on the OTA's input noise from the pair's gate capacitance,
    the Cp of Kim and Kim's (Cs + Cf + Cp)/Cf, averaged over both halves.
    The loop run's source in series with inp leaves it out, because the tail
    follows that source and the gates hold their charge. The pair's own noise
    moves the tail against the gates instead, and they share that charge with
    the floating input networks."""
    inp_side = (1 + gate_inp / networks.inp) ** 2
    inn_side = (1 + gate_inn / networks.inn) ** 2
    return 0.5 * (inp_side + inn_side)


def gate_noise(first_stage_power, penalty):
    """Output noise power that the pair's gate capacitance adds to the first
    stage's own, V^2."""
    return (penalty - 1) * first_stage_power


# ------------------------------------------------------------------------------
#  Response and band integrals
# ------------------------------------------------------------------------------

def open_loop(frequency, loop):
    s = 1j * np.asarray(frequency, float)
    zero_term = 1 + s / loop.zero if loop.zero else 1.0
    return loop.gain * zero_term / ((1 + s / loop.pole1) * (1 + s / loop.pole2))


def closed_loop(loop):
    """Poles (Hz) and zero of T/(1 + T) for a two-pole, one-zero T."""
    inverse_zero = 1 / loop.zero if loop.zero else 0.0
    first = (1 / loop.pole1 + 1 / loop.pole2 + loop.gain * inverse_zero) / (1 + loop.gain)
    second = 1 / (loop.pole1 * loop.pole2 * (1 + loop.gain))
    discriminant = first ** 2 - 4 * second
    if first <= 0 or discriminant < 0:
        raise ModelError("the closed LNA loop has complex or unstable poles")
    root = math.sqrt(discriminant)
    pole1 = 2 / (first + root)
    pole2 = (first + root) / (2 * second)
    zero = abs(loop.zero) if loop.zero else math.inf
    return pole1, pole2, zero


def output_noise(thermal, flicker, gain, poles, band=SPIKE_BAND):
    """Output noise power over the band, V^2 (Kim and Kim's (12))."""
    pole1, pole2, zero = poles
    return gain ** 2 * (thermal * thermal_integral(*band, pole1, pole2, zero)
                        + flicker * flicker_integral(*band, pole1, pole2, zero))


def bias_noise(frequency, current_density, transimpedance):
    """Output noise power of a current noise through the LNA, integrated over
    the run's band, V^2. Kim and Kim leave the tail out as common mode, but
    the tail current reaches the output here, and so does the servo's output
    current through Csv and its return element."""
    return float(np.trapezoid(current_density * np.abs(transimpedance) ** 2, frequency))


def tissue_noise(output_power, gains, loop):
    """Rms noise referred to the tissue through the LNA's mid-band signal gain."""
    signal = gains.signal * loop.gain / (1 + loop.gain)
    return math.sqrt(output_power) / signal


# ------------------------------------------------------------------------------
#  Spikes
# ------------------------------------------------------------------------------

def biphasic_spike(time, amplitude):
    """Spike with its trough at 0 and a trough depth of exactly amplitude."""
    trough = -np.exp(-0.5 * (time / TROUGH_WIDTH) ** 2)
    hump = HUMP_SHARE * np.exp(-0.5 * ((time - HUMP_DELAY) / HUMP_WIDTH) ** 2)
    shape = trough + hump
    return amplitude * shape / abs(shape.min())


def spike_peak(amplitude, frequency, response, band=SPIKE_BAND):
    """Largest output excursion of a spike through the response, limited to
    the band over which the noise is integrated."""
    time = np.arange(SPIKE_RECORD) / SPIKE_RATE
    source = biphasic_spike(time - time[-1] / 4, amplitude)
    bins = np.fft.rfftfreq(SPIKE_RECORD, 1 / SPIKE_RATE)
    inside = (bins >= band[0]) & (bins <= band[1])
    shaped = np.zeros(bins.size, complex)
    shaped[inside] = interpolate_response(frequency, response, bins[inside])
    output = np.fft.irfft(np.fft.rfft(source) * shaped, SPIKE_RECORD)
    return float(np.max(np.abs(output)))


def interpolate_response(frequency, response, points):
    frequency = np.asarray(frequency, float)
    if points.min() < frequency[0] or points.max() > frequency[-1]:
        raise ModelError("the response does not cover the spike band")
    magnitude = np.interp(np.log(points), np.log(frequency), np.log(np.abs(response)))
    phase = np.interp(np.log(points), np.log(frequency), np.unwrap(np.angle(response)))
    return np.exp(magnitude + 1j * phase)


def snr(amplitude, frequency, response, noise_uvrms):
    """Spike peak at vout over the model's rms noise at vout."""
    gain = abs(interpolate_response(frequency, response, np.array([GAIN_FREQUENCY]))[0])
    return spike_peak(amplitude * 1e-6, frequency, response) / (noise_uvrms * 1e-6 * gain)


# ------------------------------------------------------------------------------
#  Reading the block runs
# ------------------------------------------------------------------------------

def _subcircuit(text, name):
    lines, inside = [], False
    for raw in text.replace("\n+", " ").splitlines():
        words = raw.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
        elif words[0].lower() == ".ends" and inside:
            return lines
        elif inside:
            lines.append(words)
    raise ModelError(f"no subcircuit {name} in the netlist")


def first_stage(netlist_text):
    """Width (sum of fingers) and length of each first-stage device."""
    found = {}
    for words in _subcircuit(netlist_text, "posta_lna_ota"):
        if len(words) < 6 or words[0][0].lower() not in "xm":
            continue
        drain, gate, source, body, model = words[1:6]
        values = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        for name, (kind, device_gate, channel, device_body) in DEVICES.items():
            if (model, gate, {drain, source}, body) != (kind, device_gate, channel, device_body):
                continue
            try:
                width = float(values["w"]) * float(values.get("m", 1)) * float(values.get("nf", 1))
                length = float(values["l"])
            except (KeyError, ValueError):
                raise ModelError(f"{name}: no readable w and l in {' '.join(words)}") from None
            total, seen = found.get(name, (0.0, length))
            if not math.isclose(seen, length):
                raise ModelError(f"{name}: fingers of unequal length")
            found[name] = (total + width, length)
    missing = [name for name in DEVICES if name not in found]
    if missing:
        raise ModelError(f"first-stage devices not found: {', '.join(missing)}")
    return {name: Device(width=width, length=length) for name, (width, length) in found.items()}


def read_lines(text, tag):
    """{name: value} of the log lines 'TAG name value'."""
    values = {}
    for line in text.splitlines():
        words = line.replace('"', " ").split()
        if len(words) == 3 and words[0] == tag:
            try:
                values[words[1]] = float(words[2])
            except ValueError:
                raise ModelError(f"garbled line: {line.strip()}") from None
            if not math.isfinite(values[words[1]]):
                raise ModelError(f"non-finite value: {line.strip()}")
    return values


def require(values, names, what):
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelError(f"{what}: missing {', '.join(missing)}")
    return values


def fit_loop(frequency, loop_gain):
    """Two-pole, one-zero fit of the loop gain from FIT_LOW to FIT_ABOVE
    times the crossover."""
    frequency = np.asarray(frequency, float)
    loop_gain = np.asarray(loop_gain, complex)
    _, crossover = measure.phase_margin(frequency, loop_gain)
    window = (frequency >= FIT_LOW) & (frequency <= FIT_ABOVE * crossover)
    if window.sum() < 8:
        raise ModelError("too few loop-gain points to fit")
    points, target = frequency[window], np.log(loop_gain[window])
    start_gain = abs(loop_gain[window][0])

    # The zero enters as crossover/zero, so that a far zero stays finite
    def loop_of(x):
        zero = crossover / x[3] if abs(x[3]) > 1e-9 else 0.0
        return Loop(math.exp(x[0]), math.exp(x[1]), math.exp(x[2]), zero)

    def residual(x):
        error = np.log(open_loop(points, loop_of(x))) - target
        error.imag = (error.imag + np.pi) % (2 * np.pi) - np.pi
        return np.concatenate([error.real, error.imag])

    start = [math.log(start_gain), math.log(crossover / start_gain), math.log(5 * crossover), 0.0]
    result = least_squares(residual, start, x_scale=[1, 1, 1, 0.1])
    loop = loop_of(result.x)
    if loop.pole1 > loop.pole2:
        loop.pole1, loop.pole2 = loop.pole2, loop.pole1
    error = np.abs(20 * np.log10(np.abs(open_loop(points, loop) / loop_gain[window])))
    loop.error_db = float(error.max())
    return loop


def read_loop_run(path_tian, path_other, vectors):
    """Loop gain, the reference band and the other run's vectors."""
    frequency, tian = measure.read_wrdata(path_tian, 4)
    loop_gain = measure.tian_loop_gain(*tian)
    other, values = measure.read_wrdata(path_other, vectors)
    if other.size != frequency.size or not np.allclose(other, frequency):
        raise ModelError(f"{path_other}: frequencies differ from the loop-gain run")
    band = (frequency >= REFERENCE_BAND[0]) & (frequency <= REFERENCE_BAND[1])
    if not band.any():
        raise ModelError("no points in the reference band")
    return frequency, loop_gain, band, values


def read_gains(path_tian, path_gains):
    """Loop fit and the loop-ideal gains in the reference band."""
    frequency, loop_gain, band, (noise, signal, vin, bias) = read_loop_run(path_tian, path_gains, 4)
    ideal = 1 + 1 / loop_gain[band]
    gains = Gains(divider=float(np.median(np.abs(vin[band]))),
                  noise=float(np.median(np.abs(noise[band] * ideal))),
                  signal=float(np.median(np.abs(signal[band] * ideal))))
    return fit_loop(frequency, loop_gain), gains, (frequency, bias)


def read_networks(path_tian, path_networks, gains):
    """Capacitance of each input network in the reference band, from 1 A into
    inp_fb (its own voltage) and into inn (the output through Cf)."""
    frequency, loop_gain, band, (inp, out) = read_loop_run(path_tian, path_networks, 2)
    omega = 2 * np.pi * frequency[band]
    feedback = float(np.median(1 / (omega * np.abs(out[band] * (1 + 1 / loop_gain[band])))))
    networks = Networks(inp=float(np.median(1 / (omega * np.abs(inp[band])))), inn=gains.noise * feedback)
    if not (networks.inp > 0 and networks.inn > 0 and math.isfinite(networks.inp + networks.inn)):
        raise ModelError(f"{path_networks}: no input-network capacitance")
    return networks


def gate_wiring(netlist_text):
    """Extracted wiring capacitance from each pair gate to the tail, F."""
    wiring = {}
    for name in ("m1", "m2"):
        gate, body = DEVICES[name][1], DEVICES[name][3]
        wiring[name] = 0.0
        for words in _subcircuit(netlist_text, "posta_lna_ota"):
            if words[0][0].lower() != "c" or len(words) < 4 or {words[1], words[2]} != {gate, body}:
                continue
            wiring[name] += spice_value(words[3])
    return wiring


def spice_value(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", word.lower())
    if not match:
        raise ModelError(f"unreadable value: {word}")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2), 1.0)


def read_current_noise(path, transimpedance, band=SPIKE_BAND):
    """Output noise power of a current-noise term (the bias sink into ib_lna,
    the servo into vint) from its run and its transimpedance to the output."""
    frequency, (current,) = measure.read_wrdata(path, 1)
    if frequency[0] > band[0] * 1.001 or frequency[-1] < band[1] * 0.999:
        raise ModelError(f"{path}: the run does not cover the band")
    inside = (frequency >= band[0] * 0.999) & (frequency <= band[1] * 1.001)
    response = interpolate_response(*transimpedance, frequency[inside])
    return bias_noise(frequency[inside], current[inside] ** 2, response)


def read_device_noise(path, band=SPIKE_BAND):
    """Thermal drain noise (A^2/Hz) and the 1/f drain noise integral over the
    band (A^2) of one device run."""
    frequency, (thermal, flicker) = measure.read_wrdata(path, 2)
    inside = (frequency >= band[0] * 0.999) & (frequency <= band[1] * 1.001)
    if inside.sum() < 2 or frequency[inside][0] > band[0] * 1.01 or frequency[inside][-1] < band[1] * 0.99:
        raise ModelError(f"{path}: the run does not cover the band")
    thermal_power = float(np.mean(thermal[inside] ** 2))
    flicker_power = float(np.trapezoid(flicker[inside] ** 2, frequency[inside]))
    return thermal_power, flicker_power


# ------------------------------------------------------------------------------
#  Decks
# ------------------------------------------------------------------------------

SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""


def compose(title, header, netlist, body):
    return f"* {title}\n.include {header}\n.include {netlist}\n{body}"


def device_deck(devices, voltages, title="device noise runs"):
    """One kit device per first-stage device, each at its own bias and size,
    with a .noise of its drain current over the spike band."""
    lines = [".include {header}"]
    for name, device in devices.items():
        model = DEVICES[name][0]
        nets = [voltages[net] for net in TERMINALS[name]]
        diffusion = 0.29 * device.width
        perimeter = 2 * device.width + 0.58
        lines += [
            f"Vd_{name} d_{name} 0 {nets[0]:.6f}",
            f"Vg_{name} g_{name} 0 {nets[1]:.6f} ac 1",
            f"Vs_{name} s_{name} 0 {nets[2]:.6f}",
            f"Vb_{name} b_{name} 0 {nets[3]:.6f}",
            f"X{name} d_{name} g_{name} s_{name} b_{name} {model} W={device.width:g} L={device.length:g} "
            f"ad={diffusion:.3f} as={diffusion:.3f} pd={perimeter:.2f} ps={perimeter:.2f}",
            f"H_{name} o_{name} 0 Vd_{name} 1",
        ]
    lines += [".control", "set num_threads=1", "op"]
    for name in devices:
        inner = f"@m.x{name}.m{DEVICES[name][0]}"
        for quantity in DEVICE_QUANTITIES:
            lines += [f"let {quantity}_{name} = {inner}[{quantity}]",
                      f'echo "DEV {name}_{quantity} $&{quantity}_{name}"']
        lines += [f"let id_{name} = i(vd_{name})", f'echo "DEV {name}_id $&id_{name}"']
    low, high = SPIKE_BAND
    for name in devices:
        prefix = f"onoise.m.x{name}.m{DEVICES[name][0]}"
        lines += [f"noise v(o_{name}) Vg_{name} lin {NOISE_POINTS} {low:g} {high:g} 1", "setplot noise1",
                  f'let thermal = "{prefix}.id"', f'let flicker = "{prefix}.1overf"',
                  f"wrdata noise_{name}.txt thermal flicker", "destroy all"]
    for name in devices:
        lines.append(f"showmod m.x{name}.m{DEVICES[name][0]} : toxe")
    lines += [".endc", ".end"]
    return f"* {title}\n" + "\n".join(lines) + "\n"


def run_deck(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise ModelError(f"{name}: ngspice exited with {result.returncode}")
    return log


def read_toxe(log, names):
    values = re.findall(r"^\s*toxe\s+(\S+)\s*$", log, re.M)
    if len(values) != len(names):
        raise ModelError(f"toxe read for {len(values)} of {len(names)} devices")
    return dict(zip(names, (float(value) for value in values)))


# ------------------------------------------------------------------------------
#  Bench
# ------------------------------------------------------------------------------

def average(first, second):
    return 0.5 * (first + second)


def evaluate(devices, voltages, loop, gains, networks, bias_power, servo_power, temp_c):
    """Model figures from the device, operating-point and loop runs."""
    kt4 = 4 * BOLTZMANN * (temp_c + 273.15)
    pair = Device(
        width=devices["m1"].width, length=devices["m1"].length,
        **{key: average(getattr(devices["m1"], key), getattr(devices["m2"], key))
           for key in ("current", "gm", "gmbs", "gamma", "flicker", "toxe", "gate")})
    mirror = Device(
        width=devices["m3"].width, length=devices["m3"].length,
        **{key: average(getattr(devices["m3"], key), getattr(devices["m4"], key))
           for key in ("current", "gm", "gmbs", "gamma", "flicker", "toxe", "gate")})
    resistance = average(voltages["s3"] / devices["m3"].current, voltages["s4"] / devices["m4"].current)

    thermal = thermal_density(pair, mirror, resistance, kt4)
    flicker = flicker_density(pair, mirror, resistance)
    poles = closed_loop(loop)
    noise_gain = gains.noise * loop.gain / (1 + loop.gain)
    penalty = gate_penalty(devices["m1"].gate, devices["m2"].gate, networks)

    # Output noise power of each term, V^2
    terms = {
        "thermal": output_noise(thermal, 0.0, noise_gain, poles),
        "flicker": output_noise(0.0, flicker, noise_gain, poles),
    }
    terms["gate"] = gate_noise(terms["thermal"] + terms["flicker"], penalty)
    terms["bias"] = bias_power
    terms["servo"] = servo_power
    total = sum(terms.values())

    figures = {"model_uvrms": tissue_noise(total, gains, loop) * 1e6}
    figures.update({f"{name}_uvrms": tissue_noise(power, gains, loop) * 1e6 for name, power in terms.items()})
    figures.update({f"{name}_share": power / total for name, power in terms.items()})
    figures.update({
        "gm1_us": pair.gm * 1e6,
        "gm3_us": mirror.gm * 1e6,
        "gm3_degenerated_us": degenerated_gm(mirror.gm, mirror.gmbs, resistance) * 1e6,
        "r3_kohm": resistance * 1e-3,
        "kp": pair.k,
        "kn": mirror.k,
        "gamma_pair": pair.gamma,
        "pole1_hz": poles[0],
        "pole2_hz": poles[1],
        "zero_hz": poles[2],
        "loop_gain_db": 20 * math.log10(loop.gain),
        "loop_fit_db": loop.error_db,
        "divider": gains.divider,
        "penalty": gains.penalty,
        "gate_inp_pf": devices["m1"].gate * 1e12,
        "gate_inn_pf": devices["m2"].gate * 1e12,
        "network_inp_pf": networks.inp * 1e12,
        "network_inn_pf": networks.inn * 1e12,
        "gate_penalty": penalty,
    })
    return figures


def run(folder, header, netlist, root, temp_c):
    folder = Path(folder)
    netlist_text = Path(netlist).read_text()
    devices = first_stage(netlist_text)
    wiring = gate_wiring(netlist_text)
    (folder / ".spiceinit").write_text(SPICEINIT.format(root=root))
    parts = Path(root) / "benches" / "parts"

    channel_log = run_deck(folder, "model_channel",
                           compose("model channel", header, netlist, (parts / "model_channel.sp").read_text()))
    voltages = require(read_lines(channel_log, "OP"), OP_NETS, "channel operating point")
    voltages["vss"] = 0.0
    spice_uvrms = require(read_lines(channel_log, "NOISE"), ["vn_uvrms"], "channel noise")["vn_uvrms"]

    run_deck(folder, "model_loop", compose("model loop", header, netlist, (parts / "model_loop.sp").read_text()))
    loop, gains, transimpedance = read_gains(folder / "loop_tian.txt", folder / "loop_gains.txt")
    networks = read_networks(folder / "loop_tian.txt", folder / "loop_networks.txt", gains)

    levels = "".join(f".param v_{net}={voltages[net]:.6f}\n" for net in BIAS_NETS)
    run_deck(folder, "model_bias", compose("model bias", header, netlist,
                                           levels + (parts / "model_bias.sp").read_text()))
    bias_power = read_current_noise(folder / "bias_noise.txt", transimpedance)

    servo_frequency, _, _, (servo_transimpedance,) = read_loop_run(folder / "loop_tian.txt",
                                                                    folder / "loop_servo.txt", 1)
    levels = "".join(f".param v_{net}={voltages[net]:.6f}\n" for net in SERVO_NETS)
    run_deck(folder, "model_servo", compose("model servo", header, netlist,
                                            levels + (parts / "model_servo.sp").read_text()))
    servo_power = read_current_noise(folder / "servo_noise.txt", (servo_frequency, servo_transimpedance))

    device_log = run_deck(folder, "model_devices", device_deck(devices, voltages).replace("{header}", str(header)))
    names = [f"{name}_{quantity}" for name in devices for quantity in DEVICE_QUANTITIES + ("id",)]
    values = require(read_lines(device_log, "DEV"), names, "device runs")
    toxe = read_toxe(device_log, list(devices))
    kt4 = 4 * BOLTZMANN * (temp_c + 273.15)
    low, high = SPIKE_BAND
    for name, device in devices.items():
        device.gm, device.gmbs = values[f"{name}_gm"], values[f"{name}_gmbs"]
        device.current = abs(values[f"{name}_id"])
        # cgd is dQg/dVd, so it is negative
        device.gate = values[f"{name}_cgg"] + values[f"{name}_cgd"] + wiring.get(name, 0.0)
        if device.gm <= 0 or device.current <= 0:
            raise ModelError(f"{name}: no conduction at the LNA operating point")
        if name in wiring and device.gate <= 0:
            raise ModelError(f"{name}: no gate capacitance")
        thermal, flicker = read_device_noise(folder / f"noise_{name}.txt")
        device.gamma = thermal / (kt4 * device.gm)
        device.flicker = flicker / device.gm ** 2 / math.log(high / low)
        device.toxe = toxe[name]

    figures = evaluate(devices, voltages, loop, gains, networks, bias_power, servo_power, temp_c)
    figures["spice_uvrms"] = spice_uvrms
    figures["agree_db"] = abs(20 * math.log10(figures["model_uvrms"] / spice_uvrms))

    frequency, (vout, _) = measure.read_wrdata(folder / "channel_ac.txt", 2)
    for amplitude in SPIKES_UV:
        figures[f"snr_{amplitude}uv"] = snr(amplitude, frequency, vout, figures["model_uvrms"])
    return figures


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"model: signoff environment incomplete ({error})", file=sys.stderr)
        return 2
    try:
        figures = run(folder, header, netlist, os.getcwd(), temp_c)
    except (ModelError, measure.MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
