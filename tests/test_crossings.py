# ==============================================================================
#  test_crossings.py    Crossing tables against the rows' limits
# ==============================================================================

import pytest

from posta import crossings, runs

ROWS = [
    {"name": "f_low_field", "figure": "ac_field.f_low_hz", "max": 2},
    {"name": "gain_field", "figure": "ac_field.gain_db", "min": 38, "max": 42},
    {"name": "noise_spike", "figure": "noise_spike.vn_uvrms", "max": 7},
    {"name": "noise_spike_stretch", "figure": "noise_spike.vn_uvrms", "max": 4, "stretch": True},
    {"name": "power", "figure": "channel.p_uw", "max": 24, "corners": ["tt"]},
    {"name": "gain_spike_mc", "figure": "tone_spike.gain_db", "min": 58, "samples": 10},
]


def run_of(bench, figures, rows=(), notes=(), error=""):
    return runs.Run("t", bench, "fs_hot_rclow", 0, dict(figures), list(rows), list(notes), error)


def test_judge_both_limits():
    row = ROWS[1]
    assert crossings.judge(40.0, row) == "met"
    assert crossings.judge(37.9, row) == "missed"
    assert crossings.judge(42.1, row) == "missed"
    assert crossings.judge(None, row) == "not measured"
    with pytest.raises(ValueError):
        crossings.judge(1.0, {"name": "bare"})


def test_signoff_verdict_stands_and_failure_is_marked():
    run = run_of("ac_field", {"f_low_hz": 5.28, "gain_db": 40.1},
                 [runs.Row("f_low_field", "missed on the schematic", 5.28, "Hz", "at most 2")])
    found = {figure: status for figure, _, _, status in crossings.entries(run, ROWS)}
    assert found["f_low_hz"].startswith("FAIL")
    assert found["gain_db"] == "met"


def test_stretch_miss_is_not_a_failure():
    run = run_of("noise_spike", {"vn_uvrms": 5.0})
    (entry,) = crossings.entries(run, ROWS)
    assert entry[3] == "met; stretch missed"
    assert not crossings.failed(entry[3])


def test_row_of_other_corners_compared_and_marked():
    (entry,) = crossings.entries(run_of("channel", {"p_uw": 30.0}), ROWS)
    assert crossings.failed(entry[3]) and "held at tt" in entry[3]


def test_mismatch_rows_left_out():
    (entry,) = crossings.entries(run_of("tone_spike", {"gain_db": 50.0}), ROWS)
    assert entry[2:] == ("", "no row")


def test_run_error_and_unmeasured_row_fail():
    (entry,) = crossings.entries(run_of("sweep_spike", {}, error="ngspice: Error: timestep too small"), ROWS)
    assert crossings.failed(entry[3])
    run = run_of("ac_field", {"gain_db": 40.0}, [runs.Row("f_low_field", "not measured", None, "", "no value")])
    statuses = [e[3] for e in crossings.entries(run, ROWS)]
    assert any(crossings.failed(status) for status in statuses)


def test_matrix_marks_failures_and_missing_runs():
    good = run_of("ac_field", {"f_low_hz": 0.5})
    bad = runs.Run("t", "ac_field", "sf_cold_rclow", 0, {"f_low_hz": 3.0})
    header, body = crossings.matrix([good, bad], ROWS, ["fs_hot_rclow", "sf_cold_rclow", "sf_hot_rclow"], ["ac_field"])
    assert header == ["Figure", "Limit", "fs_hot_rclow", "sf_cold_rclow", "sf_hot_rclow"]
    assert body == [["ac_field.f_low_hz", "<= 2", "0.5", "3 FAIL", "not run FAIL"]]


def test_matrix_marks_a_run_error_on_its_bench():
    good = run_of("sweep_spike", {"f_low_hz": 290.0, "gain_peak_db": 60.5})
    bad = runs.Run("t", "sweep_spike", "sf_cold_rclow", 1, error="ngspice: Error: timestep too small")
    rows = ROWS + [{"name": "f_low_spike", "figure": "sweep_spike.f_low_hz", "min": 150, "max": 400}]
    _, body = crossings.matrix([good, bad], rows, ["fs_hot_rclow", "sf_cold_rclow"], ["sweep_spike"])
    assert body == [["sweep_spike.f_low_hz", ">= 150 and <= 400", "290", "error FAIL"],
                    ["sweep_spike.gain_peak_db", "no row", "60.5", "error FAIL"]]


def test_number_format():
    assert crossings.number(10031.7) == "10032"
    assert crossings.number(3.28735) == "3.287"
    assert crossings.number(3.7e-05) == "3.7e-05"
    assert crossings.number(None) == ""


def test_replace_section_keeps_the_rest():
    text = f"Title\n\n{crossings.DOC_START}\n\nold\n\n{crossings.DOC_END}\n\nTail\n"
    new = crossings.replace_section(text, "new table")
    assert "old" not in new and "new table" in new and new.endswith("Tail\n")
    with pytest.raises(ValueError):
        crossings.replace_section("no markers", "x")


def test_own_corners_only(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n')
    config = tmp_path / "crossings.toml"
    config.write_text(f'include = "{limits}"\n[[corner]]\nname = "sf_cold_rclow"\nprocess = "sf"\n'
                      'vdd = 1.62\ntemp = 0\n[[bench]]\nname = "ac_field"\ndeck = "x.sp"\n')
    assert crossings.crossings(config) == ["sf_cold_rclow"]
    assert crossings.read_config(config)[0] == ["ac_field"]
    with pytest.raises(FileNotFoundError):
        crossings.read_config(tmp_path / "missing.toml")


def test_commands_without_corners_are_left_out(tmp_path):
    config = tmp_path / "crossings.toml"
    config.write_text('[[bench]]\nname = "ac_field"\ndeck = "a.sp"\n\n'
                      '[[bench]]\nname = "ctrl_flow"\ncommand = "run"\nno_corners = "no corner"\n\n'
                      '[[corner]]\nname = "ss_cold_rclow"\nprocess = "ss"\n')
    benches, _, corners = crossings.read_config(config)
    assert benches == ["ac_field"]
    assert crossings.crossings(config) == ["ss_cold_rclow"]
