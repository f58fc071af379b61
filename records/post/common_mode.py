#!/usr/bin/env python3
"""Common-mode gain of the differential PA driver over the sweep, beside the mixed-mode figures."""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "bench" / "post"))
import sparams  # noqa: E402
import sparams_diff  # noqa: E402
from compression import MeasureError, finite, run_post  # noqa: E402

SECOND_HARMONIC_HZ = 2 * sparams.CARRIER_HZ


def common_mode_gain(two_port):
    """Peak |Scc21| in dB with its frequency in Hz over the stability band, and |Scc21| at 2 f0 in dB."""
    frequency = two_port.frequency.f
    band = (frequency >= sparams.BAND_HZ[0]) & (frequency <= sparams.BAND_HZ[1])
    if not frequency[0] <= SECOND_HARMONIC_HZ <= frequency[-1]:
        raise MeasureError(f"{SECOND_HARMONIC_HZ / 1e9:g} GHz is outside the sweep")
    gain_db = sparams.db20(two_port.s[band, 1, 0])
    peak = np.argmax(gain_db)
    return float(gain_db[peak]), float(frequency[band][peak]), float(sparams.db20(sparams.s_at(two_port, 1, 0, SECOND_HARMONIC_HZ)))


def measure(folder):
    """The mixed-mode figures of sparams_diff, then the common-mode gain with the linearizer on."""
    figures = sparams_diff.measure(folder)
    _, modes, _ = sparams_diff.read_states(folder, "pa_driver_diff", sparams_diff.STATES[:1])
    peak_db, peak_hz, second_db = common_mode_gain(modes["on"]["cc"])
    figures.update(cc21_peak_db=peak_db, cc21_peak_ghz=peak_hz / 1e9, cc21_2f0_db=second_db)
    return finite(figures)


def main(argv=None):
    return run_post("common_mode", measure, __doc__, argv)


if __name__ == "__main__":
    sys.exit(main())
