"""Tests of the noise folding"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

from folding import (autozero_weights, band_rms_density, cds_weight, folded, integrated,  # noqa: E402
                     sampled_once, white_equivalent)

RATE = 1e6
BAND = np.linspace(10, 1000, 100)


def white(level, top):
    frequency = np.logspace(0, np.log10(top), 4001)
    return frequency, np.full_like(frequency, level)


def test_white_noise_folds_into_twice_its_bandwidth_over_the_rate():
    print("white noise to 10 MHz sampled at 1 MHz: 20 images")
    frequency, density = white(1e-16, 1e7)
    assert folded(frequency, density, RATE, BAND) == pytest.approx(np.full(100, 20 * 1e-16), rel=0.02)


def test_cds_doubles_white_noise_and_removes_flicker():
    print("CDS doubles white noise and cancels 1/f noise near DC")
    frequency, density = white(1e-16, 1e7)
    assert folded(frequency, density, RATE, BAND, delay=252e-9) == pytest.approx(np.full(100, 40 * 1e-16), rel=0.03)
    frequency = np.logspace(0, 3, 301)
    flicker = 1e-12 / frequency
    plain = folded(frequency, flicker, RATE, BAND)
    cancelled = folded(frequency, flicker, RATE, BAND, delay=252e-9)
    assert np.all(cancelled < 1e-4 * plain)


def test_cds_weight_shape():
    assert cds_weight(0.0, 1e-7) == 0.0
    assert cds_weight(5e6, 1e-7) == pytest.approx(4.0)


def test_white_equivalent_matches_folding():
    print("a band-limited white source and its sample variance give the same density")
    frequency, density = white(1e-16, 1e7)
    variance = integrated(frequency, density)
    assert white_equivalent(variance, RATE) == pytest.approx(folded(frequency, density, RATE, BAND)[0], rel=0.02)


def test_band_rms_density_of_unequal_halves_in_both_orders():
    band = np.linspace(10, 1000, 1001)
    rising = np.where(band < 505, 1.0, 9.0)
    assert band_rms_density(band, rising) == pytest.approx(np.sqrt(5.0), rel=0.01)
    assert band_rms_density(band, rising[::-1]) == pytest.approx(np.sqrt(5.0), rel=0.01)


def test_garbled_spectra_fail():
    frequency, density = white(1e-16, 1e7)
    with pytest.raises(ValueError):
        folded(frequency[::-1], density, RATE, BAND)
    with pytest.raises(ValueError):
        folded(frequency, -density, RATE, BAND)
    with pytest.raises(ValueError):
        folded(frequency, density[:-1], RATE, BAND)
    with pytest.raises(ValueError):
        folded(frequency, np.where(frequency > 1e3, np.nan, density), RATE, BAND)
    with pytest.raises(ValueError):
        folded(frequency, density, RATE, np.array([10.0, 6e5]))


def test_single_samples_keep_white_noise_and_drop_flicker():
    print("one sample of white noise to 10 MHz at 1 MHz: 20 images, half of CDS")
    frequency, density = white(1e-16, 1e7)
    assert sampled_once(frequency, density, RATE, BAND, 480e-9) == pytest.approx(np.full(100, 20 * 1e-16), rel=0.03)
    frequency = np.logspace(0, 3, 301)
    flicker = 1e-12 / frequency
    assert np.all(sampled_once(frequency, flicker, RATE, BAND, 480e-9) < 1e-4 * folded(frequency, flicker, RATE, BAND))


def test_autozero_weights_of_ideal_capacitors():
    print("Cin 9, Cb 13, CF 1, no parasitics: the stored sample counts (Cin + CF) / CF")
    stored, carried = autozero_weights(23.0, 22.0, 0.0, 13 / 22)
    assert stored == pytest.approx(10.0)
    assert carried == pytest.approx(13 / 23)
    print("the same lead behind 66 units of CDS capacitor: a quarter of the virtual ground reaches XP")
    stored, carried = autozero_weights(17.5, 22.0, 0.25, 13 / 22)
    assert stored == pytest.approx(7.75)
    assert carried == pytest.approx(9.75 / 17.5)


def test_inconsistent_lead_gains_fail():
    for arguments in [(0.0, 22.0, 0.25, 0.6), (17.5, -22.0, 0.25, 0.6), (17.5, 22.0, 1.0, 0.6),
                      (17.5, 22.0, 0.25, 0.0), (17.5, 22.0, 0.25, 1.2), (5.0, 22.0, 0.0, 0.6),
                      (float("nan"), 22.0, 0.25, 0.6)]:
        with pytest.raises(ValueError):
            autozero_weights(*arguments)
