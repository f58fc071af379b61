"""Tests of the finger merge of an extracted netlist."""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "layout"))

import merge_fingers  # noqa: E402
from merge_fingers import NetlistError, merge  # noqa: E402

NETLIST = """* cell, extracted by Magic
.subckt cell drain gate vss
X0 vss gate mid vss sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.3 as=0.9 ps=5.4 w=5 l=0.15
X1 mid gate vss vss sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.3 as=0.9 ps=5.4 w=5 l=0.15
X2 mid gate vss vss sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.3 as=0.9 ps=5.4 w=5 l=0.15
X3 drain bias mid vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.3 as=1.45 ps=10.3 w=10 l=0.5
X4 drain bias mid vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.3 as=1.45 ps=10.3 w=10 l=0.5
X5 gate vss sky130_fd_pr__cap_mim_m3_1 l=15.8 w=15.8
X6 mid gate vss vss sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.3 as=0.9 ps=5.4 w=5 l=0.3
Cw0 mid vss 1.2e-13
Cw1 drain gate 1.1e-15
.ends cell
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def parameters(fields):
    return {key: float(value) for key, _, value in (field.partition("=") for field in fields if "=" in field)}


def test_parallel_fingers_become_one_device_with_summed_geometry():
    merged = devices(merge(NETLIST))
    thin = [fields for fields in merged if fields[5] == "sky130_fd_pr__nfet_01v8" and "l=0.15" in fields]
    assert len(thin) == 1
    values = parameters(thin[0])
    # three fingers, drain and source swapped on the first
    assert values["w"] == pytest.approx(15.0)
    assert values["nf"] == 3
    assert thin[0][1:5] == ["vss", "gate", "mid", "vss"]
    assert values["ad"] == pytest.approx(0.8 + 0.9 + 0.9)
    assert values["as"] == pytest.approx(0.9 + 0.8 + 0.8)
    assert values["pd"] == pytest.approx(5.3 + 5.4 + 5.4)
    assert values["ps"] == pytest.approx(5.4 + 5.3 + 5.3)
    cascode = [fields for fields in merged if fields[5] == "sky130_fd_pr__nfet_g5v0d10v5"]
    assert parameters(cascode[0])["w"] == pytest.approx(20.0) and parameters(cascode[0])["nf"] == 2


def test_other_length_other_device_and_capacitors_are_kept():
    text = merge(NETLIST)
    merged = devices(text)
    assert any("l=0.3" in " ".join(fields) for fields in merged)
    assert any(fields[3] == "sky130_fd_pr__cap_mim_m3_1" for fields in merged)
    assert "Cw0 mid vss 1.2e-13" in text and "Cw1 drain gate 1.1e-15" in text
    assert text.count(".ends cell") == 1
    assert len(merged) == 4


def test_different_gates_are_not_merged():
    text = NETLIST.replace("X2 mid gate vss vss", "X2 mid other vss vss")
    thin = [fields for fields in devices(merge(text)) if "l=0.15" in fields]
    assert sorted(parameters(fields)["nf"] for fields in thin) == [1, 2]


def test_cut_off_netlist_fails():
    with pytest.raises(NetlistError, match=".ends"):
        merge(NETLIST.replace(".ends cell\n", ""))


def test_garbled_parameter_fails():
    with pytest.raises(NetlistError, match="line 3: w is not a number"):
        merge(NETLIST.replace("w=5 l=0.15", "w=5u0 l=0.15", 1))


def test_missing_width_fails():
    with pytest.raises(NetlistError, match="has no w"):
        merge(NETLIST.replace(" w=10 l=0.5", " l=0.5", 1))


def test_command_line(tmp_path, capsys):
    source = tmp_path / "cell.spice"
    source.write_text(NETLIST)
    assert merge_fingers.main([str(source), str(tmp_path / "merged.spice")]) == 0
    assert "nf=3" in (tmp_path / "merged.spice").read_text()
    assert merge_fingers.main([str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")]) == 1
    assert "missing.spice" in capsys.readouterr().err
