#!/usr/bin/env python3
"""Datasheet curves at tt from the last `make results` run (drawn core extracted)."""

import csv
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
import skrf

RUNS = "build/signoff/pa_driver.sim.{bench}/spec/{bench}/tt"
OUT = "doc"


def read_cycles(path):
    rows = {"on": [], "off": []}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            rows[row["state"]].append([float(row[k]) for k in ("pout_dbm", "gain_db", "phase_deg")])
    return {state: np.array(values) for state, values in rows.items()}


def compression_plot(folder):
    cycles = read_cycles(os.path.join(folder, "compression_cycles.csv"))
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for state, label in (("on", "linearizer on"), ("off", "lin_disable high")):
        pout, gain, phase = cycles[state].T
        gain_axis.plot(pout, gain, label=label)
        phase_axis.plot(pout, phase - np.mean(phase[:10]), label=label)
    gain_axis.set_ylabel("transducer gain (dB)")
    phase_axis.set_ylabel("phase change (deg)")
    phase_axis.set_xlabel("output power (dBm)")
    gain_axis.legend()
    gain_axis.grid(True)
    phase_axis.grid(True)
    figure.suptitle("Compression at tt, 1.6 us ramp, drawn core extracted (make plots)", fontsize=10)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "compression_tt.png"), dpi=80)


def sparams_plot(folder):
    figure, (gain_axis, k_axis) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for state, label in (("on", "linearizer on"), ("off", "lin_disable high")):
        network = skrf.Network(os.path.join(folder, f"pa_driver_{state}.s2p"))
        frequency = network.f / 1e9
        gain_axis.plot(frequency, network.s_db[:, 1, 0], label=label)
        k_axis.plot(frequency, network.stability, label=label)
    gain_axis.set_ylabel("|S21| (dB)")
    k_axis.set_ylabel("Rollett K")
    k_axis.set_yscale("log")
    k_axis.axhline(1.0, color="black", linewidth=0.8)
    k_axis.set_xlabel("frequency (GHz)")
    gain_axis.legend()
    gain_axis.grid(True)
    k_axis.grid(True, which="both")
    figure.suptitle("S-parameters at tt, drawn core extracted (make plots)", fontsize=10)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "sparams_tt.png"), dpi=80)


def main():
    for bench in ("compression", "sparams"):
        if not os.path.isdir(RUNS.format(bench=bench)):
            print(f"plots: no {bench} run at tt; run make results first", file=sys.stderr)
            return 1
    compression_plot(RUNS.format(bench="compression"))
    sparams_plot(RUNS.format(bench="sparams"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
