import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import netlist  # noqa: E402

SCHEMATIC = """.subckt lna_core g3 drain3 vss
xm3 drain3 g3 source3 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3
.ends
"""

EXTRACTED = """.subckt lna_core g3 drain3 vss
X0 drain3 g3 source3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X1 source3 g3 drain3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X2 drain3 g3
+ source3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X3 drain3 g3 source3 vss sky130_fd_pr__pfet_01v8 w=4 l=0.15
X4 vss vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
.ends
"""

MODEL = "sky130_fd_pr__nfet_01v8"


def test_fingers_are_summed_in_either_orientation():
    names, expression = netlist.drain_current(netlist.subcircuits(EXTRACTED), netlist.subcircuits(SCHEMATIC), "xcore", "xm3", MODEL)
    assert names == [f"@m.xlna.xcore.x{k}.m{MODEL}[id]" for k in (0, 1, 2)]
    assert expression == f"0 + @m.xlna.xcore.x0.m{MODEL}[id] + @m.xlna.xcore.x1.m{MODEL}[id] + @m.xlna.xcore.x2.m{MODEL}[id]"


def test_a_schematic_device_is_read_by_its_name():
    names, expression = netlist.drain_current(netlist.subcircuits(SCHEMATIC), netlist.subcircuits(SCHEMATIC), "xcore", "xm3", MODEL)
    assert names == [f"@m.xlna.xcore.xm3.m{MODEL}[id]"] and expression == names[0]


def test_a_finger_short_of_the_schematic_width_fails():
    short = EXTRACTED.replace("X2 drain3 g3\n+ source3", "X2 drain3 g3\n+ other")
    with pytest.raises(netlist.NetlistError):
        netlist.drain_current(netlist.subcircuits(short), netlist.subcircuits(SCHEMATIC), "xcore", "xm3", MODEL)


def test_an_unknown_device_or_block_fails():
    cells = netlist.subcircuits(EXTRACTED)
    with pytest.raises(netlist.NetlistError):
        netlist.drain_current(cells, netlist.subcircuits(SCHEMATIC), "xcore", "xm9", MODEL)
    with pytest.raises(netlist.NetlistError):
        netlist.drain_current(cells, netlist.subcircuits(SCHEMATIC), "xnone", "xm3", MODEL)
    with pytest.raises(netlist.NetlistError):
        netlist.drain_current(cells, netlist.subcircuits(SCHEMATIC), "xcore", "xm3", "sky130_fd_pr__pfet_01v8")


def test_width_reads_units_and_multipliers():
    assert netlist.width_of(["x1", "w=650000u"]) == pytest.approx(0.65)
    assert netlist.width_of(["x1", "w=2", "m=3"]) == pytest.approx(6)
    assert netlist.width_of(["x1", "l=2"]) is None



def test_summed_currents_are_made_after_each_operating_point():
    fingers = "".join(f"X{k} drain3 g3 source3 vss {MODEL} w=4.2 l=0.15\n" for k in range(10))
    extracted = f".subckt lna_core g3 drain3 vss\n{fingers}.ends\n"
    token = f"@m.xlna.xcore.xm3.m{MODEL}[id]"
    deck = f"title\n.control\nop\nlet low = {token}\nreset\nop\nlet high = {token}/low\n.endc\n"
    lines = netlist.with_device_currents(deck, extracted).splitlines()
    made = [k for k, line in enumerate(lines) if line.startswith("let id_xcore_xm3 = 0 + @m.xlna.xcore.x0.")]
    assert made == [k + 1 for k, line in enumerate(lines) if line == "op"] and len(made) == 2
    assert "let low = id_xcore_xm3" in lines and "let high = id_xcore_xm3/low" in lines


def test_summed_currents_are_made_after_a_run_that_follows_operating_points():
    fingers = "".join(f"X{k} drain3 g3 source3 vss {MODEL} w=4.2 l=0.15\n" for k in range(10))
    extracted = f".subckt lna_core g3 drain3 vss\n{fingers}.ends\n"
    token = f"@m.xlna.xcore.xm3.m{MODEL}[id]"
    deck = f"title\n.control\nop\nlet low = {token}\nrun\nwrdata m3.txt {token}\n.endc\n"
    lines = netlist.with_device_currents(deck, extracted).splitlines()
    made = [k for k, line in enumerate(lines) if line.startswith("let id_xcore_xm3 = 0 + @m.xlna.xcore.x0.")]
    assert made == [k + 1 for k, line in enumerate(lines) if line in ("op", "run")] and len(made) == 2
    assert lines.index("wrdata m3.txt id_xcore_xm3") > made[1]


def test_a_deck_without_an_analysis_line_fails():
    fingers = "".join(f"X{k} drain3 g3 source3 vss {MODEL} w=4.2 l=0.15\n" for k in range(10))
    extracted = f".subckt lna_core g3 drain3 vss\n{fingers}.ends\n"
    with pytest.raises(netlist.NetlistError):
        netlist.with_device_currents(f"title\n.control\nlet x = @m.xlna.xcore.xm3.m{MODEL}[id]\n.endc\n", extracted)


def test_a_block_missing_from_the_netlist_is_read_by_its_schematic_name():
    dac_only = ".subckt lna_dac out vdd vss\nX0 out vss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4\n.ends\n"
    token = f"@m.xlna.xcore.xm3.m{MODEL}[id]"
    deck = f"title\n.save {token}\n.control\nrun\nlet id = {token}\n.endc\n"
    assert netlist.with_device_currents(deck, dac_only) == deck


def test_the_top_level_keeps_the_includes_of_blocks_the_netlist_lacks():
    dac_only = ".subckt lna_dac out vdd vss\n.ends\n"
    includes = [line for line in netlist.top_level(dac_only).splitlines() if line.startswith(".include")]
    assert len(includes) == 6 and not any("lna_dac" in line for line in includes)
    assert all(Path(line.split()[1]).is_absolute() and Path(line.split()[1]).is_file() for line in includes)
    every = "".join(f".subckt {cell} a\n.ends\n" for cell in ("lna_stage1", "lna_core", "lna_ref", "lna_dac",
                                                              "lna_preamp", "lna_latch", "lna_por"))
    assert ".include" not in netlist.top_level(every)
