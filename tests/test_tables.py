# ==============================================================================
#  test_tables.py    Device-table reading and look-up
# ==============================================================================

import math
import os

import pytest

from posta.tables import DeviceTable, TableError, read_table

CASE = os.path.join(os.path.dirname(__file__), "cases", "pfet_small.csv")


# ------------------------------------------------------------------------------
#  Look-up on a synthetic table
# ------------------------------------------------------------------------------

def test_value_on_a_grid_point():
    table = DeviceTable(CASE)
    assert table.at_density(1, 1e-8, "gm_id") == pytest.approx(20.0)
    assert table.at_density(2, 1e-8, "gm_id") == pytest.approx(18.0)


def test_interpolation_is_in_log_density():
    table = DeviceTable(CASE)
    midpoint = math.sqrt(1e-9 * 1e-8)
    assert table.at_density(1, midpoint, "gm_id") == pytest.approx(22.0)


def test_inverse_look_up_from_gm_id():
    table = DeviceTable(CASE)
    assert table.density_for(1, "gm_id", 16.0) == pytest.approx(1e-7, rel=1e-6)
    assert table.density_for(1, "gm_id", 18.0) == pytest.approx(math.sqrt(1e-8 * 1e-7), rel=1e-6)


def test_out_of_range_raises():
    table = DeviceTable(CASE)
    with pytest.raises(TableError):
        table.at_density(1, 1e-3, "gm_id")
    with pytest.raises(TableError):
        table.density_for(1, "gm_id", 40.0)
    with pytest.raises(TableError):
        table.at_density(3, 1e-8, "gm_id")


# ------------------------------------------------------------------------------
#  Missing and garbled files
# ------------------------------------------------------------------------------

def test_missing_file_raises(tmp_path):
    with pytest.raises(TableError, match="not found"):
        read_table(str(tmp_path / "nokit_tt.csv"))


def test_empty_file_raises(tmp_path):
    path = tmp_path / "empty.csv"
    path.write_text("# header only\n")
    with pytest.raises(TableError):
        read_table(str(path))


def test_non_numeric_entry_raises(tmp_path):
    path = tmp_path / "garbled.csv"
    path.write_text("length_um,id_w,gm_id\n1,1e-9,24\n1,abc,20\n")
    with pytest.raises(TableError, match="non-numeric"):
        read_table(str(path))


def test_short_row_raises(tmp_path):
    path = tmp_path / "short.csv"
    path.write_text("length_um,id_w,gm_id\n1,1e-9,24\n1,1e-8\n")
    with pytest.raises(TableError):
        read_table(str(path))


def test_missing_column_raises(tmp_path):
    path = tmp_path / "columns.csv"
    path.write_text("length_um,id_w\n1,1e-9\n")
    with pytest.raises(TableError, match="gm_id"):
        read_table(str(path))


def test_binary_file_raises(tmp_path):
    path = tmp_path / "binary.csv"
    path.write_bytes(b"\xff\xfe\x00\x81garbage")
    with pytest.raises(TableError):
        read_table(str(path))
