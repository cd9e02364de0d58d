# ----------------------------------------------------------------------------
# tests/test_stability.py : Rollett K and Delta
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from chivra import measure


def test_known_stable_two_port():
    # S11 = S22 = 0.5, S12 = 0.1, S21 = 1: Delta = 0.15, K = 2.6125 by hand.
    k, delta = measure.rollett([0.5], [0.1], [1.0], [0.5])
    assert k[0] == pytest.approx(2.6125, rel=1e-9)
    assert delta[0] == pytest.approx(0.15, rel=1e-9)
    assert measure.stability([0.5], [0.1], [1.0], [0.5])[2] is True


def test_matched_6db_pad():
    k_min, delta_max, stable = measure.stability([0], [0.5], [0.5], [0])
    assert k_min == pytest.approx(2.125)
    assert delta_max == pytest.approx(0.25)
    assert stable


def test_known_unstable_two_port():
    # S11 = S22 = 0.5, S12 = 0.3, S21 = 3: Delta = -0.65, K = 0.5125 by hand.
    k_min, delta_max, stable = measure.stability([0.5], [0.3], [3.0], [0.5])
    assert k_min == pytest.approx(0.5125, rel=1e-9)
    assert delta_max == pytest.approx(0.65, rel=1e-9)
    assert stable is False


def test_delta_above_one_fails_though_k_passes():
    # S11 = S22 = 1.2 with tiny coupling: K is large but |Delta| is 1.44.
    k_min, delta_max, stable = measure.stability([1.2], [0.01], [0.01], [1.2])
    assert k_min > 1 and delta_max > 1 and stable is False


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_worst_values_in_either_order(order):
    s11 = np.array([0.5, 0.5, 0.5])[order]
    s12 = np.array([0.1, 0.3, 0.1])[order]
    s21 = np.array([1.0, 3.0, 2.0])[order]
    s22 = np.array([0.5, 0.5, 0.5])[order]
    k_min, delta_max, stable = measure.stability(s11, s12, s21, s22)
    assert k_min == pytest.approx(0.5125, rel=1e-9)
    assert delta_max == pytest.approx(0.65, rel=1e-9)
    assert not stable
