import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import datasheet
from datasheet import DataError


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# figures

def test_figures_last_value_wins(tmp_path):
    path = write(tmp_path / "command.log", "note: x\nvout_mv = 1.5\nvout_mv = 2.5\nslope = -0.25\n")
    assert datasheet.read_figures(path) == {"vout_mv": 2.5, "slope": -0.25}


def test_figures_garbled_value_fails(tmp_path):
    path = write(tmp_path / "command.log", "vout_mv = 1.5x\n")
    with pytest.raises(DataError, match="unreadable"):
        datasheet.read_figures(path)


def test_figures_missing_file_fails(tmp_path):
    with pytest.raises(DataError, match="missing"):
        datasheet.read_figures(tmp_path / "command.log")


def test_missing_level_fails(tmp_path):
    write(tmp_path / "spec" / "lin" / "tt" / "command.log", "vout_mv_20 = 18\n")
    with pytest.raises(DataError, match="vout_mv_35p6"):
        datasheet.transfer(tmp_path, "tt")


# fit

def test_fitted_line_known_answer():
    levels = [20.0, 35.6, 63.2, 112.5, 200.0]
    slope, offset = datasheet.fitted_line(levels, [0.9 * x - 0.5 for x in levels])
    assert slope == pytest.approx(0.9)
    assert offset == pytest.approx(-0.5)


# mismatch

def test_mismatch_sign_and_corner(tmp_path):
    low = datasheet.G0 * 200 * 10 ** (-0.5 / 20)
    high = datasheet.G0 * 200 * 10 ** (0.25 / 20)
    for corner in datasheet.CORNERS:
        write(tmp_path / "spec" / "mismatch" / f"{corner}_sample_1" / "command.log", f"vout_mv = {low}\n")
        write(tmp_path / "spec" / "mismatch" / f"{corner}_sample_2" / "command.log", f"vout_mv = {high}\n")
    errors = datasheet.mismatch_errors(tmp_path)
    assert sorted(errors["ff_hot"]) == pytest.approx([-0.5, 0.25])


def test_mismatch_corner_without_samples_fails(tmp_path):
    write(tmp_path / "spec" / "mismatch" / "tt_sample_1" / "command.log", "vout_mv = 180\n")
    with pytest.raises(DataError, match="ss_cold"):
        datasheet.mismatch_errors(tmp_path)


# tables

def test_table_short_row_fails(tmp_path):
    path = write(tmp_path / "run.dat", " time vout\n 0 0\n 1e-9\n 2e-9 0.1\n")
    with pytest.raises(DataError, match=":3:"):
        datasheet.read_table(path)


def test_table_columns(tmp_path):
    path = write(tmp_path / "run.dat", " time vout\n 0 0\n 1e-9 0.05\n 2e-9 0.1\n")
    table = datasheet.read_table(path)
    assert table["vout"] == [0.0, 0.05, 0.1]
    assert math.isclose(table["time"][2], 2e-9)
