"""Model equations, fit and figures."""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from haclna.model import bench, decks
from haclna.model.fit import (
    RANGE_PARAMETERS,
    FitError,
    fit_input,
    fit_noise,
    fit_output,
    fit_third_order,
    gate_transfer,
    iip3_amplitude,
    iip3_dbm,
    input_impedance,
    noise_factor_excess,
    output_admittance,
    voltage_gain,
)
from haclna.spiceio import SimulatorOutputError

ROOT = Path(__file__).resolve().parents[1]
KELVIN = 300.15  # ngspice's default 27 C
TOP_DBM = -14.5

# a card near the amplifier's own, with the two ranges unlike each other
CARD = {
    "rin_hi": 48.0, "lin_hi": 1.2e-9, "cin_hi": 0.45e-12, "gm_hi": 0.08, "fm_hi": 5.8e9, "qm_hi": 2.5,
    "ro_hi": 400.0, "lo_hi": 2.2e-9, "co_hi": 0.15e-12, "a3_hi": -170.0, "ino_hi": 4e-23,
    "rin_lo": 52.0, "lin_lo": 1.1e-9, "cin_lo": 0.5e-12, "gm_lo": 0.04, "fm_lo": 5.6e9, "qm_lo": 2.0,
    "ro_lo": 380.0, "lo_lo": 2.1e-9, "co_lo": 0.16e-12, "a3_lo": -55.0, "ino_lo": 2e-23,
    "idd": 9e-3,
}


def range_of(card, suffix):
    return {key: card[f"{key}_{suffix}"] for key in RANGE_PARAMETERS}


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    if shutil.which("openvaf") is None or shutil.which("ngspice") is None:
        pytest.fail("openvaf and ngspice are needed to test the model")
    target = tmp_path_factory.mktemp("osdi") / "haclna.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "haclna.va"), "-o", str(target)], check=True, capture_output=True)
    return target


@pytest.fixture(scope="module")
def simulated(osdi, tmp_path_factory):
    folder = tmp_path_factory.mktemp("roundtrip")
    print("simulating the model with a known card")
    return bench.simulate(folder, "model", decks.model_device(osdi, CARD), 1.2, bench.MODEL_OPTIONS)


# ---- the fit gives back the card it was simulated with ----

def test_fit_gives_back_the_linear_parameters(simulated):
    got = bench.fit(simulated, KELVIN)
    for suffix in ("hi", "lo"):
        for key in ("rin", "lin", "cin", "gm", "fm", "qm", "ro", "lo", "co", "ino"):
            name = f"{key}_{suffix}"
            assert got[name] == pytest.approx(CARD[name], rel=1e-3), name
    assert got["idd"] == pytest.approx(CARD["idd"], rel=1e-6)


def test_fit_gives_back_the_third_order_terms(simulated):
    # the steps read a little short of settled, so a3 comes back within a few per mille
    got = bench.fit(simulated, KELVIN)
    for suffix in ("hi", "lo"):
        assert got[f"a3_{suffix}"] == pytest.approx(CARD[f"a3_{suffix}"], rel=0.02)


def test_stepped_tone_rises_for_a_stage_that_compresses_late(osdi, tmp_path):
    # a tenth of the low range's a3 compresses by 1 dB only 10 dB higher
    card = dict(CARD, a3_lo=CARD["a3_lo"] / 10)
    tone = bench.stepped_tone(tmp_path, "tone_low", decks.model_device(osdi, card), 1.2, True, TOP_DBM, bench.MODEL_OPTIONS)
    assert (tmp_path / "tone_low_up8db").is_dir()
    got = fit_third_order(tone["tone_source"], tone["tone_output"], range_of(card, "lo"), 5.7e9)
    assert got["a3"] == pytest.approx(card["a3_lo"], rel=0.02)


def test_first_top_follows_the_gain():
    # 4 dBm less 21.6 dB, plus 5 dB, to the nearest half dB; 6 dB less gain starts 6 dB higher
    assert bench.first_top_dbm(21.6, True) == -12.5
    assert bench.first_top_dbm(15.6, True) == -6.5
    assert bench.first_top_dbm(27.7, False) == -16.5


def test_model_gain_matches_its_equations(simulated):
    for suffix in ("hi", "lo"):
        p = range_of(CARD, suffix)
        measured = simulated[suffix]
        expected = 20 * np.log10(np.abs(voltage_gain(p, measured["frequency"])))
        assert 20 * np.log10(np.abs(measured["gain"])) == pytest.approx(expected, abs=1e-3)


def test_ranges_are_not_swapped(simulated):
    high = bench.gain_at(simulated["hi"], 5.7e9)
    low = bench.gain_at(simulated["lo"], 5.7e9)
    assert high - low > 3


# ---- third-order intercept ----

def test_iip3_amplitude_of_a_cubic():
    # y = 2 x - 0.5 x^3: A = sqrt(4 * 2 / (3 * 0.5)) = 2.3094
    assert iip3_amplitude(2.0, -0.5) == pytest.approx(2.309401, rel=1e-6)
    with pytest.raises(FitError):
        iip3_amplitude(2.0, 0.0)


def test_iip3_amplitude_from_two_tones_of_a_cubic():
    # Two tones of amplitude a through y = a1 x + a3 x^3: each fundamental is
    # a1 a + 9/4 a3 a^3 and each product 3/4 a3 a^3, and the two meet at the formula.
    a1, a3, a = 3.0, -0.8, 0.01
    time = np.arange(4000) / 4000.0
    x = a * (np.cos(2 * np.pi * 97 * time) + np.cos(2 * np.pi * 103 * time))
    y = a1 * x + a3 * x**3
    spectrum = np.abs(np.fft.rfft(y)) * 2 / time.size
    fundamental, product = spectrum[97], spectrum[91]
    intercept = a * math.sqrt(fundamental / product)
    assert intercept == pytest.approx(iip3_amplitude(a1, a3), rel=1e-3)


def test_model_iip3_from_two_tones_meets_the_formula(osdi, tmp_path):
    # a pure third-order stage: low-Q tanks, so every tone sees the same gain
    card = dict(CARD, qm_lo=0.5, a3_lo=-40.0)
    expected = iip3_dbm(range_of(card, "lo"), 5.7e9)
    amplitude = decks.amplitude_of_dbm(expected - 30)
    where = decks.run(tmp_path, "two_tone", decks.two_tone_deck(decks.model_device(osdi, card), 1.2, amplitude, bench.MODEL_OPTIONS))
    assert decks.read_two_tone(where, amplitude) == pytest.approx(expected, abs=0.1)


def test_model_iip3_moves_with_a3(osdi, tmp_path):
    # four times a3 lowers the intercept by 6 dB
    results = []
    for a3 in (-10.0, -40.0):
        card = dict(CARD, qm_lo=0.5, a3_lo=a3)
        amplitude = decks.amplitude_of_dbm(iip3_dbm(range_of(card, "lo"), 5.7e9) - 30)
        where = decks.run(tmp_path, f"two_tone_{-a3:g}", decks.two_tone_deck(decks.model_device(osdi, card), 1.2, amplitude, bench.MODEL_OPTIONS))
        results.append(decks.read_two_tone(where, amplitude))
    assert results[0] - results[1] == pytest.approx(6.02, abs=0.1)


# ---- fits on known data ----

def test_fit_input_of_a_series_circuit():
    frequency = np.linspace(5.6e9, 5.8e9, 5)
    p = {"rin": 47.0, "lin": 1.5e-9, "cin": 0.5e-12}
    got = fit_input(frequency, input_impedance(p, frequency))
    for key in p:
        assert got[key] == pytest.approx(p[key], rel=1e-9)


def test_fit_output_of_a_parallel_tank():
    frequency = np.linspace(4.7e9, 6.7e9, 41)
    p = {"ro": 350.0, "lo": 2.0e-9, "co": 0.2e-12}
    got = fit_output(frequency, 1 / output_admittance(p, frequency))
    for key in p:
        assert got[key] == pytest.approx(p[key], rel=1e-9)


def test_fit_input_refuses_a_falling_reactance():
    frequency = np.linspace(5.6e9, 5.8e9, 5)
    with pytest.raises(FitError):
        fit_input(frequency, 50 - 1j * frequency / 1e8)


def third_order_steps(a3, p, order):
    source = np.array([decks.amplitude_of_dbm(dbm) for dbm in decks.tone_levels_dbm(TOP_DBM)])[order]
    gate = abs(gate_transfer(p, 5.7e9)) * source
    output = 7.0 * (gate + 0.75 * a3 * gate**3)
    return source, output


def compressing_a3(p):
    # compresses by 1 dB between the third and fourth steps
    top = decks.amplitude_of_dbm(decks.tone_levels_dbm(TOP_DBM)[3]) * abs(gate_transfer(p, 5.7e9))
    return -0.15 / (0.75 * top**2)


@pytest.mark.parametrize("order", [[0, 1, 2, 3, 4], [4, 2, 0, 3, 1]])
def test_fit_third_order_in_either_order(order):
    p = range_of(CARD, "lo")
    a3 = compressing_a3(p)
    source, output = third_order_steps(a3, p, order)
    assert fit_third_order(source, output, p, 5.7e9)["a3"] == pytest.approx(a3, rel=1e-9)


def test_fit_third_order_reads_a_point_below_the_second_step():
    p = range_of(CARD, "lo")
    second = decks.amplitude_of_dbm(decks.tone_levels_dbm(TOP_DBM)[1]) * abs(gate_transfer(p, 5.7e9))
    a3 = -0.15 / (0.75 * second**2)
    source, output = third_order_steps(a3, p, [0, 1, 2])
    assert fit_third_order(source, output, p, 5.7e9)["a3"] == pytest.approx(a3, rel=1e-9)


def test_fit_third_order_sets_the_compression_point():
    # a stage that expands, then compresses by 1 dB at a source amplitude of 0.1 V
    p = range_of(CARD, "lo")
    source = np.array([0.001, 0.05, 0.08, 0.1, 0.12, 0.15])
    ratio = np.interp(source, [0, 0.04, 0.1, 1], [1, 1.03, 10 ** (-1 / 20), 0.5])
    a3 = fit_third_order(source, 3.0 * source * ratio, p, 5.7e9)["a3"]
    gate = 0.1 * abs(gate_transfer(p, 5.7e9))
    assert 1 + 0.75 * a3 * gate**2 == pytest.approx(10 ** (-1 / 20), rel=1e-3)


def test_fit_third_order_refuses_expansion():
    p = range_of(CARD, "lo")
    source, output = third_order_steps(-compressing_a3(p), p, [0, 1, 2, 3, 4])
    with pytest.raises(FitError):
        fit_third_order(source, output, p, 5.7e9)


def test_fit_third_order_reads_a_stage_short_of_its_compression_point():
    # a cubic that the top step compresses by about 0.6 dB
    p = range_of(CARD, "lo")
    a3 = compressing_a3(p) / 4
    source, output = third_order_steps(a3, p, [0, 1, 2, 3, 4])
    assert -20 * np.log10((output[-1] / source[-1]) / (output[0] / source[0])) < 1
    assert fit_third_order(source, output, p, 5.7e9)["a3"] == pytest.approx(a3, rel=1e-9)


def test_fit_third_order_refuses_a_linear_stage():
    p = range_of(CARD, "lo")
    source, output = third_order_steps(0.0, p, [0, 1, 2, 3, 4])
    with pytest.raises(FitError):
        fit_third_order(source, output, p, 5.7e9)


def test_fit_noise_takes_out_the_load():
    p = range_of(CARD, "hi")
    frequency = np.linspace(5.6e9, 5.8e9, 21)
    load = 4 * 1.380649e-23 * 400.0 / 1e3
    excess = noise_factor_excess(p, frequency, ino=3e-23 + load)
    assert fit_noise(frequency, excess, p, 400.0)["ino"] == pytest.approx(3e-23, rel=1e-9)


def test_fit_refuses_a_value_that_is_not_finite():
    frequency = np.linspace(5.6e9, 5.8e9, 5)
    zin = np.full(5, 50 + 0j)
    zin[2] = np.nan
    with pytest.raises(FitError):
        fit_input(frequency, zin)


# ---- truncated or garbled simulator output ----

def test_whole_sweep_reads(tmp_path):
    write_sweeps(tmp_path)
    data = decks.read_ac(tmp_path, "high")
    assert data["zin"][0] == pytest.approx(50.0)
    assert abs(data["gain"][0]) == pytest.approx(10.0)


def test_truncated_sweep_fails(tmp_path):
    source = tmp_path / "cut"
    write_sweeps(source)
    lines = (source / "forward_high.txt").read_text().splitlines(keepends=True)
    (source / "forward_high.txt").write_text("".join(lines[:-3]))
    with pytest.raises(SimulatorOutputError):
        decks.read_ac(source, "high")


def test_garbled_sweep_fails(tmp_path):
    source = tmp_path / "garbled"
    write_sweeps(source)
    text = (source / "output_low.txt").read_text().replace("e+09", "e+O9", 1)
    (source / "output_low.txt").write_text(text)
    with pytest.raises(SimulatorOutputError):
        decks.read_ac(source, "low")


def test_truncated_tone_fails(tmp_path):
    source = tmp_path / "tone"
    source.mkdir()
    time = np.arange(0, decks.step_times(3)[-1][1], 1 / (40 * decks.TONE_HZ))
    table = np.column_stack([time, np.sin(2 * np.pi * decks.TONE_HZ * time), np.sin(2 * np.pi * decks.TONE_HZ * time)])
    np.savetxt(source / "tone.txt", table, header="time v(src) v(rfout)", comments="")
    with pytest.raises(decks.SimulationError):
        decks.read_tone(source, TOP_DBM)


def test_missing_supply_current_fails(tmp_path):
    (tmp_path / "ngspice.log").write_text("Doing analysis at TEMP = 27\n")
    with pytest.raises(decks.SimulationError):
        decks.read_supply_current(tmp_path)


def write_sweeps(folder):
    folder.mkdir(parents=True, exist_ok=True)
    start, stop, points = decks.SWEEP
    frequency = np.linspace(start, stop, points)
    for name in ("high", "low"):
        forward = np.column_stack([frequency, np.full(points, 0.5), np.zeros(points), np.full(points, 5.0), np.zeros(points)])
        np.savetxt(folder / f"forward_{name}.txt", forward, header="frequency rin_re rin_im out_re out_im", comments="")
        output = np.column_stack([frequency, np.full(points, 200.0), np.zeros(points)])
        np.savetxt(folder / f"output_{name}.txt", output, header="frequency z_re z_im", comments="")
