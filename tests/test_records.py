"""Tests of the post scripts of the recorded runs, on synthetic records with known figures."""

import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "records" / "post"))

import envelope_step  # noqa: E402
import two_tone  # noqa: E402
from conftest import assert_post_fails, run_main  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def write_dat(path, columns, names):
    """Write columns the way ngspice wrdata does with wr_singlescale and wr_vecnames."""
    data = np.column_stack([columns[name] for name in names])
    np.savetxt(path, data, fmt="%.12e", header=" ".join(names), comments="")


def run(module, folder, monkeypatch, capsys):
    return run_main(module, folder, monkeypatch, capsys)


def assert_fails(module, folder, monkeypatch, capsys, words):
    assert_post_fails(module, folder, monkeypatch, capsys, words)


def dbm(peak_volts, resistance=50.0):
    return 10 * math.log10(peak_volts ** 2 / (2 * resistance) / 1e-3)


# Two tones

F1, F2 = 2.43e9, 2.45e9
STEP = 12.5e-12
TONE = {"low": 0.70, "high": 0.98, "im_low": 0.030, "im_high": 0.012, "gate": 0.0075, "drain": 0.33,
        "vcas": 0.0021}


def two_tone_record(start=100e-9, stop=200e-9, step=STEP, spacing=F2 - F1, **changes):
    """Deck-like record: tones, third-order products, harmonics and envelope-rate ripple."""
    level = dict(TONE, **changes)
    t = np.arange(int(round((stop - start) / step)) + 1) * step + start
    src_amp = math.sqrt(8 * 50 * 1e-3 * 10 ** (-16.5 / 10))
    F1, F2 = 2.44e9 - spacing / 2, 2.44e9 + spacing / 2
    envelope = 2 * np.pi * spacing * t
    return {
        "time": t,
        "src": src_amp * (np.sin(2 * np.pi * F1 * t) + np.sin(2 * np.pi * F2 * t)),
        "out": level["low"] * np.cos(2 * np.pi * F1 * t + 0.4)
        + level["high"] * np.cos(2 * np.pi * F2 * t - 1.0)
        + level["im_low"] * np.cos(2 * np.pi * (2 * F1 - F2) * t + 2.0)
        + level["im_high"] * np.cos(2 * np.pi * (2 * F2 - F1) * t - 0.3)
        + 0.2 * np.cos(2 * np.pi * 2 * F1 * t)
        + 0.05,
        "gate": 0.75 + level["gate"] * np.cos(envelope + 0.6) + 0.3 * np.cos(2 * np.pi * F2 * t),
        "lin_drain": 0.40 + level["drain"] * np.sin(envelope) + 0.04 * np.cos(2 * envelope)
        + 0.5 * np.cos(2 * np.pi * F1 * t),
        "vcas": 1.9 + level["vcas"] * np.cos(envelope - 1.2) + 0.01 * np.cos(2 * np.pi * F2 * t),
    }


def write_two_tone(folder, record=None, names=two_tone.COLUMNS):
    write_dat(folder / two_tone.DATA_NAME, two_tone_record() if record is None else record, names)


def test_two_tone_figures_are_known(tmp_path, monkeypatch, capsys):
    write_two_tone(tmp_path)
    status, got, _ = run(two_tone, tmp_path, monkeypatch, capsys)
    assert status == 0
    low, high = dbm(TONE["low"]), dbm(TONE["high"])
    assert got["tone_low_out_dbm"] == pytest.approx(low, abs=0.01)
    assert got["tone_high_out_dbm"] == pytest.approx(high, abs=0.01)
    assert got["tone_out_dbm"] == pytest.approx((low + high) / 2, abs=0.01)
    assert got["imd3_low_dbc"] == pytest.approx(20 * math.log10(TONE["im_low"] / TONE["low"]), abs=0.01)
    assert got["imd3_high_dbc"] == pytest.approx(20 * math.log10(TONE["im_high"] / TONE["high"]), abs=0.01)
    assert got["gate_ripple_mv"] == pytest.approx(1e3 * TONE["gate"], rel=0.002)
    assert got["lin_drain_ripple_mv"] == pytest.approx(1e3 * TONE["drain"], rel=0.002)
    assert got["vcas_ripple_mv"] == pytest.approx(1e3 * TONE["vcas"], rel=0.002)
    assert got["product_split_db"] == pytest.approx(abs(got["imd3_low_dbc"] - got["imd3_high_dbc"]), abs=1e-9)
    assert got["tone_in_dbm"] == pytest.approx(-16.5, abs=0.01)
    assert got["window_ns"] == pytest.approx(100.0)


def test_two_tone_products_are_taken_against_their_own_tone(tmp_path, monkeypatch, capsys):
    # The tones differ by 2.9 dB, so a product taken against the other tone reads 2.9 dB off.
    write_two_tone(tmp_path, two_tone_record(im_low=0.01, im_high=0.014))
    _, got, _ = run(two_tone, tmp_path, monkeypatch, capsys)
    assert got["imd3_low_dbc"] == pytest.approx(20 * math.log10(0.01 / TONE["low"]), abs=0.01)
    assert got["imd3_high_dbc"] == pytest.approx(20 * math.log10(0.014 / TONE["high"]), abs=0.01)


def test_two_tone_product_doubled_reads_6_db_higher(tmp_path, monkeypatch, capsys):
    write_two_tone(tmp_path)
    _, base, _ = run(two_tone, tmp_path, monkeypatch, capsys)
    write_two_tone(tmp_path, two_tone_record(im_low=2 * TONE["im_low"], gate=2 * TONE["gate"]))
    _, got, _ = run(two_tone, tmp_path, monkeypatch, capsys)
    assert got["imd3_low_dbc"] - base["imd3_low_dbc"] == pytest.approx(20 * math.log10(2), abs=0.01)
    assert got["imd3_high_dbc"] == pytest.approx(base["imd3_high_dbc"], abs=0.01)
    assert got["gate_ripple_mv"] == pytest.approx(2 * base["gate_ripple_mv"], rel=0.002)


@pytest.mark.parametrize("worse", ["im_low", "im_high"])
def test_two_tone_reports_the_worse_product(tmp_path, monkeypatch, capsys, worse):
    other = "im_high" if worse == "im_low" else "im_low"
    write_two_tone(tmp_path, two_tone_record(**{worse: 0.05, other: 0.002}))
    _, got, _ = run(two_tone, tmp_path, monkeypatch, capsys)
    side = "imd3_low_dbc" if worse == "im_low" else "imd3_high_dbc"
    assert got["imd3_dbc"] == got[side]
    assert got["imd3_dbc"] > max(got["imd3_low_dbc"], got["imd3_high_dbc"]) - 1e-9
    assert got["imd3_dbc"] < 0


def test_two_tone_at_2_mhz_spacing_needs_its_own_window(tmp_path, monkeypatch, capsys):
    record = two_tone_record(stop=1100e-9, spacing=2e6, im_low=0.02, im_high=0.006)
    write_two_tone(tmp_path, record)
    got = two_tone.measure(str(tmp_path), spacing=2e6)
    assert got["window_ns"] == pytest.approx(1000.0)
    assert got["imd3_low_dbc"] == pytest.approx(20 * math.log10(0.02 / TONE["low"]), abs=0.01)
    assert got["imd3_high_dbc"] == pytest.approx(20 * math.log10(0.006 / TONE["high"]), abs=0.01)
    assert got["lin_drain_ripple_mv"] == pytest.approx(1e3 * TONE["drain"], rel=0.002)


def test_two_tone_short_record_at_2_mhz_fails(tmp_path, monkeypatch, capsys):
    write_two_tone(tmp_path, two_tone_record(stop=900e-9, spacing=2e6))
    with pytest.raises(two_tone.MeasureError, match="less than two envelope periods"):
        two_tone.measure(str(tmp_path), spacing=2e6)


def test_two_tone_ignores_even_order_content_next_to_the_tones(tmp_path, monkeypatch, capsys):
    # 2.42 and 2.46 GHz are not third-order products of 2.43 and 2.45 GHz.
    record = two_tone_record()
    record["out"] = record["out"] + 0.3 * np.cos(2 * np.pi * 2.42e9 * record["time"])
    record["out"] = record["out"] + 0.3 * np.cos(2 * np.pi * 2.46e9 * record["time"])
    write_two_tone(tmp_path, record)
    _, got, _ = run(two_tone, tmp_path, monkeypatch, capsys)
    assert got["imd3_low_dbc"] == pytest.approx(20 * math.log10(TONE["im_low"] / TONE["low"]), abs=0.01)


def test_two_tone_uses_whole_grid_periods_of_a_longer_record(tmp_path, monkeypatch, capsys):
    write_two_tone(tmp_path, two_tone_record(start=0.0, stop=230e-9))
    status, got, _ = run(two_tone, tmp_path, monkeypatch, capsys)
    assert status == 0
    assert got["window_ns"] == pytest.approx(200.0)
    assert got["imd3_high_dbc"] == pytest.approx(20 * math.log10(TONE["im_high"] / TONE["high"]), abs=0.01)


def test_two_tone_short_record_fails(tmp_path, monkeypatch, capsys):
    write_two_tone(tmp_path, two_tone_record(stop=180e-9))
    assert_fails(two_tone, tmp_path, monkeypatch, capsys, ["two_tone.dat", "less than two envelope periods"])


def test_two_tone_step_off_the_grid_fails(tmp_path, monkeypatch, capsys):
    write_two_tone(tmp_path, two_tone_record(step=12.3e-12))
    assert_fails(two_tone, tmp_path, monkeypatch, capsys, ["two_tone.dat", "not a whole fraction"])


def test_two_tone_coarse_step_fails(tmp_path, monkeypatch, capsys):
    write_two_tone(tmp_path, two_tone_record(step=100e-12))
    assert_fails(two_tone, tmp_path, monkeypatch, capsys, ["two_tone.dat", "too coarse"])


def test_two_tone_missing_tone_fails(tmp_path, monkeypatch, capsys):
    write_two_tone(tmp_path, two_tone_record(low=0.0))
    assert_fails(two_tone, tmp_path, monkeypatch, capsys, ["two_tone.dat", "output tones", "apart"])


def test_two_tone_missing_file_fails(tmp_path, monkeypatch, capsys):
    assert_fails(two_tone, tmp_path, monkeypatch, capsys, ["two_tone.dat", "not found"])


def test_two_tone_missing_column_fails(tmp_path, monkeypatch, capsys):
    write_two_tone(tmp_path, names=("time", "src", "out", "gate"))
    assert_fails(two_tone, tmp_path, monkeypatch, capsys, ["two_tone.dat", "header"])


def test_two_tone_garbled_line_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / two_tone.DATA_NAME).write_text((CASES / "two_tone_garbled.txt").read_text())
    assert_fails(two_tone, tmp_path, monkeypatch, capsys, ["two_tone.dat", "line 3", "non-numeric"])


def test_two_tone_nan_fails(tmp_path, monkeypatch, capsys):
    record = two_tone_record()
    record["gate"][4000] = np.nan
    write_two_tone(tmp_path, record)
    assert_fails(two_tone, tmp_path, monkeypatch, capsys, ["two_tone.dat", "gate", "not a finite number"])


# Envelope step

CARRIER = 2.44e9
PERIOD = 1 / CARRIER
T_STEP = 60e-9
T_EDGE = 1e-9
T_MID = T_STEP + T_EDGE / 2
STEP_CASE = {
    "src_low": 0.036, "src_high": 0.30,
    "out_low": 0.15, "out_high": 1.5, "out_tau": 8e-9, "out_dip": 0.5,
    "drain_low": 0.03, "drain_step": 1.0, "drain_tau": 5e-9,
}
# the bias nodes: (level before, step, kick that decays back, time constant); vcas steps down
# slowly, gate kicks and comes back, the others step or kick by small amounts
NODE_CASE = {
    "lin_gate": (1.2, 0.0, 0.020, 3e-9), "lin_gbias": (1.2, 0.0, 0.010, 3e-9),
    "vcas": (1.95, -0.020, 0.0, 12e-9), "gate": (0.80, 0.0, 0.010, 13e-9),
    "vbias_ps": (0.80, 0.0, 0.002, 13e-9), "gs_gate": (1.17, -0.001, 0.0, 1e-9),
    "vbias_gs": (1.17, -0.001, 0.0, 2e-9),
}


def settle_after_mid(tau, fraction):
    """Time after the edge midpoint at which an exponential approach is within fraction of its step."""
    return tau * math.log(1 / fraction)


def envelope_record(stop=300e-9, **changes):
    """Carrier whose source steps at T_STEP; output and drain approach new levels from T_MID."""
    case = dict(STEP_CASE, **changes)
    t = np.arange(int(round(stop * CARRIER * 32))) * PERIOD / 32
    ramp = np.clip((t - T_STEP) / T_EDGE, 0.0, 1.0)
    after = t >= T_MID

    def decay(tau):
        return np.where(after, np.exp(-np.maximum(t - T_MID, 0.0) / tau), 1.0)

    src_amp = case["src_low"] + (case["src_high"] - case["src_low"]) * ramp
    out_amp = np.where(after, case["out_high"] * (1 - case["out_dip"] * decay(case["out_tau"])), case["out_low"])
    drain = case["drain_low"] + case["drain_step"] * (1 - decay(case["drain_tau"]))
    wt = 2 * np.pi * CARRIER * t
    record = {
        "time": t,
        "src": src_amp * np.sin(wt),
        "out": out_amp * np.cos(wt + 2.5),
        "lin_drain": drain + 0.4 * out_amp * np.cos(wt),
    }
    for name, (before, step, kick, tau) in dict(NODE_CASE, **case.get("nodes", {})).items():
        level = before + step * (1 - decay(tau)) + kick * np.where(after, decay(tau), 0.0)
        record[name] = level + 0.01 * np.cos(wt + 1.0)
    return record


def write_envelope(folder, record=None, names=envelope_step.COLUMNS):
    write_dat(folder / envelope_step.DATA_NAME, envelope_record() if record is None else record, names)


def out_settle_after_mid(tau, dip):
    # 20 log10(1 - dip e^(-t/tau)) within 0.1 dB of 0
    return tau * math.log(dip / (1 - 10 ** (-0.1 / 20)))


def assert_settle(got, expected_ns, periods=1):
    # figures fall on carrier-cycle centres, so allow one cycle late and a little early; a kick's
    # band is a tenth of its first cycle, itself up to one cycle late, so a kick allows two
    assert expected_ns - 0.1 <= got <= expected_ns + periods * 1e9 * PERIOD + 0.1


def test_envelope_step_figures_are_known(tmp_path, monkeypatch, capsys):
    write_envelope(tmp_path)
    status, got, _ = run(envelope_step, tmp_path, monkeypatch, capsys)
    assert status == 0
    assert got["step_ns"] == pytest.approx(1e9 * T_MID, abs=0.1)
    assert got["lin_drain_step_mv"] == pytest.approx(1e3 * STEP_CASE["drain_step"], abs=0.5)
    assert got["lin_drain_final_mv"] == pytest.approx(1e3 * (STEP_CASE["drain_low"] + STEP_CASE["drain_step"]), abs=0.5)
    assert_settle(got["lin_drain_settle_ns"], 1e9 * settle_after_mid(STEP_CASE["drain_tau"], 0.1))
    assert_settle(got["out_settle_ns"], 1e9 * out_settle_after_mid(STEP_CASE["out_tau"], STEP_CASE["out_dip"]))
    assert got["out_final_dbm"] == pytest.approx(dbm(STEP_CASE["out_high"]), abs=0.01)
    assert got["in_final_dbm"] == pytest.approx(dbm(STEP_CASE["src_high"], 200.0), abs=0.01)


@pytest.mark.parametrize("name", sorted(NODE_CASE))
def test_envelope_step_bias_node_figures_are_known(tmp_path, monkeypatch, capsys, name):
    write_envelope(tmp_path)
    _, got, _ = run(envelope_step, tmp_path, monkeypatch, capsys)
    before, step, kick, tau = NODE_CASE[name]
    assert got[f"{name}_step_mv"] == pytest.approx(1e3 * step, abs=0.02)
    # a kick is read at the first cycle centre after the step, up to one carrier period late
    swing = 1e3 * max(abs(step), kick)
    assert swing * math.exp(-PERIOD / tau) - 0.01 <= got[f"{name}_swing_mv"] <= swing + 0.01
    assert_settle(got[f"{name}_settle_ns"], 1e9 * settle_after_mid(tau, 0.1), 2 if kick else 1)


def test_envelope_step_slower_node_reads_slower_and_no_other(tmp_path, monkeypatch, capsys):
    # vcas 2.5 times slower, gate twice as fast: each reads its own settling, in both orders
    write_envelope(tmp_path, envelope_record(nodes={"vcas": (1.95, -0.020, 0.0, 30e-9),
                                                    "gate": (0.80, 0.0, 0.010, 6.5e-9)}))
    _, got, _ = run(envelope_step, tmp_path, monkeypatch, capsys)
    assert_settle(got["vcas_settle_ns"], 1e9 * settle_after_mid(30e-9, 0.1))
    assert_settle(got["gate_settle_ns"], 1e9 * settle_after_mid(6.5e-9, 0.1), 2)
    assert_settle(got["vbias_ps_settle_ns"], 1e9 * settle_after_mid(13e-9, 0.1), 2)


def test_envelope_step_rising_and_falling_steps_keep_their_sign(tmp_path, monkeypatch, capsys):
    write_envelope(tmp_path, envelope_record(nodes={"vcas": (1.95, 0.020, 0.0, 12e-9),
                                                    "gs_gate": (1.17, -0.004, 0.0, 1e-9)}))
    _, got, _ = run(envelope_step, tmp_path, monkeypatch, capsys)
    assert got["vcas_step_mv"] == pytest.approx(20.0, abs=0.02)
    assert got["gs_gate_step_mv"] == pytest.approx(-4.0, abs=0.02)


def test_envelope_step_node_that_does_not_move_fails(tmp_path, monkeypatch, capsys):
    record = envelope_record()
    record["vbias_gs"] = np.full_like(record["time"], 1.17)
    write_envelope(tmp_path, record)
    assert_fails(envelope_step, tmp_path, monkeypatch, capsys, ["envelope_step.dat", "vbias_gs", "does not move"])


def test_envelope_step_slower_drain_doubles_its_settling(tmp_path, monkeypatch, capsys):
    write_envelope(tmp_path, envelope_record(drain_tau=2 * STEP_CASE["drain_tau"]))
    _, got, _ = run(envelope_step, tmp_path, monkeypatch, capsys)
    assert_settle(got["lin_drain_settle_ns"], 2e9 * settle_after_mid(STEP_CASE["drain_tau"], 0.1))
    assert_settle(got["out_settle_ns"], 1e9 * out_settle_after_mid(STEP_CASE["out_tau"], STEP_CASE["out_dip"]))


def test_envelope_step_falling_drain_gives_a_negative_step(tmp_path, monkeypatch, capsys):
    write_envelope(tmp_path, envelope_record(drain_low=1.2, drain_step=-0.5))
    _, got, _ = run(envelope_step, tmp_path, monkeypatch, capsys)
    assert got["lin_drain_step_mv"] == pytest.approx(-500.0, abs=0.5)
    assert_settle(got["lin_drain_settle_ns"], 1e9 * settle_after_mid(STEP_CASE["drain_tau"], 0.1))


def test_envelope_step_output_overshoot_is_settling_too(tmp_path, monkeypatch, capsys):
    # a negative dip is an overshoot that decays onto the final level
    write_envelope(tmp_path, envelope_record(out_dip=-0.5))
    _, got, _ = run(envelope_step, tmp_path, monkeypatch, capsys)
    expected = STEP_CASE["out_tau"] * math.log(0.5 / (10 ** (0.1 / 20) - 1))
    assert_settle(got["out_settle_ns"], 1e9 * expected)


def test_envelope_step_without_a_source_step_fails(tmp_path, monkeypatch, capsys):
    write_envelope(tmp_path, envelope_record(src_high=STEP_CASE["src_low"]))
    assert_fails(envelope_step, tmp_path, monkeypatch, capsys, ["envelope_step.dat", "does not step"])


def test_envelope_step_unsettled_record_fails(tmp_path, monkeypatch, capsys):
    write_envelope(tmp_path, envelope_record(drain_tau=100e-9))
    assert_fails(envelope_step, tmp_path, monkeypatch, capsys, ["envelope_step.dat", "lin_drain", "not settled"])


def test_envelope_step_record_ending_at_the_step_fails(tmp_path, monkeypatch, capsys):
    write_envelope(tmp_path, envelope_record(stop=75e-9))
    assert_fails(envelope_step, tmp_path, monkeypatch, capsys, ["envelope_step.dat", "reach back to the step"])


def test_envelope_step_off_the_carrier_grid_fails(tmp_path, monkeypatch, capsys):
    record = envelope_record()
    record["time"] = record["time"] * 1.01
    write_envelope(tmp_path, record)
    assert_fails(envelope_step, tmp_path, monkeypatch, capsys, ["envelope_step.dat", "not a whole number"])


def test_envelope_step_missing_file_fails(tmp_path, monkeypatch, capsys):
    assert_fails(envelope_step, tmp_path, monkeypatch, capsys, ["envelope_step.dat", "not found"])


def test_envelope_step_missing_column_fails(tmp_path, monkeypatch, capsys):
    write_envelope(tmp_path, names=envelope_step.COLUMNS[:-1])
    assert_fails(envelope_step, tmp_path, monkeypatch, capsys, ["envelope_step.dat", "header"])


def test_envelope_step_cut_line_fails(tmp_path, monkeypatch, capsys):
    write_envelope(tmp_path)
    path = tmp_path / envelope_step.DATA_NAME
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    assert_fails(envelope_step, tmp_path, monkeypatch, capsys, ["envelope_step.dat", "fields"])


def test_envelope_step_nan_fails(tmp_path, monkeypatch, capsys):
    record = envelope_record()
    record["lin_drain"][9000] = np.nan
    write_envelope(tmp_path, record)
    assert_fails(envelope_step, tmp_path, monkeypatch, capsys, ["envelope_step.dat", "lin_drain", "not a finite number"])


# Command lines

@pytest.mark.parametrize("module, write", [(two_tone, write_two_tone), (envelope_step, write_envelope)])
def test_command_line(tmp_path, module, write):
    script = ROOT / "records" / "post" / f"{module.__name__}.py"
    env = {"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}
    write(tmp_path)
    done = subprocess.run([sys.executable, str(script)], cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert all(" = " in line for line in done.stdout.splitlines())

    (tmp_path / module.DATA_NAME).unlink()
    done = subprocess.run([sys.executable, str(script)], cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode != 0 and done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1 and module.DATA_NAME in done.stderr


def test_two_tone_at_100_ohm_reads_3_db_lower(tmp_path):
    # the differential run: the same voltages behind and into 100 ohm
    write_two_tone(tmp_path)
    got = two_tone.measure(str(tmp_path), r_source=100.0, r_load=100.0)
    assert got["tone_low_out_dbm"] == pytest.approx(dbm(TONE["low"], 100.0), abs=0.01)
    assert got["tone_high_out_dbm"] == pytest.approx(dbm(TONE["high"], 100.0), abs=0.01)
    assert got["tone_in_dbm"] == pytest.approx(-16.5 - 10 * math.log10(2), abs=0.01)
    assert got["imd3_low_dbc"] == pytest.approx(20 * math.log10(TONE["im_low"] / TONE["low"]), abs=0.01)
