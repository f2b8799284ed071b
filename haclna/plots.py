"""Plots of the extracted core."""

import argparse
import sys
import tomllib
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from haclna import rf  # noqa: E402
from haclna.post import p1db as compression  # noqa: E402
from haclna.post.stability import read_sparameters  # noqa: E402
from haclna.spiceio import SimulatorOutputError, read_table  # noqa: E402

BAND_GHZ = (5.6, 5.8)
CURVE_POINTS = 81
RANGES = ("high", "low")
STYLES = {"high": "-", "low": "--"}
LIMIT_STYLE = {"color": "red", "linestyle": ":", "linewidth": 1.5}
SIZE_INCHES = (6.4, 4.0)
DPI = 100
ROWS = ("gain", "gain_step", "nf", "s11", "p1db", "stability")


def read_limits(path):
    """Return (min, max) of each row in ROWS from the locked limits file."""
    path = Path(path)
    if not path.is_file():
        raise SimulatorOutputError(f"{path}: no such file")
    rows = {row["name"]: row for row in tomllib.loads(path.read_text()).get("spec", [])}
    limits = {}
    for name in ROWS:
        if name not in rows:
            raise SimulatorOutputError(f"{path}: no row {name}")
        limits[name] = (rows[name].get("min"), rows[name].get("max"))
    return limits


def read_curves(folder, corner):
    """Gain and S11 of both ranges and the high range's noise figure at one corner."""
    run = Path(folder) / "spec" / "curves" / corner
    curves = {}
    for label in RANGES:
        table = read_table(run / f"curves_{label}.txt", ["frequency", "gain_db", "s11_db"], rows=CURVE_POINTS)
        curves[label] = table
    noise = read_table(run / "noise_high.txt", ["frequency", "inoise_spectrum"], rows=CURVE_POINTS)
    curves["nf_db"] = rf.noise_figure_db(noise["inoise_spectrum"])

    # Refuse files from different sweeps
    frequency = curves["high"]["frequency"]
    for other in (curves["low"]["frequency"], noise["frequency"]):
        if not np.allclose(other, frequency, rtol=1e-9):
            raise SimulatorOutputError(f"{run}: the files do not share one frequency sweep")
    curves["frequency"] = frequency
    return curves


def read_compression(folder, corner):
    """Input power and gain of each step of the p1db bench, its ac gain and the P1dB."""
    run = Path(folder) / "spec" / "p1db" / corner
    reference = compression.read_ac_gain(run / "ac.txt")
    _, pin, gain = compression.read_steps(run / "tone.txt")
    return pin, gain, reference, rf.p1db_dbm(pin, gain, reference_db=reference)


def read_stability(folder, corner):
    """Frequency and Rollett k of both ranges."""
    run = Path(folder) / "spec" / "stability" / corner
    result = {}
    for label in RANGES:
        frequency, matrix = read_sparameters(run / f"sparam_{label}.txt")
        result[label] = (frequency, rf.rollett_k(frequency, matrix))
    return result


def new_axes():
    figure, axes = plt.subplots(figsize=SIZE_INCHES, dpi=DPI)
    axes.grid(True, color="0.85")
    return figure, axes


def mark_band(axes, value, label):
    axes.axvspan(*BAND_GHZ, color="0.92", zorder=0)
    axes.hlines(value, *BAND_GHZ, label=label, zorder=3, **LIMIT_STYLE)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plots: wrote {path}", flush=True)


def plot_gain(curves, corners, limits, path):
    figure, axes = new_axes()
    for index, corner in enumerate(corners):
        data = curves[corner]
        for label in RANGES:
            axes.plot(data["frequency"] / 1e9, data[label]["gain_db"], STYLES[label], color=f"C{index}",
                      label=f"{corner}, {label} range")
    mark_band(axes, limits["gain"][0], f"high range limit, {limits['gain'][0]:g} dB")
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Gain (dB)")
    axes.set_title("Gain into the mixer load, extracted core")
    axes.legend(fontsize=7, loc="lower center", ncol=2)
    save(figure, path)


def plot_step(curves, corners, limits, path):
    figure, axes = new_axes()
    for index, corner in enumerate(corners):
        data = curves[corner]
        axes.plot(data["frequency"] / 1e9, data["high"]["gain_db"] - data["low"]["gain_db"], color=f"C{index}",
                  label=corner)
    low, high = limits["gain_step"]
    mark_band(axes, [low, high], f"limits, {low:g} and {high:g} dB")
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Gain step, high less low range (dB)")
    axes.set_title("Gain step between the ranges, extracted core")
    axes.legend(fontsize=7)
    save(figure, path)


def plot_noise_figure(curves, corners, limits, path):
    figure, axes = new_axes()
    for index, corner in enumerate(corners):
        data = curves[corner]
        axes.plot(data["frequency"] / 1e9, data["nf_db"], color=f"C{index}", label=corner)
    mark_band(axes, limits["nf"][1], f"limit, {limits['nf'][1]:g} dB")
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Noise figure (dB)")
    axes.set_title("Noise figure, high range, 290 K source, extracted core")
    axes.legend(fontsize=7)
    save(figure, path)


def plot_s11(curves, corners, limits, path):
    figure, axes = new_axes()
    for index, corner in enumerate(corners):
        data = curves[corner]
        for label in RANGES:
            axes.plot(data["frequency"] / 1e9, data[label]["s11_db"], STYLES[label], color=f"C{index}",
                      label=f"{corner}, {label} range")
    mark_band(axes, limits["s11"][1], f"limit, {limits['s11'][1]:g} dB")
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("S11 (dB)")
    axes.set_title("Input reflection, extracted core")

    # Leave headroom above the curves for the legend
    bottom, top = axes.get_ylim()
    axes.set_ylim(bottom, top + 0.4 * (top - bottom))
    axes.legend(fontsize=7, loc="upper right", ncol=2)
    save(figure, path)


def plot_compression(corner, pin, gain, reference, point, limits, path):
    figure, axes = new_axes()
    axes.plot(pin, gain, "o-", markersize=3, color="C0", label="gain, low range")
    axes.axhline(reference - 1, color="0.5", linestyle="--", linewidth=1, label="ac gain less 1 dB")
    axes.axvline(point, color="C0", linewidth=1, label=f"P1dB, {point:.1f} dBm")
    axes.axvline(limits["p1db"][0], label=f"limit, {limits['p1db'][0]:g} dBm", **LIMIT_STYLE)
    axes.set_xlabel("Available input power (dBm)")
    axes.set_ylabel("Gain at 5.7 GHz (dB)")
    axes.set_title(f"Compression, low range, {corner}, extracted core")
    axes.legend(fontsize=7, loc="lower left")
    save(figure, path)


def plot_stability(corner, stability, limits, path):
    figure, axes = new_axes()
    for label in RANGES:
        frequency, k = stability[label]
        axes.semilogy(frequency / 1e9, k, STYLES[label], color="C0", label=f"{label} range")
    axes.axhline(limits["stability"][0], label=f"limit, k > {limits['stability'][0]:g}", **LIMIT_STYLE)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Rollett k")
    axes.set_title(f"Rollett k with the mixer load, {corner}, extracted core")
    axes.legend(fontsize=7)
    save(figure, path)


def corner_lists(text):
    """FIGURE=CORNER[,CORNER] pairs into a dict of lists."""
    result = {}
    for item in text:
        name, _, corners = item.partition("=")
        if not name or not corners:
            raise SystemExit(f"plots: {item} is not FIGURE=CORNER[,CORNER]")
        result[name] = corners.split(",")
    return result


FIGURES = ("gain", "step", "nf", "s11", "p1db", "stability")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--curves", type=Path, required=True, help="output folder of the curves bench's signoff sim")
    parser.add_argument("--transients", type=Path, required=True, help="output folder of the stability and p1db benches")
    parser.add_argument("--limits", type=Path, default=Path("signoff/haclna.limits.toml"))
    parser.add_argument("--out", type=Path, default=Path("doc"))
    parser.add_argument("--typical", default="tt_27C_1v2", help="corner drawn beside each worst one")
    parser.add_argument("worst", nargs="+", help="worst corners of each figure, as FIGURE=CORNER[,CORNER] for " + ", ".join(FIGURES))
    arguments = parser.parse_args(argv)
    worst = corner_lists(arguments.worst)
    missing = [name for name in FIGURES if name not in worst]
    if missing:
        raise SystemExit(f"plots: no worst corner given for {', '.join(missing)}")
    drawn = {name: [arguments.typical] + [c for c in worst[name] if c != arguments.typical] for name in FIGURES}

    # Read every run before drawing anything
    try:
        limits = read_limits(arguments.limits)
        curves = {}
        for corner in sorted({c for name in ("gain", "step", "nf", "s11") for c in drawn[name]}):
            print(f"plots: reading the curves at {corner}", flush=True)
            curves[corner] = read_curves(arguments.curves, corner)
        p1db_corner, stability_corner = worst["p1db"][0], worst["stability"][0]
        print(f"plots: reading the p1db run at {p1db_corner} and the stability run at {stability_corner}", flush=True)
        pin, gain, reference, point = read_compression(arguments.transients, p1db_corner)
        stability = read_stability(arguments.transients, stability_corner)
    except (SimulatorOutputError, ValueError) as error:
        raise SystemExit(f"plots: {error}") from None

    # Draw
    out = arguments.out
    plot_gain(curves, drawn["gain"], limits, out / "gain.png")
    plot_step(curves, drawn["step"], limits, out / "gain_step.png")
    plot_noise_figure(curves, drawn["nf"], limits, out / "noise_figure.png")
    plot_s11(curves, drawn["s11"], limits, out / "s11.png")
    plot_compression(p1db_corner, pin, gain, reference, point, limits, out / "p1db.png")
    plot_stability(stability_corner, stability, limits, out / "stability.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
