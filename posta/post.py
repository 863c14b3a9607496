# ==============================================================================
#  post.py    Figures of each bench from its ngspice data
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from posta import measure

CLOCK_HZ = 20e3
HOLD_DELAY = 10e-6
TONE_HZ = 1e3
TONE_PEAK = 250e-6
FIELD_HZ = 40.0
FIELD_PEAK = 2.5e-3
MULTITONE_HZ = np.arange(100.0, 3001.0, 100.0)
MULTITONE_PEAK = 20e-6


def emit(name, value):
    print(f"{name} = {value:.6g}")


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def vdd():
    return float(os.environ["SIGNOFF_VDD"])


def held(folder, name, start, stop=None):
    """Held samples of the sampling capacitor between start and stop."""
    time, (clock, cap) = measure.read_wrdata(folder / name, 2)
    edges, samples = measure.held_samples(time, clock, cap, vdd() / 2, HOLD_DELAY, start)
    if stop is not None:
        keep = edges < stop
        edges, samples = edges[keep], samples[keep]
    return edges, samples


# ------------------------------------------------------------------------------
#  Frequency-domain benches
# ------------------------------------------------------------------------------

def ac_field(folder):
    frequency, (out,) = measure.read_wrdata(folder / "ac.txt", 1)
    gains = 20 * np.log10(np.abs(out))
    emit("gain_db", np.interp(np.log10(10.0), np.log10(frequency), gains))
    emit("f_low_hz", measure.lower_corner(frequency, gains))
    emit("f_high_hz", measure.upper_corner(frequency, gains))


def ac_spike(folder):
    frequency, (out,) = measure.read_wrdata(folder / "ac.txt", 1)
    gains = 20 * np.log10(np.abs(out))
    emit("gain_1k_db", np.interp(3.0, np.log10(frequency), gains))
    emit("f_high_hz", measure.upper_corner(frequency, gains))


def stability(folder, loops):
    for loop in loops:
        frequency, vectors = measure.read_wrdata(folder / f"tian_{loop}.txt", 4)
        loop_gain = measure.tian_loop_gain(*vectors)
        margin, crossover = measure.phase_margin(frequency, loop_gain)
        suffix = "" if loop == "main" else f"_{loop}"
        emit(f"pm{suffix}_deg", margin)
        emit(f"fc{suffix}_hz", crossover)
        emit(f"a0{suffix}_db", measure.dc_gain_db(loop_gain))


# ------------------------------------------------------------------------------
#  Sampled benches
# ------------------------------------------------------------------------------

def tone_spike(folder):
    edges, samples = held(folder, "tran.txt", 5e-3)
    _, amplitudes = measure.harmonic_fit(edges, samples, TONE_HZ, 1)
    emit("gain_db", measure.gain_db(abs(amplitudes[0]), TONE_PEAK))
    emit("thd_pct", measure.thd_percent(edges, samples, TONE_HZ))


def sweep_spike(folder):
    edges, samples = held(folder, "tran.txt", 5e-3)
    gains = measure.multitone_gains(edges, samples, MULTITONE_HZ, np.full(MULTITONE_HZ.size, MULTITONE_PEAK))
    emit("gain_peak_db", gains.max())
    emit("f_low_hz", measure.lower_corner(MULTITONE_HZ, gains))


def channel(folder):
    edges, samples = held(folder, "tran.txt", 0.0)
    settled = edges >= edges[-1] - 5e-3
    offset, amplitudes = measure.harmonic_fit(edges[settled], samples[settled], TONE_HZ, 1)
    emit("gain_db", measure.gain_db(abs(amplitudes[0]), TONE_PEAK))

    # start-up: held samples within 2% of the final swing of the final fit
    fit = offset + np.imag(amplitudes[0] * np.exp(2j * np.pi * TONE_HZ * edges))
    tolerance = 0.02 * abs(amplitudes[0])
    emit("startup_ms", 1e3 * measure.settling_time(edges, samples - fit, tolerance))

    time, (current,) = measure.read_wrdata(folder / "supply.txt", 1)
    window = time >= time[-1] - 5e-3
    average = np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])
    emit("p_uw", 1e6 * vdd() * abs(average))


def channel_modes(folder):
    change = float((folder / "change.txt").read_text().split()[0])
    edges, samples = held(folder, "tran.txt", change + 10e-3)
    _, amplitudes = measure.harmonic_fit(edges, samples, FIELD_HZ, 1)
    emit("field_gain_db", measure.gain_db(abs(amplitudes[0]), FIELD_PEAK))
    emit("field_thd_pct", measure.thd_percent(edges, samples, FIELD_HZ, 5))


BENCHES = {
    "ac_field": ac_field,
    "ac_spike": ac_spike,
    "stab_lna": lambda folder: stability(folder, ["main", "rst"]),
    "stab_bpf": lambda folder: stability(folder, ["spike", "field"]),
    "stab_buf": lambda folder: stability(folder, ["main"]),
    "tone_spike": tone_spike,
    "sweep_spike": sweep_spike,
    "channel": channel,
    "channel_modes": channel_modes,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m posta.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](run_folder())
    except (measure.MeasureError, OSError, KeyError, ValueError) as error:
        print(f"post {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
