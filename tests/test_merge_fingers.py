# ----------------------------------------------------------------------------
# tests/test_merge_fingers.py : finger merge of extracted netlists
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "merge_fingers.py"
spec = importlib.util.spec_from_file_location("merge_fingers", SCRIPT)
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

NET = """.subckt cell A B VSS
X0 a g b VSS sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=3 ps=30 w=10 l=0.15
X1 b g a VSS sky130_fd_pr__nfet_01v8 ad=2 pd=20 as=4 ps=40 w=10 l=0.15
X2 a g b VSS sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=1 ps=10 w=5 l=0.5
Cw0 a VSS 1.5e-15
.ends cell
"""


def test_turned_fingers_merge_with_their_areas_swapped():
    text, fingers, devices = merge_fingers.merge(NET)
    assert (fingers, devices) == (3, 2)
    first = next(line for line in text.splitlines() if line.startswith("X0 "))
    assert "w=20 ad=5 as=5 pd=50 ps=50 l=0.15 nf=2" in first
    assert "X2 a g b VSS sky130_fd_pr__nfet_01v8 w=5 ad=1 as=1 pd=10 ps=10 l=0.5 nf=1" in text
    assert "Cw0 a VSS 1.5e-15" in text


def test_scale_suffix_is_read():
    assert merge_fingers.value("4.7623k") == pytest.approx(4762.3)


@pytest.mark.parametrize("text", ["", NET.replace("w=10 l=0.15", "w=ten l=0.15", 1),
                                  NET.replace(" ps=30", "", 1)])
def test_garbled_netlist_fails(text):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(text)
