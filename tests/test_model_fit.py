"""Model equations, fit and figures."""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from haclna.model import bench, decks
from haclna.model.fit import (
    NOISE_PARAMETERS,
    RANGE_PARAMETERS,
    FitError,
    fit_input,
    fit_noise,
    fit_output,
    fit_third_order,
    iip3_amplitude,
    input_impedance,
    noise_factor_excess,
    noise_shapes,
    output_admittance,
    source_dbm,
    two_tone_iip3_dbm,
    voltage_gain,
)
from haclna.spiceio import SimulatorOutputError

ROOT = Path(__file__).resolve().parents[1]
KELVIN = 300.15  # ngspice's default 27 C
FAST = decks.TRANSISTOR_TWO_TONE
SUFFIXES = tuple(selected.suffix for selected in decks.RANGES)
LOW = decks.range_named("low")

# a card near the amplifier's own, with the three ranges unlike each other
CARD = {
    "rin_hi": 48.0, "lin_hi": 1.2e-9, "cin_hi": 0.45e-12, "gm_hi": 0.08, "fm_hi": 5.8e9, "qm_hi": 2.5,
    "ro_hi": 400.0, "lo_hi": 2.2e-9, "co_hi": 0.15e-12, "a3_hi": -170.0,
    "eni_hi": 3e-19, "inm_hi": 1e-21, "ino_hi": 4e-22,
    "rin_lo": 52.0, "lin_lo": 1.1e-9, "cin_lo": 0.5e-12, "gm_lo": 0.04, "fm_lo": 5.6e9, "qm_lo": 2.0,
    "ro_lo": 380.0, "lo_lo": 2.1e-9, "co_lo": 0.16e-12, "a3_lo": -55.0,
    "eni_lo": 1e-19, "inm_lo": 2e-21, "ino_lo": 2e-22,
    "rin_lw": 55.0, "lin_lw": 1.0e-9, "cin_lw": 0.55e-12, "gm_lw": 0.02, "fm_lw": 5.5e9, "qm_lw": 3.0,
    "ro_lw": 360.0, "lo_lw": 2.3e-9, "co_lw": 0.12e-12, "a3_lw": -30.0,
    "eni_lw": 2e-19, "inm_lw": 4e-21, "ino_lw": 1e-22,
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


def fast_amplitudes(card):
    # 30 dB under each range's intercept
    return {
        suffix: decks.amplitude_of_dbm(two_tone_iip3_dbm(range_of(card, suffix), FAST.tones) - 30)
        for suffix in SUFFIXES
    }


@pytest.fixture(scope="module")
def simulated(osdi, tmp_path_factory):
    folder = tmp_path_factory.mktemp("roundtrip")
    print("simulating the model with a known card")
    device = decks.model_device(osdi, CARD)
    return bench.simulate(folder, "model", device, 1.2, bench.MODEL_OPTIONS, fast_amplitudes(CARD), FAST)


# ---- the fit gives back the card it was simulated with ----

def test_fit_gives_back_the_linear_parameters(simulated):
    got = bench.fit(simulated, KELVIN)
    for suffix in SUFFIXES:
        for key in ("rin", "lin", "cin", "gm", "fm", "qm", "ro", "lo", "co"):
            name = f"{key}_{suffix}"
            assert got[name] == pytest.approx(CARD[name], rel=1e-3), name
    assert got["idd"] == pytest.approx(CARD["idd"], rel=1e-6)


def test_fit_gives_back_the_noise_sources(simulated):
    got = bench.fit(simulated, KELVIN)
    for suffix in SUFFIXES:
        for key in NOISE_PARAMETERS:
            name = f"{key}_{suffix}"
            assert got[name] == pytest.approx(CARD[name], rel=1e-3), name


def test_fit_gives_back_the_third_order_terms(simulated):
    # the two-tone of the model reads within 0.01 dB of its equations, 0.25 % in a3
    got = bench.fit(simulated, KELVIN)
    for suffix in SUFFIXES:
        assert got[f"a3_{suffix}"] == pytest.approx(CARD[f"a3_{suffix}"], rel=0.01)


def test_model_noise_matches_its_equations(simulated):
    for suffix in SUFFIXES:
        p = range_of(CARD, suffix)
        frequency = simulated[suffix]["noise_frequency"]
        load = noise_shapes(p, frequency)[:, 2] * 4 * 1.380649e-23 * KELVIN / 1e3
        expected = noise_factor_excess(p, frequency) + load
        assert simulated[suffix]["noise_excess"] == pytest.approx(expected, rel=1e-4)


def test_model_gain_matches_its_equations(simulated):
    for suffix in SUFFIXES:
        p = range_of(CARD, suffix)
        measured = simulated[suffix]
        expected = 20 * np.log10(np.abs(voltage_gain(p, measured["frequency"])))
        assert 20 * np.log10(np.abs(measured["gain"])) == pytest.approx(expected, abs=1e-3)


def test_ranges_are_not_swapped(simulated):
    high = bench.gain_at(simulated["hi"], 5.7e9)
    low = bench.gain_at(simulated["lo"], 5.7e9)
    lowest = bench.gain_at(simulated["lw"], 5.7e9)
    assert high - low > 3
    assert low - lowest > 3


def test_lowest_range_overrides_low_range(osdi, tmp_path, monkeypatch):
    # both pins high reads the lowest range's gain
    both = decks.Range("lw", "both", True, True)
    monkeypatch.setattr(decks, "RANGES", (both,))
    print("simulating the model with low_range and lowest_range both high")
    where = decks.run(tmp_path, "both", decks.ac_deck(decks.model_device(osdi, CARD), 1.2, {}, bench.MODEL_OPTIONS))
    measured = decks.read_ac(where, "both")
    expected = 20 * np.log10(np.abs(voltage_gain(range_of(CARD, "lw"), measured["frequency"])))
    assert 20 * np.log10(np.abs(measured["gain"])) == pytest.approx(expected, abs=1e-3)


def test_range_levels():
    assert decks.range_levels(decks.range_named("high"), 1.2) == (0.0, 0.0)
    assert decks.range_levels(decks.range_named("low"), 1.2) == (1.2, 0.0)
    assert decks.range_levels(decks.range_named("lowest"), 0.9) == (0.0, 0.9)
    with pytest.raises(ValueError):
        decks.range_named("middle")


def test_every_deck_drives_lowest_range():
    transistors = decks.transistor_device("header.spice", "core.spice", ROOT)
    model = decks.model_device("haclna.osdi", CARD)
    assert "Xdut rfin rfout low_range lowest_range vdd 0 haclna" in transistors
    assert "Ndut rfin rfout low_range lowest_range vdd 0 haclna_card" in model["text"]
    sweeps = (decks.ac_deck(transistors, 1.2, {}), decks.noise_deck(transistors, 1.2, {}))
    for deck in sweeps:
        assert "Rlowest lowest lowest_range 1k" in deck
        assert "Vlowest lowest 0 dc 0" in deck
        assert "alter vlowest dc = 1.2" in deck
    deck = decks.two_tone_deck(transistors, 1.2, decks.range_named("lowest"), 0.01, FAST)
    assert "Rlowest lowest lowest_range 1k" in deck
    assert "Vrange range 0 dc 0\nVlowest lowest 0 dc 1.2" in deck



def test_two_tone_starts_from_the_nodeset():
    deck = decks.two_tone_deck("", 1.2, LOW, 0.01, FAST, nodeset={"vdd": 1.19, "xdut.d1": 1.07})
    assert ".nodeset v(vdd)=1.19\n.nodeset v(xdut.d1)=1.07\n" in deck
    assert ".nodeset" not in decks.two_tone_deck("", 1.2, LOW, 0.01, FAST)


# ---- third-order intercept ----

def test_iip3_amplitude_of_a_cubic():
    # y = 2 x - 0.5 x^3: A = sqrt(4 * 2 / (3 * 0.5)) = 2.3094
    assert iip3_amplitude(2.0, -0.5) == pytest.approx(2.309401, rel=1e-6)
    with pytest.raises(FitError):
        iip3_amplitude(2.0, 0.0)


def write_two_tone(folder, amplitude, a1, a3, plan=FAST, stop=None):
    """A cubic's output for two tones, at 20 uneven time points a period, as ngspice writes it."""
    folder.mkdir(parents=True, exist_ok=True)
    stop = plan.settle + plan.window if stop is None else stop
    step = 1 / (plan.points * plan.high)
    rng = np.random.default_rng(7)
    time = np.cumsum(step * rng.uniform(0.7, 1.0, int(stop / (0.7 * step)) + 10))
    time = np.concatenate([[0.0], time[time < stop], [stop + 1e-12]])
    x = amplitude * (np.sin(2 * np.pi * plan.low * time) + np.sin(2 * np.pi * plan.high * time))
    np.savetxt(folder / "twotone.txt", np.column_stack([time, a1 * x + a3 * x**3]), header="time v(rfout)", comments="")
    return folder


def test_two_tone_reader_gives_the_intercept_of_a_cubic(tmp_path):
    # 40 dB under the intercept, so the fundamentals compress by 0.001 dB
    a1, a3 = 3.0, -0.8
    expected = source_dbm(iip3_amplitude(a1, a3))
    amplitude = decks.amplitude_of_dbm(expected - 40)
    got = decks.read_two_tone(write_two_tone(tmp_path, amplitude, a1, a3), amplitude, FAST)
    assert got["iip3_dbm"] == pytest.approx(expected, abs=0.1)


def test_two_tone_reader_sees_twice_the_cubic(tmp_path):
    # twice a3 lowers the intercept by 3.01 dB, and the reader must not miss it
    a1 = 3.0
    amplitude = decks.amplitude_of_dbm(source_dbm(iip3_amplitude(a1, -0.8)) - 40)
    single = decks.read_two_tone(write_two_tone(tmp_path / "single", amplitude, a1, -0.8), amplitude, FAST)
    double = decks.read_two_tone(write_two_tone(tmp_path / "double", amplitude, a1, -1.6), amplitude, FAST)
    assert single["iip3_dbm"] - double["iip3_dbm"] == pytest.approx(10 * math.log10(2), abs=0.05)


def test_two_tone_reader_refuses_a_linear_stage(tmp_path):
    amplitude = 0.01
    with pytest.raises(FitError):
        decks.read_two_tone(write_two_tone(tmp_path, amplitude, 3.0, 0.0), amplitude, FAST)


def test_truncated_two_tone_fails(tmp_path):
    # the run stops 1 ns before the end of its window
    amplitude = 0.01
    folder = write_two_tone(tmp_path, amplitude, 3.0, -0.8, stop=FAST.settle + FAST.window - 1e-9)
    with pytest.raises(decks.SimulationError):
        decks.read_two_tone(folder, amplitude, FAST)


def test_garbled_two_tone_fails(tmp_path):
    amplitude = 0.01
    folder = write_two_tone(tmp_path, amplitude, 3.0, -0.8)
    lines = (folder / "twotone.txt").read_text().splitlines(keepends=True)
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e-", "e_", 1)
    (folder / "twotone.txt").write_text("".join(lines))
    with pytest.raises(SimulatorOutputError):
        decks.read_two_tone(folder, amplitude, FAST)


def test_two_tone_window_of_broken_periods_fails(tmp_path):
    # 5.65 and 5.7 GHz need 20 ns, so 10 ns leaves half a period of each product
    plan = FAST._replace(low=5.65e9)
    with pytest.raises(ValueError):
        decks.two_tone_deck("", 1.2, LOW, 0.01, plan)
    with pytest.raises(ValueError):
        decks.read_two_tone(write_two_tone(tmp_path, 0.01, 3.0, -0.8), 0.01, plan)


def test_fit_third_order_gives_back_a3():
    p = range_of(CARD, "lo")
    for a3 in (-55.0, -110.0):
        iip3 = two_tone_iip3_dbm(dict(p, a3=a3), FAST.tones)
        assert fit_third_order(iip3, p, FAST.tones)["a3"] == pytest.approx(a3, rel=1e-9)


def test_two_tone_equations_follow_the_tanks():
    # products outside the interstage tank's peak read lower than the one-frequency formula gives
    p = dict(range_of(CARD, "lo"), qm=8.0)
    narrow = two_tone_iip3_dbm(p, decks.MODEL_TWO_TONE.tones)
    wide = two_tone_iip3_dbm(p, (5.3e9, 5.7e9))
    assert wide > narrow + 0.5


def test_model_iip3_from_two_tones_meets_the_equations(osdi, tmp_path):
    # the tanks of the card, at the bench's own tones and at the transistors' tones
    for plan in (decks.MODEL_TWO_TONE, FAST):
        expected = two_tone_iip3_dbm(range_of(CARD, "lo"), plan.tones)
        amplitude = decks.amplitude_of_dbm(expected - 30)
        deck = decks.two_tone_deck(decks.model_device(osdi, CARD), 1.2, LOW, amplitude, plan, bench.MODEL_OPTIONS)
        where = decks.run(tmp_path, f"two_tone_{plan.window:g}", deck)
        assert decks.read_two_tone(where, amplitude, plan)["iip3_dbm"] == pytest.approx(expected, abs=0.05)


def test_model_iip3_moves_with_a3(osdi, tmp_path):
    # four times a3 lowers the intercept by 6 dB
    results = []
    plan = decks.MODEL_TWO_TONE
    for a3 in (-10.0, -40.0):
        card = dict(CARD, a3_lo=a3)
        amplitude = decks.amplitude_of_dbm(two_tone_iip3_dbm(range_of(card, "lo"), plan.tones) - 30)
        deck = decks.two_tone_deck(decks.model_device(osdi, card), 1.2, LOW, amplitude, plan, bench.MODEL_OPTIONS)
        results.append(decks.read_two_tone(decks.run(tmp_path, f"two_tone_{-a3:g}", deck), amplitude, plan)["iip3_dbm"])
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


def test_fit_noise_takes_out_the_load():
    p = range_of(CARD, "hi")
    frequency = np.linspace(5.6e9, 5.8e9, 21)
    load = 4 * 1.380649e-23 * 400.0 / 1e3
    densities = [2e-19, 1.5e-21, 3e-22]
    excess = noise_factor_excess(p, frequency, [densities[0], densities[1], densities[2] + load])
    got = fit_noise(frequency, excess, p, 400.0)
    for name, value in zip(NOISE_PARAMETERS, densities):
        assert got[name] == pytest.approx(value, rel=1e-6), name


@pytest.mark.parametrize("source", range(3))
def test_fit_noise_finds_the_one_source_of_a_shape(source):
    # each source alone, twice the load, is given back and the others stay at zero
    p = range_of(CARD, "lo")
    frequency = np.linspace(5.6e9, 5.8e9, 21)
    load = 4 * 1.380649e-23 * KELVIN / 1e3
    densities = np.zeros(3)
    densities[source] = 2 * load * noise_shapes(p, 5.7e9)[0, 2] / noise_shapes(p, 5.7e9)[0, source]
    excess = noise_factor_excess(p, frequency, densities + np.array([0, 0, load]))
    got = fit_noise(frequency, excess, p, KELVIN)
    for index, name in enumerate(NOISE_PARAMETERS):
        assert got[name] == pytest.approx(densities[index], rel=1e-6, abs=1e-9 * densities[source]), name


def test_fit_noise_refuses_a_negative_figure():
    p = range_of(CARD, "hi")
    frequency = np.linspace(5.6e9, 5.8e9, 21)
    excess = noise_factor_excess(p, frequency)
    excess[4] = -0.1
    with pytest.raises(FitError):
        fit_noise(frequency, excess, p, KELVIN)


def test_fit_noise_refuses_a_truncated_figure():
    p = range_of(CARD, "hi")
    frequency = np.linspace(5.6e9, 5.8e9, 21)
    with pytest.raises(FitError):
        fit_noise(frequency, noise_factor_excess(p, frequency)[:-3], p, KELVIN)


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


def test_missing_supply_current_fails(tmp_path):
    (tmp_path / "ngspice.log").write_text("Doing analysis at TEMP = 27\n")
    with pytest.raises(decks.SimulationError):
        decks.read_supply_current(tmp_path)


def write_sweeps(folder):
    folder.mkdir(parents=True, exist_ok=True)
    start, stop, points = decks.SWEEP
    frequency = np.linspace(start, stop, points)
    for name in ("high", "low", "lowest"):
        forward = np.column_stack([frequency, np.full(points, 0.5), np.zeros(points), np.full(points, 5.0), np.zeros(points)])
        np.savetxt(folder / f"forward_{name}.txt", forward, header="frequency rin_re rin_im out_re out_im", comments="")
        output = np.column_stack([frequency, np.full(points, 200.0), np.zeros(points)])
        np.savetxt(folder / f"output_{name}.txt", output, header="frequency z_re z_im", comments="")


def test_operating_point_reads_node_voltages(tmp_path):
    (tmp_path / "op.txt").write_text("rfout = 0.000000e+00\nvdd = 1.190778e+00\nndut#g = 0.0\nvsup#branch = -9.2e-03\n")
    assert decks.read_operating_point(tmp_path) == {"rfout": 0.0, "vdd": pytest.approx(1.190778)}


def test_truncated_operating_point_fails(tmp_path):
    (tmp_path / "op.txt").write_text("rfout = 0.000000e+00\n")
    with pytest.raises(decks.SimulationError):
        decks.read_operating_point(tmp_path)


def test_garbled_operating_point_fails(tmp_path):
    (tmp_path / "op.txt").write_text("rfout = 0.000000e+00\nvdd = 1.19O778e+00\n")
    with pytest.raises(decks.SimulationError):
        decks.read_operating_point(tmp_path)
