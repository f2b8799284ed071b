"""Model bench: the fitted Verilog-A model against the transistors."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from haclna.model import decks
from haclna.model.fit import RANGE_PARAMETERS, FitError, fit_range, iip3_dbm, voltage_gain
from haclna.post import report
from haclna.spiceio import SimulatorOutputError

ROOT = Path(__file__).resolve().parents[2]
OSDI = ROOT / "build" / "model" / "haclna.osdi"
SOURCE = ROOT / "model" / "haclna.va"
RANGES = (("hi", "high", False), ("lo", "low", True))
BAND = (5.6e9, 5.8e9)
RAISES = 2
RAISE_DB = 8.0
# Solve the transistors with KLU, several times faster on the extracted core. Raise the charge
# tolerance, because at the default the high range's stepped tone crawled (2.5 ns unfinished after
# 1.7 CPU minutes, against 13 s); the step limit of 16 points a period then sets the accuracy.
TRANSISTOR_OPTIONS = "klu chgtol=1e-11"
# the model is small, so it runs at a tight tolerance
MODEL_OPTIONS = "reltol=1e-6"


def check_model():
    """Fail unless the compiled model is there and newer than its source."""
    if not OSDI.is_file():
        raise decks.SimulationError(f"{OSDI} is missing: run make model")
    if OSDI.stat().st_mtime < SOURCE.stat().st_mtime:
        raise decks.SimulationError(f"{OSDI} is older than {SOURCE}: run make model")


def first_top_dbm(gain_db, low_range):
    """Top of the first stepped tone, from the small-signal gain at 5.7 GHz.

    The extracted core's P1dB plus its gain spreads over about 8 dB across
    the corners, 0.4 to 7.6 dBm in the low range and 2.2 to about 10 dBm in
    the high range. The top lies 5 dB above the middle of that spread, so the
    last four steps bracket the P1dB at every corner.
    """
    output_p1db_dbm = 4.0 if low_range else 6.0
    return round(2 * (output_p1db_dbm - gain_db + 5.0)) / 2


def stepped_tone(folder, name, device, vdd, low_range, top_dbm, options):
    """The stepped tone, run again up to twice, 8 dB higher each time, while it stops short of 1 dB.

    A circuit that compresses later than its gain points to, under a fault
    for example, then still gets its third-order term.
    """
    for attempt in range(RAISES + 1):
        top = top_dbm + RAISE_DB * attempt
        where = decks.run(folder, name if attempt == 0 else f"{name}_up{RAISE_DB * attempt:g}db",
                          decks.tone_deck(device, vdd, low_range, top, options))
        tone = decks.read_tone(where, top)
        ratio = (tone["tone_output"] / tone["tone_source"]) / (tone["tone_output"][0] / tone["tone_source"][0])
        if -20 * np.log10(ratio.min()) >= 1.0:
            break
    return tone


def simulate(folder, prefix, device, vdd, options):
    """Run the ac, noise and stepped-tone decks on one device; return the data of each range."""
    where = decks.run(folder, f"{prefix}_ac", decks.ac_deck(device, vdd, options))
    data = {"idd": decks.read_supply_current(where)}

    def one_range(name, low):
        measured = decks.read_ac(where, name)
        noise = decks.run(folder, f"{prefix}_noise_{name}", decks.noise_deck(device, vdd, low))
        measured.update(decks.read_noise(noise))
        top = first_top_dbm(gain_at(measured, decks.TONE_HZ), low)
        measured.update(stepped_tone(folder, f"{prefix}_tone_{name}", device, vdd, low, top, options))
        return measured

    # Run the two ranges side by side, one ngspice each, to halve the bench's time.
    with ThreadPoolExecutor(max_workers=len(RANGES)) as pool:
        futures = {suffix: pool.submit(one_range, name, low) for suffix, name, low in RANGES}
    for suffix, future in futures.items():
        data[suffix] = future.result()
    return data


def fit(data, load_kelvin):
    """The model card from the data of both ranges, with the bench's load at load_kelvin."""
    card = {}
    for suffix, name, low in RANGES:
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


def write_card(path, card, corner):
    lines = [f"* haclna_va parameters fitted at {corner} by haclna.model.bench", ".model haclna_card haclna_va"]
    lines += [f"+ {name}={value:.10g}" for name, value in card.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    check_model()

    # the transistors, and the fit
    transistor = decks.transistor_device(header, netlist, ROOT)
    measured = simulate(folder, "transistors", transistor, vdd, TRANSISTOR_OPTIONS)
    card = fit(measured, 273.15 + float(os.environ["SIGNOFF_TEMP"]))
    write_card(folder / "haclna_card.mod", card, corner)

    # the compiled model through the same decks
    device = decks.model_device(OSDI, card)
    model = simulate(folder, "model", device, vdd, MODEL_OPTIONS)

    for suffix, name, low in RANGES:
        error = abs(gain_at(model[suffix], decks.TONE_HZ) - gain_at(measured[suffix], decks.TONE_HZ))
        report("gain_error_db", error)
    for suffix, name, low in RANGES:
        report(f"gain_{name}_db", least_gain_in_band(model[suffix]))
    for suffix, name, low in RANGES:
        nf = 10 * np.log10(1 + np.max(model[suffix]["noise_excess"]))
        report("nf_db" if suffix == "hi" else "nf_low_db", nf)

    # IIP3 of the low range from two tones 30 dB below the intercept that the equations give, where
    # the fundamentals compress by under 0.03 dB
    low = range_parameters(card, "lo")
    amplitude = decks.amplitude_of_dbm(iip3_dbm(low, decks.TONE_HZ) - 30)
    where = decks.run(folder, "model_two_tone", decks.two_tone_deck(device, vdd, amplitude, MODEL_OPTIONS))
    report("iip3_dbm", decks.read_two_tone(where, amplitude))

    # the fitted gain at 5.7 GHz against the transistors, for the log
    for suffix, name, low_range in RANGES:
        fitted = 20 * np.log10(abs(voltage_gain(range_parameters(card, suffix), decks.TONE_HZ)))
        print(f"fit: {name} range, equations {fitted:.3f} dB, transistors {gain_at(measured[suffix], decks.TONE_HZ):.3f} dB")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (decks.SimulationError, FitError, SimulatorOutputError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
