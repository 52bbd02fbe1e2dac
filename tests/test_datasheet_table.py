import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import datasheet_table  # noqa: E402


@pytest.mark.parametrize("values", [[("tt", 14.0), ("ff_hot", 13.0)], [("ff_hot", 13.0), ("tt", 14.0)]])
def test_worst_of_a_lower_bound_is_the_lowest(values):
    assert datasheet_table.worst_of({"min": 12}, values) == ("ff_hot", 13.0)


@pytest.mark.parametrize("values", [[("tt", 3.0), ("ff_hot", 4.1)], [("ff_hot", 4.1), ("tt", 3.0)]])
def test_worst_of_an_upper_bound_is_the_highest(values):
    assert datasheet_table.worst_of({"max": 4.5}, values) == ("ff_hot", 4.1)


@pytest.mark.parametrize("values", [[("tt", 12.0), ("ss", 14.5), ("ff", 9.8)], [("ff", 9.8), ("ss", 14.5), ("tt", 12.0)]])
def test_worst_of_a_window_is_nearest_an_edge(values):
    assert datasheet_table.worst_of({"min": 9, "max": 15}, values) == ("ss", 14.5)


def test_worst_of_skips_failed_runs():
    assert datasheet_table.worst_of({"max": 6}, [("a", math.nan), ("b", 3.9), ("c", 1.0)]) == ("b", 3.9)


def test_values_read_by_row(tmp_path):
    table = tmp_path / "values.csv"
    table.write_text("row,where,value,unit,netlist\ns21_hg,tt,18.0,dB,schematic\ns21_hg,ff_hot,14.0,dB,schematic\n")
    assert datasheet_table.read_values(table) == {"s21_hg": [("tt", 18.0), ("ff_hot", 14.0)]}


def test_missing_values_fail(tmp_path):
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(tmp_path / "values.csv")


def test_garbled_values_fail(tmp_path):
    table = tmp_path / "values.csv"
    table.write_text("row,where,value,unit,netlist\ns21_hg,tt,eighteen,dB,schematic\n")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(table)
    table.write_text("name;value\ns21_hg;18\n")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(table)


@pytest.mark.parametrize("where", ["tt", "tt sample 4", "tt, 3sigma of 10 samples", "tt ramp=1e-07"])
def test_corner_of_a_typical_place(where):
    assert datasheet_table.corner_of(where) == "tt"


def test_corner_of_another_place():
    assert datasheet_table.corner_of("ff_hot, sigma of 10 samples") == "ff_hot"


def test_source_of_the_whole_circuit_names_its_drawn_blocks():
    assert datasheet_table.source_of("signoff/lna.toml", "sparam").startswith("transistors, lna_core, ")
    assert datasheet_table.source_of("signoff/lna.toml", "model").startswith("model, block runs with lna_core")
    assert datasheet_table.source_of("signoff/lna.toml", "logic") == "RTL in Icarus"


def test_source_of_a_block_configuration_is_that_block_alone():
    assert datasheet_table.source_of("signoff/lna_dac.toml", "calibration") == "transistors, lna_dac alone, extracted"
