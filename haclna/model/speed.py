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
    measured = bench.simulate(folder, "transistors", transistor, vdd, bench.TRANSISTOR_OPTIONS)
    card = bench.fit(measured, 273.15 + float(os.environ["SIGNOFF_TEMP"]))

    # run the same low-range stepped tone on the model
    print("speed: running the stepped tone on the model", flush=True)
    device = decks.model_device(bench.OSDI, card)
    top = bench.first_top_dbm(bench.gain_at(measured["lo"], decks.TONE_HZ), True)
    where = decks.run(folder, "model_tone_low", decks.tone_deck(device, vdd, True, top, bench.MODEL_OPTIONS))
    decks.read_tone(where, top)

    transistors = cpu_seconds(folder / "transistors_tone_low")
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
