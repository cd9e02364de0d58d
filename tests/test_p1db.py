# ----------------------------------------------------------------------------
# tests/test_p1db.py : compression point and its small-signal reference
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from chivra import benches, measure, spice

TONE = 1e9
LEVELS = [-40, -30, -24, -22, -21, -20.5, -20, -19.5, -19, -18.5, -18, -17.5, -17, -15, -13, -11, -9, -7, -5]


def gain_at(power_dbm, small_db=15.0, knee_dbm=-25.0, slope=0.2):
    """Gain falling by `slope` dB per dB above the knee: 1 dB down at knee + 1/slope."""
    return small_db - slope * max(0.0, power_dbm - knee_dbm)


def stepped_run(folder, gain=gain_at, ac_offset_db=0.0, levels=LEVELS):
    """The two files of the p1db deck for a stepped tone through a known gain curve."""
    step = 4e-12
    spans, start = [], 0.0
    for index, level in enumerate(levels):
        stop = start + (100e-9 if index == 0 else 20e-9)
        spans.append((start, stop, level))
        start = stop + 1e-12
    time = np.arange(0, spans[-1][1] + step / 2, step)
    emf = np.zeros_like(time)
    out = np.zeros_like(time)
    for begin, end, level in spans:
        inside = (time >= begin - step / 2) & (time <= end + step / 2)
        amplitude = 2 * math.sqrt(100 * 10 ** (level / 10) * 1e-3)
        emf[inside] = amplitude
        out[inside] = amplitude / 2 * 10 ** (gain(level) / 20) * np.sin(2 * math.pi * TONE * time[inside])
    zero = np.zeros_like(time)
    columns = [time, emf, time, out, time, zero, time, zero, time, zero]
    np.savetxt(folder / "p1db.dat", np.column_stack(columns))
    ac = 10 ** ((gain(-60.0) + ac_offset_db) / 20) / 2
    (folder / "p1db_ac.dat").write_text(f"1e9 {ac} 0\n")
    return folder


def test_known_point_from_a_stepped_run(tmp_path):
    figures = benches.p1db(stepped_run(tmp_path), "")
    assert figures["ip1db_dbm"] == pytest.approx(-20.0, abs=0.02)
    assert figures["gain_small_db"] == pytest.approx(15.0, abs=0.01)
    assert figures["gain_ac_db"] == pytest.approx(15.0, abs=1e-6)


def test_point_moves_with_the_knee(tmp_path):
    figures = benches.p1db(stepped_run(tmp_path, gain=lambda p: gain_at(p, knee_dbm=-24.0)), "")
    assert figures["ip1db_dbm"] == pytest.approx(-19.0, abs=0.02)


@pytest.mark.parametrize("offset", [0.1, -0.1])
def test_reference_off_the_ac_gain_fails(tmp_path, offset):
    with pytest.raises(measure.MeasureError):
        benches.p1db(stepped_run(tmp_path, ac_offset_db=offset), "")


def test_compressed_first_level_fails(tmp_path):
    # a first level already 0.09 dB down, read as small-signal, would put this point 0.45 dB high
    levels = [-30] + LEVELS[2:]
    with pytest.raises(measure.MeasureError):
        benches.p1db(stepped_run(tmp_path, gain=lambda p: gain_at(p, knee_dbm=-30.45), levels=levels), "")


def test_missing_ac_file_fails(tmp_path):
    stepped_run(tmp_path)
    (tmp_path / "p1db_ac.dat").unlink()
    with pytest.raises(spice.SimulationError):
        benches.p1db(tmp_path, "")


def test_small_signal_reference_both_ways():
    assert benches.small_signal_reference(15.02, 15.0) == 15.02
    assert benches.small_signal_reference(14.98, 15.0) == 14.98
    with pytest.raises(measure.MeasureError):
        benches.small_signal_reference(15.0, 15.09)
    with pytest.raises(measure.MeasureError):
        benches.small_signal_reference(15.09, 15.0)

