"""CPU time of the model against the transistors."""

import os
import sys
from pathlib import Path

from haclna.model import bench, decks
from haclna.model.fit import FitError
from haclna.post import report
from haclna.spiceio import SimulatorOutputError


def cpu_seconds(where):
    text = (Path(where) / "cpu_seconds.txt").read_text().strip()
    value = float(text)
    if not value > 0:
        raise decks.SimulationError(f"{where}: CPU time {text} is not positive")
    return value


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    bench.check_model()

    # fit a card at this corner, as the model bench does
    print("speed: simulating the transistors and fitting the model", flush=True)
    transistor = decks.transistor_device(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], bench.ROOT)
    measured = bench.simulate_transistors(folder, transistor, vdd)
    card = bench.fit(measured, 273.15 + float(os.environ["SIGNOFF_TEMP"]))

    # run the same low-range two-tone on the model
    print("speed: running the two-tone on the model", flush=True)
    device = decks.model_device(bench.OSDI, card)
    amplitude = decks.amplitude_of_dbm(bench.TWO_TONE_DBM["lo"])
    deck = decks.two_tone_deck(device, vdd, decks.range_named("low"), amplitude, decks.TRANSISTOR_TWO_TONE, bench.MODEL_OPTIONS)
    where = decks.run(folder, "model_two_tone_low", deck)
    decks.read_two_tone(where, amplitude, decks.TRANSISTOR_TWO_TONE)

    transistors = cpu_seconds(folder / "transistors_two_tone_low")
    model = cpu_seconds(where)
    report("cpu_transistors_s", transistors)
    report("cpu_model_s", model)
    report("cpu_ratio", transistors / model)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (decks.SimulationError, FitError, SimulatorOutputError, ValueError, OSError) as error:
        print(f"speed bench failed: {error}", file=sys.stderr)
        sys.exit(1)
