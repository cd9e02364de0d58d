# ----------------------------------------------------------------------------
# tests/test_worst.py : worst-value picks of the bench figures
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from chivra import benches

LOG = "i_total_ma = 13\nm1_cgg_ff = 300\n"


def write_sparam(path, frequency, s21, s11):
    rows = []
    for f, gain, match in zip(frequency, s21, s11):
        values = [match, 0.001, gain, 0.1]
        rows.append(" ".join(f"{f:.6e} {v.real:.9e} {v.imag:.9e}" for v in map(complex, values)))
    path.write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_sparam_band_worst_in_either_order(tmp_path, order):
    frequency = np.array([0.05e9, 0.1e9, 0.5e9, 1.0e9, 1.5e9, 3e9])
    s21 = np.array([1.0, 5.0, 4.0, 6.0, 4.5, 2.0])
    s11 = np.array([0.9, 0.2, 0.3, 0.1, 0.25, 0.8])
    # sweeps rise in frequency, so reverse the values and keep the grid
    write_sparam(tmp_path / "band.dat", frequency[1:5], s21[order][1:5], s11[order][1:5])
    wide = np.array([1e7, 0.1e9, 1e9, 1.995e10])
    write_sparam(tmp_path / "sparam.dat", wide, np.full(4, 2.0), np.full(4, 0.5))
    write_sparam(tmp_path / "sparam_top.dat", np.array([1.99e10, 2e10]), np.full(2, 2.0), np.full(2, 0.5))
    pole = 4e9
    response = [(f, 1.0, 1.4 / (1 + 1j * f / pole), 0.9 / (1 + 1j * f / pole)) for f in np.logspace(7, 10.3, 60)]
    (tmp_path / "interstage.dat").write_text("".join(
        " ".join(f"{f:.6e} {complex(v).real:.9e} {complex(v).imag:.9e}" for v in values) + "\n"
        for f, *values in response))
    figures = benches.sparam(tmp_path, LOG)
    inside = slice(1, 5)
    assert figures["s21_min_db"] == pytest.approx(20 * np.log10(np.min(s21[order][inside])))
    assert figures["s11_max_db"] == pytest.approx(20 * np.log10(np.max(s11[order][inside])))
    assert figures["d2_pole_ghz"] == pytest.approx(4.0, rel=0.15)
    assert figures["stage2_gain_1g_db"] == pytest.approx(20 * np.log10(1.4 / abs(1 + 0.25j)), abs=0.01)


@pytest.mark.parametrize("first, late, at_op", [(0.5, 0.3, 0.2), (0.2, 0.3, 0.5), (0.3, 0.5, 0.2)])
def test_power_down_takes_the_greatest(tmp_path, first, late, at_op):
    time = np.arange(0, 12.001e-6, 10e-9)
    current = np.where(time < 9e-6, -first, -late) * 1e-6
    (tmp_path / "pd.dat").write_text("".join(f"{t:.6e} {i:.6e} {t:.6e} 0\n" for t, i in zip(time, current)))
    figures = benches.pd(tmp_path, f"i_pd_op_ua = {at_op}\n")
    assert figures["i_pd_ua"] == pytest.approx(max(first, late, at_op), rel=1e-6)
    assert figures["i_pd_window_ua"] == pytest.approx(first, rel=1e-6)


@pytest.mark.parametrize("order", [(1, 2, 3), (3, 2, 1), (2, 3, 1)])
def test_startup_takes_the_least_case(tmp_path, order):
    time = np.arange(0, 14.001e-6, 50e-9)
    references = [20e-6 * k for k in order]
    stage1 = [2e-3 * (4 - k) for k in order]
    columns = references + stage1
    rows = [" ".join(f"{t:.6e} {value:.6e}" for value in columns) for t in time]
    (tmp_path / "startup.dat").write_text("\n".join(rows) + "\n")
    figures = benches.startup(tmp_path, "")
    assert figures["iref_ua"] == pytest.approx(20.0)
    assert figures["i1_ma"] == pytest.approx(2.0)


def test_band_needs_both_ends(tmp_path):
    frequency = np.array([0.1e9, 0.5e9, 1.0e9, 1.496e9])
    write_sparam(tmp_path / "band.dat", frequency, np.full(4, 5.0), np.full(4, 0.2))
    with pytest.raises(benches.MeasureError):
        benches.band_figures(tmp_path)
    (tmp_path / "band.dat").write_text("")
    write_sparam(tmp_path / "band.dat", np.array([0.104e9, 1.0e9, 1.5e9]), np.full(3, 5.0), np.full(3, 0.2))
    with pytest.raises(benches.MeasureError):
        benches.band_figures(tmp_path)
