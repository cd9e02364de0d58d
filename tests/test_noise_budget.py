# ----------------------------------------------------------------------------
# tests/test_noise_budget.py : noise shares and their groups
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from chivra import noise_budget

NFET = "msky130_fd_pr__nfet_01v8"


def raw_with(**densities):
    """A one-point noise plot whose device entries have the given output densities."""
    total = np.sqrt(sum(value ** 2 for key, value in densities.items() if "." in key and
                        not key.endswith(".1overf")))
    raw = {"frequency": np.array([1e9]), "onoise_spectrum": np.array([total])}
    for key, value in densities.items():
        raw[key] = np.array([value])
    return raw


def test_flicker_is_kept_apart_from_its_device():
    raw = raw_with(**{f"onoise.m.xdut.xs1.xm1.{NFET}": 3.0,
                      f"onoise.m.xdut.xs1.xm1.{NFET}.1overf": 1.0,
                      "onoise_r.xdut.xs1.xrf.rsky": 4.0})
    shares = noise_budget.shares(raw, 0)
    assert shares["m.xdut.xs1.xm1"] == pytest.approx(8 / 25)
    assert shares["m.xdut.xs1.xm1.1overf"] == pytest.approx(1 / 25)
    assert shares["r.xdut.xs1.xrf"] == pytest.approx(16 / 25)


def test_groups_follow_names_and_blocks():
    table = {"m.xdut.xs1.xm1": 0.3, "m.xdut.xs1.xm1.1overf": 0.05, "m.xdut.xbias.xmqa": 0.02,
             "m.xdut.xs1.xsrc1": 0.01, "m.xdut.xs1.x7": 0.04, "m.xdut.xs2.xm3": 0.2,
             "r.xdut.xbias.xrcf": 0.03, "r.xload": 0.1}
    groups = noise_budget.groups(table)
    assert groups["m1"] == pytest.approx(0.3)
    assert groups["m1_flicker"] == pytest.approx(0.05)
    assert groups["src1"] == pytest.approx(0.03)
    assert groups["stage1_other"] == pytest.approx(0.04)
    assert groups["stage2_other"] == pytest.approx(0.2)
    assert groups["bias_other"] == pytest.approx(0.03)
    assert groups["other"] == pytest.approx(0.1)


def test_missing_device_group_is_not_printed_as_zero():
    groups = noise_budget.groups({"m.xdut.xs1.x0": 0.5})
    assert "m1" not in groups and groups["stage1_other"] == pytest.approx(0.5)
