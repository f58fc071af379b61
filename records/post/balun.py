#!/usr/bin/env python3
"""Stability of each mode of the differential PA driver with the other mode's ports open or shorted."""

import pathlib
import sys

import numpy as np
import skrf

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "bench" / "post"))
import package  # noqa: E402
import sparams  # noqa: E402
import sparams_diff  # noqa: E402
from compression import MeasureError, finite, run_post  # noqa: E402

# se2gmm orders the mixed-mode ports d1, d2, c1, c2
MODE_PORTS = {"dd": [0, 1], "cc": [2, 3]}
OTHER = {"dd": "cc", "cc": "dd"}
TERMINATIONS = (("open", 1.0), ("short", -1.0))
CONVERSION_FLOOR = 1e-15


def terminate(s, ports, gamma):
    """S of the ports kept when every other port of s ends in the reflection gamma."""
    size = s.shape[1]
    ends = [port for port in range(size) if port not in ports]
    s_kept = s[:, ports][:, :, ports]
    s_in = s[:, ports][:, :, ends]
    s_out = s[:, ends][:, :, ports]
    s_ends = s[:, ends][:, :, ends]

    # S' = S_kk + S_ke G (I - S_ee G)^-1 S_ek with G = gamma I
    loop = np.eye(len(ends)) - gamma * s_ends
    try:
        return s_kept + gamma * s_in @ np.linalg.solve(loop, s_out)
    except np.linalg.LinAlgError:
        raise MeasureError(f"the network with its other ports at {gamma:+g} has a lossless loop") from None


def terminated_modes(network):
    """Two-port of each mode with the other mode's ports open and shorted, keyed (mode, termination)."""
    mixed = network.copy()
    mixed.se2gmm(p=2)
    two_ports = {}
    for mode, ports in MODE_PORTS.items():
        for termination, gamma in TERMINATIONS:
            s = terminate(mixed.s, ports, gamma)
            two_ports[mode, termination] = skrf.Network(frequency=network.frequency, s=s, z0=mixed.z0[:, ports],
                                                        name=f"{network.name}_{mode}_{OTHER[mode]}_{termination}")
    return two_ports


def conversion_db(network):
    """Largest mode conversion |Sdc| or |Scd| in dB over the stability band."""
    mixed = network.copy()
    mixed.se2gmm(p=2)
    band = package.in_band(network)
    dd, cc = MODE_PORTS["dd"], MODE_PORTS["cc"]
    cross = np.concatenate([mixed.s[band][:, dd][:, :, cc].ravel(), mixed.s[band][:, cc][:, :, dd].ravel()])
    # Mirrored halves can convert nothing at all, so the figure stops at -300 dB rather than minus infinity.
    return float(sparams.db20(max(np.max(np.abs(cross)), CONVERSION_FLOOR)))


def stability(two_port):
    """Lowest K with its frequency in Hz, and largest |Delta|, over the stability band."""
    result = sparams.stability(two_port)
    band = package.in_band(two_port)
    return result["kmin"], result["kmin_freq_hz"], float(np.max(np.abs(package.delta(two_port)[band])))


def worst_over_states(networks):
    """Lowest K and largest |Delta| of every terminated mode over the linearizer states."""
    figures = {}
    results = {}
    for state, network in networks.items():
        try:
            results[state] = {key: stability(two_port) for key, two_port in terminated_modes(network).items()}
        except MeasureError as error:
            raise MeasureError(f"{state}: {error}") from None
    for mode in MODE_PORTS:
        for termination, _ in TERMINATIONS:
            key = (mode, termination)
            name = f"{mode}_{OTHER[mode]}_{termination}"
            worst = min(results, key=lambda state: results[state][key][0])
            figures[f"kmin_{name}"] = results[worst][key][0]
            figures[f"kmin_{name}_freq_ghz"] = results[worst][key][1] / 1e9
            figures[f"delta_{name}_max"] = max(results[state][key][2] for state in results)
        figures[f"kmin_{mode}_terminated"] = min(figures[f"kmin_{mode}_{OTHER[mode]}_{termination}"]
                                                 for termination, _ in TERMINATIONS)
    figures["conversion_max_db"] = max(conversion_db(network) for network in networks.values())
    return figures


def measure(folder):
    """The mixed-mode figures of sparams_diff that judge stability, then every terminated mode."""
    base = sparams_diff.measure(folder)
    networks, _, _ = sparams_diff.read_states(folder, "pa_driver_diff")
    figures = {name: base[name] for name in ("kmin_dd", "kmin_cc", "delta_max", "rejection_db")}
    figures.update(worst_over_states(networks))
    return finite(figures)


def main(argv=None):
    return run_post("balun", measure, __doc__, argv)


if __name__ == "__main__":
    sys.exit(main())
