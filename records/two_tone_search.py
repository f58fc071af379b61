#!/usr/bin/env python3
"""Transistor two-tone at one corner, each output tone set to that corner's own OP1dB less 9 dB."""

import argparse
import math
import os
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench" / "post"))
sys.path.insert(0, str(ROOT / "records" / "post"))

import compression  # noqa: E402
import compression_diff  # noqa: E402
import two_tone  # noqa: E402
from compression import MeasureError  # noqa: E402

BACKOFF_DB = 9.0          # each output tone below OP1dB
LEVEL_TOLERANCE_DB = 0.1  # mean output tone against its target
MAX_RUNS = 5
SETTLE_NS = 100.0
STEP_PS = 12.5
MAX_STEP_PS = 3.125

PASSIVES = ("inductor", "floorplan_runs", "input_match", "interstage", "phase_network", "output_match", "pa_driver")
PASSIVES_DIFF = ("inductor", "floorplan_diff_runs", "inductor_pair", "input_match", "interstage", "phase_network",
                 "output_match", "pa_driver_diff")

# The step ceiling and reltol hold the IM3 figures to under 0.05 dB against half the step.
TWO_TONE_DECK = """* PA driver two-tone intermodulation, linearizer on
{includes}
.options reltol=1e-4
.param tone_dbm={tone_dbm:.4f} f_low={f_low:.6g} f_high={f_high:.6g}
.param tone_amp={{sqrt(8*50*1e-3*10**(tone_dbm/10))}}
Bsrc src 0 V = {{tone_amp}}*(sin(2*3.141592653589793*{{f_low}}*time) + sin(2*3.141592653589793*{{f_high}}*time))
Rsrc src rf_in 50
Rload rf_out 0 50
Xdut rf_in rf_out vdd vss vdd_ps vss_ps ibias vctrl lin_disable pa_driver

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(src) v(rf_out) v(xdut.gate) v(xdut.lin_drain) v(xdut.cascode_gate)
tran {step_ps}p {stop_ns}n {settle_ns}n {max_step_ps}p
linearize v(src) v(rf_out) v(xdut.gate) v(xdut.lin_drain) v(xdut.cascode_gate)
let src = v(src)
let out = v(rf_out)
let gate = v(xdut.gate)
let lin_drain = v(xdut.lin_drain)
let vcas = v(xdut.cascode_gate)
wrdata two_tone.dat src out gate lin_drain vcas
.endc
.end
"""

# Antiphase tones from 100 ohm into 100 ohm. The tone spacing is common mode, so the ripple
# columns are the mean of the two halves.
TWO_TONE_DIFF_DECK = """* Differential PA driver two-tone intermodulation, linearizer on
{includes}
.options reltol=1e-4
.param tone_dbm={tone_dbm:.4f} f_low={f_low:.6g} f_high={f_high:.6g}
.param tone_amp={{sqrt(8*100*1e-3*10**(tone_dbm/10))}}
Bsrc_p src_p 0 V = {{tone_amp/2}}*(sin(2*3.141592653589793*{{f_low}}*time) + sin(2*3.141592653589793*{{f_high}}*time))
Bsrc_n src_n 0 V = -v(src_p)
Rsrc_p src_p rf_in_p 50
Rsrc_n src_n rf_in_n 50
Rload_p rf_out_p 0 50
Rload_n rf_out_n 0 50
Xdut rf_in_p rf_in_n rf_out_p rf_out_n vdd vss vdd_ps vss_ps ibias vctrl lin_disable pa_driver_diff

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set nodes = ( v(src_p) v(src_n) v(rf_out_p) v(rf_out_n) v(xdut.gate_p) v(xdut.gate_n) )
set nodes = ( $nodes v(xdut.lin_drain_p) v(xdut.lin_drain_n) v(xdut.cascode_gate_p) v(xdut.cascode_gate_n) )
save $nodes
tran {step_ps}p {stop_ns}n {settle_ns}n {max_step_ps}p
linearize $nodes
let src = v(src_p) - v(src_n)
let out = v(rf_out_p) - v(rf_out_n)
let gate = (v(xdut.gate_p) + v(xdut.gate_n)) / 2
let lin_drain = (v(xdut.lin_drain_p) + v(xdut.lin_drain_n)) / 2
let vcas = (v(xdut.cascode_gate_p) + v(xdut.cascode_gate_n)) / 2
wrdata two_tone.dat src out gate lin_drain vcas
.endc
.end
"""


class Chain:
    """What the search needs of one version of the chain."""

    def __init__(self, differential=False):
        if differential:
            self.passives, self.deck = PASSIVES_DIFF, TWO_TONE_DIFF_DECK
            self.compression, self.post = "compression_diff", compression_diff
            self.resistance = compression_diff.R_DIFFERENTIAL
        else:
            self.passives, self.deck = PASSIVES, TWO_TONE_DECK
            self.compression, self.post = "compression", compression
            self.resistance = two_tone.R_LOAD


def includes(passives=PASSIVES, pins="pins"):
    """Corner header and cells from signoff, then the passive networks and pin drivers."""
    try:
        lines = [f".include {os.environ[name]}" for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")]
    except KeyError as missing:
        raise MeasureError(f"{missing.args[0]} is not set; run this through signoff") from None
    lines += [f".include {ROOT / 'spice' / name}.spice" for name in passives]
    lines.append(f".include {ROOT / 'bench' / pins}.spice")
    return "\n".join(lines)


def compression_deck(chain=None):
    """The CI compression deck with the corner's header in front and its ramp inlined."""
    chain = chain or Chain()
    text = (ROOT / "bench" / f"{chain.compression}.sp").read_text()
    title, body = text.split("\n", 1)
    lines = []
    for line in body.splitlines():
        words = line.split()
        if words[:1] != [".include"]:
            lines.append(line)
        elif words[1:] != ["bench/pins.spice"] and not words[1].startswith("spice/"):
            lines.append(f".include {ROOT / words[1]}")
    body = "\n".join(lines)
    return f"{title}\n{includes(chain.passives)}\n{body}\n"


def simulate(deck, folder):
    """Run one ngspice deck in folder; a failed run raises."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    with open(folder / "ngspice.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    errors = [line for line in (folder / "ngspice.log").read_text(errors="replace").splitlines()
              if line.lstrip().lower().startswith("error")]
    if done.returncode != 0 or errors:
        first = errors[0].strip() if errors else f"exit {done.returncode}"
        raise MeasureError(f"ngspice failed in {folder}: {first}")


def first_guess(table, target_dbm):
    """Available power per tone for two output tones of target_dbm each.

    Two equal tones carry twice the power of one, so we read the single-tone gain where the
    output is 3 dB above one tone.
    """
    pout, gain = table["pout_dbm"], table["gain_db"]
    reached = np.flatnonzero(pout >= target_dbm + 3.0)
    if reached.size == 0:
        raise MeasureError(f"the ramp never reaches {target_dbm + 3.0:.2f} dBm at the output")
    return target_dbm - gain[reached[0]]


def next_level(history, target_dbm):
    """Next input tone level from the (input, output) pairs so far: secant, or a 1:1 step at first."""
    (tone_in, tone_out) = history[-1]
    slope = 1.0
    if len(history) > 1:
        (previous_in, previous_out) = history[-2]
        if abs(tone_in - previous_in) > 1e-3:
            slope = (tone_out - previous_out) / (tone_in - previous_in)
    if not 0.3 <= slope <= 3.0:
        slope = 1.0
    return tone_in + (target_dbm - tone_out) / slope


def compression_run(folder, chain):
    """The corner's compression figures and its linearizer-on cycle table."""
    compression_dir = folder / "compression"
    simulate(compression_deck(chain), compression_dir)
    figures = chain.post.measure(str(compression_dir))
    name = dict(chain.post.STATES)["on"]
    on = compression.read_wrdata(str(compression_dir / name), chain.post.COLUMNS)
    return figures, chain.post.cycle_table(on)


def search(folder, spacing, chain=None):
    """Compression run, then two-tone runs until the mean output tone is on target."""
    chain = chain or Chain()
    figures, table = compression_run(folder, chain)
    target = figures["op1db_dbm"] - BACKOFF_DB

    low, high = two_tone.tones(spacing)[:2]
    window_ns = 2e9 / spacing
    tone_in = first_guess(table, target)
    history = []
    for run in range(1, MAX_RUNS + 1):
        run_dir = folder / f"two_tone_{run}"
        deck = chain.deck.format(
            includes=includes(chain.passives), tone_dbm=tone_in, f_low=low, f_high=high, step_ps=STEP_PS,
            stop_ns=SETTLE_NS + window_ns, settle_ns=SETTLE_NS, max_step_ps=MAX_STEP_PS)
        simulate(deck, run_dir)
        result = two_tone.measure(str(run_dir), spacing, chain.resistance, chain.resistance)
        history.append((tone_in, result["tone_out_dbm"]))
        if abs(result["tone_out_dbm"] - target) <= LEVEL_TOLERANCE_DB:
            result.update(op1db_dbm=figures["op1db_dbm"], tone_target_dbm=target, runs=run)
            return result
        tone_in = next_level(history, target)
    raise MeasureError(
        f"mean output tone {history[-1][1]:.2f} dBm after {MAX_RUNS} runs, target {target:.2f} dBm")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spacing", type=float, default=two_tone.SPACING_HZ, help="tone spacing in Hz")
    parser.add_argument("--differential", action="store_true",
                        help="the differential chain, antiphase tones from 100 ohm into 100 ohm")
    args = parser.parse_args(argv)
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        if not math.isfinite(args.spacing) or args.spacing <= 0:
            raise MeasureError(f"tone spacing {args.spacing:g} Hz is not a positive number")
        result = search(folder, args.spacing, Chain(args.differential))
    except MeasureError as error:
        print(f"two_tone_search: error: {error}", file=sys.stderr)
        return 1
    print(compression.format_figures(compression.finite(result)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
