#!/usr/bin/env python3
"""Compression and harmonic figures of the differential PA driver from the ngspice power ramps."""

import os
import sys

import numpy as np

import compression
from compression import CARRIER_HZ, MeasureError, dbc, finite, fundamental, run_post

# 50 ohm on each side
R_DIFFERENTIAL = 100.0

# ngspice wrdata files with a header line, one per linearizer state, read from SIGNOFF_DIR.
# src, in and out are differential (p minus n), in_cm and out_cm are (p + n) / 2 at each port.
COLUMNS = (
    "time", "src", "in", "out", "isup", "vsup", "gate_p", "gate_n", "mid_p", "mid_n", "drain_p", "drain_n",
    "replica_p", "replica_n", "stack", "in_cm", "out_cm",
)
STATES = (("on", "compression_diff_on.dat"), ("off", "compression_diff_off.dat"))
CSV_NAME = "compression_diff_cycles.csv"


def half(record, side):
    """One half's thin-oxide nodes under the names compression.thin_oxide_max reads."""
    return {
        "gate": record[f"gate_{side}"],
        "mid": record[f"mid_{side}"],
        "replica": record[f"replica_{side}"],
        "stack": record["stack"],
    }


def cycle_table(data, frequency=CARRIER_HZ, skip=compression.SKIP_CYCLES, gates=()):
    """The single-ended cycle table on the differential signals, with each port's common-mode H2."""
    table = compression.cycle_table(data, frequency, skip, r_source=R_DIFFERENTIAL, r_load=R_DIFFERENTIAL,
                                    gates=gates)
    count = compression.samples_per_period(data["time"], frequency)
    keep = slice(skip * count, (skip + table["cycle"].size) * count)

    def per_cycle(name):
        return data[name][keep].reshape(-1, count)

    # Each common-mode H2 is taken against the differential fundamental at its own port.
    time = per_cycle("time")
    for port in ("in", "out"):
        carrier = fundamental(time, per_cycle(port), frequency)
        second = fundamental(time, per_cycle(f"{port}_cm"), 2 * frequency)
        values = dbc(second, carrier)
        bad = np.flatnonzero(~np.isfinite(values))
        if bad.size:
            raise MeasureError(f"h2_cm_{port}_dbc is not finite at carrier cycle {skip + bad[0]} (zero signal?)")
        table[f"h2_cm_{port}_dbc"] = values
    return table


def measure(folder):
    """Every differential compression figure, in print order."""
    records = {state: compression.read_wrdata(os.path.join(folder, name), COLUMNS) for state, name in STATES}

    # cycle tables, with each gate's H2 where the figure is read
    tables = {}
    for state, name in STATES:
        try:
            tables[state] = cycle_table(records[state], gates=("gate_p", "gate_n") if state == "on" else ())
        except MeasureError as error:
            raise MeasureError(f"{os.path.join(folder, name)}: {error}") from None
    compression.write_cycles_csv(os.path.join(folder, CSV_NAME), tables)

    # compression points, then stress over both halves up to 3 dB past each state's ip1db
    points = {}
    stress = {}
    drain_peak = {}
    ramp_top = {}
    for state, name in STATES:
        try:
            points[state] = compression.compression_point(tables[state])
            ip1db = points[state]["ip1db_dbm"]
            end, ramp_top[state] = compression.ramp_window(records[state], tables[state], ip1db)
            stress[state] = max(compression.thin_oxide_max(half(records[state], side), end) for side in "pn")
            drain_peak[state] = float(max(np.max(records[state][f"drain_{side}"][:end]) for side in "pn"))
        except MeasureError as error:
            raise MeasureError(f"{os.path.join(folder, name)}: {error}") from None

    on, off = points["on"], points["off"]
    h2_cm_out = compression.at_input(tables["on"], "h2_cm_out_dbc", on["ip1db_dbm"])
    h2_cm_in = compression.at_input(tables["on"], "h2_cm_in_dbc", on["ip1db_dbm"])
    h2_gate = max(compression.at_input(tables["on"], f"h2_gate_{side}_dbc", on["ip1db_dbm"]) for side in "pn")

    # dBc references: h3 and h2_diff against the differential output fundamental, h2_cm_out
    # against it too, h2_cm_in against the differential fundamental at the input pins, and
    # h2_gate, the worse half, against that half's own gate fundamental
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
        "h2_diff_dbc": on["h2_dbc"],
        "h3_dbc": on["h3_dbc"],
        "h2_cm_out_dbc": h2_cm_out,
        "h2_cm_in_dbc": h2_cm_in,
        "harmonic_dbc": max(on["h3_dbc"], h2_cm_out, h2_cm_in),
        "h2_gate_dbc": h2_gate,
        "drain_peak_v": max(drain_peak["on"], drain_peak["off"]),
    }
    return finite(figures)


def main(argv=None):
    return run_post("compression_diff", measure, __doc__, argv)


if __name__ == "__main__":
    sys.exit(main())
