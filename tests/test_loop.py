import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "sith"))

import loop  # noqa: E402

PORTS = "VDD VSS X Y VCNA VCNB GA GAN XA XAN YA YAN GB GBN XB XBN YB YBN GMA GMB"

EXTRACTED = f"""* sith_core, extracted by Magic
.subckt sith_core {PORTS}
X0 xa_drain GMA VSS VSS sky130_fd_pr__nfet_01v8 ad=3.75 pd=25.3 as=3.75 ps=25.3 w=25 l=1
X1 GMA GA xa_node VSS sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=0.5 ps=2.5 w=2 l=0.15
X2 GMA GAN GMA VSS sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=4 ps=20 w=2 l=0.15
X3 xb_node GB GMB VSS sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=0.5 ps=2.5 w=2 l=0.15
Cw1 GMA GMB 1.3e-15
.ends
"""

SCHEMATIC = f""".subckt sith_core {PORTS}
xa VDD VSS X Y VCNA GA GAN XA XAN YA YAN GMA GMA sith_cell
xb VDD VSS X Y VCNB GB GBN XB XBN YB YBN GMB GMB sith_cell
.ends
"""


def test_extracted_switch_terminals_move():
    text, moved = loop.open_gates(EXTRACTED)
    lines = text.splitlines()
    assert lines[1].split()[-4:] == ["GMA", "GMB", "GSA", "GSB"]
    assert lines[2].split()[:5] == ["X0", "xa_drain", "GMA", "VSS", "VSS"]
    assert lines[3].split()[:4] == ["X1", "GSA", "GA", "xa_node"]
    assert lines[4].split()[:4] == ["X2", "GSA", "GAN", "GSA"]
    assert lines[5].split()[:4] == ["X3", "xb_node", "GB", "GSB"]
    assert lines[6] == "Cw1 GMA GMB 1.3e-15"
    assert moved == {"GMA": 3, "GMB": 1}


def test_schematic_cell_gate_side_moves():
    text, moved = loop.open_gates(SCHEMATIC)
    lines = text.splitlines()
    assert lines[1].split()[-3:] == ["GSA", "GMA", "sith_cell"]
    assert lines[2].split()[-3:] == ["GSB", "GMB", "sith_cell"]
    assert moved == {"GMA": 1, "GMB": 1}


def test_core_without_switch_on_a_gate_fails():
    with pytest.raises(loop.LoopError, match="GMB"):
        loop.open_gates(EXTRACTED.replace("X3 xb_node GB GMB", "X3 xb_node GB xb_other"))


def test_core_without_gate_ports_fails():
    with pytest.raises(loop.LoopError, match="no GMA or GMB port"):
        loop.open_gates(EXTRACTED.replace(" GMA GMB\n", " GM GMB\n", 1))


def test_charge_split_separates_switch_and_dummies():
    import charge_split

    text, counts = charge_split.split_terminals(EXTRACTED)
    lines = text.splitlines()
    assert lines[1].split()[-4:] == ["SW_GATE", "SW_NODE", "DUMMY_GATE", "NODE_A"]
    assert lines[2].split()[:3] == ["X0", "xa_drain", "GMA"]
    assert lines[3].split()[:4] == ["X1", "SW_GATE", "GA", "SW_NODE"]
    assert lines[4].split()[:4] == ["X2", "DUMMY_GATE", "GAN", "DUMMY_GATE"]
    assert lines[5].split()[:4] == ["X3", "xb_node", "GB", "GMB"]
    assert counts == {"switch": 1, "dummy": 1}


def test_charge_split_needs_the_extracted_core():
    import charge_split

    with pytest.raises(charge_split.SplitError, match="not found"):
        charge_split.split_terminals(SCHEMATIC)
