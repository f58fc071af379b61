#!/usr/bin/env python3
"""Two-tone intermodulation and envelope ripple of the PA driver from two_tone.dat."""

import os
import pathlib
import sys

import numpy as np

# The wrdata reader and the figure format are shared with the CI post scripts.
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "bench" / "post"))
from compression import MeasureError, finite, read_wrdata, run_post  # noqa: E402

CENTRE_HZ = 2.44e9
SPACING_HZ = 20e6
R_SOURCE = 50.0
R_LOAD = 50.0
STEP_TOLERANCE = 0.01
GRID_TOLERANCE = 0.01
MAX_IMBALANCE_DB = 6.0
MIN_SAMPLES_PER_CYCLE = 8

COLUMNS = ("time", "src", "out", "gate", "lin_drain", "vcas")
DATA_NAME = "two_tone.dat"


def tones(spacing=SPACING_HZ):
    """Tone and third-order product frequencies: low, high, low product, high product."""
    low, high = CENTRE_HZ - spacing / 2, CENTRE_HZ + spacing / 2
    return low, high, 2 * low - high, 2 * high - low


def analysis_window(time, spacing=SPACING_HZ):
    """Slice of the last whole grid periods (two envelope periods each) on a uniform time grid."""
    grid_hz = spacing / 2
    highest = tones(spacing)[3]
    if time.size < 2:
        raise MeasureError("fewer than two time samples")
    step = (time[-1] - time[0]) / (time.size - 1)
    if step <= 0 or np.max(np.abs(np.diff(time) - step)) > STEP_TOLERANCE * step:
        raise MeasureError(f"time step is not uniform within {STEP_TOLERANCE:.0%}; linearize the transient")

    per_period = int(round(1.0 / (grid_hz * step)))
    if abs(per_period * step - 1.0 / grid_hz) > GRID_TOLERANCE * step:
        raise MeasureError(f"time step {step * 1e12:.4g} ps is not a whole fraction of {1e9 / grid_hz:g} ns")
    if 1.0 / (step * highest) < MIN_SAMPLES_PER_CYCLE:
        raise MeasureError(f"time step {step * 1e12:.4g} ps is too coarse for {highest / 1e9:g} GHz")

    periods = time.size // per_period
    if periods < 1:
        raise MeasureError(
            f"record spans {(time[-1] - time[0]) * 1e9:.4g} ns, less than two envelope periods "
            f"({2e9 / spacing:g} ns)"
        )
    return slice(time.size - periods * per_period, time.size)


def phasor(time, wave, freq):
    """Complex peak amplitude at freq, exact-bin DFT over the window."""
    return 2.0 * np.mean(wave * np.exp(-2j * np.pi * freq * time))


def dbm_into(amplitude, resistance):
    with np.errstate(divide="ignore"):
        return 10.0 * np.log10(np.abs(amplitude) ** 2 / (2.0 * resistance) / 1e-3)


def measure(folder, spacing=SPACING_HZ, r_source=R_SOURCE, r_load=R_LOAD):
    path = os.path.join(folder, DATA_NAME)
    data = read_wrdata(path, COLUMNS)
    f_low, f_high, f_imd3_low, f_imd3_high = tones(spacing)
    try:
        window = analysis_window(data["time"], spacing)
    except MeasureError as err:
        raise MeasureError(f"{path}: {err}") from None
    time = data["time"][window]

    def level(name, freq, resistance=r_load):
        return dbm_into(phasor(time, data[name][window], freq), resistance)

    # available power of the source is |V|^2 / 8R, or |V/2|^2 / 2R
    tone_in = [level("src", freq, 4.0 * r_source) for freq in (f_low, f_high)]
    tone_low = level("out", f_low)
    tone_high = level("out", f_high)
    for name, pair in (("source", tone_in), ("output", (tone_low, tone_high))):
        if not abs(pair[0] - pair[1]) <= MAX_IMBALANCE_DB:
            raise MeasureError(
                f"{path}: {name} tones are {pair[0]:.4g} and {pair[1]:.4g} dBm, "
                f"more than {MAX_IMBALANCE_DB:g} dB apart (a missing tone?)"
            )
    imd3_low = level("out", f_imd3_low) - tone_low
    imd3_high = level("out", f_imd3_high) - tone_high

    def ripple(name):
        return 1e3 * abs(phasor(time, data[name][window], spacing))

    figures = {
        "tone_out_dbm": (tone_low + tone_high) / 2.0,
        "imd3_dbc": max(imd3_low, imd3_high),
        "imd3_low_dbc": imd3_low,
        "imd3_high_dbc": imd3_high,
        "product_split_db": abs(imd3_low - imd3_high),
        "gate_ripple_mv": ripple("gate"),
        "lin_drain_ripple_mv": ripple("lin_drain"),
        "vcas_ripple_mv": ripple("vcas"),
        "tone_low_out_dbm": tone_low,
        "tone_high_out_dbm": tone_high,
        "tone_in_dbm": (tone_in[0] + tone_in[1]) / 2.0,
        "window_ns": (time[-1] - time[0] + (time[1] - time[0])) * 1e9,
    }
    return finite(figures, path)


def main(argv=None):
    return run_post("two_tone", measure, __doc__, argv)


if __name__ == "__main__":
    sys.exit(main())
