"""Model bench: the fitted Verilog-A model against the transistors."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from functools import partial
from pathlib import Path

import numpy as np

from haclna.model import decks
from haclna.model.fit import RANGE_PARAMETERS, FitError, fit_range, source_dbm, two_tone_iip3_dbm, voltage_gain
from haclna.post import report
from haclna.spiceio import SimulatorOutputError

ROOT = Path(__file__).resolve().parents[2]
OSDI = ROOT / "build" / "model" / "haclna.osdi"
SOURCE = ROOT / "model" / "haclna.va"
RANGES = decks.RANGES
BAND = (5.6e9, 5.8e9)
# Available power of each tone of the transistors' two-tone. The intercepts lie near -10 dBm in
# every range, the lowest included, so the products sit about 60 dB under the fundamentals, far
# above LEAST_PRODUCT, and the fundamentals move by under 0.05 dB.
TWO_TONE_DBM = {"hi": -40.0, "lo": -40.0, "lw": -40.0}
# The model's two-tone lies 30 dB under the intercept of its equations.
MODEL_BACKOFF_DB = 30.0
# Solve the transistors with KLU, several times faster on the extracted core. Raise the charge
# tolerance, because at the default a stepped tone in the high range crawled (2.5 ns unfinished
# after 1.7 CPU minutes, against 13 s).
TRANSISTOR_OPTIONS = "klu chgtol=1e-11"
# the model is small, so it runs at a tight tolerance
MODEL_OPTIONS = "reltol=1e-6"
# never more than two ngspice at once
WORKERS = 2


def check_model():
    """Fail unless the compiled model is there and newer than its source."""
    if not OSDI.is_file():
        raise decks.SimulationError(f"{OSDI} is missing: run make model")
    if OSDI.stat().st_mtime < SOURCE.stat().st_mtime:
        raise decks.SimulationError(f"{OSDI} is older than {SOURCE}: run make model")


def simulate(folder, prefix, device, vdd, options, two_tone_amplitudes, plan):
    """Run the op, ac and noise decks on one device, and a two-tone in each range given an amplitude.

    Returns the data of each range and the supply current.
    """
    # every later deck starts from this operating point
    op = decks.run(folder, f"{prefix}_op", decks.op_deck(device, vdd, options))
    nodeset = decks.read_operating_point(op)

    def sweep(name, deck):
        return decks.run(folder, f"{prefix}_{name}", deck)

    def two_tone(selected, amplitude):
        deck = decks.two_tone_deck(device, vdd, selected, amplitude, plan, options, nodeset)
        return decks.read_two_tone(decks.run(folder, f"{prefix}_two_tone_{selected.name}", deck), amplitude, plan)

    # run the first two-tone beside the sweeps
    jobs = [
        (selected.suffix, partial(two_tone, selected, two_tone_amplitudes[selected.suffix]))
        for selected in RANGES
        if selected.suffix in two_tone_amplitudes
    ]
    jobs[1:1] = [
        ("ac", partial(sweep, "ac", decks.ac_deck(device, vdd, nodeset, options))),
        ("noise", partial(sweep, "noise", decks.noise_deck(device, vdd, nodeset))),
    ]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {key: pool.submit(job) for key, job in jobs}
    ac = futures.pop("ac").result()
    noise = futures.pop("noise").result()

    data = {"idd": decks.read_supply_current(op)}
    for suffix, name, *_ in RANGES:
        data[suffix] = decks.read_ac(ac, name)
        data[suffix].update(decks.read_noise(noise, name))
        if suffix in futures:
            data[suffix]["two_tone"] = futures[suffix].result()
    return data


def simulate_transistors(folder, device, vdd):
    amplitudes = {suffix: decks.amplitude_of_dbm(dbm) for suffix, dbm in TWO_TONE_DBM.items()}
    return simulate(folder, "transistors", device, vdd, TRANSISTOR_OPTIONS, amplitudes, decks.TRANSISTOR_TWO_TONE)


def simulate_model(folder, card, vdd):
    """The compiled model through the same ac and noise decks, and its own two-tone in every range."""
    amplitudes = {}
    for suffix, name, *_ in RANGES:
        intercept = two_tone_iip3_dbm(range_parameters(card, suffix), decks.MODEL_TWO_TONE.tones)
        amplitudes[suffix] = decks.amplitude_of_dbm(intercept - MODEL_BACKOFF_DB)
    device = decks.model_device(OSDI, card)
    return simulate(folder, "model", device, vdd, MODEL_OPTIONS, amplitudes, decks.MODEL_TWO_TONE)


def fit(data, load_kelvin):
    """The model card from the data of every range, with the bench's load at load_kelvin."""
    card = {}
    for suffix, name, *_ in RANGES:
        try:
            p = fit_range(data[suffix], load_kelvin)
        except FitError as error:
            raise FitError(f"{name} range: {error}") from None
        card.update({f"{key}_{suffix}": p[key] for key in RANGE_PARAMETERS})
    card["idd"] = data["idd"]
    return card


def range_parameters(card, suffix):
    return {key: card[f"{key}_{suffix}"] for key in RANGE_PARAMETERS}


def gain_at(measured, frequency):
    """Gain magnitude in dB at one frequency, interpolated in dB over the sweep."""
    return float(np.interp(frequency, measured["frequency"], 20 * np.log10(np.abs(measured["gain"]))))


def least_gain_in_band(measured):
    band = (measured["frequency"] >= BAND[0] * (1 - 1e-9)) & (measured["frequency"] <= BAND[1] * (1 + 1e-9))
    return float(np.min(20 * np.log10(np.abs(measured["gain"][band]))))


def noise_figure_db(measured):
    return 10 * np.log10(1 + measured["noise_excess"])


def noise_figure_error_db(model, transistors):
    """Greatest difference of the noise figures over the noise sweep."""
    if not np.allclose(model["noise_frequency"], transistors["noise_frequency"], rtol=1e-9):
        raise decks.SimulationError("the noise sweeps of the model and the transistors differ in frequency")
    return float(np.max(np.abs(noise_figure_db(model) - noise_figure_db(transistors))))


def write_card(path, card, corner):
    lines = [f"* haclna_va parameters fitted at {corner} by haclna.model.bench", ".model haclna_card haclna_va"]
    lines += [f"+ {name}={value:.10g}" for name, value in card.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def cpu_seconds(folder):
    """CPU seconds of every ngspice run in folder."""
    return sum(float(path.read_text()) for path in Path(folder).glob("*/cpu_seconds.txt"))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    check_model()

    # the transistors, and the fit
    transistor = decks.transistor_device(header, netlist, ROOT)
    measured = simulate_transistors(folder, transistor, vdd)
    card = fit(measured, 273.15 + float(os.environ["SIGNOFF_TEMP"]))
    write_card(folder / "haclna_card.mod", card, corner)

    # the compiled model
    model = simulate_model(folder, card, vdd)

    # gain and noise against the transistors
    for suffix, name, *_ in RANGES:
        report("gain_error_db", abs(gain_at(model[suffix], decks.TONE_HZ) - gain_at(measured[suffix], decks.TONE_HZ)))
    for suffix, name, *_ in RANGES:
        report(f"gain_{name}_db", least_gain_in_band(model[suffix]))
    for suffix, name, *_ in RANGES:
        report("nf_db" if suffix == "hi" else f"nf_{name}_db", float(np.max(noise_figure_db(model[suffix]))))
    for suffix, name, *_ in RANGES:
        report("nf_error_db", noise_figure_error_db(model[suffix], measured[suffix]))

    # IIP3, the model's from its own two-tone
    for suffix, name, *_ in RANGES:
        own = measured[suffix].get("two_tone")
        if own is None:
            continue
        report("iip3_transistors_dbm" if suffix == "lo" else f"iip3_transistors_{name}_dbm", own["iip3_dbm"])
        report("iip3_larger_product_dbm" if suffix == "lo" else f"iip3_larger_product_{name}_dbm", own["iip3_larger_dbm"])
        report("iip3_dbm" if suffix == "lo" else f"iip3_{name}_dbm", model[suffix]["two_tone"]["iip3_dbm"])
        report("iip3_error_db", abs(model[suffix]["two_tone"]["iip3_dbm"] - own["iip3_dbm"]))

    # the fit and the runs, for the log
    for suffix, name, *_ in RANGES:
        fitted = 20 * np.log10(abs(voltage_gain(range_parameters(card, suffix), decks.TONE_HZ)))
        print(f"fit: {name} range, equations {fitted:.3f} dB, transistors {gain_at(measured[suffix], decks.TONE_HZ):.3f} dB")
    for suffix, name, *_ in RANGES:
        own = measured[suffix].get("two_tone")
        if own is not None:
            print(f"two tones: {name} range at {source_dbm(own['source_amplitude']):.1f} dBm a tone, "
                  f"products {20 * np.log10(np.mean(own['products']) / np.mean(own['fundamentals'])):.1f} dBc")
    print(f"ngspice CPU: {cpu_seconds(folder):.1f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (decks.SimulationError, FitError, SimulatorOutputError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
