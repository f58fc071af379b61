#!/usr/bin/env python3
"""AM-AM/AM-PM model of the PA driver at one corner: block benches, fit, envelope memory, IMD3 and agreement."""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench" / "post"))
sys.path.insert(0, str(ROOT / "model"))

import compression  # noqa: E402
import pa_model  # noqa: E402
from compression import MeasureError  # noqa: E402
from pa_model import ModelError  # noqa: E402

CARRIER_HZ = 2.44e9
OMEGA = 2.0 * math.pi * CARRIER_HZ
BACKOFF_DB = 9.0              # each output tone below the model's own OP1dB
PEAK_BACKOFF_DB = 3.0         # two-tone envelope peak below OP1dB
AGREEMENT_SPAN_DB = 2.0       # compared up to the input 1-dB point plus this
SKIP_CYCLES = compression.SKIP_CYCLES
REFERENCE_CYCLES = compression.REFERENCE_CYCLES

# rf_in ramp of the driver section and the chain, as in the compression bench
P_START_DBM = -30.0
P_STOP_DBM = 3.0
RAMP_NS = 1600.0
DB_PER_NS = (P_STOP_DBM - P_START_DBM) / RAMP_NS

# The power section's ramp covers the driver's gate levels with room, because the stage's
# input impedance moves with drive and the gate divider with it.
POWER_MARGIN_LOW_DB = 3.0
POWER_MARGIN_HIGH_DB = 4.0

# DC blocks of the fixed terminations. The source's 1 pF keeps the gate's bias time constant
# near that of C_dc in the chain; the drain's block is large because the choke holds its DC.
SOURCE_BLOCK_F = 1e-12
TERMINATION_BLOCK_F = 100e-12

IMPEDANCES = ("source_r", "source_x", "input_r", "input_x", "termination_r", "termination_x")
# The sweep starts where the envelope peak reaches the fitted range, because below it the
# section gains are held constant and the products vanish.
SWEEP_STEP_DB = 0.25
SWEEP_LOW_DBM = P_START_DBM - 6.0

SPACING_HZ = pa_model.SPACING_HZ
NARROW_SPACING_HZ = 2e6

# The chain's carrier steps from the ramps' start to the two-tone envelope peak of the static
# model, twice its tone EMF, and the memory is fitted to the gain's settling after the step.
STEP_LOW_DBM = P_START_DBM
STEP_AT_NS = 40.0
STEP_EDGE_NS = 1.0
STEP_STOP_NS = 300.0
EDGE_WINDOW_NS = 2.0          # cycles this near the half-way crossing belong to the edge
BEFORE_NS = 10.0
MIN_LEVEL_CYCLES = 5
MIN_STEP_RATIO = 2.0          # envelope power of the higher level against the lower
MAX_LEVEL_SPREAD = 0.01
# The fit starts 8 ns after the step, because the networks' RF transient and the linearizer
# drain's fast self-bias are still moving before that and would pull the one tau down.
GUARD_NS = 8.0


# decks

def includes():
    try:
        return [f".include {os.environ[name]}" for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")]
    except KeyError as missing:
        raise MeasureError(f"{missing.args[0]} is not set; run this through signoff") from None


def deck_text(name):
    """A bench deck with the corner header and cells after its title, project includes made absolute."""
    path = ROOT / "bench" / name
    try:
        title, body = path.read_text().split("\n", 1)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: cannot read the deck: {error}") from None
    lines = []
    for line in body.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and (ROOT / words[1]).is_file():
            line = f".include {ROOT / words[1]}"
        lines.append(line)
    return "\n".join([title, *includes(), *lines]) + "\n"


def impedance_lines(name, resistance, reactance, block_farad):
    """Series R and reactance at the carrier between ports a and b, behind a DC block."""
    if not (math.isfinite(resistance) and math.isfinite(reactance)) or resistance <= 0:
        raise MeasureError(f"{name}: {resistance:.4g}{reactance:+.4g}j ohm has no positive real part")
    lines = [f".subckt {name} a b"]
    remaining = reactance + 1.0 / (OMEGA * block_farad)
    if remaining >= 0:
        lines += [f"C1 a n1 {block_farad:.6g}", f"L1 n1 n2 {remaining / OMEGA:.6g}", f"R1 n2 b {resistance:.6g}"]
    else:
        lines += [f"C1 a n1 {-1.0 / (OMEGA * reactance):.6g}", f"R1 n1 b {resistance:.6g}"]
    lines.append(".ends")
    return lines


def step_lines(amp_low, amp_high):
    return [f".param amp_low={amp_low:.8g} amp_high={amp_high:.8g} t_step={STEP_AT_NS:g}n "
            f"t_edge={STEP_EDGE_NS:g}n stop={STEP_STOP_NS:g}n carrier={CARRIER_HZ:g}"]


def ramp_lines(amp_start, db_span, ns):
    growth = math.log(10.0) / 20.0 * db_span / (ns * 1e-9)
    return [f".param amp_start={amp_start:.8g} growth={growth:.8g} ramp={ns:.6g}n carrier={CARRIER_HZ:g}"]


def simulate(deck, folder, params=None):
    """Start ngspice on deck in folder; returns the running process."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    (folder / "model_params.spice").write_text(
        "* written by bench/model.py for this run\n" + "\n".join(params or []) + "\n")
    log = open(folder / "ngspice.log", "w")
    process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    process.log = log
    process.folder = folder
    return process


def finish(process):
    """Wait for a run; a non-zero exit or an error line in its log raises."""
    process.wait()
    process.log.close()
    text = (process.folder / "ngspice.log").read_text(errors="replace")
    errors = [line for line in text.splitlines() if line.lstrip().lower().startswith("error")]
    if process.returncode != 0 or errors:
        first = errors[0].strip() if errors else f"exit {process.returncode}"
        raise MeasureError(f"ngspice failed in {process.folder}: {first}")
    return text


# readers

def read_impedances(text, where="impedance run"):
    """The six impedance parts from the printed log of the AC run."""
    values = {}
    for name in IMPEDANCES:
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, flags=re.MULTILINE)
        if len(found) != 1:
            raise MeasureError(f"{where}: {name} printed {len(found)} times, expected once")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise MeasureError(f"{where}: {name} = '{found[0]}' is not a number") from None
        if not math.isfinite(values[name]):
            raise MeasureError(f"{where}: {name} is not finite")
    return values


def phasors(path, columns):
    """Complex fundamental of each analysed carrier cycle, by column, and each cycle's centre time."""
    data = compression.read_wrdata(str(path), ("time",) + columns)
    try:
        count = compression.samples_per_period(data["time"], CARRIER_HZ)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    cycles = data["time"].size // count
    if cycles <= SKIP_CYCLES + REFERENCE_CYCLES:
        raise MeasureError(f"{path}: {cycles} carrier cycles, need more than {SKIP_CYCLES + REFERENCE_CYCLES}")
    keep = slice(SKIP_CYCLES * count, cycles * count)
    time = data["time"][keep].reshape(-1, count)
    result = {"time": np.mean(time, axis=1)}
    for name in columns:
        result[name] = compression.fundamental(time, data[name][keep].reshape(-1, count), CARRIER_HZ)
        if not np.all(np.abs(result[name]) > 0):
            raise MeasureError(f"{path}: {name} has a cycle with no signal")
    return result


def envelope_step(path):
    """Time from the step, complex gain of each cycle past the guard, and envelope power before and after.

    The step instant is the centroid of the rise in envelope power. Each cycle's power is close to
    the cycle mean of p, and the centroid of the rises between cycle means, placed at the cycle
    boundaries, is that of dp/dt, so the instant does not depend on the edge's shape.
    """
    cycles = phasors(path, ("src", "out"))
    time, source = cycles["time"], cycles["src"]
    power = np.abs(source) ** 2

    # one clean step from the first level to the last, either way
    first = np.mean(power[:MIN_LEVEL_CYCLES])
    last = np.mean(power[-MIN_LEVEL_CYCLES:])
    ratio = max(first, last) / min(first, last)
    if not ratio >= MIN_STEP_RATIO:
        raise MeasureError(f"{path}: the envelope power steps by a factor of {ratio:.3g}, need {MIN_STEP_RATIO:g}")
    k = np.flatnonzero((power - (first + last) / 2.0) * np.sign(last - first) >= 0)[0]
    before = time < time[k] - 1e-9 * EDGE_WINDOW_NS
    after = time > time[k] + 1e-9 * EDGE_WINDOW_NS
    if np.count_nonzero(before) < MIN_LEVEL_CYCLES or np.count_nonzero(after) < MIN_LEVEL_CYCLES:
        raise MeasureError(f"{path}: the step lies within {EDGE_WINDOW_NS:g} ns of the record's ends")
    for name, level, held in (("before", first, before), ("after", last, after)):
        spread = np.max(np.abs(power[held] / level - 1.0))
        if not spread <= MAX_LEVEL_SPREAD:
            raise MeasureError(f"{path}: the source power moves by {spread:.3g} of its level {name} the step")

    # instant and levels
    edge = np.flatnonzero(~before & ~after)
    rises = np.diff(power[edge[0] - 1:edge[-1] + 2])
    boundaries = (time[edge[0] - 1:edge[-1] + 1] + time[edge[0]:edge[-1] + 2]) / 2.0
    instant = np.sum(boundaries * rises) / np.sum(rises)
    power_before = np.mean(power[before & (time > time[k] - 1e-9 * BEFORE_NS)])
    power_after = np.mean(power[after])

    keep = time >= instant + 1e-9 * GUARD_NS
    return time[keep] - instant, cycles["out"][keep] / source[keep], power_before, power_after


def memory_from_step(path):
    """Envelope memory fitted to the step record at path."""
    try:
        return pa_model.fit_memory(*envelope_step(path))
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from None


def transistor_two_tone(path, corner):
    """Latest recorded transistor two-tone of corner: mean output tone and both products."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read: {error}") from None
    lines = [line for line in text.splitlines() if line.startswith(f"two_tone {corner}:")]
    if not lines:
        raise MeasureError(f"{path}: no two_tone line for corner {corner}")
    figures = {}
    for item in lines[-1].split(":", 1)[1].split(","):
        name, _, value = item.strip().partition("=")
        try:
            figures[name] = float(value)
        except ValueError:
            raise MeasureError(f"{path}: '{item.strip()}' is not name=number") from None
    try:
        return figures["tone_out_dbm"], figures["imd3_low_dbc"], figures["imd3_high_dbc"]
    except KeyError as missing:
        raise MeasureError(f"{path}: corner {corner} has no {missing.args[0]}") from None


# measurements

def measured_ramp(source, output):
    """Available input power, output power and phase of each cycle of a 50-ohm ramp."""
    pin = pa_model.available_dbm(source)
    pout = pa_model.delivered_dbm(output)
    phase = np.degrees(np.unwrap(np.angle(output / source)))
    return pin, pout, phase


def measured_ip1db(pin, pout):
    gain = pout - pin
    target = np.mean(gain[:REFERENCE_CYCLES]) - pa_model.COMPRESSION_DB
    below = np.flatnonzero(gain <= target)
    if below.size == 0 or below[0] < REFERENCE_CYCLES:
        raise MeasureError("the chain's ramp has no 1-dB compression point after its reference cycles")
    crossing = below[0]
    fraction = (gain[crossing - 1] - target) / (gain[crossing - 1] - gain[crossing])
    ip1db = pin[crossing - 1] + fraction * (pin[crossing] - pin[crossing - 1])
    return float(ip1db), float(ip1db + target)


def imd3_sweep(transfer, high_dbm, memory, spacing_hz=SPACING_HZ):
    """(tone out, lower, upper) from low drive up to high_dbm available per tone."""
    rows = []
    for tone_dbm in np.arange(SWEEP_LOW_DBM, high_dbm + 1e-9, SWEEP_STEP_DB):
        emf = pa_model.emf_for(tone_dbm)
        lower, upper = pa_model.imd3(transfer, emf, spacing_hz, memory)
        rows.append((pa_model.tone_output_dbm(transfer, emf, spacing_hz, memory), lower, upper))
    return rows


def write_csv(path, header, rows):
    lines = [header] + [",".join(f"{value:.6f}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def run(folder, corner, compare, two_tone_path=None):
    # the chain needs no fit, so it runs beside the block benches
    rf_ramp = ramp_lines(float(pa_model.emf_for(P_START_DBM)), P_STOP_DBM - P_START_DBM, RAMP_NS)
    chain = simulate(deck_text("model_chain.sp"), folder / "chain", rf_ramp) if compare else None
    try:
        return model_figures(folder, corner, chain, rf_ramp, two_tone_path)
    finally:
        if chain is not None and chain.poll() is None:
            chain.kill()
            chain.wait()


def model_figures(folder, corner, chain, rf_ramp, two_tone_path):
    figures = {}

    # carrier impedances
    z = read_impedances(finish(simulate(deck_text("model_impedance.sp"), folder / "impedance")))

    # driver section on the fixed drain termination
    termination = impedance_lines("termination", z["termination_r"], z["termination_x"], TERMINATION_BLOCK_F)
    driver_dir = folder / "driver"
    finish(simulate(deck_text("model_driver.sp"), driver_dir, rf_ramp + termination))
    driver = phasors(driver_dir / "driver.dat", ("src", "gate"))

    # power section from the interstage's impedance, its ramp spanning the driver's gate levels
    source = complex(z["source_r"], z["source_x"])
    stage = complex(z["input_r"], z["input_x"])
    divider_db = pa_model.db(stage / (source + stage))
    gate_db = pa_model.db(driver["gate"])
    start_db = float(np.min(gate_db)) - divider_db - POWER_MARGIN_LOW_DB
    span_db = float(np.max(gate_db)) - divider_db + POWER_MARGIN_HIGH_DB - start_db
    power_ramp = ramp_lines(10.0 ** (start_db / 20.0), span_db, span_db / DB_PER_NS)
    source_lines = impedance_lines("source_impedance", z["source_r"], z["source_x"], SOURCE_BLOCK_F)
    power_dir = folder / "power"
    finish(simulate(deck_text("model_power.sp"), power_dir, power_ramp + source_lines))
    power = phasors(power_dir / "power.dat", ("src", "gate", "out"))

    # fit and cascade
    driver_curve = pa_model.GainCurve.fit(driver["src"], driver["gate"], "driver section")
    power_curve = pa_model.GainCurve.fit(power["gate"], power["out"], "power section")
    transfer = pa_model.Cascade(driver_curve, power_curve)
    high_dbm = float(pa_model.available_dbm(10.0 ** (driver_curve.high_dbv / 20.0)))
    grid = np.arange(P_START_DBM, high_dbm, 0.01)
    ip1db, op1db = pa_model.compression_point(transfer, grid)

    # envelope memory from the chain's step to the static model's two-tone envelope peak
    target = op1db - BACKOFF_DB
    static_emf = pa_model.tone_emf_for(transfer, target, P_START_DBM, high_dbm - 6.0)
    step_dir = folder / "envelope"
    step = step_lines(float(pa_model.emf_for(STEP_LOW_DBM)), 2.0 * static_emf)
    finish(simulate(deck_text("model_envelope.sp"), step_dir, step))
    memory = memory_from_step(step_dir / "envelope.dat")

    # two tones, each at the model's own OP1dB less 9 dB
    tone_emf = pa_model.tone_emf_for(transfer, target, P_START_DBM, high_dbm - 6.0, memory=memory)
    lower, upper = pa_model.imd3(transfer, tone_emf, SPACING_HZ, memory)
    narrow_lower, narrow_upper = pa_model.imd3(transfer, tone_emf, NARROW_SPACING_HZ, memory)
    figures.update(
        imd3_dbc=pa_model.worse_product(lower, upper),
        imd3_lower_dbc=lower,
        imd3_upper_dbc=upper,
        op1db_dbm=op1db,
        ip1db_dbm=ip1db,
        tone_out_dbm=pa_model.tone_output_dbm(transfer, tone_emf, SPACING_HZ, memory),
        tone_in_dbm=float(pa_model.available_dbm(tone_emf)),
        source_r_ohm=z["source_r"],
        source_x_ohm=z["source_x"],
        imd3_static_dbc=pa_model.worse_product(*pa_model.imd3(transfer, static_emf)),
        imd3_2mhz_lower_dbc=narrow_lower,
        imd3_2mhz_upper_dbc=narrow_upper,
        memory_tau_ns=1e9 * memory.tau,
        memory_c_per_v2=abs(memory.c),
        memory_c_phase_deg=math.degrees(np.angle(memory.c)),
        memory_residual=memory.residual,
        memory_step_dbm=float(pa_model.available_dbm(2.0 * static_emf)),
    )
    for name, spacing in (("model_imd3_sweep.csv", SPACING_HZ), ("model_imd3_sweep_2mhz.csv", NARROW_SPACING_HZ)):
        sweep = imd3_sweep(transfer, high_dbm - 6.0, memory, spacing)
        write_csv(folder / name, "tone_out_dbm,imd3_lower_dbc,imd3_upper_dbc", sweep)
    levels = np.linspace(P_START_DBM, high_dbm, 200)
    write_csv(folder / "model_curves.csv", "pin_dbm,pout_dbm,phase_deg",
              zip(levels, *pa_model.single_tone(transfer, levels)))

    # model against the recorded transistor two-tone at the same output tone power
    if two_tone_path:
        tone_out, transistor_lower, transistor_upper = transistor_two_tone(two_tone_path, corner)
        emf = pa_model.tone_emf_for(transfer, tone_out, P_START_DBM, high_dbm - 6.0, memory=memory)
        at_tone = pa_model.worse_product(*pa_model.imd3(transfer, emf, SPACING_HZ, memory))
        worse = pa_model.worse_product(transistor_lower, transistor_upper)
        figures.update(model_at_transistor_tone_dbc=at_tone, transistor_worse_dbc=worse,
                       model_gap_db=at_tone - worse)

    # agreement with the chain's own ramp
    if chain is not None:
        finish(chain)
        measured = phasors(folder / "chain" / "chain.dat", ("src", "out", "gate"))
        pin, pout, phase = measured_ramp(measured["src"], measured["out"])
        chain_ip1db, chain_op1db = measured_ip1db(pin, pout)
        error_db, phase_error, offset = pa_model.agreement(
            transfer, pin, pout, phase, chain_ip1db + AGREEMENT_SPAN_DB)

        # The chain's record can end a cycle later than the driver deck's, just past the fitted
        # range, so the differences are taken over the compared span only.
        keep = pin <= chain_ip1db + AGREEMENT_SPAN_DB
        power_diff, phase_diff, _ = pa_model.differences(transfer, pin[keep], pout[keep], phase[keep])
        peak = np.flatnonzero(pout[keep] >= chain_op1db - PEAK_BACKOFF_DB)
        if peak.size == 0:
            raise MeasureError("the chain's ramp never reaches 3 dB below its OP1dB")

        # each section against the chain's own gate phasor, to tell where the error sits
        driver_db, driver_deg = pa_model.section_error(driver_curve, measured["src"][keep], measured["gate"][keep])
        power_db, power_deg = pa_model.section_error(power_curve, measured["gate"][keep], measured["out"][keep])
        figures.update(
            error_db=error_db,
            phase_error_deg=phase_error,
            peak_error_db=abs(float(power_diff[peak[0]])),
            peak_phase_error_deg=abs(float(phase_diff[peak[0]])),
            phase_offset_deg=offset,
            chain_op1db_dbm=chain_op1db,
            driver_error_db=driver_db,
            driver_phase_error_deg=driver_deg,
            power_error_db=power_db,
            power_phase_error_deg=power_deg,
        )
        write_csv(folder / "model_compare.csv", "pin_dbm,chain_pout_dbm,model_error_db,model_phase_error_deg",
                  zip(pin[keep], pout[keep], power_diff, phase_diff))
    return compression.finite(figures)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--compare", action="store_true",
                        help="also run the chain's ramp and print the agreement at this corner (always at tt)")
    parser.add_argument("--two-tone", metavar="FILE",
                        help="recorded transistor two-tone results to set the model beside")
    args = parser.parse_args(argv)
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    try:
        if not corner:
            raise MeasureError("SIGNOFF_CORNER is not set; run this through signoff")
        figures = run(folder, corner, args.compare or corner == "tt", args.two_tone)
    except (MeasureError, ModelError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    print(compression.format_figures(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
