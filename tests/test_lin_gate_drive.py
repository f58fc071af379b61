"""Tests of the linearizer gate-drive post script on a synthetic carrier point and power ramp."""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "records" / "post"))

import lin_gate_drive  # noqa: E402
from conftest import assert_post_fails, run_main  # noqa: E402

CARRIER_HZ = 2.44e9
SAMPLES_PER_PERIOD = 32
PIN_START = -24.0
PIN_STOP = 4.0
DB_PER_CYCLE = 0.05
VSAT = 0.3
OUT_GAIN = 8.0
DRAIN_GAIN = 2.0

# gate over drain of each half: dB and degrees at small signal, then a linear drift above -12 dBm
GATE_DRAIN = {"p": (0.4, 163.0, -0.02, 0.3), "n": (0.5, 181.0, -0.01, -0.2)}
DRIFT_FROM_DBM = -12.0


def source_amplitude(pin):
    return np.sqrt(8 * 100 * 1e-3 * 10 ** (np.asarray(pin) / 10))


def rapp(amplitude):
    return OUT_GAIN * amplitude / (1 + (amplitude / VSAT) ** 4) ** 0.25


def gate_drain(pin, side):
    db, degrees, db_slope, degree_slope = GATE_DRAIN[side]
    drift = np.maximum(np.asarray(pin) - DRIFT_FROM_DBM, 0.0)
    return db + db_slope * drift, degrees + degree_slope * drift


def ramp():
    cycles = int(round((PIN_STOP - PIN_START) / DB_PER_CYCLE))
    t = np.arange(cycles * SAMPLES_PER_PERIOD) / (CARRIER_HZ * SAMPLES_PER_PERIOD)
    wt = 2 * np.pi * CARRIER_HZ * t
    pin = PIN_START + DB_PER_CYCLE * CARRIER_HZ * t
    source = source_amplitude(pin)
    data = {
        "time": t,
        "src": source * np.sin(wt),
        "out": rapp(source / 2) * np.sin(wt + 2.9),
        "isup": np.full_like(t, 0.05),
        "vsup": np.full_like(t, 3.3),
    }
    for sign, side in ((1, "p"), (-1, "n")):
        db, degrees = gate_drain(pin, side)
        drain = sign * DRAIN_GAIN * source
        data[f"interstage_{side}"] = 1.2 * drain * np.sin(wt - 0.2)
        data[f"lin_drain_{side}"] = 0.1 + drain * np.sin(wt)
        data[f"lin_gate_{side}"] = 1.1 + drain * 10 ** (db / 20) * np.sin(wt + np.radians(degrees))
    return data


def carrier_point(frequency=CARRIER_HZ):
    phasors = {
        "lin_drain_p": 1.4 * np.exp(1j * np.radians(60.0)),
        "interstage_p": 1.5 * np.exp(1j * np.radians(46.0)),
    }
    phasors["lin_gate_p"] = phasors["lin_drain_p"] * 10 ** (0.4 / 20) * np.exp(1j * np.radians(163.0))
    phasors["lin_drain_n"] = -phasors["lin_drain_p"]
    phasors["interstage_n"] = -phasors["interstage_p"]
    phasors["lin_gate_n"] = phasors["interstage_n"] * 10 ** (-0.2 / 20) * np.exp(1j * np.radians(-179.0))
    columns = {"frequency": np.array([frequency])}
    for node, value in phasors.items():
        columns[f"{node}_re"] = np.array([value.real])
        columns[f"{node}_im"] = np.array([value.imag])
    return columns


def write_dat(path, columns, names):
    data = np.column_stack([columns[name] for name in names])
    np.savetxt(path, data, fmt="%.12e", header=" ".join(names), comments="")


def write_case(folder, point=None, data=None):
    write_dat(folder / lin_gate_drive.AC_NAME, carrier_point() if point is None else point,
              lin_gate_drive.AC_COLUMNS)
    write_dat(folder / lin_gate_drive.RAMP_NAME, ramp() if data is None else data, lin_gate_drive.RAMP_COLUMNS)


def input_1db():
    def gain(pin):
        return 20 * np.log10(rapp(source_amplitude(pin) / 2) / (source_amplitude(pin) / 2))

    target = gain(-23.0) - 1.0
    low, high = -20.0, PIN_STOP
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if gain(middle) > target else (low, middle)
    return low, target + low


def test_carrier_point_is_known(tmp_path, monkeypatch, capsys):
    write_case(tmp_path)
    status, got, _ = run_main(lin_gate_drive, tmp_path, monkeypatch, capsys)
    assert status == 0
    assert got["ac_gate_drain_p_db"] == pytest.approx(0.4, abs=1e-4)
    assert got["ac_gate_drain_p_deg"] == pytest.approx(163.0, abs=1e-3)
    assert got["ac_gate_interstage_p_db"] == pytest.approx(0.4 + 20 * np.log10(1.4 / 1.5), abs=1e-4)
    assert got["ac_gate_interstage_p_deg"] == pytest.approx(177.0, abs=1e-3)
    # antiphase is kept off the wrap, so -179 degrees reads 181
    assert got["ac_gate_interstage_n_db"] == pytest.approx(-0.2, abs=1e-4)
    assert got["ac_gate_interstage_n_deg"] == pytest.approx(181.0, abs=1e-3)


def test_ramp_figures_are_known(tmp_path, monkeypatch, capsys):
    write_case(tmp_path)
    _, got, _ = run_main(lin_gate_drive, tmp_path, monkeypatch, capsys)
    ip1db, op1db = input_1db()
    assert got["ip1db_dbm"] == pytest.approx(ip1db, abs=0.03)
    assert got["op1db_dbm"] == pytest.approx(op1db, abs=0.03)
    for side in "pn":
        db, degrees = GATE_DRAIN[side][:2]
        assert got[f"ss_gate_drain_{side}_db"] == pytest.approx(db, abs=0.01)
        assert got[f"ss_gate_drain_{side}_deg"] == pytest.approx(degrees, abs=0.05)
        db, degrees = gate_drain(got["ip1db_dbm"], side)
        assert got[f"p1db_gate_drain_{side}_db"] == pytest.approx(float(db), abs=0.01)
        assert got[f"p1db_gate_drain_{side}_deg"] == pytest.approx(float(degrees), abs=0.05)
        drain_mv = 1e3 * DRAIN_GAIN * float(source_amplitude(got["ip1db_dbm"]))
        assert got[f"p1db_drain_{side}_mv"] == pytest.approx(drain_mv, rel=2e-3)
        assert got[f"p1db_gate_{side}_mv"] == pytest.approx(drain_mv * 10 ** (float(db) / 20), rel=2e-3)


def test_missing_carrier_point_fails(tmp_path, monkeypatch, capsys):
    write_case(tmp_path)
    (tmp_path / lin_gate_drive.AC_NAME).unlink()
    assert_post_fails(lin_gate_drive, tmp_path, monkeypatch, capsys, [lin_gate_drive.AC_NAME, "not found"])


def test_carrier_point_off_the_carrier_fails(tmp_path, monkeypatch, capsys):
    write_case(tmp_path, point=carrier_point(2.4e9))
    assert_post_fails(lin_gate_drive, tmp_path, monkeypatch, capsys, ["frequency"])


def test_ramp_without_compression_fails(tmp_path, monkeypatch, capsys):
    data = ramp()
    data["out"] = 4.0 * data["src"]
    write_case(tmp_path, data=data)
    assert_post_fails(lin_gate_drive, tmp_path, monkeypatch, capsys, [lin_gate_drive.RAMP_NAME, "no compression point"])


def test_dead_gate_fails(tmp_path, monkeypatch, capsys):
    data = ramp()
    data["lin_drain_p"] = np.zeros_like(data["time"])
    write_case(tmp_path, data=data)
    assert_post_fails(lin_gate_drive, tmp_path, monkeypatch, capsys, ["not a finite number"])
