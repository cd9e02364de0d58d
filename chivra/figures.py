# ----------------------------------------------------------------------------
# chivra/figures.py : table of every bench figure at every corner
# ----------------------------------------------------------------------------
"""Usage: python3 -m chivra.figures [RUNDIR [COREDIR]]

Prints, as Markdown tables, the figures that each bench printed at each
corner of a sign-off run of the whole circuit (default
build/signoff/chivra/spec) and of the core extracted with resistance (default
build/signoff/chivra_core/spec). A bench or corner whose figures are missing
is printed as missing and exits non-zero.
"""
import re
import sys
from pathlib import Path

from chivra import kit

CORNERS = list(kit.corners())
BENCHES = ["sparam", "noise", "loop", "p1db", "power", "pd", "wake", "startup", "burst", "burst_50m", "model"]
ONE_RUN = ["logic", "flow"]

# benches whose rows name fewer corners
SOME_CORNERS = {"burst_50m": ["ss_hot"], "core_noise": ["ss_hot"]}

CORE_CORNERS = list(kit.corners(kit.CORE))
CORE_BENCHES = ["core", "core_noise"]
LINE = re.compile(r"^(\w+) = (\S+)$")


def read(folder):
    """Figures of a deck's post script, a command bench or a deck's own echo."""
    for log in ("post.log", "command.log", "run.log"):
        path = folder / log
        if path.is_file():
            figures = {}
            for line in path.read_text().splitlines():
                match = LINE.match(line.strip())
                if match:
                    figures[match.group(1)] = match.group(2)
            return figures or None
    return None


def rows(root, corners, benches):
    """[bench, figure, value at each corner] of one run, and the count of missing figures."""
    found_rows, missing = [], 0
    for bench in benches:
        ran = SOME_CORNERS.get(bench, corners)
        tables = {corner: read(root / bench / corner) for corner in ran}
        names = []
        for found in tables.values():
            for name in found or {}:
                if name not in names:
                    names.append(name)
        if not names:
            found_rows.append([bench, "missing"] + ["-"] * len(corners))
            missing += 1
            continue
        for name in names:
            cells = []
            for corner in corners:
                if corner not in ran:
                    cells.append("-")
                    continue
                value = (tables[corner] or {}).get(name)
                if value is None:
                    missing += 1
                    cells.append("missing")
                else:
                    cells.append(f"{float(value):.4g}")
            found_rows.append([bench, name] + cells)
    return found_rows, missing


def one_run_rows(root):
    """Rows of the benches that no corner bears on, which run once in the tt folder."""
    found_rows, missing = [], 0
    for bench in ONE_RUN:
        found = read(root / bench / CORNERS[0])
        if not found:
            found_rows.append([bench, "missing"] + ["-"] * len(CORNERS))
            missing += 1
            continue
        for name, value in found.items():
            found_rows.append([bench, name, f"{float(value):.4g}"] + ["-"] * (len(CORNERS) - 1))
    return found_rows, missing


def tables(root, core):
    """(corners, rows) of the whole circuit and of the core, and the count of missing figures."""
    circuit, missing = rows(root, CORNERS, BENCHES)
    once, more = one_run_rows(root)
    extracted, most = rows(core, CORE_CORNERS, CORE_BENCHES)
    return [(CORNERS, circuit + once), (CORE_CORNERS, extracted)], missing + more + most


def markdown(corners, table_rows):
    lines = ["| bench | figure | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    lines += ["| " + " | ".join(row) + " |" for row in table_rows]
    return "\n".join(lines)


def main(argv):
    root = Path(argv[0]) if argv else Path("build/signoff/chivra/spec")
    core = Path(argv[1]) if len(argv) > 1 else Path("build/signoff/chivra_core/spec")
    found, missing = tables(root, core)
    print("\n\n".join(markdown(corners, table_rows) for corners, table_rows in found))
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
