#!/usr/bin/env python3
"""S-parameter and stability figures of the PA driver from the ngspice AC sweeps."""

import os
import sys

import numpy as np
import skrf

from compression import MeasureError, finite, read_wrdata, run_post

CARRIER_HZ = 2.44e9
Z0 = 50.0
BAND_HZ = (0.1e9, 10e9)  # stability band
BAND_SLACK = 0.01        # the sweep may stop this fraction short of either band edge

# ngspice wrdata files with a header line, one per linearizer state, read from SIGNOFF_DIR
# (frequency in Hz, then real and imaginary parts of each S parameter)
COLUMNS = ("frequency", "s11r", "s11i", "s21r", "s21i", "s12r", "s12i", "s22r", "s22i")
STATES = (("on", "sparams_on.dat"), ("off", "sparams_off.dat"))

# fine sweeps of S11 over the radio band, one per linearizer state
RADIO_BAND_HZ = (2.400e9, 2.4835e9)
EDGE_TOLERANCE_HZ = 1e3
MAX_BAND_STEP_HZ = 1e6
BAND_COLUMNS = ("frequency", "s11r", "s11i")
BAND_STATES = (("on", "sparams_band_on.dat"), ("off", "sparams_band_off.dat"))


def two_port(data, name):
    frequency = data["frequency"]
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency column is not strictly increasing")
    s = np.empty((frequency.size, 2, 2), dtype=complex)
    for row in (1, 2):
        for column in (1, 2):
            s[:, row - 1, column - 1] = data[f"s{row}{column}r"] + 1j * data[f"s{row}{column}i"]
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=Z0, name=name)


def check_sweep(frequency):
    low, high = BAND_HZ
    if frequency[0] > low * (1 + BAND_SLACK) or frequency[-1] < high * (1 - BAND_SLACK):
        raise MeasureError(
            f"sweep {frequency[0] / 1e9:.4g} to {frequency[-1] / 1e9:.4g} GHz does not cover "
            f"{low / 1e9:g} to {high / 1e9:g} GHz"
        )
    if not frequency[0] <= CARRIER_HZ <= frequency[-1]:
        raise MeasureError(f"{CARRIER_HZ / 1e9:g} GHz is outside the sweep")


def s_at(network, row, column, frequency=CARRIER_HZ):
    """S parameter interpolated linearly on its complex value."""
    grid = network.frequency.f
    s = network.s[:, row, column]
    return np.interp(frequency, grid, s.real) + 1j * np.interp(frequency, grid, s.imag)


def db20(value):
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(np.abs(value))


def rollett_k(network):
    """Rollett's K, which skrf calls stability."""
    return network.stability


def mu_factor(network):
    """Edwards-Sinsky mu = (1 - |S11|^2) / (|S22 - Delta conj(S11)| + |S12 S21|)."""
    s11, s12, s21, s22 = network.s[:, 0, 0], network.s[:, 0, 1], network.s[:, 1, 0], network.s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore", invalid="ignore"):
        return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def stability(network):
    """Lowest K with its frequency, and lowest mu, over the stability band."""
    frequency = network.frequency.f
    band = (frequency >= BAND_HZ[0]) & (frequency <= BAND_HZ[1])
    k = rollett_k(network)[band]
    mu = mu_factor(network)[band]
    band_frequency = frequency[band]
    for name, values in (("K", k), ("mu", mu)):
        bad = np.flatnonzero(~np.isfinite(values))
        if bad.size:
            raise MeasureError(f"{name} is undefined at {band_frequency[bad[0]] / 1e9:.4g} GHz (S12*S21 = 0?)")
    worst = np.argmin(k)
    return {"kmin": float(k[worst]), "kmin_freq_hz": float(band_frequency[worst]), "mu_min": float(np.min(mu))}


def band_worst_s11(data):
    """Largest |S11| in dB over the radio band, with its frequency in Hz."""
    frequency = data["frequency"]
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency column is not strictly increasing")
    low, high = RADIO_BAND_HZ
    if frequency[0] > low + EDGE_TOLERANCE_HZ or frequency[-1] < high - EDGE_TOLERANCE_HZ:
        raise MeasureError(
            f"sweep {frequency[0] / 1e9:.6g} to {frequency[-1] / 1e9:.6g} GHz does not cover "
            f"{low / 1e9:g} to {high / 1e9:g} GHz"
        )
    band = (frequency >= low - EDGE_TOLERANCE_HZ) & (frequency <= high + EDGE_TOLERANCE_HZ)
    step = np.max(np.diff(frequency[band]))
    if step > MAX_BAND_STEP_HZ:
        raise MeasureError(f"band step of {step / 1e6:.3g} MHz is coarser than {MAX_BAND_STEP_HZ / 1e6:g} MHz")
    s11_db = db20(data["s11r"][band] + 1j * data["s11i"][band])
    worst = np.argmax(s11_db)
    return float(s11_db[worst]), float(frequency[band][worst])


def read_states(folder, name, states=STATES):
    """Two-port and stability of each linearizer state's sweep, named NAME_STATE."""
    networks = {}
    results = {}
    for state, file_name in states:
        path = os.path.join(folder, file_name)
        data = read_wrdata(path, COLUMNS)
        try:
            network = two_port(data, f"{name}_{state}")
            check_sweep(network.frequency.f)
            results[state] = stability(network)
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
        networks[state] = network
    return networks, results


def write_touchstones(networks, folder):
    for network in networks.values():
        try:
            network.write_touchstone(dir=folder)
        except OSError as error:
            raise MeasureError(f"{os.path.join(folder, network.name)}.s2p: cannot write: {error}") from None


def measure(folder):
    """Every S-parameter figure, in print order."""
    # two-ports and stability
    networks, results = read_states(folder, "pa_driver")
    write_touchstones(networks, folder)

    # S11 over the radio band
    band = {}
    for state, name in BAND_STATES:
        path = os.path.join(folder, name)
        data = read_wrdata(path, BAND_COLUMNS)
        try:
            band[state] = band_worst_s11(data)
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
    band_db, band_hz = max(band.values())

    on, off = networks["on"], networks["off"]
    worst = min(("on", "off"), key=lambda state: results[state]["kmin"])
    figures = {
        "s21_db": db20(s_at(on, 1, 0)),
        "s11_db": db20(s_at(on, 0, 0)),
        "s22_db": db20(s_at(on, 1, 1)),
        "s21_off_db": db20(s_at(off, 1, 0)),
        "kmin": results[worst]["kmin"],
        "mu_min": min(results["on"]["mu_min"], results["off"]["mu_min"]),
        "kmin_on": results["on"]["kmin"],
        "kmin_off": results["off"]["kmin"],
        "kmin_freq_ghz": results[worst]["kmin_freq_hz"] / 1e9,
        "s11_band_db": band_db,
        "s11_band_worst_ghz": band_hz / 1e9,
    }
    return finite(figures)


def main(argv=None):
    return run_post("sparams", measure, __doc__, argv)


if __name__ == "__main__":
    sys.exit(main())
