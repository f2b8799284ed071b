"""RF figures from simulator output."""

import math

import numpy as np
import skrf
from scipy.constants import k as BOLTZMANN
from scipy.interpolate import CubicSpline

POINTS_PER_PERIOD = 64
MIN_SAMPLES_PER_PERIOD = 8


def _finite_array(values, name):
    array = np.asarray(values, dtype=float)
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def noise_figure_db(inoise, source_ohm=50.0, temp_k=290.0):
    """Noise figure in dB from the input-referred noise of ngspice's .noise.

    inoise is inoise_spectrum in V/sqrt(Hz), referred to the open-circuit
    voltage of a noiseless source resistor of source_ohm.
    """
    inoise = _finite_array(inoise, "inoise")
    if np.any(inoise < 0):
        raise ValueError("inoise is negative")
    if not (source_ohm > 0 and temp_k > 0):
        raise ValueError("source resistance and temperature must be positive")
    factor = 1.0 + inoise**2 / (4.0 * BOLTZMANN * temp_k * source_ohm)
    return 10.0 * np.log10(factor)


def rollett_k(frequency_hz, s):
    """Rollett k of a two-port at each frequency, s of shape (N, 2, 2)."""
    frequency_hz = _finite_array(frequency_hz, "frequency")
    s = np.asarray(s, dtype=complex)
    if frequency_hz.ndim != 1 or s.shape != (frequency_hz.size, 2, 2):
        raise ValueError(f"s has shape {s.shape}, ({frequency_hz.size}, 2, 2) expected")
    if not np.all(np.isfinite(s)):
        raise ValueError("s holds a value that is not finite")
    if np.any(frequency_hz <= 0) or np.any(np.diff(frequency_hz) <= 0):
        raise ValueError("frequencies must be positive and rising")

    # Refuse a unilateral point because k has no finite value there.
    if np.any(s[:, 0, 1] * s[:, 1, 0] == 0):
        raise ValueError("S12 S21 is zero, so k is undefined")

    frequency = skrf.Frequency.from_f(frequency_hz, unit="Hz")
    network = skrf.Network(frequency=frequency, s=s, z0=50.0)
    return np.asarray(network.stability, dtype=float)


def tone_amplitude(time, value, frequency, start, stop):
    """Peak amplitude of one tone in a transient sampled at uneven steps.

    The last whole number of periods before stop that fits in [start, stop]
    is resampled on a uniform grid by a cubic spline and correlated with the
    tone, so harmonics and DC do not leak into the result.
    """
    time = _finite_array(time, "time")
    value = _finite_array(value, "value")
    if time.ndim != 1 or value.shape != time.shape:
        raise ValueError("time and value must be 1-D and of equal length")
    if not (frequency > 0 and math.isfinite(frequency)):
        raise ValueError("frequency must be positive")
    if not (start < stop):
        raise ValueError(f"window start {start} is not before stop {stop}")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start}..{stop} lies outside the transient {time[0]}..{time[-1]}")
    if np.any(np.diff(time) < 0):
        raise ValueError("time runs backwards")

    # Drop repeated time points, which rounding in the output file can make
    keep = np.append(np.diff(time) > 0, True)
    time = time[keep]
    value = value[keep]

    # Place the window on whole periods
    periods = math.floor((stop - start) * frequency * (1 + 1e-12))
    if periods < 1:
        raise ValueError(f"window of {stop - start:g} s holds less than one period")
    first = stop - periods / frequency
    inside = np.count_nonzero((time >= first) & (time <= stop))
    if inside < MIN_SAMPLES_PER_PERIOD * periods:
        raise ValueError(f"{inside} samples in {periods} periods, at least {MIN_SAMPLES_PER_PERIOD} a period needed")

    # Resample around the window only
    low = max(np.searchsorted(time, first, side="right") - 2, 0)
    high = min(np.searchsorted(time, stop, side="left") + 2, time.size)
    spline = CubicSpline(time[low:high], value[low:high])
    count = periods * POINTS_PER_PERIOD
    grid = first + (np.arange(count) + 0.5) * (periods / frequency) / count

    # Correlate with the tone
    phasor = np.sum(spline(grid) * np.exp(-2j * np.pi * frequency * grid))
    return float(2.0 * abs(phasor) / count)


def tone_gain(time, source, output, frequency, start, stop):
    """Source amplitude and gain in dB of one tone over a window.

    source is the open-circuit voltage of a matched source, so the gain is
    the output over half of it, as the benches define gain.
    """
    drive = tone_amplitude(time, source, frequency, start, stop)
    response = tone_amplitude(time, output, frequency, start, stop)
    if not (drive > 0 and response > 0):
        raise ValueError(f"no tone in the window {start:.4g}..{stop:.4g} s")
    return drive, 20 * math.log10(response / (drive / 2))


def p1db_dbm(pin_dbm, gain_db, small_signal_points=3, reference_db=None):
    """Input 1 dB compression point from a stepped input power.

    The small-signal gain is reference_db where given (a settled figure such
    as an .ac gain at the tone's frequency), else the mean over the lowest
    small_signal_points steps. The point is interpolated linearly between the
    two steps where the gain first falls 1 dB below it. Gain expansion is
    never taken as compression.
    """
    pin_dbm = _finite_array(pin_dbm, "pin_dbm")
    gain_db = _finite_array(gain_db, "gain_db")
    if pin_dbm.ndim != 1 or gain_db.shape != pin_dbm.shape:
        raise ValueError("pin_dbm and gain_db must be 1-D and of equal length")
    if reference_db is None:
        if int(small_signal_points) != small_signal_points or small_signal_points < 1:
            raise ValueError("small_signal_points must be a positive whole number")
        small_signal_points = int(small_signal_points)
    else:
        reference_db = float(reference_db)
        if not math.isfinite(reference_db):
            raise ValueError("reference_db is not finite")

        # The reference stands in for the small-signal steps, but a step must lie below the point
        small_signal_points = 1
    if pin_dbm.size < small_signal_points + 1:
        raise ValueError(f"{pin_dbm.size} steps, at least {small_signal_points + 1} needed")

    # Sort by input power
    order = np.argsort(pin_dbm, kind="stable")
    pin_dbm = pin_dbm[order]
    gain_db = gain_db[order]
    if np.any(np.diff(pin_dbm) == 0):
        raise ValueError("two steps have the same input power")

    # Find the first step compressed by 1 dB
    if reference_db is None:
        reference_db = np.mean(gain_db[:small_signal_points])
    compression = reference_db - gain_db
    beyond = np.flatnonzero(compression >= 1.0)
    if beyond.size == 0:
        raise ValueError(f"gain never falls by 1 dB (at most {compression.max():.3f} dB) up to {pin_dbm[-1]:g} dBm")
    index = beyond[0]
    if index < small_signal_points:
        raise ValueError("gain is already compressed by 1 dB within the small-signal steps")

    # Interpolate between the steps on either side
    below = compression[index - 1]
    share = (1.0 - below) / (compression[index] - below)
    return float(pin_dbm[index - 1] + share * (pin_dbm[index] - pin_dbm[index - 1]))
