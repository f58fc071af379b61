"""AM-AM and AM-PM model of the PA driver: two memoryless sections meeting at the gate voltage,
and a first-order memory of the envelope power."""

import numpy as np
from scipy.interpolate import make_lsq_spline
from scipy.optimize import minimize_scalar

R_SOURCE = 50.0
R_LOAD = 50.0
KNOT_SPACING_DB = 1.0
MAX_GAIN_RESIDUAL_DB = 0.05   # rms, fitted curve against the per-cycle points
MAX_PHASE_RESIDUAL_DEG = 0.3
MIN_POINTS = 50
ENVELOPE_POINTS = 4096        # samples of one beat period
COMPRESSION_DB = 1.0
SPACING_HZ = 20e6             # two-tone spacing of the IMD3 row

# memory fit
MIN_MEMORY_POINTS = 20
MIN_TAU_S = 0.1e-9
TAU_GRID_POINTS = 200
SETTLING_SPANS = 5.0          # the fitted span holds at least this many tau
MAX_MEMORY_RESIDUAL = 0.05    # rms, against the deviation at the first fitted point


class ModelError(Exception):
    pass


def db(amplitude):
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(np.abs(amplitude))


def available_dbm(emf, resistance=R_SOURCE):
    """Available power of a source with open-circuit peak voltage emf."""
    with np.errstate(divide="ignore"):
        return 10.0 * np.log10(np.abs(emf) ** 2 / (8.0 * resistance) / 1e-3)


def delivered_dbm(voltage, resistance=R_LOAD):
    with np.errstate(divide="ignore"):
        return 10.0 * np.log10(np.abs(voltage) ** 2 / (2.0 * resistance) / 1e-3)


def emf_for(dbm, resistance=R_SOURCE):
    return np.sqrt(8.0 * resistance * 1e-3 * 10.0 ** (np.asarray(dbm) / 10.0))


class GainCurve:
    """Complex gain G(|v|) of one section, so that its output is G(|v|) v.

    Gain in dB and phase in degrees are least-squares cubic splines in the input level in dBV.
    Below the fitted range the gain holds its small-signal value; above it the curve refuses.
    """

    def __init__(self, gain_spline, phase_spline, low_dbv, high_dbv, residuals):
        self.gain_spline = gain_spline
        self.phase_spline = phase_spline
        self.low_dbv = low_dbv
        self.high_dbv = high_dbv
        self.gain_residual_db, self.phase_residual_deg = residuals

    @classmethod
    def fit(cls, inputs, outputs, name="curve", knot_spacing_db=KNOT_SPACING_DB):
        inputs = np.asarray(inputs, dtype=complex)
        outputs = np.asarray(outputs, dtype=complex)
        if inputs.shape != outputs.shape or inputs.ndim != 1:
            raise ModelError(f"{name}: inputs and outputs differ in shape")
        if inputs.size < MIN_POINTS:
            raise ModelError(f"{name}: {inputs.size} points, need at least {MIN_POINTS}")
        if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
            raise ModelError(f"{name}: a point is not finite")
        if np.any(inputs == 0) or np.any(outputs == 0):
            raise ModelError(f"{name}: a point has zero amplitude")

        # gain and phase along the ramp, then sorted by level
        gain = outputs / inputs
        level = db(inputs)
        gain_db = db(gain)
        phase_deg = np.degrees(np.unwrap(np.angle(gain)))
        order = np.argsort(level, kind="stable")
        level, gain_db, phase_deg = level[order], gain_db[order], phase_deg[order]

        # knots every knot_spacing_db, the outer ones repeated
        low, high = level[0], level[-1]
        span = high - low
        if span < 2 * knot_spacing_db:
            raise ModelError(f"{name}: input spans {span:.2f} dB, too little to fit")
        count = int(np.floor(span / knot_spacing_db))
        interior = low + span * np.arange(1, count) / count
        knots = np.concatenate(([low] * 4, interior, [high] * 4))
        try:
            gain_spline = make_lsq_spline(level, gain_db, knots, k=3)
            phase_spline = make_lsq_spline(level, phase_deg, knots, k=3)
        except (ValueError, np.linalg.LinAlgError) as error:
            raise ModelError(f"{name}: spline fit failed: {error}") from None

        # quality of the fit
        gain_rms = float(np.sqrt(np.mean((gain_spline(level) - gain_db) ** 2)))
        phase_rms = float(np.sqrt(np.mean((phase_spline(level) - phase_deg) ** 2)))
        if not gain_rms <= MAX_GAIN_RESIDUAL_DB:
            raise ModelError(f"{name}: gain residual {gain_rms:.3g} dB rms, over {MAX_GAIN_RESIDUAL_DB} dB")
        if not phase_rms <= MAX_PHASE_RESIDUAL_DEG:
            raise ModelError(f"{name}: phase residual {phase_rms:.3g} deg rms, over {MAX_PHASE_RESIDUAL_DEG} deg")
        return cls(gain_spline, phase_spline, low, high, (gain_rms, phase_rms))

    def __call__(self, amplitude):
        """Complex gain at input amplitude (V peak)."""
        level = db(amplitude)
        if np.any(level > self.high_dbv + 1e-9):
            raise ModelError(
                f"input level {np.max(level):.2f} dBV is above the fitted range (up to {self.high_dbv:.2f} dBV)")
        level = np.maximum(level, self.low_dbv)
        gain_db = self.gain_spline(level)
        phase_rad = np.radians(self.phase_spline(level))
        return 10.0 ** (gain_db / 20.0) * np.exp(1j * phase_rad)

    def apply(self, signal):
        signal = np.asarray(signal, dtype=complex)
        return self(np.abs(signal)) * signal


class Cascade:
    """Sections in signal order: rf_in EMF to gate voltage, gate voltage to rf_out voltage."""

    def __init__(self, *sections):
        self.sections = sections

    def apply(self, signal):
        for section in self.sections:
            signal = section.apply(signal)
        return signal


class EnvelopeMemory:
    """First-order memory of the envelope power p = |x|^2 at the cascade input x.

    A state z follows p through tau dz/dt = p - z, and the cascade's output becomes
    y = G(|x|) x (1 + c (z - p)) with c complex, in 1/V^2 of source EMF. In steady CW z = p, so
    every single-tone figure is that of the static cascade.
    """

    def __init__(self, tau, c, residual=0.0):
        self.tau = float(tau)
        self.c = complex(c)
        self.residual = float(residual)

    def factor(self, envelope, period):
        """1 + c (z - p) over one period of a periodic envelope, sampled evenly from time 0."""
        power = np.abs(np.asarray(envelope)) ** 2
        points = power.size
        omega = 2.0 * np.pi * np.fft.rfftfreq(points, d=period / points)
        # numpy's forward FFT puts e^{+j omega t} in the bin of positive frequency, so d/dt is
        # j omega there, and the steady state of the low-pass is P / (1 + j omega tau)
        state = np.fft.irfft(np.fft.rfft(power) / (1.0 + 1j * omega * self.tau), points)
        return 1.0 + self.c * (state - power)


def fit_memory(time, gain, power_before, power_after):
    """Memory term from the complex gain settling after a step of envelope power at time 0.

    After the step, g(t) = g_final (1 + c (power_before - power_after) exp(-t / tau)). The
    points given must start after the network's own RF transient. We search tau on a log grid,
    each with g_final and the deviation solved by least squares, then refine about the best.
    """
    time = np.asarray(time, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if time.shape != gain.shape or time.ndim != 1:
        raise ModelError("memory fit: times and gains differ in shape")
    if time.size < MIN_MEMORY_POINTS:
        raise ModelError(f"memory fit: {time.size} points, need at least {MIN_MEMORY_POINTS}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(gain))):
        raise ModelError("memory fit: a point is not finite")
    if not np.all(np.diff(time) > 0) or time[0] <= 0:
        raise ModelError("memory fit: times must rise from after the step")
    step = power_before - power_after
    if not (np.isfinite(step) and abs(step) > 0):
        raise ModelError("memory fit: the envelope power does not step")

    # g = final + deviation exp(-t / tau), linear in both for a given tau
    def solve(tau):
        basis = np.column_stack([np.ones_like(time), np.exp(-(time - time[0]) / tau)])
        coefficients = np.linalg.lstsq(basis, gain, rcond=None)[0]
        return coefficients, gain - basis @ coefficients

    def cost(log_tau):
        return float(np.sum(np.abs(solve(np.exp(log_tau))[1]) ** 2))

    span = time[-1] - time[0]
    grid = np.linspace(np.log(MIN_TAU_S), np.log(span), TAU_GRID_POINTS)
    costs = [cost(value) for value in grid]
    best = int(np.argmin(costs))
    if best in (0, grid.size - 1):
        raise ModelError(f"memory fit: no settling between {MIN_TAU_S * 1e9:g} ns and {span * 1e9:.4g} ns")
    refined = minimize_scalar(cost, bounds=(grid[best - 1], grid[best + 1]), method="bounded",
                              options={"xatol": 1e-6})
    tau = float(np.exp(refined.x))
    (final, deviation), residual = solve(tau)

    # quality of the fit
    if not span >= SETTLING_SPANS * tau:
        raise ModelError(
            f"memory fit: tau {tau * 1e9:.4g} ns does not settle within {span * 1e9:.4g} ns of fitted record")
    if final == 0 or deviation == 0:
        raise ModelError("memory fit: the gain or its deviation is zero")
    relative = float(np.sqrt(np.mean(np.abs(residual) ** 2)) / abs(deviation))
    if not relative <= MAX_MEMORY_RESIDUAL:
        raise ModelError(f"memory fit: residual {relative:.3g} of the deviation, over {MAX_MEMORY_RESIDUAL}")
    c = deviation / final * np.exp(time[0] / tau) / step
    return EnvelopeMemory(tau, c, relative)


def two_tone(transfer, tone_emf, spacing_hz=SPACING_HZ, memory=None, points=ENVELOPE_POINTS):
    """Output phasors (lower tone, upper tone, lower product, upper product) of a two-tone drive.

    Tones at -delta and +delta about the carrier, each of peak amplitude tone_emf, make the real
    envelope 2 A cos(theta) over one beat period; bin k of its spectrum is the offset k delta.
    Time runs with theta, and one beat period lasts 1 / delta.
    """
    theta = 2.0 * np.pi * np.arange(points) / points
    envelope = tone_emf * (np.exp(-1j * theta) + np.exp(1j * theta))
    output = transfer.apply(envelope)
    if memory is not None:
        output = output * memory.factor(envelope, 2.0 / spacing_hz)
    spectrum = np.fft.fft(output) / points
    return spectrum[-1], spectrum[1], spectrum[-3], spectrum[3]


def imd3(transfer, tone_emf, spacing_hz=SPACING_HZ, memory=None):
    """Each third-order product against its neighbouring tone, in dBc: (lower, upper)."""
    lower_tone, upper_tone, lower_product, upper_product = two_tone(transfer, tone_emf, spacing_hz, memory)
    return float(db(lower_product / lower_tone)), float(db(upper_product / upper_tone))


def worse_product(lower_dbc, upper_dbc):
    """The product nearer the carrier level, the one the IMD3 limit judges."""
    return max(lower_dbc, upper_dbc)


def tone_output_dbm(transfer, tone_emf, spacing_hz=SPACING_HZ, memory=None):
    lower_tone, upper_tone, _, _ = two_tone(transfer, tone_emf, spacing_hz, memory)
    return float(delivered_dbm((abs(lower_tone) + abs(upper_tone)) / 2.0))


def single_tone(transfer, pin_dbm):
    """Output power (dBm) and phase (deg) of one carrier at available input power pin_dbm."""
    emf = emf_for(pin_dbm)
    output = transfer.apply(emf)
    return delivered_dbm(output), np.degrees(np.angle(output))


def compression_point(transfer, pin_dbm):
    """(ip1db, op1db) of the transfer on the ascending grid pin_dbm; the first point is small signal."""
    pout, _ = single_tone(transfer, pin_dbm)
    gain = pout - pin_dbm
    target = gain[0] - COMPRESSION_DB
    below = np.flatnonzero(gain <= target)
    if below.size == 0:
        raise ModelError(f"the model's gain never drops {COMPRESSION_DB:g} dB up to {pin_dbm[-1]:.2f} dBm in")
    crossing = below[0]
    if crossing == 0:
        raise ModelError("the model is compressed at the first input level")
    fraction = (gain[crossing - 1] - target) / (gain[crossing - 1] - gain[crossing])
    ip1db = pin_dbm[crossing - 1] + fraction * (pin_dbm[crossing] - pin_dbm[crossing - 1])
    return float(ip1db), float(ip1db + target)


def tone_emf_for(transfer, target_dbm, low_dbm, high_dbm, tolerance_db=0.001, spacing_hz=SPACING_HZ,
                 memory=None):
    """Source EMF per tone that puts each output tone at target_dbm, by bisection in input power."""
    def output(dbm):
        return tone_output_dbm(transfer, emf_for(dbm), spacing_hz, memory)

    low_out = output(low_dbm - 3.0)
    high_out = output(high_dbm - 3.0)
    if not low_out <= target_dbm <= high_out:
        raise ModelError(
            f"output tone {target_dbm:.2f} dBm lies outside {low_out:.2f} to {high_out:.2f} dBm")
    low, high = low_dbm - 3.0, high_dbm - 3.0
    for _ in range(60):
        middle = (low + high) / 2.0
        if output(middle) < target_dbm:
            low = middle
        else:
            high = middle
        if high - low < tolerance_db:
            break
    return float(emf_for((low + high) / 2.0))


def section_error(curve, inputs, outputs):
    """Largest gain (dB) and phase (deg) difference of a section against measured phasor pairs."""
    ratio = curve.apply(inputs) / np.asarray(outputs, dtype=complex)
    return float(np.max(np.abs(db(ratio)))), float(np.max(np.abs(np.degrees(np.angle(ratio)))))


def differences(transfer, pin_dbm, pout_dbm, phase_deg, reference_points=10):
    """Model less measured, cycle by cycle: output power (dB) and phase change (deg), and the offset.

    Phases are taken from each one's own small-signal value, because a fixed offset moves no
    intermodulation product.
    """
    pin_dbm, pout_dbm, phase_deg = (np.asarray(values, dtype=float) for values in (pin_dbm, pout_dbm, phase_deg))
    if pin_dbm.size <= reference_points or not pin_dbm.shape == pout_dbm.shape == phase_deg.shape:
        raise ModelError(f"the measured ramp has {pin_dbm.size} points, need more than {reference_points}")
    model_pout, model_phase = single_tone(transfer, pin_dbm)
    model_phase = np.degrees(np.unwrap(np.radians(model_phase)))
    measured_phase = np.degrees(np.unwrap(np.radians(phase_deg)))
    model_change = model_phase - np.mean(model_phase[:reference_points])
    measured_change = measured_phase - np.mean(measured_phase[:reference_points])
    offset = np.mean(model_phase[:reference_points]) - np.mean(measured_phase[:reference_points])
    offset = (offset + 180.0) % 360.0 - 180.0
    return model_pout - pout_dbm, model_change - measured_change, float(offset)


def agreement(transfer, pin_dbm, pout_dbm, phase_deg, up_to_dbm):
    """Largest power and phase differences against a measured ramp up to up_to_dbm of input."""
    pin_dbm = np.asarray(pin_dbm, dtype=float)
    if not np.max(pin_dbm) >= up_to_dbm:
        raise ModelError(f"the measured ramp stops at {np.max(pin_dbm):.2f} dBm, short of {up_to_dbm:.2f} dBm")
    keep = pin_dbm <= up_to_dbm
    power, phase, offset = differences(
        transfer, pin_dbm[keep], np.asarray(pout_dbm)[keep], np.asarray(phase_deg)[keep])
    return float(np.max(np.abs(power))), float(np.max(np.abs(phase))), offset
