# ==============================================================================
#  post.py    Figures of each bench from its ngspice data
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from posta import measure

HOLD_DELAY = 10e-6
TONE_HZ = 1e3
FIELD_HZ = 40.0
STOP_HZ = (5e3, 10e3)
MULTITONE_HZ = np.arange(100.0, 3001.0, 100.0)

# Controller pins as the bench writes them, and the cycles between its
# events: the two synchroniser stages and 32 cycles of preset, 32 of settle,
# 16 of band-stage reset with the plate parked for the field range alone,
# and a wait of 64 or 192 cycles before valid.
CTRL_PINS = ["rst_n", "mode", "mode_sync", "rst_pre", "rst_lna", "rst_bpf", "park", "valid"]
CTRL_EXPECTED = {
    "preset_cycles": 34,
    "settle_cycles": 32,
    "powerup_wait_cycles": 64,
    "field_delay_cycles": 3,
    "field_reset_cycles": 16,
    "field_park_cycles": 16,
    "field_wait_cycles": 192,
    "spike_reset_cycles": 16,
    "spike_park_cycles": 0,
    "spike_wait_cycles": 64,
    "mode_errors": 0,
}

# settled response after a range change
SETTLED_AFTER = 10e-3
OFF_LIMIT = 10e-3


def emit(name, value):
    print(f"{name} = {value:.6g}")


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def vdd():
    return float(os.environ["SIGNOFF_VDD"])


def sampled(folder, name, vectors, start=0.0):
    """Sampling instants after start, the held samples and the other
    vectors of the file at those instants. The file holds clk, the
    sampling capacitor and then the other vectors."""
    time, values = measure.read_wrdata(folder / name, vectors)
    clock, cap, others = values[0], values[1], values[2:]
    edges, samples = measure.held_samples(time, clock, cap, vdd() / 2, HOLD_DELAY, start)
    return edges, samples, [np.interp(edges, time, other) for other in others], (time, others)


def tone_gain(edges, samples, source, frequency):
    """Gain in dB of a sampled tone against the source at the same instants."""
    _, out = measure.harmonic_fit(edges, samples, frequency, 1)
    _, into = measure.harmonic_fit(edges, source, frequency, 1)
    return measure.gain_db(abs(out[0]), abs(into[0]))


def first_fall(time, values, threshold):
    edges = measure.falling_edges(time, values, threshold)
    if edges.size == 0:
        raise measure.MeasureError("the control pin never falls")
    return edges[0]


def valid_rise(time, valid, after=0.0):
    """Time at which valid rises after the given time, where it must then
    stay high to the end of the record."""
    rises = measure.rising_edges(time, valid, vdd() / 2)
    rises = rises[rises >= after]
    if rises.size == 0:
        raise measure.MeasureError("valid never rises")
    falls = measure.falling_edges(time, valid, vdd() / 2)
    if np.any(falls > rises[0]):
        raise measure.MeasureError("valid falls again after it rose")
    return rises[0]


# ------------------------------------------------------------------------------
#  Frequency-domain benches
# ------------------------------------------------------------------------------

def ac_field(folder):
    frequency, (out,) = measure.read_wrdata(folder / "ac.txt", 1)
    gains = 20 * np.log10(np.abs(out))
    emit("gain_db", measure.gain_at(frequency, gains, 10.0))
    emit("f_low_hz", measure.lower_corner(frequency, gains))
    emit("f_high_hz", measure.upper_corner(frequency, gains))

    # stopband ahead of the 20 kHz sampler
    stop = [measure.gain_at(frequency, gains, point) for point in STOP_HZ]
    emit("gain_5k_db", stop[0])
    emit("gain_10k_db", stop[1])
    emit("gain_stop_db", max(stop))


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


def servo_stability(folder, states):
    """Servo loop in each state of the reset sequence. With the reset on or
    in preset its gain may stay under one, and then only the peak prints."""
    for state in states:
        frequency, vectors = measure.read_wrdata(folder / f"tian_sv{state}.txt", 4)
        loop_gain = measure.tian_loop_gain(*vectors)
        peak = float(np.max(np.abs(loop_gain)))
        emit(f"sv{state}_peak_db", 20 * np.log10(peak))
        if peak > 1:
            margin, crossover = measure.phase_margin(frequency, loop_gain)
            emit(f"pm_sv{state}_deg", margin)
            emit(f"fc_sv{state}_hz", crossover)


# ------------------------------------------------------------------------------
#  Sampled benches
# ------------------------------------------------------------------------------

def tone_spike(folder):
    edges, samples, (source,), _ = sampled(folder, "tran.txt", 3, 7e-3)
    emit("gain_db", tone_gain(edges, samples, source, TONE_HZ))
    emit("thd_pct", measure.thd_percent(edges, samples, TONE_HZ))


def sweep_spike(folder):
    edges, samples, (source,), _ = sampled(folder, "tran.txt", 3, 7.7e-3)
    ones = np.ones(MULTITONE_HZ.size)
    out = measure.multitone_gains(edges, samples, MULTITONE_HZ, ones)
    into = measure.multitone_gains(edges, source, MULTITONE_HZ, ones)
    gains = out - into
    emit("gain_peak_db", gains.max())
    emit("f_low_hz", measure.lower_corner(MULTITONE_HZ, gains))


def channel(folder):
    edges, samples, (source, *_), (time, (_, reset, difference, valid)) = sampled(folder, "tran.txt", 6)
    ready = valid_rise(time, valid)
    settled = edges >= edges[-1] - 5e-3
    if ready > edges[settled][0]:
        raise measure.MeasureError("valid rises inside the last 5 ms")
    emit("valid_ms", 1e3 * ready)
    emit("gain_db", tone_gain(edges[settled], samples[settled], source[settled], TONE_HZ))

    # start-up: valid high and the held samples within 2% of the final swing
    # of the final fit from then on
    offset, amplitudes = measure.harmonic_fit(edges[settled], samples[settled], TONE_HZ, 1)
    fit = offset + np.imag(amplitudes[0] * np.exp(2j * np.pi * TONE_HZ * edges))
    after = edges >= ready
    error = (samples - fit)[after]
    emit("startup_ms", 1e3 * measure.settling_time(edges[after], error, 0.02 * abs(amplitudes[0])))

    # LNA input difference 0.1 ms after its reset is released
    release = first_fall(time, reset, vdd() / 2)
    emit("lna_release_mv", 1e3 * abs(np.interp(release + 0.1e-3, time, difference)))

    time, (current,) = measure.read_wrdata(folder / "supply.txt", 1)
    window = time >= time[-1] - 5e-3
    if ready > time[window][0]:
        raise measure.MeasureError("valid rises inside the last 5 ms")
    average = np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])
    emit("p_uw", 1e6 * vdd() * abs(average))


def channel_modes(folder):
    """Field-range gain over whole tone periods from the rise of valid that
    follows the change of the mode pin."""
    time, values = measure.read_wrdata(folder / "tran.txt", 5)
    change = first_fall(time, values[3], vdd() / 2)
    ready = valid_rise(time, values[4], change)
    periods = np.floor((time[-1] - HOLD_DELAY - ready) * FIELD_HZ)
    if periods < 1:
        raise measure.MeasureError("less than one tone period after valid")
    edges, samples, (source, *_), _ = sampled(folder, "tran.txt", 5, ready)
    window = edges < ready + periods / FIELD_HZ
    edges, samples, source = edges[window], samples[window], source[window]
    emit("change_ms", 1e3 * change)
    emit("valid_ms", 1e3 * (ready - change))
    emit("field_gain_db", tone_gain(edges, samples, source, FIELD_HZ))
    emit("field_thd_pct", measure.thd_percent(edges, samples, FIELD_HZ, 5))


def modes_spike(folder):
    """Band-stage output after a change to the spike range, against its
    settled response to the field tone."""
    time, (clock, out, vcm, valid, reset) = measure.read_wrdata(folder / "tran.txt", 5)
    rises = measure.rising_edges(time, reset, vdd() / 2)
    if rises.size == 0:
        raise measure.MeasureError("the band stage is never reset after power-up")
    change = rises[-1]
    ready = measure.rising_edges(time, valid, vdd() / 2)
    ready = ready[ready > change]
    if ready.size == 0:
        raise measure.MeasureError("valid does not rise after the change")
    ready = ready[0]

    edges = measure.falling_edges(time, clock, vdd() / 2)
    edges = edges[edges >= ready]
    relative = np.interp(edges, time, out - vcm)
    settled = edges >= ready + SETTLED_AFTER
    offset, amplitudes = measure.harmonic_fit(edges[settled], relative[settled], FIELD_HZ, 3)
    error = relative - measure.harmonic_values(edges, offset, amplitudes, FIELD_HZ)

    during = (time >= change) & (time < ready)
    emit("valid_ms", 1e3 * (ready - change))
    emit("off_cycles", np.count_nonzero(np.abs(error) > OFF_LIMIT))
    emit("worst_mv", 1e3 * np.max(np.abs(relative)))
    emit("worst_change_mv", 1e3 * np.max(np.abs((out - vcm)[during])))


def ctrl_bits(folder):
    """Each controller pin as one boolean a cycle, sampled at the falling
    clock edges in the middle of the cycle."""
    time, values = measure.read_wrdata(folder / "ctrl.txt", 9)
    clock, pins = values[0], values[1:]
    edges = measure.falling_edges(time, clock, vdd() / 2)
    bits = {name: np.interp(edges, time, pin) > vdd() / 2 for name, pin in zip(CTRL_PINS, pins)}
    return bits


def ctrl_cells(folder):
    """Phase lengths of the controller in clock cycles, from the outputs
    sampled in the middle of each cycle."""
    bits = ctrl_bits(folder)
    figures = ctrl_phases(bits)
    for name, value in figures.items():
        emit(name, value)
    emit("sequence_errors", sum(figures[name] != value for name, value in CTRL_EXPECTED.items()))


def ctrl_powerup(folder):
    """Preset and weak-reset lengths in clock cycles after power-up, and
    every later assertion of rst_pre or rst_lna, which a restart of the
    sequence would make."""
    bits = ctrl_bits(folder)
    figures = ctrl_powerup_phases(bits)
    for name, value in figures.items():
        emit(name, value)
    errors = sum(int(figures[name] != CTRL_EXPECTED[name]) for name in ["preset_cycles", "settle_cycles"])
    emit("powerup_errors", errors + figures["restarts"])


def ctrl_powerup_phases(bits):
    def first(name, level, after=0):
        found = np.nonzero(bits[name][after:] == level)[0]
        if found.size == 0:
            raise measure.MeasureError(f"{name} never goes {int(level)} after cycle {after}")
        return after + found[0]

    def rises(name, after):
        tail = bits[name][after:].astype(int)
        return int(np.count_nonzero(np.diff(tail) > 0))

    release = first("rst_n", True)
    preset_end = first("rst_pre", False, release)
    settle_end = first("rst_lna", False, preset_end)
    return {
        "preset_cycles": preset_end - release,
        "settle_cycles": settle_end - preset_end,
        "restarts": rises("rst_pre", preset_end) + rises("rst_lna", settle_end),
    }


def ctrl_phases(bits):
    """Cycles between the controller's events, from one boolean a cycle for
    each pin. The range changes to field and then back to spike."""
    def first(name, level, after=0):
        found = np.nonzero(bits[name][after:] == level)[0]
        if found.size == 0:
            raise measure.MeasureError(f"{name} never goes {int(level)} after cycle {after}")
        return after + found[0]

    release = first("rst_n", True)
    preset_end = first("rst_pre", False, release)
    settle_end = first("rst_lna", False, preset_end)
    spike_valid = first("valid", True, settle_end)
    to_field = first("mode", False, spike_valid)
    field_reset = first("rst_bpf", True, to_field)
    field_reset_end = first("rst_bpf", False, field_reset)
    field_valid = first("valid", True, field_reset_end)
    to_spike = first("mode", True, field_valid)
    spike_reset = first("rst_bpf", True, to_spike)
    spike_reset_end = first("rst_bpf", False, spike_reset)
    last_valid = first("valid", True, spike_reset_end)

    return {
        "preset_cycles": preset_end - release,
        "settle_cycles": settle_end - preset_end,
        "powerup_wait_cycles": spike_valid - settle_end,
        "field_delay_cycles": field_reset - to_field,
        "field_reset_cycles": field_reset_end - field_reset,
        "field_park_cycles": int(np.count_nonzero(bits["park"][field_reset:field_reset_end])),
        "field_wait_cycles": field_valid - field_reset_end,
        "spike_reset_cycles": spike_reset_end - spike_reset,
        "spike_park_cycles": int(np.count_nonzero(bits["park"][spike_reset:spike_reset_end])),
        "spike_wait_cycles": last_valid - spike_reset_end,
        "mode_errors": int(np.count_nonzero(bits["mode_sync"][field_reset:last_valid]
                                            != bits["mode"][field_reset - 3:last_valid - 3])),
    }


def field_hot(folder):
    frequency = float(os.environ.get("SIGNOFF_FIELD_HZ", "10"))
    time, (lna, out, vcm, source) = measure.read_wrdata(folder / "levels.txt", 4)
    window = time >= time[-1] - 0.2
    t, relative = time[window], (lna - vcm)[window]
    centre, slope, amplitudes = measure.drift_fit(t, relative, frequency, 1)
    emit("lna_shift_mv", 1e3 * centre)
    emit("lna_center_mv", 1e3 * abs(centre))
    emit("lna_drift_mv_s", 1e3 * slope)
    emit("lna_peak_mv", 1e3 * abs(amplitudes[0]))
    emit("lna_low_mv", 1e3 * relative.min())
    emit("lna_high_mv", 1e3 * relative.max())

    # The stored peak and the rectified centre still move in the window, so
    # the distortion fit carries a straight baseline. The plain fit stays
    # printed as field_thd_raw_pct.
    field = (out - vcm)[window]
    _, _, out_amplitudes = measure.drift_fit(t, field, frequency, 1)
    _, into = measure.harmonic_fit(t, source[window], frequency, 1)
    emit("field_gain_db", measure.gain_db(abs(out_amplitudes[0]), abs(into[0])))
    emit("field_thd_pct", measure.thd_percent(t, field, frequency, 5, drift=True))
    emit("field_thd_raw_pct", measure.thd_percent(t, field, frequency, 5))


def lna_swing(folder):
    frequency = float(os.environ.get("SIGNOFF_TONE_HZ", "500"))
    time, (lna, vcm, _) = measure.read_wrdata(folder / "swing.txt", 3)
    window = time >= time[-1] - 8 / frequency
    t, relative = time[window], (lna - vcm)[window]
    offset, amplitudes = measure.harmonic_fit(t, relative, frequency, 1)
    emit("swing_peak_mv", 1e3 * abs(amplitudes[0]))
    emit("swing_shift_mv", 1e3 * offset)
    emit("swing_thd_pct", measure.thd_percent(t, relative, frequency))


BENCHES = {
    "field_hot": field_hot,
    "lna_swing": lna_swing,
    "ac_field": ac_field,
    "ac_spike": ac_spike,
    "stab_lna": lambda folder: (stability(folder, ["main", "rst", "pre"]),
                                servo_stability(folder, ["", "_rst", "_pre"])),
    "stab_bpf": lambda folder: stability(folder, ["spike", "field"]),
    "stab_buf": lambda folder: stability(folder, ["main"]),
    "tone_spike": tone_spike,
    "sweep_spike": sweep_spike,
    "channel": channel,
    "channel_modes": channel_modes,
    "modes_spike": modes_spike,
    "ctrl_cells": ctrl_cells,
    "ctrl_powerup": ctrl_powerup,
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
