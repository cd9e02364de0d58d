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
    """Each noise source's share of the output noise power at one frequency point.

    Keys are device paths; a MOSFET's flicker noise is kept apart as PATH.1overf.
    """
    total = abs(raw["onoise_spectrum"][index]) ** 2
    result = {}
    for name, values in raw.items():
        if name.startswith("onoise.m."):
            parts = name[len("onoise."):].split(".")
            if parts[-1] == "1overf" and parts[-2].startswith("msky130"):
                device = ".".join(parts[:-2]) + ".1overf"
            elif parts[-1].startswith("msky130"):
                device = ".".join(parts[:-1])
                flicker = raw.get(name + ".1overf")
                if flicker is not None:
                    result[device] = result.get(device, 0.0) - abs(flicker[index]) ** 2 / total
            else:
                continue
        elif name.startswith("onoise_r.") and not name.endswith("_thermal"):
            device = name[len("onoise_"):].rsplit(".", 1)[0]
        else:
            continue
        result[device] = result.get(device, 0.0) + abs(values[index]) ** 2 / total
    return dict(sorted(result.items(), key=lambda item: -item[1]))


# Named devices exist only in the schematic; an extracted leaf renumbers them,
# so their shares then fall into their block's group.
DEVICE_GROUPS = [
    ("m1_flicker", ["m.xdut.xs1.xm1.1overf"]),
    ("m1", ["m.xdut.xs1.xm1"]),
    ("rf", ["r.xdut.xs1.xrf"]),
    ("rl1", ["r.xdut.xs1.xrl1"]),
    ("src1", ["m.xdut.xs1.xsrc1", "m.xdut.xs1.xsrc1.1overf", "m.xdut.xbias.xmq*", "r.xdut.xbias.xrq*"]),
]
BLOCK_GROUPS = [("stage1", ".xdut.xs1."), ("stage2", ".xdut.xs2."), ("buffer", ".xdut.xbuf."),
                ("bias", ".xdut.xbias.")]


def device_group(device):
    for name, patterns in DEVICE_GROUPS:
        for pattern in patterns:
            if device == pattern or pattern.endswith("*") and device.startswith(pattern[:-1]):
                return name
    return None


def groups(table):
    """Shares summed into the noise budget's groups.

    A named device group is listed only when one of its devices is present. What
    is left of each block is its '_other' group, and anything outside the four
    blocks is 'other'.
    """
    result = {}
    for name, _ in BLOCK_GROUPS:
        result[f"{name}_other"] = 0.0
    result["other"] = 0.0
    for device, share in table.items():
        named = device_group(device)
        if named is not None:
            result[named] = result.get(named, 0.0) + share
            continue
        for name, pattern in BLOCK_GROUPS:
            if pattern in "." + device + ".":
                result[f"{name}_other"] += share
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
