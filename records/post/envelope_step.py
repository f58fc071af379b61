#!/usr/bin/env python3
"""Settling of the linearizer drain level and the output after an envelope step, from envelope_step.dat."""

import os
import pathlib
import sys

import numpy as np

# The wrdata reader, the carrier grid check and the figure format are shared with the CI post scripts.
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "bench" / "post"))
from compression import MeasureError, finite, read_wrdata, run_post, samples_per_period  # noqa: E402

CARRIER_HZ = 2.44e9
R_SOURCE = 50.0
R_LOAD = 50.0
BEFORE_NS = 10.0
GUARD_NS = 1.0
FINAL_NS = 20.0
MIN_CYCLES = 5
MIN_SOURCE_STEP = 0.1
DRAIN_BAND = 0.1
OUT_BAND_DB = 0.1
MAX_DRIFT = 0.1

COLUMNS = ("time", "src", "out", "lin_drain")
DATA_NAME = "envelope_step.dat"


def cycles(data):
    """Per carrier cycle: centre time, source and output amplitude, mean drain level."""
    count = samples_per_period(data["time"], CARRIER_HZ)
    total = data["time"].size // count
    if total < 3 * MIN_CYCLES:
        raise MeasureError(f"record holds {total} carrier cycles, need at least {3 * MIN_CYCLES}")

    def per_cycle(name):
        return data[name][: total * count].reshape(total, count)

    time = per_cycle("time")
    carrier = np.exp(-2j * np.pi * CARRIER_HZ * time)
    return {
        "time": np.mean(time, axis=1),
        "src": np.abs(2.0 * np.mean(per_cycle("src") * carrier, axis=1)),
        "out": np.abs(2.0 * np.mean(per_cycle("out") * carrier, axis=1)),
        "lin_drain": np.mean(per_cycle("lin_drain"), axis=1),
    }


def step_time(time, amplitude):
    """Instant the source amplitude passes half way between its first and last levels."""
    first = np.mean(amplitude[:MIN_CYCLES])
    last = np.mean(amplitude[-MIN_CYCLES:])
    if abs(last - first) < MIN_SOURCE_STEP * max(first, last):
        raise MeasureError("the source amplitude does not step")
    half = (first + last) / 2.0
    crossed = np.flatnonzero((amplitude - half) * np.sign(last - first) >= 0)
    k = crossed[0]
    if k == 0:
        raise MeasureError("the source steps in the first carrier cycle")
    fraction = (half - amplitude[k - 1]) / (amplitude[k] - amplitude[k - 1])
    return time[k - 1] + fraction * (time[k] - time[k - 1])


def levels(time, values, t_step):
    """Mean level just before the step and over the final window."""
    before = (time > t_step - 1e-9 * (BEFORE_NS + GUARD_NS)) & (time < t_step - 1e-9 * GUARD_NS)
    final = time > time[-1] - 1e-9 * FINAL_NS
    if np.count_nonzero(before) < MIN_CYCLES:
        raise MeasureError(f"fewer than {MIN_CYCLES} carrier cycles before the step")
    if time[final][0] < t_step + 1e-9 * GUARD_NS:
        raise MeasureError(f"the last {FINAL_NS:g} ns of the record reach back to the step")
    return np.mean(values[before]), np.mean(values[final]), final


def settling_ns(time, values, t_step, final_level, band, final, name):
    """Time from the step to the first cycle from which every cycle is within band of the final level."""
    tail = values[final]
    quarter = max(tail.size // 4, 1)
    drift = abs(np.mean(tail[-quarter:]) - np.mean(tail[:quarter]))
    outside = np.abs(values - final_level) > band
    if np.any(outside[final]) or not drift <= MAX_DRIFT * band:
        raise MeasureError(f"{name} is not settled, it still moves by {drift:.4g} over the last {FINAL_NS:g} ns")
    after = np.flatnonzero(time > t_step)
    late = after[outside[after]]
    first_settled = after[0] if late.size == 0 else late[-1] + 1
    return 1e9 * (time[first_settled] - t_step)


def measure(folder):
    path = os.path.join(folder, DATA_NAME)
    data = read_wrdata(path, COLUMNS)
    try:
        table = cycles(data)
        time = table["time"]
        t_step = step_time(time, table["src"])

        drain_before, drain_final, final = levels(time, table["lin_drain"], t_step)
        drain_step = drain_final - drain_before
        drain_band = DRAIN_BAND * abs(drain_step)
        if drain_band == 0:
            raise MeasureError("the linearizer drain level does not move")
        drain_settle = settling_ns(time, table["lin_drain"], t_step, drain_final, drain_band, final, "lin_drain")

        with np.errstate(divide="ignore"):
            out_dbm = 10.0 * np.log10(table["out"] ** 2 / (2.0 * R_LOAD) / 1e-3)
            in_dbm = 10.0 * np.log10(table["src"] ** 2 / (8.0 * R_SOURCE) / 1e-3)
        if not np.all(np.isfinite(out_dbm)):
            raise MeasureError("the output amplitude is zero in a carrier cycle")
        _, out_final, _ = levels(time, out_dbm, t_step)
        out_settle = settling_ns(time, out_dbm, t_step, out_final, OUT_BAND_DB, final, "out")
    except MeasureError as err:
        raise MeasureError(f"{path}: {err}") from None

    figures = {
        "lin_drain_step_mv": 1e3 * drain_step,
        "lin_drain_settle_ns": drain_settle,
        "out_settle_ns": out_settle,
        "lin_drain_final_mv": 1e3 * drain_final,
        "out_final_dbm": out_final,
        "in_final_dbm": np.mean(in_dbm[final]),
        "step_ns": 1e9 * t_step,
    }
    return finite(figures, path)


def main(argv=None):
    return run_post("envelope_step", measure, __doc__, argv)


if __name__ == "__main__":
    sys.exit(main())
