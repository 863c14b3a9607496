# ==============================================================================
#  test_runs.py    Printed results of signoff sim runs
# ==============================================================================

import subprocess

import pytest

from posta import runs

MET = """\
stab_lna ss_cold_rclow: pm_deg=86.804, fc_hz=16744, a0_db=65.846
row pm_lna, met on the schematic: 86.8044 deg (at least 45) at ss_cold_rclow
note: an operating point converged only by ngspice's transient fallback, so a node may float or be unsettled
Not a sign-off. Schematic of posta_bias; runs in build/x/spec
"""

UNMEASURED = """\
sweep_spike ss_cold_rclow: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see run.log
row f_low_spike, not measured: 1 of 1 runs gave no value: at ss_cold_rclow, ngspice: Error: Transient op failed
"""

MISSED = """\
ac_field fs_hot_rclow: gain_db=40.1, f_low_hz=5.28
row f_low_field, missed on the schematic: 5.28 Hz (at most 2) at fs_hot_rclow
"""


CUT = """\
model tt: model_uvrms=2.77, gate_penalty=1.25 and 2 more
row model_agree, met on the schematic: 0.33 dB (at most 1.5) at tt
"""


def test_line_cut_short_is_completed_from_the_log(tmp_path):
    log = tmp_path / "spec" / "model" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("model_uvrms = 2.77\ngate_penalty = 1.25\nagree_db = 0.33\nsnr_50uv = 18.2\n")
    figures, rows, _, error = runs.parse_output(CUT, "model", "tt", tmp_path)
    assert error == ""
    assert figures == {"model_uvrms": 2.77, "gate_penalty": 1.25, "agree_db": 0.33, "snr_50uv": 18.2}
    assert rows[0].value == 0.33


def test_line_cut_short_without_its_log_fails(tmp_path):
    _, _, _, error = runs.parse_output(CUT, "model", "tt", tmp_path)
    assert "cut" in error
    _, _, _, error = runs.parse_output(CUT, "model", "tt")
    assert "cut" in error
    log = tmp_path / "spec" / "model" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("agree_db = 0.33\n")
    _, _, _, error = runs.parse_output(CUT, "model", "tt", tmp_path)
    assert "cut" in error


def test_figures_rows_and_notes():
    figures, rows, notes, error = runs.parse_output(MET, "stab_lna", "ss_cold_rclow")
    assert error == ""
    assert figures == {"pm_deg": 86.804, "fc_hz": 16744.0, "a0_db": 65.846}
    assert rows == [runs.Row("pm_lna", "met", 86.8044, "deg", "at least 45")]
    assert len(notes) == 1 and "transient fallback" in notes[0]


def test_missed_row_fails_the_run():
    figures, rows, _, error = runs.parse_output(MISSED, "ac_field", "fs_hot_rclow")
    assert figures["f_low_hz"] == 5.28 and error == ""
    assert rows[0].status.startswith("missed")
    run = runs.Run("t", "ac_field", "fs_hot_rclow", 1, figures, rows)
    assert run.failed


SWEPT = """\
field_hot ff_hot t_reset=25m: lna_shift_mv=96.858, field_thd_pct=2.9621
row field_swing_peak, missed on the schematic: 2.96208 % (at most 1) at ff_hot t_reset=25m
"""


def test_parameter_suffix_of_a_swept_run():
    figures, rows, _, error = runs.parse_output(SWEPT, "field_hot", "ff_hot")
    assert error == ""
    assert figures == {"lna_shift_mv": 96.858, "field_thd_pct": 2.9621}
    assert rows == [runs.Row("field_swing_peak", "missed on the schematic", 2.96208, "%", "at most 1")]


def test_ngspice_error_is_kept():
    figures, rows, _, error = runs.parse_output(UNMEASURED, "sweep_spike", "ss_cold_rclow")
    assert figures == {}
    assert error.startswith("ngspice: Error: Transient op failed")
    assert rows[0].status == "not measured" and rows[0].value is None


@pytest.mark.parametrize("text", ["", "garbage\n", MET.replace("ss_cold_rclow:", "tt:", 1)])
def test_missing_or_other_result_line_is_an_error(text):
    figures, _, _, error = runs.parse_output(text, "stab_lna", "ss_cold_rclow")
    assert figures == {} and error


def test_log_marks(tmp_path):
    log = tmp_path / "spec" / "sweep_spike" / "ss_cold_rclow" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("Note: Transient op started\nError: Transient op failed, timestep too small\n")
    assert runs.log_notes(tmp_path) == ["operating point by the transient fallback", "timestep too small"]
    log.write_text("Note: Starting source stepping\nNote: Source stepping completed\n")
    assert runs.log_notes(tmp_path) == []


def test_load_without_a_run_fails(tmp_path):
    run = runs.load("ss_cold_rclow/ac_field", "ac_field", "ss_cold_rclow", tmp_path)
    assert run.failed and run.error == "not run"


def test_load_reads_a_kept_run(tmp_path):
    folder = tmp_path / "fs_hot_rclow" / "ac_field"
    folder.mkdir(parents=True)
    (folder / "sim.out").write_text(MISSED)
    (folder / "sim.err").write_text("")
    (folder / "sim.code").write_text("1\n")
    run = runs.load("fs_hot_rclow/ac_field", "ac_field", "fs_hot_rclow", tmp_path)
    assert run.code == 1 and run.figures["gain_db"] == 40.1 and run.failed


def test_simulate_picks_schematic_or_layout(tmp_path, monkeypatch):
    commands = []

    def fake_run(command, capture_output, text):
        commands.append(command)
        return subprocess.CompletedProcess(command, 0, "", "")

    monkeypatch.setattr(runs.subprocess, "run", fake_run)
    runs.simulate("c.toml", "a", "ac_field", "tt", tmp_path)
    runs.simulate("c.toml", "b", "ac_field", "tt", tmp_path, schematic=False)
    assert "--schematic" in commands[0]
    assert "--schematic" not in commands[1]
