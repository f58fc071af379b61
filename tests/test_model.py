"""Tests of the AM-AM/AM-PM model, its envelope memory and the model bench's readers, on known answers."""

import importlib.util
import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest
from scipy.special import jv

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "records" / "post"))

import pa_model  # noqa: E402
import two_tone as two_tone_record  # noqa: E402
from compression import MeasureError  # noqa: E402
from pa_model import Cascade, EnvelopeMemory, GainCurve, ModelError  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "bench" / "model.py")
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)

CASES = ROOT / "tests" / "cases"
A1 = 10.0
A3 = -0.8


def ramp(low=1e-3, high=0.8, points=2000):
    return np.geomspace(low, high, points).astype(complex)


def fitted(transfer, low=1e-3, high=0.8):
    inputs = ramp(low, high)
    return GainCurve.fit(inputs, transfer(inputs))


def cubic(x):
    return A1 * x + A3 * np.abs(x) ** 2 * x


def cubic_imd3_db(tone):
    return 20 * math.log10(abs(A3 * tone ** 3 / (A1 * tone + 3 * A3 * tone ** 3)))


def am_pm(k):
    return lambda x: x * np.exp(1j * k * np.abs(x) ** 2)


def am_pm_imd3_db(k, tone):
    z = 2 * k * tone ** 2
    return 20 * math.log10(math.hypot(jv(1, z), jv(2, z)) / math.hypot(jv(0, z), jv(1, z)))


# known curves

def test_cubic_imd3_closed_form():
    curve = fitted(cubic)
    for tone in (0.05, 0.12, 0.2):
        lower, upper = pa_model.imd3(curve, tone)
        expected = cubic_imd3_db(tone)
        assert lower == pytest.approx(expected, abs=0.1)
        assert upper == pytest.approx(expected, abs=0.1)


def test_tolerance_catches_a_factor_of_two():
    # the 0.1 dB bar is far tighter than a slip of 2 in tone amplitude
    curve = fitted(cubic)
    lower, _ = pa_model.imd3(curve, 0.1)
    for wrong in (0.05, 0.2):
        assert abs(lower - cubic_imd3_db(wrong)) > 3.0


def test_am_pm_only_imd3_closed_form():
    k = 2.0
    curve = fitted(am_pm(k))
    tone = 0.2
    lower, upper = pa_model.imd3(curve, tone)
    assert lower == pytest.approx(am_pm_imd3_db(k, tone), abs=0.1)
    assert upper == pytest.approx(am_pm_imd3_db(k, tone), abs=0.1)
    assert -40 < lower < -15


def test_phase_sign_is_kept():
    k = 2.0
    curve = fitted(am_pm(k))
    level = 0.5
    phase = np.degrees(np.angle(curve(level)))
    assert phase == pytest.approx(math.degrees(k * level ** 2), abs=0.05)
    assert np.degrees(np.angle(curve.apply(level))) == pytest.approx(phase, abs=1e-9)


def test_opposite_am_pm_cancels_in_cascade():
    k = 2.0
    plus, minus = fitted(am_pm(k)), fitted(am_pm(-k))
    cancelled = pa_model.imd3(Cascade(plus, minus), 0.2)[0]
    doubled = pa_model.imd3(Cascade(plus, plus), 0.2)[0]
    assert cancelled < -60
    assert doubled == pytest.approx(am_pm_imd3_db(2 * k, 0.2), abs=0.1)


def test_cascade_of_known_curves():
    def driver(x):
        return 3.0 * x * np.exp(1j * 0.5 * np.abs(x) ** 2)

    first = fitted(driver, high=0.25)
    second = fitted(cubic)
    transfer = Cascade(first, second)
    for level in (0.01, 0.1, 0.2):
        assert transfer.apply(level) == pytest.approx(cubic(driver(level)), rel=2e-3)


def test_power_conversions():
    assert pa_model.emf_for(0.0) == pytest.approx(math.sqrt(0.4))
    assert pa_model.available_dbm(math.sqrt(0.4)) == pytest.approx(0.0)
    assert pa_model.delivered_dbm(math.sqrt(0.1)) == pytest.approx(0.0)


def test_compression_point_of_cubic():
    a3 = -5.0
    curve = fitted(lambda x: A1 * x + a3 * np.abs(x) ** 2 * x)
    grid = np.arange(-40.0, 0.0, 0.01)
    ip1db, op1db = pa_model.compression_point(curve, grid)
    level = math.sqrt((1 - 10 ** (-0.05)) * A1 / -a3)
    assert ip1db == pytest.approx(pa_model.available_dbm(level), abs=0.02)
    assert op1db == pytest.approx(pa_model.delivered_dbm(A1 * level * 10 ** (-0.05)), abs=0.02)


def test_tone_level_search():
    curve = fitted(cubic)
    emf = pa_model.tone_emf_for(curve, 5.0, -40.0, -6.0)
    assert pa_model.tone_output_dbm(curve, emf) == pytest.approx(5.0, abs=0.01)
    with pytest.raises(ModelError, match="outside"):
        pa_model.tone_emf_for(curve, 40.0, -40.0, -6.0)


# envelope memory

class Exact:
    """A transfer given by a function, without a spline fit."""

    def __init__(self, function):
        self.function = function

    def apply(self, x):
        return self.function(np.asarray(x, dtype=complex))


def lag(tau, spacing):
    """(z - p) / A^2 of a two-tone at the upper and lower envelope lines, offsets +spacing and -spacing."""
    w = 2 * math.pi * spacing
    return -1j * w * tau / (1 + 1j * w * tau), 1j * w * tau / (1 - 1j * w * tau)


def test_memory_alone_products_closed_form():
    gain = 4.0 * np.exp(0.5j)
    tau, c, tone = 5e-9, 0.6 * np.exp(0.7j), 0.1
    memory = EnvelopeMemory(tau, c)
    for spacing in (20e6, 2e6):
        lower_tone, upper_tone, lower, upper = pa_model.two_tone(Exact(lambda x: gain * x), tone, spacing, memory)
        plus, minus = lag(tau, spacing)
        assert upper == pytest.approx(gain * c * tone ** 3 * plus, rel=1e-9)
        assert lower == pytest.approx(gain * c * tone ** 3 * minus, rel=1e-9)
        assert upper_tone == pytest.approx(gain * tone * (1 + c * tone ** 2 * plus), rel=1e-9)
        assert lower_tone == pytest.approx(gain * tone * (1 + c * tone ** 2 * minus), rel=1e-9)


def first_order(power, step, tau, start):
    """State of tau dz/dt = p - z at every sample, stepped exactly for p linear between samples."""
    decay = math.exp(-step / tau)
    state = np.empty_like(power)
    state[0] = start
    for n in range(power.size - 1):
        slope = (power[n + 1] - power[n]) / step
        state[n + 1] = power[n + 1] - slope * tau + (state[n] - power[n] + slope * tau) * decay
    return state


def test_memory_state_against_time_integration():
    tau, spacing, tone, points, periods = 7e-9, 20e6, 0.2, 4096, 20
    period = 2 / spacing
    theta = 2 * np.pi * np.arange(points) / points
    envelope = tone * (np.exp(-1j * theta) + np.exp(1j * theta))
    power = np.abs(envelope) ** 2
    state = first_order(np.tile(power, periods), period / points, tau, power[0])[-points:]
    factor = EnvelopeMemory(tau, 1.0).factor(envelope, period)
    assert np.max(np.abs(factor - 1 + power - state)) < 1e-4 * np.max(power)


def test_memory_is_silent_in_steady_cw():
    factor = EnvelopeMemory(10e-9, 3.0 - 2.0j).factor(np.full(256, 0.4 * np.exp(1j)), 1e-7)
    assert np.max(np.abs(factor - 1)) < 1e-12


def test_cubic_with_memory_closed_form():
    tau, c, tone = 12e-9, 0.8 * np.exp(-0.4j), 0.15
    memory = EnvelopeMemory(tau, c)
    static_tone = A1 * tone + 3 * A3 * tone ** 3
    static_product = A3 * tone ** 3
    for spacing in (20e6, 2e6):
        lower_tone, upper_tone, lower, upper = pa_model.two_tone(Exact(cubic), tone, spacing, memory)
        plus, minus = lag(tau, spacing)
        assert upper == pytest.approx(static_product + c * tone ** 2 * static_tone * plus, rel=1e-9)
        assert lower == pytest.approx(static_product + c * tone ** 2 * static_tone * minus, rel=1e-9)
        assert upper_tone == pytest.approx(
            static_tone + c * tone ** 2 * (static_tone * plus + static_product * minus), rel=1e-9)
        assert lower_tone == pytest.approx(
            static_tone + c * tone ** 2 * (static_tone * minus + static_product * plus), rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_memory_split_sign_and_spacing(sign):
    # A3 < 0, so with Im c > 0 the lower product is the worse one, at either spacing
    tau, tone = 1e-9, 0.3
    memory = EnvelopeMemory(tau, 0.05 + sign * 0.05j)
    splits = {}
    for spacing in (20e6, 2e6):
        lower, upper = pa_model.imd3(fitted(cubic), tone, spacing, memory)
        assert np.sign(lower - upper) == sign
        splits[spacing] = abs(lower - upper)

    # the split goes as w tau / (1 + (w tau)^2)
    expected = 10 * (1 + (2 * math.pi * 2e6 * tau) ** 2) / (1 + (2 * math.pi * 20e6 * tau) ** 2)
    assert splits[20e6] > 0.5
    assert splits[20e6] / splits[2e6] == pytest.approx(expected, rel=0.05)


def test_memory_against_ngspice_two_tone(tmp_path):
    # the same stage in ngspice, read by the transistor two-tone's own reader, ties the model's
    # lower and upper products to the recorded ones
    deck = tmp_path / "memory_two_tone.sp"
    deck.write_text((CASES / "memory_two_tone.sp").read_text())
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    measured = two_tone_record.measure(str(tmp_path), 20e6)

    a3, c = -4 + 3j, 1.5 - 2.6j
    stage = Exact(lambda x: x * (1 + a3 * np.abs(x) ** 2))
    lower, upper = pa_model.imd3(stage, 0.1, 20e6, EnvelopeMemory(10e-9, c))
    assert lower == pytest.approx(measured["imd3_low_dbc"], abs=0.01)
    assert upper == pytest.approx(measured["imd3_high_dbc"], abs=0.01)
    assert upper - lower > 0.5


def test_memory_in_tone_search():
    memory = EnvelopeMemory(10e-9, -3.0)
    curve = fitted(cubic)
    emf = pa_model.tone_emf_for(curve, 5.0, -40.0, -6.0, memory=memory)
    assert pa_model.tone_output_dbm(curve, emf, memory=memory) == pytest.approx(5.0, abs=0.01)
    assert pa_model.tone_output_dbm(curve, emf) != pytest.approx(5.0, abs=0.01)


# memory fit from a step of the chain's carrier

CARRIER = 2.44e9
STEP_AT = 40e-9


def step_record(path, tau, c, rising=True, edge=1e-9, stop=300e-9, levels=(0.02, 0.16)):
    """Step record of a circuit with memory tau and c, and a fast ringing that the fit must skip."""
    per_period = 32
    time = np.arange(int(round(stop * CARRIER)) * per_period) / (CARRIER * per_period)
    low, high = levels if rising else levels[::-1]
    amplitude = low + (high - low) * np.clip((time - STEP_AT) / edge, 0, 1)
    power = amplitude ** 2

    state = first_order(power, time[1] - time[0], tau, power[0])
    envelope = -1j * amplitude
    static = 6.0 * np.exp(-1j) * (1 - 0.3 * power) * np.exp(0.2j * power)
    after = np.clip(time - STEP_AT, 0, None)
    ringing = np.where(time > STEP_AT, 0.1 * np.exp(-after / 0.7e-9 + 2j * np.pi * 0.3e9 * after), 0)
    output = static * envelope * (1 + c * (state - power) + ringing)
    carrier = np.exp(2j * np.pi * CARRIER * time)
    rows = np.column_stack([time, np.real(envelope * carrier), np.real(output * carrier)])
    write_wrdata(path, ("time", "src", "out"), rows)
    return path


@pytest.mark.parametrize("tau, c, rising", [
    (12e-9, 0.8 * np.exp(0.3j), True),
    (12e-9, 0.8 * np.exp(-0.3j), False),
    (3e-9, -1.5 * np.exp(0.5j), True),
    (3e-9, -1.5 * np.exp(-0.5j), False),
])
def test_memory_fit_recovers_step(tmp_path, tau, c, rising):
    memory = model_bench.memory_from_step(step_record(tmp_path / "envelope.dat", tau, c, rising))
    assert memory.tau == pytest.approx(tau, rel=0.01)
    # The per-cycle DFT leaves an image of the gain's slope, about T / (4 pi tau) of the deviation,
    # so |c| and its phase are held to 2% and 1 degree at tau = 3 ns.
    assert abs(memory.c) == pytest.approx(abs(c), rel=0.02)
    assert np.degrees(np.angle(memory.c / c)) == pytest.approx(0.0, abs=1.0)
    assert memory.residual < 0.01


def test_memory_fit_refuses_bad_records(tmp_path):
    path = tmp_path / "envelope.dat"
    with pytest.raises(MeasureError, match="not found"):
        model_bench.memory_from_step(path)

    path.write_text((CASES / "model_envelope_garbled.dat").read_text())
    with pytest.raises(MeasureError, match="non-numeric"):
        model_bench.memory_from_step(path)

    step_record(path, 12e-9, 0.8)
    text = path.read_text()
    path.write_text(text[: len(text) // 2].rsplit(" ", 1)[0] + "\n")
    with pytest.raises(MeasureError, match="fields"):
        model_bench.memory_from_step(path)

    step_record(path, 12e-9, 0.8, levels=(0.1, 0.12))
    with pytest.raises(MeasureError, match="steps by a factor"):
        model_bench.memory_from_step(path)

    step_record(path, 150e-9, 0.8)
    with pytest.raises(ModelError, match="settl"):
        model_bench.memory_from_step(path)

    step_record(path, 12e-9, 0.0)
    with pytest.raises(ModelError, match="residual"):
        model_bench.memory_from_step(path)


def test_memory_fit_refuses_two_time_constants():
    time = np.linspace(8e-9, 260e-9, 600)
    gain = 5.0 * (1 + 0.1 * np.exp(-time / 4e-9) - 0.01 * np.exp(-time / 20e-9))
    with pytest.raises(ModelError, match="residual"):
        pa_model.fit_memory(time, gain, 0.0004, 0.025)


# worst of the two products

class Probe:
    """A transfer with chosen products, lower and upper, at 1% and 0.3% of the tones."""

    def __init__(self, lower, upper):
        self.lower, self.upper = lower, upper

    def apply(self, x):
        theta = 2 * np.pi * np.arange(x.size) / x.size
        return x + self.lower * 0.1 * np.exp(-3j * theta) + self.upper * 0.1 * np.exp(3j * theta)


@pytest.mark.parametrize("lower, upper", [(0.01, 0.003), (0.003, 0.01)])
def test_products_labelled_and_worst_picked(lower, upper):
    low_dbc, high_dbc = pa_model.imd3(Probe(lower, upper), 0.1)
    assert low_dbc == pytest.approx(20 * math.log10(lower), abs=1e-6)
    assert high_dbc == pytest.approx(20 * math.log10(upper), abs=1e-6)
    assert pa_model.worse_product(low_dbc, high_dbc) == pytest.approx(-40.0, abs=1e-6)


def test_worse_product_both_orders():
    assert pa_model.worse_product(-30.0, -35.0) == -30.0
    assert pa_model.worse_product(-35.0, -30.0) == -30.0


# agreement with a measured ramp

def test_agreement_reads_power_and_phase_change():
    curve = fitted(cubic)
    pin = np.linspace(-40, -8, 400)
    pout, phase = pa_model.single_tone(curve, pin)
    # measured ramp 0.3 dB low at the top, with 2 degrees more phase change and a fixed 30 degrees
    ramp_db = np.where(pin > -12, 0.3, 0.0)
    extra = np.linspace(0, 2.0, pin.size)
    error, phase_error, offset = pa_model.agreement(curve, pin, pout - ramp_db, phase + extra + 30.0, -8)
    assert error == pytest.approx(0.3, abs=1e-6)
    assert phase_error == pytest.approx(2.0, abs=0.05)
    assert offset == pytest.approx(-30.0, abs=0.05)
    with pytest.raises(ModelError, match="short of"):
        pa_model.agreement(curve, pin, pout, phase, -5)


def test_section_error_against_measured_pairs():
    curve = fitted(cubic)
    inputs = ramp(high=0.5)
    for sign in (1, -1):
        shifted = cubic(inputs) * 10 ** (sign * 0.2 / 20) * np.exp(1j * np.radians(sign * 1.0))
        gain, phase = pa_model.section_error(curve, inputs, shifted)
        assert gain == pytest.approx(0.2, abs=0.002)
        assert phase == pytest.approx(1.0, abs=0.01)


# fit failures

def test_fit_refuses_bad_points():
    inputs = ramp()
    with pytest.raises(ModelError, match="points"):
        GainCurve.fit(inputs[:10], cubic(inputs[:10]))
    bad = cubic(inputs)
    bad[5] = np.nan
    with pytest.raises(ModelError, match="not finite"):
        GainCurve.fit(inputs, bad)
    bad = cubic(inputs)
    bad[5] = 0
    with pytest.raises(ModelError, match="zero"):
        GainCurve.fit(inputs, bad)
    noisy = cubic(inputs) * (1 + 0.2 * np.sin(np.arange(inputs.size)))
    with pytest.raises(ModelError, match="residual"):
        GainCurve.fit(inputs, noisy)


def test_curve_refuses_levels_above_its_range():
    curve = fitted(cubic, high=0.3)
    with pytest.raises(ModelError, match="above the fitted range"):
        curve(0.4)
    assert abs(curve(1e-6)) == pytest.approx(A1, rel=1e-3)


# bench readers

def write_wrdata(path, columns, rows):
    path.write_text(" ".join(columns) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")


def carrier_rows(cycles=100, per_period=32):
    time = np.arange(cycles * per_period) / (2.44e9 * per_period)
    wave = np.cos(2 * np.pi * 2.44e9 * time)
    return time, np.column_stack([time, 0.1 * wave, 0.5 * np.sin(2 * np.pi * 2.44e9 * time)])


def test_phasors_known_answer(tmp_path):
    _, rows = carrier_rows()
    write_wrdata(tmp_path / "driver.dat", ("time", "src", "gate"), rows)
    result = model_bench.phasors(tmp_path / "driver.dat", ("src", "gate"))
    assert np.allclose(np.abs(result["src"]), 0.1, rtol=1e-6)
    assert np.allclose(np.abs(result["gate"]), 0.5, rtol=1e-6)
    # sin lags cos by 90 degrees
    assert np.allclose(np.degrees(np.angle(result["gate"] / result["src"])), -90.0, atol=1e-6)


def test_phasors_missing_truncated_garbled(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        model_bench.phasors(tmp_path / "driver.dat", ("src", "gate"))

    _, rows = carrier_rows()
    write_wrdata(tmp_path / "driver.dat", ("time", "src", "gate"), rows)
    text = (tmp_path / "driver.dat").read_text()
    (tmp_path / "driver.dat").write_text(text[: len(text) // 2].rsplit(" ", 1)[0] + "\n")
    with pytest.raises(MeasureError, match="fields"):
        model_bench.phasors(tmp_path / "driver.dat", ("src", "gate"))

    (tmp_path / "driver.dat").write_text((CASES / "model_driver_garbled.dat").read_text())
    with pytest.raises(MeasureError, match="non-numeric"):
        model_bench.phasors(tmp_path / "driver.dat", ("src", "gate"))

    write_wrdata(tmp_path / "driver.dat", ("time", "src", "gate"), carrier_rows(cycles=30)[1])
    with pytest.raises(MeasureError, match="carrier cycles"):
        model_bench.phasors(tmp_path / "driver.dat", ("src", "gate"))


def test_impedance_log():
    text = "\n".join(f"{name} = {value}" for name, value in zip(model_bench.IMPEDANCES, (78.6, 25.8, 3, -50, 40, 24)))
    assert model_bench.read_impedances(text)["source_x"] == 25.8
    with pytest.raises(MeasureError, match="printed 0 times"):
        model_bench.read_impedances(text.replace("termination_x", "other"))
    with pytest.raises(MeasureError, match="not a number"):
        model_bench.read_impedances(text.replace("= 78.6", "= 7x8"))


@pytest.mark.parametrize("reactance", [25.8, -150.0])
def test_impedance_realized_at_carrier(reactance):
    lines = model_bench.impedance_lines("source_impedance", 78.6, reactance, 1e-12)
    omega = model_bench.OMEGA
    z = 0j
    for line in lines[1:-1]:
        name, _, _, value = line.split()
        value = float(value)
        z += {"C": 1 / (1j * omega * value), "L": 1j * omega * value, "R": value}[name[0]]
    assert z == pytest.approx(complex(78.6, reactance), abs=1e-3)
    with pytest.raises(MeasureError, match="positive real part"):
        model_bench.impedance_lines("source_impedance", -1.0, reactance, 1e-12)


def test_transistor_two_tone_lines(tmp_path):
    path = tmp_path / "two_tone.txt"
    path.write_text(
        "two_tone tt: tone_out_dbm=4.0, imd3_dbc=-39.0, imd3_low_dbc=-39.0, imd3_high_dbc=-41.0\n"
        "two_tone tt: tone_out_dbm=4.3, imd3_dbc=-38.0, imd3_low_dbc=-40.0, imd3_high_dbc=-38.0\n")
    assert model_bench.transistor_two_tone(path, "tt") == (4.3, -40.0, -38.0)
    with pytest.raises(MeasureError, match="no two_tone line"):
        model_bench.transistor_two_tone(path, "fast_cold")
    path.write_text("two_tone tt: tone_out_dbm=4.0, imd3_low_dbc=x\n")
    with pytest.raises(MeasureError, match="name=number"):
        model_bench.transistor_two_tone(path, "tt")


def test_bench_fails_outside_signoff(tmp_path):
    env = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt"}
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "model.py")], env=env,
                          capture_output=True, text=True)
    assert done.returncode != 0 and done.stdout == ""
    assert "SIGNOFF_HEADER is not set" in done.stderr
