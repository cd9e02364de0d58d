# ----------------------------------------------------------------------------
# chivra/gmid.py : gm/ID and fT tables from the kit models
# ----------------------------------------------------------------------------
"""Usage: python3 -m chivra.gmid [OUTDIR] [CORNER ...]

Sweeps V_GS at |V_DS| = 0.3 and 0.9 V for nfet_01v8 and pfet_01v8 at each
channel length, W = 10 um, and writes OUTDIR/CORNER.csv.
"""
import csv
import math
import sys
from pathlib import Path

import numpy as np

from chivra import kit, spice

LENGTHS = [0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0]
WIDTH = 10.0
DRAIN_VOLTAGES = [0.3, 0.9]
QUANTITIES = ["id", "gm", "gds", "cgg", "vth"]
DEVICES = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
COLUMNS = ["device", "l_um", "vds", "vgs", "id_per_w_ua", "gm_id", "ft_ghz", "gm_gds", "cgg_per_w_ff", "vth"]


def deck(corner, drain_voltage):
    lines = [f"gm/ID sweep {corner['name']} vds {drain_voltage}", kit.header(corner)]
    saves = []
    for kind, model in DEVICES.items():
        sign = 1 if kind == "nfet" else -1
        rail = "0" if kind == "nfet" else "vs_p"
        for index, length in enumerate(LENGTHS):
            name = f"x{kind}{index}"
            drain = f"d_{kind}{index}"
            diffusion = f"ad={WIDTH * 0.29:.3f} as={WIDTH * 0.29:.3f} pd={2 * (WIDTH + 0.29):.3f} ps={2 * (WIDTH + 0.29):.3f}"
            lines.append(f"{name} {drain} g_{kind[0]} {rail} {rail} {model} W={WIDTH} L={length} {diffusion}")
            lines.append(f"vd_{kind}{index} {drain} {rail} {sign * drain_voltage}")
            device = f"@m.{name}.m{model}"
            saves += [f"{device}[{quantity}]" for quantity in QUANTITIES]
    lines += ["vs_p vs_p 0 1.8", "vsweep sweep 0 0", "egn g_n 0 sweep 0 1", "egp g_p vs_p sweep 0 -1"]
    lines += [".control", "save " + " ".join(saves), "dc vsweep 0 1.8 0.01",
              "wrdata sweep.dat " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def table(corner, folder):
    rows = []
    for drain_voltage in DRAIN_VOLTAGES:
        run_folder = Path(folder) / f"{corner['name']}_vds{drain_voltage}"
        spice.run(deck(corner, drain_voltage), run_folder)
        data = spice.read_table(run_folder / "sweep.dat")
        gate = data[:, 0]
        values = data[:, 1::2]
        column = 0
        for kind in DEVICES:
            for length in LENGTHS:
                current, gm, gds, cgg, vth = (np.abs(values[:, column + k]) for k in range(5))
                column += 5
                for point in range(len(gate)):
                    if current[point] < 1e-12 * WIDTH:
                        continue
                    rows.append([kind, length, drain_voltage, round(gate[point], 3),
                                 current[point] / WIDTH * 1e6, gm[point] / current[point],
                                 gm[point] / (2 * math.pi * cgg[point]) / 1e9,
                                 gm[point] / gds[point], cgg[point] / WIDTH * 1e15, vth[point]])
    return rows


def load(path):
    with open(path) as handle:
        reader = csv.DictReader(handle)
        return [{key: (value if key == "device" else float(value)) for key, value in row.items()}
                for row in reader]


def lookup(rows, device, length, gm_id, drain_voltage=0.9):
    """Interpolate one row of the table at a given gm/ID (strong to weak inversion)."""
    points = [row for row in rows if row["device"] == device and row["l_um"] == length
              and row["vds"] == drain_voltage]
    if not points:
        raise KeyError(f"no table rows for {device} L={length} V_DS={drain_voltage}")
    # Leakage bends gm/ID down again in deep weak inversion, so keep the branch above its peak.
    peak = max(points, key=lambda row: row["gm_id"])["vgs"]
    points = [row for row in points if row["vgs"] >= peak]
    points.sort(key=lambda row: row["gm_id"])
    ratios = np.array([row["gm_id"] for row in points])
    if not ratios.min() <= gm_id <= ratios.max():
        raise ValueError(f"gm/ID {gm_id} outside {ratios.min():.3g} to {ratios.max():.3g} for {device} L={length}")
    result = {}
    for key in ("vgs", "id_per_w_ua", "ft_ghz", "gm_gds", "cgg_per_w_ff", "vth"):
        result[key] = float(np.interp(gm_id, ratios, [row[key] for row in points]))
    return result


def main(argv):
    out = Path(argv[0]) if argv else kit.ROOT / "build" / "gmid"
    wanted = argv[1:] or ["tt"]
    corners = kit.corners()
    for name in wanted:
        rows = table(corners[name], out / "runs")
        out.mkdir(parents=True, exist_ok=True)
        with open(out / f"{name}.csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(COLUMNS)
            for row in rows:
                writer.writerow([f"{value:.6g}" if isinstance(value, float) else value for value in row])
        print(f"wrote {out / (name + '.csv')}: {len(rows)} rows")


if __name__ == "__main__":
    main(sys.argv[1:])
