#!/usr/bin/env python3
"""Small-signal S-parameter figures of the PA driver from the ngspice AC sweeps.

Reads sparams_on.dat (linearizer enabled) and sparams_off.dat (linearizer disabled)
from the folder named by SIGNOFF_DIR (default: the current directory). Each is an
ngspice `wrdata` file with the header `frequency s11r s11i s21r s21i s12r s12i s22r s22i`
(Hz, real and imaginary parts, 50 ohm ports). Writes pa_driver_on.s2p and
pa_driver_off.s2p beside the inputs and prints one `name = value` line per figure.
Any figure that cannot be measured ends the run with exit status 1 and a one-line
error on stderr; nothing is printed on stdout then.
"""

import argparse
import os
import sys

import numpy as np
import skrf

from compression import MeasureError, format_figures, read_wrdata

CARRIER_HZ = 2.44e9
Z0 = 50.0
BAND_HZ = (0.1e9, 10e9)  # stability band
BAND_SLACK = 0.01        # the sweep may stop this fraction short of either band edge

COLUMNS = ("frequency", "s11r", "s11i", "s21r", "s21i", "s12r", "s12i", "s22r", "s22i")
STATES = (("on", "sparams_on.dat"), ("off", "sparams_off.dat"))


def network(data, name):
    """skrf two-port from a wrdata column dictionary."""
    freq = data["frequency"]
    if freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency column is not strictly increasing")
    s = np.empty((freq.size, 2, 2), dtype=complex)
    for row in (1, 2):
        for col in (1, 2):
            s[:, row - 1, col - 1] = data[f"s{row}{col}r"] + 1j * data[f"s{row}{col}i"]
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=s, z0=Z0, name=name)


def check_sweep(freq):
    """Fail unless the sweep covers the stability band and the carrier."""
    low, high = BAND_HZ
    if freq[0] > low * (1 + BAND_SLACK) or freq[-1] < high * (1 - BAND_SLACK):
        raise MeasureError(
            f"sweep {freq[0] / 1e9:.4g} to {freq[-1] / 1e9:.4g} GHz does not cover "
            f"{low / 1e9:g} to {high / 1e9:g} GHz"
        )
    if not freq[0] <= CARRIER_HZ <= freq[-1]:
        raise MeasureError(f"{CARRIER_HZ / 1e9:g} GHz is outside the sweep")


def s_at(ntwk, row, col, freq=CARRIER_HZ):
    """S parameter interpolated linearly in frequency on its complex value."""
    f = ntwk.frequency.f
    s = ntwk.s[:, row, col]
    return np.interp(freq, f, s.real) + 1j * np.interp(freq, f, s.imag)


def db20(value):
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(np.abs(value))


def rollett_k(ntwk):
    """Rollett's K at every frequency (skrf's own stability factor)."""
    return ntwk.stability


def mu_factor(ntwk):
    """Edwards-Sinsky mu = (1 - |S11|^2) / (|S22 - Delta conj(S11)| + |S12 S21|) at every frequency."""
    s11, s12, s21, s22 = ntwk.s[:, 0, 0], ntwk.s[:, 0, 1], ntwk.s[:, 1, 0], ntwk.s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore", invalid="ignore"):
        return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def stability(ntwk):
    """Lowest K, its frequency, and lowest mu over the stability band."""
    freq = ntwk.frequency.f
    band = (freq >= BAND_HZ[0]) & (freq <= BAND_HZ[1])
    k = rollett_k(ntwk)[band]
    mu = mu_factor(ntwk)[band]
    f_band = freq[band]
    for name, values in (("K", k), ("mu", mu)):
        bad = np.flatnonzero(~np.isfinite(values))
        if bad.size:
            raise MeasureError(f"{name} is undefined at {f_band[bad[0]] / 1e9:.4g} GHz (S12*S21 = 0?)")
    worst = np.argmin(k)
    return {"kmin": float(k[worst]), "kmin_freq_hz": float(f_band[worst]), "mu_min": float(np.min(mu))}


def measure(folder):
    """All S-parameter figures from the two sweeps in folder, in print order."""
    networks = {}
    results = {}
    for state, name in STATES:
        path = os.path.join(folder, name)
        data = read_wrdata(path, COLUMNS)
        try:
            ntwk = network(data, f"pa_driver_{state}")
            check_sweep(ntwk.frequency.f)
            results[state] = stability(ntwk)
        except MeasureError as err:
            raise MeasureError(f"{path}: {err}") from None
        networks[state] = ntwk
    for ntwk in networks.values():
        try:
            ntwk.write_touchstone(dir=folder)
        except OSError as err:
            raise MeasureError(f"{os.path.join(folder, ntwk.name)}.s2p: cannot write: {err}") from None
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
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not a finite number")
    return {name: float(value) for name, value in figures.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = measure(folder)
    except MeasureError as err:
        print(f"sparams: error: {err}", file=sys.stderr)
        return 1
    print(format_figures(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
