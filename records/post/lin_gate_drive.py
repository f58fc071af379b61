#!/usr/bin/env python3
"""Linearizer gate swing and phase against its drain, from the carrier AC point and the power ramp."""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "bench" / "post"))
from compression import (  # noqa: E402
    REFERENCE_CYCLES, SKIP_CYCLES, MeasureError, compression_point, cycle_table, finite, fundamental,
    read_wrdata, run_post, samples_per_period,
)

CARRIER_HZ = 2.44e9
R_DIFFERENTIAL = 100.0
NODES = ("lin_gate_p", "lin_drain_p", "interstage_p", "lin_gate_n", "lin_drain_n", "interstage_n")
AC_COLUMNS = ("frequency",) + tuple(f"{node}_{part}" for node in NODES for part in ("re", "im"))
RAMP_COLUMNS = ("time", "src", "out", "isup", "vsup") + NODES
AC_NAME = "lin_gate_drive_ac.dat"
RAMP_NAME = "lin_gate_drive_ramp.dat"


def ratio_figures(gate, reference, prefix):
    """Magnitude in dB and phase in degrees of gate over reference, the phase from 0 to 360."""
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = np.asarray(gate) / np.asarray(reference)
    # antiphase sits near 180, so the phase is kept off the wrap at +-180
    return {
        f"{prefix}_db": 20.0 * np.log10(np.abs(ratio)),
        f"{prefix}_deg": np.mod(np.degrees(np.angle(ratio)), 360.0),
    }


def carrier_point(path):
    data = read_wrdata(path, AC_COLUMNS)
    if data["frequency"].size != 1:
        raise MeasureError(f"{path}: {data['frequency'].size} frequency rows, expected one")
    if abs(data["frequency"][0] - CARRIER_HZ) > 1e-6 * CARRIER_HZ:
        raise MeasureError(f"{path}: frequency is {data['frequency'][0]:g} Hz, expected {CARRIER_HZ:g}")
    return {node: complex(data[f"{node}_re"][0], data[f"{node}_im"][0]) for node in NODES}


def cycle_phasors(data, skip=SKIP_CYCLES):
    """Fundamental of every node in every analysed cycle."""
    count = samples_per_period(data["time"], CARRIER_HZ)
    cycles = data["time"].size // count
    keep = slice(skip * count, cycles * count)
    time = data["time"][keep].reshape(-1, count)
    return {node: fundamental(time, data[node][keep].reshape(-1, count), CARRIER_HZ) for node in NODES}


def measure(folder):
    """Every gate-drive figure, in print order."""
    figures = {}

    # carrier point, both halves
    path = os.path.join(folder, AC_NAME)
    point = carrier_point(path)
    for side in "pn":
        gate = point[f"lin_gate_{side}"]
        figures.update(ratio_figures(gate, point[f"lin_drain_{side}"], f"ac_gate_drain_{side}"))
        figures.update(ratio_figures(gate, point[f"interstage_{side}"], f"ac_gate_interstage_{side}"))

    # ramp: small signal over the reference cycles, then at the input 1-dB point
    path = os.path.join(folder, RAMP_NAME)
    data = read_wrdata(path, RAMP_COLUMNS)
    try:
        table = cycle_table(data, CARRIER_HZ, SKIP_CYCLES, r_source=R_DIFFERENTIAL, r_load=R_DIFFERENTIAL)
        point = compression_point(table)
        phasors = cycle_phasors(data)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    ip1db = point["ip1db_dbm"]

    def at_ip1db(values):
        return float(np.interp(ip1db, table["pin_dbm"], values))

    for side in "pn":
        gate, drain = phasors[f"lin_gate_{side}"], phasors[f"lin_drain_{side}"]
        ratio = ratio_figures(gate, drain, "")
        figures[f"ss_gate_drain_{side}_db"] = float(np.mean(ratio["_db"][:REFERENCE_CYCLES]))
        figures[f"ss_gate_drain_{side}_deg"] = float(np.mean(ratio["_deg"][:REFERENCE_CYCLES]))
        figures[f"p1db_gate_drain_{side}_db"] = at_ip1db(ratio["_db"])
        figures[f"p1db_gate_drain_{side}_deg"] = at_ip1db(ratio["_deg"])
        figures[f"p1db_gate_{side}_mv"] = 1e3 * at_ip1db(np.abs(gate))
        figures[f"p1db_drain_{side}_mv"] = 1e3 * at_ip1db(np.abs(drain))
    figures["ip1db_dbm"] = ip1db
    figures["op1db_dbm"] = point["op1db_dbm"]
    return finite(figures, path)


def main(argv=None):
    return run_post("lin_gate_drive", measure, __doc__, argv)


if __name__ == "__main__":
    sys.exit(main())
