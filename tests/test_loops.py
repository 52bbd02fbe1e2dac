import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loops  # noqa: E402


def transconductor_runs(gm, zo, zl):
    # driver gm with output impedance zo feeding a load zl; the cut sits between them
    tv = zo * (gm + 1 / zl)
    voltage_run = (-tv, np.ones_like(tv), np.zeros_like(tv))
    node = 1 / (gm + 1 / zo + 1 / zl)
    current_run = (node, node, node / zl)
    return voltage_run, current_run


def test_loop_gain_of_a_transconductor_is_gm_times_both_impedances():
    frequency = np.array([1e3, 1e6, 1e8])
    zl = 1 / (1e-5 + 2j * np.pi * frequency * 1e-12)
    zo = np.full(3, 2e5 + 0j)
    voltage_run, current_run = transconductor_runs(1e-3, zo, zl)
    expected = 1e-3 * zo * zl / (zo + zl)
    assert np.allclose(loops.loop_gain(voltage_run, current_run), expected, rtol=1e-9)


def test_loop_gain_needs_both_injections():
    # the voltage injection alone overstates a loop whose load is not a gate
    zo, zl = np.array([1e4 + 0j]), np.array([1e4 + 0j])
    voltage_run, current_run = transconductor_runs(1e-2, zo, zl)
    assert loops.loop_gain(voltage_run, current_run)[0] == pytest.approx(50.0)
    assert abs(-voltage_run[0][0] / voltage_run[1][0]) == pytest.approx(101.0)


def two_pole(frequency, dc_gain, first, second):
    s = 1j * frequency
    return dc_gain / ((1 + s / first) * (1 + s / second))


def test_phase_margin_of_two_poles_matches_the_closed_form():
    frequency = np.logspace(2, 10, 1601)
    dc_gain, first, second = 1000.0, 1e4, 1e7
    crossing = frequency[np.argmin(np.abs(np.abs(two_pole(frequency, dc_gain, first, second)) - 1))]
    expected = 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))
    margin = loops.phase_margin_deg(frequency, two_pole(frequency, dc_gain, first, second))
    assert margin == pytest.approx(expected, abs=0.5)
    assert 45 < margin < 60


def test_phase_margin_falls_as_the_second_pole_nears():
    frequency = np.logspace(2, 10, 1601)
    wide = loops.phase_margin_deg(frequency, two_pole(frequency, 1000, 1e4, 1e8))
    near = loops.phase_margin_deg(frequency, two_pole(frequency, 1000, 1e4, 5e6))
    assert wide > 75 and near < 45


def crossing_gain(first_margin, second_margin):
    # falls through one, rises again above it and falls through once more
    magnitude = np.array([10, 2, 0.5, 0.5, 2, 2, 0.5, 0.1])
    phase = np.array([0, first_margin - 180, first_margin - 180, -90, -90, second_margin - 180, second_margin - 180, -200])
    return np.arange(1, 9) * 1e3, magnitude * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, second", [(70, 30), (30, 70)])
def test_phase_margin_is_the_worst_crossing_in_either_order(first, second):
    frequency, gain = crossing_gain(first, second)
    assert loops.phase_margin_deg(frequency, gain) == pytest.approx(30)


@pytest.mark.parametrize("margins", [{"mb1": 80.0, "ctat": 50.0}, {"mb1": 50.0, "ctat": 80.0}])
def test_report_prints_each_loop_and_the_worst(margins):
    lines = loops.report(margins).splitlines()
    assert lines[-1] == "phase_margin_deg = 50.00"
    assert len(lines) == 3


def test_refuses_gain_without_a_unity_crossing_or_with_positive_feedback():
    frequency = np.logspace(2, 6, 50)
    with pytest.raises(loops.LoopError):
        loops.phase_margin_deg(frequency, np.full(50, 0.5 + 0j))
    with pytest.raises(loops.LoopError):
        loops.phase_margin_deg(frequency, np.full(50, 5 + 0j))
    with pytest.raises(loops.LoopError):
        loops.phase_margin_deg(frequency, -two_pole(frequency, 100, 1e3, 1e5))
    with pytest.raises(loops.LoopError):
        loops.phase_margin_deg(frequency[::-1], two_pole(frequency, 100, 1e3, 1e5))


def test_refuses_missing_or_garbled_tables(tmp_path):
    with pytest.raises(loops.LoopError):
        loops.read_run(tmp_path / "voltage_mb1.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1e3 1 0 2 0\n")
    with pytest.raises(loops.LoopError):
        loops.read_run(garbled)
    garbled.write_text("1e3 1 0 nan 0 1 0 1 0\n")
    with pytest.raises(loops.LoopError):
        loops.read_run(garbled)
    garbled.write_text("1e3 one 0 2 0 1 0 1 0\n")
    with pytest.raises(loops.LoopError):
        loops.read_run(garbled)


NETLIST = """.subckt cell a b vdd vss
xfirst a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
xsense out a
+ vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
.ends
"""


def test_probe_cuts_the_gate_and_keeps_the_driven_node():
    text = loops.insert_probes(NETLIST, {"test": ("cell", "xsense")})
    lines = text.splitlines()
    assert "xsense out loop_test vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1" in lines
    assert "vloop_test a loop_test dc 0 ac {vinj_test}" in lines
    assert "iloop_test 0 a dc 0 ac {iinj_test}" in lines
    assert lines.index("iloop_test 0 a dc 0 ac {iinj_test}") < lines.index(".ends")
    assert "xfirst a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1" in lines


def test_probe_refuses_a_missing_instance():
    with pytest.raises(loops.LoopError):
        loops.insert_probes(NETLIST, {"test": ("cell", "xother")})
    with pytest.raises(loops.LoopError):
        loops.insert_probes(NETLIST, {"test": ("nocell", "xsense")})


EXTRACTED = """.subckt cell a b vdd vss
X0 mid a src vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X1 src a mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X2 mid b src vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X3 mid a other vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends
"""
SCHEMATIC = loops.netlist.subcircuits(""".subckt cell a b vdd vss
xbias mid a src vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
.ends
""")


def test_probe_cuts_every_finger_in_the_place_of_an_extracted_device():
    text = loops.insert_probes(EXTRACTED, {"test": ("cell", "xbias")}, SCHEMATIC)
    lines = text.splitlines()
    assert "X0 mid loop_test src vss sky130_fd_pr__nfet_01v8 w=2 l=0.15" in lines
    assert "X1 src loop_test mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15" in lines
    assert "X2 mid b src vss sky130_fd_pr__nfet_01v8 w=2 l=0.15" in lines
    assert "X3 mid a other vss sky130_fd_pr__nfet_01v8 w=2 l=0.15" in lines
    assert "vloop_test a loop_test dc 0 ac {vinj_test}" in lines


def test_probe_refuses_a_device_with_no_stand_in():
    with pytest.raises(loops.LoopError):
        loops.insert_probes(EXTRACTED, {"test": ("cell", "xother")}, SCHEMATIC)
    schematic = loops.netlist.subcircuits(".subckt cell a b vdd vss\nxbias mid a nowhere vss sky130_fd_pr__nfet_01v8 w=4 l=0.15\n.ends\n")
    with pytest.raises(loops.LoopError):
        loops.insert_probes(EXTRACTED, {"test": ("cell", "xbias")}, schematic)
