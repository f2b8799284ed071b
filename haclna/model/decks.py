"""Decks of the model bench, and readers of what they write."""

import os
import subprocess
from pathlib import Path

import numpy as np

from haclna import rf
from haclna.model.fit import LOAD_FARAD, LOAD_OHM, SOURCE_OHM, FitError
from haclna.spiceio import read_table

TONE_HZ = 5.7e9
# The first step is longer, because it starts the tanks from rest. Each later
# step is read over its last 3 periods, after 4 time constants of the loaded Q
# of about 7, when a 3 dB rise still reads about 0.07 dB low.
FIRST_PERIODS = 24
STEP_PERIODS = 12
READ_PERIODS = 3
SWEEP = (4.7e9, 6.7e9, 41)  # gain and output sweep, 50 MHz apart
NOISE_SWEEP = (5.6e9, 5.8e9, 21)
TWO_TONE = (5.69e9, 5.71e9)  # 20 MHz apart: every product has a whole number of periods in 100 ns
TWO_TONE_SETTLE = 20e-9
TWO_TONE_WINDOW = 100e-9

SURROUNDINGS = f"""\
Vsup sup 0 {{vdd:g}}
Rrail sup vdd 1
Rs src rfin {SOURCE_OHM:g} noisy=0
Cmix rfout 0 {LOAD_FARAD:g}
Rmix rfout 0 {LOAD_OHM:g}
Rrange range low_range 1k
"""


class SimulationError(RuntimeError):
    """Raised when ngspice fails or writes less than the deck asks for."""


def transistor_device(header, netlist, root):
    """The transistors: the kit's header, the extracted core and the coils of haclna."""
    return (
        f".include {header}\n.include {netlist}\n.include {Path(root) / 'spice' / 'haclna.spice'}\n"
        "Xdut rfin rfout low_range vdd 0 haclna\n"
    )


def model_device(osdi, card):
    """The compiled model with its parameter card."""
    lines = [f"pre_osdi {osdi}"]
    text = ".model haclna_card haclna_va\n" + "".join(f"+ {name}={value:.10g}\n" for name, value in card.items())
    return {"control": lines, "text": text + "Ndut rfin rfout low_range vdd 0 haclna_card\n"}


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


def ac_deck(device, vdd, options=""):
    """Forward and output sweeps in both ranges, and the supply current."""
    start, stop, points = SWEEP
    control = ["op", "let idd = -i(vsup)", "print idd"]
    for name, level in (("high", 0.0), ("low", vdd)):
        control += [
            f"alter vrange dc = {level:g}",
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
    body = "Vs src 0 dc 0 ac 1\nIout 0 rfout dc 0 ac 0\nVrange range 0 dc 0\n"
    return _deck("model bench: ac sweeps", device, vdd, body, control, options)


def noise_deck(device, vdd, low_range):
    """Input-referred noise of one range. .noise runs on the default solver."""
    start, stop, points = NOISE_SWEEP
    level = vdd if low_range else 0.0
    body = f"Vs src 0 dc 0 ac 1\nVrange range 0 dc {level:g}\n"
    control = [f"noise v(rfout) Vs lin {points} {start:g} {stop:g} 1", "setplot noise1", "wrdata noise.txt inoise_spectrum"]
    return _deck("model bench: noise", device, vdd, body, control)


def tone_levels_dbm(top_dbm):
    """Available source powers of the stepped tone, small-signal first.

    The first step lies 16 dB under the top, where a cubic that compresses by
    1 dB near the top compresses by under 0.05 dB. The steps then rise by 3 to
    6 dB, so that none ends far from settled.
    """
    return [top_dbm - 16.0, top_dbm - 10.0, top_dbm - 6.0, top_dbm - 3.0, top_dbm]


def step_times(count):
    """Start and end of each step of the stepped tone, in s."""
    edges = [0.0, FIRST_PERIODS / TONE_HZ]
    for _ in range(count - 1):
        edges.append(edges[-1] + STEP_PERIODS / TONE_HZ)
    return list(zip(edges[:-1], edges[1:]))


def amplitude_of_dbm(dbm):
    """Open-circuit amplitude of a 50 Ohm source of this available power."""
    return float(np.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (dbm / 10)))


def tone_deck(device, vdd, low_range, top_dbm, options=""):
    """Stepped tone at 5.7 GHz up to top_dbm, starting from the operating point."""
    levels = tone_levels_dbm(top_dbm)
    corners = []
    for (start, stop), dbm in zip(step_times(len(levels)), levels):
        amplitude = amplitude_of_dbm(dbm)
        corners.append(f"{start + (1e-12 if start else 0):.10g} {amplitude:.6g}")
        corners.append(f"{stop:.10g} {amplitude:.6g}")
    level = vdd if low_range else 0.0
    body = (
        f"Vamp amp 0 pwl({' '.join(corners)})\n"
        f"Bs src 0 V = v(amp) * sin(2 * pi * {TONE_HZ:g} * time)\n"
        f"Vrange range 0 dc {level:g}\n"
    )

    # run a little past the last step, so that its window lies inside
    stop = step_times(len(levels))[-1][1] + 2e-12
    control = [
        "save v(src) v(rfout)",
        f"tran {1 / (32 * TONE_HZ):.6g} {stop:.10g} 0 {1 / (16 * TONE_HZ):.6g}",
        "wrdata tone.txt v(src) v(rfout)",
    ]
    return _deck("model bench: stepped tone", device, vdd, body, control, options)


def two_tone_deck(device, vdd, source_amplitude, options=""):
    """Two equal tones in the low range, 20 MHz apart, for the third-order products."""
    f1, f2 = TWO_TONE
    body = (
        f"Bs src 0 V = {source_amplitude:.6g} * (sin(2 * pi * {f1:g} * time) + sin(2 * pi * {f2:g} * time))\n"
        f"Vrange range 0 dc {vdd:g}\n"
    )
    stop = TWO_TONE_SETTLE + TWO_TONE_WINDOW
    control = [
        "save v(src) v(rfout)",
        f"tran {0.025 / f2:.6g} {stop + 2e-12:.10g} 0 {0.025 / f2:.6g}",
        "wrdata twotone.txt v(src) v(rfout)",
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
    """The supply current printed by the ac deck, in A."""
    for line in (Path(where) / "ngspice.log").read_text(errors="replace").splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[0] == "idd" and parts[1] == "=":
            try:
                return float(parts[2])
            except ValueError:
                raise SimulationError(f"{where}: idd is not a number: {line.strip()}") from None
    raise SimulationError(f"{where}: the ac deck printed no idd")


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


def read_noise(where):
    """Frequency and F - 1 of one range."""
    start, stop, points = NOISE_SWEEP
    table = read_table(Path(where) / "noise.txt", ["frequency", "inoise_spectrum"], points)
    factor = 10 ** (rf.noise_figure_db(table["inoise_spectrum"], source_ohm=SOURCE_OHM) / 10)
    return {"noise_frequency": table["frequency"], "noise_excess": factor - 1}


def read_tone(where, top_dbm):
    """Source and output amplitudes of each step, from its last periods."""
    steps = step_times(len(tone_levels_dbm(top_dbm)))
    table = read_table(Path(where) / "tone.txt", ["time", "v(src)", "v(rfout)"])
    if table["time"][-1] < steps[-1][1] * 0.99999:
        raise SimulationError(f"{where}: the transient stops at {table['time'][-1]:.4e} s")
    source, output = [], []
    for start, stop in steps:
        first = stop - READ_PERIODS / TONE_HZ
        source.append(rf.tone_amplitude(table["time"], table["v(src)"], TONE_HZ, first, stop))
        output.append(rf.tone_amplitude(table["time"], table["v(rfout)"], TONE_HZ, first, stop))
    return {"tone_frequency": TONE_HZ, "tone_source": np.array(source), "tone_output": np.array(output)}


def read_two_tone(where, source_amplitude):
    """IIP3 in dBm from the fundamental and the lower and upper third-order products."""
    f1, f2 = TWO_TONE
    table = read_table(Path(where) / "twotone.txt", ["time", "v(src)", "v(rfout)"])
    stop = TWO_TONE_SETTLE + TWO_TONE_WINDOW
    if table["time"][-1] < stop * 0.99999:
        raise SimulationError(f"{where}: the transient stops at {table['time'][-1]:.4e} s")
    start = TWO_TONE_SETTLE
    time, out = table["time"], table["v(rfout)"]
    fundamental = [rf.tone_amplitude(time, out, f, start, stop) for f in (f1, f2)]
    products = [rf.tone_amplitude(time, out, f, start, stop) for f in (2 * f1 - f2, 2 * f2 - f1)]
    if min(products) <= 0:
        raise FitError("a third-order product is zero, so the intercept is undefined")
    pin_dbm = 10 * np.log10(source_amplitude**2 / (8 * SOURCE_OHM) / 1e-3)
    rise = 20 * np.log10(np.mean(fundamental) / np.mean(products))
    return float(pin_dbm + rise / 2)
