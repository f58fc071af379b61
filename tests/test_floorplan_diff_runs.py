"""Tests of the differential floorplan's runs and straps."""

import math
import pathlib
import sys

import pytest
from scipy.integrate import dblquad

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "layout"))

import floorplan_runs  # noqa: E402
from floorplan_runs import (RunsError, diff_netlist, mutual, read_diff_table,  # noqa: E402
                            read_extraction, strap_inductance, strip_inductance,
                            thin_strip_inductance, wire_mutual)

CASES = pathlib.Path(__file__).resolve().parent / "cases"
TABLE = (CASES / "floorplan_diff_runs.txt").read_text()
EXTRACTION = (CASES / "floorplan_diff_runs.ext.spice").read_text()


def subckt(text, name):
    return text.split(f".subckt {name} ")[1].split(".ends")[0]


def words(text, name, element):
    for line in subckt(text, name).splitlines():
        if line.startswith(element + " "):
            return line.split()
    raise AssertionError(f"{element} not in {name}")


def value(word):
    scale = {"n": 1e-9, "p": 1e-12, "f": 1e-15}
    return float(word[:-1]) * scale[word[-1]] if word[-1] in scale else float(word)


def netlist():
    return diff_netlist(*read_diff_table(TABLE), read_extraction(EXTRACTION))


def test_mutual_by_hand():
    # wire_m(200 um, 20 um): 2e-7 l (ln(10 + sqrt(101)) - sqrt(1.01) + 0.1)
    by_hand = 2e-7 * 200e-6 * (math.log(10 + math.sqrt(101)) - math.sqrt(1.01) + 0.1)
    assert by_hand == pytest.approx(83.02e-12, rel=1e-3)
    assert wire_mutual(200e-6, 20e-6) == pytest.approx(by_hand, rel=1e-9)
    text = netlist()
    k = value(words(text, "run_feed_pair", "K1")[3])
    self_inductance = strip_inductance(200.0, 1.0, "metal3")
    assert k == pytest.approx(by_hand / self_inductance, rel=1e-3)
    assert 0.0 < k < 1.0


def test_pair_orientation():
    text = netlist()
    assert words(text, "run_feed_pair", "Lp")[1:3] == ["a_p", "midp"]
    assert words(text, "run_feed_pair", "Ln")[1:3] == ["a_n", "midn"]
    assert words(text, "run_feed_pair", "K1")[1:3] == ["Lp", "Ln"]
    # one run reversed couples with the opposite sign
    forward = [(0.0, 10.0), (200.0, 10.0)]
    assert mutual(forward, [(0.0, -10.0), (200.0, -10.0)])[0] > 0
    assert mutual(forward, [(200.0, -10.0), (0.0, -10.0)])[0] < 0


def test_runs_in_line_are_not_a_pair():
    # the two drains leave the axis on one line, in opposite directions, side by side nowhere
    text = netlist()
    assert "run_out_pair" not in text
    assert ".subckt run_out_p a b ground_a ground_b" in text
    assert ".subckt run_out_n a b ground_a ground_b" in text
    assert mutual([(0.0, 10.0), (100.0, 10.0)], [(0.0, 400.0), (100.0, 400.0)]) == (0.0, 0.0)


def test_pair_holds_both_halves():
    text = netlist()
    assert value(words(text, "run_feed_pair", "Rp")[3]) == pytest.approx(0.047 * 200, rel=1e-3)
    assert value(words(text, "run_feed_pair", "Rn")[3]) == pytest.approx(0.047 * 200, rel=1e-3)
    assert words(text, "run_feed_pair", "Cna")[1:3] == ["a_n", "ground_a_n"]
    assert value(words(text, "run_feed_pair", "Cnb")[3]) == pytest.approx(5e-15)


def test_strap_by_hand():
    text = netlist()
    assert ".subckt strap_ground_p a b" in text
    assert not any(line.startswith("C") for line in subckt(text, "strap_ground_p").splitlines())
    # 2 um of metal3 150 um wide: 2/150 of a square
    assert value(words(text, "strap_ground_p", "R1")[3]) == pytest.approx(0.047 * 2 / 150, rel=1e-3)
    assert value(words(text, "strap_ground_p", "L1")[3]) > 0


def test_flat_strip_against_neumann_integral():
    # a thin square sheet, from the double integral of the Neumann formula over its area
    side = 1e-6
    integral, _ = dblquad(lambda t, s: (side - s) * (side - t) / math.hypot(s, t), 0, side, 0, side,
                          epsabs=1e-16, epsrel=1e-8)
    assert thin_strip_inductance(side, side) == pytest.approx(4e-7 * integral / side ** 2, rel=1e-3)


def test_long_strap_agrees_with_runs():
    assert strap_inductance(1000.0, 10.0, "metal5") == pytest.approx(
        strip_inductance(1000.0, 10.0, "metal5"), rel=2e-3)


@pytest.mark.parametrize("line", [
    "run feed_p metal3 1.0 200.0 0.0 10.0",
    "run feed_p metal9 1.0 200.0 0.0 10.0 200.0 10.0",
    "run feed_p metal3 one 200.0 0.0 10.0 200.0 10.0",
    "run feed_p metal3 1.0 150.0 0.0 10.0 200.0 10.0",
    "run feed_p metal3 1.0 200.0 0.0 10.0 200.0 10.0 300.0",
    "run feed_p metal3 1.0 282.8 0.0 10.0 200.0 210.0",
    "wire feed_p metal3 1.0 200.0 0.0 10.0 200.0 10.0",
    "run feed_p metal3 0 200.0 0.0 10.0 200.0 10.0",
])
def test_garbled_table_fails(line):
    with pytest.raises(RunsError):
        read_diff_table(line + "\n")


def test_missing_line_fails():
    table = "\n".join(line for line in TABLE.splitlines() if not line.startswith("run feed_n"))
    with pytest.raises(RunsError, match="feed"):
        diff_netlist(*read_diff_table(table), read_extraction(EXTRACTION))


def test_command_fails_on_missing_file(tmp_path, capsys):
    status = floorplan_runs.main(["--differential", "--table", str(CASES / "floorplan_diff_runs.txt"),
                                  "--extraction", str(tmp_path / "none.spice"),
                                  "--out", str(tmp_path / "runs.spice")])
    assert status == 1
    assert "none.spice" in capsys.readouterr().err
    assert not (tmp_path / "runs.spice").exists()
