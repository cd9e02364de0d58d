# ----------------------------------------------------------------------------
# chivra/crossings.py : table of the rows at the crossing corners
# ----------------------------------------------------------------------------
"""Usage: python3 -m chivra.crossings FOLDER

Reads FOLDER/CORNER/spec/values.csv, as `signoff sim` leaves them for each
crossing corner, and prints an RST table of every row's value at each corner
against its limit. Stretch rows and rows bound to named corners are left out. Exits non-zero when a corner's file is missing.
"""
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ROOT / "benches" / "crossings.toml"


def corners():
    with open(CORNERS, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle)["corner"]]


def limits():
    with open(ROOT / "signoff" / "chivra.limits.toml", "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    with open(ROOT / "signoff" / "chivra.toml", "rb") as handle:
        rows += tomllib.load(handle).get("spec", [])
    return {row["name"]: row for row in rows}


def verdict(row, value):
    if "min" in row and value < row["min"]:
        return "missed"
    if "max" in row and value > row["max"]:
        return "missed"
    return "met"


def table(folder):
    rows = limits()
    names = corners()
    values = {}
    for corner in names:
        path = Path(folder) / corner / "spec" / "values.csv"
        if not path.is_file():
            raise FileNotFoundError(f"no results for {corner}: {path}")
        with open(path, newline="") as handle:
            for entry in csv.DictReader(handle):
                if entry["where"] == corner:
                    values[entry["row"], corner] = float(entry["value"])
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Limit"]
    lines += [f"     - {corner}" for corner in names]
    for name, row in rows.items():
        if not any((name, corner) in values for corner in names) or row.get("stretch") or "corners" in row:
            continue
        bound = f"at least {row['min']:g}" if "min" in row else f"at most {row['max']:g}"
        lines += [f"   * - {name}", f"     - {bound} {row.get('unit', '')}".rstrip()]
        for corner in names:
            value = values.get((name, corner))
            lines.append("     - not run" if value is None else f"     - {value:.4g} ({verdict(row, value)})")
    return "\n".join(lines)


if __name__ == "__main__":
    try:
        print(table(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "crossings"))
    except (OSError, KeyError, ValueError) as exc:
        print(f"crossings: {exc}", file=sys.stderr)
        sys.exit(1)
