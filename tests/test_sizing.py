# ==============================================================================
#  test_sizing.py    Band integrals and closed-form sizing
# ==============================================================================

import math

import pytest

from posta.sizing import Mirror, flicker_integral, main, thermal_integral

HUGE = 1e12


# ------------------------------------------------------------------------------
#  Band integrals with known answers
# ------------------------------------------------------------------------------

def test_white_noise_over_a_flat_band():
    # Poles far above the band leave the bandwidth itself
    assert thermal_integral(300.0, 5000.0, HUGE, 2 * HUGE, 3 * HUGE) == pytest.approx(4700.0, rel=1e-6)


def test_single_pole_noise_bandwidth():
    # A single pole integrates to pi/2 times the pole frequency
    pole = 1e3
    assert thermal_integral(0.0, 1e12, pole) == pytest.approx(math.pi / 2 * pole, rel=1e-6)


def test_single_pole_to_the_pole():
    # From DC to the pole the integral is pole * atan(1)
    assert thermal_integral(0.0, 1e3, 1e3) == pytest.approx(1e3 * math.pi / 4, rel=1e-9)


def test_two_poles_and_a_zero_against_a_numerical_sum():
    p1, p2, zero = 2e4, 1.6e5, 9e5
    steps = 200000
    low, high = 300.0, 5000.0
    width = (high - low) / steps
    total = 0.0
    for k in range(steps):
        f = low + (k + 0.5) * width
        total += (1 + (f / zero) ** 2) / ((1 + (f / p1) ** 2) * (1 + (f / p2) ** 2)) * width
    assert thermal_integral(low, high, p1, p2, zero) == pytest.approx(total, rel=1e-6)


def test_flicker_gives_log_of_the_band_ratio():
    assert flicker_integral(1.0, 100.0, HUGE, 2 * HUGE, 3 * HUGE) == pytest.approx(math.log(100.0), rel=1e-6)
    assert flicker_integral(300.0, 5000.0, HUGE) == pytest.approx(math.log(5000.0 / 300.0), rel=1e-6)


def test_flicker_through_a_single_pole():
    # Integral of 1/(f (1 + (f/p)^2)) from p to infinity is ln(2)/2
    pole = 1e3
    assert flicker_integral(pole, 1e12, pole) == pytest.approx(math.log(2) / 2, rel=1e-6)


def test_pole_order_does_not_matter():
    first = thermal_integral(300.0, 5000.0, 2e4, 1.6e5, 9e5)
    second = thermal_integral(300.0, 5000.0, 1.6e5, 2e4, 9e5)
    assert first == pytest.approx(second, rel=1e-9)
    assert flicker_integral(1.0, 100.0, 2e4, 1.6e5, 9e5) == pytest.approx(
        flicker_integral(1.0, 100.0, 1.6e5, 2e4, 9e5), rel=1e-9)


# ------------------------------------------------------------------------------
#  Degenerated mirror
# ------------------------------------------------------------------------------

def test_degenerated_mirror_tends_to_the_resistor():
    kt4 = 1.66e-20
    mirror = Mirror(length=2, width=100, gm=1e-3, gamma=1.0, resistance=1e6,
                    flicker_spike=0, flicker_field=0, vgs_cold=0.5, cgg=1e-12)
    assert mirror.transconductance == pytest.approx(1e-6, rel=2e-3)
    assert mirror.thermal_current(kt4) == pytest.approx(kt4 / 1e6, rel=3e-3)


def test_plain_mirror_keeps_its_channel_noise():
    kt4 = 1.66e-20
    mirror = Mirror(length=2, width=100, gm=2e-5, gamma=0.7, resistance=0.0,
                    flicker_spike=0, flicker_field=0, vgs_cold=0.5, cgg=1e-12)
    assert mirror.thermal_current(kt4) == pytest.approx(kt4 * 0.7 * 2e-5, rel=1e-12)


# ------------------------------------------------------------------------------
#  Missing tables
# ------------------------------------------------------------------------------

def test_missing_table_folder_fails(tmp_path, capsys):
    assert main(["--tables", str(tmp_path / "none")]) != 0
    assert "not found" in capsys.readouterr().err
