"""Burst gains and step checks of the whole-circuit transient."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from haclna.post import function

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = function.FREQUENCY
PERIOD = 1 / FREQUENCY
STOP = 3.411e-6
SOURCE = 6.325e-3

# gains of the four bursts in dB, and their phases in rad
GAINS = {"gain_first_high_db": 21.8, "gain_low_db": 16.1, "gain_lowest_db": 9.7, "gain_high_db": 21.5}
PHASES = {"gain_first_high_db": 0.4, "gain_low_db": -1.1, "gain_lowest_db": 2.9, "gain_high_db": 2.0}


def burst_time(seed, longest=PERIOD / 32, coarse=5e-9):
    """Coarse steps outside the bursts and uneven ones inside, with points at each burst's ends."""
    generator = np.random.default_rng(seed)
    time = np.arange(0.0, STOP, coarse)
    pieces = [[STOP]]
    for start, stop in function.BURSTS.values():
        time = time[(time < start) | (time > stop)]
        steps = generator.uniform(0.3, 1.0, int(2 * (stop - start) / (0.3 * longest))) * longest
        inside = start + np.cumsum(steps)
        pieces.append(np.concatenate([[start], inside[inside < stop], [stop]]))
    return np.unique(np.concatenate([time] + pieces))


def tones(time):
    """Source gated off at each burst's ends as in the deck, and an output that runs on to them."""
    source = np.zeros_like(time)
    output = np.zeros_like(time)
    for name, (start, stop) in function.BURSTS.items():
        phase = 2 * np.pi * FREQUENCY * time
        gate = (time > start) & (time < stop)
        source[gate] = SOURCE * np.sin(phase[gate])
        on = (time > start) & (time <= stop)
        amplitude = SOURCE / 2 * 10 ** (GAINS[name] / 20)
        output[on] = 0.02 + amplitude * np.sin(phase[on] + PHASES[name]) + 0.1 * amplitude * np.sin(2 * phase[on])
    return {"time": time, "v(src)": source, "v(rfout)": output}


def write_tone(folder, table):
    folder.mkdir(parents=True, exist_ok=True)
    columns = np.column_stack([table["time"], table["v(src)"], table["v(rfout)"]])
    np.savetxt(folder / "tone.txt", columns, fmt="%.10e", header="time v(src) v(rfout)", comments="")
    return folder


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "haclna.post.function"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def test_burst_gains_read_the_known_tones():
    gains = function.burst_gains(tones(burst_time(seed=1)))
    assert gains == pytest.approx(GAINS, abs=1e-3)


def test_step_and_high_change_follow_the_gains():
    figures = function.range_figures(GAINS)
    assert figures["step_db"] == pytest.approx(5.7, abs=1e-12)
    assert figures["step2_db"] == pytest.approx(6.4, abs=1e-12)
    assert figures["high_change_db"] == pytest.approx(0.3, abs=1e-12)

    # Take the size of the change in either direction
    swapped = dict(GAINS, gain_first_high_db=21.5, gain_high_db=21.8)
    assert function.range_figures(swapped)["high_change_db"] == pytest.approx(0.3, abs=1e-12)


def test_longest_step_sees_only_its_burst():
    start, stop = function.BURSTS["gain_low_db"]
    time = np.array([0.0, start - 1e-9, start, start + 2e-12, stop - 5e-12, stop, stop + 4e-9])
    assert function.longest_step(time, start, stop) == pytest.approx(stop - 5e-12 - start - 2e-12, rel=1e-9)

    # Count a coarse step that runs into the burst
    fine = np.arange(start + 3e-12, stop, 2e-12)
    time = np.concatenate([[0.0, start - 1e-9], fine, [stop, stop + 4e-9]])
    assert function.longest_step(time, start, stop) == pytest.approx(1e-9 + 3e-12, rel=1e-6)


def test_fine_bursts_pass_the_step_check(capsys):
    function.check_steps(burst_time(seed=2))
    assert capsys.readouterr().out.count("longest step") == 4


def test_a_step_over_a_thirtieth_of_a_period_fails():
    time = burst_time(seed=3)
    start, stop = function.BURSTS["gain_low_db"]
    middle = 0.5 * (start + stop)

    # Open one step of a twentieth of a period inside the low burst
    gap = (time > middle) & (time < middle + PERIOD / 20)
    time = np.sort(np.concatenate([time[~gap], [middle, middle + PERIOD / 20]]))
    with pytest.raises(ValueError, match=r"3\.197 us .* over T/30"):
        function.check_steps(time)


def test_a_step_of_exactly_a_thirtieth_passes():
    start, stop = function.BURSTS["gain_first_high_db"]
    count = math.ceil((stop - start) * FREQUENCY * 30)
    time = np.concatenate([[0.0], start + np.arange(count) * PERIOD / 30, [stop, STOP]])
    assert function.longest_step(time, start, stop) == pytest.approx(PERIOD / 30, rel=1e-6)
    function.check_steps(time, bursts={"first": (start, stop)})


def test_transient_short_of_a_burst_fails():
    time = burst_time(seed=4)
    with pytest.raises(ValueError, match="do not cover"):
        function.check_steps(time[time < 3.409e-6])


def test_post_script_prints_the_figures(tmp_path):
    result = run_post(write_tone(tmp_path, tones(burst_time(seed=5))))
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(printed["gain_low_db"]) == pytest.approx(16.1, abs=1e-3)
    assert float(printed["step_db"]) == pytest.approx(5.7, abs=2e-3)
    assert float(printed["step2_db"]) == pytest.approx(6.4, abs=2e-3)
    assert float(printed["high_change_db"]) == pytest.approx(0.3, abs=2e-3)


def test_post_script_fails_on_coarse_steps(tmp_path):
    # 15 points a period, as the pacing sine gave after a range change
    result = run_post(write_tone(tmp_path, tones(burst_time(seed=6, longest=PERIOD / 15))))
    assert result.returncode != 0
    assert "over T/30" in result.stderr
    assert " = " not in result.stdout


def test_post_script_fails_without_its_file(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "no such file" in result.stderr
