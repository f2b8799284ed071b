"""Decks of the model bench, and readers of what they write."""

import os
import subprocess
from pathlib import Path
from typing import NamedTuple

import numpy as np

from haclna import rf
from haclna.model.fit import LOAD_FARAD, LOAD_OHM, SOURCE_OHM, FitError, intercept_dbm
from haclna.spiceio import read_table


class Range(NamedTuple):
    """Suffix of the model's parameters, name, and whether low_range and lowest_range are asserted."""

    suffix: str
    name: str
    low: bool
    lowest: bool


RANGES = (Range("hi", "high", False, False), Range("lo", "low", True, False), Range("lw", "lowest", False, True))
TONE_HZ = 5.7e9
SWEEP = (4.7e9, 6.7e9, 41)  # gain and output sweep, 50 MHz apart
NOISE_SWEEP = (5.6e9, 5.8e9, 21)
# The spline of tone_amplitude puts about 1e-7 of each tone into the product bins of a linear
# stage, so a product must stand ten times above that to be read.
LEAST_PRODUCT = 1e-6


class TwoTone(NamedTuple):
    """Two equal tones, the settling time before the window, the window, and time points a period of the higher tone."""

    low: float
    high: float
    settle: float
    window: float
    points: int

    @property
    def tones(self):
        return (self.low, self.high)

    @property
    def products(self):
        return (2 * self.low - self.high, 2 * self.high - self.low)


# The model's own, 40 MHz apart, so that each tank sees one gain. Every tone and product is a
# multiple of 40 MHz, so a 25 ns window holds whole periods. 20 MHz apart needed 100 ns, four
# times the CPU time, for an intercept under 0.02 dB away. 10 ns of settling is 25 time
# constants of the fitted tanks.
MODEL_TWO_TONE = TwoTone(5.68e9, 5.72e9, 10e-9, 25e-9, 40)
# The transistors' is short: 100 MHz apart for a 10 ns window, after 4 ns, ten time constants of
# the tanks, at 16 points a period. At 3 ns the tanks' own ringing still reached the product bins
# and moved the intercept by 0.4 dB.
TRANSISTOR_TWO_TONE = TwoTone(5.6e9, 5.7e9, 4e-9, 10e-9, 16)

SURROUNDINGS = f"""\
Vsup sup 0 {{vdd:g}}
Rrail sup vdd 1
Rs src rfin {SOURCE_OHM:g} noisy=0
Cmix rfout 0 {LOAD_FARAD:g}
Rmix rfout 0 {LOAD_OHM:g}
Rrange range low_range 1k
Rlowest lowest lowest_range 1k
"""


class SimulationError(RuntimeError):
    """Raised when ngspice fails or writes less than the deck asks for."""


def transistor_device(header, netlist, root):
    """The transistors: the kit's header, the extracted core and the coils of haclna."""
    return (
        f".include {header}\n.include {netlist}\n.include {Path(root) / 'spice' / 'haclna.spice'}\n"
        "Xdut rfin rfout low_range lowest_range vdd 0 haclna\n"
    )


def model_device(osdi, card):
    """The compiled model with its parameter card."""
    lines = [f"pre_osdi {osdi}"]
    text = ".model haclna_card haclna_va\n" + "".join(f"+ {name}={value:.10g}\n" for name, value in card.items())
    return {"control": lines, "text": text + "Ndut rfin rfout low_range lowest_range vdd 0 haclna_card\n"}


def range_named(name):
    for selected in RANGES:
        if selected.name == name:
            return selected
    raise ValueError(f"no range is named {name}")


def range_levels(selected, vdd):
    """Voltages of the sources behind low_range and lowest_range that select a range."""
    return (vdd if selected.low else 0.0, vdd if selected.lowest else 0.0)


def _select(selected, vdd):
    low, lowest = range_levels(selected, vdd)
    return [f"alter vrange dc = {low:g}", f"alter vlowest dc = {lowest:g}"]


def _device_parts(device):
    if isinstance(device, str):
        return [], device
    return device["control"], device["text"]


def _deck(title, device, vdd, body, control, options=""):
    pre, text = _device_parts(device)
    lines = [title, text, SURROUNDINGS.format(vdd=vdd), body]
    if options:
        lines.append(f".options {options}")
    lines.append(".control")
    lines += pre
    lines += ["set num_threads=1", "set wr_vecnames", "set wr_singlescale"]
    lines += control
    lines += ["quit 0", ".endc", ".end", ""]
    return "\n".join(lines)


def _nodesets(nodeset):
    return "".join(f".nodeset v({node})={value:.9g}\n" for node, value in nodeset.items())


def op_deck(device, vdd, options=""):
    """Operating point in the high range, and the supply current."""
    body = "Vs src 0 dc 0\nVrange range 0 dc 0\nVlowest lowest 0 dc 0\n"
    control = ["op", "print all > op.txt", "let idd = -i(vsup)", "print idd"]
    return _deck("model bench: operating point", device, vdd, body, control, options)


def ac_deck(device, vdd, nodeset, options=""):
    """Forward and output sweeps in every range.

    Every ac sweep solves its own operating point. On the transistors these
    took up to 400 iterations each from scratch, and 5 to 35 from the op
    deck's nodes, so nodeset holds those.
    """
    start, stop, points = SWEEP
    control = []
    for selected in RANGES:
        name = selected.name
        control += _select(selected, vdd)
        control += [
            "alter @vs[acmag] = 1",
            "alter @iout[acmag] = 0",
            f"ac lin {points} {start:g} {stop:g}",
            "let rin_re = real(v(rfin))",
            "let rin_im = imag(v(rfin))",
            "let out_re = real(v(rfout))",
            "let out_im = imag(v(rfout))",
            f"wrdata forward_{name}.txt rin_re rin_im out_re out_im",
            "alter @vs[acmag] = 0",
            "alter @iout[acmag] = 1",
            f"ac lin {points} {start:g} {stop:g}",
            "let z_re = real(v(rfout))",
            "let z_im = imag(v(rfout))",
            f"wrdata output_{name}.txt z_re z_im",
        ]
    body = "Vs src 0 dc 0 ac 1\nIout 0 rfout dc 0 ac 0\nVrange range 0 dc 0\nVlowest lowest 0 dc 0\n"
    body += _nodesets(nodeset)
    return _deck("model bench: ac sweeps", device, vdd, body, control, options)


def noise_deck(device, vdd, nodeset):
    """Input-referred noise of every range. .noise runs on the default solver.

    nodeset holds the node voltages of the op deck's operating point, because
    the default solver's own gmin and source stepping fail on the extracted
    core at ss_m40C_0v9_pbcs, where KLU converges.
    """
    start, stop, points = NOISE_SWEEP
    body = "Vs src 0 dc 0 ac 1\nVrange range 0 dc 0\nVlowest lowest 0 dc 0\n"
    body += _nodesets(nodeset)
    control = []
    for number, selected in enumerate(RANGES):
        # each .noise makes two plots, the spectrum first
        control += _select(selected, vdd)
        control += [
            f"noise v(rfout) Vs lin {points} {start:g} {stop:g} 1",
            f"setplot noise{2 * number + 1}",
            f"wrdata noise_{selected.name}.txt inoise_spectrum",
        ]
    return _deck("model bench: noise", device, vdd, body, control)


def amplitude_of_dbm(dbm):
    """Open-circuit amplitude of a 50 Ohm source of this available power."""
    return float(np.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (dbm / 10)))


def whole_periods(plan):
    """Fail unless the window holds a whole number of periods of both tones and both products."""
    for frequency in plan.tones + plan.products:
        periods = plan.window * frequency
        if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
            raise ValueError(f"the two-tone window of {plan.window:g} s holds {periods:.6g} periods of {frequency:g} Hz")


def two_tone_deck(device, vdd, selected, source_amplitude, plan, options="", nodeset=None):
    """Two equal tones from the operating point in the range selected; only the window is written."""
    whole_periods(plan)
    low, lowest = range_levels(selected, vdd)
    body = (
        f"Bs src 0 V = {source_amplitude:.6g} * (sin(2 * pi * {plan.low:g} * time) + sin(2 * pi * {plan.high:g} * time))\n"
        f"Vrange range 0 dc {low:g}\n"
        f"Vlowest lowest 0 dc {lowest:g}\n"
    )
    body += _nodesets(nodeset or {})

    # The step limit sets the time points, so it is the accuracy of the trapezoidal rule.
    step = 1 / (plan.points * plan.high)
    stop = plan.settle + plan.window
    control = [
        "save v(rfout)",
        f"tran {step:.6g} {stop + 2e-12:.10g} {max(plan.settle - 2 * step, 0):.10g} {step:.6g}",
        "wrdata twotone.txt v(rfout)",
    ]
    return _deck("model bench: two tones", device, vdd, body, control, options)


def run(folder, name, deck):
    """Write the deck into folder/name/ and run ngspice there; return that folder."""
    where = Path(folder) / name
    where.mkdir(parents=True, exist_ok=True)
    print(f"running {name}", flush=True)
    (where / "deck.sp").write_text(deck)

    # Wait for this child alone, so that its CPU time stays its own while another deck runs.
    with open(where / "ngspice.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=where, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    (where / "cpu_seconds.txt").write_text(f"{usage.ru_utime + usage.ru_stime:.3f}\n")
    text = (where / "ngspice.log").read_text(errors="replace")
    if process.returncode != 0:
        raise SimulationError(f"ngspice exited with {process.returncode} on {where / 'deck.sp'}")
    for mark in ("Error", "error:", "Simulation interrupted", "doAnalyses: TRAN:  Timestep too small"):
        if mark in text:
            line = next(line for line in text.splitlines() if mark in line)
            raise SimulationError(f"{where / 'ngspice.log'}: {line.strip()}")
    return where


# ---- readers ----

def read_supply_current(where):
    """The supply current printed by the op deck, in A."""
    for line in (Path(where) / "ngspice.log").read_text(errors="replace").splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[0] == "idd" and parts[1] == "=":
            try:
                return float(parts[2])
            except ValueError:
                raise SimulationError(f"{where}: idd is not a number: {line.strip()}") from None
    raise SimulationError(f"{where}: the op deck printed no idd")


def read_operating_point(where):
    """Node voltages of the op deck's operating point, from op.txt; branch currents and device-internal nodes left out."""
    path = Path(where) / "op.txt"
    if not path.is_file():
        raise SimulationError(f"{path}: no such file")
    voltages = {}
    for line in path.read_text(errors="replace").splitlines():
        parts = line.split()
        if len(parts) != 3 or parts[1] != "=":
            continue
        if "#" in parts[0] or parts[0].endswith("branch"):
            continue
        try:
            voltages[parts[0]] = float(parts[2])
        except ValueError:
            raise SimulationError(f"{path}: {parts[0]} is not a number: {line.strip()}") from None
    if "rfout" not in voltages or "vdd" not in voltages:
        raise SimulationError(f"{path}: the operating point lacks rfout or vdd")
    return voltages


def read_ac(where, name):
    """Frequency, Zin, gain and output impedance of one range."""
    start, stop, points = SWEEP
    forward = read_table(Path(where) / f"forward_{name}.txt", ["frequency", "rin_re", "rin_im", "out_re", "out_im"], points)
    output = read_table(Path(where) / f"output_{name}.txt", ["frequency", "z_re", "z_im"], points)
    frequency = forward["frequency"]
    if not np.allclose(frequency, output["frequency"], rtol=1e-9):
        raise SimulationError(f"{where}: the forward and output sweeps differ in frequency")
    vin = forward["rin_re"] + 1j * forward["rin_im"]
    if np.any(vin == 1):
        raise SimulationError(f"{where}: v(rfin) equals the source, so Zin is open")
    zin = SOURCE_OHM * vin / (1 - vin)
    gain = (forward["out_re"] + 1j * forward["out_im"]) / 0.5
    total = output["z_re"] + 1j * output["z_im"]
    if np.any(total == 0):
        raise SimulationError(f"{where}: the output sweep reads zero")
    load = 1 / LOAD_OHM + 2j * np.pi * frequency * LOAD_FARAD
    zout = 1 / (1 / total - load)
    return {"frequency": frequency, "zin": zin, "gain": gain, "zout": zout}


def read_noise(where, name):
    """Frequency and F - 1 of one range."""
    start, stop, points = NOISE_SWEEP
    table = read_table(Path(where) / f"noise_{name}.txt", ["frequency", "inoise_spectrum"], points)
    factor = 10 ** (rf.noise_figure_db(table["inoise_spectrum"], source_ohm=SOURCE_OHM) / 10)
    return {"noise_frequency": table["frequency"], "noise_excess": factor - 1}


def read_two_tone(where, source_amplitude, plan):
    """Output amplitudes of the fundamentals and third-order products, and the IIP3 in dBm."""
    whole_periods(plan)
    table = read_table(Path(where) / "twotone.txt", ["time", "v(rfout)"])
    stop = plan.settle + plan.window
    if table["time"][-1] < stop * (1 - 1e-6):
        raise SimulationError(f"{where}: the transient stops at {table['time'][-1]:.4e} s")
    if table["time"][0] > plan.settle:
        raise SimulationError(f"{where}: the transient starts at {table['time'][0]:.4e} s, after the window")
    time, out = table["time"], table["v(rfout)"]
    fundamentals = [rf.tone_amplitude(time, out, f, plan.settle, stop) for f in plan.tones]
    products = [rf.tone_amplitude(time, out, f, plan.settle, stop) for f in plan.products]
    if min(products) < LEAST_PRODUCT * np.mean(fundamentals):
        raise FitError(f"{where}: a third-order product lies under {LEAST_PRODUCT:g} of the tones, too low to read")
    return {
        "tones": plan.tones,
        "source_amplitude": source_amplitude,
        "fundamentals": np.array(fundamentals),
        "products": np.array(products),
        "iip3_dbm": intercept_dbm(source_amplitude, fundamentals, products),
        "iip3_larger_dbm": intercept_dbm(source_amplitude, fundamentals, [max(products)]),
    }
