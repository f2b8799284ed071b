"""Noise figure tests."""

import math

import numpy as np
import pytest

from haclna import rf
from haclna.spiceio import read_table


@pytest.mark.parametrize("deck, loss_db", [("pad_3db_pi.sp", 3.0), ("pad_6db_t.sp", 6.0)])
def test_matched_pad_has_its_loss_as_noise_figure(ngspice, deck, loss_db):
    folder = ngspice(deck)
    table = read_table(folder / "inoise.txt", ["frequency", "inoise_spectrum"], rows=3)
    nf_db = rf.noise_figure_db(table["inoise_spectrum"])
    assert nf_db.shape == table["frequency"].shape
    assert np.all(np.abs(nf_db - loss_db) < 0.05), nf_db


def test_noise_equal_to_the_source_gives_3_db():
    # 4 k T R at 290 K and 50 Ohm, typed from k = 1.380649e-23 J/K
    inoise = math.sqrt(4 * 1.380649e-23 * 290 * 50)
    assert rf.noise_figure_db([inoise])[0] == pytest.approx(10 * math.log10(2), abs=1e-6)
    assert rf.noise_figure_db([0.0])[0] == 0.0


def test_noise_figure_follows_source_and_temperature():
    inoise = math.sqrt(4 * 1.380649e-23 * 290 * 50)
    assert rf.noise_figure_db(inoise, source_ohm=100.0) == pytest.approx(10 * math.log10(1.5), abs=1e-6)
    assert rf.noise_figure_db(inoise, temp_k=580.0) == pytest.approx(10 * math.log10(1.5), abs=1e-6)


@pytest.mark.parametrize("inoise", [[-1e-9], [float("nan")], [float("inf")], []])
def test_noise_figure_rejects_bad_input(inoise):
    with pytest.raises(ValueError):
        rf.noise_figure_db(inoise)
