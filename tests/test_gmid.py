# ----------------------------------------------------------------------------
# tests/test_gmid.py : gm/ID table lookup
# ----------------------------------------------------------------------------
import pytest

from chivra import gmid


def rows():
    # a square-law device: I/W = 10 (V_GS - 0.5)^2 uA/um, so gm/ID = 2/(V_GS - 0.5)
    table = []
    for step in range(1, 101):
        vgs = 0.5 + step * 0.01
        table.append({"device": "nfet", "l_um": 0.15, "vds": 0.9, "vgs": vgs,
                      "id_per_w_ua": 10 * (vgs - 0.5) ** 2, "gm_id": 2 / (vgs - 0.5),
                      "ft_ghz": 10.0, "gm_gds": 20.0, "cgg_per_w_ff": 1.0, "vth": 0.5})
    return table


def test_lookup_interpolates_on_gm_id():
    point = gmid.lookup(rows(), "nfet", 0.15, 10.0)
    assert point["vgs"] == pytest.approx(0.7, abs=1e-3)
    assert point["id_per_w_ua"] == pytest.approx(0.4, rel=0.02)


def test_lookup_refuses_outside_the_table():
    with pytest.raises(ValueError):
        gmid.lookup(rows(), "nfet", 0.15, 500.0)
    with pytest.raises(KeyError):
        gmid.lookup(rows(), "pfet", 0.15, 10.0)
