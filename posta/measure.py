# ==============================================================================
#  measure.py    Waveform and loop measurements of the benches
# ==============================================================================

import warnings

import numpy as np


class MeasureError(ValueError):
    pass


# ------------------------------------------------------------------------------
#  Input files
# ------------------------------------------------------------------------------

def read_wrdata(path, vectors):
    """Columns of an ngspice wrdata file as arrays: the scale, then one array
    per vector (complex when the file holds real and imaginary parts)."""
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.size == 0 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: empty or not numeric")

    columns = data.shape[1]
    if columns == 2 * vectors:
        scale = data[:, 0]
        values = [data[:, 2 * k + 1] for k in range(vectors)]
    elif columns == 3 * vectors:
        scale = data[:, 0]
        values = [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(vectors)]
    else:
        raise MeasureError(f"{path}: {columns} columns for {vectors} vectors")
    # ngspice repeats a time point at some breakpoints; the later one stands
    step = np.diff(scale)
    if np.any(step < 0):
        raise MeasureError(f"{path}: scale is decreasing")
    keep = np.append(step > 0, True)
    return scale[keep], [value[keep] for value in values]


# ------------------------------------------------------------------------------
#  Sampling
# ------------------------------------------------------------------------------

def falling_edges(time, clock, threshold):
    """Times at which the clock falls through the threshold, interpolated."""
    above = clock > threshold
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = clock[index], clock[index + 1]
    return t0 + (v0 - threshold) * (t1 - t0) / (v0 - v1)


def rising_edges(time, values, threshold):
    """Times at which a signal rises through the threshold, interpolated."""
    return falling_edges(time, -np.asarray(values, float), -threshold)


def held_samples(time, clock, held, threshold, delay, start=0.0):
    """Values of the sampling capacitor a fixed delay after each falling clock
    edge (the sampler opens there), from the time start on."""
    edges = falling_edges(time, clock, threshold)
    edges = edges[(edges >= start) & (edges + delay <= time[-1])]
    if edges.size < 4:
        raise MeasureError("fewer than four sampling edges")
    return edges, np.interp(edges + delay, time, held)


# ------------------------------------------------------------------------------
#  Tones
# ------------------------------------------------------------------------------

def tone_columns(time, frequency, harmonics):
    columns = []
    for k in range(1, harmonics + 1):
        phase = 2 * np.pi * k * frequency * time
        columns += [np.sin(phase), np.cos(phase)]
    return columns


def harmonic_fit(time, values, frequency, harmonics=1):
    """Least-squares fit of an offset and harmonics 1..harmonics of a tone.
    Returns the offset and the complex amplitude of each harmonic, with
    values = offset + sum |c_k| sin(2 pi k f t + angle(c_k))."""
    time = np.asarray(time, float)
    values = np.asarray(values, float)
    if time.size < 2 * harmonics + 2:
        raise MeasureError("too few samples for the fit")
    columns = [np.ones_like(time)] + tone_columns(time, frequency, harmonics)
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    amplitudes = solution[1::2] + 1j * solution[2::2]
    return solution[0], amplitudes


def drift_fit(time, values, frequency, harmonics=1):
    """Fit of a straight baseline and harmonics 1..harmonics of a tone.
    Returns the baseline at the middle of the record, its slope per second
    and the complex amplitude of each harmonic."""
    time = np.asarray(time, float)
    values = np.asarray(values, float)
    if time.size < 2 * harmonics + 3:
        raise MeasureError("too few samples for the fit")
    middle = 0.5 * (time[0] + time[-1])
    columns = [np.ones_like(time), time - middle] + tone_columns(time, frequency, harmonics)
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    amplitudes = solution[2::2] + 1j * solution[3::2]
    return solution[0], solution[1], amplitudes


def harmonic_values(time, offset, amplitudes, frequency):
    """The waveform of a harmonic_fit result at the given times."""
    time = np.asarray(time, float)
    values = np.full_like(time, offset)
    for k, amplitude in enumerate(amplitudes, start=1):
        values += np.imag(amplitude * np.exp(2j * np.pi * k * frequency * time))
    return values


def thd_percent(time, values, frequency, highest=9, drift=False):
    """THD in percent from harmonics 2 to highest of a sampled tone, with a
    straight baseline in the fit when drift is set."""
    if drift:
        _, _, amplitudes = drift_fit(time, values, frequency, highest)
    else:
        _, amplitudes = harmonic_fit(time, values, frequency, highest)
    fundamental = abs(amplitudes[0])
    if fundamental == 0:
        raise MeasureError("no fundamental")
    return 100 * np.sqrt(np.sum(np.abs(amplitudes[1:]) ** 2)) / fundamental


def gain_db(output_amplitude, input_amplitude):
    if output_amplitude <= 0 or input_amplitude <= 0:
        raise MeasureError("gain of a zero amplitude")
    return 20 * np.log10(output_amplitude / input_amplitude)


def multitone_gains(time, values, frequencies, amplitudes):
    """Gain in dB of each tone of a multitone, by a joint least-squares fit."""
    time = np.asarray(time, float)
    columns = [np.ones_like(time)]
    for frequency in frequencies:
        phase = 2 * np.pi * frequency * time
        columns += [np.sin(phase), np.cos(phase)]
    if time.size < len(columns):
        raise MeasureError("too few samples for the multitone")
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    fitted = np.hypot(solution[1::2], solution[2::2])
    return np.array([gain_db(a, b) for a, b in zip(fitted, amplitudes)])


# ------------------------------------------------------------------------------
#  Corners
# ------------------------------------------------------------------------------

def _corner(frequencies, gains_db, drop, side):
    """Frequency on one side of the peak gain at which the gain is drop dB
    under the peak, interpolated on a log axis. side is -1 (below the peak,
    the highest such frequency) or +1 (above it, the lowest)."""
    frequencies = np.asarray(frequencies, float)
    gains_db = np.asarray(gains_db, float)
    if np.any(np.diff(frequencies) <= 0):
        raise MeasureError("frequencies not increasing")
    peak = int(np.argmax(gains_db))
    level = gains_db[peak] - drop
    stop = 0 if side < 0 else len(gains_db) - 1
    for k in range(peak, stop, side):
        inner, outer = k, k + side
        if gains_db[outer] <= level < gains_db[inner]:
            x0, x1 = np.log10(frequencies[inner]), np.log10(frequencies[outer])
            g0, g1 = gains_db[inner], gains_db[outer]
            return 10 ** (x0 + (level - g0) * (x1 - x0) / (g1 - g0))
    where = "low" if side < 0 else "high"
    raise MeasureError(f"gain never falls {drop:g} dB below the peak at {where} frequency")


def lower_corner(frequencies, gains_db, drop=3.0):
    return _corner(frequencies, gains_db, drop, -1)


def upper_corner(frequencies, gains_db, drop=3.0):
    return _corner(frequencies, gains_db, drop, +1)


def gain_at(frequencies, gains_db, frequency):
    """Gain at one frequency, interpolated on a log axis. The sweep must
    reach the frequency, since an interpolation past its end would return
    the last point's gain."""
    frequencies = np.asarray(frequencies, float)
    gains_db = np.asarray(gains_db, float)
    if frequencies.size < 2 or np.any(np.diff(frequencies) <= 0):
        raise MeasureError("frequencies not increasing")
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise MeasureError(f"sweep from {frequencies[0]:g} Hz to {frequencies[-1]:g} Hz "
                           f"misses {frequency:g} Hz")
    gain = float(np.interp(np.log10(frequency), np.log10(frequencies), gains_db))
    if not np.isfinite(gain):
        raise MeasureError(f"no finite gain at {frequency:g} Hz")
    return gain


# ------------------------------------------------------------------------------
#  Loop gain
# ------------------------------------------------------------------------------

def tian_loop_gain(vx_voltage, ix_voltage, vx_current, ix_current):
    """Loop gain from the two runs of Tian's method. A series source Vi runs
    from the driving side x to the load side, and a current source injects
    into x. The first run excites Vi, the second the current source; vx is
    the voltage at x and ix the current through Vi (ngspice's sign)."""
    den = 2 * (ix_voltage * vx_current - vx_voltage * ix_current) + vx_voltage + ix_current
    return -1 / (1 - 1 / den)


def phase_margin(frequencies, loop_gain):
    """Phase margin in degrees and the crossover frequency, at the first
    fall of |T| through one. The phase is unwrapped from the lowest
    frequency, where a negative-feedback loop gain is near 0 degrees."""
    frequencies = np.asarray(frequencies, float)
    loop_gain = np.asarray(loop_gain, complex)
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain below one at the lowest frequency")
    index = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if index.size == 0:
        raise MeasureError("loop gain never crosses one")
    k = index[0]
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase -= 360 * np.round(phase[0] / 360)
    x0, x1 = np.log10(magnitude[k]), np.log10(magnitude[k + 1])
    share = x0 / (x0 - x1)
    crossover = 10 ** (np.log10(frequencies[k]) + share * np.log10(frequencies[k + 1] / frequencies[k]))
    phase_at = phase[k] + share * (phase[k + 1] - phase[k])
    return 180 + phase_at, crossover


def dc_gain_db(loop_gain):
    return 20 * np.log10(abs(loop_gain[0]))


# ------------------------------------------------------------------------------
#  Settling
# ------------------------------------------------------------------------------

def settling_time(time, error, tolerance):
    """Time after which |error| stays within the tolerance, or an error
    when it is outside at the last point."""
    time = np.asarray(time, float)
    outside = np.nonzero(np.abs(np.asarray(error, float)) > tolerance)[0]
    if outside.size == 0:
        return time[0]
    if outside[-1] == time.size - 1:
        raise MeasureError("not settled at the end of the record")
    return time[outside[-1] + 1]
