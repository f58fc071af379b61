"""Tests of the differential spectrum record on synthetic spectra."""

import math
import pathlib
import sys

import numpy as np
import pytest

from conftest import assert_post_fails, check_command_line, run_main

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "records" / "post"))

import spectrum  # noqa: E402

SCRIPT = ROOT / "records" / "post" / "spectrum.py"
CARRIER_HZ = 2.44e9
SAMPLES_PER_PERIOD = 32
PERIODS = 488

# Peak amplitudes in volts. Every component of the output and its common mode is taken
# against the 4 V differential output carrier, and the input common mode against 0.5 V.
# The spurs sit on bins of the 200 ns window (5 MHz apart), away from every harmonic.
OUT = {"carrier": 4.0, "h2": 4e-3, "h3": 0.04, "half": 4e-5, "spur": 4e-4, "spur_hz": 1.2e9}
OUT_CM = {"carrier": 0.1, "h2": 0.04, "h3": 4e-4, "half": 4e-6, "spur": 4e-3, "spur_hz": 3.1e9}
IN = {"carrier": 0.5}
IN_CM = {"carrier": 0.01, "h2": 5e-4, "h3": 5e-5, "half": 5e-6, "spur": 5e-5, "spur_hz": 0.8e9}


def tone(t, wave):
    """A carrier, its harmonics, a half-rate component and a spur, each with its own phase."""
    wt = 2 * np.pi * CARRIER_HZ * t
    total = wave["carrier"] * np.cos(wt + 0.3)
    for name, multiple, phase in (("h2", 2, 1.1), ("h3", 3, -0.7), ("half", 0.5, 0.4)):
        total = total + wave.get(name, 0.0) * np.cos(multiple * wt + phase)
    if "spur" in wave:
        total = total + wave["spur"] * np.cos(2 * np.pi * wave["spur_hz"] * t + 2.0)
    return total


def record(out=OUT, out_cm=OUT_CM, in_cm=IN_CM, periods=PERIODS, settle=488):
    """Samples from 200 ns of settling on, as the deck writes them."""
    step = 1 / (CARRIER_HZ * SAMPLES_PER_PERIOD)
    t = (settle * SAMPLES_PER_PERIOD + np.arange(periods * SAMPLES_PER_PERIOD + 1)) * step
    # 0.25 V differential available power behind 100 ohm needs 1 V open circuit, here 2 V
    return {
        "time": t,
        "src": tone(t, {"carrier": 2.0}),
        "in": tone(t, IN),
        "out": tone(t, out),
        "in_cm": 0.6 + tone(t, in_cm),
        "out_cm": tone(t, out_cm),
    }


def write_dat(folder, columns, header=" ".join(spectrum.COLUMNS)):
    data = np.column_stack([columns[name] for name in spectrum.COLUMNS])
    np.savetxt(folder / spectrum.DATA_NAME, data, fmt="%.12e", header=header, comments="")


def db(ratio):
    return 20 * math.log10(ratio)


def run(folder, monkeypatch, capsys):
    return run_main(spectrum, folder, monkeypatch, capsys)


def test_components_match_the_synthetic_spectrum(tmp_path, monkeypatch, capsys):
    write_dat(tmp_path, record())
    status, got, _ = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    for name, wave, carrier in (("out", OUT, 4.0), ("out_cm", OUT_CM, 4.0), ("in_cm", IN_CM, 0.5)):
        for part in ("h2", "h3", "half", "spur"):
            assert got[f"{name}_{part}_dbc"] == pytest.approx(db(wave[part] / carrier), abs=0.01), (name, part)
        assert got[f"{name}_spur_ghz"] == pytest.approx(wave["spur_hz"] / 1e9, abs=1e-6)
    assert got["pin_dbm"] == pytest.approx(10 * math.log10(2.0 ** 2 / 800 / 1e-3), abs=0.01)
    assert got["pout_dbm"] == pytest.approx(10 * math.log10(4.0 ** 2 / 200 / 1e-3), abs=0.01)
    assert got["window_ns"] == pytest.approx(PERIODS / CARRIER_HZ * 1e9, abs=1e-6)


def test_window_is_an_even_number_of_whole_periods(tmp_path, monkeypatch, capsys):
    # 489 periods are cut to 488, so f0/2 stays on a bin
    write_dat(tmp_path, record(periods=PERIODS + 1))
    _, got, _ = run(tmp_path, monkeypatch, capsys)
    assert got["window_ns"] == pytest.approx(PERIODS / CARRIER_HZ * 1e9, abs=1e-6)
    assert got["out_half_dbc"] == pytest.approx(db(OUT["half"] / 4.0), abs=0.01)


def test_spur_doubled_reads_6db_higher(tmp_path, monkeypatch, capsys):
    write_dat(tmp_path, record(out=dict(OUT, spur=2 * OUT["spur"])))
    _, got, _ = run(tmp_path, monkeypatch, capsys)
    assert got["out_spur_dbc"] == pytest.approx(db(OUT["spur"] / 4.0) + db(2), abs=0.01)
    assert got["out_h2_dbc"] == pytest.approx(db(OUT["h2"] / 4.0), abs=0.01)


def test_harmonics_are_not_spurs(tmp_path, monkeypatch, capsys):
    # H2 is 20 dB above the spur, and the spur is still the one found
    write_dat(tmp_path, record(out=dict(OUT, h2=40 * OUT["spur"])))
    _, got, _ = run(tmp_path, monkeypatch, capsys)
    assert got["out_spur_ghz"] == pytest.approx(OUT["spur_hz"] / 1e9, abs=1e-6)
    assert got["out_spur_dbc"] == pytest.approx(db(OUT["spur"] / 4.0), abs=0.01)


@pytest.mark.parametrize("low, high", [(4e-4, 2e-4), (2e-4, 4e-4)])
def test_spur_takes_the_larger_of_two(tmp_path, monkeypatch, capsys, low, high):
    columns = record()
    t = columns["time"]
    columns["out"] = (tone(t, dict(OUT, spur=low, spur_hz=0.9e9))
                      + high * np.cos(2 * np.pi * 4.1e9 * t))
    write_dat(tmp_path, columns)
    _, got, _ = run(tmp_path, monkeypatch, capsys)
    assert got["out_spur_dbc"] == pytest.approx(db(max(low, high) / 4.0), abs=0.01)
    assert got["out_spur_ghz"] == pytest.approx(0.9 if low > high else 4.1, abs=1e-6)


def test_half_rate_component_is_a_spur(tmp_path, monkeypatch, capsys):
    write_dat(tmp_path, record(out=dict(OUT, half=10 * OUT["spur"])))
    _, got, _ = run(tmp_path, monkeypatch, capsys)
    assert got["out_spur_ghz"] == pytest.approx(CARRIER_HZ / 2e9, abs=1e-6)
    assert got["out_spur_dbc"] == pytest.approx(got["out_half_dbc"], abs=1e-9)


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    assert_post_fails(spectrum, tmp_path, monkeypatch, capsys, [spectrum.DATA_NAME, "not found"])


def test_garbled_line_fails(tmp_path, monkeypatch, capsys):
    write_dat(tmp_path, record())
    path = tmp_path / spectrum.DATA_NAME
    lines = path.read_text().splitlines()
    lines[700] = lines[700].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert_post_fails(spectrum, tmp_path, monkeypatch, capsys, [spectrum.DATA_NAME, "line 701", "non-numeric"])


def test_cut_file_fails(tmp_path, monkeypatch, capsys):
    write_dat(tmp_path, record())
    path = tmp_path / spectrum.DATA_NAME
    text = path.read_text()
    path.write_text(text[: len(text) // 3 + 7])
    assert_post_fails(spectrum, tmp_path, monkeypatch, capsys, [spectrum.DATA_NAME, "fields"])


def test_short_record_fails(tmp_path, monkeypatch, capsys):
    write_dat(tmp_path, record(periods=60))
    assert_post_fails(spectrum, tmp_path, monkeypatch, capsys, [spectrum.DATA_NAME, "carrier periods"])


def test_off_grid_step_fails(tmp_path, monkeypatch, capsys):
    columns = record()
    columns["time"] = columns["time"] * 1.1
    write_dat(tmp_path, columns)
    assert_post_fails(spectrum, tmp_path, monkeypatch, capsys, [spectrum.DATA_NAME, "not a whole number"])


def test_wrong_header_fails(tmp_path, monkeypatch, capsys):
    write_dat(tmp_path, record(), header="time src in out out_cm in_cm")
    assert_post_fails(spectrum, tmp_path, monkeypatch, capsys, [spectrum.DATA_NAME, "header"])


def test_silent_output_fails(tmp_path, monkeypatch, capsys):
    columns = record()
    columns["out"][:] = 0.0
    write_dat(tmp_path, columns)
    assert_post_fails(spectrum, tmp_path, monkeypatch, capsys, [spectrum.DATA_NAME, "not a finite number"])


def test_command_line(tmp_path):
    write_dat(tmp_path, record())
    names = ["pin_dbm", "pout_dbm"]
    for name, _ in spectrum.SIGNALS:
        names += [f"{name}_{part}" for part in ("h2_dbc", "h3_dbc", "half_dbc", "spur_dbc", "spur_ghz")]
    names.append("window_ns")
    check_command_line(SCRIPT, tmp_path, names, spectrum.DATA_NAME)
