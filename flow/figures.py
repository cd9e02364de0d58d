# ----------------------------------------------------------------------------
# figures.py : flow figures from routing reports and STA logs
# ----------------------------------------------------------------------------
import math
import re
import sys
from pathlib import Path

SLACK = re.compile(r"(?m)^slack (\S+) (setup|hold) (\S+)\s*$")
VIOLATIONS = re.compile(r"(?m)^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")
ANTENNA_NETS = re.compile(r"(?m)^\[INFO ANT-0002\] Found (\d+) net violations\.?\s*$")
DRC_ENTRY = re.compile(r"(?m)^\s*violation type:")

# OpenSTA reports an unconstrained check as a slack of about 1e30.
SLACK_LIMIT_NS = 1e6


class FlowError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def drc_entries(text):
    return len(DRC_ENTRY.findall(text))


def route_violations(route_log, drc_report):
    """Violations left by the last detailed routing pass plus antenna nets of the last check."""
    passes = VIOLATIONS.findall(route_log)
    if not passes:
        raise FlowError("the routing log reports no count of violations")
    antennas = ANTENNA_NETS.findall(route_log)
    if not antennas:
        raise FlowError("the routing log holds no antenna check")
    routed = int(passes[-1])
    listed = drc_entries(drc_report)
    if listed != routed:
        raise FlowError(f"the routing log counts {routed} violations and the DRC report lists {listed}")
    return routed + int(antennas[-1])


def worst_slack(sta_log, corner):
    """Worst of setup and hold slack (ns) that slack.tcl printed for the corner."""
    found = {}
    for name, check, value in SLACK.findall(sta_log):
        if name != corner:
            continue
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"the {check} slack at {corner} is not a number: {value}") from None
        if not math.isfinite(number):
            raise FlowError(f"the {check} slack at {corner} is not a number: {value}")
        if abs(number) > SLACK_LIMIT_NS:
            raise FlowError(f"the {check} slack at {corner} is {value}, so no path is constrained")
        found[check] = number
    missing = {"setup", "hold"} - set(found)
    if missing:
        raise FlowError(f"the STA log of {corner} has no {' or '.join(sorted(missing))} slack")
    return min(found.values())


def main(argv):
    if len(argv) != 4:
        print("usage: figures.py ROUTE_LOG DRC_REPORT STA_SLOW_LOG STA_FAST_LOG", file=sys.stderr)
        return 2
    route_log, drc_report, slow_log, fast_log = argv
    try:
        violations = route_violations(read(route_log), read(drc_report))
        slow = worst_slack(read(slow_log), "slow")
        fast = worst_slack(read(fast_log), "fast")
    except FlowError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {violations}")
    print(f"slack_slow_ns = {slow:.3f}")
    print(f"slack_fast_ns = {fast:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
