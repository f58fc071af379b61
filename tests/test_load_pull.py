"""Tests of records/load_pull.py on synthetic ramps, with ngspice replaced."""

import argparse
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "records"))

import load_pull  # noqa: E402
import test_compression as ramps  # noqa: E402
from compression import MeasureError  # noqa: E402


def write_ramp(folder, out_scale=1.0, i_scale=1.0):
    folder.mkdir(parents=True, exist_ok=True)
    columns = ramps.ramp(ramps.CURVE, out_scale=out_scale, i_scale=i_scale)
    data = np.column_stack([columns[name] for name in load_pull.COLUMNS])
    np.savetxt(folder / "load_pull.dat", data, fmt="%.9e", header=" ".join(load_pull.COLUMNS), comments="")


def trap_impedance(harmonic, trap=load_pull.TRAP_OHM):
    """A series LC resonant at harmonic times the carrier, at the carrier."""
    w0 = 2 * math.pi * load_pull.CARRIER_HZ
    inductance = trap / (harmonic * w0)
    capacitance = 1 / ((harmonic * w0) ** 2 * inductance)
    return 1j * w0 * inductance + 1 / (1j * w0 * capacitance)


@pytest.mark.parametrize("load", [75 + 30j, 60 + 0j, 130 + 60j])
def test_branch_beside_the_traps_and_choke_gives_the_load(load):
    branch = load_pull.branch(load.real, load.imag)
    w0 = 2 * math.pi * load_pull.CARRIER_HZ
    choke = w0 * 8e-9 * (0.1 + 1j)
    drain = 1 / (1 / branch + 1 / trap_impedance(2) + 1 / trap_impedance(3) + 1 / choke)
    assert drain == pytest.approx(load, abs=1e-6)
    # the traps and the choke move the branch well away from the load itself
    assert abs(branch - load) > 1.0


def test_measure_matches_the_closed_form(tmp_path):
    write_ramp(tmp_path)
    got = load_pull.measure(tmp_path)
    want = ramps.expected(ramps.CURVE)
    assert got["op1db_dbm"] == pytest.approx(want["op1db_dbm"], abs=0.05)
    assert got["pae_pct"] == pytest.approx(want["pae_pct"], abs=0.5)


@pytest.mark.parametrize("first, second", [(1.0, 2.0), (2.0, 1.0)])
def test_sweep_names_each_load_and_picks_the_best(tmp_path, monkeypatch, first, second):
    # the 100 ohm load gets the larger output swing, so the higher OP1dB
    scales = {"r60_x30": first, "r100_x30": second}

    def fake_simulate(deck, folder):
        assert "r_load=" in deck
        write_ramp(folder, out_scale=scales[folder.name])

    monkeypatch.setattr(load_pull, "simulate", fake_simulate)
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    figures = load_pull.sweep(tmp_path, (60.0, 100.0), (30.0,))
    assert figures["r100_x30_op1db_dbm"] - figures["r60_x30_op1db_dbm"] == pytest.approx(
        20 * math.log10(second / first), abs=0.05)
    assert figures["best_op1db_r_ohm"] == (100.0 if second > first else 60.0)
    assert figures["best_op1db_x_ohm"] == 30.0
    assert figures["best_op1db_dbm"] == max(figures["r60_x30_op1db_dbm"], figures["r100_x30_op1db_dbm"])


def test_default_grid_prints_thirty_figures(tmp_path, monkeypatch):
    monkeypatch.setattr(load_pull, "simulate", lambda deck, folder: write_ramp(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    figures = load_pull.sweep(tmp_path, load_pull.RESISTANCES, load_pull.REACTANCES)
    assert len(figures) == 30
    assert "r130_x60_pae_pct" in figures


def test_negative_reactance_is_named_and_built():
    assert load_pull.load_name(75.0, -30.0) == "r75_xm30"
    assert load_pull.reactance_line(-30.0).startswith("Cx ")
    assert load_pull.reactance_line(30.0).startswith("Lx ")


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        load_pull.measure(tmp_path)


def test_garbled_record_fails(tmp_path):
    write_ramp(tmp_path)
    path = tmp_path / "load_pull.dat"
    lines = path.read_text().splitlines()
    lines[300] = lines[300].replace(lines[300].split()[2], "1.2.3", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="line 301"):
        load_pull.measure(tmp_path)


def test_without_signoff_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(load_pull, "simulate", lambda deck, folder: None)
    with pytest.raises(MeasureError, match="SIGNOFF_HEADER"):
        load_pull.sweep(tmp_path, (75.0,), (30.0,))


def test_bad_grid_is_refused():
    with pytest.raises(argparse.ArgumentTypeError):
        load_pull.numbers("75,abc")
    assert load_pull.main(["--r", "0,75"]) == 1
