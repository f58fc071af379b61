#!/usr/bin/env python3
"""Stability and supply impedance of the PA driver in the package."""

import os
import sys

import numpy as np

import sparams
from compression import MeasureError, finite, read_wrdata, run_post

CARRIER_HZ = sparams.CARRIER_HZ
SUPPLY_BAND_HZ = (0.1e9, 3e9)
BAND_SLACK = sparams.BAND_SLACK

IMPEDANCE_COLUMNS = ("frequency", "zr", "zi")
SUPPLIES = (("vdd", "supply_vdd.dat"), ("vdd_ps", "supply_vdd_ps.dat"))

# the third state is enabled with vctrl still at 0 V, before the radio sets it
STATES = sparams.STATES + (("vctrl_zero", "sparams_vctrl_zero.dat"),)

# load current and its return through the vss bonds, driven from rf_in, one file a state
RETURN_COLUMNS = ("frequency", "vssr", "vssi", "loadr", "loadi")
RETURNS = {"on": "return_on.dat", "off": "return_off.dat", "vctrl_zero": "return_vctrl_zero.dat"}


def delta(network):
    s = network.s
    return s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]


def in_band(network):
    frequency = network.frequency.f
    return (frequency >= sparams.BAND_HZ[0]) & (frequency <= sparams.BAND_HZ[1])


def supply_impedance(data):
    """Impedance at the carrier, and the peak with its frequency, over the supply band."""
    frequency = data["frequency"]
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency column is not strictly increasing")
    low, high = SUPPLY_BAND_HZ
    if frequency[0] > low * (1 + BAND_SLACK) or frequency[-1] < high * (1 - BAND_SLACK):
        raise MeasureError(
            f"sweep {frequency[0] / 1e9:.4g} to {frequency[-1] / 1e9:.4g} GHz does not cover "
            f"{low / 1e9:g} to {high / 1e9:g} GHz"
        )
    impedance = data["zr"] + 1j * data["zi"]
    carrier = np.interp(CARRIER_HZ, frequency, impedance.real) + 1j * np.interp(CARRIER_HZ, frequency, impedance.imag)
    band = (frequency >= low) & (frequency <= high)
    magnitude = np.abs(impedance[band])
    peak = np.argmax(magnitude)
    return abs(carrier), magnitude[peak], frequency[band][peak]


def vss_share(data, frequency):
    """|I(vss bonds)| over |I(load)| at one frequency of the sweep."""
    grid = data["frequency"]
    if grid.size < 2 or np.any(np.diff(grid) <= 0):
        raise MeasureError("frequency column is not strictly increasing")
    if not grid[0] <= frequency <= grid[-1]:
        raise MeasureError(f"{frequency / 1e9:.4g} GHz is outside the sweep")
    vss = np.interp(frequency, grid, data["vssr"]) + 1j * np.interp(frequency, grid, data["vssi"])
    load = np.interp(frequency, grid, data["loadr"]) + 1j * np.interp(frequency, grid, data["loadi"])
    if load == 0:
        raise MeasureError(f"no load current at {frequency / 1e9:.4g} GHz")
    return abs(vss) / abs(load)


def read_shares(folder, state, frequencies):
    path = os.path.join(folder, RETURNS[state])
    data = read_wrdata(path, RETURN_COLUMNS)
    try:
        return [vss_share(data, frequency) for frequency in frequencies]
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def measure(folder):
    """Every package figure, in print order."""
    # two-ports and stability, with Touchstone copies for the datasheet's plot
    networks, results = sparams.read_states(folder, "pa_driver_package", STATES)
    sparams.write_touchstones(networks, folder)

    # worst of the three states over the band
    worst = min(networks, key=lambda state: results[state]["kmin"])
    delta_max = max(np.max(np.abs(delta(network)[in_band(network)])) for network in networks.values())
    s22_max = max(np.max(np.abs(network.s[in_band(network), 1, 1])) for network in networks.values())
    figures = {
        "kmin": results[worst]["kmin"],
        "kmin_on": results["on"]["kmin"],
        "kmin_off": results["off"]["kmin"],
        "kmin_vctrl_zero": results["vctrl_zero"]["kmin"],
        "kmin_freq_ghz": results[worst]["kmin_freq_hz"] / 1e9,
        "delta_max": delta_max,
        "s22_max_db": sparams.db20(s22_max),
        "s21_db": sparams.db20(sparams.s_at(networks["on"], 1, 0)),
        "s21_off_db": sparams.db20(sparams.s_at(networks["off"], 1, 0)),
        "s21_vctrl_zero_db": sparams.db20(sparams.s_at(networks["vctrl_zero"], 1, 0)),
    }

    # share of the load current that returns through the vss bonds, at the carrier in each state
    # and at the lowest K in its own state
    for state in RETURNS:
        frequencies = [CARRIER_HZ, results[worst]["kmin_freq_hz"]]
        carrier, at_kmin = read_shares(folder, state, frequencies)
        figures[f"vss_return_{state}"] = carrier
        if state == worst:
            kmin_share = at_kmin
    figures["vss_return_kmin"] = kmin_share

    # supply impedance, one supply at a time
    for supply, name in SUPPLIES:
        path = os.path.join(folder, name)
        data = read_wrdata(path, IMPEDANCE_COLUMNS)
        try:
            carrier, peak, peak_hz = supply_impedance(data)
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
        figures[f"z_{supply}_carrier_ohm"] = carrier
        figures[f"z_{supply}_peak_ohm"] = peak
        figures[f"z_{supply}_peak_ghz"] = peak_hz / 1e9
    return finite(figures)


def main(argv=None):
    return run_post("package", measure, __doc__, argv)


if __name__ == "__main__":
    sys.exit(main())
