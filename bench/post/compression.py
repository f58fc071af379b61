#!/usr/bin/env python3
"""Compression figures of the PA driver from the ngspice power ramps."""

import argparse
import os
import sys

import numpy as np

CARRIER_HZ = 2.44e9
R_SOURCE = 50.0
R_LOAD = 50.0
SKIP_CYCLES = 32          # start-up cycles left out; the bias networks settle in about 20
REFERENCE_CYCLES = 10     # analysed cycles averaged for the small-signal gain and phase
COMPRESSION_DB = 1.0
OVERDRIVE_DB = 3.0        # thin-oxide stress is read up to ip1db plus this much
STEP_TOLERANCE = 0.01     # relative spread of the time step
PERIOD_TOLERANCE = 0.002  # relative distance of samples per period from a whole number
MIN_SAMPLES_PER_PERIOD = 8

# ngspice wrdata files with a header line, one per linearizer state, read from SIGNOFF_DIR
COLUMNS = ("time", "src", "out", "isup", "vsup", "gate", "mid", "replica", "stack", "drain")
STATES = (("on", "compression_on.dat"), ("off", "compression_off.dat"))
CSV_NAME = "compression_cycles.csv"


class MeasureError(Exception):
    pass


def read_wrdata(path, columns):
    """Columns of an ngspice wrdata file by name."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read: {error}") from None
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # check the header
    header = lines[0].split()
    if tuple(header) != tuple(columns):
        raise MeasureError(f"{path}: header is '{' '.join(header)}', expected '{' '.join(columns)}'")

    # parse the data rows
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

    # reject non-finite values
    data = np.array(rows)
    bad = np.argwhere(~np.isfinite(data))
    if bad.size:
        row, column = bad[0]
        raise MeasureError(f"{path}: line {line_numbers[row]}: {columns[column]} is not a finite number")
    return {name: data[:, index] for index, name in enumerate(columns)}


def samples_per_period(time, frequency=CARRIER_HZ):
    # The one-period DFT rejects dc and the harmonics only when a cycle holds a whole
    # number of equal steps, so we refuse a record that is not on such a grid.
    if time.size < 2:
        raise MeasureError("fewer than two time samples")
    steps = np.diff(time)
    mean_step = (time[-1] - time[0]) / (time.size - 1)
    if mean_step <= 0 or np.max(np.abs(steps - mean_step)) > STEP_TOLERANCE * mean_step:
        raise MeasureError(f"time step is not uniform within {STEP_TOLERANCE:.0%}; linearize the transient")
    exact = 1.0 / (frequency * mean_step)
    count = int(round(exact))
    if count < MIN_SAMPLES_PER_PERIOD:
        raise MeasureError(f"{exact:.2f} samples per carrier period, need at least {MIN_SAMPLES_PER_PERIOD}")
    if abs(exact - count) > PERIOD_TOLERANCE * count:
        raise MeasureError(f"{exact:.3f} samples per carrier period is not a whole number")
    return count


def fundamental(time, wave, frequency=CARRIER_HZ):
    """Complex peak amplitude of each cycle (one row each)."""
    return 2.0 * np.mean(wave * np.exp(-2j * np.pi * frequency * time), axis=1)


def dbc(harmonic, carrier):
    with np.errstate(divide="ignore", invalid="ignore"):
        return 20.0 * np.log10(np.abs(harmonic) / np.abs(carrier))


def dbm(watts):
    with np.errstate(divide="ignore", invalid="ignore"):
        return 10.0 * np.log10(np.asarray(watts) / 1e-3)


def cycle_table(data, frequency=CARRIER_HZ, skip=SKIP_CYCLES, r_source=R_SOURCE, r_load=R_LOAD, gates=()):
    """Powers, gain, phase and dc power of every analysed cycle, and H2 of each node in gates."""
    count = samples_per_period(data["time"], frequency)
    cycles = data["time"].size // count
    if cycles <= skip + REFERENCE_CYCLES:
        raise MeasureError(f"record holds {cycles} carrier cycles, need more than {skip + REFERENCE_CYCLES}")
    keep = slice(skip * count, cycles * count)

    def per_cycle(name):
        return data[name][keep].reshape(-1, count)

    # fundamentals and dc power
    time = per_cycle("time")
    v_src = fundamental(time, per_cycle("src"), frequency)
    out = per_cycle("out")
    v_out = fundamental(time, out, frequency)
    available_w = np.abs(v_src) ** 2 / (8.0 * r_source)
    output_w = np.abs(v_out) ** 2 / (2.0 * r_load)
    pdc_w = np.mean(per_cycle("vsup") * per_cycle("isup"), axis=1)

    pin_dbm = dbm(available_w)
    pout_dbm = dbm(output_w)
    phase_deg = np.degrees(np.unwrap(np.angle(v_out) - np.angle(v_src)))
    table = {
        "cycle": np.arange(skip, cycles),
        "pin_dbm": pin_dbm,
        "pout_dbm": pout_dbm,
        "gain_db": pout_dbm - pin_dbm,
        "phase_deg": phase_deg,
        "pdc_w": pdc_w,
        "h2_dbc": dbc(fundamental(time, out, 2 * frequency), v_out),
        "h3_dbc": dbc(fundamental(time, out, 3 * frequency), v_out),
    }

    # each gate's H2 against that gate's own fundamental
    for gate in gates:
        wave = per_cycle(gate)
        table[f"h2_{gate}_dbc"] = dbc(fundamental(time, wave, 2 * frequency), fundamental(time, wave, frequency))
    for name, values in table.items():
        bad = np.flatnonzero(~np.isfinite(values))
        if bad.size:
            raise MeasureError(f"{name} is not finite at carrier cycle {skip + bad[0]} (zero signal?)")
    return table


def compression_point(table, reference_cycles=REFERENCE_CYCLES):
    """Figures at the 1-dB compression point of one state."""
    gain = table["gain_db"]
    phase = table["phase_deg"]
    small_signal_gain = np.mean(gain[:reference_cycles])
    small_signal_phase = np.mean(phase[:reference_cycles])

    # first cycle 1 dB down
    target = small_signal_gain - COMPRESSION_DB
    below = np.flatnonzero(gain <= target)
    if below.size == 0:
        raise MeasureError(
            f"gain never drops {COMPRESSION_DB:g} dB below {small_signal_gain:.2f} dB "
            f"(last cycle {gain[-1]:.2f} dB at {table['pin_dbm'][-1]:.2f} dBm in); no compression point"
        )
    crossing = below[0]
    if crossing < reference_cycles:
        raise MeasureError("gain is 1 dB down inside the small-signal reference cycles; start the ramp lower")

    # interpolate from the cycle before
    fraction = (gain[crossing - 1] - target) / (gain[crossing - 1] - gain[crossing])

    def at_crossing(values):
        return values[crossing - 1] + fraction * (values[crossing] - values[crossing - 1])

    ip1db = at_crossing(table["pin_dbm"])
    op1db = ip1db + target
    pdc_w = at_crossing(table["pdc_w"])
    h2_dbc = at_crossing(table["h2_dbc"])
    h3_dbc = at_crossing(table["h3_dbc"])
    if pdc_w <= 0:
        raise MeasureError(f"DC power at the compression point is {pdc_w * 1e3:.3g} mW; check the sign of isup")

    # efficiency, AM-PM and expansion
    output_w = 1e-3 * 10.0 ** (op1db / 10.0)
    available_w = 1e-3 * 10.0 ** (ip1db / 10.0)
    phase_deviation = np.append(phase[:crossing], at_crossing(phase)) - small_signal_phase
    peak_gain = max(np.max(gain[:crossing]), target)
    return {
        "ss_gain_db": small_signal_gain,
        "ip1db_dbm": ip1db,
        "op1db_dbm": op1db,
        "pdc_op1db_mw": 1e3 * pdc_w,
        "pae_pct": 100.0 * (output_w - available_w) / pdc_w,
        "ampm_deg": np.max(np.abs(phase_deviation)),
        "gain_expansion_db": max(peak_gain - small_signal_gain, 0.0),
        "psat_dbm": np.max(table["pout_dbm"]),
        "h2_dbc": h2_dbc,
        "h3_dbc": h3_dbc,
        "harmonic_dbc": max(h2_dbc, h3_dbc),
    }


def at_input(table, name, pin_dbm):
    """A cycle-table column interpolated at an available input power."""
    # The pin column rises every cycle, so this lands on the same fraction between the two
    # cycles around the 1 dB point as compression_point uses.
    return float(np.interp(pin_dbm, table["pin_dbm"], table[name]))


def ramp_window(data, table, ip1db):
    """Samples up to the ramp top, and the input power there."""
    # We read the stress only up to the end of the first cycle 3 dB past ip1db, because
    # the ramp runs on beyond it so that both states reach that point at every corner.
    top = ip1db + OVERDRIVE_DB
    above = np.flatnonzero(table["pin_dbm"] >= top)
    if above.size == 0:
        raise MeasureError(
            f"available input power peaks at {np.max(table['pin_dbm']):.2f} dBm, short of "
            f"ip1db + {OVERDRIVE_DB:g} dB = {top:.2f} dBm; the ramp is too short"
        )
    last = above[0]
    end = (table["cycle"][last] + 1) * samples_per_period(data["time"])
    return end, float(table["pin_dbm"][last])


def thin_oxide_max(data, end):
    """Thin-oxide stress over the first end samples."""
    # source and bulk sit at 0 V; the two bias diodes have the gate on the drain
    gate, mid = data["gate"][:end], data["mid"][:end]
    replica, stack = data["replica"][:end], data["stack"][:end]
    stress = max(np.max(np.abs(gate)), np.max(np.abs(mid)), np.max(np.abs(gate - mid)),
                 np.max(np.abs(replica)), np.max(np.abs(stack)))
    return float(stress)


def write_cycles_csv(path, tables):
    lines = ["state,cycle,pin_dbm,pout_dbm,gain_db,phase_deg,pdc_mw,h2_dbc,h3_dbc"]
    names = ("cycle", "pin_dbm", "pout_dbm", "gain_db", "phase_deg", "pdc_w", "h2_dbc", "h3_dbc")
    for state, table in tables.items():
        for cycle, pin, pout, gain, phase, pdc, h2, h3 in zip(*(table[name] for name in names)):
            lines.append(f"{state},{cycle},{pin:.6f},{pout:.6f},{gain:.6f},{phase:.6f},{1e3 * pdc:.6f},"
                         f"{h2:.6f},{h3:.6f}")
    try:
        with open(path, "w", encoding="ascii") as handle:
            handle.write("\n".join(lines) + "\n")
    except OSError as error:
        raise MeasureError(f"{path}: cannot write: {error}") from None


def measure(folder):
    """Every compression figure, in print order."""
    records = {state: read_wrdata(os.path.join(folder, name), COLUMNS) for state, name in STATES}

    # cycle tables, with the gate's H2 where the figure is read
    tables = {}
    for state, name in STATES:
        try:
            tables[state] = cycle_table(records[state], gates=("gate",) if state == "on" else ())
        except MeasureError as error:
            raise MeasureError(f"{os.path.join(folder, name)}: {error}") from None
    write_cycles_csv(os.path.join(folder, CSV_NAME), tables)

    # compression points, thin-oxide stress and drain peak
    points = {}
    stress = {}
    drain_peak = {}
    ramp_top = {}
    for state, name in STATES:
        try:
            points[state] = compression_point(tables[state])
            ip1db = points[state]["ip1db_dbm"]
            end, ramp_top[state] = ramp_window(records[state], tables[state], ip1db)
            stress[state] = thin_oxide_max(records[state], end)
            drain_peak[state] = float(np.max(records[state]["drain"][:end]))
        except MeasureError as error:
            raise MeasureError(f"{os.path.join(folder, name)}: {error}") from None

    on, off = points["on"], points["off"]
    h2_gate = at_input(tables["on"], "h2_gate_dbc", on["ip1db_dbm"])
    figures = {
        "op1db_dbm": on["op1db_dbm"],
        "op1db_off_dbm": off["op1db_dbm"],
        "op1db_extension_db": on["op1db_dbm"] - off["op1db_dbm"],
        "pae_pct": on["pae_pct"],
        "ampm_deg": on["ampm_deg"],
        "gain_expansion_db": on["gain_expansion_db"],
        "psat_dbm": on["psat_dbm"],
        "thin_oxide_max_v": max(stress["on"], stress["off"]),
        "ss_gain_db": on["ss_gain_db"],
        "ip1db_dbm": on["ip1db_dbm"],
        "pdc_op1db_mw": on["pdc_op1db_mw"],
        "ramp_top_dbm": ramp_top["on"],
        "h2_dbc": on["h2_dbc"],
        "h3_dbc": on["h3_dbc"],
        "harmonic_dbc": on["harmonic_dbc"],
        "h2_gate_dbc": h2_gate,
        "drain_peak_v": max(drain_peak["on"], drain_peak["off"]),
    }
    return finite(figures)


def format_figures(figures):
    lines = []
    for name, value in figures.items():
        text = f"{value:.4f}"
        # avoid negative zero
        if float(text) == 0.0:
            text = f"{0.0:.4f}"
        lines.append(f"{name} = {text}")
    return "\n".join(lines)


def finite(figures, where=""):
    prefix = f"{where}: " if where else ""
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasureError(f"{prefix}{name} is not a finite number")
    return {name: float(value) for name, value in figures.items()}


def run_post(tool, measure, description, argv=None):
    """Command line shared by the post scripts: figures from SIGNOFF_DIR, exit 1 on any error."""
    parser = argparse.ArgumentParser(description=description)
    parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = measure(folder)
    except MeasureError as error:
        print(f"{tool}: error: {error}", file=sys.stderr)
        return 1
    print(format_figures(figures))
    return 0


def main(argv=None):
    return run_post("compression", measure, __doc__, argv)


if __name__ == "__main__":
    sys.exit(main())
