"""Equations of the behavioural model, and their fit."""

import math

import numpy as np
from scipy.constants import k as BOLTZMANN
from scipy.optimize import least_squares

# the benches' source and mixer load
SOURCE_OHM = 50.0
LOAD_OHM = 1e3
LOAD_FARAD = 200e-15
NOISE_KELVIN = 290.0

LEAST_COMPRESSION_DB = 0.2

RANGE_PARAMETERS = ("rin", "lin", "cin", "gm", "fm", "qm", "ro", "lo", "co", "a3", "ino")


class FitError(ValueError):
    """Raised when the data can't give the model's parameters."""


def _check(values, name, shape=None):
    array = np.asarray(values)
    if array.size == 0:
        raise FitError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise FitError(f"{name} holds a value that is not finite")
    if shape is not None and array.shape != shape:
        raise FitError(f"{name} has shape {array.shape}, {shape} expected")
    return array


def _frequency(frequency):
    frequency = _check(frequency, "frequency").astype(float)
    if frequency.ndim != 1 or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise FitError("frequencies must be positive and rising")
    return frequency


# ---- the model's equations ----

def input_impedance(p, frequency):
    """Zin = rin + j w lin + 1 / (j w cin)."""
    w = 2 * np.pi * np.asarray(frequency, dtype=float)
    return p["rin"] + 1j * w * p["lin"] + 1 / (1j * w * p["cin"])


def gate_transfer(p, frequency):
    """v(g) over the open-circuit source voltage, through the source resistance."""
    w = 2 * np.pi * np.asarray(frequency, dtype=float)
    return (1 / (1j * w * p["cin"])) / (SOURCE_OHM + input_impedance(p, frequency))


def interstage(p, frequency):
    """Unit-peak parallel tank: 1 / (1 + j qm (f / fm - fm / f))."""
    f = np.asarray(frequency, dtype=float)
    return 1 / (1 + 1j * p["qm"] * (f / p["fm"] - p["fm"] / f))


def output_admittance(p, frequency):
    """Yo = 1 / ro + j w co + 1 / (j w lo)."""
    w = 2 * np.pi * np.asarray(frequency, dtype=float)
    return 1 / p["ro"] + 1j * w * p["co"] + 1 / (1j * w * p["lo"])


def load_admittance(frequency):
    w = 2 * np.pi * np.asarray(frequency, dtype=float)
    return 1 / LOAD_OHM + 1j * w * LOAD_FARAD


def loaded_output(p, frequency):
    """Impedance at rfout: the model's output tank beside the mixer load."""
    return 1 / (output_admittance(p, frequency) + load_admittance(frequency))


def voltage_gain(p, frequency):
    """v(rfout) over half the source voltage, as the ac bench reads gain."""
    return 2 * gate_transfer(p, frequency) * p["gm"] * interstage(p, frequency) * loaded_output(p, frequency)


def noise_factor_excess(p, frequency, ino=None):
    """F - 1 from the output noise density ino, against a 290 K source."""
    ino = p["ino"] if ino is None else ino
    transfer = voltage_gain(p, frequency) / 2
    output = ino * np.abs(loaded_output(p, frequency)) ** 2
    return output / (np.abs(transfer) ** 2 * 4 * BOLTZMANN * NOISE_KELVIN * SOURCE_OHM)


def iip3_amplitude(a1, a3):
    """Input amplitude at the third-order intercept of y = a1 x + a3 x^3."""
    if a1 == 0 or a3 == 0 or not (math.isfinite(a1) and math.isfinite(a3)):
        raise FitError("IIP3 needs a finite, non-zero a1 and a3")
    return math.sqrt(4 * abs(a1) / (3 * abs(a3)))


def iip3_dbm(p, frequency):
    """Available source power at the intercept, from the model's own equations."""
    gate = abs(gate_transfer(p, frequency))
    source_amplitude = iip3_amplitude(1.0, p["a3"]) / gate
    return 10 * math.log10(source_amplitude**2 / (8 * SOURCE_OHM) / 1e-3)


# ---- the fit, one equation at a time ----

def _real_and_reactive(frequency, value):
    """Mean real part of value, and a and b of Im value = a w - b / w, by least squares."""
    w = 2 * np.pi * frequency
    w0 = float(np.mean(w))

    # Scale the columns to order one, or the solver drops the smaller one.
    matrix = np.column_stack([w / w0, -w0 / w])
    (rising, falling), *_ = np.linalg.lstsq(matrix, value.imag, rcond=None)
    return float(np.mean(value.real)), float(rising / w0), float(falling * w0)


def fit_input(frequency, zin):
    """rin, lin and cin from Zin: Re Zin = rin and Im Zin = w lin - (1 / cin) / w."""
    frequency = _frequency(frequency)
    zin = _check(zin, "zin", frequency.shape).astype(complex)
    rin, lin, elastance = _real_and_reactive(frequency, zin)
    if rin <= 0 or lin <= 0 or elastance <= 0:
        raise FitError(f"Zin is not a series R, L and C here (rin {rin:.4g}, lin {lin:.4g}, 1/cin {elastance:.4g})")
    return {"rin": rin, "lin": lin, "cin": 1 / elastance}


def fit_output(frequency, zout):
    """ro, lo and co from the output impedance: Yo = 1 / ro + j (w co - (1 / lo) / w)."""
    frequency = _frequency(frequency)
    zout = _check(zout, "zout", frequency.shape).astype(complex)
    if np.any(zout == 0):
        raise FitError("zout is zero")
    conductance, co, inverse_lo = _real_and_reactive(frequency, 1 / zout)
    if conductance <= 0 or inverse_lo <= 0 or co < 0:
        raise FitError(f"Zout is not a parallel R, L and C here (1/ro {conductance:.4g}, co {co:.4g}, 1/lo {inverse_lo:.4g})")
    return {"ro": 1 / conductance, "lo": 1 / inverse_lo, "co": co}


def fit_gain(frequency, gain, p, band=(5.6e9, 5.8e9), band_weight=4.0):
    """gm, fm and qm from the gain magnitude, given the input and output fits.

    The gain in dB is matched in least squares over the whole sweep, with the
    band weighted band_weight times, so the resonance sets fm and qm and the
    band sets the level.
    """
    frequency = _frequency(frequency)
    gain = _check(gain, "gain", frequency.shape).astype(complex)
    if np.any(gain == 0):
        raise FitError("gain is zero")
    target = 20 * np.log10(np.abs(gain))
    weight = np.where((frequency >= band[0]) & (frequency <= band[1]), band_weight, 1.0)

    # start from the peak of what the interstage must supply
    rest = 2 * gate_transfer(p, frequency) * loaded_output(p, frequency)
    need = np.abs(gain / rest)
    peak = int(np.argmax(need))
    start = [math.log(need[peak]), math.log(frequency[peak]), math.log(3.0)]

    def residual(x):
        trial = dict(p, gm=math.exp(x[0]), fm=math.exp(x[1]), qm=math.exp(x[2]))
        return weight * (20 * np.log10(np.abs(voltage_gain(trial, frequency))) - target)

    low = [-30.0, math.log(frequency[0] / 3), math.log(0.2)]
    high = [10.0, math.log(frequency[-1] * 3), math.log(50.0)]
    start = np.clip(start, low, high)
    result = least_squares(residual, start, bounds=(low, high), x_scale=[1.0, 0.05, 0.5], xtol=1e-12, ftol=1e-12)
    if not result.success:
        raise FitError(f"gain fit did not converge: {result.message}")
    return {"gm": math.exp(result.x[0]), "fm": math.exp(result.x[1]), "qm": math.exp(result.x[2])}


def fit_noise(frequency, excess, p, load_kelvin):
    """ino from F - 1 by least squares.

    F - 1 is (ino + 4 k T / Rload) times a known factor: the bench's mixer
    load resistor adds its own thermal noise at the corner's temperature,
    which the model's bench adds again, so it is taken out of ino.
    """
    frequency = _frequency(frequency)
    excess = _check(excess, "noise", frequency.shape).astype(float)
    if np.any(excess < 0):
        raise FitError("F - 1 is negative")
    if not load_kelvin > 0:
        raise FitError("the load temperature must be positive")
    unit = noise_factor_excess(p, frequency, ino=1.0)
    total = float(np.dot(unit, excess) / np.dot(unit, unit))
    ino = total - 4 * BOLTZMANN * load_kelvin / LOAD_OHM
    if ino <= 0:
        raise FitError(f"the fitted noise density {ino:.4g} A^2/Hz is not positive")
    return {"ino": ino}


def fit_third_order(source_amplitude, output_amplitude, p, frequency, compression_db=1.0):
    """a3 of the cubic that compresses by compression_db where the stepped tone does.

    For gm (A + 3/4 a3 A^3) of the gate amplitude A, the gain of each step
    over that of the smallest step (amplitude A0) is r, and
    1 - r = 3/4 |a3| (A^2 - r A0^2). That line is read between the two steps
    around the compression point, so a cubic gives back its own a3, and a
    circuit gets the cubic through its own 1 dB compression point. A stage
    that the steps compress by less gets the cubic through its most
    compressed step.
    """
    source = _check(source_amplitude, "source amplitude").astype(float)
    output = _check(output_amplitude, "output amplitude", source.shape).astype(float)
    if source.ndim != 1 or source.size < 3:
        raise FitError("the stepped tone needs at least 3 steps")
    if np.any(source <= 0) or np.any(output <= 0):
        raise FitError("an amplitude is not positive")
    order = np.argsort(source)
    source, output = source[order], output[order]
    if np.any(np.diff(source) <= 0):
        raise FitError("two steps have the same source amplitude")

    # compression of each step against the smallest
    ratio = (output / source) / (output[0] / source[0])
    gate = abs(gate_transfer(p, frequency)) * source
    x = gate**2 - ratio * gate[0] ** 2
    y = 1 - ratio
    target = 1 - 10 ** (-compression_db / 20)
    beyond = np.flatnonzero(y >= target)

    # Take the cubic through the most compressed step when none reaches the point,
    # as long as that step is compressed by a readable amount.
    if beyond.size == 0:
        most = int(np.argmax(y))
        if y[most] < 1 - 10 ** (-LEAST_COMPRESSION_DB / 20) or x[most] <= 0:
            raise FitError(f"the gain falls by {-20 * math.log10(ratio.min()):.3f} dB at most, too little to read a third-order term")
        return {"a3": -y[most] / (0.75 * x[most])}
    index = beyond[0]

    # read the line between the steps on either side
    share = (target - y[index - 1]) / (y[index] - y[index - 1])
    at = x[index - 1] + share * (x[index] - x[index - 1])
    if not at > 0:
        raise FitError("the compression point lies below the smallest step")
    return {"a3": -target / (0.75 * at)}


def fit_range(data, load_kelvin):
    """All parameters of one range from its simulated data (see haclna.model.bench)."""
    p = {}
    frequency = _frequency(data["frequency"])
    band = (frequency >= 5.6e9 * (1 - 1e-9)) & (frequency <= 5.8e9 * (1 + 1e-9))
    if np.count_nonzero(band) < 3:
        raise FitError("fewer than 3 points of the sweep lie in 5.6 to 5.8 GHz")
    p.update(fit_input(frequency[band], _check(data["zin"], "zin", frequency.shape)[band]))
    p.update(fit_output(data["frequency"], data["zout"]))
    p.update(fit_gain(data["frequency"], data["gain"], p))
    p.update(fit_noise(data["noise_frequency"], data["noise_excess"], p, load_kelvin))
    p.update(fit_third_order(data["tone_source"], data["tone_output"], p, data["tone_frequency"]))
    return p
