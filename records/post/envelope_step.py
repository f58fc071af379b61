#!/usr/bin/env python3
"""Settling of every envelope-following node and of the output after an envelope step, from envelope_step.dat.

Each node is read as its mean over a carrier cycle. Its step is the final level less the level
before the step, its swing is its largest distance from the final level (the level before the step
included), and its settling is the time from the step until it stays within a tenth of its swing.
A node that kicks and comes back has a step near zero and still a swing and a settling time.
"""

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
SETTLE_FRACTION = 0.1
OUT_BAND_DB = 0.1
MAX_DRIFT = 0.1

# the linearizer drain first; the others are the bias nodes that could hold envelope memory
NODES = ("lin_drain", "lin_gate", "lin_gbias", "vcas", "gate", "vbias_ps", "gs_gate", "vbias_gs")
COLUMNS = ("time", "src", "out") + NODES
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
    table = {
        "time": np.mean(time, axis=1),
        "src": np.abs(2.0 * np.mean(per_cycle("src") * carrier, axis=1)),
        "out": np.abs(2.0 * np.mean(per_cycle("out") * carrier, axis=1)),
    }
    for name in NODES:
        table[name] = np.mean(per_cycle(name), axis=1)
    return table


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
    final = final_window(time)
    if np.count_nonzero(before) < MIN_CYCLES:
        raise MeasureError(f"fewer than {MIN_CYCLES} carrier cycles before the step")
    if time[final][0] < t_step + 1e-9 * GUARD_NS:
        raise MeasureError(f"the last {FINAL_NS:g} ns of the record reach back to the step")
    return np.mean(values[before]), np.mean(values[final]), final


def final_window(time):
    """Cycles in the final window of the record."""
    return time > time[-1] - 1e-9 * FINAL_NS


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


def node_figures(time, values, t_step, name):
    """Step, swing and settling of one node's cycle mean."""
    before, final_level, final = levels(time, values, t_step)
    after = time > t_step
    excursion = max(abs(before - final_level), np.max(np.abs(values[after] - final_level)))
    band = SETTLE_FRACTION * excursion
    if band == 0:
        raise MeasureError(f"the {name} level does not move")
    return {
        f"{name}_step_mv": 1e3 * (final_level - before),
        f"{name}_swing_mv": 1e3 * excursion,
        f"{name}_settle_ns": settling_ns(time, values, t_step, final_level, band, final, name),
    }, final_level


def measure(folder):
    path = os.path.join(folder, DATA_NAME)
    data = read_wrdata(path, COLUMNS)
    figures = {}
    try:
        table = cycles(data)
        time = table["time"]
        t_step = step_time(time, table["src"])

        for name in NODES:
            node, final_level = node_figures(time, table[name], t_step, name)
            figures.update(node)
            if name == "lin_drain":
                figures["lin_drain_final_mv"] = 1e3 * final_level

        with np.errstate(divide="ignore"):
            out_dbm = 10.0 * np.log10(table["out"] ** 2 / (2.0 * R_LOAD) / 1e-3)
            in_dbm = 10.0 * np.log10(table["src"] ** 2 / (8.0 * R_SOURCE) / 1e-3)
        if not np.all(np.isfinite(out_dbm)):
            raise MeasureError("the output amplitude is zero in a carrier cycle")
        _, out_final, _ = levels(time, out_dbm, t_step)
        out_settle = settling_ns(time, out_dbm, t_step, out_final, OUT_BAND_DB, final_window(time), "out")
    except MeasureError as err:
        raise MeasureError(f"{path}: {err}") from None

    figures.update({
        "out_settle_ns": out_settle,
        "out_final_dbm": out_final,
        "in_final_dbm": np.mean(in_dbm[final_window(time)]),
        "step_ns": 1e9 * t_step,
    })
    return finite(figures, path)


def main(argv=None):
    return run_post("envelope_step", measure, __doc__, argv)


if __name__ == "__main__":
    sys.exit(main())
