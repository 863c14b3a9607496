# ==============================================================================
#  test_datasheet.py    Datasheet tables from a run's figures
# ==============================================================================

from pathlib import Path

import pytest

from posta import datasheet

CASES = Path(__file__).parent / "cases"
NOISE = {"name": "noise_spike", "max": 7, "unit": "uVrms", "about": "Input noise"}
GAIN = {"name": "gain_field", "min": 38, "max": 42, "unit": "dB", "about": "Field gain"}
POWER = {"name": "slew", "min": 5, "unit": "V/us", "about": "Slew"}


def values(*pairs):
    return [datasheet.Value(corner, None, value, "") for corner, value in pairs]


def test_read_values_corners_and_samples():
    found = datasheet.read_values(CASES / "values_small.csv")
    assert [item.value for item in found["noise_spike"]] == [3.29, 3.59, 3.10]
    samples = found["lna_center_mc"]
    assert [(item.corner, item.sample) for item in samples] == [("tt", 1), ("tt", 2), ("ss_cold", 1)]
    swept = found["field_swing_peak"]
    assert [(item.corner, item.point) for item in swept] == [("ss_cold", "t_reset=25m"), ("ss_cold", "t_reset=75m")]
    assert datasheet.at_corner(swept, "ss_cold") == "0.095 to 0.26 (2)"


@pytest.mark.parametrize("text, message", [
    ("row,where,value\nnoise_spike,tt,3.2\n", "header"),
    ("row,where,value,unit,netlist\nnoise_spike,tt,3.2x,uVrms,schematic\n", "not a number"),
    ("row,where,value,unit,netlist\nnoise_spike,tt at 3,3.2,uVrms,schematic\n", "not understood"),
    ("row,where,value,unit,netlist\n", "no figures"),
])
def test_read_values_garbled_fails(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        datasheet.read_values(path)


def test_read_values_missing_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        datasheet.read_values(tmp_path / "values.csv")


def test_worst_of_a_max_in_both_orders():
    assert datasheet.worst(NOISE, values(("tt", 3.3), ("ss_hot", 6.6))) == ("6.6", "ss_hot")
    assert datasheet.worst(NOISE, values(("ss_hot", 6.6), ("tt", 3.3))) == ("6.6", "ss_hot")


def test_worst_of_a_min_in_both_orders():
    assert datasheet.worst(POWER, values(("tt", 10.0), ("ss_cold", 5.5))) == ("5.5", "ss_cold")
    assert datasheet.worst(POWER, values(("ss_cold", 5.5), ("tt", 10.0))) == ("5.5", "ss_cold")


def test_worst_of_a_range_gives_both_ends():
    found = values(("ff_hot", 40.11), ("ss_cold", 39.88), ("tt", 40.0))
    assert datasheet.worst(GAIN, found) == ("39.88 to 40.11", "ss_cold, ff_hot")


def test_worst_of_a_range_at_one_value():
    assert datasheet.worst(GAIN, values(("tt", 39.74))) == ("39.74", "tt")


def test_worst_without_figures_fails():
    with pytest.raises(ValueError):
        datasheet.worst(NOISE, [])


def test_judged_marks_a_miss():
    assert datasheet.judged(NOISE, values(("tt", 3.0))) == "met"
    assert datasheet.judged(NOISE, values(("tt", 3.0), ("ff_hot", 14.0))) == "missed"
    assert datasheet.judged(GAIN, values(("tt", 37.0))) == "missed"
    assert datasheet.judged({**NOISE, "stretch": True}, values(("tt", 8.0))) == "stretch missed"


def test_at_corner_single_and_samples():
    found = datasheet.read_values(CASES / "values_small.csv")
    assert datasheet.at_corner(found["noise_spike"], "ss_hot") == "3.59"
    assert datasheet.at_corner(found["lna_center_mc"], "tt") == "0.55 to 1.57 (2)"
    assert datasheet.at_corner(found["noise_spike"], "ss_cold") == "–"


def test_results_table_lists_unmeasured_rows():
    found = datasheet.read_values(CASES / "values_small.csv")
    noise = {**NOISE, "figure": "noise_spike.vn_uvrms"}
    model = {"name": "model_agree", "figure": "model.agree_db", "max": 1.5, "about": "Model"}
    lines = datasheet.results(found, [noise, model], "extracted LNA")
    assert "| Input noise | ≤ 7 uVrms | 3.59 uVrms | ss_hot | met | extracted LNA |" in lines
    assert "| Model | ≤ 1.5 | not measured | | | model |" in lines


def test_limit_text_needs_a_limit():
    assert datasheet.limit_text(GAIN) == "38 to 42 dB"
    with pytest.raises(ValueError):
        datasheet.limit_text({"name": "bare"})


def test_extracted_cells_from_headers(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* The cells of bench noise_spike\n* posta_lna_ota, extracted by Magic\n"
                    ".subckt posta_lna_ota a b\n.ends\n* posta_lna_fb, extracted by Magic\n")
    assert datasheet.extracted_cells(path) == ["posta_lna_fb", "posta_lna_ota"]


def test_replace_between_needs_markers():
    text = "head\n<!-- a -->\nold\n<!-- b -->\ntail\n"
    assert datasheet.replace_between(text, "<!-- a -->", "<!-- b -->", "new") == \
        "head\n<!-- a -->\n\nnew\n\n<!-- b -->\ntail\n"
    with pytest.raises(ValueError):
        datasheet.replace_between("no markers", "<!-- a -->", "<!-- b -->", "new")


def test_row_source_by_bench():
    assert datasheet.row_source({"figure": "model.agree_db"}, "extracted LNA") == "model"
    assert datasheet.row_source({"figure": "ctrl_powerup.powerup_errors"}, "extracted LNA") == \
        "routed cells, transistors"
    assert datasheet.row_source({"figure": "tone_spike.gain_db"}, "extracted LNA") == "extracted LNA"
    assert datasheet.row_source({"figure": "channel_modes.field_gain_db"}, "extracted LNA") == \
        "extracted LNA, controller gates in Icarus"
