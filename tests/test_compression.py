"""Tests of compression.py on synthetic power ramps."""

import csv
import math
import pathlib

import numpy as np
import pytest

import compression
from conftest import assert_post_fails, check_command_line, run_main

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "bench" / "post" / "compression.py"
CARRIER_HZ = 2.44e9
SAMPLES_PER_PERIOD = 32
VDD = 3.3
NAMES = [
    "op1db_dbm", "op1db_off_dbm", "op1db_extension_db", "pae_pct", "ampm_deg", "gain_expansion_db",
    "psat_dbm", "thin_oxide_max_v", "ss_gain_db", "ip1db_dbm", "pdc_op1db_mw", "ramp_top_dbm",
    "h2_dbc", "h3_dbc", "harmonic_dbc", "h2_gate_dbc", "drain_peak_v",
]

# The synthetic PA is memoryless. For a source amplitude A the load voltage is the Rapp
# curve G A / (1 + (G A / vsat)^(2p))^(1/(2p)), the AM-PM is k A^2 degrees and the mean
# supply current is i0 + c times the output amplitude. The expected figures come from
# this closed form, not from the script. The second harmonic at the load is h2 times the
# square of the fundamental's amplitude in volts, the third h3 times its cube. The gate swings
# half the source amplitude, with an H2 of h2_gate times the square of that swing.
CURVE = {"gain": 3.15, "vsat": 2.0, "p": 2.0, "k_deg": 10.0, "i0": 0.008, "c": 0.010, "h2": 0.05, "h3": 0.02,
         "h2_gate": 0.2}
CURVE_OFF = dict(CURVE, vsat=1.5)
PIN_START = -30.0
PIN_STOP = 4.0
DB_PER_CYCLE = 0.08


def rapp(amplitude, curve):
    x = curve["gain"] * amplitude
    return x / (1 + (x / curve["vsat"]) ** (2 * curve["p"])) ** (1 / (2 * curve["p"]))


def source_amplitude(pin_dbm):
    """Open-circuit peak voltage of a 50 ohm source."""
    return np.sqrt(8 * 50 * 1e-3 * 10 ** (np.asarray(pin_dbm) / 10))


def to_dbm(watts):
    return 10 * math.log10(watts / 1e-3)


def ramp(curve, out_scale=1.0, i_scale=1.0, phase_sign=1.0, offset_deg=178.5,
         pin_stop=PIN_STOP, gate=None, mid=None, drain=None):
    cycles = int(round((pin_stop - PIN_START) / DB_PER_CYCLE))
    t = np.arange(cycles * SAMPLES_PER_PERIOD) / (CARRIER_HZ * SAMPLES_PER_PERIOD)
    wt = 2 * np.pi * CARRIER_HZ * t
    amplitude = source_amplitude(PIN_START + DB_PER_CYCLE * CARRIER_HZ * t)
    out_amplitude = rapp(amplitude, curve)
    phase = np.radians(offset_deg + phase_sign * curve["k_deg"] * amplitude ** 2)
    isup = (curve["i0"] + curve["c"] * out_amplitude) * (1 + 0.3 * np.cos(2 * wt))
    load = out_scale * out_amplitude
    harmonics = curve["h2"] * load ** 2 * np.cos(2 * (wt + phase)) + curve["h3"] * load ** 3 * np.cos(3 * (wt + phase))
    return {
        "time": t,
        "src": amplitude * np.cos(wt),
        "out": load * np.cos(wt + phase) + harmonics,
        "isup": i_scale * isup,
        "vsup": np.full_like(t, VDD),
        "gate": 0.6 + 0.5 * amplitude * np.cos(wt) + curve["h2_gate"] * (0.5 * amplitude) ** 2 * np.cos(2 * wt)
        if gate is None else gate(wt),
        "mid": 1.2 - 0.5 * out_amplitude * np.cos(wt) if mid is None else mid(wt),
        "replica": np.full_like(t, 0.3),
        "stack": np.full_like(t, 0.2),
        "drain": VDD - 0.8 * out_amplitude * np.cos(wt) if drain is None else drain(wt),
    }


def expected(curve, out_scale=1.0, i_scale=1.0):
    """Figures at the 1-dB point from the closed form."""
    p = curve["p"]
    x = (10 ** (p / 10) - 1) ** (1 / (2 * p))  # G A / vsat at 1 dB down
    amplitude = curve["vsat"] / curve["gain"] * x
    out_amplitude = out_scale * curve["gain"] * amplitude / 10 ** (1 / 20)
    available = amplitude ** 2 / 400
    pout = out_amplitude ** 2 / 100
    pdc = VDD * i_scale * (curve["i0"] + curve["c"] * out_amplitude / out_scale)

    # small-signal phase over the reference cycles
    first = compression.SKIP_CYCLES
    reference = np.arange(first, first + compression.REFERENCE_CYCLES)
    reference_amplitude = source_amplitude(PIN_START + DB_PER_CYCLE * (reference + 0.5))
    return {
        "ip1db_dbm": to_dbm(available),
        "op1db_dbm": to_dbm(pout),
        "ss_gain_db": 20 * math.log10(2 * out_scale * curve["gain"]),
        "pae_pct": 100 * (pout - available) / pdc,
        "pdc_op1db_mw": 1e3 * pdc,
        "ampm_deg": curve["k_deg"] * (amplitude ** 2 - np.mean(reference_amplitude ** 2)),
        "h2_dbc": 20 * math.log10(curve["h2"] * out_amplitude),
        "h3_dbc": 20 * math.log10(curve["h3"] * out_amplitude ** 2),
        "h2_gate_dbc": 20 * math.log10(curve["h2_gate"] * 0.5 * amplitude),
    }


def window_cycle(curve):
    """Last cycle of the thin-oxide window, the first whose mid-cycle power is 3 dB past ip1db."""
    top = expected(curve)["ip1db_dbm"] + 3.0
    return math.ceil((top - PIN_START) / DB_PER_CYCLE - 0.5)


def growing_gate(columns, scale):
    """Gate swing of scale times the source amplitude, with mid held at 0 V."""
    # The phase puts a gate peak on the last sample of every cycle, so the largest
    # sample in the window is the one at its end.
    t = columns["time"]
    wt = 2 * np.pi * CARRIER_HZ * t + 2 * np.pi / SAMPLES_PER_PERIOD
    amplitude = source_amplitude(PIN_START + DB_PER_CYCLE * CARRIER_HZ * t)
    return dict(columns, gate=scale * amplitude * np.cos(wt), mid=np.zeros_like(t))


def window_peak(curve, scale):
    """Gate peak on the last sample of the thin-oxide window."""
    end = window_cycle(curve) + 1 - 1 / SAMPLES_PER_PERIOD
    return scale * float(source_amplitude(PIN_START + DB_PER_CYCLE * end))


def write_dat(path, columns, header=" ".join(compression.COLUMNS)):
    """Columns in ngspice wrdata layout (wr_singlescale, wr_vecnames)."""
    data = np.column_stack([columns[name] for name in compression.COLUMNS])
    np.savetxt(path, data, fmt="%.9e", header=header, comments="")


def write_pair(folder, on=None, off=None):
    write_dat(folder / "compression_on.dat", ramp(CURVE) if on is None else on)
    write_dat(folder / "compression_off.dat", ramp(CURVE_OFF) if off is None else off)


def run(folder, monkeypatch, capsys):
    return run_main(compression, folder, monkeypatch, capsys)


def assert_fails(folder, monkeypatch, capsys, words):
    assert_post_fails(compression, folder, monkeypatch, capsys, words)


def test_figures_match_the_closed_form(tmp_path, monkeypatch, capsys):
    write_pair(tmp_path)
    status, got, _ = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert list(got) == NAMES
    on, off = expected(CURVE), expected(CURVE_OFF)
    assert got["op1db_dbm"] == pytest.approx(on["op1db_dbm"], abs=0.05)
    assert got["op1db_off_dbm"] == pytest.approx(off["op1db_dbm"], abs=0.05)
    assert got["op1db_extension_db"] == pytest.approx(on["op1db_dbm"] - off["op1db_dbm"], abs=0.05)
    assert got["ip1db_dbm"] == pytest.approx(on["ip1db_dbm"], abs=0.05)
    assert got["ss_gain_db"] == pytest.approx(on["ss_gain_db"], abs=0.05)
    assert got["pae_pct"] == pytest.approx(on["pae_pct"], abs=0.5)
    assert got["pdc_op1db_mw"] == pytest.approx(on["pdc_op1db_mw"], rel=0.01)
    assert got["ampm_deg"] == pytest.approx(on["ampm_deg"], abs=0.5)
    assert 0 <= got["gain_expansion_db"] < 0.05  # a Rapp curve never expands
    last_amplitude = source_amplitude(PIN_STOP - DB_PER_CYCLE / 2)
    assert got["psat_dbm"] == pytest.approx(to_dbm(rapp(last_amplitude, CURVE) ** 2 / 100), abs=0.05)
    assert 3.0 <= got["ramp_top_dbm"] - got["ip1db_dbm"] < 3.0 + DB_PER_CYCLE


def test_output_amplitude_doubled_raises_op1db(tmp_path, monkeypatch, capsys):
    write_pair(tmp_path)
    _, base, _ = run(tmp_path, monkeypatch, capsys)
    write_pair(tmp_path, on=ramp(CURVE, out_scale=2.0))
    _, got, _ = run(tmp_path, monkeypatch, capsys)
    assert got["op1db_dbm"] - base["op1db_dbm"] == pytest.approx(20 * math.log10(2), abs=0.05)
    assert got["op1db_dbm"] == pytest.approx(expected(CURVE, out_scale=2.0)["op1db_dbm"], abs=0.05)
    assert got["pae_pct"] > base["pae_pct"] + 0.5


def test_supply_current_doubled_lowers_pae(tmp_path, monkeypatch, capsys):
    write_pair(tmp_path)
    _, base, _ = run(tmp_path, monkeypatch, capsys)
    write_pair(tmp_path, on=ramp(CURVE, i_scale=2.0))
    _, got, _ = run(tmp_path, monkeypatch, capsys)
    assert got["pae_pct"] < base["pae_pct"] - 0.5
    assert got["pae_pct"] == pytest.approx(expected(CURVE, i_scale=2.0)["pae_pct"], abs=0.5)
    assert got["pdc_op1db_mw"] == pytest.approx(2 * base["pdc_op1db_mw"], rel=0.01)


def test_phase_sign_swapped_turns_the_phase_the_other_way(tmp_path, monkeypatch, capsys):
    # ampm_deg is an absolute deviation and keeps its size when the sign is swapped.
    # The signed phase in the cycle table must turn the other way by more than the tolerance.
    def phase_drift(folder):
        with open(folder / compression.CSV_NAME) as handle:
            rows = [row for row in csv.DictReader(handle) if row["state"] == "on"]
        phase = np.array([float(row["phase_deg"]) for row in rows])
        pin = np.array([float(row["pin_dbm"]) for row in rows])
        at_ip1db = np.argmin(np.abs(pin - expected(CURVE)["ip1db_dbm"]))
        return phase[at_ip1db] - np.mean(phase[:10])

    write_pair(tmp_path)
    _, base, _ = run(tmp_path, monkeypatch, capsys)
    rising = phase_drift(tmp_path)
    write_pair(tmp_path, on=ramp(CURVE, phase_sign=-1.0))
    _, got, _ = run(tmp_path, monkeypatch, capsys)
    falling = phase_drift(tmp_path)
    assert rising > 0.5 and falling < -0.5
    assert rising - falling == pytest.approx(2 * expected(CURVE)["ampm_deg"], abs=0.5)
    assert got["ampm_deg"] == pytest.approx(base["ampm_deg"], abs=0.5)


def test_ampm_doubled_is_caught(tmp_path, monkeypatch, capsys):
    write_pair(tmp_path)
    _, base, _ = run(tmp_path, monkeypatch, capsys)
    write_pair(tmp_path, on=ramp(dict(CURVE, k_deg=2 * CURVE["k_deg"])))
    _, got, _ = run(tmp_path, monkeypatch, capsys)
    assert got["ampm_deg"] > base["ampm_deg"] + 0.5
    assert got["ampm_deg"] == pytest.approx(2 * expected(CURVE)["ampm_deg"], abs=0.5)


def test_gain_expansion_is_measured(tmp_path, monkeypatch, capsys):
    # 0.3 dB bump on the load voltage ahead of compression
    on = ramp(CURVE)
    amplitude = source_amplitude(PIN_START + DB_PER_CYCLE * CARRIER_HZ * on["time"])
    bump = 10 ** (0.3 / 20 * np.exp(-(((amplitude - 0.3) / 0.08) ** 2)))
    on["out"] = on["out"] * bump
    write_pair(tmp_path, on=on)
    _, got, _ = run(tmp_path, monkeypatch, capsys)
    gain = 20 * np.log10(2 * rapp(amplitude, CURVE) * bump / amplitude)
    assert got["gain_expansion_db"] == pytest.approx(gain.max() - expected(CURVE)["ss_gain_db"], abs=0.05)
    assert got["gain_expansion_db"] > 0.2


@pytest.mark.parametrize("on_peak, off_peak", [(1.9, 1.4), (1.4, 1.9)])
def test_thin_oxide_takes_the_worse_file(tmp_path, monkeypatch, capsys, on_peak, off_peak):
    on = ramp(CURVE, gate=lambda wt: on_peak * np.cos(wt), mid=lambda wt: 0 * wt)
    off = ramp(CURVE_OFF, gate=lambda wt: 0 * wt, mid=lambda wt: off_peak * np.cos(wt))
    write_pair(tmp_path, on=on, off=off)
    status, got, _ = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert got["thin_oxide_max_v"] == pytest.approx(max(on_peak, off_peak), abs=1e-3)


def test_thin_oxide_counts_gate_to_drain(tmp_path, monkeypatch, capsys):
    # |gate| peaks at 1.1 V and |mid| at 2.2 V, but gate - mid reaches -2.3 V
    on = ramp(CURVE, gate=lambda wt: 0.5 + 0.6 * np.cos(wt), mid=lambda wt: 1.2 - 1.0 * np.cos(wt))
    off = ramp(CURVE_OFF, gate=lambda wt: 0 * wt, mid=lambda wt: 0 * wt)
    write_pair(tmp_path, on=on, off=off)
    _, got, _ = run(tmp_path, monkeypatch, capsys)
    assert got["thin_oxide_max_v"] == pytest.approx(2.3, abs=1e-3)


@pytest.mark.parametrize("node", ["replica", "stack"])
def test_thin_oxide_counts_the_bias_diodes(tmp_path, monkeypatch, capsys, node):
    # the power device stays at 0.5 V, and one bias diode rises to 1.7 V in the off file
    on = ramp(CURVE, gate=lambda wt: 0.5 + 0 * wt, mid=lambda wt: 0 * wt)
    off = ramp(CURVE_OFF, gate=lambda wt: 0.5 + 0 * wt, mid=lambda wt: 0 * wt)
    off[node] = np.full_like(off["time"], 1.7)
    write_pair(tmp_path, on=on, off=off)
    _, got, _ = run(tmp_path, monkeypatch, capsys)
    assert got["thin_oxide_max_v"] == pytest.approx(1.7, abs=1e-3)


def test_thin_oxide_stops_3db_past_ip1db(tmp_path, monkeypatch, capsys):
    on = growing_gate(ramp(CURVE), 1.0)
    off = growing_gate(ramp(CURVE_OFF), 0.0)
    write_pair(tmp_path, on=on, off=off)
    status, got, _ = run(tmp_path, monkeypatch, capsys)
    assert status == 0

    # the swing keeps growing to about 1.0 V at the end of the record
    whole_record = float(np.max(np.abs(on["gate"])))
    assert whole_record > window_peak(CURVE, 1.0) + 0.15
    assert got["thin_oxide_max_v"] == pytest.approx(window_peak(CURVE, 1.0), abs=0.01)
    assert got["thin_oxide_max_v"] != pytest.approx(whole_record, abs=0.05)
    top = PIN_START + DB_PER_CYCLE * (window_cycle(CURVE) + 0.5)
    assert got["ramp_top_dbm"] == pytest.approx(top, abs=0.01)


@pytest.mark.parametrize("on_scale, off_scale", [(1.0, 1.6), (1.6, 1.0)])
def test_thin_oxide_takes_the_worse_window(tmp_path, monkeypatch, capsys, on_scale, off_scale):
    # The off state compresses 2.5 dB earlier, so its window ends at a smaller swing.
    on = growing_gate(ramp(CURVE), on_scale)
    off = growing_gate(ramp(CURVE_OFF), off_scale)
    write_pair(tmp_path, on=on, off=off)
    _, got, _ = run(tmp_path, monkeypatch, capsys)
    on_peak, off_peak = window_peak(CURVE, on_scale), window_peak(CURVE_OFF, off_scale)
    assert abs(on_peak - off_peak) > 0.1
    assert got["thin_oxide_max_v"] == pytest.approx(max(on_peak, off_peak), abs=0.01)


@pytest.mark.parametrize("state", ["on", "off"])
def test_ramp_short_of_3db_past_ip1db_fails(tmp_path, monkeypatch, capsys, state):
    curve = CURVE if state == "on" else CURVE_OFF
    short = ramp(curve, pin_stop=expected(curve)["ip1db_dbm"] + 2.0)
    write_pair(tmp_path, **{state: short})
    assert_fails(tmp_path, monkeypatch, capsys, [f"compression_{state}.dat", "ramp is too short"])


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    write_pair(tmp_path)
    (tmp_path / "compression_off.dat").unlink()
    assert_fails(tmp_path, monkeypatch, capsys, ["compression_off.dat", "not found"])


def test_record_cut_before_compression_fails(tmp_path, monkeypatch, capsys):
    write_pair(tmp_path, on=ramp(CURVE, pin_stop=expected(CURVE)["ip1db_dbm"] - 2.0))
    assert_fails(tmp_path, monkeypatch, capsys, ["compression_on.dat", "no compression point"])


def test_record_cut_mid_line_fails(tmp_path, monkeypatch, capsys):
    write_pair(tmp_path)
    path = tmp_path / "compression_on.dat"
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    assert_fails(tmp_path, monkeypatch, capsys, ["compression_on.dat", "fields"])


def test_record_that_never_compresses_fails(tmp_path, monkeypatch, capsys):
    write_pair(tmp_path, off=ramp(dict(CURVE_OFF, vsat=100.0)))
    assert_fails(tmp_path, monkeypatch, capsys, ["compression_off.dat", "no compression point"])


def test_non_numeric_field_fails(tmp_path, monkeypatch, capsys):
    write_pair(tmp_path)
    path = tmp_path / "compression_on.dat"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace(lines[500].split()[2], "garbage", 1)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(tmp_path, monkeypatch, capsys, ["compression_on.dat", "line 501", "non-numeric"])


def test_wrong_header_fails(tmp_path, monkeypatch, capsys):
    write_pair(tmp_path)
    write_dat(tmp_path / "compression_off.dat", ramp(CURVE_OFF), header="time src out isup vsup mid gate")
    assert_fails(tmp_path, monkeypatch, capsys, ["compression_off.dat", "header"])


def test_nan_sample_fails(tmp_path, monkeypatch, capsys):
    on = ramp(CURVE)
    on["out"][1000] = np.nan
    write_pair(tmp_path, on=on)
    assert_fails(tmp_path, monkeypatch, capsys, ["compression_on.dat", "out", "not a finite number"])


def test_uneven_time_step_fails(tmp_path, monkeypatch, capsys):
    on = ramp(CURVE)
    on["time"][700:] += 0.05 / (CARRIER_HZ * SAMPLES_PER_PERIOD)
    write_pair(tmp_path, on=on)
    assert_fails(tmp_path, monkeypatch, capsys, ["compression_on.dat", "not uniform"])


def test_samples_per_period_follow_the_time_step():
    t = np.arange(1000) / (CARRIER_HZ * 40)
    assert compression.samples_per_period(t) == 40
    with pytest.raises(compression.MeasureError):
        compression.samples_per_period(np.arange(1000) / (CARRIER_HZ * 32.5))


def test_cycle_table_is_written(tmp_path, monkeypatch, capsys):
    write_pair(tmp_path)
    run(tmp_path, monkeypatch, capsys)
    with open(tmp_path / compression.CSV_NAME) as handle:
        rows = list(csv.DictReader(handle))
    assert list(rows[0]) == ["state", "cycle", "pin_dbm", "pout_dbm", "gain_db", "phase_deg", "pdc_mw",
                             "h2_dbc", "h3_dbc"]
    assert {row["state"] for row in rows} == {"on", "off"}
    assert rows[0]["cycle"] == str(compression.SKIP_CYCLES)


def test_harmonics_match_the_closed_form(tmp_path, monkeypatch, capsys):
    write_pair(tmp_path)
    status, got, _ = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    on = expected(CURVE)
    assert got["h2_dbc"] == pytest.approx(on["h2_dbc"], abs=0.1)
    assert got["h3_dbc"] == pytest.approx(on["h3_dbc"], abs=0.1)
    assert got["harmonic_dbc"] == pytest.approx(max(on["h2_dbc"], on["h3_dbc"]), abs=0.1)


def test_harmonic_doubled_reads_6db_higher(tmp_path, monkeypatch, capsys):
    write_pair(tmp_path)
    _, base, _ = run(tmp_path, monkeypatch, capsys)
    write_pair(tmp_path, on=ramp(dict(CURVE, h2=2 * CURVE["h2"])))
    _, got, _ = run(tmp_path, monkeypatch, capsys)
    assert got["h2_dbc"] - base["h2_dbc"] == pytest.approx(20 * math.log10(2), abs=0.1)
    assert got["h3_dbc"] == pytest.approx(base["h3_dbc"], abs=0.1)


def test_harmonics_are_read_at_the_compression_point(tmp_path, monkeypatch, capsys):
    # Both harmonics grow with drive, so a reading away from OP1dB lands off the closed form
    # by a dB or more; the per-cycle table must still rise along the ramp.
    write_pair(tmp_path)
    _, got, _ = run(tmp_path, monkeypatch, capsys)
    with open(tmp_path / compression.CSV_NAME) as handle:
        rows = [row for row in csv.DictReader(handle) if row["state"] == "on"]
    h2 = np.array([float(row["h2_dbc"]) for row in rows])
    h3 = np.array([float(row["h3_dbc"]) for row in rows])
    assert h2[-1] - h2[0] > 20 and h3[-1] - h3[0] > 30
    pout = np.array([float(row["pout_dbm"]) for row in rows])
    at_op1db = np.argmin(np.abs(pout - got["op1db_dbm"]))
    assert h2[at_op1db] == pytest.approx(got["h2_dbc"], abs=0.2)
    assert h3[at_op1db] == pytest.approx(got["h3_dbc"], abs=0.2)


@pytest.mark.parametrize("h2, h3", [(0.08, 0.01), (0.01, 0.08)])
def test_harmonic_dbc_takes_the_worse(tmp_path, monkeypatch, capsys, h2, h3):
    curve = dict(CURVE, h2=h2, h3=h3)
    write_pair(tmp_path, on=ramp(curve))
    _, got, _ = run(tmp_path, monkeypatch, capsys)
    want = expected(curve)
    assert abs(want["h2_dbc"] - want["h3_dbc"]) > 5
    assert got["harmonic_dbc"] == pytest.approx(max(want["h2_dbc"], want["h3_dbc"]), abs=0.1)
    assert got["harmonic_dbc"] == max(got["h2_dbc"], got["h3_dbc"])


def test_gate_h2_matches_the_closed_form(tmp_path, monkeypatch, capsys):
    write_pair(tmp_path)
    _, got, _ = run(tmp_path, monkeypatch, capsys)
    assert got["h2_gate_dbc"] == pytest.approx(expected(CURVE)["h2_gate_dbc"], abs=0.1)


def test_gate_h2_doubled_reads_6db_higher(tmp_path, monkeypatch, capsys):
    curve = dict(CURVE, h2_gate=2 * CURVE["h2_gate"])
    write_pair(tmp_path, on=ramp(curve))
    _, got, _ = run(tmp_path, monkeypatch, capsys)
    assert got["h2_gate_dbc"] == pytest.approx(expected(CURVE)["h2_gate_dbc"] + 20 * math.log10(2), abs=0.1)
    assert got["h2_dbc"] == pytest.approx(expected(CURVE)["h2_dbc"], abs=0.1)


def test_gate_h2_ignores_the_off_state(tmp_path, monkeypatch, capsys):
    write_pair(tmp_path, off=ramp(dict(CURVE_OFF, h2_gate=1.0)))
    _, got, _ = run(tmp_path, monkeypatch, capsys)
    assert got["h2_gate_dbc"] == pytest.approx(expected(CURVE)["h2_gate_dbc"], abs=0.1)


def test_silent_gate_fails(tmp_path, monkeypatch, capsys):
    on = ramp(CURVE)
    on["gate"][:] = 0.0
    write_pair(tmp_path, on=on)
    assert_fails(tmp_path, monkeypatch, capsys, ["compression_on.dat", "h2_gate_dbc", "not finite"])


def test_harmonics_ignore_the_off_state(tmp_path, monkeypatch, capsys):
    write_pair(tmp_path, off=ramp(dict(CURVE_OFF, h2=0.5, h3=0.5)))
    _, got, _ = run(tmp_path, monkeypatch, capsys)
    assert got["h2_dbc"] == pytest.approx(expected(CURVE)["h2_dbc"], abs=0.1)


@pytest.mark.parametrize("on_scale, off_scale", [(1.0, 1.6), (1.6, 1.0)])
def test_drain_peak_takes_the_worse_window(tmp_path, monkeypatch, capsys, on_scale, off_scale):
    # drain swing about 3.3 V with the growing gate's peak on the last sample of each cycle
    on = growing_gate(ramp(CURVE), on_scale)
    off = growing_gate(ramp(CURVE_OFF), off_scale)
    on["drain"], off["drain"] = VDD + on["gate"], VDD + off["gate"]
    write_pair(tmp_path, on=on, off=off)
    _, got, _ = run(tmp_path, monkeypatch, capsys)
    on_peak, off_peak = window_peak(CURVE, on_scale), window_peak(CURVE_OFF, off_scale)
    assert abs(on_peak - off_peak) > 0.1
    assert got["drain_peak_v"] == pytest.approx(VDD + max(on_peak, off_peak), abs=0.01)


def test_drain_peak_is_the_largest_voltage_not_the_swing(tmp_path, monkeypatch, capsys):
    on = ramp(CURVE, drain=lambda wt: 3.0 + 0.5 * np.cos(wt))
    off = ramp(CURVE_OFF, drain=lambda wt: -2.0 + 0.1 * np.cos(wt))
    write_pair(tmp_path, on=on, off=off)
    _, got, _ = run(tmp_path, monkeypatch, capsys)
    assert got["drain_peak_v"] == pytest.approx(3.5, abs=1e-3)


def test_record_without_drain_fails(tmp_path, monkeypatch, capsys):
    write_pair(tmp_path)
    on = ramp(CURVE)
    names = [name for name in compression.COLUMNS if name != "drain"]
    np.savetxt(tmp_path / "compression_on.dat", np.column_stack([on[name] for name in names]),
               fmt="%.9e", header=" ".join(names), comments="")
    assert_fails(tmp_path, monkeypatch, capsys, ["compression_on.dat", "header"])


def test_garbled_drain_sample_fails(tmp_path, monkeypatch, capsys):
    write_pair(tmp_path)
    path = tmp_path / "compression_off.dat"
    lines = path.read_text().splitlines()
    fields = lines[900].split()
    fields[-1] = "3.1O"
    lines[900] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(tmp_path, monkeypatch, capsys, ["compression_off.dat", "line 901", "non-numeric"])


def test_silent_output_fails(tmp_path, monkeypatch, capsys):
    on = ramp(CURVE)
    on["out"][:] = 0.0
    write_pair(tmp_path, on=on)
    assert_fails(tmp_path, monkeypatch, capsys, ["compression_on.dat", "not finite"])


def test_command_line(tmp_path):
    write_pair(tmp_path)
    check_command_line(SCRIPT, tmp_path, NAMES, "compression_on.dat")
