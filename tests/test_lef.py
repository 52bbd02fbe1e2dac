import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE")

# a cell with a labelled met3 strap, a labelled met1 supply, unlabelled li1 and met2, and a labelled subcell
DRAW = """
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("lna_core")
inner = layout.create_cell("inner")
m3, m3_text = layout.layer(70, 20), layout.layer(70, 5)
m1, m1_text = layout.layer(68, 20), layout.layer(68, 5)
top.shapes(m3).insert(db.Box(-2000, -1000, -1400, 9000))
top.shapes(m3).insert(db.Box(-1400, 8000, 3000, 9000))
top.shapes(m3).insert(db.Box(5000, 0, 5600, 4000))
top.shapes(m3_text).insert(db.Text(sys.argv[2], db.Trans(-1700, 2000)))
top.shapes(m1).insert(db.Box(0, 0, 4000, 400))
top.shapes(m1_text).insert(db.Text("vdd", db.Trans(2000, 200)))
top.shapes(layout.layer(67, 20)).insert(db.Box(0, 1000, 800, 1400))
top.shapes(layout.layer(69, 20)).insert(db.Box(0, 2000, 300, 5000))
inner.shapes(m1).insert(db.Box(0, 0, 500, 500))
inner.shapes(m1_text).insert(db.Text("vss", db.Trans(250, 250)))
top.insert(db.CellInstArray(inner.cell_index(), db.Trans(10000, 0)))
layout.write(sys.argv[1])
"""


def abstract(tmp_path, pin="g3"):
    assert KLAYOUT_PYTHON, "PYTHON_EXE, the python with klayout.db, is not set"
    gds, lef = tmp_path / "cell.gds", tmp_path / "cell.lef"
    subprocess.run([KLAYOUT_PYTHON, "-c", DRAW, str(gds), pin], check=True)
    run = subprocess.run([KLAYOUT_PYTHON, str(ROOT / "layout" / "lef.py"), "lna_core", str(gds), str(lef)],
                         capture_output=True, text=True)
    return run, lef.read_text() if lef.is_file() else ""


def test_pins_and_obstructions(tmp_path):
    run, text = abstract(tmp_path)
    assert run.returncode == 0, run.stderr
    assert "  ORIGIN 2.000 1.000 ;\n  SIZE 12.500 BY 10.000 ;\n" in text
    assert ("  PIN g3\n    DIRECTION INPUT ;\n    USE ANALOG ;\n    PORT\n      LAYER met3 ;\n"
            "        RECT -2.000 -1.000 -1.400 8.000 ;\n        RECT -2.000 8.000 3.000 9.000 ;\n    END\n") in text
    assert "  PIN vdd\n    DIRECTION INOUT ;\n    USE POWER ;\n" in text
    assert "PIN vss" not in text
    obstructions = text.split("  OBS\n")[1]
    assert "    LAYER li1 ;\n      RECT 0.000 1.000 0.800 1.400 ;\n" in obstructions
    assert "    LAYER met1 ;\n      RECT 10.000 0.000 10.500 0.500 ;\n" in obstructions
    assert "    LAYER met2 ;\n      RECT 0.000 2.000 0.300 5.000 ;\n" in obstructions
    assert "    LAYER met3 ;\n      RECT 5.000 0.000 5.600 4.000 ;\n" in obstructions
    assert "-2.000 -1.000" not in obstructions


def test_a_pin_missing_from_the_table_fails(tmp_path):
    run, text = abstract(tmp_path, pin="spare")
    assert run.returncode == 1
    assert "pin spare has no direction" in run.stderr
    assert text == ""
