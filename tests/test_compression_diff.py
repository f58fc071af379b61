"""Tests of compression_diff.py on synthetic differential power ramps."""

import math
import pathlib
import shutil

import numpy as np
import pytest

import compression_diff
from conftest import assert_post_fails, check_command_line, run_main
from test_compression import CURVE, CURVE_OFF, rapp, to_dbm

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "bench" / "post" / "compression_diff.py"
CASES = pathlib.Path(__file__).resolve().parent / "cases"
CARRIER_HZ = 2.44e9
SAMPLES_PER_PERIOD = 32
VDD = 3.3
PIN_START = -30.0
PIN_STOP = 4.0
DB_PER_CYCLE = 0.08
NAMES = [
    "op1db_dbm", "op1db_off_dbm", "op1db_extension_db", "pae_pct", "ampm_deg", "gain_expansion_db",
    "psat_dbm", "thin_oxide_max_v", "ss_gain_db", "ip1db_dbm", "pdc_op1db_mw", "ramp_top_dbm",
    "h2_diff_dbc", "h3_dbc", "h2_cm_out_dbc", "h2_cm_in_dbc", "harmonic_dbc", "h2_gate_dbc", "drain_peak_v",
]

# The memoryless Rapp PA of test_compression, driven differentially from 100 ohm into 100 ohm.
# Against the differential output amplitude V, the output carries a differential H2 of
# h2 V^2 and H3 of h3 V^3, and a common mode of 0.3 V at the carrier and cm_out V^2 at 2 f0.
# The input pins see half the source amplitude A, with a common mode of 0.4 A / 2 at the
# carrier and cm_in (A / 2)^2 at 2 f0. The common-mode carriers must not enter any figure.
# Each gate swings a quarter of the pin amplitude g, with an H2 of gate_p g^2 or gate_n g^2.
HARMONICS = {"h2": 0.02, "h3": 0.02, "cm_out": 0.02, "cm_in": 0.05, "gate_p": 1.2, "gate_n": 0.4}


def source_amplitude(pin_dbm):
    """Open-circuit differential peak voltage of a 100 ohm source."""
    return np.sqrt(8 * 100 * 1e-3 * 10 ** (np.asarray(pin_dbm) / 10))


def ramp(curve, harmonics=HARMONICS, i_scale=1.0, pin_stop=PIN_STOP):
    cycles = int(round((pin_stop - PIN_START) / DB_PER_CYCLE))
    t = np.arange(cycles * SAMPLES_PER_PERIOD) / (CARRIER_HZ * SAMPLES_PER_PERIOD)
    wt = 2 * np.pi * CARRIER_HZ * t
    amplitude = source_amplitude(PIN_START + DB_PER_CYCLE * CARRIER_HZ * t)
    load = rapp(amplitude, curve)
    phase = np.radians(178.5 + curve["k_deg"] * amplitude ** 2)
    pin = amplitude / 2
    isup = (curve["i0"] + curve["c"] * load) * (1 + 0.3 * np.cos(2 * wt))
    return {
        "time": t,
        "src": amplitude * np.cos(wt),
        "in": pin * np.cos(wt),
        "out": load * np.cos(wt + phase) + harmonics["h2"] * load ** 2 * np.cos(2 * (wt + phase))
        + harmonics["h3"] * load ** 3 * np.cos(3 * (wt + phase)),
        "isup": i_scale * isup,
        "vsup": np.full_like(t, VDD),
        "gate_p": 0.6 + 0.25 * pin * np.cos(wt) + harmonics["gate_p"] * (0.25 * pin) ** 2 * np.cos(2 * wt),
        "gate_n": 0.6 - 0.25 * pin * np.cos(wt) + harmonics["gate_n"] * (0.25 * pin) ** 2 * np.cos(2 * wt),
        "mid_p": 1.2 - 0.25 * load * np.cos(wt),
        "mid_n": 1.2 + 0.25 * load * np.cos(wt),
        "drain_p": VDD - 0.4 * load * np.cos(wt),
        "drain_n": VDD + 0.4 * load * np.cos(wt),
        "replica_p": np.full_like(t, 0.3),
        "replica_n": np.full_like(t, 0.3),
        "stack": np.full_like(t, 0.2),
        "in_cm": 0.4 * pin * np.cos(wt) + harmonics["cm_in"] * pin ** 2 * np.cos(2 * wt),
        "out_cm": 0.05 + 0.3 * load * np.cos(wt) + harmonics["cm_out"] * load ** 2 * np.cos(2 * (wt + phase)),
    }


def expected(curve, harmonics=HARMONICS, i_scale=1.0):
    """Figures at the 1-dB point from the closed form."""
    p = curve["p"]
    x = (10 ** (p / 10) - 1) ** (1 / (2 * p))  # G A / vsat at 1 dB down
    amplitude = curve["vsat"] / curve["gain"] * x
    load = curve["gain"] * amplitude / 10 ** (1 / 20)
    available = amplitude ** 2 / 800
    pout = load ** 2 / 200
    pdc = VDD * i_scale * (curve["i0"] + curve["c"] * load)
    return {
        "ip1db_dbm": to_dbm(available),
        "op1db_dbm": to_dbm(pout),
        "ss_gain_db": 20 * math.log10(2 * curve["gain"]),
        "pae_pct": 100 * (pout - available) / pdc,
        "pdc_op1db_mw": 1e3 * pdc,
        "h2_diff_dbc": 20 * math.log10(harmonics["h2"] * load),
        "h3_dbc": 20 * math.log10(harmonics["h3"] * load ** 2),
        "h2_cm_out_dbc": 20 * math.log10(harmonics["cm_out"] * load),
        "h2_cm_in_dbc": 20 * math.log10(harmonics["cm_in"] * amplitude / 2),
        "h2_gate_dbc": 20 * math.log10(max(harmonics["gate_p"], harmonics["gate_n"]) * 0.25 * amplitude / 2),
    }


def write_dat(path, columns, header=" ".join(compression_diff.COLUMNS)):
    data = np.column_stack([columns[name] for name in compression_diff.COLUMNS])
    np.savetxt(path, data, fmt="%.9e", header=header, comments="")


def write_pair(folder, on=None, off=None):
    write_dat(folder / "compression_diff_on.dat", ramp(CURVE) if on is None else on)
    write_dat(folder / "compression_diff_off.dat", ramp(CURVE_OFF) if off is None else off)


def run(folder, monkeypatch, capsys):
    return run_main(compression_diff, folder, monkeypatch, capsys)


def assert_fails(folder, monkeypatch, capsys, words):
    assert_post_fails(compression_diff, folder, monkeypatch, capsys, words)


def test_figures_match_the_closed_form(tmp_path, monkeypatch, capsys):
    write_pair(tmp_path)
    status, got, _ = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert list(got) == NAMES
    on, off = expected(CURVE), expected(CURVE_OFF)
    assert got["ip1db_dbm"] == pytest.approx(on["ip1db_dbm"], abs=0.05)
    assert got["op1db_dbm"] == pytest.approx(on["op1db_dbm"], abs=0.05)
    assert got["op1db_off_dbm"] == pytest.approx(off["op1db_dbm"], abs=0.05)
    assert got["op1db_extension_db"] == pytest.approx(on["op1db_dbm"] - off["op1db_dbm"], abs=0.05)
    assert got["ss_gain_db"] == pytest.approx(on["ss_gain_db"], abs=0.05)
    assert got["pae_pct"] == pytest.approx(on["pae_pct"], abs=0.5)
    assert got["pdc_op1db_mw"] == pytest.approx(on["pdc_op1db_mw"], rel=0.01)
    assert 3.0 <= got["ramp_top_dbm"] - got["ip1db_dbm"] < 3.0 + DB_PER_CYCLE


def test_harmonics_match_the_closed_form(tmp_path, monkeypatch, capsys):
    write_pair(tmp_path)
    _, got, _ = run(tmp_path, monkeypatch, capsys)
    on = expected(CURVE)
    for name in ("h2_diff_dbc", "h3_dbc", "h2_cm_out_dbc", "h2_cm_in_dbc"):
        assert got[name] == pytest.approx(on[name], abs=0.1), name
    assert got["harmonic_dbc"] == pytest.approx(on["h3_dbc"], abs=0.1)


@pytest.mark.parametrize("name", ["cm_out", "cm_in"])
def test_common_mode_doubled_reads_6db_higher(tmp_path, monkeypatch, capsys, name):
    write_pair(tmp_path)
    _, base, _ = run(tmp_path, monkeypatch, capsys)
    write_pair(tmp_path, on=ramp(CURVE, dict(HARMONICS, **{name: 2 * HARMONICS[name]})))
    _, got, _ = run(tmp_path, monkeypatch, capsys)
    other = "cm_in" if name == "cm_out" else "cm_out"
    assert got[f"h2_{name}_dbc"] - base[f"h2_{name}_dbc"] == pytest.approx(20 * math.log10(2), abs=0.1)
    assert got[f"h2_{other}_dbc"] == pytest.approx(base[f"h2_{other}_dbc"], abs=0.1)
    assert got["h2_diff_dbc"] == pytest.approx(base["h2_diff_dbc"], abs=0.1)


@pytest.mark.parametrize("worst", ["h3", "cm_out", "cm_in"])
def test_harmonic_dbc_takes_the_worst(tmp_path, monkeypatch, capsys, worst):
    # each raised 20 dB in turn, which puts it at least 6 dB above the other two
    harmonics = dict(HARMONICS, **{worst: 10 * HARMONICS[worst]})
    write_pair(tmp_path, on=ramp(CURVE, harmonics))
    _, got, _ = run(tmp_path, monkeypatch, capsys)
    want = expected(CURVE, harmonics)
    names = {"h3": "h3_dbc", "cm_out": "h2_cm_out_dbc", "cm_in": "h2_cm_in_dbc"}
    others = [want[names[name]] for name in names if name != worst]
    assert want[names[worst]] > max(others) + 6
    assert got["harmonic_dbc"] == pytest.approx(want[names[worst]], abs=0.1)


def test_differential_h2_is_not_in_harmonic_dbc(tmp_path, monkeypatch, capsys):
    harmonics = dict(HARMONICS, h2=0.2)
    write_pair(tmp_path, on=ramp(CURVE, harmonics))
    _, got, _ = run(tmp_path, monkeypatch, capsys)
    want = expected(CURVE, harmonics)
    assert got["h2_diff_dbc"] == pytest.approx(want["h2_diff_dbc"], abs=0.1)
    assert got["h2_diff_dbc"] > got["harmonic_dbc"] + 5
    assert got["harmonic_dbc"] == pytest.approx(want["h3_dbc"], abs=0.1)


def test_supply_current_doubled_lowers_pae(tmp_path, monkeypatch, capsys):
    write_pair(tmp_path, on=ramp(CURVE, i_scale=2.0))
    _, got, _ = run(tmp_path, monkeypatch, capsys)
    assert got["pae_pct"] == pytest.approx(expected(CURVE, i_scale=2.0)["pae_pct"], abs=0.5)
    assert got["pdc_op1db_mw"] == pytest.approx(expected(CURVE, i_scale=2.0)["pdc_op1db_mw"], rel=0.01)


@pytest.mark.parametrize("state, side", [("on", "p"), ("on", "n"), ("off", "p"), ("off", "n")])
def test_thin_oxide_covers_both_halves(tmp_path, monkeypatch, capsys, state, side):
    # one gate swings 1.9 V in one state, everything else stays within 1.7 V
    records = {"on": ramp(CURVE), "off": ramp(CURVE_OFF)}
    wt = 2 * np.pi * CARRIER_HZ * records[state]["time"]
    records[state][f"gate_{side}"] = 1.9 * np.cos(wt)
    records[state][f"mid_{side}"] = np.zeros_like(wt)
    write_pair(tmp_path, **records)
    _, got, _ = run(tmp_path, monkeypatch, capsys)
    assert got["thin_oxide_max_v"] == pytest.approx(1.9, abs=1e-3)


@pytest.mark.parametrize("side", ["p", "n"])
def test_drain_peak_covers_both_drains(tmp_path, monkeypatch, capsys, side):
    on = ramp(CURVE)
    wt = 2 * np.pi * CARRIER_HZ * on["time"]
    on[f"drain_{side}"] = VDD + 2.5 * np.cos(wt)
    write_pair(tmp_path, on=on)
    _, got, _ = run(tmp_path, monkeypatch, capsys)
    assert got["drain_peak_v"] == pytest.approx(VDD + 2.5, abs=1e-3)


def test_ramp_short_of_3db_past_ip1db_fails(tmp_path, monkeypatch, capsys):
    write_pair(tmp_path, off=ramp(CURVE_OFF, pin_stop=expected(CURVE_OFF)["ip1db_dbm"] + 2.0))
    assert_fails(tmp_path, monkeypatch, capsys, ["compression_diff_off.dat", "ramp is too short"])


@pytest.mark.parametrize("name", ["compression_diff_on.dat", "compression_diff_off.dat"])
def test_missing_file_fails(tmp_path, monkeypatch, capsys, name):
    write_pair(tmp_path)
    (tmp_path / name).unlink()
    assert_fails(tmp_path, monkeypatch, capsys, [name, "not found"])


def test_garbled_file_fails(tmp_path, monkeypatch, capsys):
    write_pair(tmp_path)
    shutil.copy(CASES / "compression_diff_garbled.dat", tmp_path / "compression_diff_on.dat")
    assert_fails(tmp_path, monkeypatch, capsys, ["compression_diff_on.dat", "line 4", "fields"])


def test_single_ended_header_fails(tmp_path, monkeypatch, capsys):
    write_pair(tmp_path)
    write_dat(tmp_path / "compression_diff_off.dat", ramp(CURVE_OFF),
              header="time src out isup vsup gate mid replica stack drain")
    assert_fails(tmp_path, monkeypatch, capsys, ["compression_diff_off.dat", "header"])


def test_silent_common_mode_fails(tmp_path, monkeypatch, capsys):
    on = ramp(CURVE)
    on["in_cm"] = np.zeros_like(on["time"])
    write_pair(tmp_path, on=on)
    assert_fails(tmp_path, monkeypatch, capsys, ["compression_diff_on.dat", "h2_cm_in_dbc", "not finite"])


def test_command_line(tmp_path):
    write_pair(tmp_path)
    check_command_line(SCRIPT, tmp_path, NAMES, "compression_diff_off.dat")


@pytest.mark.parametrize("gate_p, gate_n", [(1.2, 0.4), (0.4, 1.2)])
def test_gate_h2_takes_the_worse_half(tmp_path, monkeypatch, capsys, gate_p, gate_n):
    harmonics = dict(HARMONICS, gate_p=gate_p, gate_n=gate_n)
    write_pair(tmp_path, on=ramp(CURVE, harmonics))
    _, got, _ = run(tmp_path, monkeypatch, capsys)
    worse = expected(CURVE, harmonics)["h2_gate_dbc"]
    assert worse == pytest.approx(20 * math.log10(1.2 * 0.25 * expected_amplitude(CURVE) / 2))
    assert got["h2_gate_dbc"] == pytest.approx(worse, abs=0.1)
    assert got["harmonic_dbc"] == pytest.approx(expected(CURVE)["h3_dbc"], abs=0.1)


def test_gate_h2_doubled_reads_6db_higher(tmp_path, monkeypatch, capsys):
    write_pair(tmp_path)
    _, base, _ = run(tmp_path, monkeypatch, capsys)
    write_pair(tmp_path, on=ramp(CURVE, dict(HARMONICS, gate_p=2 * HARMONICS["gate_p"])))
    _, got, _ = run(tmp_path, monkeypatch, capsys)
    assert got["h2_gate_dbc"] - base["h2_gate_dbc"] == pytest.approx(20 * math.log10(2), abs=0.1)


def test_gate_h2_ignores_the_off_state(tmp_path, monkeypatch, capsys):
    write_pair(tmp_path, off=ramp(CURVE_OFF, dict(HARMONICS, gate_n=6.0)))
    _, got, _ = run(tmp_path, monkeypatch, capsys)
    assert got["h2_gate_dbc"] == pytest.approx(expected(CURVE)["h2_gate_dbc"], abs=0.1)


def expected_amplitude(curve):
    """Differential source amplitude at the 1-dB point."""
    p = curve["p"]
    return curve["vsat"] / curve["gain"] * (10 ** (p / 10) - 1) ** (1 / (2 * p))
