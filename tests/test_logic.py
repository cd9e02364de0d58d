# ----------------------------------------------------------------------------
# tests/test_logic.py : summary parsing of the logic bench runner
# ----------------------------------------------------------------------------
import sys

import pytest

from chivra import logic
from chivra.logic import LogicError

FIELDS = ("failures", "checks")


def test_summary_read():
    output = "MISMATCH cycle 3: lna_en 1, model 0\nSUMMARY failures=1 checks=4096\n$finish called\n"
    assert logic.summary(output, FIELDS) == {"failures": 1, "checks": 4096}


@pytest.mark.parametrize("output", [
    "",
    "rx_valid rises seen: 12\n",
    "SUMMARY failures=0 checks=10\nSUMMARY failures=0 checks=10\n",
    "SUMMARY failures=0\n",
    "SUMMARY failures=x checks=10\n",
    "SUMMARY checks=10 failures=0\n",
    "SUMMARY failures=-1 checks=10\n",
    "SUMMARY failures=0 checks=10 extra=1\n",
    "SUMMARY failures=0 checks=10 trailing\n",
    "SUMMARY failures=0 checks=10\nSUMMARY unreadable\n",
    "TIMEOUT after 5000001 cycles\nSUMMARY failures=0 checks=10\n",
])
def test_bad_summary_raises(output):
    with pytest.raises(LogicError):
        logic.summary(output, FIELDS)


# ----------------------------------------------------------------------------
# tool failures
# ----------------------------------------------------------------------------
def test_failing_tool_raises(tmp_path):
    with pytest.raises(LogicError):
        logic.run([sys.executable, "-c", "raise SystemExit(3)"], tmp_path, "tool", 10)


def test_missing_tool_raises(tmp_path):
    with pytest.raises(LogicError):
        logic.run(["no_such_simulator_here"], tmp_path, "tool", 10)


def test_slow_tool_times_out(tmp_path):
    with pytest.raises(LogicError):
        logic.run([sys.executable, "-c", "import time; time.sleep(5)"], tmp_path, "tool", 0.5)


# ----------------------------------------------------------------------------
# clocks of the testbench
# ----------------------------------------------------------------------------
def test_parameters_reach_the_top_module():
    assert logic.overrides("chivra_duty_tb", {"CLK_PERIOD_PS": 31250, "LEAD_CYCLES": 13}) == [
        "-Pchivra_duty_tb.CLK_PERIOD_PS=31250", "-Pchivra_duty_tb.LEAD_CYCLES=13"]
    assert logic.overrides("chivra_duty_tb", None) == []


@pytest.mark.parametrize("clock", sorted(logic.CLOCKS))
def test_least_lead_covers_the_wake_with_margin(clock):
    period_ps = logic.CLOCKS[clock]["CLK_PERIOD_PS"]
    cycles = logic.CLOCKS[clock]["LEAD_CYCLES"]
    assert cycles * period_ps >= 1.1 * 348_500
    assert (cycles - 1) * period_ps < 1.1 * 348_500
