"""Tests of the die attach's spreading resistance in the package model."""

import math
import pathlib
import re
import subprocess

import pytest

PACKAGE = pathlib.Path(__file__).resolve().parent.parent / "bench" / "package.spice"


def attach_lines():
    """The package model's attach block, from its parameters to its two resistors."""
    lines = PACKAGE.read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith(".param tap_radius_vss"))
    end = next(i for i, line in enumerate(lines) if line.startswith("Rattach_vss_ps"))
    return lines[start:end + 1]


def spreading(radius, rho, thickness=250e-6, sheet=2.2e3):
    """Closed form of the bound, 1 / (2 pi g) ln[t (sigma r + g) / (r (sigma t + g))]."""
    sigma, g = 1.0 / rho, 1.0 / sheet
    return math.log(thickness * (sigma * radius + g) / (radius * (sigma * thickness + g))) / (2 * math.pi * g)


def simulate(tmp_path, die_attach):
    deck = tmp_path / "attach.sp"
    deck.write_text("\n".join([
        "* attach block alone",
        f".param die_attach={die_attach}",
        *attach_lines(),
        "Vvss vss 0 1",
        "Vvss_ps vss_ps 0 1",
        ".control",
        "op",
        "print @rattach_vss[resistance] @rattach_vss_ps[resistance]",
        ".endc",
        ".end",
    ]) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    values = dict(re.findall(r"@rattach_(vss|vss_ps)\[resistance\] = ([-+0-9.e]+)", done.stdout))
    assert set(values) == {"vss", "vss_ps"}, done.stdout
    return float(values["vss"]), float(values["vss_ps"])


def test_closed_form_by_hand():
    # 86.2 um half-ball in 1 ohm cm under 2.2 kohm/sq, to the back of a 250 um die
    assert spreading(86.2e-6, 0.01) == pytest.approx(11.68, abs=0.01)


@pytest.mark.parametrize("ohm_cm", [1, 10])
def test_each_group_gets_its_own_spreading_resistance(tmp_path, ohm_cm):
    vss, vss_ps = simulate(tmp_path, ohm_cm)
    assert vss == pytest.approx(spreading(86.2e-6, 0.01 * ohm_cm), rel=1e-3)
    assert vss_ps == pytest.approx(spreading(78.3e-6, 0.01 * ohm_cm), rel=1e-3)
    # the smaller power-stage group spreads into more resistance
    assert vss_ps > vss > 0


def test_higher_resistivity_gives_more_resistance(tmp_path):
    low = simulate(tmp_path, 1)
    high = simulate(tmp_path, 10)
    assert high[0] > 5 * low[0] and high[1] > 5 * low[1]


def test_no_attach_is_open(tmp_path):
    assert simulate(tmp_path, 0) == (1e12, 1e12)
