"""Tests of the floorplan runs' netlist writer."""

import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "layout"))

import floorplan_runs  # noqa: E402
from floorplan_runs import RunsError, netlist, read_extraction, read_table  # noqa: E402

TABLE = """# net layer width_um length_um
long metal5 10.0 1000.00
short metal3 0.6 50.00
"""

EXTRACTION = """* NGSPICE file created from floorplan_runs.ext - technology: sky130A

C0 long VSUBS 120.0f $ **FLOATING
C1 VSUBS short 4.5f
"""


def element(text, run, name):
    body = text.split(f".subckt run_{run} ")[1].split(".ends")[0]
    for line in body.splitlines():
        if line.startswith(name + " "):
            return line.split()
    raise AssertionError(f"{name} not in run_{run}")


def value(word):
    scale = {"n": 1e-9, "f": 1e-15}
    return float(word[:-1]) * scale[word[-1]] if word[-1] in scale else float(word)


def test_strip_by_hand():
    text = netlist(read_table(TABLE), read_extraction(EXTRACTION))
    # 1 mm of metal5, 10 um wide and 1.26 um thick: 2e-7 l (ln(2 l / (0.2235 (w + t))) - 1)
    by_hand = 2e-7 * 1e-3 * (math.log(2e-3 / (0.2235 * 11.26e-6)) - 1)
    assert by_hand == pytest.approx(1.136e-9, rel=1e-3)
    assert value(element(text, "long", "L1")[3]) == pytest.approx(by_hand, rel=1e-3)
    # 100 squares of 0.029 ohm
    assert value(element(text, "long", "R1")[3]) == pytest.approx(2.9, rel=1e-3)
    # half the extracted 120 fF at each end, each to its own end's ground
    assert element(text, "long", "C1")[1:3] == ["a", "ground_a"]
    assert element(text, "long", "C2")[1:3] == ["b", "ground_b"]
    assert value(element(text, "long", "C1")[3]) == pytest.approx(60e-15)
    assert value(element(text, "long", "C2")[3]) == pytest.approx(60e-15)
    # the substrate may come first on the line
    assert value(element(text, "short", "C1")[3]) == pytest.approx(2.25e-15)


def test_narrow_run_has_more_inductance_and_resistance_per_length():
    text = netlist(read_table(TABLE), read_extraction(EXTRACTION))
    long_l = value(element(text, "long", "L1")[3]) / 1000.0
    short_l = value(element(text, "short", "L1")[3]) / 50.0
    assert short_l < long_l  # a short run has less inductance a micrometre, whatever its width
    assert value(element(text, "short", "R1")[3]) == pytest.approx(0.047 * 50 / 0.6, rel=1e-3)


def test_missing_and_extra_nets_fail():
    with pytest.raises(RunsError, match="short"):
        netlist(read_table(TABLE), read_extraction("C0 long VSUBS 120f\n"))
    with pytest.raises(RunsError, match="stray"):
        netlist(read_table(TABLE), read_extraction(EXTRACTION + "C2 stray VSUBS 1f\n"))


@pytest.mark.parametrize("line", [
    "long metal5 10.0",
    "long metal9 10.0 1000",
    "long metal5 ten 1000",
    "long metal5 0 1000",
])
def test_garbled_table_fails(line):
    with pytest.raises(RunsError):
        read_table(line + "\n")


@pytest.mark.parametrize("line", [
    "C0 long short 1f",
    "R0 long VSUBS 1",
    "C0 long VSUBS many",
])
def test_garbled_extraction_fails(line):
    with pytest.raises(RunsError):
        read_extraction(line + "\n")


def test_command_fails_on_missing_file(tmp_path, capsys):
    (tmp_path / "table.txt").write_text(TABLE)
    status = floorplan_runs.main(["--table", str(tmp_path / "table.txt"),
                                  "--extraction", str(tmp_path / "none.spice"),
                                  "--out", str(tmp_path / "runs.spice")])
    assert status == 1
    assert "none.spice" in capsys.readouterr().err
    assert not (tmp_path / "runs.spice").exists()
