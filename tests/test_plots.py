"""Plots read from the run folders."""

import struct
from pathlib import Path

import numpy as np
import pytest

from haclna import plots
from haclna.post import p1db as compression

CORNERS = ["tt", "ss"]
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "haclna.limits.toml"

# gain 20 dB, falling 0.5 dB a step after step 4, so 1 dB down at step 6
STEP_GAIN_DB = [20.0 - 0.5 * max(step - 4, 0) for step in range(compression.STEPS)]
ONE_DB_STEP = 6
SMALL_DBM, LEVELS_DBM = compression.step_levels("low")


def write_table(path, names, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def write_runs(root):
    curves, typical = root / "curves", root / "typical"
    frequency = np.linspace(4e9, 8e9, plots.CURVE_POINTS)
    for corner in CORNERS:
        folder = curves / "spec" / "curves" / corner
        for label, gain in (("high", 25.0), ("low", 19.0)):
            write_table(folder / f"curves_{label}.txt", ["frequency", "gain_db", "s11_db"],
                        [frequency, np.full_like(frequency, gain), np.full_like(frequency, -15.0)])
        write_table(folder / "noise_high.txt", ["frequency", "inoise_spectrum"], [frequency, np.full_like(frequency, 1e-9)])

    # matched pads, k = (1 + 0.5^4) / (2 0.5^2)
    sweep = np.linspace(1e9, 20e9, 191)
    pad = [np.zeros_like(sweep), np.zeros_like(sweep), np.full_like(sweep, 0.5), np.zeros_like(sweep)]
    names = ["frequency"] + [f"{part}({name})" for name in ("S_1_1", "S_1_2", "S_2_1", "S_2_2") for part in ("real", "imag")]
    for label in plots.RANGES:
        write_table(typical / "spec" / "stability" / "tt" / f"sparam_{label}.txt", names, [sweep] + pad[:2] + pad[2:] * 2 + pad[:2])

    # stepped tone as the p1db bench drives it, 32 samples a period, and its ac gain
    periods = compression.SETTLE_PERIODS + compression.STEPS * compression.DWELL_PERIODS
    time = np.arange(periods * 32 + 4) / (32 * compression.FREQUENCY)
    step = np.floor((time * compression.FREQUENCY - compression.SETTLE_PERIODS) / compression.DWELL_PERIODS).astype(int)
    settling = step < 0
    step = np.clip(step, 0, compression.STEPS - 1)
    level = np.where(settling, SMALL_DBM, LEVELS_DBM[step])
    gain = np.where(settling, 20.0, np.array(STEP_GAIN_DB)[step])
    source = np.sqrt(400 * 10 ** ((level - 30) / 10)) * np.sin(2 * np.pi * compression.FREQUENCY * time)
    output = 10 ** (gain / 20) * source / 2
    folder = typical / "spec" / "p1db" / "tt"
    write_table(folder / "tone.txt", ["time", "v(src)", "v(rfout)"], [time, source, output])
    write_table(folder / "ac.txt", ["frequency", "h_re", "h_im"], [[compression.FREQUENCY], [0.0], [-10.0 / 2]])
    return curves, typical


def arguments(root, out):
    curves, typical = root / "curves", root / "typical"
    worst = ["gain=ss", "step=ss", "nf=ss", "s11=ss,tt", "p1db=tt", "stability=tt"]
    return ["--curves", str(curves), "--transients", str(typical), "--limits", str(LIMITS), "--out", str(out),
            "--typical", "tt"] + worst


def png_size(path):
    width, height = struct.unpack(">II", path.read_bytes()[16:24])
    return width, height


def test_compression_steps_give_their_power_and_gain(tmp_path):
    _, typical = write_runs(tmp_path)
    pin, gain, reference, point = plots.read_compression(typical, "tt")
    assert reference == pytest.approx(20.0, abs=1e-9)
    assert pin == pytest.approx(LEVELS_DBM, abs=1e-3)
    assert gain == pytest.approx(STEP_GAIN_DB, abs=1e-3)
    assert point == pytest.approx(LEVELS_DBM[ONE_DB_STEP], abs=1e-2)


def test_stability_and_noise_figure_of_known_inputs(tmp_path):
    curves, typical = write_runs(tmp_path)
    frequency, k = plots.read_stability(typical, "tt")["high"]
    assert k == pytest.approx(np.full(191, 2.125), rel=1e-9)
    nf = plots.read_curves(curves, "tt")["nf_db"]
    assert nf == pytest.approx(np.full(81, 10 * np.log10(1 + 1e-18 / (4 * 1.380649e-23 * 290 * 50))), rel=1e-9)


def test_limits_come_from_the_locked_file():
    limits = plots.read_limits(LIMITS)
    assert limits["gain"] == (10, None)
    assert limits["gain_step"] == (4.5, 7.5)
    assert limits["nf"] == (None, 5.0)
    assert limits["s11"] == (None, -8)
    assert limits["p1db"] == (-22, None)
    assert limits["stability"] == (1.0, None)


def test_every_plot_is_drawn(tmp_path):
    write_runs(tmp_path)
    out = tmp_path / "doc"
    out.mkdir()
    assert plots.main(arguments(tmp_path, out)) == 0
    names = sorted(path.name for path in out.iterdir())
    assert names == ["gain.png", "gain_step.png", "noise_figure.png", "p1db.png", "s11.png", "stability.png"]
    assert png_size(out / "gain.png") == (640, 400)


def test_a_figure_without_its_worst_corner_fails(tmp_path):
    write_runs(tmp_path)
    out = tmp_path / "doc"
    out.mkdir()
    with pytest.raises(SystemExit, match="no worst corner given for nf"):
        plots.main([item for item in arguments(tmp_path, out) if not item.startswith("nf=")])
    assert list(out.iterdir()) == []


@pytest.mark.parametrize("damage", ["missing noise", "garbled curve", "short curve", "cut tone", "missing sparam"])
def test_missing_or_garbled_run_fails_and_draws_nothing(tmp_path, damage):
    curves, typical = write_runs(tmp_path)
    if damage == "missing noise":
        (curves / "spec" / "curves" / "ss" / "noise_high.txt").unlink()
    elif damage == "garbled curve":
        path = curves / "spec" / "curves" / "ss" / "curves_low.txt"
        path.write_text(path.read_text().replace("-1.5", "-l.5", 1))
    elif damage == "short curve":
        path = curves / "spec" / "curves" / "tt" / "curves_high.txt"
        path.write_text("".join(path.read_text().splitlines(keepends=True)[:-1]))
    elif damage == "cut tone":
        path = typical / "spec" / "p1db" / "tt" / "tone.txt"
        path.write_text("".join(path.read_text().splitlines(keepends=True)[:2000]))
    else:
        (typical / "spec" / "stability" / "tt" / "sparam_low.txt").unlink()
    out = tmp_path / "doc"
    out.mkdir()
    with pytest.raises(SystemExit, match="^plots: "):
        plots.main(arguments(tmp_path, out))
    assert list(out.iterdir()) == []
