"""Tests of the substrate tie of an extracted cell with no tap."""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "layout"))

import tie_substrate  # noqa: E402
from tie_substrate import NetlistError, tie  # noqa: E402

NETLIST = """* cell, extracted by Magic
.subckt cell supply ground
X0 damp ground untied_substrate sky130_fd_pr__res_high_po_5p73 l=0.51
X1 supply damp sky130_fd_pr__cap_mim_m3_1 l=30 w=30
Cw0 damp ground 4.5e-14
Cw1 damp untied_substrate 6.9e-13
Cw2 ground untied_substrate 3.3e-13
Rsubstrate untied_substrate 0 1m
.ends cell
"""


def test_substrate_follows_the_port_and_the_node_0_tie_goes():
    text = tie(NETLIST, "ground")
    assert "untied_substrate" not in text
    assert "Rsubstrate" not in text
    assert "X0 damp ground ground sky130_fd_pr__res_high_po_5p73 l=0.51" in text
    assert "Cw1 damp ground 6.9e-13" in text
    # ground to its own substrate is no capacitor any more
    assert "Cw2" not in text
    assert "Cw0 damp ground 4.5e-14" in text and "X1 supply damp" in text
    assert text.count(".ends cell") == 1


def test_other_port():
    text = tie(NETLIST, "supply")
    assert "Cw1 damp supply 6.9e-13" in text and "Cw2 ground supply 3.3e-13" in text


@pytest.mark.parametrize("text, words", [
    (NETLIST.replace(".ends cell\n", ""), ".ends"),
    (NETLIST.replace("untied_substrate", "vss"), "untied_substrate"),
    (NETLIST.replace("Cw0 damp ground 4.5e-14", "Cw0 damp"), "line 5"),
    ("* no subcircuit\n", ".subckt"),
])
def test_garbled_netlist_fails(text, words):
    with pytest.raises(NetlistError, match=words):
        tie(text, "ground")


def test_unknown_port_fails():
    with pytest.raises(NetlistError, match="vss"):
        tie(NETLIST, "vss")


def test_command_fails_on_missing_file(tmp_path, capsys):
    status = tie_substrate.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
    assert status == 1
    assert "none.spice" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()
