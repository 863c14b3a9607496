# ==============================================================================
#  test_measure.py    Known-answer tests of the bench measurements
# ==============================================================================

import numpy as np
import pytest

from posta import measure

FS = 20e3


def sampled_tone(amplitude, frequency, harmonics=(), count=200, offset=0.9):
    time = np.arange(count) / FS
    values = offset + amplitude * np.sin(2 * np.pi * frequency * time + 0.3)
    for order, share in harmonics:
        values += share * amplitude * np.sin(2 * np.pi * order * frequency * time + 1.1)
    return time, values


# ------------------------------------------------------------------------------
#  Tones and THD
# ------------------------------------------------------------------------------

def test_fit_amplitude_and_offset():
    time, values = sampled_tone(0.25, 1e3)
    offset, amplitudes = measure.harmonic_fit(time, values, 1e3)
    assert offset == pytest.approx(0.9, abs=1e-9)
    assert abs(amplitudes[0]) == pytest.approx(0.25, rel=1e-9)


def test_thd_known_harmonics():
    time, values = sampled_tone(0.25, 1e3, [(2, 0.006), (3, 0.008)])
    assert measure.thd_percent(time, values, 1e3) == pytest.approx(1.0, rel=1e-6)


def test_thd_ignores_harmonics_above_ninth():
    time, values = sampled_tone(0.25, 1e3, [(3, 0.005), (10, 0.05)])
    assert measure.thd_percent(time, values, 1e2 * 10) == pytest.approx(0.5, rel=1e-6)


def test_drift_fit_centre_and_slope():
    time, values = sampled_tone(0.25, 1e3, [(3, 0.01)])
    values += 0.05 * (time - time[0]) / (time[-1] - time[0]) - 0.02
    centre, slope, amplitudes = measure.drift_fit(time, values, 1e3, 5)
    span = time[-1] - time[0]
    assert centre == pytest.approx(0.9 + 0.025 - 0.02, abs=1e-9)
    assert slope == pytest.approx(0.05 / span, rel=1e-6)
    assert abs(amplitudes[0]) == pytest.approx(0.25, rel=1e-6)


def test_drift_fit_falling_ramp_has_negative_slope():
    time, values = sampled_tone(0.25, 1e3)
    values -= 30.0 * time
    _, slope, _ = measure.drift_fit(time, values, 1e3)
    assert slope == pytest.approx(-30.0, rel=1e-6)


def test_thd_with_drift_reads_no_distortion_of_a_ramp():
    time, values = sampled_tone(0.25, 1e3)
    values += 0.2 * time / time[-1]
    assert measure.thd_percent(time, values, 1e3, 5) > 1
    assert measure.thd_percent(time, values, 1e3, 5, drift=True) == pytest.approx(0.0, abs=1e-6)


def test_thd_with_drift_reads_third_harmonic_over_a_ramp():
    time, values = sampled_tone(0.25, 1e3, [(3, 0.01)])
    values -= 0.05 * time / time[-1]
    assert measure.thd_percent(time, values, 1e3, 5, drift=True) == pytest.approx(1.0, rel=1e-6)


def test_drift_fit_too_short_fails():
    time, values = sampled_tone(0.25, 1e3, count=12)
    with pytest.raises(measure.MeasureError):
        measure.drift_fit(time, values, 1e3, 5)
    assert measure.harmonic_fit(time, values, 1e3, 5)[1].size == 5


def test_gain_db_sign_and_order():
    assert measure.gain_db(0.25, 250e-6) == pytest.approx(60.0)
    assert measure.gain_db(250e-6, 0.25) == pytest.approx(-60.0)
    with pytest.raises(measure.MeasureError):
        measure.gain_db(0.0, 1.0)


def test_held_samples_at_falling_edges():
    time = np.linspace(0, 200e-6, 20001)
    clock = np.where((time % 50e-6) < 25e-6, 1.8, 0.0)
    held = time.copy()
    edges, samples = measure.held_samples(time, clock, held, 0.9, 10e-6)
    assert edges[0] == pytest.approx(25e-6, abs=2e-8)
    assert samples[0] == pytest.approx(35e-6, abs=2e-8)


def test_held_samples_needs_edges():
    time = np.linspace(0, 1e-3, 101)
    with pytest.raises(measure.MeasureError):
        measure.held_samples(time, np.zeros_like(time), time, 0.9, 1e-6)


# ------------------------------------------------------------------------------
#  Corners
# ------------------------------------------------------------------------------

def highpass_db(frequencies, corner, gain=60.0):
    ratio = frequencies / corner
    return gain + 20 * np.log10(ratio / np.sqrt(1 + ratio ** 2))


def test_lower_corner_of_first_order_highpass():
    frequencies = np.arange(100, 3001, 100.0)
    gains = highpass_db(frequencies, 420.0)
    corner = measure.lower_corner(frequencies, gains)
    assert corner > 400
    assert corner == pytest.approx(420.0, rel=0.03)


def test_lower_corner_from_peak_not_last_tone():
    def response(f):
        return highpass_db(f, 300.0) - 10 * np.log10(1 + (f / 2e3) ** 2)

    fine = np.arange(100, 3001, 0.5)
    level = response(fine).max() - 3
    expected = fine[np.nonzero(response(fine) >= level)[0][0]]
    frequencies = np.arange(100, 3001, 100.0)
    corner = measure.lower_corner(frequencies, response(frequencies))
    assert corner == pytest.approx(expected, rel=0.03)


def test_upper_corner_of_lowpass():
    frequencies = np.logspace(1, 5, 401)
    gains = -10 * np.log10(1 + (frequencies / 8e3) ** 2)
    assert measure.upper_corner(frequencies, gains) == pytest.approx(8e3, rel=0.01)


def test_corners_need_a_fall():
    frequencies = np.logspace(1, 3, 21)
    with pytest.raises(measure.MeasureError):
        measure.upper_corner(frequencies, np.zeros(21))
    with pytest.raises(measure.MeasureError):
        measure.lower_corner(frequencies, np.zeros(21))


def test_gain_at_between_sweep_points():
    frequencies = np.logspace(0, 5, 101)
    gains = -10 * np.log10(1 + (frequencies / 1e3) ** 2)
    assert measure.gain_at(frequencies, gains, 5e3) == pytest.approx(-14.15, abs=0.02)
    assert measure.gain_at(frequencies, gains, 1e4) == pytest.approx(-20.04, abs=0.02)


@pytest.mark.parametrize("start, stop, frequency", [(1, 8e3, 1e4), (20, 1e5, 10)])
def test_gain_at_outside_the_sweep_fails(start, stop, frequency):
    frequencies = np.logspace(np.log10(start), np.log10(stop), 41)
    with pytest.raises(measure.MeasureError):
        measure.gain_at(frequencies, np.zeros(41), frequency)


def test_multitone_gains():
    frequencies = np.arange(100, 3001, 100.0)
    amplitudes = np.full(frequencies.size, 20e-6)
    time = np.arange(400) / FS
    expected = highpass_db(frequencies, 275.0)
    values = np.zeros_like(time)
    for f, a, g in zip(frequencies, amplitudes, expected):
        values += a * 10 ** (g / 20) * np.sin(2 * np.pi * f * time + f / 700)
    gains = measure.multitone_gains(time, values, frequencies, amplitudes)
    assert np.allclose(gains, expected, atol=1e-6)


# ------------------------------------------------------------------------------
#  Loop gain
# ------------------------------------------------------------------------------

def two_pole_loop(frequencies, dc_gain, first, second):
    s = 2j * np.pi * frequencies
    return dc_gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def test_phase_margin_two_poles():
    frequencies = np.logspace(0, 8, 1601)
    loop = two_pole_loop(frequencies, 1e4, 10.0, 1e5)
    margin, crossover = measure.phase_margin(frequencies, loop)
    # crossover near 1e5 / 1.27 and margin near 51.8 deg
    wc = 2 * np.pi * crossover
    expected = 180 - np.degrees(np.arctan(wc / (2 * np.pi * 10)) + np.arctan(wc / (2 * np.pi * 1e5)))
    assert margin == pytest.approx(expected, abs=0.2)
    assert 45 < margin < 60


def test_phase_margin_single_pole_is_ninety():
    frequencies = np.logspace(0, 8, 801)
    margin, _ = measure.phase_margin(frequencies, two_pole_loop(frequencies, 1e4, 10.0, 1e12))
    assert margin == pytest.approx(90.0, abs=0.5)


def test_phase_margin_rejects_positive_feedback_sign():
    frequencies = np.logspace(0, 8, 801)
    margin, _ = measure.phase_margin(frequencies, -two_pole_loop(frequencies, 1e4, 10.0, 1e12))
    assert margin == pytest.approx(-90.0, abs=0.5) or margin == pytest.approx(270.0, abs=0.5)
    assert not 45 <= margin <= 180


def test_phase_margin_needs_crossing():
    frequencies = np.logspace(0, 3, 31)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequencies, two_pole_loop(frequencies, 1e4, 10.0, 1e5))
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequencies, two_pole_loop(frequencies, 0.5, 10.0, 1e5))


def test_tian_recovers_known_loop():
    # Driver e = -g*y behind a source impedance, load impedance to ground at y
    frequencies = np.logspace(0, 6, 61)
    loop = two_pole_loop(frequencies, 1e3, 10.0, 1e5)
    source, load = 1e3, 1e4
    gain = loop * (source + load) / load
    runs = {"voltage": [[], []], "current": [[], []]}
    for g in gain:
        # unknowns x, y and the current i through the series source
        a = np.array([[1 / source, g / source, 1], [1, -1, 0], [0, 1 / load, -1]], complex)
        for name, excitation in (("voltage", [0, 1, 0]), ("current", [1, 0, 0])):
            x, _, i = np.linalg.solve(a, np.array(excitation, complex))
            runs[name][0].append(x)
            runs[name][1].append(i)
    result = measure.tian_loop_gain(*map(np.array, runs["voltage"] + runs["current"]))
    assert np.allclose(result, loop, rtol=1e-9)


# ------------------------------------------------------------------------------
#  Settling and files
# ------------------------------------------------------------------------------

def test_settling_time_of_exponential():
    time = np.linspace(0, 10e-3, 10001)
    error = 0.5 * np.exp(-time / 1e-3)
    assert measure.settling_time(time, error, 0.5e-3) == pytest.approx(1e-3 * np.log(1000), rel=1e-3)


def test_settling_time_unsettled_fails():
    time = np.linspace(0, 1e-3, 101)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, np.ones_like(time), 0.1)


def test_read_wrdata_complex(tmp_path):
    path = tmp_path / "a.txt"
    path.write_text("1 2 3 1 4 5\n10 6 7 10 8 9\n")
    scale, (first, second) = measure.read_wrdata(path, 2)
    assert list(scale) == [1, 10]
    assert first[1] == 6 + 7j and second[0] == 4 + 5j


def test_read_wrdata_repeated_time_keeps_later(tmp_path):
    path = tmp_path / "a.txt"
    path.write_text("0 1\n1 2\n1 3\n2 4\n")
    scale, (first,) = measure.read_wrdata(path, 1)
    assert list(scale) == [0, 1, 2]
    assert list(first) == [1, 3, 4]


@pytest.mark.parametrize("text", ["", "1 2 3\nfoo bar baz\n", "1 2 3 4 5\n", "2 1\n1 1\n"])
def test_read_wrdata_garbled(tmp_path, text):
    path = tmp_path / "a.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, 1)


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "none.txt", 1)


def test_rising_edges_interpolate_and_ignore_falls():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 0.5, 1.5])
    assert measure.rising_edges(time, values, 0.75) == pytest.approx([0.75, 3.25])


def test_harmonic_values_rebuild_the_fit():
    time = np.linspace(0, 0.1, 2001)
    values = 0.2 + 0.5 * np.sin(2 * np.pi * 40 * time + 0.3) - 0.05 * np.cos(2 * np.pi * 80 * time)
    offset, amplitudes = measure.harmonic_fit(time, values, 40.0, 3)
    assert measure.harmonic_values(time, offset, amplitudes, 40.0) == pytest.approx(values, abs=1e-9)
