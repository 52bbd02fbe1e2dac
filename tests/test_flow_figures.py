import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import figures  # noqa: E402

# route_drc_three.rpt is the report of the detailed router on this design, stopped after its first pass
CASES = Path(__file__).resolve().parent / "cases" / "flow"

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 3 violations.
[INFO DRT-0199]   Number of violations = {first}.
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""

LAYOUT = """[INFO ANT-0002] Found {antennas} net violations.
antenna_violations = {antennas}
unrouted_nets = {unrouted}
cells = 86
core_area_um2 = 2522.4
"""


def write(path, text):
    path.write_text(text)
    return path


def write_runs(folder, slow, fast, antennas=0, unrouted=0, drc_case="route_drc_three.rpt", logged=3):
    return (
        CASES / drc_case,
        write(folder / "route.log", ROUTE_LOG.format(first=7, last=logged)),
        write(folder / "layout.log", LAYOUT.format(antennas=antennas, unrouted=unrouted)),
        write(folder / "slow.log", "Found 0 unannotated drivers.\nsetup_ns = {}\nhold_ns = {}\n".format(*slow)),
        write(folder / "fast.log", "setup_ns = {}\nhold_ns = {}\n".format(*fast)),
    )


def test_drc_report_counts_each_violation():
    assert figures.drc_count(CASES / "route_drc_three.rpt") == 3


def test_empty_drc_report_has_no_violation(tmp_path):
    assert figures.drc_count(write(tmp_path / "drc.rpt", "")) == 0


def test_garbled_drc_report_fails(tmp_path):
    text = (CASES / "route_drc_three.rpt").read_text().replace("\tbbox = (28.2200", "\tbox (28.2200")
    with pytest.raises(figures.ReportError, match="unreadable"):
        figures.drc_count(write(tmp_path / "drc.rpt", text))


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(figures.ReportError, match="missing"):
        figures.drc_count(tmp_path / "drc.rpt")


@pytest.mark.parametrize("first, last", [(3, 0), (0, 3)])
def test_route_log_gives_the_last_iteration(tmp_path, first, last):
    assert figures.route_log_count(write(tmp_path / "route.log", ROUTE_LOG.format(first=first, last=last))) == last


def test_route_log_without_a_count_fails(tmp_path):
    with pytest.raises(figures.ReportError, match="no violation count"):
        figures.route_log_count(write(tmp_path / "route.log", "[INFO DRT-0198] Complete detail routing.\n"))


def test_run_figures_are_read_with_their_sign(tmp_path):
    path = write(tmp_path / "slow.log", "setup_ns = 8.184\nhold_ns = -0.25\nother = 4\n")
    assert figures.run_figures(path, ["setup_ns", "hold_ns"]) == {"setup_ns": 8.184, "hold_ns": -0.25}


@pytest.mark.parametrize(
    "text, message",
    [
        ("setup_ns = 8.1\n", "no hold_ns"),
        ("setup_ns = 8.1\nhold_ns = 0.2\nhold_ns = 0.3\n", "twice"),
        ("setup_ns = 8.1\nhold_ns = INF\n", "no slack"),
        ("setup_ns = 1e+30\nhold_ns = 0.2\n", "no slack"),
        ("setup_ns = 8.1\nhold_ns = 0.2ns\n", "not a number"),
    ],
)
def test_garbled_run_log_fails(tmp_path, text, message):
    with pytest.raises(figures.ReportError, match=message):
        figures.run_figures(write(tmp_path / "slow.log", text), ["setup_ns", "hold_ns"])


def test_violations_add_router_antenna_and_unrouted_counts(tmp_path):
    values = figures.figures(*write_runs(tmp_path, (8.2, 0.6), (9.3, 0.16), antennas=2, unrouted=1))
    assert (values["drc_violations"], values["violations"]) == (3, 6)
    assert values["cells"] == 86
    assert values["core_area_um2"] == pytest.approx(2522.4)


@pytest.mark.parametrize(
    "slow, fast, worst",
    [
        ((8.2, -0.4), (9.3, 0.16), -0.4),
        ((8.2, 0.16), (9.3, -0.4), -0.4),
        ((-1.5, 0.6), (9.3, 0.16), -1.5),
        ((8.2, 0.6), (-1.5, 0.16), -1.5),
    ],
)
def test_slack_is_the_worst_of_the_four_parts(tmp_path, slow, fast, worst):
    values = figures.figures(*write_runs(tmp_path, slow, fast))
    assert values["slack_ns"] == worst
    assert (values["setup_slow_ns"], values["hold_slow_ns"]) == slow
    assert (values["setup_fast_ns"], values["hold_fast_ns"]) == fast


def test_report_and_log_that_disagree_fail(tmp_path):
    with pytest.raises(figures.ReportError, match="lists 3 violations, the router's log 0"):
        figures.figures(*write_runs(tmp_path, (8.2, 0.6), (9.3, 0.16), logged=0))


def test_missing_run_log_fails_the_command(tmp_path, capsys):
    paths = list(write_runs(tmp_path, (8.2, 0.6), (9.3, 0.16)))
    paths[4].unlink()
    assert figures.main([str(path) for path in paths]) == 1
    assert "fast.log: missing" in capsys.readouterr().err
