import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import cpu_table


def write(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


def test_sums_each_bench(tmp_path):
    write(tmp_path / "spec/sparam/tt", "run.log", "s21 = 18\ncpu_s = 20.5\n")
    write(tmp_path / "spec/sparam/ff_hot", "run.log", "cpu_s = 10.0\n")
    write(tmp_path / "spec/model/tt", "command.log", "iip3 = -10\ncpu_s = 41.25\n")
    assert cpu_table.bench_seconds(tmp_path) == {"model": (1, 41.25), "sparam": (2, 30.5)}


def test_command_log_counts_over_inner_run_log(tmp_path):
    run = tmp_path / "spec/calibration/tt"
    write(run, "run.log", "cpu_s = 3\n")
    write(run, "command.log", "cpu_s = 30\n")
    assert cpu_table.bench_seconds(tmp_path) == {"calibration": (1, 30.0)}


def test_fault_runs_apart(tmp_path):
    write(tmp_path / "spec/sparam/tt", "run.log", "cpu_s = 2\n")
    write(tmp_path / "faults/steering/run/spec/sparam/tt", "run.log", "cpu_s = 5\n")
    totals = cpu_table.bench_seconds(tmp_path)
    assert totals == {"sparam": (1, 2.0), "fault runs of sparam": (1, 5.0)}
    assert "| | all benches | | 7 |" in cpu_table.table([tmp_path])


@pytest.mark.parametrize("text", ["s21 = 18\n", "cpu_s = fast\n", "cpu_s = 1\ncpu_s = 2\n", "cpu_s = -4\n"])
def test_missing_or_garbled_figure_fails(tmp_path, text):
    write(tmp_path / "spec/sparam/tt", "run.log", text)
    with pytest.raises(cpu_table.TableError):
        cpu_table.bench_seconds(tmp_path)


def test_empty_output_fails(tmp_path):
    with pytest.raises(cpu_table.TableError):
        cpu_table.bench_seconds(tmp_path)
