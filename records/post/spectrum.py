#!/usr/bin/env python3
"""Spectrum of the differential output and of each port's common mode from spectrum_diff.dat."""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "bench" / "post"))
from compression import CARRIER_HZ, MeasureError, dbc, dbm, finite, read_wrdata, run_post, samples_per_period  # noqa: E402

R_DIFFERENTIAL = 100.0
MIN_PERIODS = 100

COLUMNS = ("time", "src", "in", "out", "in_cm", "out_cm")
DATA_NAME = "spectrum_diff.dat"

# each signal and the differential fundamental its dBc are taken against
SIGNALS = (("out", "out"), ("out_cm", "out"), ("in_cm", "in"))


def analysis_window(time, frequency=CARRIER_HZ):
    """Samples per period and the slice of the last even number of whole carrier periods."""
    # An even count puts f0/2 on a bin of its own.
    count = samples_per_period(time, frequency)
    periods = (time.size // count) // 2 * 2
    if periods < MIN_PERIODS:
        raise MeasureError(f"record holds {time.size // count} carrier periods, need at least {MIN_PERIODS}")
    return periods, slice(time.size - periods * count, time.size)


def amplitudes(wave):
    """Peak amplitude of every bin of a record of whole periods."""
    return 2.0 * np.abs(np.fft.rfft(wave)) / wave.size


def largest_spur(spectrum, periods):
    """Bin of the largest component that is neither dc nor a harmonic of the carrier."""
    bins = np.arange(spectrum.size)
    candidates = np.flatnonzero((bins > 0) & (bins % periods != 0))
    return candidates[np.argmax(spectrum[candidates])]


def measure(folder):
    path = os.path.join(folder, DATA_NAME)
    data = read_wrdata(path, COLUMNS)
    try:
        periods, window = analysis_window(data["time"])
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    time = data["time"][window]
    span = time.size * (time[1] - time[0])
    spectra = {name: amplitudes(data[name][window]) for name in COLUMNS[1:]}

    # |V|^2 / 8R is the source's available power
    figures = {
        "pin_dbm": float(dbm(spectra["src"][periods] ** 2 / (8.0 * R_DIFFERENTIAL))),
        "pout_dbm": float(dbm(spectra["out"][periods] ** 2 / (2.0 * R_DIFFERENTIAL))),
    }
    for name, reference in SIGNALS:
        spectrum, carrier = spectra[name], spectra[reference][periods]
        spur = largest_spur(spectrum, periods)
        figures[f"{name}_h2_dbc"] = dbc(spectrum[2 * periods], carrier)
        figures[f"{name}_h3_dbc"] = dbc(spectrum[3 * periods], carrier)
        figures[f"{name}_half_dbc"] = dbc(spectrum[periods // 2], carrier)
        figures[f"{name}_spur_dbc"] = dbc(spectrum[spur], carrier)
        figures[f"{name}_spur_ghz"] = spur / span / 1e9
    figures["window_ns"] = span * 1e9
    return finite(figures, path)


def main(argv=None):
    return run_post("spectrum", measure, __doc__, argv)


if __name__ == "__main__":
    sys.exit(main())
