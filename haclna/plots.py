"""Plots of the extracted core."""

import argparse
import sys
import tomllib
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

from haclna import rf  # noqa: E402
from haclna.post import p1db as compression  # noqa: E402
from haclna.post.stability import read_sparameters  # noqa: E402
from haclna.spiceio import SimulatorOutputError, read_table  # noqa: E402

BAND_GHZ = (5.6, 5.8)
CURVE_POINTS = 81
RANGES = ("high", "low", "lowest")
STYLES = {"high": "-", "low": "--", "lowest": "-."}
STEPS = (("high", "low"), ("low", "lowest"))
STEP_STYLES = ("-", "--")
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
    """Gain and S11 of every range and the high range's noise figure at one corner."""
    run = Path(folder) / "spec" / "curves" / corner
    curves = {}
    for label in RANGES:
        table = read_table(run / f"curves_{label}.txt", ["frequency", "gain_db", "s11_db"], rows=CURVE_POINTS)
        curves[label] = table
    noise = read_table(run / "noise_high.txt", ["frequency", "inoise_spectrum"], rows=CURVE_POINTS)
    curves["nf_db"] = rf.noise_figure_db(noise["inoise_spectrum"])

    # Refuse files from different sweeps
    frequency = curves["high"]["frequency"]
    for other in [curves[label]["frequency"] for label in RANGES[1:]] + [noise["frequency"]]:
        if not np.allclose(other, frequency, rtol=1e-9):
            raise SimulatorOutputError(f"{run}: the files do not share one frequency sweep")
    curves["frequency"] = frequency
    return curves


def read_compression(folder, corner, label="low"):
    """Input power and gain of each step of one range's p1db run, its ac gain and the P1dB."""
    run = Path(folder) / "spec" / "p1db" / corner
    ac_name, tone_name = compression.FILES[label]
    reference = compression.read_ac_gain(run / ac_name)
    _, pin, gain = compression.read_steps(run / tone_name, label)
    return pin, gain, reference, rf.p1db_dbm(pin, gain, reference_db=reference)


def read_stability(folder, corner):
    """Frequency and Rollett k of every range."""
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


def key_legend(axes, corners, styles, **options):
    """Legend of one color a corner and one line style a range or step, then the limits."""
    handles = [Line2D([], [], color=f"C{index}", label=corner) for index, corner in enumerate(corners)]
    handles += [Line2D([], [], color="0.3", linestyle=style, label=label) for label, style in styles.items()]
    handles += axes.get_legend_handles_labels()[0]
    axes.legend(handles=handles, fontsize=7, **options)


def leave_room_below(axes, fraction):
    bottom, top = axes.get_ylim()
    axes.set_ylim(bottom - fraction * (top - bottom), top)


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
            axes.plot(data["frequency"] / 1e9, data[label]["gain_db"], STYLES[label], color=f"C{index}")
    mark_band(axes, limits["gain"][0], f"high range limit, {limits['gain'][0]:g} dB")
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Gain (dB)")
    axes.set_title("Gain into the mixer load, extracted core")

    # Leave room below the lowest range for the legend
    leave_room_below(axes, 0.25)
    key_legend(axes, corners, {f"{label} range": STYLES[label] for label in RANGES}, loc="lower center", ncol=3)
    save(figure, path)


def plot_step(curves, corners_of_step, limits, path):
    figure, axes = new_axes()
    colors = {}
    for (upper, lower), style, corners in zip(STEPS, STEP_STYLES, corners_of_step):
        for corner in corners:
            color = colors.setdefault(corner, f"C{len(colors)}")
            data = curves[corner]
            axes.plot(data["frequency"] / 1e9, data[upper]["gain_db"] - data[lower]["gain_db"], style, color=color)

    # The second step is held to the first step's limits, so one band serves both.
    low, high = limits["gain_step"]
    mark_band(axes, [low, high], f"limits, {low:g} and {high:g} dB")
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Gain step (dB)")
    axes.set_title("Gain steps between the ranges, extracted core")

    # Leave room below the lower limit for the legend
    leave_room_below(axes, 0.25)
    steps = {f"{upper} less {lower}": style for (upper, lower), style in zip(STEPS, STEP_STYLES)}
    key_legend(axes, list(colors), steps, loc="lower center", ncol=3)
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
            axes.plot(data["frequency"] / 1e9, data[label]["s11_db"], STYLES[label], color=f"C{index}")
    mark_band(axes, limits["s11"][1], f"limit, {limits['s11'][1]:g} dB")
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("S11 (dB)")
    axes.set_title("Input reflection, extracted core")

    # Leave headroom above the curves for the legend
    bottom, top = axes.get_ylim()
    axes.set_ylim(bottom, top + 0.4 * (top - bottom))
    key_legend(axes, corners, {f"{label} range": STYLES[label] for label in RANGES}, loc="upper right", ncol=2)
    save(figure, path)


def plot_compression(corner, runs, limits, path):
    figure, axes = new_axes()
    gains, points = [], []
    for index, (label, (pin, gain, reference, point)) in enumerate(runs.items()):
        color = f"C{index}"
        gains += axes.plot(pin, gain, "o-", markersize=3, color=color, label=f"{label} range")
        axes.axhline(reference - 1, color=color, linestyle="--", linewidth=1)
        points.append(axes.axvline(point, color=color, linewidth=1, label=f"P1dB, {label}, {point:.1f} dBm"))
    references = Line2D([], [], color="0.3", linestyle="--", linewidth=1, label="ac gain less 1 dB")

    # The lowest range is held to the low range's limit, so one line serves both.
    limit = axes.axvline(limits["p1db"][0], label=f"limit, {limits['p1db'][0]:g} dBm", **LIMIT_STYLE)
    axes.set_xlabel("Available input power (dBm)")
    axes.set_ylabel("Gain at 5.7 GHz (dB)")
    axes.set_title(f"Compression, {' and '.join(runs)} ranges, {corner}, extracted core")

    # Leave headroom above the curves for the legend
    bottom, top = axes.get_ylim()
    axes.set_ylim(bottom, top + 0.35 * (top - bottom))
    axes.legend(handles=gains + [references] + points + [limit], fontsize=7, loc="upper center", ncol=3)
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
COMPRESSED = ("low", "lowest")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--curves", type=Path, required=True, help="output folder of the curves bench's signoff sim")
    parser.add_argument("--transients", type=Path, required=True, help="output folder of the stability and p1db benches")
    parser.add_argument("--limits", type=Path, default=Path("signoff/haclna.limits.toml"))
    parser.add_argument("--out", type=Path, default=Path("doc"))
    parser.add_argument("--typical", default="tt_27C_1v2", help="corner drawn beside each worst one")
    parser.add_argument("worst", nargs="+", help="worst corners of each figure, as FIGURE=CORNER[,CORNER] for "
                        + ", ".join(FIGURES) + ", and step2 for the second step, which defaults to the step's corners")
    arguments = parser.parse_args(argv)
    worst = corner_lists(arguments.worst)
    missing = [name for name in FIGURES if name not in worst]
    if missing:
        raise SystemExit(f"plots: no worst corner given for {', '.join(missing)}")
    unknown = [name for name in worst if name not in FIGURES + ("step2",)]
    if unknown:
        raise SystemExit(f"plots: no figure named {', '.join(unknown)}")
    worst.setdefault("step2", worst["step"])
    drawn = {name: [arguments.typical] + [c for c in corners if c != arguments.typical]
             for name, corners in worst.items()}

    # Read every run before drawing anything
    try:
        limits = read_limits(arguments.limits)
        curves = {}
        for corner in sorted({c for name in ("gain", "step", "step2", "nf", "s11") for c in drawn[name]}):
            print(f"plots: reading the curves at {corner}", flush=True)
            curves[corner] = read_curves(arguments.curves, corner)
        p1db_corner, stability_corner = worst["p1db"][0], worst["stability"][0]
        print(f"plots: reading the p1db run at {p1db_corner} and the stability run at {stability_corner}", flush=True)
        compressed = {label: read_compression(arguments.transients, p1db_corner, label) for label in COMPRESSED}
        stability = read_stability(arguments.transients, stability_corner)
    except (SimulatorOutputError, ValueError) as error:
        raise SystemExit(f"plots: {error}") from None

    # Draw
    out = arguments.out
    plot_gain(curves, drawn["gain"], limits, out / "gain.png")
    plot_step(curves, (drawn["step"], drawn["step2"]), limits, out / "gain_step.png")
    plot_noise_figure(curves, drawn["nf"], limits, out / "noise_figure.png")
    plot_s11(curves, drawn["s11"], limits, out / "s11.png")
    plot_compression(p1db_corner, compressed, limits, out / "p1db.png")
    plot_stability(stability_corner, stability, limits, out / "stability.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
