#!/usr/bin/env python3
"""Linearizer loss against available input power, driven gate and gate at AC ground, from the two ramps."""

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
GRID_DBM = np.arange(-28, 1, 4)
DEAD_GATE_DB = -60.0

COLUMNS = ("time", "src", "out", "isup", "vsup", "gate", "out_cold", "isup_cold", "gate_cold")
STATES = (("on", "linearizer_loss_on.dat"), ("off", "linearizer_loss_off.dat"))
VARIANTS = (("driven", ""), ("cold", "_cold"))


def grid_name(level, suffix=""):
    sign = "m" if level < 0 else "p" if level > 0 else ""
    return f"loss{suffix}_pin_{sign}{abs(int(level))}_db"


def variant_record(data, suffix):
    """The columns of one copy of the chain under the names that cycle_table reads."""
    return {
        "time": data["time"],
        "src": data["src"],
        "vsup": data["vsup"],
        "out": data["out" + suffix],
        "isup": data["isup" + suffix],
        "gate": data["gate" + suffix],
    }


def gate_gain_db(record, frequency=CARRIER_HZ, skip=SKIP_CYCLES):
    """Per analysed cycle, the gate amplitude over half the source amplitude, in dB."""
    count = samples_per_period(record["time"], frequency)
    cycles = record["time"].size // count
    keep = slice(skip * count, cycles * count)
    time = record["time"][keep].reshape(-1, count)
    v_src = fundamental(time, record["src"][keep].reshape(-1, count), frequency)
    v_gate = fundamental(time, record["gate"][keep].reshape(-1, count), frequency)
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = 20.0 * np.log10(np.abs(v_gate) / (np.abs(v_src) / 2.0))
    bad = np.flatnonzero(~np.isfinite(gain))
    if bad.size:
        raise MeasureError(f"gate gain is not finite at carrier cycle {skip + bad[0]} (zero signal?)")
    dead = np.flatnonzero(gain < DEAD_GATE_DB)
    if dead.size:
        raise MeasureError(f"gate gain is {gain[dead[0]]:.1f} dB at carrier cycle {skip + dead[0]}; no carrier on the gate")
    return gain


def on_grid(pin, values, grid):
    if np.any(np.diff(pin) <= 0):
        raise MeasureError("available input power does not rise from cycle to cycle")
    if np.min(grid) < pin[0] or np.max(grid) > pin[-1]:
        raise MeasureError(
            f"the ramp covers {pin[0]:.2f} to {pin[-1]:.2f} dBm, short of {np.min(grid):g} to {np.max(grid):g} dBm"
        )
    return np.interp(grid, pin, values)


def variant_figures(records, suffix):
    """Cycle tables, gate gains and compression points of one copy in both states."""
    result = {}
    for state, _ in STATES:
        record = variant_record(records[state], suffix)
        table = cycle_table(record)
        gate = gate_gain_db(record)
        if gate.size != table["pin_dbm"].size:
            raise MeasureError("gate and output records hold different numbers of cycles")
        result[state] = {"table": table, "gate_db": gate, "point": compression_point(table)}
    return result


def measure(folder):
    """Every loss figure, in print order."""
    records = {state: read_wrdata(os.path.join(folder, name), COLUMNS) for state, name in STATES}
    if records["on"]["time"].size != records["off"]["time"].size:
        raise MeasureError(f"{folder}: the two ramps hold different numbers of samples")

    variants = {}
    for variant, suffix in VARIANTS:
        try:
            variants[variant] = variant_figures(records, suffix)
        except MeasureError as error:
            raise MeasureError(f"{folder}, {variant} gate: {error}") from None

    # The product's input 1-dB point is the common reference, so both copies are read at the same input power.
    ip1db = variants["driven"]["on"]["point"]["ip1db_dbm"]
    grid = np.append(GRID_DBM, ip1db)

    figures = {"ip1db_dbm": ip1db}
    curves = {}
    for variant, suffix in VARIANTS:
        on, off = variants[variant]["on"], variants[variant]["off"]
        try:
            loss = (on_grid(off["table"]["pin_dbm"], off["gate_db"], grid)
                    - on_grid(on["table"]["pin_dbm"], on["gate_db"], grid))
        except MeasureError as error:
            raise MeasureError(f"{folder}, {variant} gate: {error}") from None
        small_signal = np.mean(off["gate_db"][:REFERENCE_CYCLES]) - np.mean(on["gate_db"][:REFERENCE_CYCLES])
        figures[f"ss_loss{suffix}_db"] = small_signal
        figures[f"loss_ip1db{suffix}_db"] = loss[-1]
        figures[f"op1db{suffix}_dbm"] = on["point"]["op1db_dbm"]
        figures[f"op1db_extension{suffix}_db"] = on["point"]["op1db_dbm"] - off["point"]["op1db_dbm"]
        curves[suffix] = loss[:-1]

    for suffix, loss in curves.items():
        for level, value in zip(GRID_DBM, loss):
            figures[grid_name(level, suffix)] = value
    return finite(figures)


def main(argv=None):
    return run_post("linearizer_loss", measure, __doc__, argv)


if __name__ == "__main__":
    sys.exit(main())
