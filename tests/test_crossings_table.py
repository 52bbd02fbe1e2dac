import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "crossings"))
import table  # noqa: E402

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| High-gain S21 | at least 12 | 13.9 | dB | ff_hot | 13.9 | 14.2 | met on the schematic |
| Bias error | at most 6 | 7.1 | % | ff_hot ramp=1e-07 | 7.1 | 7.1 | missed on the schematic |
"""
VALUES = """row,where,value,unit,netlist
s21_hg,ff_hot,14.2,dB,schematic
s21_hg,ff_hot,13.9012,dB,schematic
bias_fast_ramp,ff_hot ramp=1e-07,7.1,%,schematic
"""


def write_run(folder, table_text=TABLE, values_text=VALUES):
    spec = folder / "spec"
    spec.mkdir(parents=True)
    (spec / "table.md").write_text(table_text)
    (spec / "values.csv").write_text(values_text)
    return spec


def test_rows_take_their_names_from_the_worst_value(tmp_path):
    rows = table.named_rows(write_run(tmp_path / "ff_hot"))
    assert [(row["Name"], row["Worst"], row["Status"]) for row in rows] == [
        ("s21_hg", "13.9", "met on the schematic"),
        ("bias_fast_ramp", "7.1", "missed on the schematic"),
    ]


def test_a_missed_row_keeps_its_status_in_the_table(tmp_path):
    write_run(tmp_path / "ff_hot")
    text = table.rst_table([("ff_hot", row) for row in table.named_rows(tmp_path / "ff_hot" / "spec")], ["ff_hot", "tt"])
    assert "     - 7.1 %, missed on the schematic" in text
    assert "     - 13.9 dB\n" in text
    assert "     - not run" in text


def test_missing_run_fails(tmp_path):
    assert table.main(["table.py", str(tmp_path), "ss_cold"]) == 1


def test_garbled_table_fails(tmp_path):
    write_run(tmp_path / "tt", table_text="| Row | Worst |\n|---|---|\n| a | b | c |\n")
    with pytest.raises(table.TableError):
        table.named_rows(tmp_path / "tt" / "spec")


def test_worst_value_absent_from_values_fails(tmp_path):
    write_run(tmp_path / "tt", values_text="row,where,value,unit,netlist\ns21_hg,ff_hot,14.2,dB,schematic\n")
    with pytest.raises(table.TableError):
        table.named_rows(tmp_path / "tt" / "spec")


def test_rows_sharing_a_figure_take_their_names_in_order(tmp_path):
    shared = TABLE + "| Stretch S21 | at least 13 | 13.9 | dB | ff_hot | 13.9 | 14.2 | met on the schematic |\n"
    values = VALUES + "s21_stretch,ff_hot,14.2,dB,schematic\ns21_stretch,ff_hot,13.9012,dB,schematic\n"
    write_run(tmp_path / "tt", table_text=shared, values_text=values)
    assert [row["Name"] for row in table.named_rows(tmp_path / "tt" / "spec")] == ["s21_hg", "bias_fast_ramp", "s21_stretch"]
