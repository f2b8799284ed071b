"""Equations of the behavioural model, and their fit."""

import math

import numpy as np
from scipy.constants import k as BOLTZMANN
from scipy.optimize import least_squares, nnls

# the benches' source and mixer load
SOURCE_OHM = 50.0
LOAD_OHM = 1e3
LOAD_FARAD = 200e-15
NOISE_KELVIN = 290.0

RANGE_PARAMETERS = ("rin", "lin", "cin", "gm", "fm", "qm", "ro", "lo", "co", "a3", "eni", "inm", "ino")
NOISE_PARAMETERS = ("eni", "inm", "ino")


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


def noise_shapes(p, frequency):
    """F - 1 against a 290 K source for a unit density of each noise source of the model.

    The columns belong to eni (a voltage in series with the input, which
    the source's own path carries), inm (a current into the interstage
    tank) and ino (a current at rfout).
    """
    f = np.asarray(frequency, dtype=float)
    source = 4 * BOLTZMANN * NOISE_KELVIN * SOURCE_OHM
    gate = np.abs(gate_transfer(p, f)) * p["gm"]
    transfer = np.abs(voltage_gain(p, f) / 2)
    return np.column_stack([
        np.full(f.shape, 1 / source),
        1 / (gate**2 * source),
        np.abs(loaded_output(p, f)) ** 2 / (transfer**2 * source),
    ])


def noise_factor_excess(p, frequency, densities=None):
    """F - 1 from the densities of eni, inm and ino, against a 290 K source."""
    densities = [p[name] for name in NOISE_PARAMETERS] if densities is None else densities
    return noise_shapes(p, frequency) @ np.asarray(densities, dtype=float)


def iip3_amplitude(a1, a3):
    """Input amplitude at the third-order intercept of y = a1 x + a3 x^3."""
    if a1 == 0 or a3 == 0 or not (math.isfinite(a1) and math.isfinite(a3)):
        raise FitError("IIP3 needs a finite, non-zero a1 and a3")
    return math.sqrt(4 * abs(a1) / (3 * abs(a3)))


def source_dbm(amplitude):
    """Available power of a 50 Ohm source of this open-circuit amplitude, in dBm."""
    return 10 * math.log10(amplitude**2 / (8 * SOURCE_OHM) / 1e-3)


def intercept_dbm(source_amplitude, fundamentals, products):
    """IIP3 of one tone in dBm from the mean output amplitudes of the fundamentals and third-order products."""
    fundamental = float(np.mean(_check(fundamentals, "fundamentals")))
    product = float(np.mean(_check(products, "products")))
    if not (source_amplitude > 0 and fundamental > 0):
        raise FitError("a tone's amplitude is not positive")
    if not product > 0:
        raise FitError("the third-order products are zero, so the intercept is undefined")
    return source_dbm(source_amplitude) + 10 * math.log10(fundamental / product)


def two_tone_amplitudes(p, source_amplitude, tones):
    """Output amplitudes of the fundamentals and of the products at 2 f1 - f2 and 2 f2 - f1.

    Each tone's gate amplitude meets the cubic of the first transconductance,
    and each product leaves through the tanks at its own frequency. Small
    signal: the fundamentals' own compression is left out.
    """
    low, high = tones
    gate = [abs(gate_transfer(p, f)) * source_amplitude for f in tones]

    def onward(f):
        return p["gm"] * abs(interstage(p, f) * loaded_output(p, f))

    fundamentals = np.array([gate[0] * onward(low), gate[1] * onward(high)])
    cubic = 0.75 * abs(p["a3"]) * gate[0] * gate[1]
    products = np.array([cubic * gate[0] * onward(2 * low - high), cubic * gate[1] * onward(2 * high - low)])
    return fundamentals, products


def two_tone_iip3_dbm(p, tones):
    """IIP3 that a two-tone run with these tones reads from the model, from its equations."""
    amplitude = 1e-3
    return intercept_dbm(amplitude, *two_tone_amplitudes(p, amplitude, tones))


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
    """eni, inm and ino from F - 1, by non-negative least squares on the relative error.

    The bench's mixer load resistor adds its own thermal noise at the
    corner's temperature, which the model's bench adds again, so it is taken
    out first. The three sources reach the output through different parts
    of the model, so together they follow the shape of F - 1 over the band.
    """
    frequency = _frequency(frequency)
    excess = _check(excess, "noise", frequency.shape).astype(float)
    if np.any(excess <= 0):
        raise FitError("F - 1 is not positive")
    if not load_kelvin > 0:
        raise FitError("the load temperature must be positive")
    shapes = noise_shapes(p, frequency)
    added = excess - shapes[:, 2] * 4 * BOLTZMANN * load_kelvin / LOAD_OHM
    if np.any(added <= 0):
        raise FitError("the mixer load alone makes more noise than the amplifier")

    # Scale each column to order one, because the densities differ by about 1e3.
    scale = shapes.max(axis=0)
    weighted = shapes / scale / excess[:, None]
    densities, _ = nnls(weighted, added / excess)
    densities = densities / scale
    if not np.any(densities > 0):
        raise FitError("no noise source is left in the fit")
    return dict(zip(NOISE_PARAMETERS, (float(value) for value in densities)))


def fit_third_order(iip3_dbm, p, tones):
    """a3 that gives the two-tone IIP3 read from the transistors with the same tones.

    The products scale with a3 and the fundamentals do not, so the intercept
    falls by 10 dB for each decade of a3, and a3 follows from the model's
    intercept at a3 = -1.
    """
    if not math.isfinite(iip3_dbm):
        raise FitError("the IIP3 is not finite")
    unit = two_tone_iip3_dbm(dict(p, a3=-1.0), tones)
    return {"a3": -(10 ** ((unit - iip3_dbm) / 10))}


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
    p.update(fit_third_order(data["two_tone"]["iip3_dbm"], p, data["two_tone"]["tones"]))
    return p
