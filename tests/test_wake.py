# ----------------------------------------------------------------------------
# tests/test_wake.py : wake timer on synthetic envelopes
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from chivra import benches, measure

TONE = 1e9


def settling(delay, tau, edge=100e-9, overshoot=0.0, stop=1.1e-6):
    """A tone whose envelope starts `delay` after the edge and rises with time constant tau."""
    time = np.arange(0, stop, 10e-12)
    rise = np.clip(time - edge - delay, 0, None)
    shape = (1 - np.exp(-rise / tau)) * (1 + overshoot * np.exp(-rise / (3 * tau)) * (rise > 0))
    return time, 0.02 * shape * np.sin(2 * math.pi * TONE * time)


def expected(delay, tau):
    return delay + tau * math.log(1 / (1 - 10 ** (-1 / 20)))


@pytest.mark.parametrize("delay, tau", [(100e-9, 50e-9), (50e-9, 100e-9), (200e-9, 20e-9)])
def test_known_delay(delay, tau):
    time, signal = settling(delay, tau)
    ends, amplitude = measure.envelope(time, signal, TONE)
    settle, final = measure.settling_time(ends, amplitude, 100e-9)
    assert abs(settle - expected(delay, tau)) < 1.5e-9
    assert final == pytest.approx(0.02, rel=1e-3)


def test_doubled_time_constant_is_seen():
    time, signal = settling(100e-9, 100e-9)
    ends, amplitude = measure.envelope(time, signal, TONE)
    settle, _ = measure.settling_time(ends, amplitude, 100e-9)
    assert abs(settle - expected(100e-9, 50e-9)) > 50e-9


def test_time_counts_from_the_edge():
    time, signal = settling(100e-9, 50e-9, edge=300e-9)
    ends, amplitude = measure.envelope(time, signal, TONE)
    settle, _ = measure.settling_time(ends, amplitude, 300e-9)
    assert abs(settle - expected(100e-9, 50e-9)) < 1.5e-9


def test_overshoot_counts_until_it_returns():
    # The envelope overshoots by about 2.6 dB and enters the band again from above.
    time, signal = settling(50e-9, 20e-9, overshoot=1.0)
    ends, amplitude = measure.envelope(time, signal, TONE)
    settle, _ = measure.settling_time(ends, amplitude, 100e-9)
    rise = np.arange(0, 1e-6, 1e-12)
    shape = (1 - np.exp(-rise / 20e-9)) * (1 + np.exp(-rise / 60e-9))
    reentry = 50e-9 + rise[np.nonzero(shape > 10 ** (1 / 20))[0][-1]]
    assert abs(settle - reentry) < 1.5e-9
    assert settle > expected(50e-9, 20e-9) + 50e-9


def test_unsettled_window_fails():
    time, signal = settling(100e-9, 400e-9)
    ends, amplitude = measure.envelope(time, signal, TONE)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(ends, amplitude, 100e-9)


def test_rising_edge_not_falling():
    time = np.linspace(0, 100e-9, 1001)
    pulse = np.where((time > 20e-9) & (time < 60e-9), 1.8, 0.0)
    assert benches.rising_edge(time, pulse, 0.9) == pytest.approx(20e-9, abs=0.2e-9)
    assert benches.rising_edge(time, -pulse, -0.9) == pytest.approx(60e-9, abs=0.2e-9)
    notch = 1.8 - pulse
    assert benches.rising_edge(time, notch, 0.9) == pytest.approx(60e-9, abs=0.2e-9)
    assert benches.rising_edge(time, -notch, -0.9) == pytest.approx(20e-9, abs=0.2e-9)


def test_tone_amplitude_and_compression_point():
    time = np.arange(0, 50e-9, 5e-12)
    signal = 0.3 * np.sin(2 * math.pi * TONE * time + 0.4) + 0.1
    assert measure.tone_amplitude(time, signal, TONE, 10e-9, 40e-9) == pytest.approx(0.3, rel=1e-3)
    powers = np.array([-30.0, -20.0, -15.0, -10.0, -5.0])
    gains = np.array([15.0, 14.9, 14.5, 13.5, 11.0])
    assert measure.compression_point(powers, gains, 15.0) == pytest.approx(-12.5)
    gains_late = np.array([15.0, 14.9, 14.8, 14.6, 13.6])
    assert measure.compression_point(powers, gains_late, 15.0) == pytest.approx(-7.0)
    with pytest.raises(measure.MeasureError):
        measure.compression_point(powers[:3], gains_late[:3], 15.0)


def test_second_wake_after_a_gap():
    # EN rises at 100 ns, falls at 600 ns and rises again at 631 ns; the tone
    # vanishes during the gap and returns 150 ns after the second edge.
    time = np.arange(0, 1.7e-6, 10e-12)
    enable = np.where((time > 100e-9) & (time < 600e-9) | (time > 631e-9), 1.8, 0.0)
    enable_rf = np.where((time > 200e-9) & (time < 600e-9) | (time > 731e-9), 0.0, 1.8)
    first = np.clip(time - 150e-9, 0, None)
    second = np.clip(time - 781e-9, 0, None)
    shape = np.where(time < 600e-9, 1 - np.exp(-first / 20e-9), 1 - np.exp(-second / 20e-9))
    output = 0.02 * shape * np.sin(2 * math.pi * TONE * time)
    edge, settle, _, released = benches.wake_from(time, output, enable, enable_rf, after=610e-9)
    assert edge == pytest.approx(631e-9, abs=0.1e-9)
    assert released - edge == pytest.approx(100e-9, abs=0.1e-9)
    assert settle == pytest.approx(expected(150e-9, 20e-9), abs=1.5e-9)
