#!/usr/bin/env python3
"""Harmonics at the differential output at a fixed drive, against the small-signal gain before it."""

import os
import sys

import numpy as np

import compression
from compression import CARRIER_HZ, MeasureError, dbc, finite, fundamental, run_post

R_DIFFERENTIAL = 100.0
COLUMNS = ("time", "src", "out")
RECORD = "h2_diff.dat"

# windows of bench/h2_diff.sp (s): small signal before the step, the held drive at the end
SMALL_WINDOW = (20e-9, 40e-9)
DRIVE_WINDOW = (100e-9, 120e-9)


def window_cycles(data, window, frequency=CARRIER_HZ):
    """Whole carrier cycles inside a time window, one row each."""
    count = compression.samples_per_period(data["time"], frequency)
    time = data["time"]
    if time[-1] < window[1] * (1 - 1e-3):
        raise MeasureError(f"record ends at {time[-1] * 1e9:.1f} ns, before the window's end at {window[1] * 1e9:.1f} ns")
    first = int(np.searchsorted(time, window[0]))
    cycles = int(round((window[1] - window[0]) * frequency)) - 1
    last = first + cycles * count
    if cycles < 10 or last > time.size:
        raise MeasureError(f"window {window[0] * 1e9:g} to {window[1] * 1e9:g} ns holds too few carrier cycles")
    keep = slice(first, last)
    return {name: data[name][keep].reshape(-1, count) for name in data}


def harmonics(cycles, frequency=CARRIER_HZ):
    """Mean complex amplitude of the source, and of the output at f0, 2f0 and 3f0, over a window."""
    time = cycles["time"]
    return {
        "src": np.mean(fundamental(time, cycles["src"], frequency)),
        "out": np.mean(fundamental(time, cycles["out"], frequency)),
        "out2": np.mean(fundamental(time, cycles["out"], 2 * frequency)),
        "out3": np.mean(fundamental(time, cycles["out"], 3 * frequency)),
    }


def measure(folder):
    data = compression.read_wrdata(os.path.join(folder, RECORD), COLUMNS)
    try:
        small = harmonics(window_cycles(data, SMALL_WINDOW))
        drive = harmonics(window_cycles(data, DRIVE_WINDOW))
    except MeasureError as error:
        raise MeasureError(f"{os.path.join(folder, RECORD)}: {error}") from None
    if abs(small["src"]) == 0 or abs(drive["src"]) == 0:
        raise MeasureError(f"{os.path.join(folder, RECORD)}: no source signal")

    # transducer gain from the available power behind 100 ohm
    def gain_db(level):
        available = abs(level["src"]) ** 2 / (8.0 * R_DIFFERENTIAL)
        delivered = abs(level["out"]) ** 2 / (2.0 * R_DIFFERENTIAL)
        return 10.0 * np.log10(delivered / available)

    pout = abs(drive["out"]) ** 2 / (2.0 * R_DIFFERENTIAL)
    figures = {
        "h2_diff_dbc": dbc(drive["out2"], drive["out"]),
        "h3_diff_dbc": dbc(drive["out3"], drive["out"]),
        "compression_db": gain_db(small) - gain_db(drive),
        "pout_dbm": float(compression.dbm(pout)),
    }
    return finite(figures, os.path.join(folder, RECORD))


def main(argv=None):
    return run_post("h2_diff", measure, __doc__, argv)


if __name__ == "__main__":
    sys.exit(main())
