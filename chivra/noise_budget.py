# ----------------------------------------------------------------------------
# chivra/noise_budget.py : output noise shares by device
# ----------------------------------------------------------------------------
"""Usage: python3 -m chivra.noise_budget RAWFILE

Reads the noise1 plot of a .noise run with per-device summaries (written as
an ASCII rawfile) and prints each device's share of the output noise power.
"""
import sys

import numpy as np

from chivra import spice


def shares(raw, index):
    """Each device's share of the output noise power at one frequency point."""
    total = abs(raw["onoise_spectrum"][index]) ** 2
    result = {}
    for name, values in raw.items():
        if name.startswith("onoise.m."):
            parts = name[len("onoise."):].split(".")
            if not parts[-1].startswith("msky130"):
                continue
            device = ".".join(parts[:-1])
        elif name.startswith("onoise_r.") and not name.endswith("_thermal"):
            device = name[len("onoise_"):].rsplit(".", 1)[0]
        else:
            continue
        result[device] = result.get(device, 0.0) + abs(values[index]) ** 2 / total
    return dict(sorted(result.items(), key=lambda item: -item[1]))


GROUPS = [("m1", "m.xdut.xs1.xm1"), ("rf", "r.xdut.xs1.xrf"), ("rl1", "r.xdut.xs1.xrl1"),
          ("stage1_other", ".xdut.xs1."), ("stage2", ".xdut.xs2."), ("buffer", ".xdut.xbuf."),
          ("bias", ".xdut.xbias.")]


def groups(table):
    """Shares summed into the noise budget's groups; devices outside them go to 'other'."""
    result = {name: 0.0 for name, _ in GROUPS}
    result["other"] = 0.0
    for device, share in table.items():
        for name, pattern in GROUPS:
            if device == pattern or (pattern.startswith(".") and pattern in device):
                result[name] += share
                break
        else:
            result["other"] += share
    return result


def main(argv):
    raw = spice.read_raw(argv[0])
    frequency = np.real(raw["frequency"])
    for index, value in enumerate(frequency):
        table = shares(raw, index)
        print(f"{value / 1e9:.2f} GHz, {sum(table.values()):.3f} of the output noise listed")
        for device, share in list(table.items())[:12]:
            print(f"    {device:40s} {share:.3f}")


if __name__ == "__main__":
    main(sys.argv[1:])
