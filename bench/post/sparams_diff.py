#!/usr/bin/env python3
"""Mixed-mode S-parameters and stability of the differential PA driver from the ngspice AC sweeps."""

import os
import sys

import numpy as np
import skrf

import package
import sparams
from compression import MeasureError, finite, read_wrdata, run_post

Z0 = sparams.Z0

# ngspice wrdata files with a header line, one per linearizer state, read from SIGNOFF_DIR.
# The ports are ordered rf_in_p, rf_in_n, rf_out_p, rf_out_n, because se2gmm pairs adjacent
# ports. The columns are the frequency, then the real and imaginary parts column by column
# (s11, s21, s31, s41, s12 and so on).
PORTS = 4
COLUMNS = ("frequency",) + tuple(
    f"s{row}{column}{part}" for column in range(1, PORTS + 1) for row in range(1, PORTS + 1) for part in "ri"
)
STATES = (
    ("on", "sparams_diff_on.dat"),
    ("off", "sparams_diff_off.dat"),
    ("vctrl_zero", "sparams_diff_vctrl_zero.dat"),
)
MODES = ("dd", "cc")


def four_port(data, name):
    frequency = data["frequency"]
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency column is not strictly increasing")
    s = np.empty((frequency.size, PORTS, PORTS), dtype=complex)
    for row in range(1, PORTS + 1):
        for column in range(1, PORTS + 1):
            s[:, row - 1, column - 1] = data[f"s{row}{column}r"] + 1j * data[f"s{row}{column}i"]
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=Z0, name=name)


def mixed_mode(network):
    """Differential (100 ohm) and common-mode (25 ohm) two-ports of a four-port ordered p1, n1, p2, n2."""
    mixed = network.copy()
    mixed.se2gmm(p=2)
    frequency = network.frequency
    return {
        "dd": skrf.Network(frequency=frequency, s=mixed.s[:, :2, :2], z0=mixed.z0[:, :2], name=f"{network.name}_dd"),
        "cc": skrf.Network(frequency=frequency, s=mixed.s[:, 2:, 2:], z0=mixed.z0[:, 2:], name=f"{network.name}_cc"),
    }


def read_states(folder, name, states=STATES):
    """Four-port, mixed-mode two-ports and stability of each state's sweep."""
    networks = {}
    modes = {}
    results = {}
    for state, file_name in states:
        path = os.path.join(folder, file_name)
        data = read_wrdata(path, COLUMNS)
        try:
            network = four_port(data, f"{name}_{state}")
            sparams.check_sweep(network.frequency.f)
            modes[state] = mixed_mode(network)
            results[state] = {}
            for mode, two_port in modes[state].items():
                band = package.in_band(two_port)
                results[state][mode] = dict(sparams.stability(two_port),
                                            delta_max=float(np.max(np.abs(package.delta(two_port)[band]))))
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
        networks[state] = network
    return networks, modes, results


def measure(folder):
    """Every mixed-mode figure, in print order."""
    networks, modes, results = read_states(folder, "pa_driver_diff")
    sparams.write_touchstones(networks, folder)

    # gains at the carrier; the rejection is the lowest of the three states
    dd = {state: sparams.db20(sparams.s_at(modes[state]["dd"], 1, 0)) for state in modes}
    cc = {state: sparams.db20(sparams.s_at(modes[state]["cc"], 1, 0)) for state in modes}
    rejection = {state: dd[state] - cc[state] for state in modes}
    figures = {
        "dd21_db": dd["on"],
        "cc21_db": cc["on"],
        "dd11_db": sparams.db20(sparams.s_at(modes["on"]["dd"], 0, 0)),
        "dd22_db": sparams.db20(sparams.s_at(modes["on"]["dd"], 1, 1)),
        "rejection_db": min(rejection.values()),
    }
    for state in modes:
        figures[f"rejection_{state}_db"] = rejection[state]

    # stability of each mode over the band and the three states
    for mode in MODES:
        worst = min(results, key=lambda state: results[state][mode]["kmin"])
        figures[f"kmin_{mode}"] = results[worst][mode]["kmin"]
        figures[f"kmin_{mode}_freq_ghz"] = results[worst][mode]["kmin_freq_hz"] / 1e9
        figures[f"delta_{mode}_max"] = max(results[state][mode]["delta_max"] for state in results)
    figures["kmin"] = min(figures["kmin_dd"], figures["kmin_cc"])
    figures["delta_max"] = max(figures["delta_dd_max"], figures["delta_cc_max"])
    return finite(figures)


def main(argv=None):
    return run_post("sparams_diff", measure, __doc__, argv)


if __name__ == "__main__":
    sys.exit(main())
