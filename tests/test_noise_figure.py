# ----------------------------------------------------------------------------
# tests/test_noise_figure.py : noise figure extractor on resistive pads
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from chivra import benches, measure


@pytest.mark.parametrize("deck, loss_db", [("pad_6db.sp", 6.0), ("pad_3db.sp", 3.0)])
def test_pad_reads_its_loss(run_case, deck, loss_db):
    folder = run_case(deck)
    figures = benches.noise(folder, (folder / "run.log").read_text())
    assert abs(figures["nf_max_db"] - loss_db) < 0.1
    assert abs(figures["nf_min_db"] - loss_db) < 0.1
    assert abs(figures["nf_1g_db"] - loss_db) < 0.1


def test_noiseless_amplifier_reads_zero():
    assert np.allclose(measure.noise_figure_db(np.zeros(3)), 0.0, atol=1e-12)


def test_power_not_amplitude():
    # Added noise of twice the source's density is a noise factor of 5, 6.99 dB.
    density = 2 * np.sqrt(4 * measure.BOLTZMANN * measure.T0 * 50.0)
    assert abs(measure.noise_figure_db([density])[0] - 10 * np.log10(5)) < 1e-6


@pytest.mark.parametrize("density", [[-1e-9], [float("nan")], []])
def test_bad_density_is_refused(density):
    with pytest.raises(measure.MeasureError):
        measure.noise_figure_db(density)


def test_worst_of_band_in_either_order():
    frequency = np.array([0.1e9, 0.3e9, 1.0e9, 1.4e9, 2.0e9])
    figure = np.array([9.0, 2.0, 3.0, 4.0, 8.0])
    assert np.max(measure.band(frequency, figure, 0.2e9, 1.5e9)) == 4.0
    assert np.max(measure.band(frequency[::-1], figure[::-1], 0.2e9, 1.5e9)) == 4.0
