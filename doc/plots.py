#!/usr/bin/env python3
"""Datasheet curves: the tt runs of `make results` (drawn core extracted), the model bench and the recorded runs."""

import argparse
import csv
import math
import os
import re
import sys
import tomllib

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
import skrf

RUNS = "build/signoff/results.tt/spec/{bench}/tt"
MODEL_IMD3 = "build/signoff/results.tt/spec/model/tt/model_imd3_sweep.csv"
MODEL_IMD3_2MHZ = "build/signoff/results.tt/spec/model/tt/model_imd3_sweep_2mhz.csv"
TWO_TONE = "records/results/two_tone.txt"
TWO_TONE_2MHZ = "records/results/two_tone_2mhz.txt"
LINEARIZER_LOSS = "records/results/linearizer_loss.txt"
LIMITS = "signoff/pa_driver.limits.toml"
CONFIG = "signoff/pa_driver.toml"
OUT = "doc"
DPI = 80

CYCLE_COLUMNS = ("state", "cycle", "pin_dbm", "pout_dbm", "gain_db", "phase_deg", "pdc_mw", "h2_dbc", "h3_dbc")
MODEL_COLUMNS = ("tone_out_dbm", "imd3_lower_dbc", "imd3_upper_dbc")
STATES = (("on", "linearizer on"), ("off", "lin_disable high"))
PACKAGE_STATES = STATES + (("vctrl_zero", "vctrl at 0 V"),)
REFERENCE_CYCLES = 10

# BENCH CORNER[ QUALIFIER]: name=number, name=number ...
RECORD_LINE = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)(?P<qualifier> [^:]*)?: (?P<figures>.*)$")
FIGURE = re.compile(r"^(?P<name>[a-z0-9_]+)=(?P<value>[-+.0-9eE]+)$")
LOSS_NAME = re.compile(r"^loss(?P<cold>_cold)?_pin_(?P<sign>[mp]?)(?P<level>\d+)_db$")


class PlotError(Exception):
    pass


def read_text(path, what):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except FileNotFoundError:
        raise PlotError(f"{path}: no {what}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"{path}: cannot read: {error}") from None


def number(text, path, line):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{path}: line {line}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{path}: line {line}: '{text}' is not a finite number")
    return value


def read_csv(path, columns, what):
    """Rows of a CSV file whose header must be exactly columns, as lists of strings."""
    lines = read_text(path, what).splitlines()
    if not lines:
        raise PlotError(f"{path}: empty file")
    header = [name.strip() for name in lines[0].split(",")]
    if tuple(header) != columns:
        raise PlotError(f"{path}: header is '{lines[0]}', expected '{','.join(columns)}'")
    rows = []
    for line_number, row in enumerate(csv.reader(lines[1:]), start=2):
        if not row:
            continue
        if len(row) != len(columns):
            raise PlotError(f"{path}: line {line_number} has {len(row)} fields, expected {len(columns)}")
        rows.append((line_number, row))
    if not rows:
        raise PlotError(f"{path}: no data rows")
    return rows


# Compression cycles

def read_cycles(path):
    """Per-cycle columns of compression_cycles.csv for each linearizer state."""
    rows = read_csv(path, CYCLE_COLUMNS, "compression cycles; run make results first")
    tables = {state: [] for state, _ in STATES}
    for line_number, row in rows:
        state = row[0]
        if state not in tables:
            raise PlotError(f"{path}: line {line_number}: unknown state '{state}'")
        tables[state].append([number(field, path, line_number) for field in row[1:]])
    cycles = {}
    for state, values in tables.items():
        if len(values) <= REFERENCE_CYCLES:
            raise PlotError(f"{path}: state '{state}' has {len(values)} cycles, need more than {REFERENCE_CYCLES}")
        data = np.array(values)
        cycles[state] = {name: data[:, index] for index, name in enumerate(CYCLE_COLUMNS[1:])}
    return cycles


def pae_pct(cycles):
    pout_w = 1e-3 * 10 ** (cycles["pout_dbm"] / 10)
    pin_w = 1e-3 * 10 ** (cycles["pin_dbm"] / 10)
    return 100.0 * (pout_w - pin_w) / (1e-3 * cycles["pdc_mw"])


def ampm_deg(cycles):
    """Phase change from the mean of the first analysed cycles."""
    return cycles["phase_deg"] - np.mean(cycles["phase_deg"][:REFERENCE_CYCLES])


def compression_plot(folder, out=OUT):
    cycles = read_cycles(os.path.join(folder, "compression_cycles.csv"))
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for state, label in STATES:
        gain_axis.plot(cycles[state]["pout_dbm"], cycles[state]["gain_db"], label=label)
        phase_axis.plot(cycles[state]["pout_dbm"], ampm_deg(cycles[state]), label=label)
    gain_axis.set_ylabel("transducer gain (dB)")
    phase_axis.set_ylabel("phase change (deg)")
    phase_axis.set_xlabel("output power (dBm)")
    gain_axis.legend()
    gain_axis.grid(True)
    phase_axis.grid(True)
    figure.suptitle("Compression at tt, 1.6 us ramp, drawn core extracted (make plots)", fontsize=10)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "compression_tt.png"), dpi=DPI)
    plt.close(figure)


def power_sweep_plot(folder, out=OUT):
    cycles = read_cycles(os.path.join(folder, "compression_cycles.csv"))
    figure, axes = plt.subplots(2, 2, figsize=(6, 5), sharex=True)
    (gain_axis, pout_axis), (pae_axis, phase_axis) = axes
    for state, label in STATES:
        table = cycles[state]
        gain_axis.plot(table["pin_dbm"], table["gain_db"], label=label)
        pout_axis.plot(table["pin_dbm"], table["pout_dbm"], label=label)
        pae_axis.plot(table["pin_dbm"], pae_pct(table), label=label)
        phase_axis.plot(table["pin_dbm"], ampm_deg(table), label=label)
    gain_axis.set_ylabel("gain (dB)")
    pout_axis.set_ylabel("output power (dBm)")
    pae_axis.set_ylabel("PAE (%)")
    phase_axis.set_ylabel("AM-PM (deg)")
    for axis in axes.flat:
        axis.grid(True)
    for axis in axes[1]:
        axis.set_xlabel("available input power (dBm)")
    gain_axis.legend(fontsize=8)
    figure.suptitle("Power sweep at tt, 1.6 us ramp, drawn core extracted (make plots)", fontsize=10)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "power_sweep_tt.png"), dpi=DPI)
    plt.close(figure)


# S-parameters

def read_network(path):
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no Touchstone file; run make results first")
    try:
        return skrf.Network(path)
    except Exception as error:  # skrf raises many kinds on a bad file
        raise PlotError(f"{path}: cannot read: {error}") from None


def sparams_axes(networks, title, path, reference=None, states=STATES):
    """|S21|, |S11| and |S22|, and K of each linearizer state, with an optional reference |S21|."""
    figure, (gain_axis, match_axis, k_axis) = plt.subplots(3, 1, figsize=(6, 5.5), sharex=True)
    if reference is not None:
        network, label = reference
        gain_axis.plot(network.f / 1e9, network.s_db[:, 1, 0], color="gray", label=label)
    for (state, label), color in zip(states, ("tab:blue", "tab:orange", "tab:green")):
        network = networks[state]
        frequency = network.f / 1e9
        gain_axis.plot(frequency, network.s_db[:, 1, 0], color=color, label=label)
        match_axis.plot(frequency, network.s_db[:, 0, 0], color=color, label=f"S11, {label}")
        match_axis.plot(frequency, network.s_db[:, 1, 1], color=color, linestyle="--", label=f"S22, {label}")
        k_axis.plot(frequency, network.stability, color=color, label=label)
    gain_axis.set_ylabel("|S21| (dB)")
    match_axis.set_ylabel("|S11|, |S22| (dB)")
    k_axis.set_ylabel("Rollett K")
    k_axis.set_yscale("log")
    k_axis.axhline(1.0, color="black", linewidth=0.8)
    k_axis.set_xlabel("frequency (GHz)")
    gain_axis.legend(fontsize=7)
    match_axis.legend(fontsize=7, ncol=2)
    gain_axis.grid(True)
    match_axis.grid(True)
    k_axis.grid(True, which="both")
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def sparams_plot(folder, out=OUT):
    networks = {state: read_network(os.path.join(folder, f"pa_driver_{state}.s2p")) for state, _ in STATES}
    sparams_axes(networks, "S-parameters at tt, drawn core extracted (make plots)",
                 os.path.join(out, "sparams_tt.png"))


def package_plot(bare_folder, package_folder, out=OUT):
    bare = read_network(os.path.join(bare_folder, "pa_driver_on.s2p"))
    networks = {state: read_network(os.path.join(package_folder, f"pa_driver_package_{state}.s2p"))
                for state, _ in PACKAGE_STATES}
    sparams_axes(networks, "S-parameters at tt in the package, drawn core extracted (make plots)",
                 os.path.join(out, "package_sparams_tt.png"), (bare, "linearizer on, ideal supply"),
                 PACKAGE_STATES)


def diff_sparams_plot(folder, out=OUT):
    """|Sdd21| and |Scc21|, and K of each mode, of the differential driver in each linearizer state."""
    figure, (gain_axis, k_axis) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for (state, label), color in zip(PACKAGE_STATES, ("tab:blue", "tab:orange", "tab:green")):
        network = read_network(os.path.join(folder, f"pa_driver_diff_{state}.s4p"))
        if network.nports != 4:
            raise PlotError(f"pa_driver_diff_{state}.s4p has {network.nports} ports, not 4")
        # ports p1, n1, p2, n2, so se2gmm pairs them into the two differential ports
        mixed = network.copy()
        mixed.se2gmm(p=2)
        frequency = mixed.f / 1e9
        modes = {"differential": mixed.s[:, :2, :2], "common": mixed.s[:, 2:, 2:]}
        for (mode, s), style in zip(modes.items(), ("-", "--")):
            two_port = skrf.Network(frequency=mixed.frequency, s=s, z0=50)
            gain_axis.plot(frequency, two_port.s_db[:, 1, 0], color=color, linestyle=style, label=f"{mode}, {label}")
            k_axis.plot(frequency, two_port.stability, color=color, linestyle=style, label=f"{mode}, {label}")
    gain_axis.set_ylabel("|Sdd21|, |Scc21| (dB)")
    k_axis.set_ylabel("Rollett K")
    k_axis.set_yscale("log")
    k_axis.axhline(1.0, color="black", linewidth=0.8)
    k_axis.set_xlabel("frequency (GHz)")
    gain_axis.legend(fontsize=6, ncol=2)
    gain_axis.grid(True)
    k_axis.grid(True, which="both")
    figure.suptitle("Differential driver at tt, ideal pins, drawn cells extracted (make plots)", fontsize=10)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "diff_sparams_tt.png"), dpi=DPI)
    plt.close(figure)


def harmonics_plot(folder, config_path=CONFIG, out=OUT):
    cycles = read_cycles(os.path.join(folder, "compression_cycles.csv"))["on"]
    limit = row_max(config_path, "harmonics")
    figure, axis = plt.subplots(figsize=(6, 4))
    axis.plot(cycles["pout_dbm"], cycles["h2_dbc"], label="second harmonic")
    axis.plot(cycles["pout_dbm"], cycles["h3_dbc"], label="third harmonic")
    axis.axhline(limit, color="black", linewidth=0.8, linestyle="--", label="harmonics row")
    axis.set_xlabel("output power at the carrier (dBm)")
    axis.set_ylabel("harmonic at rf_out (dBc)")
    axis.grid(True)
    axis.legend(fontsize=8)
    axis.set_title("Harmonics at tt, linearizer on, drawn core extracted (make plots)", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "harmonics_tt.png"), dpi=DPI)
    plt.close(figure)


# Recorded runs

def read_records(path, bench):
    """Figures of the latest entry of each corner in a records/results file.

    Entries with a qualifier after the corner (a changed parameter, a mismatch summary) are
    not plain runs of the bench and are left out.
    """
    latest = {}
    for line_number, line in enumerate(read_text(path, f"{bench} results").splitlines(), start=1):
        match = RECORD_LINE.match(line)
        if not match or match["bench"] != bench or match["qualifier"]:
            continue
        figures = {}
        for pair in match["figures"].split(", "):
            figure = FIGURE.match(pair)
            if not figure:
                raise PlotError(f"{path}: line {line_number}: cannot read '{pair}'")
            figures[figure["name"]] = number(figure["value"], path, line_number)
        latest[match["corner"]] = figures
    if not latest:
        raise PlotError(f"{path}: no {bench} entry")
    return latest


def need(figures, names, path, corner):
    missing = [name for name in names if name not in figures]
    if missing:
        raise PlotError(f"{path}: the {corner} entry has no {', '.join(missing)}")
    return [figures[name] for name in names]


def read_model_imd3(path):
    """Output tone power with the lower and upper products of the model's sweep, sorted by tone."""
    rows = read_csv(path, MODEL_COLUMNS,
                    "model IMD3 sweep; run the model bench at tt (signoff sim signoff/pa_driver.toml model --corner tt)")
    data = np.array([[number(field, path, line_number) for field in row] for line_number, row in rows])
    if data.shape[0] < 2:
        raise PlotError(f"{path}: one tone power only, need a sweep")
    data = data[np.argsort(data[:, 0])]
    if np.any(np.diff(data[:, 0]) == 0):
        raise PlotError(f"{path}: a tone power appears twice")
    return {name: data[:, index] for index, name in enumerate(MODEL_COLUMNS)}


def two_tone_points(path, bench="two_tone"):
    """Per corner: mean output tone, lower and upper product of the latest two-tone run."""
    entries = read_records(path, bench)
    names = ("tone_out_dbm", "imd3_low_dbc", "imd3_high_dbc")
    return {corner: tuple(need(figures, names, path, corner)) for corner, figures in entries.items()}


def row_max(path, name):
    """The max of a row of a signoff configuration or limits file."""
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"{path}: cannot read: {error}") from None
    for row in limits.get("spec", []):
        if row.get("name") == name and "max" in row:
            return float(row["max"])
    raise PlotError(f"{path}: no {name} row with a max")


def imd3_limit(path=LIMITS):
    return row_max(path, "imd3")


def imd3_plot(model_path=MODEL_IMD3, two_tone_path=TWO_TONE, limits_path=LIMITS, out=OUT,
              model_2mhz_path=MODEL_IMD3_2MHZ, two_tone_2mhz_path=TWO_TONE_2MHZ):
    panels = (("20 MHz spacing (2.43 and 2.45 GHz)", read_model_imd3(model_path), two_tone_points(two_tone_path)),
              ("2 MHz spacing", read_model_imd3(model_2mhz_path),
               two_tone_points(two_tone_2mhz_path, "two_tone_2mhz")))
    limit = imd3_limit(limits_path)
    figure, axes = plt.subplots(1, 2, figsize=(10, 4), sharey=True)
    markers = "osD^v<>"
    for axis, (title, model, points) in zip(axes, panels):
        axis.plot(model["tone_out_dbm"], model["imd3_lower_dbc"], color="tab:blue", label="model at tt, lower")
        axis.plot(model["tone_out_dbm"], model["imd3_upper_dbc"], color="tab:orange", label="model at tt, upper")
        for (corner, (tone, lower, upper)), marker in zip(sorted(points.items()), markers * len(points)):
            axis.plot(tone, lower, marker=marker, color="tab:blue", linestyle="none")
            axis.plot(tone, upper, marker=marker, color="tab:orange", linestyle="none")
            axis.annotate(corner, (tone, max(lower, upper)), textcoords="offset points", xytext=(4, 4), fontsize=7)
        axis.axhline(limit, color="black", linewidth=0.8, label=f"imd3 row, {limit:g} dBc")
        axis.set_xlabel("output power per tone (dBm)")
        axis.set_title(title, fontsize=9)
        axis.grid(True)
    axes[0].set_ylabel("IMD3 (dBc)")
    axes[0].legend(fontsize=8)
    axes[0].set_ylim(bottom=max(axes[0].get_ylim()[0], -80.0))
    figure.suptitle("IMD3: model bench at tt with its envelope memory (lines), and make records-two-tone and\n"
                    "make records-two-tone-spacing, one lower (blue) and upper (orange) pair per corner (markers); "
                    "extracted core", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "imd3_tt.png"), dpi=DPI)
    plt.close(figure)


def loss_curves(path):
    """Loss against available input power of the driven gate and the gate at AC ground, latest tt entry."""
    entries = read_records(path, "linearizer_loss")
    if "tt" not in entries:
        raise PlotError(f"{path}: no tt entry")
    curves = {"driven": [], "cold": []}
    for name, value in entries["tt"].items():
        match = LOSS_NAME.match(name)
        if match:
            level = -int(match["level"]) if match["sign"] == "m" else int(match["level"])
            curves["cold" if match["cold"] else "driven"].append((level, value))
    for variant, points in curves.items():
        if len(points) < 2:
            raise PlotError(f"{path}: the tt entry has {len(points)} {variant}-gate loss points, need two or more")
    ip1db, = need(entries["tt"], ("ip1db_dbm",), path, "tt")
    return {variant: np.array(sorted(points)).T for variant, points in curves.items()}, ip1db


def linearizer_loss_plot(path=LINEARIZER_LOSS, out=OUT):
    curves, ip1db = loss_curves(path)
    figure, axis = plt.subplots(figsize=(6, 4))
    axis.plot(*curves["driven"], marker="o", label="gate driven in antiphase (product)")
    axis.plot(*curves["cold"], marker="s", label="gate at AC ground (bench variant)")
    axis.axvline(ip1db, color="black", linewidth=0.8, linestyle=":", label="input 1-dB point, product")
    axis.set_xlabel("available input power (dBm)")
    axis.set_ylabel("loss at gate, disabled less enabled (dB)")
    axis.grid(True)
    axis.legend(fontsize=8)
    axis.set_title("Linearizer loss at tt, extracted core (make records-linearizer-loss, make plots)", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "linearizer_loss_tt.png"), dpi=DPI)
    plt.close(figure)


PLOTS = {
    "compression": lambda: compression_plot(RUNS.format(bench="compression")),
    "power_sweep": lambda: power_sweep_plot(RUNS.format(bench="compression")),
    "sparams": lambda: sparams_plot(RUNS.format(bench="sparams")),
    "package": lambda: package_plot(RUNS.format(bench="sparams"), RUNS.format(bench="package")),
    "harmonics": lambda: harmonics_plot(RUNS.format(bench="compression")),
    "imd3": imd3_plot,
    "linearizer_loss": linearizer_loss_plot,
    "diff_sparams": lambda: diff_sparams_plot(RUNS.format(bench="sparams_diff")),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=f"any of {', '.join(PLOTS)}; all by default")
    names = parser.parse_args(argv).plots or list(PLOTS)
    unknown = [name for name in names if name not in PLOTS]
    if unknown:
        parser.error(f"unknown plot {', '.join(unknown)}")

    # Every plot is drawn that can be, and any that cannot fails the whole command.
    failed = 0
    for name in names:
        try:
            PLOTS[name]()
        except PlotError as error:
            print(f"plots: {name}: error: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
