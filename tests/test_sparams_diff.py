"""Tests of sparams_diff.py on four-ports with known mixed-mode S-parameters and stability."""

import itertools
import pathlib
import shutil

import numpy as np
import pytest
import skrf

import sparams_diff
from conftest import assert_post_fails, check_command_line, run_main

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "bench" / "post" / "sparams_diff.py"
CASES = pathlib.Path(__file__).resolve().parent / "cases"
FREQUENCY = np.linspace(0.1e9, 10e9, 199)  # 50 MHz steps, with 2.44 GHz between two points
STATES = ("on", "off", "vctrl_zero")
NAMES = [
    "dd21_db", "cc21_db", "dd11_db", "dd22_db", "rejection_db", "rejection_on_db", "rejection_off_db",
    "rejection_vctrl_zero_db", "kmin_dd", "kmin_dd_freq_ghz", "delta_dd_max", "kmin_cc", "kmin_cc_freq_ghz",
    "delta_cc_max", "kmin", "delta_max",
]

# Differential mode: 20 dB amplifier with S11 = 0.2, S22 = 0.3 and S12 = 0.01, so
# Delta = 0.06 - 0.1 = -0.04 and K = (1 - 0.04 - 0.09 + 0.0016) / 0.2 = 4.358
AMPLIFIER = {"s11": 0.2, "s21": 10.0, "s12": 0.01, "s22": 0.3}
AMPLIFIER_K = 4.358
AMPLIFIER_DELTA = 0.04
# Common mode: 6 dB attenuator with S11 = S22 = r = 0.05 and S21 = S12 = a, so Delta = r^2 - a^2
# and K = (1 - 2 r^2 + Delta^2) / (2 a^2) = 2.1037
PAD_6DB = 10 ** (-6 / 20)
ATTENUATOR = {"s11": 0.05, "s21": PAD_6DB, "s12": PAD_6DB, "s22": 0.05}
ATTENUATOR_K = 2.1037
ATTENUATOR_DELTA = PAD_6DB ** 2 - 0.05 ** 2


def two_port(s, frequency=FREQUENCY):
    """Two-port array from S values that are constants or functions of frequency in Hz."""
    out = np.empty((frequency.size, 2, 2), dtype=complex)
    for (row, column), name in zip(itertools.product(range(2), repeat=2), ("s11", "s12", "s21", "s22")):
        value = s[name]
        out[:, row, column] = value(frequency) if callable(value) else value
    return out


def single_ended(dd, cc):
    """Four-port in the order p1, n1, p2, n2 from mode two-ports with no mode conversion."""
    # Power waves with a real z0 split as a_d = (a_p - a_n) / sqrt(2) and a_c = (a_p + a_n) / sqrt(2)
    # (Bockelman and Eisenstadt), so S_se = M^T S_mm M with mixed-mode order d1, d2, c1, c2.
    r = 1 / np.sqrt(2)
    m = np.array([[r, -r, 0, 0], [0, 0, r, -r], [r, r, 0, 0], [0, 0, r, r]])
    mixed = np.zeros((dd.shape[0], 4, 4), dtype=complex)
    mixed[:, :2, :2] = dd
    mixed[:, 2:, 2:] = cc
    return m.T @ mixed @ m


def columns(s, frequency=FREQUENCY):
    data = {"frequency": frequency}
    for row in range(1, 5):
        for column in range(1, 5):
            data[f"s{row}{column}r"] = s[:, row - 1, column - 1].real
            data[f"s{row}{column}i"] = s[:, row - 1, column - 1].imag
    return data


def write_dat(path, data, names=sparams_diff.COLUMNS):
    np.savetxt(path, np.column_stack([data[name] for name in names]), fmt="%.9e", header=" ".join(names),
               comments="")


def write_states(folder, dd=AMPLIFIER, cc=ATTENUATOR, **states):
    """Every state file; a state given by name takes its own (dd, cc) pair."""
    for state, file_name in sparams_diff.STATES:
        state_dd, state_cc = states.get(state, (dd, cc))
        write_dat(folder / file_name, columns(single_ended(two_port(state_dd), two_port(state_cc))))


def run(folder, monkeypatch, capsys):
    return run_main(sparams_diff, folder, monkeypatch, capsys)


def assert_fails(folder, monkeypatch, capsys, words):
    assert_post_fails(sparams_diff, folder, monkeypatch, capsys, words)


def test_known_modes(tmp_path, monkeypatch, capsys):
    write_states(tmp_path)
    status, got, _ = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert list(got) == NAMES
    assert got["dd21_db"] == pytest.approx(20.0, abs=1e-3)
    assert got["cc21_db"] == pytest.approx(-6.0, abs=1e-3)
    assert got["dd11_db"] == pytest.approx(20 * np.log10(0.2), abs=1e-3)
    assert got["dd22_db"] == pytest.approx(20 * np.log10(0.3), abs=1e-3)
    assert got["rejection_db"] == pytest.approx(26.0, abs=1e-3)
    assert got["kmin_dd"] == pytest.approx(AMPLIFIER_K, abs=1e-3)
    assert got["kmin_cc"] == pytest.approx(ATTENUATOR_K, abs=1e-3)
    assert got["kmin"] == pytest.approx(ATTENUATOR_K, abs=1e-3)
    assert got["delta_dd_max"] == pytest.approx(AMPLIFIER_DELTA, abs=1e-4)
    assert got["delta_cc_max"] == pytest.approx(ATTENUATOR_DELTA, abs=1e-4)
    assert got["delta_max"] == pytest.approx(ATTENUATOR_DELTA, abs=1e-4)


def test_modes_swapped_are_caught(tmp_path, monkeypatch, capsys):
    write_states(tmp_path, dd=ATTENUATOR, cc=AMPLIFIER)
    _, got, _ = run(tmp_path, monkeypatch, capsys)
    assert got["dd21_db"] == pytest.approx(-6.0, abs=1e-3)
    assert got["cc21_db"] == pytest.approx(20.0, abs=1e-3)
    assert got["rejection_db"] == pytest.approx(-26.0, abs=1e-3)


def resistive_network(crossed=False):
    """Four-port of two 25 ohm series arms with 100 ohm across the input pins, from its nodal admittance."""
    # Port nodes p1, n1, p2, n2. Crossed arms run p1 to n2 and n1 to p2.
    series, across = 1 / 25, 1 / 100
    y = np.zeros((4, 4))
    arms = ((0, 3), (1, 2)) if crossed else ((0, 2), (1, 3))
    for (a, b), g in zip(arms + ((0, 1),), (series, series, across)):
        y[a, a] += g
        y[b, b] += g
        y[a, b] -= g
        y[b, a] -= g
    identity = np.eye(4)
    s = (identity - 50 * y) @ np.linalg.inv(identity + 50 * y)
    return skrf.Network(frequency=skrf.Frequency.from_f(FREQUENCY, unit="hz"), s=np.repeat(s[None], FREQUENCY.size, 0),
                        z0=50)


@pytest.mark.parametrize("crossed", [False, True])
def test_resistive_network_halves(crossed):
    # Half circuits with 50 ohm ports: differential, 50 ohm shunt then 25 ohm series, so
    # S11 = -0.25, S21 = 0.5, S22 = 0, K = 2; common mode, 25 ohm series alone, so
    # S11 = S22 = 0.2, S21 = 0.8, K = 1. Crossed arms turn the differential output over.
    modes = sparams_diff.mixed_mode(resistive_network(crossed))
    dd, cc = modes["dd"], modes["cc"]
    sign = -1 if crossed else 1
    assert np.allclose(dd.s[:, 1, 0], sign * 0.5)
    assert np.allclose(dd.s[:, 0, 1], sign * 0.5)
    assert np.allclose(dd.s[:, 0, 0], -0.25)
    assert np.allclose(dd.s[:, 1, 1], 0.0, atol=1e-12)
    assert np.allclose(cc.s[:, 1, 0], 0.8)
    assert np.allclose(cc.s[:, 0, 0], 0.2)
    assert np.allclose(dd.stability, 2.0)
    assert np.allclose(cc.stability, 1.0)
    assert np.allclose(dd.z0, 100.0) and np.allclose(cc.z0, 25.0)


def test_port_pairs_are_adjacent():
    # Input pair on ports 1 and 2, output pair on ports 3 and 4: a gain from the input pair to the
    # output pair must come back as Sdd21, not as Sdd12 or as a mode conversion.
    dd = two_port(AMPLIFIER)
    network = skrf.Network(frequency=skrf.Frequency.from_f(FREQUENCY, unit="hz"),
                           s=single_ended(dd, two_port(ATTENUATOR)), z0=50)
    mixed = network.copy()
    mixed.se2gmm(p=2)
    assert np.allclose(mixed.s[:, :2, 2:], 0.0, atol=1e-12)
    assert np.allclose(sparams_diff.mixed_mode(network)["dd"].s, dd)


def dip_at_5ghz(frequency):
    """S12 of the amplifier, raised to 0.05 at 5 GHz alone."""
    return np.where(np.isclose(frequency, 5e9), 0.05, 0.01)


# common mode with 0 dB gain: Delta = 0.0025 - 0.5 and K = (0.995 + 0.4975^2) / 1.0 = 1.2425
LEAKY = {"s11": 0.05, "s21": 1.0, "s12": 0.5, "s22": 0.05}
LEAKY_K = 1.2425


@pytest.mark.parametrize("dip_state, leaky_state", list(itertools.permutations(STATES, 2)))
def test_worst_state_is_taken(tmp_path, monkeypatch, capsys, dip_state, leaky_state):
    dip = dict(AMPLIFIER, s12=dip_at_5ghz)
    write_states(tmp_path, **{dip_state: (dip, ATTENUATOR), leaky_state: (AMPLIFIER, LEAKY)})
    _, got, _ = run(tmp_path, monkeypatch, capsys)

    # differential: at 5 GHz Delta = 0.06 - 0.5 = -0.44 and K = (0.87 + 0.1936) / 1.0 = 1.0636
    assert got["kmin_dd"] == pytest.approx(1.0636, abs=1e-3)
    assert got["kmin_dd_freq_ghz"] == pytest.approx(5.0)
    assert got["delta_dd_max"] == pytest.approx(0.44, abs=1e-4)
    assert got["kmin_cc"] == pytest.approx(LEAKY_K, abs=1e-3)
    assert got["kmin_cc_freq_ghz"] == pytest.approx(0.1)
    assert got["delta_cc_max"] == pytest.approx(0.4975, abs=1e-4)
    assert got["kmin"] == pytest.approx(1.0636, abs=1e-3)
    assert got["delta_max"] == pytest.approx(0.4975, abs=1e-4)

    # rejection: 20 dB in the leaky state against 26 dB elsewhere
    assert got["rejection_db"] == pytest.approx(20.0, abs=1e-3)
    for state in STATES:
        assert got[f"rejection_{state}_db"] == pytest.approx(20.0 if state == leaky_state else 26.0, abs=1e-3)
    assert got["dd21_db"] == pytest.approx(20.0, abs=1e-3)


def test_k_outside_the_band_is_ignored(tmp_path, monkeypatch, capsys):
    frequency = np.linspace(0.05e9, 20e9, 400)
    bad_above = two_port(dict(AMPLIFIER, s12=lambda f: np.where(f > 10.5e9, 0.5, 0.01)), frequency)
    write_states(tmp_path)
    write_dat(tmp_path / "sparams_diff_off.dat", columns(single_ended(bad_above, two_port(ATTENUATOR, frequency)),
                                                         frequency))
    _, got, _ = run(tmp_path, monkeypatch, capsys)
    assert got["kmin_dd"] == pytest.approx(AMPLIFIER_K, abs=1e-3)


def test_touchstone_files_are_written(tmp_path, monkeypatch, capsys):
    write_states(tmp_path)
    run(tmp_path, monkeypatch, capsys)
    on = skrf.Network(str(tmp_path / "pa_driver_diff_on.s4p"))
    assert np.allclose(on.f, FREQUENCY)
    assert np.allclose(on.s, single_ended(two_port(AMPLIFIER), two_port(ATTENUATOR)), atol=1e-8)


@pytest.mark.parametrize("state, file_name", sparams_diff.STATES)
def test_missing_file_fails(tmp_path, monkeypatch, capsys, state, file_name):
    write_states(tmp_path)
    (tmp_path / file_name).unlink()
    assert_fails(tmp_path, monkeypatch, capsys, [file_name, "not found"])


def test_garbled_file_fails(tmp_path, monkeypatch, capsys):
    write_states(tmp_path)
    shutil.copy(CASES / "sparams_diff_garbled.dat", tmp_path / "sparams_diff_vctrl_zero.dat")
    assert_fails(tmp_path, monkeypatch, capsys, ["sparams_diff_vctrl_zero.dat", "line 4", "non-numeric"])


def test_row_major_header_fails(tmp_path, monkeypatch, capsys):
    write_states(tmp_path)
    data = columns(single_ended(two_port(AMPLIFIER), two_port(ATTENUATOR)))
    row_major = ("frequency",) + tuple(f"s{row}{column}{part}" for row in range(1, 5) for column in range(1, 5)
                                       for part in "ri")
    write_dat(tmp_path / "sparams_diff_on.dat", data, row_major)
    assert_fails(tmp_path, monkeypatch, capsys, ["sparams_diff_on.dat", "header"])


def test_short_sweep_fails(tmp_path, monkeypatch, capsys):
    write_states(tmp_path)
    frequency = np.linspace(0.1e9, 5e9, 100)
    write_dat(tmp_path / "sparams_diff_off.dat",
              columns(single_ended(two_port(AMPLIFIER, frequency), two_port(ATTENUATOR, frequency)), frequency))
    assert_fails(tmp_path, monkeypatch, capsys, ["sparams_diff_off.dat", "does not cover"])


def test_unilateral_common_mode_fails(tmp_path, monkeypatch, capsys):
    write_states(tmp_path, on=(AMPLIFIER, dict(ATTENUATOR, s12=0.0)))
    assert_fails(tmp_path, monkeypatch, capsys, ["sparams_diff_on.dat", "K is undefined"])


def test_command_line(tmp_path):
    write_states(tmp_path)
    check_command_line(SCRIPT, tmp_path, NAMES, "sparams_diff_off.dat")
