# ==============================================================================
#  test_model.py    Noise model terms, integrals and block-run readers
# ==============================================================================

import math

import numpy as np
import pytest
from scipy.integrate import quad

from posta import measure, model
from posta.model import Device, Gains, Loop, ModelError, Networks

KT4 = 4 * 1.380649e-23 * 300.0
FAR = 1e15


# ------------------------------------------------------------------------------
#  Band integrals
# ------------------------------------------------------------------------------

def test_single_pole_white_noise():
    # 1 nV^2/Hz through a 1 kHz pole and a gain of 10, DC to far above the pole
    power = model.output_noise(1e-18, 0.0, 10.0, (1e3, FAR, FAR), band=(1e-6, 1e12))
    assert power == pytest.approx(100 * 1e-18 * math.pi / 2 * 1e3, rel=1e-6)


def test_flicker_over_one_decade():
    power = model.output_noise(0.0, 2e-12, 1.0, (FAR, 2 * FAR, 3 * FAR), band=(100.0, 1000.0))
    assert power == pytest.approx(2e-12 * math.log(10), rel=1e-9)


def two_pole_power(thermal, flicker, poles, band):
    p1, p2, z = poles

    def density(f):
        response = (1 + (f / z) ** 2) / ((1 + (f / p1) ** 2) * (1 + (f / p2) ** 2))
        return response * (thermal + flicker / f)

    return quad(density, *band, limit=200)[0]


def test_two_poles_and_zero_against_numeric():
    poles = (2e3, 9e3, 4e3)
    power = model.output_noise(3e-17, 5e-14, 1.0, poles)
    assert power == pytest.approx(two_pole_power(3e-17, 5e-14, poles, model.SPIKE_BAND), rel=1e-6)


def test_swapped_poles_give_the_same_answer():
    first = model.output_noise(1e-17, 1e-13, 50.0, (3e3, 40e3, 200e3))
    second = model.output_noise(1e-17, 1e-13, 50.0, (40e3, 3e3, 200e3))
    assert second == pytest.approx(first, rel=1e-12)
    # a pole moved into the band must lower the noise against the far one
    lower = model.output_noise(1e-17, 1e-13, 50.0, (1e3, 40e3, 200e3))
    assert lower < 0.8 * first


# ------------------------------------------------------------------------------
#  Closed loop
# ------------------------------------------------------------------------------

def test_closed_loop_poles_match_the_loop_gain():
    loop = Loop(gain=200.0, pole1=70.0, pole2=250e3, zero=-600e3)
    pole1, pole2, zero = model.closed_loop(loop)
    frequency = np.array([1e3, 10e3, 30e3, 100e3])
    loop_gain = model.open_loop(frequency, loop)
    exact = np.abs(loop_gain / (1 + loop_gain)) * (1 + loop.gain) / loop.gain
    form = np.sqrt((1 + (frequency / zero) ** 2)
                   / ((1 + (frequency / pole1) ** 2) * (1 + (frequency / pole2) ** 2)))
    assert form == pytest.approx(exact, rel=1e-9)
    assert pole1 == pytest.approx(14e3, rel=0.1)
    assert zero == pytest.approx(600e3)


def test_closed_loop_swapped_open_loop_poles():
    first = model.closed_loop(Loop(200.0, 70.0, 250e3, -600e3))
    second = model.closed_loop(Loop(200.0, 250e3, 70.0, -600e3))
    assert second == pytest.approx(first, rel=1e-12)


def test_closed_loop_with_complex_poles_fails():
    with pytest.raises(ModelError):
        model.closed_loop(Loop(1e4, 10.0, 20e3, 0.0))


def test_fit_recovers_a_loop_with_a_right_half_plane_zero():
    truth = Loop(gain=180.0, pole1=80.0, pole2=200e3, zero=-500e3)
    frequency = np.logspace(0, 7, 141)
    fitted = model.fit_loop(frequency, model.open_loop(frequency, truth))
    assert fitted.gain == pytest.approx(truth.gain, rel=1e-3)
    assert fitted.pole1 == pytest.approx(truth.pole1, rel=1e-3)
    assert fitted.pole2 == pytest.approx(truth.pole2, rel=1e-2)
    assert fitted.zero == pytest.approx(truth.zero, rel=0.05)


# ------------------------------------------------------------------------------
#  Degenerated mirror
# ------------------------------------------------------------------------------

def test_degenerated_mirror():
    # gm R = 8, so the loop is 9
    assert model.degenerated_gm(40e-6, 0.0, 200e3) == pytest.approx(40e-6 / 9)
    # body transconductance adds to the source feedback
    assert model.degenerated_gm(40e-6, 10e-6, 200e3) == pytest.approx(40e-6 / 11)

    mirror = Device(width=150, length=2, gm=40e-6, gmbs=0.0, gamma=0.5)
    expected = KT4 * (0.5 * 40e-6 + 200e3 * (40e-6) ** 2) / 81
    assert model.mirror_current_noise(mirror, 200e3, KT4) == pytest.approx(expected, rel=1e-12)


def test_mirror_thermal_term_is_linear_in_the_plain_ratio():
    pair = Device(width=480, length=2, gm=30e-6, gamma=0.6)
    mirror = Device(width=150, length=2, gm=45e-6, gamma=0.6)
    plain = model.thermal_density(pair, mirror, 0.0, KT4)
    assert plain == pytest.approx(2 * KT4 * 0.6 / 30e-6 * (1 + 45 / 30), rel=1e-12)
    degenerated = model.thermal_density(pair, mirror, 200e3, KT4)
    assert plain / degenerated > 1.8


def test_mirror_flicker_scales_with_the_square_of_gm3():
    pair = Device(width=480, length=2, gm=30e-6, flicker=1e-12)
    mirror = Device(width=150, length=2, gm=30e-6, flicker=4e-12)
    # plain mirror at gm3 = gm1 adds its whole 1/f; R with gm R = 1 keeps a quarter
    assert model.flicker_density(pair, mirror, 0.0) == pytest.approx(2 * (1e-12 + 4e-12))
    assert model.flicker_density(pair, mirror, 1 / 30e-6) == pytest.approx(2 * (1e-12 + 1e-12))


def test_flicker_k_from_the_band_fit():
    device = Device(width=480, length=2, flicker=1e-12, toxe=4.23e-9)
    cox = model.EPSILON_OX / 4.23e-9
    assert device.k == pytest.approx(1e-12 * cox * 480e-6 * 2e-6, rel=1e-12)


# ------------------------------------------------------------------------------
#  Referral, bias term and spikes
# ------------------------------------------------------------------------------

def test_tissue_referral_and_penalty():
    gains = Gains(divider=0.9, noise=103.0, signal=100.0)
    assert gains.penalty == pytest.approx(103.0 * 0.9 / 100.0)
    loop = Loop(gain=1e12, pole1=1.0, pole2=1e9, zero=0.0)
    assert model.tissue_noise(4e-6, gains, loop) == pytest.approx(2e-3 / 100.0, rel=1e-9)


def test_bias_term_of_flat_spectra():
    frequency = np.linspace(300.0, 5000.0, 471)
    power = model.bias_noise(frequency, np.full(frequency.size, 1e-26), np.full(frequency.size, 2e6))
    assert power == pytest.approx(1e-26 * 4e12 * 4700.0, rel=1e-9)


def test_servo_term_is_its_own_output_power():
    # 4e-12 V^2 at the LNA output over a signal gain of 100.5 is 19.9 nV
    figures = figures_of_a_known_lna(2e-12)
    assert figures["servo_uvrms"] == pytest.approx(math.sqrt(4e-12) / (100.5 * 200.0 / 201.0) * 1e6, rel=1e-9)
    assert figures["bias_uvrms"] ** 2 / figures["servo_uvrms"] ** 2 == pytest.approx(25.0, rel=1e-9)


def test_current_noise_run_outside_the_band_fails(tmp_path):
    path = tmp_path / "servo_noise.txt"
    frequency = np.linspace(300.0, 4000.0, 371)
    np.savetxt(path, np.column_stack([frequency, np.full(frequency.size, 1e-13)]))
    with pytest.raises(model.ModelError):
        model.read_current_noise(path, (frequency, np.full(frequency.size, 1e6)))


def test_biphasic_spike_depth():
    time = np.linspace(-2e-3, 4e-3, 60001)
    spike = model.biphasic_spike(time, 50e-6)
    assert spike.min() == pytest.approx(-50e-6, rel=1e-9)
    assert 0 < spike.max() < 50e-6
    assert time[np.argmin(spike)] < time[np.argmax(spike)]


def test_spike_through_a_flat_unbounded_response_keeps_its_peak():
    # every bin but DC passes, and the spike's two phases nearly cancel in area
    frequency = np.logspace(-3, 9, 25)
    peak = model.spike_peak(50e-6, frequency, np.full(frequency.size, 3.0 + 0j), band=(1e-3, 1e9))
    assert peak == pytest.approx(150e-6, rel=1e-3)


def test_snr_is_independent_of_the_channel_gain():
    frequency = np.logspace(0, 6, 121)
    response = 1 / (1 + 1j * frequency / 7e3)
    first = model.snr(50, frequency, 1000 * response, 3.0)
    assert model.snr(50, frequency, response, 3.0) == pytest.approx(first, rel=1e-9)
    assert model.snr(100, frequency, response, 3.0) == pytest.approx(2 * first, rel=1e-9)
    assert model.snr(50, frequency, response, 6.0) == pytest.approx(first / 2, rel=1e-9)
    # the band-limited spike keeps most, but not all, of its depth
    assert 50 / 3.0 * 0.5 < first < 50 / 3.0


def test_response_must_cover_the_band():
    frequency = np.logspace(3, 6, 31)
    with pytest.raises(ModelError):
        model.snr(50, frequency, np.ones(frequency.size, complex), 3.0)


# ------------------------------------------------------------------------------
#  Pair gate capacitance and term shares
# ------------------------------------------------------------------------------

def test_gate_penalty_of_equal_halves():
    # 2 pF against 16 pF raises the noise gain by 1/8 on either side
    networks = Networks(inp=16e-12, inn=16e-12)
    penalty = model.gate_penalty(2e-12, 2e-12, networks)
    assert penalty == pytest.approx(1.125 ** 2, rel=1e-12)
    assert model.gate_noise(4e-10, penalty) == pytest.approx(0.265625 * 4e-10, rel=1e-12)


def test_gate_penalty_keeps_each_gate_with_its_network():
    networks = Networks(inp=16e-12, inn=32e-12)
    assert model.gate_penalty(2e-12, 4e-12, networks) == pytest.approx(1.125 ** 2, rel=1e-12)
    assert model.gate_penalty(4e-12, 2e-12, networks) == pytest.approx((1.25 ** 2 + 1.0625 ** 2) / 2, rel=1e-12)


def test_no_gate_capacitance_adds_nothing():
    penalty = model.gate_penalty(0.0, 0.0, Networks(inp=16e-12, inn=16e-12))
    assert model.gate_noise(4e-10, penalty) == 0.0


def figures_of_a_known_lna(gate):
    pair = dict(width=480, length=2, current=1.5e-6, gm=30e-6, gmbs=8e-6, gamma=0.55, flicker=1e-12,
                toxe=4.23e-9, gate=gate)
    mirror = dict(width=150, length=2, current=1.5e-6, gm=40e-6, gmbs=7e-6, gamma=0.6, flicker=3e-12,
                  toxe=4.148e-9, gate=1e-12)
    devices = {"m1": Device(**pair), "m2": Device(**pair), "m3": Device(**mirror), "m4": Device(**mirror)}
    voltages = {"s3": 0.3, "s4": 0.3}
    loop = Loop(gain=200.0, pole1=80.0, pole2=400e3, zero=-350e3)
    gains = Gains(divider=0.91, noise=103.0, signal=100.5)
    networks = Networks(inp=16e-12, inn=16e-12)
    return model.evaluate(devices, voltages, loop, gains, networks, 1e-10, 4e-12, 27.0)


def test_gate_term_of_a_known_lna():
    plain = figures_of_a_known_lna(0.0)
    figures = figures_of_a_known_lna(2e-12)
    assert plain["gate_uvrms"] == 0.0
    assert figures["gate_penalty"] == pytest.approx(1.125 ** 2, rel=1e-12)
    first_stage = figures["thermal_uvrms"] ** 2 + figures["flicker_uvrms"] ** 2
    assert figures["gate_uvrms"] ** 2 == pytest.approx(0.265625 * first_stage, rel=1e-9)
    assert figures["thermal_uvrms"] == pytest.approx(plain["thermal_uvrms"], rel=1e-12)
    assert figures["bias_uvrms"] == pytest.approx(plain["bias_uvrms"], rel=1e-12)


def test_shares_sum_to_the_total():
    figures = figures_of_a_known_lna(2e-12)
    terms = ("thermal", "flicker", "gate", "bias", "servo")
    assert sum(figures[f"{term}_share"] for term in terms) == pytest.approx(1.0, rel=1e-12)
    assert sum(figures[f"{term}_uvrms"] ** 2 for term in terms) == pytest.approx(figures["model_uvrms"] ** 2, rel=1e-12)
    for term in terms:
        assert figures[f"{term}_share"] == pytest.approx((figures[f"{term}_uvrms"] / figures["model_uvrms"]) ** 2)
        assert 0 < figures[f"{term}_share"] < 1


# ------------------------------------------------------------------------------
#  Block-run readers
# ------------------------------------------------------------------------------

NETLIST = """\
* cells
.subckt posta_lna_ota inp inn out ib pre preb vdd vss
X1 tail inp x tail sky130_fd_pr__pfet_01v8_lvt w=20 l=2
X2 x inp tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=2
X3 d inn tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=2
X4 tail tail tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=2
X5 d d s3 vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=2
X6 s3 d d vss sky130_fd_pr__nfet_01v8_lvt
+ w=7.5 l=2
X7 x d s4 vss sky130_fd_pr__nfet_01v8_lvt w=15 l=2
.ends posta_lna_ota
"""


def test_first_stage_sums_fingers_and_skips_dummies():
    devices = model.first_stage(NETLIST)
    assert devices["m1"].width == pytest.approx(40.0)
    assert devices["m2"].width == pytest.approx(40.0)
    assert devices["m3"].width == pytest.approx(15.0)
    assert devices["m4"].width == pytest.approx(15.0)
    assert devices["m1"].length == pytest.approx(2.0)


def test_first_stage_without_a_mirror_device_fails():
    broken = "\n".join(line for line in NETLIST.splitlines() if not line.startswith("X7"))
    with pytest.raises(ModelError, match="m4"):
        model.first_stage(broken)


def test_first_stage_without_the_subcircuit_fails():
    with pytest.raises(ModelError):
        model.first_stage(NETLIST.replace("posta_lna_ota", "posta_other"))


def test_garbled_and_missing_log_lines_fail():
    assert model.read_lines("OP tail 1.23\nOP x 0.66\n", "OP") == {"tail": 1.23, "x": 0.66}
    with pytest.raises(ModelError):
        model.read_lines("OP tail 1.2.3\n", "OP")
    with pytest.raises(ModelError):
        model.read_lines("OP tail nan\n", "OP")
    with pytest.raises(ModelError, match="x"):
        model.require({"tail": 1.0}, ["tail", "x"], "operating point")


def write_noise(path, frequency, thermal, flicker):
    np.savetxt(path, np.column_stack([frequency, thermal, frequency, flicker]))


def test_device_noise_of_a_known_spectrum(tmp_path):
    frequency = np.linspace(300.0, 5000.0, 471)
    write_noise(tmp_path / "noise.txt", frequency, np.full(frequency.size, 2e-12), np.sqrt(1e-20 / frequency))
    thermal, flicker = model.read_device_noise(tmp_path / "noise.txt")
    assert thermal == pytest.approx(4e-24, rel=1e-12)
    assert flicker == pytest.approx(1e-20 * math.log(5000 / 300), rel=1e-4)


def test_device_noise_short_of_the_band_fails(tmp_path):
    frequency = np.linspace(300.0, 4755.0, 400)
    write_noise(tmp_path / "noise.txt", frequency, np.ones(frequency.size), np.ones(frequency.size))
    with pytest.raises(ModelError):
        model.read_device_noise(tmp_path / "noise.txt")


def test_missing_or_garbled_runs_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        model.read_device_noise(tmp_path / "absent.txt")
    (tmp_path / "garbled.txt").write_text("300 1e-12 300\n310 x 310 1e-12\n")
    with pytest.raises(measure.MeasureError):
        model.read_device_noise(tmp_path / "garbled.txt")
    with pytest.raises(measure.MeasureError):
        model.read_gains(tmp_path / "absent.txt", tmp_path / "absent.txt")


def write_columns(path, frequency, *vectors):
    np.savetxt(path, np.column_stack([column for vector in vectors for column in (frequency, vector)]))


def write_loop(folder, frequency, loop_gain):
    # Tian's vectors reduced to den = vx_v, so that T = den / (1 - den)
    den = loop_gain / (1 + loop_gain)
    zero = np.zeros(frequency.size)
    write_columns(folder / "tian.txt", frequency, den, zero, zero, zero)


def test_networks_of_known_capacitances(tmp_path):
    frequency = np.logspace(0, 5, 101)
    write_loop(tmp_path, frequency, np.full(frequency.size, 99.0))
    omega = 2 * np.pi * frequency
    # Cf 0.157 pF through a loop of 99, inp 16.6 pF on its own
    write_columns(tmp_path / "networks.txt", frequency, 1 / (omega * 16.6e-12), 0.99 / (omega * 0.157e-12))
    networks = model.read_networks(tmp_path / "tian.txt", tmp_path / "networks.txt", Gains(0.91, 103.0, 100.5))
    assert networks.inp == pytest.approx(16.6e-12, rel=1e-9)
    assert networks.inn == pytest.approx(103.0 * 0.157e-12, rel=1e-9)


def test_networks_of_other_runs_fail(tmp_path):
    frequency = np.logspace(0, 5, 101)
    write_loop(tmp_path, frequency, np.full(frequency.size, 99.0))
    write_columns(tmp_path / "networks.txt", frequency[:-1], np.ones(100), np.ones(100))
    gains = Gains(0.91, 103.0, 100.5)
    with pytest.raises(ModelError):
        model.read_networks(tmp_path / "tian.txt", tmp_path / "networks.txt", gains)
    with pytest.raises(measure.MeasureError):
        model.read_networks(tmp_path / "tian.txt", tmp_path / "absent.txt", gains)
    (tmp_path / "garbled.txt").write_text("1 2 1\n")
    with pytest.raises(measure.MeasureError):
        model.read_networks(tmp_path / "tian.txt", tmp_path / "garbled.txt", gains)


def test_gate_wiring_from_the_extracted_netlist():
    wired = NETLIST.replace(".ends posta_lna_ota", "Cw1 inp tail 5.5e-14\nCw2 tail inn 62f\nCw3 inp x 3e-14\n"
                                                   "C4 inn tail 1e-15\n.ends posta_lna_ota")
    wiring = model.gate_wiring(wired)
    assert wiring["m1"] == pytest.approx(55e-15, rel=1e-12)
    assert wiring["m2"] == pytest.approx(63e-15, rel=1e-12)
    assert model.gate_wiring(NETLIST) == {"m1": 0.0, "m2": 0.0}
    with pytest.raises(ModelError):
        model.gate_wiring(NETLIST.replace(".ends posta_lna_ota", "Cw1 inp tail 5.5x-14\n.ends posta_lna_ota"))


def test_toxe_must_be_read_for_every_device():
    log = " toxe 4.23e-09\n toxe 4.148e-09\n"
    assert model.read_toxe(log, ["m1", "m3"]) == {"m1": 4.23e-9, "m3": 4.148e-9}
    with pytest.raises(ModelError):
        model.read_toxe(log, ["m1", "m2", "m3"])


def test_main_fails_without_its_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert model.main() != 0


def test_main_fails_on_a_netlist_without_the_lna(tmp_path, monkeypatch):
    (tmp_path / "cells.spice").write_text("* no cells\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert model.main() == 1
