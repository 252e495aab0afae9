import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("namra_layout", ROOT / "layout" / "namra_array.py")
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)

CELL = """.subckt namra_bitcell WWL RWL WBL RBL VDD VSS
XMN1 n1 WWL WBL VSS sky130_fd_pr__nfet_01v8 w=2.4 l=1 ad=0.696
XMN3 n1 n2 WWL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
XMP1 n1 n2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2
XMN4 n2 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15
XMP2 n2 n1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1
XMN2 RBL RWL n2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
"""


def test_sizes_come_from_the_netlist():
    sizes = layout.cell_sizes(CELL)
    assert sizes["MN1"] == (2.4, 1.0)
    assert sizes["MP1"] == (0.42, 2.0)
    assert sizes["MP2"] == (0.5, 1.0)
    assert sizes["MN4"] == (6.0, 0.15)
    assert "MN4_FINGERS" not in sizes


def test_fingers_come_from_the_multiplier():
    sizes = layout.cell_sizes(CELL.replace("w=6 l=0.15", "w=2.4 l=0.15 m=3"))
    assert sizes["MN4"] == (2.4, 0.15)
    assert sizes["MN4_FINGERS"] == 3


def test_drawn_sizes_follow_the_cell():
    cell = layout.cell_sizes((ROOT / "spice" / "namra_bitcell.sp").read_text())
    assert (layout.MN1_W, layout.MN1_L) == cell["MN1"]
    assert (layout.MN4_W, layout.MN4_L) == cell["MN4"]
    assert layout.MN4_FINGERS == cell.get("MN4_FINGERS", 1)
    assert layout.Geometry().finger_width == cell["MN4"][0]


def test_missing_device_fails():
    with pytest.raises(ValueError, match="MN2"):
        layout.cell_sizes("\n".join(line for line in CELL.splitlines() if not line.startswith("XMN2")))


def test_empty_netlist_fails():
    with pytest.raises(ValueError):
        layout.cell_sizes("")
