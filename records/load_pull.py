#!/usr/bin/env python3
"""Load-pull of the power-stage drain: OP1dB and PAE of the whole chain for each carrier load."""

import argparse
import itertools
import math
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench" / "post"))
sys.path.insert(0, str(ROOT / "records"))

import compression  # noqa: E402
from compression import MeasureError  # noqa: E402
from two_tone_search import simulate  # noqa: E402

CARRIER_HZ = compression.CARRIER_HZ
# signoff sim prints 30 figures on its line, which is what the grid gives
RESISTANCES = (60.0, 75.0, 100.0, 130.0)
REACTANCES = (0.0, 30.0, 60.0)
TRAP_OHM = 100.0  # characteristic impedance of the harmonic traps
# drain choke of pa_driver's top level, a Q = 10 inductor (spice/inductor.spice)
CHOKE_H = 8e-9
COLUMNS = ("time", "src", "out", "isup", "vsup")

# Every pa_driver passive network but the output match, which the load network below replaces
PASSIVES = ("inductor", "floorplan_runs", "input_match", "interstage", "phase_network", "pa_driver")

# Ideal load network in place of the output match, a bench part only. The drain sees the chosen
# load at the carrier, with the top level's drain choke beside it, and shorts at the second and
# third harmonics. A series tank at the carrier with a loaded Q of 5 keeps the harmonics off the
# load, and an ideal transformer takes the 50 ohm load to the branch resistance, so rf_out still
# carries the power delivered. The traps are capacitive at the carrier and the choke inductive, so
# the branch is the load less their susceptance (branch() below). A shunt inductor that cancels
# them instead rings with the feed near 11 MHz and spoils the DC power.
LOAD_NETWORK = """.param r_load={r_branch:.4f} x_load={x_branch:.4f} carrier={carrier:.6g} trap={trap:.4f}
.param w0={{2*3.141592653589793*carrier}} turns={{sqrt(r_load/50)}}
.param l_tank={{5*r_load/w0}} c_tank={{1/(w0*w0*l_tank)}}
.param l_trap2={{trap/(2*w0)}} c_trap2={{1/(4*w0*w0*l_trap2)}}
.param l_trap3={{trap/(3*w0)}} c_trap3={{1/(9*w0*w0*l_trap3)}}
.subckt output_match drain rf_out trap_return vss
Ltrap2 drain t2 {{l_trap2}}
Ctrap2 t2 t2r {{c_trap2}}
Rtrap2 t2r vss 0.5
Ltrap3 drain t3 {{l_trap3}}
Ctrap3 t3 t3r {{c_trap3}}
Rtrap3 t3r vss 0.5
Cblock drain a 1n
Ltank a b {{l_tank}}
Ctank b c {{c_tank}}
{reactance}
Vsense d p 0
Eprimary p vss rf_out vss {{turns}}
Fsecondary vss rf_out Vsense {{turns}}
.ends output_match
"""

# linearizer on only, -25 to +3 dBm available over 1.2 us
RAMP_DECK = """* Load-pull of the power-stage drain, one load, linearizer on
{includes}
{load_network}
.param p_start=-25 p_stop=3 ramp=1200n
.param amp_start={{sqrt(8*50*1e-3*10**(p_start/10))}} growth={{log(10)/20*(p_stop-p_start)/ramp}}
Bsrc src 0 V = {{amp_start}}*exp({{growth}}*time)*sin(2*3.141592653589793*{{carrier}}*time)
Rsrc src rf_in 50
Rload rf_out 0 50
Xdut rf_in rf_out vdd vss vdd_ps vss_ps ibias vctrl lin_disable pa_driver

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(src) v(rf_out) i(vdd) v(vdd)
tran 12.807377p 1200n 0 6.4037p
linearize v(src) v(rf_out) i(vdd) v(vdd)
let src = v(src)
let out = v(rf_out)
let isup = -i(vdd)
let vsup = v(vdd)
wrdata load_pull.dat src out isup vsup
.endc
.end
"""


def reactance_line(x_load):
    """Series element for x_load ohm at the carrier, between nodes c and d."""
    if x_load > 0:
        return "Lx c d {x_load/w0}"
    if x_load < 0:
        return "Cx c d {-1/(w0*x_load)}"
    return "Vx c d 0"


def branch(r_load, x_load, trap=TRAP_OHM, choke=CHOKE_H):
    """Series branch that, beside the two traps and the choke, gives the drain r_load + j x_load."""
    # a trap at n times the carrier is -j trap (n - 1/n) at the carrier
    traps = sum(1.0 / (-1j * trap * (n - 1.0 / n)) for n in (2, 3))
    reactance = 2 * math.pi * CARRIER_HZ * choke
    feed = 1.0 / complex(reactance / 10.0, reactance)
    z = 1.0 / (1.0 / complex(r_load, x_load) - traps - feed)
    if z.real <= 0:
        raise MeasureError(f"load {r_load:g}{x_load:+g}j ohm needs a branch of {z:.1f} ohm")
    return z


def includes():
    try:
        lines = [f".include {os.environ[name]}" for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")]
    except KeyError as missing:
        raise MeasureError(f"{missing.args[0]} is not set; run this through signoff") from None
    lines += [f".include {ROOT / 'spice' / name}.spice" for name in PASSIVES]
    lines.append(f".include {ROOT / 'bench' / 'pins.spice'}")
    return "\n".join(lines)


def load_name(r_load, x_load):
    sign = "m" if x_load < 0 else ""
    return f"r{r_load:g}_x{sign}{abs(x_load):g}"


def measure(folder):
    """Figures of one load's ramp."""
    data = compression.read_wrdata(str(folder / "load_pull.dat"), COLUMNS)
    try:
        point = compression.compression_point(compression.cycle_table(data))
    except MeasureError as error:
        raise MeasureError(f"{folder / 'load_pull.dat'}: {error}") from None
    return {name: point[name] for name in ("op1db_dbm", "pae_pct")}


def best(results, figure):
    """Load with the largest figure, and that figure."""
    key = max(results, key=lambda load: results[load][figure])
    return key, results[key][figure]


def sweep(folder, resistances, reactances):
    results = {}
    for r_load, x_load in itertools.product(resistances, reactances):
        load_dir = folder / load_name(r_load, x_load)
        z = branch(r_load, x_load)
        network = LOAD_NETWORK.format(r_branch=z.real, x_branch=z.imag, carrier=CARRIER_HZ,
                                      trap=TRAP_OHM, reactance=reactance_line(z.imag))
        simulate(RAMP_DECK.format(includes=includes(), load_network=network), load_dir)
        results[(r_load, x_load)] = measure(load_dir)

    figures = {}
    for (r_load, x_load), point in results.items():
        name = load_name(r_load, x_load)
        figures[f"{name}_op1db_dbm"] = point["op1db_dbm"]
        figures[f"{name}_pae_pct"] = point["pae_pct"]
    for figure in ("op1db_dbm", "pae_pct"):
        (r_load, x_load), value = best(results, figure)
        figures[f"best_{figure}"] = value
        figures[f"best_{figure.split('_')[0]}_r_ohm"] = r_load
        figures[f"best_{figure.split('_')[0]}_x_ohm"] = x_load
    return compression.finite(figures)


def numbers(text):
    try:
        values = tuple(float(word) for word in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a comma-separated list of numbers") from None
    if not values or not all(math.isfinite(value) for value in values):
        raise argparse.ArgumentTypeError(f"'{text}' holds no finite numbers")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--r", type=numbers, default=RESISTANCES, help="load resistances in ohm, comma-separated")
    parser.add_argument("--x", type=numbers, default=REACTANCES, help="load reactances in ohm, comma-separated")
    args = parser.parse_args(argv)
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        if min(args.r) <= 0:
            raise MeasureError("every load resistance must be positive")
        figures = sweep(folder, args.r, args.x)
    except MeasureError as error:
        print(f"load_pull: error: {error}", file=sys.stderr)
        return 1
    print(compression.format_figures(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
