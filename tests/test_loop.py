# ----------------------------------------------------------------------------
# tests/test_loop.py : loop gain by injection across the feedback resistor
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from chivra import benches, measure


def known_return_ratio(frequency, gm=50e-3, rl=200.0, cl=0.5e-12, rf=400.0, cx=1e-12):
    omega = 2j * np.pi * frequency
    gate = 1 / (omega * cx)
    load = 1 / (1 / rl + omega * cl)
    drain = 1 / (1 / load + 1 / (rf + gate))
    return gm * drain * gate / (rf + gate)


def test_injection_recovers_the_return_ratio(run_case):
    folder = run_case("loop_known.sp")
    log = (folder / "run.log").read_text()
    resistance = benches.echoed(log, "rf_ohm")
    assert resistance == pytest.approx(400.0, rel=1e-6)
    frequency, (gate_v, _) = benches.complex_columns(measure.load(folder / "loop_v.dat"), 2)
    _, (gate_i, drain_i) = benches.complex_columns(measure.load(folder / "loop_i.dat"), 2)
    gain = benches.loop_from_injection(gate_v, gate_i, drain_i, resistance)
    assert np.allclose(gain, known_return_ratio(frequency), rtol=1e-4)


def test_loop_bench_figures(run_case):
    folder = run_case("loop_known.sp")
    figures = benches.loop(folder, (folder / "run.log").read_text())
    frequency = np.logspace(6, 11, 20001)
    gain = known_return_ratio(frequency)
    crossing = np.argmax(np.abs(gain) < 1)
    expected = 180 + np.degrees(np.angle(gain[crossing]))
    assert figures["pm_deg"] == pytest.approx(expected, abs=0.5)
    assert figures["loop_gain_low_db"] == pytest.approx(20 * np.log10(50e-3 * 200), abs=0.05)


def test_phase_margin_of_two_poles():
    frequency = np.logspace(6, 11, 4001)
    pole = 2j * np.pi * frequency
    gain = 100 / ((1 + pole / (2 * np.pi * 1e7)) * (1 + pole / (2 * np.pi * 1e9)))
    margin, crossing = measure.phase_margin(frequency, gain)
    # unity crossing near 0.79 GHz: 90 degrees from the first pole, 38 from the second
    phase = np.degrees(np.angle(100 / ((1 + 1j * crossing / 1e7) * (1 + 1j * crossing / 1e9))))
    assert margin == pytest.approx(180 + phase, abs=0.2)
    assert 40 < margin < 60
    inverted = measure.phase_margin(frequency, -gain)[0]
    assert abs(inverted - margin) > 90
