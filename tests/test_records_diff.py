"""Tests of the differential driver's recorded-run scripts on four-ports with known answers."""

import itertools
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest
import skrf

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "records" / "post"))
sys.path.insert(0, str(ROOT / "records"))

import balun  # noqa: E402
import common_mode  # noqa: E402
import long_straps  # noqa: E402
import sparams_diff  # noqa: E402
from conftest import assert_post_fails, run_main  # noqa: E402
from test_sparams_diff import (  # noqa: E402
    AMPLIFIER, AMPLIFIER_DELTA, AMPLIFIER_K, ATTENUATOR, ATTENUATOR_DELTA, ATTENUATOR_K, FREQUENCY, STATES,
    columns, single_ended, two_port, write_dat,
)

CASES = ROOT / "tests" / "cases"


def write_four_ports(folder, default, **states):
    """Every state file from single-ended four-ports, a state given by name taking its own."""
    for state, file_name in sparams_diff.STATES:
        write_dat(folder / file_name, columns(states.get(state, default)))


def network(s):
    return skrf.Network(frequency=skrf.Frequency.from_f(FREQUENCY, unit="hz"), s=s, z0=50)


# Common-mode gain

def peaked(centre_hz, height):
    """|Scc21| rising as f / 10 GHz, with a narrow peak of the given height on top."""
    return lambda f: f / 1e10 + height * np.exp(-(((f - centre_hz) / 0.2e9) ** 2))


def common_mode_states(on_peak, off_peak):
    on = {"s11": 0.05, "s21": peaked(*on_peak), "s12": 0.05, "s22": 0.05}
    off = {"s11": 0.05, "s21": peaked(*off_peak), "s12": 0.05, "s22": 0.05}
    return (single_ended(two_port(AMPLIFIER), two_port(on)), single_ended(two_port(AMPLIFIER), two_port(off)))


def test_common_mode_peak_and_second_harmonic(tmp_path, monkeypatch, capsys):
    # on: 0.3 + 2 = 2.3 at 3 GHz (7.235 dB), and 0.488 at 4.88 GHz (-6.231 dB); the bigger
    # peak of the other states must not be taken
    on, off = common_mode_states((3e9, 2.0), (5e9, 4.0))
    write_four_ports(tmp_path, off, on=on)
    status, got, _ = run_main(common_mode, tmp_path, monkeypatch, capsys)
    assert status == 0
    assert got["cc21_peak_db"] == pytest.approx(20 * np.log10(2.3), abs=1e-3)
    assert got["cc21_peak_ghz"] == pytest.approx(3.0)
    assert got["cc21_2f0_db"] == pytest.approx(20 * np.log10(0.488), abs=1e-3)
    assert got["dd21_db"] == pytest.approx(20.0, abs=1e-3)
    assert got["kmin_dd"] == pytest.approx(AMPLIFIER_K, abs=1e-3)
    assert list(got)[-3:] == ["cc21_peak_db", "cc21_peak_ghz", "cc21_2f0_db"]


def test_common_mode_peak_in_the_other_order(tmp_path, monkeypatch, capsys):
    on, off = common_mode_states((5e9, 4.0), (3e9, 2.0))
    write_four_ports(tmp_path, off, on=on)
    _, got, _ = run_main(common_mode, tmp_path, monkeypatch, capsys)
    assert got["cc21_peak_db"] == pytest.approx(20 * np.log10(4.5), abs=1e-3)
    assert got["cc21_peak_ghz"] == pytest.approx(5.0)


def test_common_mode_missing_state_fails(tmp_path, monkeypatch, capsys):
    on, off = common_mode_states((3e9, 2.0), (5e9, 4.0))
    write_four_ports(tmp_path, off, on=on)
    (tmp_path / "sparams_diff_on.dat").unlink()
    assert_post_fails(common_mode, tmp_path, monkeypatch, capsys, ["sparams_diff_on.dat", "not found"])


def test_common_mode_garbled_state_fails(tmp_path, monkeypatch, capsys):
    on, off = common_mode_states((3e9, 2.0), (5e9, 4.0))
    write_four_ports(tmp_path, off, on=on)
    shutil.copy(CASES / "sparams_diff_garbled.dat", tmp_path / "sparams_diff_on.dat")
    assert_post_fails(common_mode, tmp_path, monkeypatch, capsys, ["sparams_diff_on.dat", "line 4", "non-numeric"])


# Terminated modes

def shunt_lines():
    """Four-port p1, n1, p2, n2: p1 to p2 and n1 to n2 are wires, 50 ohm from p and 25 ohm from n to ground."""
    # 50 ohm ports: a shunt g = 50 G gives S11 = -g / (2 + g) and S21 = 2 / (2 + g)
    s = np.zeros((FREQUENCY.size, 4, 4), dtype=complex)
    s[:, 0, 0] = s[:, 2, 2] = -1 / 3
    s[:, 0, 2] = s[:, 2, 0] = 2 / 3
    s[:, 1, 1] = s[:, 3, 3] = -0.5
    s[:, 1, 3] = s[:, 3, 1] = 0.5
    return s


# Each terminated mode is a wire with one shunt conductance (Gp = 1/50, Gn = 1/25). With the
# common mode open the differential current sees Gp and Gn in series, Gd = Gp Gn / (Gp + Gn),
# and with it shorted Gd = (Gp + Gn) / 4. With the differential mode shorted the common mode sees
# Gc = Gp + Gn, and with it open Gc = 4 Gp Gn / (Gp + Gn). In 100 ohm (dd) and 25 ohm (cc) that
# is g = 4/3 for either mode with the other open (S11 = -0.4, S21 = 0.6) and g = 3/2 with it
# shorted (S11 = -3/7, S21 = 4/7).
SHUNT = {"open": (-0.4, 0.6), "short": (-3 / 7, 4 / 7)}


@pytest.mark.parametrize("mode, termination", list(itertools.product(("dd", "cc"), ("open", "short"))))
def test_terminated_shunt_lines(mode, termination):
    two_port = balun.terminated_modes(network(shunt_lines()))[mode, termination]
    reflection, transmission = SHUNT[termination]
    assert np.allclose(two_port.s[:, 0, 0], reflection)
    assert np.allclose(two_port.s[:, 1, 1], reflection)
    assert np.allclose(two_port.s[:, 1, 0], transmission)
    assert np.allclose(two_port.s[:, 0, 1], transmission)
    assert np.allclose(two_port.z0, 100.0 if mode == "dd" else 25.0)


def test_terminated_figures(tmp_path, monkeypatch, capsys):
    # a single shunt element has K = 1, and |Delta| = 0.2 with the other mode open, 1/7 shorted
    write_four_ports(tmp_path, shunt_lines())
    status, got, _ = run_main(balun, tmp_path, monkeypatch, capsys)
    assert status == 0
    for mode, other in (("dd", "cc"), ("cc", "dd")):
        assert got[f"kmin_{mode}_{other}_open"] == pytest.approx(1.0, abs=1e-4)
        assert got[f"kmin_{mode}_{other}_short"] == pytest.approx(1.0, abs=1e-4)
        assert got[f"delta_{mode}_{other}_open_max"] == pytest.approx(0.2, abs=1e-4)
        assert got[f"delta_{mode}_{other}_short_max"] == pytest.approx(1 / 7, abs=1e-4)
    assert list(got)[:4] == ["kmin_dd", "kmin_cc", "delta_max", "rejection_db"]


@pytest.mark.parametrize("shunt_state, amplifier_state", list(itertools.permutations(STATES, 2)))
def test_terminated_worst_state(tmp_path, monkeypatch, capsys, shunt_state, amplifier_state):
    # The amplifier four-port converts no mode, so either termination leaves its dd amplifier
    # (K 4.358, |Delta| 0.04) and its cc attenuator (K 2.104, |Delta| 0.499). K comes from the
    # shunt lines, and |Delta| from the shunt lines for dd and from the attenuator for cc.
    amplifier = single_ended(two_port(AMPLIFIER), two_port(ATTENUATOR))
    write_four_ports(tmp_path, amplifier, **{shunt_state: shunt_lines()})
    _, got, _ = run_main(balun, tmp_path, monkeypatch, capsys)
    for termination, delta in (("open", 0.2), ("short", 1 / 7)):
        assert got[f"kmin_dd_cc_{termination}"] == pytest.approx(1.0, abs=1e-4)
        assert got[f"kmin_cc_dd_{termination}"] == pytest.approx(1.0, abs=1e-4)
        assert got[f"delta_dd_cc_{termination}_max"] == pytest.approx(delta, abs=1e-4)
        assert got[f"delta_cc_dd_{termination}_max"] == pytest.approx(ATTENUATOR_DELTA, abs=1e-4)
    assert got["kmin_dd_terminated"] == pytest.approx(1.0, abs=1e-4)
    assert got["kmin_cc_terminated"] == pytest.approx(1.0, abs=1e-4)


def test_terminations_leave_a_balanced_network():
    amplifier = network(single_ended(two_port(AMPLIFIER), two_port(ATTENUATOR)))
    for (mode, _), two_port_ in balun.terminated_modes(amplifier).items():
        expected = two_port(AMPLIFIER if mode == "dd" else ATTENUATOR)
        assert np.allclose(two_port_.s, expected)
    k, _, delta = balun.stability(balun.terminated_modes(amplifier)["dd", "open"])
    assert k == pytest.approx(AMPLIFIER_K, abs=1e-3)
    assert delta == pytest.approx(AMPLIFIER_DELTA, abs=1e-6)
    assert balun.conversion_db(amplifier) == pytest.approx(-300.0)
    assert ATTENUATOR_K == pytest.approx(balun.stability(balun.terminated_modes(amplifier)["cc", "short"])[0], abs=1e-3)


@pytest.mark.parametrize("d1c1, c2d1", [(0.1, 0.05), (0.05, 0.1)])
def test_conversion_takes_the_largest(d1c1, c2d1):
    # mixed-mode order d1, d2, c1, c2 (Bockelman and Eisenstadt), as in test_sparams_diff
    r = 1 / np.sqrt(2)
    m = np.array([[r, -r, 0, 0], [0, 0, r, -r], [r, r, 0, 0], [0, 0, r, r]])
    mixed = np.zeros((FREQUENCY.size, 4, 4), dtype=complex)
    mixed[:, :2, :2] = two_port(AMPLIFIER)
    mixed[:, 2:, 2:] = two_port(ATTENUATOR)
    mixed[:, 0, 2] = d1c1
    mixed[:, 3, 0] = c2d1
    assert balun.conversion_db(network(m.T @ mixed @ m)) == pytest.approx(-20.0, abs=1e-9)


def test_lossless_loop_fails(tmp_path, monkeypatch, capsys):
    # without the 50 ohm on p, the p wire between two common-mode opens has no loss at all
    s = shunt_lines()
    s[:, 0, 0] = s[:, 2, 2] = 0
    s[:, 0, 2] = s[:, 2, 0] = 1
    write_four_ports(tmp_path, s)
    assert_post_fails(balun, tmp_path, monkeypatch, capsys, ["lossless loop"])


def test_balun_missing_state_fails(tmp_path, monkeypatch, capsys):
    write_four_ports(tmp_path, shunt_lines())
    (tmp_path / "sparams_diff_vctrl_zero.dat").unlink()
    assert_post_fails(balun, tmp_path, monkeypatch, capsys, ["sparams_diff_vctrl_zero.dat", "not found"])


def test_balun_garbled_state_fails(tmp_path, monkeypatch, capsys):
    write_four_ports(tmp_path, shunt_lines())
    shutil.copy(CASES / "sparams_diff_garbled.dat", tmp_path / "sparams_diff_off.dat")
    assert_post_fails(balun, tmp_path, monkeypatch, capsys, ["sparams_diff_off.dat", "line 4", "non-numeric"])


# Long straps

STRAPS = (CASES / "floorplan_diff_runs_straps.spice").read_text()


def test_straps_doubled_and_runs_kept():
    text, straps = long_straps.lengthen(STRAPS)
    assert straps == 2
    lines = text.splitlines()
    assert "L1 a mid 5.128p" in lines and "R1 mid b 0.7226" in lines
    assert "L1 a mid 0.05852p" in lines and "R1 mid b 0.0012524" in lines
    assert "Lrun a mid 0.04n" in lines and "Rrun mid b 0.16" in lines
    assert text.count("\n") == STRAPS.count("\n") + 1


@pytest.mark.parametrize("old, new, words", [
    ("R1 mid b 0.3613\n", "", ["strap_vss_gain_p", "0 resistors"]),
    ("R1 mid b 0.3613\n", "R1 mid b 0.3613\nC1 a b 1f\n", ["strap_vss_gain_p", "C1"]),
    ("2.564p", "2.5x64p", ["2.5x64p"]),
    ("strap_vss", "ground_vss", ["no strap_"]),
    (".ends\n\n.subckt strap_vss_ps_n", "\n.subckt strap_vss_ps_n", ["strap_vss_gain_p has no .ends"]),
])
def test_garbled_straps_fail(old, new, words):
    assert old in STRAPS
    with pytest.raises(long_straps.StrapError) as error:
        long_straps.lengthen(STRAPS.replace(old, new))
    for word in words:
        assert word in str(error.value)


def test_straps_command_line(tmp_path):
    script = ROOT / "records" / "long_straps.py"
    output = tmp_path / "long.spice"
    done = subprocess.run([sys.executable, str(script), str(CASES / "floorplan_diff_runs_straps.spice"), str(output)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "L1 a mid 5.128p" in output.read_text()
    done = subprocess.run([sys.executable, str(script), str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "missing.spice" in done.stderr
    assert not (tmp_path / "out.spice").exists()
