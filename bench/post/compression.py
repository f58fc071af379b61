#!/usr/bin/env python3
"""Compression figures of the PA driver from the ngspice power-ramp transients.

Reads compression_on.dat (linearizer enabled) and compression_off.dat (linearizer
disabled) from the folder named by SIGNOFF_DIR (default: the current directory).
Each is an ngspice `wrdata` file with the header `time src out isup vsup gate mid`.
Prints one `name = value` line per figure and writes compression_cycles.csv beside
the inputs. Any figure that cannot be measured ends the run with exit status 1 and
a one-line error on stderr; nothing is printed on stdout then.
"""

import argparse
import os
import sys

import numpy as np

CARRIER_HZ = 2.44e9
R_SOURCE = 50.0
R_LOAD = 50.0
SKIP_CYCLES = 8          # start-up cycles left out of the analysis
REF_CYCLES = 10          # analysed cycles averaged for the small-signal reference
COMPRESSION_DB = 1.0
STEP_TOLERANCE = 0.01    # largest relative departure of one time step from the mean step
PERIOD_TOLERANCE = 0.002 # largest relative departure of samples per period from a whole number
MIN_SAMPLES_PER_PERIOD = 8

COLUMNS = ("time", "src", "out", "isup", "vsup", "gate", "mid")
STATES = (("on", "compression_on.dat"), ("off", "compression_off.dat"))
CSV_NAME = "compression_cycles.csv"


class MeasureError(Exception):
    """A figure that cannot be measured; the message is the one-line reason."""


def read_wrdata(path, columns):
    """Read an ngspice wrdata file with a header line; return {column name: array}."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as err:
        raise MeasureError(f"{path}: cannot read: {err}") from None
    if not lines:
        raise MeasureError(f"{path}: empty file")
    header = lines[0].split()
    if tuple(header) != tuple(columns):
        raise MeasureError(f"{path}: header is '{' '.join(header)}', expected '{' '.join(columns)}'")
    rows = []
    line_numbers = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(columns):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, expected {len(columns)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}: line {number} has a non-numeric field: '{line.strip()}'") from None
        line_numbers.append(number)
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    data = np.array(rows)
    bad = np.argwhere(~np.isfinite(data))
    if bad.size:
        row, col = bad[0]
        raise MeasureError(f"{path}: line {line_numbers[row]}: {columns[col]} is not a finite number")
    return {name: data[:, i] for i, name in enumerate(columns)}


def samples_per_period(time, freq=CARRIER_HZ):
    """Whole number of samples in one carrier period, from a uniformly stepped time axis."""
    if time.size < 2:
        raise MeasureError("fewer than two time samples")
    steps = np.diff(time)
    mean_step = (time[-1] - time[0]) / (time.size - 1)
    if mean_step <= 0 or np.max(np.abs(steps - mean_step)) > STEP_TOLERANCE * mean_step:
        raise MeasureError(f"time step is not uniform within {STEP_TOLERANCE:.0%}; linearize the transient")
    exact = 1.0 / (freq * mean_step)
    count = int(round(exact))
    if count < MIN_SAMPLES_PER_PERIOD:
        raise MeasureError(f"{exact:.2f} samples per carrier period, need at least {MIN_SAMPLES_PER_PERIOD}")
    if abs(exact - count) > PERIOD_TOLERANCE * count:
        raise MeasureError(f"{exact:.3f} samples per carrier period is not a whole number")
    return count


def fundamental(time, wave, freq=CARRIER_HZ):
    """Complex peak amplitude at freq of each row of wave (cycles x samples), one-period DFT."""
    return 2.0 * np.mean(wave * np.exp(-2j * np.pi * freq * time), axis=1)


def dbm(watts):
    with np.errstate(divide="ignore", invalid="ignore"):
        return 10.0 * np.log10(np.asarray(watts) / 1e-3)


def cycle_table(data, freq=CARRIER_HZ, skip=SKIP_CYCLES):
    """Per-cycle input power, output power, gain, phase and DC power after the start-up cycles."""
    count = samples_per_period(data["time"], freq)
    cycles = data["time"].size // count
    if cycles <= skip + REF_CYCLES:
        raise MeasureError(f"record holds {cycles} carrier cycles, need more than {skip + REF_CYCLES}")
    keep = slice(skip * count, cycles * count)

    def per_cycle(name):
        return data[name][keep].reshape(-1, count)

    time = per_cycle("time")
    v_src = fundamental(time, per_cycle("src"), freq)
    v_out = fundamental(time, per_cycle("out"), freq)
    pavail_w = np.abs(v_src) ** 2 / (8.0 * R_SOURCE)
    pout_w = np.abs(v_out) ** 2 / (2.0 * R_LOAD)
    pdc_w = np.mean(per_cycle("vsup") * per_cycle("isup"), axis=1)
    pin_dbm = dbm(pavail_w)
    pout_dbm = dbm(pout_w)
    phase_deg = np.degrees(np.unwrap(np.angle(v_out) - np.angle(v_src)))
    table = {
        "cycle": np.arange(skip, cycles),
        "pin_dbm": pin_dbm,
        "pout_dbm": pout_dbm,
        "gain_db": pout_dbm - pin_dbm,
        "phase_deg": phase_deg,
        "pdc_w": pdc_w,
    }
    for name, values in table.items():
        bad = np.flatnonzero(~np.isfinite(values))
        if bad.size:
            raise MeasureError(f"{name} is not finite at carrier cycle {skip + bad[0]} (zero signal?)")
    return table


def compression_point(table, ref_cycles=REF_CYCLES):
    """1-dB compression point and the figures taken at it, from one cycle table."""
    gain = table["gain_db"]
    phase = table["phase_deg"]
    ss_gain = np.mean(gain[:ref_cycles])
    ss_phase = np.mean(phase[:ref_cycles])
    target = ss_gain - COMPRESSION_DB
    below = np.flatnonzero(gain <= target)
    if below.size == 0:
        raise MeasureError(
            f"gain never drops {COMPRESSION_DB:g} dB below {ss_gain:.2f} dB "
            f"(last cycle {gain[-1]:.2f} dB at {table['pin_dbm'][-1]:.2f} dBm in); no compression point"
        )
    i = below[0]
    if i < ref_cycles:
        raise MeasureError("gain is 1 dB down inside the small-signal reference cycles; start the ramp lower")
    # Linear interpolation of gain against input power between cycles i-1 and i.
    frac = (gain[i - 1] - target) / (gain[i - 1] - gain[i])

    def at_crossing(values):
        return values[i - 1] + frac * (values[i] - values[i - 1])

    ip1db = at_crossing(table["pin_dbm"])
    op1db = ip1db + target
    pdc_w = at_crossing(table["pdc_w"])
    if pdc_w <= 0:
        raise MeasureError(f"DC power at the compression point is {pdc_w * 1e3:.3g} mW; check the sign of isup")
    pout_w = 1e-3 * 10.0 ** (op1db / 10.0)
    pavail_w = 1e-3 * 10.0 ** (ip1db / 10.0)
    phase_dev = np.append(phase[:i], at_crossing(phase)) - ss_phase
    gain_peak = max(np.max(gain[:i]), target)
    return {
        "ss_gain_db": ss_gain,
        "ip1db_dbm": ip1db,
        "op1db_dbm": op1db,
        "pdc_op1db_mw": 1e3 * pdc_w,
        "pae_pct": 100.0 * (pout_w - pavail_w) / pdc_w,
        "ampm_deg": np.max(np.abs(phase_dev)),
        "gain_expansion_db": max(gain_peak - ss_gain, 0.0),
        "psat_dbm": np.max(table["pout_dbm"]),
    }


def thin_oxide_max(data):
    """Largest |gate|, |mid| or |gate - mid| over every sample (source and bulk at 0 V)."""
    gate, mid = data["gate"], data["mid"]
    return float(max(np.max(np.abs(gate)), np.max(np.abs(mid)), np.max(np.abs(gate - mid))))


def write_cycles_csv(path, tables):
    """Per-cycle table of both states for plots."""
    lines = ["state,cycle,pin_dbm,pout_dbm,gain_db,phase_deg,pdc_mw"]
    for state, table in tables.items():
        for k in range(table["cycle"].size):
            lines.append(
                f"{state},{table['cycle'][k]},{table['pin_dbm'][k]:.6f},{table['pout_dbm'][k]:.6f},"
                f"{table['gain_db'][k]:.6f},{table['phase_deg'][k]:.6f},{1e3 * table['pdc_w'][k]:.6f}"
            )
    try:
        with open(path, "w", encoding="ascii") as handle:
            handle.write("\n".join(lines) + "\n")
    except OSError as err:
        raise MeasureError(f"{path}: cannot write: {err}") from None


def measure(folder):
    """All compression figures from the two ramps in folder, in print order."""
    records = {state: read_wrdata(os.path.join(folder, name), COLUMNS) for state, name in STATES}
    tables = {}
    for state, name in STATES:
        try:
            tables[state] = cycle_table(records[state])
        except MeasureError as err:
            raise MeasureError(f"{os.path.join(folder, name)}: {err}") from None
    write_cycles_csv(os.path.join(folder, CSV_NAME), tables)
    points = {}
    for state, name in STATES:
        try:
            points[state] = compression_point(tables[state])
        except MeasureError as err:
            raise MeasureError(f"{os.path.join(folder, name)}: {err}") from None
    on, off = points["on"], points["off"]
    figures = {
        "op1db_dbm": on["op1db_dbm"],
        "op1db_off_dbm": off["op1db_dbm"],
        "op1db_extension_db": on["op1db_dbm"] - off["op1db_dbm"],
        "pae_pct": on["pae_pct"],
        "ampm_deg": on["ampm_deg"],
        "gain_expansion_db": on["gain_expansion_db"],
        "psat_dbm": on["psat_dbm"],
        "thin_oxide_max_v": max(thin_oxide_max(records["on"]), thin_oxide_max(records["off"])),
        "ss_gain_db": on["ss_gain_db"],
        "ip1db_dbm": on["ip1db_dbm"],
        "pdc_op1db_mw": on["pdc_op1db_mw"],
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not a finite number")
    return {name: float(value) for name, value in figures.items()}


def format_figures(figures):
    """One `name = value` line per figure, four decimals, no negative zero."""
    lines = []
    for name, value in figures.items():
        text = f"{value:.4f}"
        if float(text) == 0.0:
            text = f"{0.0:.4f}"
        lines.append(f"{name} = {text}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = measure(folder)
    except MeasureError as err:
        print(f"compression: error: {err}", file=sys.stderr)
        return 1
    print(format_figures(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
