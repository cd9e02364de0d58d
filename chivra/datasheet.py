# ----------------------------------------------------------------------------
# chivra/datasheet.py : datasheet tables from sign-off runs
# ----------------------------------------------------------------------------
"""Usage: python3 -m chivra.datasheet RUN CORE SCHEMATIC SUPPLY LABEL OUT

RUN is the spec folder of a sign-off run of signoff/chivra.toml, CORE that of
signoff/chivra_core.toml, SCHEMATIC that of signoff/chivra_schematic.toml,
SUPPLY the supply network table that the layout script writes beside the
core's GDS, LABEL the words that name the run in the tables (for example
"2026-12-21, signoff run"), and OUT the folder that receives
characteristics.rst, budget.rst, controller.rst, supply.rst and figures.rst
(every bench figure, for the appendix).
Exits non-zero when a figure is missing, so that no table is written with a gap.
"""
import csv
import math
import statistics
import sys
from pathlib import Path

from chivra import kit, model
from chivra import figures as bench_tables
from chivra.figures import CORE_CORNERS, read

CORNERS = list(kit.corners())

# benches of the core's own configuration, extracted with resistance
CORE_BENCHES = ("core",)

# parameter, conditions, bench, figure, unit, limit, source
CHARACTERISTICS = [
    ("Gain S21, least in band", "0.1 to 1.5 GHz", "sparam", "s21_min_db", "dB", ">= 12", "extracted"),
    ("Gain S21", "1 GHz", "sparam", "s21_1g_db", "dB", "", "extracted"),
    ("Gain S21, least in band, whole core", "0.1 to 1.5 GHz", "core", "s21_min_db", "dB", ">= 12",
     "extracted core, RC"),
    ("Gain S21, whole core", "1 GHz", "core", "s21_1g_db", "dB", ">= 12", "extracted core, RC"),
    ("Input match S11, greatest in band, whole core", "0.1 to 1.5 GHz", "core", "s11_max_db", "dB",
     "<= -8", "extracted core, RC"),
    ("Active power, whole core", "EN high, operating point", "core", "p_active_mw", "mW", "<= 25 at tt",
     "extracted core, RC"),
    ("Input match S11, greatest in band", "0.1 to 1.5 GHz", "sparam", "s11_max_db", "dB", "<= -8",
     "extracted"),
    ("Input resistance", "1 GHz", "sparam", "rin_1g_ohm", "ohm", "", "extracted"),
    ("Output match S22, greatest in band", "0.1 to 1.5 GHz", "sparam", "s22_max_db", "dB", "",
     "extracted"),
    ("Noise figure, greatest in band", "0.2 to 1.5 GHz", "noise", "nf_max_db", "dB", "<= 5", "extracted"),
    ("Noise figure", "1 GHz", "noise", "nf_1g_db", "dB", "", "extracted"),
    ("Input 1 dB compression", "1 GHz", "p1db", "ip1db_dbm", "dBm", ">= -20", "schematic"),
    ("Input 1 dB compression", "1 GHz", "p1db", "ip1db_dbm", "dBm", ">= -20", "extracted"),
    ("Input third-order intercept", "1 GHz", "model", "iip3_model_dbm", "dBm", "", "model"),
    ("Active power", "EN high", "power", "p_active_mw", "mW", "<= 25 at tt", "extracted"),
    ("Supply current", "EN high", "power", "i_active_ma", "mA", "", "extracted"),
    ("Power-down current", "EN low, 5 us on", "pd", "i_pd_ua", "uA", "<= 2 at ff_hot", "extracted"),
    ("Wake-up to within 1 dB", "-40 dBm at 1 GHz", "wake", "t_wake_ns", "ns", "<= 500", "extracted"),
    ("Wake-up to within 1 dB", "block constants", "model", "t_wake_model_ns", "ns", "", "model"),
    ("Tone gain in the rx_valid window", "EN from chivra_duty", "burst", "gain_db", "dB", ">= 12",
     "extracted"),
    ("Average power, 1% duty cycle", "100 us period, 100 bursts", "model", "p_burst_1pct_uw", "uW", "",
     "model"),
    ("Supply energy of one burst", "1 us awake", "model", "e_wake_nj", "nJ", "", "model"),
    ("Rollett K, least", "10 MHz to 20 GHz", "sparam", "k_min", "", ">= 1", "extracted"),
    ("Rollett abs(Delta), greatest", "10 MHz to 20 GHz", "sparam", "delta_max", "", "<= 1", "extracted"),
    ("Stage 1 loop phase margin", "input open", "loop", "pm_deg", "deg", ">= 45", "extracted"),
    ("Reference current after start-up", "least of three cases", "startup", "iref_ua", "uA", ">= 10",
     "extracted"),
    ("Stage 1 current after start-up", "least of three cases", "startup", "i1_ma", "mA", ">= 2",
     "extracted"),
    ("Model against circuit, abs S21 error", "1 GHz", "model", "s21_err_db", "dB", "<= 0.5",
     "model and extracted"),
    ("Model against circuit, energy per wake", "800 ns after EN", "model", "e_wake_err_pct", "%", "<= 5",
     "model and extracted"),
]

# parameter, bench, figure, unit, limit
CONTROLLER = [
    ("Testbench checks failed", "logic", "failures", "", "0"),
    ("Testbench checks made", "logic", "checks", "", ">= 100"),
    ("Unknown outputs after reset (Icarus)", "logic", "unknown_outputs", "", "0"),
    ("Routing and antenna violations", "flow", "route_violations", "", "0"),
    ("Worst slack, ss 100 C 1.60 V, 5% derate", "flow", "slack_slow_ns", "ns", ">= 0"),
    ("Worst slack, ff -40 C 1.95 V, 5% derate", "flow", "slack_fast_ns", "ns", ">= 0"),
]


class DatasheetError(RuntimeError):
    pass


def figures(folder):
    """name -> value printed by a bench in one run folder."""
    found = read(folder)
    if not found:
        raise DatasheetError(f"no figures in {folder}")
    return {name: float(value) for name, value in found.items()}


def corner_values(run, core, bench, name):
    root = core if bench in CORE_BENCHES else run
    values = {}
    for corner in CORE_CORNERS if bench in CORE_BENCHES else CORNERS:
        table = figures(root / bench / corner)
        if name not in table:
            raise DatasheetError(f"{bench}/{corner} printed no {name}")
        values[corner] = table[name]
    return values


def number(value):
    if value == 0:
        return "0"
    magnitude = math.floor(math.log10(abs(value)))
    digits = max(0, 2 - magnitude) if abs(value) < 1000 else 0
    return f"{value:,.{min(digits, 3)}f}"


def grid(header, rows):
    """An RST simple table with aligned columns."""
    widths = [max(len(str(line[k])) for line in [header] + rows) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip() for line in rows]
    lines.append(rule)
    return "\n".join(lines) + "\n"


def banner(name, label):
    return (f".. {name} : generated by python3 -m chivra.datasheet from the run of {label}.\n"
            ".. Do not edit; rerun the generator on a new run.\n\n")


def characteristics(run, core, schematic, label):
    rows = []
    for parameter, conditions, bench, name, unit, limit, source in CHARACTERISTICS:
        values = corner_values(schematic if source == "schematic" else run, core, bench, name)
        low = min(values, key=values.get)
        high = max(values, key=values.get)
        rows.append([parameter, conditions or "", f"{number(values[low])} ({low})", number(values["tt"]),
                     f"{number(values[high])} ({high})", unit, limit or "", source])

    # mismatch samples at typical: least, mean and greatest sample
    with open(run / "values.csv", newline="") as handle:
        samples = [float(row["value"]) for row in csv.DictReader(handle)
                   if row["row"] == "s21_mismatch" and row["where"].startswith("tt sample")]
    if len(samples) < 2:
        raise DatasheetError("values.csv holds no mismatch samples of s21_mismatch")
    rows.insert(1, ["Gain S21, least in band", f"{len(samples)} mismatch samples at tt",
                    f"{number(min(samples))} (sample)", f"{number(statistics.mean(samples))} (mean)",
                    f"{number(max(samples))} (sample)", "dB", ">= 12", "extracted"])
    header = ["Parameter", "Conditions", "Min (corner)", "Typ (tt)", "Max (corner)", "Unit", "Limit",
              "Source"]
    return banner("characteristics.rst", label) + grid(header, rows)


def controller(run, label):
    rows = []
    for parameter, bench, name, unit, limit in CONTROLLER:
        folder = run / bench / "tt"
        table = figures(folder)
        if name not in table:
            raise DatasheetError(f"{bench} printed no {name}")
        rows.append([parameter, number(table[name]), unit, limit])
    return banner("controller.rst", label) + grid(["Figure", "Value", "Unit", "Limit"], rows)


def budget(run, label):
    rows = {}
    for corner in CORNERS:
        blocks = model.load_blocks(run / "model" / corner / "blocks")
        rows[corner] = model.budget(blocks)
    return banner("budget.rst", label) + model.budget_table_rst(rows)


# drop figure, what it is
DROPS = [
    ("drop_rail_stage1_mv", "VDD pin to stage 1's rail (src1's well tie)"),
    ("drop_rail_stage2_mv", "VDD pin to stage 2 (R_L2's head)"),
    ("drop_rail_buffer_mv", "VDD pin to the buffer's rail (hdr3's well tie)"),
    ("drop_rail_bias_mv", "VDD pin to the bias block's rail (well ties)"),
    ("drop_vdd_stage1_mv", "VDD pin to stage 1's device terminals"),
    ("drop_vdd_buffer_mv", "VDD pin to the buffer's device terminals"),
    ("drop_vdd_bias_mv", "VDD pin to the bias block's device terminals"),
    ("src1_replica_abs_mv", "src1's source against its VP1 replica's source"),
    ("rise_vss_stage1_mv", "stage 1's device terminals above the VSS pin"),
    ("rise_vss_stage2_mv", "stage 2's device terminals above the VSS pin"),
    ("rise_vss_buffer_mv", "the buffer's device terminals above the VSS pin"),
    ("rise_vss_bias_mv", "the bias block's device terminals above the VSS pin"),
]


def supply(core, table, label):
    """Worst supply drops at ff_hot, and every strap and via stack against its rating."""
    found = figures(core / "core" / "ff_hot")
    rows = []
    for name, what in DROPS:
        if name not in found:
            raise DatasheetError(f"core/ff_hot printed no {name}")
        rows.append([what, number(found[name])])
    drops = grid(["Worst drop at ff_hot", "mV"], rows)

    with open(table, newline="") as handle:
        links = list(csv.DictReader(handle))
    if not links:
        raise DatasheetError(f"{table} holds no rows")
    grouped = {}
    for link in links:
        key = (link["segment"], link["layer"], link["width_or_cuts"])
        grouped.setdefault(key, []).append(link)
    rows = []
    for (segment, layer, size), members in grouped.items():
        current = max(float(member["current_ma"]) for member in members)
        rating = min(float(member["rating_ma"]) for member in members)
        rows.append([segment, layer, size, str(len(members)), number(current), number(rating)])
    ratings = grid(["Segment", "Layer or cuts", "Width or cuts each", "Count", "Current each (mA)",
                    "Rating each (mA)"], rows)
    return banner("supply.rst", label) + drops + "\n" + ratings


def bench_figures(run, core, label):
    """Every figure that each bench printed at each corner, the whole circuit first, then the core."""
    found, missing = bench_tables.tables(run, core)
    if missing:
        raise DatasheetError(f"{missing} bench figures missing")
    return banner("figures.rst", label) + "\n".join(grid(["Bench", "Figure"] + corners, rows)
                                                    for corners, rows in found)


def main(argv):
    if len(argv) != 6:
        print(__doc__, file=sys.stderr)
        return 2
    run, core, schematic, table = (Path(argument) for argument in argv[:4])
    label, out = argv[4], Path(argv[5])
    try:
        tables = {"characteristics.rst": characteristics(run, core, schematic, label),
                  "controller.rst": controller(run, label),
                  "budget.rst": budget(run, label),
                  "supply.rst": supply(core, table, label),
                  "figures.rst": bench_figures(run, core, label)}
    except (DatasheetError, model.ModelError, OSError, ValueError) as exc:
        print(f"datasheet: {exc}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    for name, text in tables.items():
        (out / name).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
