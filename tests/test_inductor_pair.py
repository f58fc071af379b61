"""The coupled inductor pair in ngspice: differential Q, common-mode inductance and the dot."""

import math
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CARRIER_HZ = 2.44e9
HALF_H = 4.6e-9
COUPLING = 0.7

# Each port source drives one end of the pair against the grounded tap. Antiphase sources give
# the differential mode, in-phase ones the common mode.
DECK = """* inductor pair, {mode} drive
.include {pair}
Vp a_p 0 dc 0 ac 1 0
Vn a_n 0 dc 0 ac 1 {phase}
Xpair a_p a_n 0 inductor_pair l={half} k={coupling}
.control
set num_threads=1
ac lin 1 {frequency} {frequency}
let zp = v(a_p) / (-i(vp))
print real(zp) imag(zp)
.endc
.end
"""


def side_impedance(tmp_path, mode, pair=ROOT / "spice" / "inductor_pair.spice"):
    """Impedance from a_p to the tap with both ends driven, in ohm."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = tmp_path / f"pair_{mode}.sp"
    deck.write_text(DECK.format(mode=mode, pair=pair, phase=180 if mode == "differential" else 0,
                                half=HALF_H, coupling=COUPLING, frequency=CARRIER_HZ))
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60, cwd=tmp_path)
    assert run.returncode == 0, run.stderr
    values = {}
    for line in run.stdout.splitlines():
        words = line.replace("(", " ").replace(")", " ").split()
        if len(words) == 4 and words[0] in ("real", "imag") and words[2] == "=":
            values[words[0]] = float(words[3])
    assert set(values) == {"real", "imag"}, run.stdout
    return complex(values["real"], values["imag"])


def test_differential_mode_keeps_q_of_ten(tmp_path):
    z = side_impedance(tmp_path, "differential")
    assert z.imag / z.real == pytest.approx(10.0, rel=1e-3)


def test_differential_mode_shows_l_one_plus_k_a_side(tmp_path):
    # a reversed dot would give l (1 - k), five times less at k = 0.7
    z = side_impedance(tmp_path, "differential")
    omega = 2 * math.pi * CARRIER_HZ
    assert z.imag / omega == pytest.approx(HALF_H * (1 + COUPLING), rel=1e-3)


def test_common_mode_shows_l_one_minus_k(tmp_path):
    z = side_impedance(tmp_path, "common")
    omega = 2 * math.pi * CARRIER_HZ
    assert z.imag / omega == pytest.approx(HALF_H * (1 - COUPLING), rel=1e-3)
    # the loss is set for the differential mode, so the common mode's Q is lower
    assert z.imag / z.real == pytest.approx(10.0 * (1 - COUPLING) / (1 + COUPLING), rel=1e-3)


def test_reversed_dot_is_caught(tmp_path):
    # both halves written from the tap outward, as a slip would have them
    text = (ROOT / "spice" / "inductor_pair.spice").read_text()
    reversed_text = text.replace("L1 a_p m_p {l}", "L1 m_p a_p {l}")
    assert reversed_text != text
    pair = tmp_path / "reversed_pair.spice"
    pair.write_text(reversed_text)
    z = side_impedance(tmp_path, "differential", pair)
    omega = 2 * math.pi * CARRIER_HZ
    assert z.imag / omega == pytest.approx(HALF_H * (1 - COUPLING), rel=1e-3)
