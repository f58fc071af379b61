"""Tests of package.py on two-ports and supply impedances with known answers."""

import pathlib
import shutil

import numpy as np
import pytest

import package
from conftest import assert_post_fails, check_command_line, run_main

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "bench" / "post" / "package.py"
CASES = pathlib.Path(__file__).resolve().parent / "cases"
FREQUENCY = np.linspace(0.1e9, 10e9, 199)    # 50 MHz steps
SUPPLY_FREQUENCY = np.linspace(0.1e9, 3e9, 581)  # 5 MHz steps, 0.5 and 2.44 GHz on the grid
NAMES = [
    "kmin", "kmin_on", "kmin_off", "kmin_vctrl_zero", "kmin_freq_ghz", "delta_max", "s22_max_db",
    "s21_db", "s21_off_db", "s21_vctrl_zero_db", "vss_return_on", "vss_return_off", "vss_return_vctrl_zero",
    "vss_return_kmin",
    "z_vdd_carrier_ohm", "z_vdd_peak_ohm", "z_vdd_peak_ghz",
    "z_vdd_ps_carrier_ohm", "z_vdd_ps_peak_ohm", "z_vdd_ps_peak_ghz",
]

# 20 dB amplifier, S11 = S22 = 0.2, S12 = 0.01: Delta = 0.04 - 0.1 = -0.06, K = 4.618
AMPLIFIER = {"s11": 0.2, "s21": 10.0, "s12": 0.01, "s22": 0.2}
AMPLIFIER_K = 4.618
# Negative resistance at both ports that K alone passes: S11 = S22 = 1.1 and S12 S21 = -0.03,
# so Delta = 1.21 + 0.03 = 1.24 and K = (1 - 1.21 - 1.21 + 1.5376) / 0.06 = 1.96
BOTH_PORTS_ACTIVE = {"s11": 1.1, "s21": 0.3, "s12": -0.1, "s22": 1.1}
BOTH_PORTS_ACTIVE_K = 1.96
BOTH_PORTS_ACTIVE_DELTA = 1.24

# supply as a parallel RLC: 6 ohm peak at 0.5 GHz on 1.1 nH
PEAK_OHM = 6.0
PEAK_HZ = 0.5e9
LOOP_H = 1.1e-9


def rlc(frequency, resistance=PEAK_OHM, peak_hz=PEAK_HZ, inductance=LOOP_H):
    omega = 2 * np.pi * frequency
    capacitance = 1 / ((2 * np.pi * peak_hz) ** 2 * inductance)
    return 1 / (1 / resistance + 1j * (omega * capacitance - 1 / (omega * inductance)))


def s_columns(s, frequency=FREQUENCY):
    columns = {"frequency": frequency}
    for name in ("s11", "s21", "s12", "s22"):
        value = s[name](frequency) if callable(s[name]) else np.full(frequency.size, s[name], dtype=complex)
        columns[name + "r"] = np.real(value)
        columns[name + "i"] = np.imag(value)
    return columns


def z_columns(impedance=rlc, frequency=SUPPLY_FREQUENCY):
    value = impedance(frequency)
    return {"frequency": frequency, "zr": np.real(value), "zi": np.imag(value)}


def write(path, columns, names):
    data = np.column_stack([columns[name] for name in names])
    np.savetxt(path, data, fmt="%.9e", header=" ".join(names), comments="")


def constant_share(share):
    return lambda frequency: np.full(frequency.size, share)


def return_columns(share, frequency=FREQUENCY):
    """Load current of 10 mA at -30 degrees, and the vss bonds' current at share of it, in antiphase."""
    load = 0.01 * np.exp(-1j * np.pi / 6) * np.ones(frequency.size)
    vss = -share(frequency) * load
    return {"frequency": frequency, "vssr": vss.real, "vssi": vss.imag, "loadr": load.real, "loadi": load.imag}


def write_all(folder, on=AMPLIFIER, off=AMPLIFIER, vdd=rlc, vdd_ps=rlc, vctrl_zero=AMPLIFIER, shares=None):
    write(folder / "sparams_on.dat", s_columns(on), package.sparams.COLUMNS)
    write(folder / "sparams_off.dat", s_columns(off), package.sparams.COLUMNS)
    write(folder / "sparams_vctrl_zero.dat", s_columns(vctrl_zero), package.sparams.COLUMNS)
    shares = shares or {}
    for state, name in package.RETURNS.items():
        write(folder / name, return_columns(shares.get(state, constant_share(0.25))), package.RETURN_COLUMNS)
    write(folder / "supply_vdd.dat", z_columns(vdd), package.IMPEDANCE_COLUMNS)
    write(folder / "supply_vdd_ps.dat", z_columns(vdd_ps), package.IMPEDANCE_COLUMNS)


def run(folder, monkeypatch, capsys):
    return run_main(package, folder, monkeypatch, capsys)


def assert_fails(folder, monkeypatch, capsys, words):
    assert_post_fails(package, folder, monkeypatch, capsys, words)


def test_stable_amplifier_and_damped_supply(tmp_path, monkeypatch, capsys):
    write_all(tmp_path)
    status, got, _ = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert list(got) == NAMES
    assert got["kmin"] == pytest.approx(AMPLIFIER_K, abs=1e-3)
    assert got["delta_max"] == pytest.approx(0.06, abs=1e-6)
    assert got["s22_max_db"] == pytest.approx(20 * np.log10(0.2), abs=1e-3)
    assert got["s21_db"] == pytest.approx(20.0, abs=1e-3)
    for state in ("on", "off", "vctrl_zero"):
        assert got[f"vss_return_{state}"] == pytest.approx(0.25, abs=1e-6)
    # |Z| = 1 / sqrt(1/36 + (wC - 1/(wL))^2) at 2.44 GHz, with C = 92.1 pF
    assert got["z_vdd_carrier_ohm"] == pytest.approx(0.7336, abs=1e-4)
    assert got["z_vdd_peak_ohm"] == pytest.approx(PEAK_OHM, abs=1e-4)
    assert got["z_vdd_peak_ghz"] == pytest.approx(0.5)
    assert got["z_vdd_ps_carrier_ohm"] == pytest.approx(0.7336, abs=1e-4)
    assert got["z_vdd_ps_peak_ohm"] == pytest.approx(PEAK_OHM, abs=1e-4)


def test_k_above_1_with_delta_above_1(tmp_path, monkeypatch, capsys):
    write_all(tmp_path, on=BOTH_PORTS_ACTIVE)
    status, got, _ = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert got["kmin"] == pytest.approx(BOTH_PORTS_ACTIVE_K, abs=1e-3)
    assert got["kmin"] > 1
    assert got["delta_max"] == pytest.approx(BOTH_PORTS_ACTIVE_DELTA, abs=1e-6)
    assert got["s22_max_db"] == pytest.approx(20 * np.log10(1.1), abs=1e-3)


def dip_at_5ghz(frequency):
    """S12 of the amplifier, raised to 0.05 at 5 GHz alone."""
    return np.where(np.isclose(frequency, 5e9), 0.05, 0.01)


def share_bump(frequency):
    """0.25 of the load current on the vss bonds, 0.6 at 5 GHz alone."""
    return np.where(np.isclose(frequency, 5e9), 0.6, 0.25)


@pytest.mark.parametrize("order", ["on", "off", "vctrl_zero"])
def test_worst_state_is_taken(tmp_path, monkeypatch, capsys, order):
    # The dip state has the lower K, the mismatched states the larger |Delta| and |S22|. Their K is
    # (1 - 0.64 - 0.7225 + 0.4356) / 0.04 = 1.83 at 3 GHz and 2.61 elsewhere.
    dip = dict(AMPLIFIER, s12=dip_at_5ghz)
    mismatched = {"s11": 0.8, "s21": 2.0, "s12": 0.01, "s22": lambda f: np.where(np.isclose(f, 3e9), 0.85, 0.8)}
    states = {state: (dip if state == order else mismatched) for state in ("on", "off", "vctrl_zero")}
    # the return share peaks at 5 GHz in the dip state alone
    shares = {order: share_bump}
    write_all(tmp_path, **states, shares=shares)
    _, got, _ = run(tmp_path, monkeypatch, capsys)
    # dip at 5 GHz: Delta = 0.04 - 0.5, K = (0.92 + 0.2116) / 1.0 = 1.1316
    assert got["kmin"] == pytest.approx(1.1316, abs=1e-3)
    assert got["kmin_freq_ghz"] == pytest.approx(5.0)
    assert got[f"kmin_{order}"] == pytest.approx(1.1316, abs=1e-3)
    for other in {"on", "off", "vctrl_zero"} - {order}:
        assert got[f"kmin_{other}"] == pytest.approx(1.83, abs=1e-2)
    assert got["vss_return_kmin"] == pytest.approx(0.6, abs=1e-6)
    assert got[f"vss_return_{order}"] == pytest.approx(0.25, abs=1e-6)
    # mismatched at 3 GHz: Delta = 0.8 * 0.85 - 0.02 = 0.66, against 0.46 for the dip
    assert got["delta_max"] == pytest.approx(0.66, abs=1e-4)
    assert got["s22_max_db"] == pytest.approx(20 * np.log10(0.85), abs=1e-3)


@pytest.mark.parametrize("order", ["vdd", "vdd_ps"])
def test_each_supply_keeps_its_own_peak(tmp_path, monkeypatch, capsys, order):
    high = lambda f: rlc(f, resistance=12.0, peak_hz=1.2e9)
    vdd, vdd_ps = (high, rlc) if order == "vdd" else (rlc, high)
    write_all(tmp_path, vdd=vdd, vdd_ps=vdd_ps)
    _, got, _ = run(tmp_path, monkeypatch, capsys)
    other = "vdd_ps" if order == "vdd" else "vdd"
    assert got[f"z_{order}_peak_ohm"] == pytest.approx(12.0, abs=1e-4)
    assert got[f"z_{order}_peak_ghz"] == pytest.approx(1.2)
    assert got[f"z_{other}_peak_ohm"] == pytest.approx(PEAK_OHM, abs=1e-4)
    assert got[f"z_{other}_peak_ghz"] == pytest.approx(0.5)


def bumps(first_ohm, second_ohm):
    """1 ohm with two narrow bumps on it, at 0.6 and 2.0 GHz."""
    def impedance(frequency):
        width = 0.05e9
        return (1.0 + first_ohm * np.exp(-(((frequency - 0.6e9) / width) ** 2))
                + second_ohm * np.exp(-(((frequency - 2.0e9) / width) ** 2))) + 0j
    return impedance


@pytest.mark.parametrize("order", ["first", "second"])
def test_higher_of_two_peaks(tmp_path, monkeypatch, capsys, order):
    vdd = bumps(8.0, 5.0) if order == "first" else bumps(5.0, 8.0)
    write_all(tmp_path, vdd=vdd)
    _, got, _ = run(tmp_path, monkeypatch, capsys)
    assert got["z_vdd_peak_ohm"] == pytest.approx(9.0, abs=1e-4)
    assert got["z_vdd_peak_ghz"] == pytest.approx(0.6 if order == "first" else 2.0)


@pytest.mark.parametrize("name", [
    "sparams_on.dat", "sparams_off.dat", "sparams_vctrl_zero.dat", "supply_vdd.dat", "supply_vdd_ps.dat",
    "return_on.dat", "return_off.dat", "return_vctrl_zero.dat",
])
def test_missing_file_fails(tmp_path, monkeypatch, capsys, name):
    write_all(tmp_path)
    (tmp_path / name).unlink()
    assert_fails(tmp_path, monkeypatch, capsys, [name, "not found"])


def test_garbled_supply_file_fails(tmp_path, monkeypatch, capsys):
    write_all(tmp_path)
    shutil.copy(CASES / "package_supply_garbled.dat", tmp_path / "supply_vdd_ps.dat")
    assert_fails(tmp_path, monkeypatch, capsys, ["supply_vdd_ps.dat", "line 4"])


def test_garbled_return_file_fails(tmp_path, monkeypatch, capsys):
    write_all(tmp_path)
    columns = return_columns(constant_share(0.25))
    write(tmp_path / "return_on.dat", columns, ("frequency", "loadr", "loadi", "vssr", "vssi"))
    assert_fails(tmp_path, monkeypatch, capsys, ["return_on.dat", "header"])


def test_return_sweep_short_of_the_carrier_fails(tmp_path, monkeypatch, capsys):
    write_all(tmp_path)
    columns = return_columns(constant_share(0.25), np.linspace(0.1e9, 2e9, 40))
    write(tmp_path / "return_on.dat", columns, package.RETURN_COLUMNS)
    assert_fails(tmp_path, monkeypatch, capsys, ["return_on.dat", "outside the sweep"])


def test_garbled_sparams_header_fails(tmp_path, monkeypatch, capsys):
    write_all(tmp_path)
    columns = s_columns(AMPLIFIER)
    write(tmp_path / "sparams_off.dat", columns, ("frequency", "s11r", "s11i", "s12r", "s12i", "s21r", "s21i", "s22r", "s22i"))
    assert_fails(tmp_path, monkeypatch, capsys, ["sparams_off.dat", "header"])


@pytest.mark.parametrize("start, stop", [(0.1e9, 2e9), (0.5e9, 3e9)])
def test_short_supply_sweep_fails(tmp_path, monkeypatch, capsys, start, stop):
    write_all(tmp_path)
    write(tmp_path / "supply_vdd.dat", z_columns(frequency=np.linspace(start, stop, 200)), package.IMPEDANCE_COLUMNS)
    assert_fails(tmp_path, monkeypatch, capsys, ["supply_vdd.dat", "does not cover"])


def test_short_s_parameter_sweep_fails(tmp_path, monkeypatch, capsys):
    write_all(tmp_path)
    write(tmp_path / "sparams_on.dat", s_columns(AMPLIFIER, np.linspace(0.1e9, 5e9, 100)), package.sparams.COLUMNS)
    assert_fails(tmp_path, monkeypatch, capsys, ["sparams_on.dat", "does not cover"])


def test_command_line(tmp_path):
    write_all(tmp_path)
    check_command_line(SCRIPT, tmp_path, NAMES, "supply_vdd_ps.dat")
