"""Plots read from the run folders."""

import struct
from pathlib import Path

import numpy as np
import pytest

from haclna import plots
from haclna.post import p1db as compression

CORNERS = ["tt", "ss"]
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "haclna.limits.toml"

# low range at 20 dB, falling 0.5 dB a step after step 4, so 1 dB down at step 6; lowest range
# at 8 dB, falling after step 3, so 1 dB down at step 5
AC_GAIN_DB = {"low": 20.0, "lowest": 8.0}
KNEE_STEP = {"low": 4, "lowest": 3}
STEP_GAIN_DB = {label: [gain - 0.5 * max(step - KNEE_STEP[label], 0) for step in range(compression.STEPS)]
                for label, gain in AC_GAIN_DB.items()}
CURVE_GAIN_DB = {"high": 25.0, "low": 19.0, "lowest": 12.5}


def write_table(path, names, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def write_runs(root):
    curves, typical = root / "curves", root / "typical"
    frequency = np.linspace(4e9, 8e9, plots.CURVE_POINTS)
    for corner in CORNERS:
        folder = curves / "spec" / "curves" / corner
        for label, gain in CURVE_GAIN_DB.items():
            write_table(folder / f"curves_{label}.txt", ["frequency", "gain_db", "s11_db"],
                        [frequency, np.full_like(frequency, gain), np.full_like(frequency, -15.0)])
        write_table(folder / "noise_high.txt", ["frequency", "inoise_spectrum"], [frequency, np.full_like(frequency, 1e-9)])

    # matched pads, k = (1 + 0.5^4) / (2 0.5^2)
    sweep = np.linspace(1e9, 20e9, 191)
    pad = [np.zeros_like(sweep), np.zeros_like(sweep), np.full_like(sweep, 0.5), np.zeros_like(sweep)]
    names = ["frequency"] + [f"{part}({name})" for name in ("S_1_1", "S_1_2", "S_2_1", "S_2_2") for part in ("real", "imag")]
    for label in plots.RANGES:
        write_table(typical / "spec" / "stability" / "tt" / f"sparam_{label}.txt", names, [sweep] + pad[:2] + pad[2:] * 2 + pad[:2])

    # stepped tone of each range as the p1db bench drives it, 32 samples a period, and its ac gain
    periods = compression.SETTLE_PERIODS + compression.STEPS * compression.DWELL_PERIODS
    time = np.arange(periods * 32 + 4) / (32 * compression.FREQUENCY)
    step = np.floor((time * compression.FREQUENCY - compression.SETTLE_PERIODS) / compression.DWELL_PERIODS).astype(int)
    settling = step < 0
    step = np.clip(step, 0, compression.STEPS - 1)
    folder = typical / "spec" / "p1db" / "tt"
    for label, ac_gain in AC_GAIN_DB.items():
        small_dbm, levels_dbm = compression.step_levels(label)
        level = np.where(settling, small_dbm, levels_dbm[step])
        gain = np.where(settling, ac_gain, np.array(STEP_GAIN_DB[label])[step])
        source = np.sqrt(400 * 10 ** ((level - 30) / 10)) * np.sin(2 * np.pi * compression.FREQUENCY * time)
        output = 10 ** (gain / 20) * source / 2
        ac_name, tone_name = compression.FILES[label]
        write_table(folder / tone_name, ["time", "v(src)", "v(rfout)"], [time, source, output])
        write_table(folder / ac_name, ["frequency", "h_re", "h_im"],
                    [[compression.FREQUENCY], [0.0], [-(10 ** (ac_gain / 20)) / 2]])
    return curves, typical


def arguments(root, out):
    curves, typical = root / "curves", root / "typical"
    worst = ["gain=ss", "step=ss", "nf=ss", "s11=ss,tt", "p1db=tt", "stability=tt"]
    return ["--curves", str(curves), "--transients", str(typical), "--limits", str(LIMITS), "--out", str(out),
            "--typical", "tt"] + worst


def png_size(path):
    width, height = struct.unpack(">II", path.read_bytes()[16:24])
    return width, height


@pytest.mark.parametrize("label", ["low", "lowest"])
def test_compression_steps_give_their_power_and_gain(tmp_path, label):
    _, typical = write_runs(tmp_path)
    pin, gain, reference, point = plots.read_compression(typical, "tt", label)
    _, levels_dbm = compression.step_levels(label)
    assert reference == pytest.approx(AC_GAIN_DB[label], abs=1e-9)
    assert pin == pytest.approx(levels_dbm, abs=1e-3)
    assert gain == pytest.approx(STEP_GAIN_DB[label], abs=1e-3)
    assert point == pytest.approx(levels_dbm[KNEE_STEP[label] + 2], abs=1e-2)


def test_curves_of_every_range_share_one_sweep(tmp_path):
    curves, _ = write_runs(tmp_path)
    data = plots.read_curves(curves, "ss")
    for label, gain in CURVE_GAIN_DB.items():
        assert data[label]["gain_db"] == pytest.approx(np.full(81, gain))
        assert data[label]["s11_db"] == pytest.approx(np.full(81, -15.0))
    assert data["frequency"] == pytest.approx(np.linspace(4e9, 8e9, 81))

    # a lowest range swept over other frequencies is refused
    path = curves / "spec" / "curves" / "ss" / "curves_lowest.txt"
    frequency = np.linspace(4e9, 9e9, plots.CURVE_POINTS)
    write_table(path, ["frequency", "gain_db", "s11_db"], [frequency, np.full(81, 12.5), np.full(81, -15.0)])
    with pytest.raises(plots.SimulatorOutputError, match="one frequency sweep"):
        plots.read_curves(curves, "ss")


def test_stability_and_noise_figure_of_known_inputs(tmp_path):
    curves, typical = write_runs(tmp_path)
    stability = plots.read_stability(typical, "tt")
    assert sorted(stability) == ["high", "low", "lowest"]
    for frequency, k in stability.values():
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


def test_second_step_is_drawn_at_its_own_corners(tmp_path, capsys):
    write_runs(tmp_path)
    out = tmp_path / "doc"
    out.mkdir()

    # Read the step's corner ss even when step2 names only tt, and fail on a step2 corner without a run
    assert plots.main(arguments(tmp_path, out) + ["step2=tt"]) == 0
    assert "reading the curves at ss" in capsys.readouterr().out
    with pytest.raises(SystemExit, match="^plots: .*no such file"):
        plots.main(arguments(tmp_path, out) + ["step2=ff"])


def test_an_unknown_figure_fails(tmp_path):
    write_runs(tmp_path)
    out = tmp_path / "doc"
    out.mkdir()
    with pytest.raises(SystemExit, match="no figure named stpe2"):
        plots.main(arguments(tmp_path, out) + ["stpe2=ss"])
    assert list(out.iterdir()) == []


def test_a_figure_without_its_worst_corner_fails(tmp_path):
    write_runs(tmp_path)
    out = tmp_path / "doc"
    out.mkdir()
    with pytest.raises(SystemExit, match="no worst corner given for nf"):
        plots.main([item for item in arguments(tmp_path, out) if not item.startswith("nf=")])
    assert list(out.iterdir()) == []


@pytest.mark.parametrize("damage", ["missing noise", "garbled curve", "short curve", "cut tone", "missing sparam",
                                    "missing lowest curve", "missing lowest ac", "missing lowest tone",
                                    "cut lowest tone", "missing lowest sparam"])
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
    elif damage == "missing sparam":
        (typical / "spec" / "stability" / "tt" / "sparam_low.txt").unlink()
    elif damage == "missing lowest curve":
        (curves / "spec" / "curves" / "tt" / "curves_lowest.txt").unlink()
    elif damage == "missing lowest ac":
        (typical / "spec" / "p1db" / "tt" / "ac_lowest.txt").unlink()
    elif damage == "missing lowest tone":
        (typical / "spec" / "p1db" / "tt" / "tone_lowest.txt").unlink()
    elif damage == "cut lowest tone":
        path = typical / "spec" / "p1db" / "tt" / "tone_lowest.txt"
        path.write_text("".join(path.read_text().splitlines(keepends=True)[:2000]))
    else:
        (typical / "spec" / "stability" / "tt" / "sparam_lowest.txt").unlink()
    out = tmp_path / "doc"
    out.mkdir()
    with pytest.raises(SystemExit, match="^plots: "):
        plots.main(arguments(tmp_path, out))
    assert list(out.iterdir()) == []
