"""Tests of sparams.py on two-ports with known S-parameters and stability."""

import pathlib

import numpy as np
import pytest
import skrf

import sparams
from conftest import assert_post_fails, check_command_line, run_main

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "bench" / "post" / "sparams.py"
FREQUENCY = np.linspace(0.1e9, 10e9, 199)  # 50 MHz steps, with 2.44 GHz between two points
NAMES = [
    "s21_db", "s11_db", "s22_db", "s21_off_db", "kmin", "mu_min", "kmin_on", "kmin_off", "kmin_freq_ghz",
    "s11_band_db", "s11_band_worst_ghz",
]
CASES = pathlib.Path(__file__).resolve().parent / "cases"
BAND_FREQUENCY = np.linspace(2.4e9, 2.4835e9, 168)  # 0.5 MHz steps, as the deck sweeps
WIDE_BAND_FREQUENCY = np.linspace(2.35e9, 2.55e9, 401)  # 0.5 MHz steps on both sides of the band
BAND_S11 = 0.2

PAD_6DB = 10 ** (-6 / 20)
# 6 dB attenuator with S11 = S22 = r = 0.05 and S21 = S12 = a, so Delta = r^2 - a^2,
# K = (1 - 2 r^2 + Delta^2) / (2 a^2) = 2.1037 and mu = (1 - r^2) / (r (1 - Delta) + a^2) = 3.1806
ATTENUATOR = {"s11": 0.05, "s21": PAD_6DB, "s12": PAD_6DB, "s22": 0.05}
ATTENUATOR_K = 2.1037
ATTENUATOR_MU = 3.1806
# 20 dB amplifier with S11 = S22 = 0.2 and S12 = 0.01, so Delta = -0.06,
# K = (1 - 0.04 - 0.04 + 0.0036) / (2 * 0.1) = 4.618 and mu = 0.96 / (0.212 + 0.1) = 3.0769
AMPLIFIER = {"s11": 0.2, "s21": 10.0, "s12": 0.01, "s22": 0.2}
AMPLIFIER_K = 4.618
AMPLIFIER_MU = 0.96 / 0.312
# Poorly matched amplifier with S11 = S22 = 0.9, S21 = 5 and S12 = 0.1, so Delta = 0.31,
# K = (1 - 0.81 - 0.81 + 0.0961) / (2 * 0.5) = -0.5239 and mu = 0.19 / (0.621 + 0.5) = 0.1695
UNSTABLE = {"s11": 0.9, "s21": 5.0, "s12": 0.1, "s22": 0.9}
UNSTABLE_K = -0.5239
UNSTABLE_MU = 0.19 / 1.121


def sweep(s, frequency=FREQUENCY):
    """Sweep columns from S values that are constants or functions of frequency in Hz."""
    columns = {"frequency": frequency}
    for name in ("s11", "s21", "s12", "s22"):
        value = s[name](frequency) if callable(s[name]) else np.full(frequency.size, s[name], dtype=complex)
        columns[name + "r"] = np.real(value)
        columns[name + "i"] = np.imag(value)
    return columns


def write_dat(path, columns, header=" ".join(sparams.COLUMNS)):
    data = np.column_stack([columns[name] for name in sparams.COLUMNS])
    np.savetxt(path, data, fmt="%.9e", header=header, comments="")


def band_sweep(s11, frequency=BAND_FREQUENCY):
    """Band sweep columns from an S11 that is a constant or a function of frequency in Hz."""
    value = s11(frequency) if callable(s11) else np.full(frequency.size, s11, dtype=complex)
    return {"frequency": frequency, "s11r": np.real(value), "s11i": np.imag(value)}


def write_band(path, columns, header=" ".join(sparams.BAND_COLUMNS)):
    data = np.column_stack([columns[name] for name in sparams.BAND_COLUMNS])
    np.savetxt(path, data, fmt="%.9e", header=header, comments="")


def write_pair(folder, on, off, band_on=BAND_S11, band_off=BAND_S11):
    """Write both sweeps, each given as S values or as ready columns, and both band sweeps."""
    for name, value in (("sparams_on.dat", on), ("sparams_off.dat", off)):
        write_dat(folder / name, value if "frequency" in value else sweep(value))
    for name, value in (("sparams_band_on.dat", band_on), ("sparams_band_off.dat", band_off)):
        write_band(folder / name, value if isinstance(value, dict) else band_sweep(value))


def run(folder, monkeypatch, capsys):
    return run_main(sparams, folder, monkeypatch, capsys)


def assert_fails(folder, monkeypatch, capsys, words):
    assert_post_fails(sparams, folder, monkeypatch, capsys, words)


def test_attenuator_gives_known_gain_and_k(tmp_path, monkeypatch, capsys):
    write_pair(tmp_path, ATTENUATOR, ATTENUATOR)
    status, got, _ = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert list(got) == NAMES
    assert got["s21_db"] == pytest.approx(-6.0, abs=1e-3)
    assert got["s21_off_db"] == pytest.approx(-6.0, abs=1e-3)
    assert got["s11_db"] == pytest.approx(20 * np.log10(0.05), abs=1e-3)
    assert got["kmin"] == pytest.approx(ATTENUATOR_K, abs=1e-3)
    assert got["mu_min"] == pytest.approx(ATTENUATOR_MU, abs=1e-3)


def test_stable_amplifier(tmp_path, monkeypatch, capsys):
    write_pair(tmp_path, AMPLIFIER, AMPLIFIER)
    _, got, _ = run(tmp_path, monkeypatch, capsys)
    assert got["s21_db"] == pytest.approx(20.0, abs=1e-3)
    assert got["s11_db"] == pytest.approx(20 * np.log10(0.2), abs=1e-3)
    assert got["s22_db"] == pytest.approx(20 * np.log10(0.2), abs=1e-3)
    assert got["kmin"] == pytest.approx(AMPLIFIER_K, abs=1e-3)
    assert got["mu_min"] == pytest.approx(AMPLIFIER_MU, abs=1e-3)
    assert got["kmin"] > 1 and got["mu_min"] > 1


def test_potentially_unstable_amplifier(tmp_path, monkeypatch, capsys):
    write_pair(tmp_path, UNSTABLE, AMPLIFIER)
    _, got, _ = run(tmp_path, monkeypatch, capsys)
    assert got["kmin"] == pytest.approx(UNSTABLE_K, abs=1e-3)
    assert got["kmin_on"] == pytest.approx(UNSTABLE_K, abs=1e-3)
    assert got["mu_min"] == pytest.approx(UNSTABLE_MU, abs=1e-3)
    assert got["kmin"] < 1 and got["mu_min"] < 1


def test_k_and_mu_agree_with_the_formulas_and_skrf():
    rng = np.random.default_rng(7)
    s = rng.uniform(-0.8, 0.8, (50, 2, 2)) + 1j * rng.uniform(-0.8, 0.8, (50, 2, 2))
    network = skrf.Network(frequency=skrf.Frequency.from_f(FREQUENCY[:50], unit="hz"), s=s, z0=50)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    mu = (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))
    assert np.allclose(sparams.rollett_k(network), k)
    assert np.allclose(sparams.rollett_k(network), network.stability)
    assert np.allclose(sparams.mu_factor(network), mu)


def worse_at_5ghz(frequency):
    """S12 of the stable amplifier, raised to 0.05 at 5 GHz alone."""
    return np.where(np.isclose(frequency, 5e9), 0.05, 0.01)


@pytest.mark.parametrize("order", ["dip_on", "dip_off"])
def test_kmin_takes_the_worse_state(tmp_path, monkeypatch, capsys, order):
    dip = dict(AMPLIFIER, s12=worse_at_5ghz)
    on, off = (dip, AMPLIFIER) if order == "dip_on" else (AMPLIFIER, dip)
    write_pair(tmp_path, on, off)
    _, got, _ = run(tmp_path, monkeypatch, capsys)
    # at 5 GHz Delta = 0.04 - 0.5 = -0.46 and K = (0.92 + 0.2116) / (2 * 0.5) = 1.1316
    dip_k = 1.1316
    assert got["kmin"] == pytest.approx(dip_k, abs=1e-3)
    assert got["kmin_freq_ghz"] == pytest.approx(5.0)
    assert got["kmin_on" if order == "dip_on" else "kmin_off"] == pytest.approx(dip_k, abs=1e-3)
    assert got["kmin_off" if order == "dip_on" else "kmin_on"] == pytest.approx(AMPLIFIER_K, abs=1e-3)
    assert got["mu_min"] < AMPLIFIER_MU - 0.1


@pytest.mark.parametrize("order", ["attenuator_on", "attenuator_off"])
def test_mu_min_takes_the_worse_state(tmp_path, monkeypatch, capsys, order):
    on, off = (ATTENUATOR, AMPLIFIER) if order == "attenuator_on" else (AMPLIFIER, ATTENUATOR)
    write_pair(tmp_path, on, off)
    _, got, _ = run(tmp_path, monkeypatch, capsys)
    # The attenuator has the lower K (2.104 against 4.618) but the higher mu (3.181 against 3.077).
    assert got["kmin"] == pytest.approx(ATTENUATOR_K, abs=1e-3)
    assert got["mu_min"] == pytest.approx(AMPLIFIER_MU, abs=1e-3)


def test_k_outside_the_band_is_ignored(tmp_path, monkeypatch, capsys):
    frequency = np.linspace(0.05e9, 20e9, 400)
    bad_above = dict(AMPLIFIER, s12=lambda f: np.where(f > 10.5e9, 0.5, 0.01))
    write_pair(tmp_path, sweep(bad_above, frequency), sweep(AMPLIFIER, frequency))
    _, got, _ = run(tmp_path, monkeypatch, capsys)
    assert got["kmin"] == pytest.approx(AMPLIFIER_K, abs=1e-3)


def test_s21_is_interpolated_on_complex_values(tmp_path, monkeypatch, capsys):
    # S21 linear in frequency comes back exactly between sweep points.
    s21 = lambda f: (2 + 1j) + 1j * f / 1e9
    write_pair(tmp_path, dict(AMPLIFIER, s21=s21), AMPLIFIER)
    _, got, _ = run(tmp_path, monkeypatch, capsys)
    assert got["s21_db"] == pytest.approx(20 * np.log10(abs(s21(2.44e9))), abs=1e-3)
    assert got["s21_off_db"] == pytest.approx(20.0, abs=1e-3)


def test_touchstone_files_are_written(tmp_path, monkeypatch, capsys):
    write_pair(tmp_path, AMPLIFIER, ATTENUATOR)
    run(tmp_path, monkeypatch, capsys)
    on = skrf.Network(str(tmp_path / "pa_driver_on.s2p"))
    off = skrf.Network(str(tmp_path / "pa_driver_off.s2p"))
    assert np.allclose(on.f, FREQUENCY)
    assert np.allclose(on.s[:, 1, 0], 10.0)
    assert np.allclose(off.s[:, 1, 0], PAD_6DB)


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    write_dat(tmp_path / "sparams_on.dat", sweep(AMPLIFIER))
    assert_fails(tmp_path, monkeypatch, capsys, ["sparams_off.dat", "not found"])


@pytest.mark.parametrize("start, stop", [(0.1e9, 5e9), (0.5e9, 10e9), (0.1e9, 9.8e9), (0.102e9, 10e9)])
def test_short_sweep_fails(tmp_path, monkeypatch, capsys, start, stop):
    write_pair(tmp_path, AMPLIFIER, sweep(AMPLIFIER, np.linspace(start, stop, 100)))
    assert_fails(tmp_path, monkeypatch, capsys, ["sparams_off.dat", "does not cover"])


def test_sweep_within_slack_passes(tmp_path, monkeypatch, capsys):
    write_pair(tmp_path, AMPLIFIER, sweep(AMPLIFIER, np.linspace(0.1009e9, 9.91e9, 100)))
    status, got, _ = run(tmp_path, monkeypatch, capsys)
    assert status == 0 and got["kmin"] == pytest.approx(AMPLIFIER_K, abs=1e-3)


def test_garbled_files_fail(tmp_path, monkeypatch, capsys):
    write_dat(tmp_path / "sparams_on.dat", sweep(AMPLIFIER), header="frequency s11r s11i s12r s12i s21r s21i s22r s22i")
    write_dat(tmp_path / "sparams_off.dat", sweep(AMPLIFIER))
    assert_fails(tmp_path, monkeypatch, capsys, ["sparams_on.dat", "header"])
    columns = sweep(AMPLIFIER)
    columns["s21r"][40] = np.nan
    write_pair(tmp_path, AMPLIFIER, columns)
    assert_fails(tmp_path, monkeypatch, capsys, ["sparams_off.dat", "s21r", "not a finite number"])


def test_unilateral_k_fails(tmp_path, monkeypatch, capsys):
    write_pair(tmp_path, dict(AMPLIFIER, s12=0.0), AMPLIFIER)
    assert_fails(tmp_path, monkeypatch, capsys, ["sparams_on.dat", "K is undefined"])


def test_perfect_match_has_no_return_loss_figure(tmp_path, monkeypatch, capsys):
    write_pair(tmp_path, dict(AMPLIFIER, s11=0.0), AMPLIFIER)
    assert_fails(tmp_path, monkeypatch, capsys, ["s11_db", "not a finite number"])


# S11 over the radio band

def rising(frequency):
    """|S11| rising by 0.1 a GHz from 0.1 at 2.35 GHz, its phase turning with frequency."""
    return (0.1 + (frequency - 2.35e9) / 1e9) * np.exp(2j * np.pi * frequency / 0.1e9)


def falling(frequency):
    """|S11| falling by 0.1 a GHz to 0.1 at 2.55 GHz."""
    return (0.1 + (2.55e9 - frequency) / 1e9) * np.exp(-2j * np.pi * frequency / 0.1e9)


@pytest.mark.parametrize("s11, worst_ghz, worst", [(rising, 2.4835, 0.2335), (falling, 2.4, 0.25)])
def test_band_s11_known_answer(tmp_path, monkeypatch, capsys, s11, worst_ghz, worst):
    # The sweep runs past both band edges, so a wrong edge reads 0.25 or 0.3 for the rising S11.
    write_pair(tmp_path, AMPLIFIER, AMPLIFIER, band_sweep(s11, WIDE_BAND_FREQUENCY), 0.05)
    status, got, _ = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert got["s11_band_db"] == pytest.approx(20 * np.log10(worst), abs=1e-3)
    assert got["s11_band_worst_ghz"] == pytest.approx(worst_ghz, abs=1e-6)


def test_band_s11_outside_the_band_is_ignored(tmp_path, monkeypatch, capsys):
    outside = lambda f: np.where((f < 2.3995e9) | (f > 2.4840e9), 0.9, 0.1)
    write_pair(tmp_path, AMPLIFIER, AMPLIFIER, band_sweep(outside, WIDE_BAND_FREQUENCY), 0.05)
    _, got, _ = run(tmp_path, monkeypatch, capsys)
    assert got["s11_band_db"] == pytest.approx(-20.0, abs=1e-3)


def bump_at_2450(frequency):
    """|S11| of 0.1, raised to 0.3 at 2.45 GHz alone."""
    return np.where(np.isclose(frequency, 2.45e9), 0.3, 0.1)


@pytest.mark.parametrize("order", ["on_worse", "off_worse"])
def test_band_s11_takes_the_worse_state(tmp_path, monkeypatch, capsys, order):
    # The other state is flat at 0.2, above the bump state everywhere but at 2.45 GHz.
    band_on, band_off = (bump_at_2450, 0.2) if order == "on_worse" else (0.2, bump_at_2450)
    write_pair(tmp_path, AMPLIFIER, AMPLIFIER, band_on, band_off)
    _, got, _ = run(tmp_path, monkeypatch, capsys)
    assert got["s11_band_db"] == pytest.approx(20 * np.log10(0.3), abs=1e-3)
    assert got["s11_band_worst_ghz"] == pytest.approx(2.45, abs=1e-6)


@pytest.mark.parametrize("order", ["on_worse", "off_worse"])
def test_band_s11_takes_the_worse_flat_state(tmp_path, monkeypatch, capsys, order):
    band_on, band_off = (0.25, 0.15) if order == "on_worse" else (0.15, 0.25)
    write_pair(tmp_path, AMPLIFIER, AMPLIFIER, band_on, band_off)
    _, got, _ = run(tmp_path, monkeypatch, capsys)
    assert got["s11_band_db"] == pytest.approx(20 * np.log10(0.25), abs=1e-3)


def test_missing_band_file_fails(tmp_path, monkeypatch, capsys):
    write_pair(tmp_path, AMPLIFIER, AMPLIFIER)
    (tmp_path / "sparams_band_on.dat").unlink()
    assert_fails(tmp_path, monkeypatch, capsys, ["sparams_band_on.dat", "not found"])


def test_garbled_band_files_fail(tmp_path, monkeypatch, capsys):
    write_pair(tmp_path, AMPLIFIER, AMPLIFIER)
    (tmp_path / "sparams_band_off.dat").write_text((CASES / "sparams_band_garbled.dat").read_text())
    assert_fails(tmp_path, monkeypatch, capsys, ["sparams_band_off.dat", "line 5", "non-numeric"])

    lines = (tmp_path / "sparams_band_on.dat").read_text().splitlines()
    lines[30] = " ".join(lines[30].split()[:2])
    write_pair(tmp_path, AMPLIFIER, AMPLIFIER)
    (tmp_path / "sparams_band_on.dat").write_text("\n".join(lines) + "\n")
    assert_fails(tmp_path, monkeypatch, capsys, ["sparams_band_on.dat", "line 31", "2 fields"])

    write_pair(tmp_path, AMPLIFIER, AMPLIFIER)
    write_band(tmp_path / "sparams_band_on.dat", band_sweep(BAND_S11), header="frequency s21r s21i")
    assert_fails(tmp_path, monkeypatch, capsys, ["sparams_band_on.dat", "header"])


@pytest.mark.parametrize(
    "start, stop", [(2.401e9, 2.4835e9), (2.4e9, 2.48e9), (2.41e9, 2.5e9), (2.3e9, 2.39e9), (2.5e9, 2.6e9)]
)
def test_band_sweep_short_of_the_band_fails(tmp_path, monkeypatch, capsys, start, stop):
    frequency = np.linspace(start, stop, int(round((stop - start) / 0.5e6)) + 1)
    write_pair(tmp_path, AMPLIFIER, AMPLIFIER, BAND_S11, band_sweep(BAND_S11, frequency))
    assert_fails(tmp_path, monkeypatch, capsys, ["sparams_band_off.dat", "does not cover"])


def test_coarse_band_sweep_fails(tmp_path, monkeypatch, capsys):
    write_pair(tmp_path, AMPLIFIER, AMPLIFIER, band_sweep(BAND_S11, np.linspace(2.4e9, 2.4835e9, 20)))
    assert_fails(tmp_path, monkeypatch, capsys, ["sparams_band_on.dat", "coarser"])


def test_command_line(tmp_path):
    write_pair(tmp_path, AMPLIFIER, ATTENUATOR)
    check_command_line(SCRIPT, tmp_path, NAMES, "sparams_off.dat")
