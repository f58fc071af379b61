"""Tests of the linearizer-loss post script on synthetic power ramps with known losses."""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "records" / "post"))

import linearizer_loss  # noqa: E402
from conftest import assert_post_fails, check_command_line, run_main  # noqa: E402

SCRIPT = ROOT / "records" / "post" / "linearizer_loss.py"
CASES = pathlib.Path(__file__).resolve().parent / "cases"
CARRIER_HZ = 2.44e9
SAMPLES_PER_PERIOD = 32
PIN_START = -30.0
PIN_STOP = 4.0
DB_PER_CYCLE = 0.05
GATE_DC = 0.8
VSAT = 0.3
OUT_GAIN = 4.0
NAMES = [
    "ip1db_dbm", "ss_loss_db", "loss_ip1db_db", "op1db_dbm", "op1db_extension_db",
    "ss_loss_cold_db", "loss_ip1db_cold_db", "op1db_cold_dbm", "op1db_extension_cold_db",
] + [f"loss{suffix}_pin_{level}_db" for suffix in ("", "_cold")
     for level in ("m28", "m24", "m20", "m16", "m12", "m8", "m4", "0")]


# The synthetic chain is memoryless. The gate amplitude is the source amplitude less a loss
# L(pin) in dB, which is zero with the linearizer disabled, and the load voltage is a Rapp
# curve (p = 2) of the gate amplitude. The expected figures come from these closed forms.
def loss_driven(pin):
    return np.where(pin <= -20, 3.0, 3.0 - 0.15 * (pin + 20))


def loss_cold(pin):
    return np.where(pin <= -14, 4.0, 4.0 - 0.2 * (pin + 14))


def no_loss(pin):
    return np.zeros_like(pin)


def source_amplitude(pin):
    return np.sqrt(8 * 50 * 1e-3 * 10 ** (np.asarray(pin) / 10))


def rapp(amplitude):
    return OUT_GAIN * amplitude / (1 + (amplitude / VSAT) ** 4) ** 0.25


def gate_amplitude(pin, loss):
    return source_amplitude(pin) * 10 ** (-loss(pin) / 20)


def ramp(loss, loss_cold_copy, pin_stop=PIN_STOP):
    cycles = int(round((pin_stop - PIN_START) / DB_PER_CYCLE))
    t = np.arange(cycles * SAMPLES_PER_PERIOD) / (CARRIER_HZ * SAMPLES_PER_PERIOD)
    wt = 2 * np.pi * CARRIER_HZ * t
    pin = PIN_START + DB_PER_CYCLE * CARRIER_HZ * t
    gate = gate_amplitude(pin, loss)
    gate_cold = gate_amplitude(pin, loss_cold_copy)
    return {
        "time": t,
        "src": source_amplitude(pin) * np.sin(wt),
        "out": rapp(gate) * np.sin(wt + 2.9),
        "isup": np.full_like(t, 0.02) * (1 + 0.2 * np.cos(2 * wt)),
        "vsup": np.full_like(t, 3.3),
        "gate": GATE_DC + gate * np.sin(wt + 0.3),
        "out_cold": rapp(gate_cold) * np.sin(wt - 1.1),
        "isup_cold": np.full_like(t, 0.021),
        "gate_cold": GATE_DC - 0.1 + gate_cold * np.sin(wt + 0.5),
    }


def write_dat(path, columns, names=linearizer_loss.COLUMNS):
    data = np.column_stack([columns[name] for name in names])
    np.savetxt(path, data, fmt="%.12e", header=" ".join(names), comments="")


def write_ramps(folder, on=None, off=None):
    write_dat(folder / "linearizer_loss_on.dat", ramp(loss_driven, loss_cold) if on is None else on)
    write_dat(folder / "linearizer_loss_off.dat", ramp(no_loss, no_loss) if off is None else off)


def input_1db(loss):
    """Input power where the output gain is 1 dB under its small-signal value, by bisection."""
    def gain(pin):
        return 20 * np.log10(rapp(gate_amplitude(pin, loss)) / (source_amplitude(pin) / 2))

    target = gain(-29.0) - 1.0
    low, high = -20.0, PIN_STOP
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if gain(middle) > target else (low, middle)
    return low, target + low


def run(folder, monkeypatch, capsys):
    return run_main(linearizer_loss, folder, monkeypatch, capsys)


def assert_fails(folder, monkeypatch, capsys, words):
    assert_post_fails(linearizer_loss, folder, monkeypatch, capsys, words)


def test_losses_are_known(tmp_path, monkeypatch, capsys):
    write_ramps(tmp_path)
    status, got, _ = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert list(got) == NAMES

    ip1db, op1db = input_1db(loss_driven)
    assert got["ip1db_dbm"] == pytest.approx(ip1db, abs=0.03)
    assert got["op1db_dbm"] == pytest.approx(op1db, abs=0.03)
    assert got["ss_loss_db"] == pytest.approx(3.0, abs=0.01)
    assert got["ss_loss_cold_db"] == pytest.approx(4.0, abs=0.01)
    assert got["loss_ip1db_db"] == pytest.approx(float(loss_driven(ip1db)), abs=0.01)
    assert got["loss_ip1db_cold_db"] == pytest.approx(float(loss_cold(ip1db)), abs=0.01)
    for level in range(-28, 1, 4):
        name = linearizer_loss.grid_name(level)
        assert got[name] == pytest.approx(float(loss_driven(level)), abs=0.01), name
        name = linearizer_loss.grid_name(level, "_cold")
        assert got[name] == pytest.approx(float(loss_cold(level)), abs=0.01), name


def test_extensions_are_known(tmp_path, monkeypatch, capsys):
    write_ramps(tmp_path)
    _, got, _ = run(tmp_path, monkeypatch, capsys)
    _, op1db_off = input_1db(no_loss)
    _, op1db_cold = input_1db(loss_cold)
    assert got["op1db_cold_dbm"] == pytest.approx(op1db_cold, abs=0.03)
    assert got["op1db_extension_db"] == pytest.approx(input_1db(loss_driven)[1] - op1db_off, abs=0.05)
    assert got["op1db_extension_cold_db"] == pytest.approx(op1db_cold - op1db_off, abs=0.05)
    assert got["op1db_extension_db"] > got["op1db_extension_cold_db"] > 0


def test_loss_below_the_disabled_gain_reads_negative(tmp_path, monkeypatch, capsys):
    # the driven copy's loss runs through zero at 0 dBm and is negative above it
    write_ramps(tmp_path)
    _, got, _ = run(tmp_path, monkeypatch, capsys)
    assert got["loss_pin_0_db"] == pytest.approx(0.0, abs=0.01)
    assert got["loss_pin_m4_db"] == pytest.approx(0.6, abs=0.01)

    write_ramps(tmp_path, on=ramp(no_loss, no_loss), off=ramp(loss_driven, loss_cold))
    _, got, _ = run(tmp_path, monkeypatch, capsys)
    assert got["ss_loss_db"] == pytest.approx(-3.0, abs=0.01)
    assert got["loss_cold_pin_m8_db"] == pytest.approx(-float(loss_cold(-8)), abs=0.01)


def test_copies_are_read_from_their_own_columns(tmp_path, monkeypatch, capsys):
    write_ramps(tmp_path, on=ramp(loss_cold, loss_driven))
    _, got, _ = run(tmp_path, monkeypatch, capsys)
    assert got["ss_loss_db"] == pytest.approx(4.0, abs=0.01)
    assert got["ss_loss_cold_db"] == pytest.approx(3.0, abs=0.01)


def test_grid_names():
    assert linearizer_loss.grid_name(-28) == "loss_pin_m28_db"
    assert linearizer_loss.grid_name(0, "_cold") == "loss_cold_pin_0_db"
    assert linearizer_loss.grid_name(4) == "loss_pin_p4_db"


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    write_ramps(tmp_path)
    (tmp_path / "linearizer_loss_off.dat").unlink()
    assert_fails(tmp_path, monkeypatch, capsys, ["linearizer_loss_off.dat", "not found"])


def test_truncated_file_fails(tmp_path, monkeypatch, capsys):
    write_ramps(tmp_path)
    (tmp_path / "linearizer_loss_on.dat").write_text((CASES / "linearizer_loss_truncated.dat").read_text())
    assert_fails(tmp_path, monkeypatch, capsys, ["linearizer_loss_on.dat", "line 4 has 4 fields"])


def test_garbled_file_fails(tmp_path, monkeypatch, capsys):
    write_ramps(tmp_path)
    (tmp_path / "linearizer_loss_off.dat").write_text((CASES / "linearizer_loss_garbled.dat").read_text())
    assert_fails(tmp_path, monkeypatch, capsys, ["linearizer_loss_off.dat", "line 4", "non-numeric"])


def test_missing_column_fails(tmp_path, monkeypatch, capsys):
    write_ramps(tmp_path)
    names = [name for name in linearizer_loss.COLUMNS if name != "gate_cold"]
    write_dat(tmp_path / "linearizer_loss_on.dat", ramp(loss_driven, loss_cold), names)
    assert_fails(tmp_path, monkeypatch, capsys, ["linearizer_loss_on.dat", "header"])


def test_short_ramp_fails(tmp_path, monkeypatch, capsys):
    write_ramps(tmp_path, on=ramp(loss_driven, loss_cold, pin_stop=-1.0), off=ramp(no_loss, no_loss, pin_stop=-1.0))
    assert_fails(tmp_path, monkeypatch, capsys, ["driven gate", "short of"])


def test_ramps_of_different_length_fail(tmp_path, monkeypatch, capsys):
    write_ramps(tmp_path, off=ramp(no_loss, no_loss, pin_stop=3.0))
    assert_fails(tmp_path, monkeypatch, capsys, ["different numbers of samples"])


def test_dead_gate_fails(tmp_path, monkeypatch, capsys):
    on = ramp(loss_driven, loss_cold)
    on["gate_cold"] = np.full_like(on["time"], GATE_DC)
    write_ramps(tmp_path, on=on)
    assert_fails(tmp_path, monkeypatch, capsys, ["cold gate", "no carrier on the gate"])


def test_nan_fails(tmp_path, monkeypatch, capsys):
    on = ramp(loss_driven, loss_cold)
    on["gate_cold"][5000] = np.nan
    write_ramps(tmp_path, on=on)
    assert_fails(tmp_path, monkeypatch, capsys, ["linearizer_loss_on.dat", "gate_cold", "not a finite number"])


def test_command_line(tmp_path):
    write_ramps(tmp_path)
    check_command_line(SCRIPT, tmp_path, NAMES, "linearizer_loss_on.dat")
