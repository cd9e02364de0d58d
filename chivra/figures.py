# ----------------------------------------------------------------------------
# chivra/figures.py : table of every bench figure at every corner
# ----------------------------------------------------------------------------
"""Usage: python3 -m chivra.figures [RUNDIR]

Prints, as a Markdown table, the figures that each bench printed at each
corner of a sign-off run (default build/signoff/chivra/spec). A bench or
corner whose figures are missing is printed as missing and exits non-zero.
"""
import re
import sys
from pathlib import Path

from chivra import kit

CORNERS = list(kit.corners())
BENCHES = ["sparam", "noise", "loop", "p1db", "power", "pd", "wake", "startup", "burst", "model"]
ONE_RUN = ["logic", "flow"]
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


def main(argv):
    root = Path(argv[0]) if argv else Path("build/signoff/chivra/spec")
    missing = 0
    print("| bench | figure | " + " | ".join(CORNERS) + " |")
    print("|---|---|" + "---|" * len(CORNERS))
    for bench in BENCHES:
        tables = {corner: read(root / bench / corner) for corner in CORNERS}
        names = []
        for table in tables.values():
            for name in table or {}:
                if name not in names:
                    names.append(name)
        if not names:
            print(f"| {bench} | missing | " + " | ".join("-" for _ in CORNERS) + " |")
            missing += 1
            continue
        for name in names:
            cells = []
            for corner in CORNERS:
                value = (tables[corner] or {}).get(name)
                if value is None:
                    missing += 1
                    cells.append("missing")
                else:
                    cells.append(f"{float(value):.4g}")
            print(f"| {bench} | {name} | " + " | ".join(cells) + " |")

    # benches that no corner bears on run once, in the tt folder
    for bench in ONE_RUN:
        table = read(root / bench / CORNERS[0])
        if not table:
            print(f"| {bench} | missing | " + " | ".join("-" for _ in CORNERS) + " |")
            missing += 1
            continue
        for name, value in table.items():
            cells = [f"{float(value):.4g}"] + ["-"] * (len(CORNERS) - 1)
            print(f"| {bench} | {name} | " + " | ".join(cells) + " |")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
