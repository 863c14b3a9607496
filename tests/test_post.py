# ==============================================================================
#  test_post.py    Bench figures from synthetic ngspice data
# ==============================================================================

import numpy as np
import pytest

from posta import measure, post

VDD = 1.8


def clock(time):
    return np.where((time % 50e-6) < 25e-6, VDD, 0.0)


def write_columns(path, time, vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns))


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return tmp_path


def figures(capsys):
    result = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        result[name] = float(value)
    return result


def test_tone_spike_gain_and_thd(folder, capsys):
    time = np.arange(0, 10e-3, 0.5e-6)
    source = 250e-6 * np.sin(2 * np.pi * 1e3 * time)
    held = 0.9 - 1000 * source + 0.25 * 0.01 * np.sin(2 * np.pi * 3e3 * time)
    write_columns(folder / "tran.txt", time, [clock(time), held, source])
    assert post.main(["post", "tone_spike"]) == 0
    result = figures(capsys)
    assert result["gain_db"] == pytest.approx(60.0, abs=0.01)
    assert result["thd_pct"] == pytest.approx(1.0, rel=0.02)


def channel_modes_data(time, ready=16.65e-3):
    """Spike valid before the change at 6.125 ms, field valid at ready, 40 dB
    for one tone period from then on and other gains around it."""
    source = 2.5e-3 * np.sin(2 * np.pi * 40 * time)
    mode = np.where(time < 6.125e-3, VDD, 0.0)
    valid = np.where(((time >= 5e-3) & (time < 6.25e-3)) | (time >= ready), VDD, 0.0)
    gain = np.where(time < ready, 10.0, np.where(time < ready + 25e-3, 100.0, 50.0))
    held = 0.9 - gain * source
    return [clock(time), held, source, mode, valid]


def test_channel_modes_field_gain_over_one_period_after_valid(folder, capsys):
    time = np.arange(0, 60e-3, 2e-6)
    write_columns(folder / "tran.txt", time, channel_modes_data(time))
    assert post.main(["post", "channel_modes"]) == 0
    result = figures(capsys)
    assert result["change_ms"] == pytest.approx(6.125, abs=0.01)
    assert result["valid_ms"] == pytest.approx(16.65 - 6.125, abs=0.01)
    assert result["field_gain_db"] == pytest.approx(40.0, abs=0.01)
    assert result["field_thd_pct"] < 0.01


def test_channel_modes_reads_a_later_valid(folder, capsys):
    time = np.arange(0, 60e-3, 2e-6)
    write_columns(folder / "tran.txt", time, channel_modes_data(time, ready=20e-3))
    assert post.main(["post", "channel_modes"]) == 0
    result = figures(capsys)
    assert result["valid_ms"] == pytest.approx(20 - 6.125, abs=0.01)
    assert result["field_gain_db"] == pytest.approx(40.0, abs=0.01)


@pytest.mark.parametrize("column, value", [(3, VDD), (4, 0.0)])
def test_channel_modes_without_a_change_or_valid_fails(folder, capsys, column, value):
    time = np.arange(0, 60e-3, 2e-6)
    vectors = channel_modes_data(time)
    vectors[column] = np.where(time >= 5.5e-3, value, vectors[column])
    write_columns(folder / "tran.txt", time, vectors)
    assert post.main(["post", "channel_modes"]) == 1


def test_channel_modes_short_of_a_period_fails(folder, capsys):
    time = np.arange(0, 41e-3, 2e-6)
    write_columns(folder / "tran.txt", time, channel_modes_data(time))
    assert post.main(["post", "channel_modes"]) == 1


def channel_data(time, ready=6.6e-3, settled=5.33e-3):
    """Power-up with a 60 dB tone that holds an offset until settled, the
    LNA reset released at 3.4 ms and the supply current stepping at 10 ms."""
    source = 250e-6 * np.sin(2 * np.pi * 1e3 * time)
    held = 0.9 - 1000 * source + np.where(time < settled, 0.05, 0.0)
    reset = np.where((time > 10e-9) & (time < 3.4e-3), VDD, 0.0)
    difference = np.where(time < 3.4e-3, 0.0, -0.5e-3 - 2.0 * (time - 3.4e-3))
    valid = np.where(time >= ready, VDD, 0.0)
    current = np.where(time < 10e-3, -20e-6, -8.6e-6)
    return [clock(time), held, source, reset, difference, valid], current


def run_channel(folder, capsys, **kwargs):
    time = np.arange(0, 15e-3, 1e-6)
    vectors, current = channel_data(time, **kwargs)
    write_columns(folder / "tran.txt", time, vectors)
    write_columns(folder / "supply.txt", time, [current])
    code = post.main(["post", "channel"])
    return code, figures(capsys) if code == 0 else None


def test_channel_figures(folder, capsys):
    code, result = run_channel(folder, capsys)
    assert code == 0
    assert result["valid_ms"] == pytest.approx(6.6, abs=1e-3)
    assert result["gain_db"] == pytest.approx(60.0, abs=0.01)
    assert result["lna_release_mv"] == pytest.approx(0.7, abs=2e-3)
    assert result["p_uw"] == pytest.approx(1.8 * 8.6, rel=1e-3)


@pytest.mark.parametrize("ready, settled, startup", [(6.6e-3, 5.33e-3, 6.625e-3), (6.6e-3, 8.0e-3, 8.025e-3)])
def test_channel_startup_waits_for_valid_and_the_output(folder, capsys, ready, settled, startup):
    code, result = run_channel(folder, capsys, ready=ready, settled=settled)
    assert code == 0
    assert result["startup_ms"] == pytest.approx(1e3 * startup, abs=1e-3)


def test_channel_valid_late_or_never_fails(folder, capsys):
    assert run_channel(folder, capsys, ready=12e-3)[0] == 1
    assert run_channel(folder, capsys, ready=20e-3)[0] == 1


def test_channel_valid_falling_again_fails(folder, capsys):
    time = np.arange(0, 15e-3, 1e-6)
    vectors, current = channel_data(time)
    vectors[5] = np.where((time >= 6.6e-3) & ((time < 8e-3) | (time >= 9e-3)), VDD, 0.0)
    write_columns(folder / "tran.txt", time, vectors)
    write_columns(folder / "supply.txt", time, [current])
    assert post.main(["post", "channel"]) == 1


def test_channel_without_supply_fails(folder, capsys):
    time = np.arange(0, 15e-3, 1e-6)
    vectors, _ = channel_data(time)
    write_columns(folder / "tran.txt", time, vectors)
    assert post.main(["post", "channel"]) == 1


def test_sweep_spike_corner(folder, capsys):
    time = np.arange(0, 15e-3, 1e-6)
    source = np.zeros_like(time)
    held = np.full_like(time, 0.9)
    for k, frequency in enumerate(post.MULTITONE_HZ):
        ratio = frequency / 280.0
        gain = 1000 * ratio / np.sqrt(1 + ratio ** 2)
        phase = np.pi * (k + 1) ** 2 / 30
        source += 20e-6 * np.sin(2 * np.pi * frequency * time + phase)
        held += gain * 20e-6 * np.sin(2 * np.pi * frequency * time + phase + np.arctan(1 / ratio))
    write_columns(folder / "tran.txt", time, [clock(time), held, source])
    assert post.main(["post", "sweep_spike"]) == 0
    result = figures(capsys)
    assert result["f_low_hz"] == pytest.approx(280.0, rel=0.03)


def test_lna_swing_peak_and_thd(folder, capsys):
    time = np.arange(0, 21.2e-3, 2e-6)
    vcm = np.full_like(time, 0.81)
    tone = 0.5 * np.sin(2 * np.pi * 500 * time)
    lna = vcm + 0.02 + tone + 0.004 * np.sin(2 * np.pi * 1500 * time) - 0.003 * np.cos(2 * np.pi * 1000 * time)
    write_columns(folder / "swing.txt", time, [lna, vcm, 5.2e-3 * np.sin(2 * np.pi * 500 * time)])
    assert post.main(["post", "lna_swing"]) == 0
    result = figures(capsys)
    assert result["swing_peak_mv"] == pytest.approx(500.0, rel=1e-3)
    assert result["swing_shift_mv"] == pytest.approx(20.0, abs=0.1)
    assert result["swing_thd_pct"] == pytest.approx(1.0, rel=0.01)


def test_lna_swing_clipped_top_reads_high(folder, capsys):
    time = np.arange(0, 21.2e-3, 2e-6)
    vcm = np.full_like(time, 0.81)
    lna = vcm + np.minimum(0.5 * np.sin(2 * np.pi * 500 * time), 0.35)
    write_columns(folder / "swing.txt", time, [lna, vcm, np.zeros_like(time)])
    assert post.main(["post", "lna_swing"]) == 0
    assert figures(capsys)["swing_thd_pct"] > 3


def write_field(folder, lna_ramp, out_ramp, third=0.0):
    time = np.arange(0, 0.4, 1e-4)
    vcm = np.full_like(time, 0.9)
    phase = 2 * np.pi * 10 * time
    lna = vcm + 0.012 + 0.25 * np.sin(phase) + lna_ramp * time
    out = vcm + 0.25 * np.sin(phase) + third * 0.25 * np.sin(3 * phase) + out_ramp * time
    write_columns(folder / "levels.txt", time, [lna, out, vcm, 2.5e-3 * np.sin(phase)])


def test_field_hot_reads_a_drifting_tone_clean(folder, capsys):
    write_field(folder, -0.25, 0.25)
    assert post.main(["post", "field_hot"]) == 0
    result = figures(capsys)
    assert result["field_thd_pct"] == pytest.approx(0.0, abs=1e-3)
    assert result["field_thd_raw_pct"] > 2
    assert result["field_gain_db"] == pytest.approx(40.0, abs=0.01)
    assert result["lna_drift_mv_s"] == pytest.approx(-250.0, rel=1e-4)
    assert result["lna_shift_mv"] == pytest.approx(12.0 - 0.25 * 300, rel=1e-3)
    assert result["lna_center_mv"] == pytest.approx(63.0, rel=1e-3)


def test_field_hot_reads_third_harmonic_over_drift(folder, capsys):
    write_field(folder, 0.1, -0.25, third=0.01)
    assert post.main(["post", "field_hot"]) == 0
    result = figures(capsys)
    assert result["field_thd_pct"] == pytest.approx(1.0, rel=1e-3)
    assert result["lna_drift_mv_s"] == pytest.approx(100.0, rel=1e-4)
    assert result["lna_center_mv"] == pytest.approx(42.0, rel=1e-3)


def test_field_hot_short_or_missing_record_fails(folder):
    assert post.main(["post", "field_hot"]) == 1
    time = np.array([0.0, 1e-4, 2e-4])
    write_columns(folder / "levels.txt", time, [time, time, time, time])
    assert post.main(["post", "field_hot"]) == 1


def test_lna_swing_missing_file_fails(folder):
    assert post.main(["post", "lna_swing"]) == 1


def tian_columns(frequency, loop):
    """Tian's two runs of a known loop gain, driver behind 1 kOhm into 10 kOhm."""
    source, load = 1e3, 1e4
    runs = [[], [], [], []]
    for g in loop * (source + load) / load:
        a = np.array([[1 / source, g / source, 1], [1, -1, 0], [0, 1 / load, -1]], complex)
        for offset, excitation in ((0, [0, 1, 0]), (2, [1, 0, 0])):
            x, _, i = np.linalg.solve(a, np.array(excitation, complex))
            runs[offset].append(x)
            runs[offset + 1].append(i)
    return [np.array(run) for run in runs]


def write_tian(path, frequency, loop):
    columns = []
    for vector in tian_columns(frequency, loop):
        columns += [frequency, vector.real, vector.imag]
    np.savetxt(path, np.column_stack(columns))


def write_stab_lna(folder, servo):
    frequency = np.logspace(-7, 8, 151)
    main = 1e5 / ((1 + 1j * frequency / 0.2) * (1 + 1j * frequency / 5e5))
    for loop in ("main", "rst", "pre"):
        write_tian(folder / f"tian_{loop}.txt", frequency, main)
    for state, loop in servo.items():
        write_tian(folder / f"tian_sv{state}.txt", frequency, loop(frequency))


def integrator(dc, pole, second=1e4):
    return lambda f: dc / ((1 + 1j * f / pole) * (1 + 1j * f / second))


def test_stab_lna_servo_margin_and_a_loop_under_one(folder, capsys):
    # 1e4 with a pole at 1e-4 Hz crosses one near 1 Hz with 90 degrees less
    # atan(1/10), a loop of 0.1 never reaches one
    write_stab_lna(folder, {"": integrator(1e4, 1e-4, 10.0), "_rst": integrator(0.1, 1.0),
                            "_pre": integrator(0.01, 1.0)})
    post.BENCHES["stab_lna"](folder)
    result = figures(capsys)
    assert result["fc_sv_hz"] == pytest.approx(0.995, rel=0.02)
    assert result["pm_sv_deg"] == pytest.approx(90 - np.degrees(np.arctan(0.1)), abs=1.0)
    assert result["sv_rst_peak_db"] == pytest.approx(-20.0, abs=0.05)
    assert result["sv_pre_peak_db"] == pytest.approx(-40.0, abs=0.05)
    assert "pm_sv_rst_deg" not in result and "pm_sv_pre_deg" not in result
    assert result["pm_deg"] > 0


def test_stab_lna_servo_loop_with_little_margin(folder, capsys):
    # the second pole at the crossover leaves 45 degrees
    write_stab_lna(folder, {"": integrator(1e4, 1e-4, 1.0), "_rst": integrator(0.1, 1.0),
                            "_pre": integrator(0.1, 1.0)})
    post.BENCHES["stab_lna"](folder)
    result = figures(capsys)
    assert 40 < result["pm_sv_deg"] < 55


def test_stab_lna_without_the_servo_run_fails(folder):
    write_stab_lna(folder, {"": integrator(1e4, 1e-4, 10.0), "_rst": integrator(0.1, 1.0)})
    with pytest.raises(measure.MeasureError):
        post.BENCHES["stab_lna"](folder)


def field_ac(frequency, peak=None):
    """40 dB from 0.5 Hz to 150 Hz and a second pole at 600 Hz, with a
    resonance at 10 kHz of the given height in dB if any."""
    s = 1j * frequency
    band = 100 * (s / 0.5) / (1 + s / 0.5) / ((1 + s / 150) * (1 + s / 600))
    if peak is None:
        return band
    ratio = frequency / 10e3
    return band + 10 ** (peak / 20) * (1j * ratio / 5) / (1 - ratio ** 2 + 1j * ratio / 5)


def write_ac(folder, frequency, response):
    np.savetxt(folder / "ac.txt", np.column_stack([frequency, response.real, response.imag]))


def test_ac_field_stopband_falling(folder, capsys):
    frequency = np.logspace(-3, 5, 401)
    write_ac(folder, frequency, field_ac(frequency))
    assert post.main(["post", "ac_field"]) == 0
    result = figures(capsys)
    assert result["gain_db"] == pytest.approx(40.0, abs=0.05)
    assert result["f_high_hz"] == pytest.approx(144.0, rel=0.03)
    assert result["gain_5k_db"] == pytest.approx(-8.96, abs=0.05)
    assert result["gain_10k_db"] == pytest.approx(-20.92, abs=0.05)
    assert result["gain_stop_db"] == result["gain_5k_db"]


def test_ac_field_stopband_rising_to_a_resonance(folder, capsys):
    frequency = np.logspace(-3, 5, 401)
    write_ac(folder, frequency, field_ac(frequency, peak=6))
    expected = [20 * np.log10(abs(field_ac(np.array(point), peak=6))) for point in (5e3, 10e3)]
    assert expected[1] > expected[0] + 3
    assert post.main(["post", "ac_field"]) == 0
    result = figures(capsys)
    assert result["gain_5k_db"] == pytest.approx(expected[0], abs=0.05)
    assert result["gain_10k_db"] == pytest.approx(expected[1], abs=0.05)
    assert result["gain_stop_db"] == result["gain_10k_db"]


def test_ac_field_sweep_short_of_10k_fails(folder, capsys):
    frequency = np.logspace(-3, np.log10(8e3), 361)
    write_ac(folder, frequency, field_ac(frequency))
    assert post.main(["post", "ac_field"]) == 1


def test_ac_field_missing_sweep_fails(folder):
    assert post.main(["post", "ac_field"]) == 1


def test_missing_file_fails(folder, capsys):
    assert post.main(["post", "tone_spike"]) == 1


def test_garbled_file_fails(folder, capsys):
    (folder / "tran.txt").write_text("0 1 0 0.9\n1e-6 x 1e-6 0.9\n")
    assert post.main(["post", "tone_spike"]) == 1


def test_unknown_bench_fails(folder):
    assert post.main(["post", "nothing"]) == 2


def modes_spike_data(time, sign=1.0):
    ready = 35.2e-3
    change = 32.0e-3
    vcm = np.full_like(time, 0.9)
    tone = 0.1 * np.sin(2 * np.pi * 40 * time)
    transient = np.where(time >= ready, sign * 0.05 * np.exp(-(time - ready) / 1e-3), 0.0)
    out = vcm + tone + transient
    valid = np.where(time >= ready, VDD, 0.0)
    reset = np.where((time < 3.3e-3) | ((time >= change) & (time < change + 0.8e-3)), VDD, 0.0)
    return [clock(time), out, vcm, valid, reset]


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_modes_spike_counts_cycles_off(folder, capsys, sign):
    time = np.arange(0, 75e-3, 1e-6)
    write_columns(folder / "tran.txt", time, modes_spike_data(time, sign))
    assert post.main(["post", "modes_spike"]) == 0
    result = figures(capsys)
    assert result["valid_ms"] == pytest.approx(3.2, abs=0.01)
    # 0.05 exp(-t / 1 ms) is above 10 mV for 1.61 ms, the first 32 samples
    assert result["off_cycles"] == 32
    edges = 35.2e-3 + 25e-6 + 50e-6 * np.arange(790)
    relative = 0.1 * np.sin(2 * np.pi * 40 * edges) + sign * 0.05 * np.exp(-(edges - 35.2e-3) / 1e-3)
    assert result["worst_mv"] == pytest.approx(1e3 * np.max(np.abs(relative)), rel=1e-3)
    # the tone between the change and valid, 0.1 V at 40 Hz from 32 ms
    assert result["worst_change_mv"] == pytest.approx(100 * np.sin(2 * np.pi * 40 * 32e-3), rel=1e-3)


def test_modes_spike_without_valid_fails(folder, capsys):
    time = np.arange(0, 75e-3, 1e-6)
    vectors = modes_spike_data(time)
    vectors[3] = np.zeros_like(time)
    write_columns(folder / "tran.txt", time, vectors)
    assert post.main(["post", "modes_spike"]) == 1


def ctrl_bits(spike_park=0, wait=64):
    """One boolean a cycle for each controller pin, in the expected sequence."""
    cycles = 700
    bits = {name: np.zeros(cycles, bool) for name in post.CTRL_PINS}
    bits["rst_n"][2:] = True
    bits["rst_pre"][:2 + 34] = True
    bits["rst_lna"][:2 + 66] = True
    bits["rst_bpf"][:68] = True
    bits["park"][:68] = True
    bits["valid"][68 + wait:140] = True
    bits["mode"][:] = True
    bits["mode"][140:400] = False
    bits["mode_sync"][:] = True
    bits["mode_sync"][143:403] = False
    bits["rst_bpf"][143:159] = True
    bits["park"][143:159] = True
    bits["valid"][159 + 192:400] = True
    bits["rst_bpf"][403:419] = True
    bits["park"][403:403 + spike_park] = True
    bits["valid"][419 + 64:] = True
    return bits


def test_ctrl_phases_of_the_expected_sequence():
    phases = post.ctrl_phases(ctrl_bits())
    assert phases == post.CTRL_EXPECTED


def test_ctrl_phases_catch_a_parked_spike_change_and_a_short_wait():
    assert post.ctrl_phases(ctrl_bits(spike_park=16))["spike_park_cycles"] == 16
    assert post.ctrl_phases(ctrl_bits(wait=63))["powerup_wait_cycles"] == 63


def test_ctrl_phases_without_a_change_fail():
    bits = ctrl_bits()
    bits["mode"][:] = True
    with pytest.raises(post.measure.MeasureError):
        post.ctrl_phases(bits)


def test_ctrl_cells_counts_errors(folder, capsys):
    bits = ctrl_bits(spike_park=16)
    time = np.arange(0, 700 * 50e-6, 1e-6)
    index = np.minimum((time // 50e-6).astype(int), 699)
    pins = [np.where(bits[name][index], VDD, 0.0) for name in post.CTRL_PINS]
    # pins change at the rising edge, and the clock falls mid-cycle
    write_columns(folder / "ctrl.txt", time, [clock(time), *pins])
    assert post.main(["post", "ctrl_cells"]) == 0
    result = figures(capsys)
    assert result["spike_park_cycles"] == 16
    assert result["sequence_errors"] == 1


def write_ctrl(folder, bits, cycles):
    time = np.arange(0, cycles * 50e-6, 1e-6)
    index = np.minimum((time // 50e-6).astype(int), cycles - 1)
    pins = [np.where(bits[name][index], VDD, 0.0) for name in post.CTRL_PINS]
    write_columns(folder / "ctrl.txt", time, [clock(time), *pins])


def test_ctrl_powerup_of_the_expected_sequence(folder, capsys):
    write_ctrl(folder, ctrl_bits(), 72)
    assert post.main(["post", "ctrl_powerup"]) == 0
    result = figures(capsys)
    assert result["preset_cycles"] == 34
    assert result["settle_cycles"] == 32
    assert result["restarts"] == 0
    assert result["powerup_errors"] == 0


def test_ctrl_powerup_counts_a_restart_and_a_late_release(folder, capsys):
    bits = ctrl_bits()
    bits["rst_pre"][:2 + 51] = True
    bits["rst_pre"][60:64] = True
    write_ctrl(folder, bits, 72)
    assert post.main(["post", "ctrl_powerup"]) == 0
    result = figures(capsys)
    assert result["preset_cycles"] == 51
    assert result["restarts"] == 1
    assert result["powerup_errors"] == 3


def test_ctrl_powerup_without_a_release_fails(folder):
    bits = ctrl_bits()
    bits["rst_lna"][:] = True
    write_ctrl(folder, bits, 72)
    assert post.main(["post", "ctrl_powerup"]) == 1
    (folder / "ctrl.txt").write_text("0 1.8 0\n")
    assert post.main(["post", "ctrl_powerup"]) == 1
