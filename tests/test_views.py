# ----------------------------------------------------------------------------
# tests/test_views.py : delivered views carry exactly the top's ports
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from chivra import views

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def top_ports():
    return views.subckt_ports((ROOT / "cells" / "chivra.spice").read_text(), "chivra")


def test_lef_pins_are_the_top_ports():
    pins = views.lef_pins((ROOT / "views" / "chivra.lef").read_text(), "chivra")
    assert views.mismatch(pins, top_ports()) == ([], [])


@pytest.mark.parametrize("case, missing, extra", [
    ("lef_missing_pin.lef", ["EN"], []),
    ("lef_extra_pin.lef", [], ["D1"]),
])
def test_a_wrong_pin_list_is_found(case, missing, extra):
    pins = views.lef_pins((CASES / case).read_text(), "chivra")
    assert views.mismatch(pins, top_ports()) == (missing, extra)


@pytest.mark.parametrize("text", ["", "MACRO other\nEND other\n", "MACRO chivra\n  PIN EN\nEND chivra\n"])
def test_garbled_lef_is_refused(text):
    with pytest.raises(views.ViewError):
        views.lef_pins(text, "chivra")


def test_missing_subckt_is_refused():
    with pytest.raises(views.ViewError):
        views.subckt_ports(".subckt chivra_bias EN VDD VSS\n.ends\n", "chivra")
