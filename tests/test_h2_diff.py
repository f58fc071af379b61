"""Tests of bench/post/h2_diff.py on synthetic differential records."""

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench" / "post"))

import h2_diff  # noqa: E402
from compression import MeasureError  # noqa: E402

STEP = 12.807377e-12
OMEGA = 2 * math.pi * h2_diff.CARRIER_HZ


def record(folder, gain=10.0, compression_db=1.0, h2_dbc=-45.0, h3_dbc=-35.0, stop=120e-9, garble=False):
    time = np.arange(0.0, stop, STEP)
    small, drive = 0.05, 0.5
    level = np.where(time < 45e-9, small, drive)
    # the output's gain falls by compression_db at the drive level
    scale = np.where(time < 45e-9, gain, gain * 10 ** (-compression_db / 20))
    carrier = scale * level
    out = (carrier * np.sin(OMEGA * time)
           + carrier * 10 ** (h2_dbc / 20) * np.cos(2 * OMEGA * time + 0.3)
           + carrier * 10 ** (h3_dbc / 20) * np.sin(3 * OMEGA * time - 1.1))
    src = level * np.sin(OMEGA * time)
    lines = ["time src out"] + [f"{t:.9e} {s:.9e} {o:.9e}" for t, s, o in zip(time, src, out)]
    if garble:
        lines[500] = "1.0e-9 nan-ish 0.0"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / h2_diff.RECORD).write_text("\n".join(lines) + "\n")


def test_known_harmonics_and_compression(tmp_path):
    record(tmp_path)
    figures = h2_diff.measure(str(tmp_path))
    assert figures["h2_diff_dbc"] == pytest.approx(-45.0, abs=0.05)
    assert figures["h3_diff_dbc"] == pytest.approx(-35.0, abs=0.05)
    assert figures["compression_db"] == pytest.approx(1.0, abs=0.02)
    # 0.5 V open circuit behind 100 ohm gives 5 V less 1 dB into 100 ohm
    want = 10 * math.log10((5.0 * 10 ** (-1 / 20)) ** 2 / 200 / 1e-3)
    assert figures["pout_dbm"] == pytest.approx(want, abs=0.02)


def test_expansion_reads_negative(tmp_path):
    record(tmp_path, compression_db=-0.5, h2_dbc=-60.0)
    figures = h2_diff.measure(str(tmp_path))
    assert figures["compression_db"] == pytest.approx(-0.5, abs=0.02)
    assert figures["h2_diff_dbc"] == pytest.approx(-60.0, abs=0.1)


def test_short_record_fails(tmp_path):
    record(tmp_path, stop=90e-9)
    with pytest.raises(MeasureError, match="before the window"):
        h2_diff.measure(str(tmp_path))


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        h2_diff.measure(str(tmp_path))


def test_garbled_record_fails(tmp_path):
    record(tmp_path, garble=True)
    with pytest.raises(MeasureError):
        h2_diff.measure(str(tmp_path))


def test_command_line_fails_on_a_missing_record(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert h2_diff.main([]) == 1
    assert "h2_diff: error" in capsys.readouterr().err
