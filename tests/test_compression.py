"""Tone amplitude and compression point tests."""

import math

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.optimize import brentq

from haclna import rf
from haclna.spiceio import read_table

FREQUENCY = 5.7e9
PERIOD = 1 / FREQUENCY

# Drive of tanh_steps.sp
DWELL = 8 * PERIOD
STEPS = 64


def dbm(amplitude):
    """Power of a peak voltage into 50 Ohm."""
    return 10 * math.log10(amplitude**2 / (2 * 50) / 1e-3)


def tanh_fundamental(amplitude):
    """Fundamental of tanh(a sin t) from its Fourier integral."""
    integral, _ = quad(lambda t: math.tanh(amplitude * math.sin(t)) * math.sin(t), 0, math.pi, epsabs=1e-14, epsrel=1e-13)
    return 2 / math.pi * integral


def test_tanh_reference_point():
    # The input 1 dB point of tanh is 0.71270 V peak (7.0581 dBm into 50 Ohm).
    amplitude = brentq(lambda a: tanh_fundamental(a) / a - 10 ** (-1 / 20), 0.1, 2.0, xtol=1e-12)
    assert amplitude == pytest.approx(0.712697, abs=1e-5)
    assert dbm(amplitude) == pytest.approx(7.0581, abs=1e-3)


def test_tanh_stage_gives_its_compression_point(ngspice):
    folder = ngspice("tanh_steps.sp")
    table = read_table(folder / "tanh.txt", ["time", "v(x)", "v(y)"])
    time, drive, output = table["time"], table["v(x)"], table["v(y)"]

    # Measure the last six whole periods of every step
    pin_dbm = []
    gain_db = []
    for step in range(STEPS):
        start = step * DWELL + 1.5 * PERIOD
        stop = (step + 1) * DWELL - 0.5 * PERIOD
        drive_amplitude = rf.tone_amplitude(time, drive, FREQUENCY, start, stop)
        output_amplitude = rf.tone_amplitude(time, output, FREQUENCY, start, stop)
        pin_dbm.append(dbm(drive_amplitude))
        gain_db.append(20 * math.log10(output_amplitude / drive_amplitude))

    # Check the drive levels against the deck
    expected_dbm = [dbm(10 ** ((-30 + 0.5 * step) / 20)) for step in range(STEPS)]
    assert pin_dbm == pytest.approx(expected_dbm, abs=1e-3)

    # Compare with the quad reference of 7.0581 dBm
    p1db = rf.p1db_dbm(pin_dbm, gain_db)
    assert p1db == pytest.approx(7.0581, abs=0.1)
    assert rf.p1db_dbm(pin_dbm[::-1], gain_db[::-1]) == p1db


def uneven_time(stop, mean_step, seed):
    """Sample times with random steps, as a simulator writes them."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.2, 1.8, int(2 * stop / mean_step)) * mean_step
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def test_tone_amplitude_ignores_dc_and_harmonics():
    time = uneven_time(20 * PERIOD, PERIOD / 30, seed=1)
    phase = 2 * np.pi * FREQUENCY * time
    value = 0.25 + 0.7 * np.sin(phase + 0.3) + 0.2 * np.cos(3 * phase) + 0.05 * np.sin(2 * phase)
    amplitude = rf.tone_amplitude(time, value, FREQUENCY, 3.3 * PERIOD, 17.9 * PERIOD)
    assert amplitude == pytest.approx(0.7, rel=1e-4)


def test_tone_amplitude_reads_only_its_window():
    time = uneven_time(20 * PERIOD, PERIOD / 30, seed=2)
    value = np.where(time < 10 * PERIOD, 0.1, 0.4) * np.sin(2 * np.pi * FREQUENCY * time)
    assert rf.tone_amplitude(time, value, FREQUENCY, 1 * PERIOD, 9.5 * PERIOD) == pytest.approx(0.1, rel=1e-4)
    assert rf.tone_amplitude(time, value, FREQUENCY, 10.5 * PERIOD, 19 * PERIOD) == pytest.approx(0.4, rel=1e-4)


def test_tone_amplitude_rejects_a_bad_window():
    time = uneven_time(20 * PERIOD, PERIOD / 30, seed=3)
    value = np.sin(2 * np.pi * FREQUENCY * time)
    with pytest.raises(ValueError, match="less than one period"):
        rf.tone_amplitude(time, value, FREQUENCY, 2 * PERIOD, 2.9 * PERIOD)
    with pytest.raises(ValueError, match="not before"):
        rf.tone_amplitude(time, value, FREQUENCY, 9 * PERIOD, 2 * PERIOD)
    with pytest.raises(ValueError, match="outside"):
        rf.tone_amplitude(time, value, FREQUENCY, 15 * PERIOD, 25 * PERIOD)
    sparse = uneven_time(20 * PERIOD, PERIOD / 5, seed=4)
    with pytest.raises(ValueError, match="samples"):
        rf.tone_amplitude(sparse, np.sin(2 * np.pi * FREQUENCY * sparse), FREQUENCY, 2 * PERIOD, 12 * PERIOD)


def test_p1db_interpolates_where_gain_falls_1_db():
    pin_dbm = np.arange(-30.0, -9.0, 1.0)
    gain_db = 12.0 - np.clip(pin_dbm + 20.0, 0.0, None) * 0.3
    # 1 dB down is 3.33 dB past the knee at -20 dBm
    assert rf.p1db_dbm(pin_dbm, gain_db) == pytest.approx(-50 / 3, abs=1e-9)

    # Take any order of steps
    order = np.random.default_rng(5).permutation(pin_dbm.size)
    assert rf.p1db_dbm(pin_dbm[order], gain_db[order]) == pytest.approx(-50 / 3, abs=1e-9)
    assert rf.p1db_dbm(pin_dbm[::-1], gain_db[::-1]) == pytest.approx(-50 / 3, abs=1e-9)


def test_p1db_skips_gain_expansion():
    pin_dbm = np.arange(-30.0, -9.0, 1.0)
    gain_db = np.full(pin_dbm.size, 12.0)
    gain_db[10:14] = [12.5, 13.2, 13.5, 12.4]
    gain_db[14:] = 12.4 - 0.5 * np.arange(1, pin_dbm.size - 13)
    # Expand by up to 1.5 dB at -18 dBm, then fall to 0.6 dB down at -15 dBm and 1.1 dB down at -14 dBm
    assert rf.p1db_dbm(pin_dbm, gain_db) == pytest.approx(-15.0 + 0.4 / 0.5, abs=1e-9)


def test_p1db_fails_without_compression():
    pin_dbm = np.arange(-30.0, -9.0, 1.0)
    with pytest.raises(ValueError, match="never falls"):
        rf.p1db_dbm(pin_dbm, 12.0 - 0.04 * (pin_dbm + 30.0))
    with pytest.raises(ValueError, match="never falls"):
        rf.p1db_dbm(pin_dbm, 12.0 + 0.2 * np.clip(pin_dbm + 20.0, 0.0, None))
    with pytest.raises(ValueError, match="small-signal"):
        rf.p1db_dbm(pin_dbm, np.where(pin_dbm < -28.5, 12.0, 10.0))
    with pytest.raises(ValueError):
        rf.p1db_dbm([-30.0, -29.0], [12.0, 10.0])


def test_p1db_against_a_reference_gain():
    pin_dbm = np.arange(-26.0, -6.0, 2.0)
    gain_db = 20.0 - np.clip(pin_dbm + 18.0, 0.0, None) * 0.25

    # 1 dB under a 20.5 dB reference is 2 dB past the knee, not 4 dB
    assert rf.p1db_dbm(pin_dbm, gain_db, reference_db=20.5) == pytest.approx(-16.0, abs=1e-9)
    assert rf.p1db_dbm(pin_dbm, gain_db) == pytest.approx(-14.0, abs=1e-9)
    with pytest.raises(ValueError, match="not finite"):
        rf.p1db_dbm(pin_dbm, gain_db, reference_db=float("nan"))


def test_p1db_deck_reading(tmp_path):
    from haclna.post import p1db as compression

    # write the tone as benches/p1db.sp drives it, with a gain that falls 0.5 dB a step after step 3
    small_dbm, levels = compression.step_levels("low")
    periods = compression.SETTLE_PERIODS + compression.STEPS * compression.DWELL_PERIODS
    time = np.arange(periods * 40 + 4) / (40 * FREQUENCY)
    step = np.floor((time * FREQUENCY - compression.SETTLE_PERIODS) / compression.DWELL_PERIODS).astype(int)
    level = np.where(step < 0, small_dbm, levels[np.clip(step, 0, compression.STEPS - 1)])
    gain = 18.0 - 0.5 * np.clip(step - 3, 0, None)
    source = np.sqrt(400 * 10 ** ((level - 30) / 10)) * np.sin(2 * np.pi * FREQUENCY * time)
    rows = ["time v(src) v(rfout)"] + [f"{t:.12e} {s:.12e} {s / 2 * 10 ** (g / 20):.12e}" for t, s, g in zip(time, source, gain)]
    (tmp_path / "tone.txt").write_text("\n".join(rows) + "\n")
    small_db, pin, gain_db = compression.read_steps(tmp_path / "tone.txt")
    assert small_db == pytest.approx(18.0, abs=1e-3)
    assert pin == pytest.approx(levels, abs=1e-3)
    assert gain_db == pytest.approx(18.0 - 0.5 * np.clip(np.arange(compression.STEPS) - 3, 0, None), abs=1e-3)

    # a deck whose levels differ from the script's is refused
    with pytest.raises(Exception, match="not the one"):
        compression.read_steps(tmp_path / "tone.txt", "high")

    # a short transient is refused
    (tmp_path / "short.txt").write_text("\n".join(rows[: len(rows) // 2]) + "\n")
    with pytest.raises(Exception, match="short of"):
        compression.read_steps(tmp_path / "short.txt")

    # the ac must be one point at the tone's frequency
    (tmp_path / "ac.txt").write_text(f"frequency h_re h_im\n{FREQUENCY:.12e} 0 4\n")
    assert compression.read_ac_gain(tmp_path / "ac.txt") == pytest.approx(20 * math.log10(8), abs=1e-9)
    (tmp_path / "ac.txt").write_text("frequency h_re h_im\n5.6e9 0 4\n")
    with pytest.raises(Exception, match="one point"):
        compression.read_ac_gain(tmp_path / "ac.txt")
