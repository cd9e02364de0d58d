# ----------------------------------------------------------------------------
# layout/merge_fingers.py : merge parallel MOS fingers of an extraction
# ----------------------------------------------------------------------------
"""Usage: python3 layout/merge_fingers.py INDIR OUTDIR CELL ...

Magic extracts every finger of a drawn transistor as its own device. This
writes OUTDIR/CELL.spice from INDIR/CELL.spice with the fingers of each
transistor (same model, gate, bulk and length, drain and source in either
order) merged into one device whose w, ad, as, pd and ps are their sums,
with a finger's drain area counted as source area where its ends are turned,
and nf set to the number of fingers, which the kit's models bin by.
Every other line, the wiring capacitors included, is kept as it is.
"""
import re
import sys
from pathlib import Path

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_01v8)\s+(.*)$")
SUMMED = ("w", "ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def value(text):
    """A SPICE number with an optional scale suffix, as Magic writes them."""
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise NetlistError(f"unreadable number {text}")
    scale = {"": 1.0, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    suffix = match.group(2).lower()
    if suffix not in scale:
        raise NetlistError(f"unknown scale in {text}")
    return float(match.group(1)) * scale[suffix]


def merge(text):
    lines, groups, order = [], {}, []
    for line in text.splitlines():
        match = MOS.match(line)
        if not match:
            lines.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        parameters = dict(item.split("=", 1) for item in rest.split())
        if set(parameters) != set(SUMMED) | {"l"}:
            raise NetlistError(f"unexpected parameters on {name}: {sorted(parameters)}")
        key = (model, gate, bulk, tuple(sorted((drain, source))), parameters["l"])
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "count": 0,
                           **{item: 0.0 for item in SUMMED}}
            order.append(key)
            lines.append(key)
        group = groups[key]
        group["count"] += 1
        swapped = drain != group["drain"]
        for item in SUMMED:
            into = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(item, item) if swapped else item
            group[into] += value(parameters[item])
    if not order:
        raise NetlistError("no transistor found")
    output = []
    for line in lines:
        if isinstance(line, tuple):
            model, gate, bulk, _, length = line
            group = groups[line]
            sizes = " ".join(f"{item}={group[item]:.6g}" for item in SUMMED)
            output.append(f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {model} "
                          f"{sizes} l={length} nf={group['count']}")
        else:
            output.append(line)
    return "\n".join(output) + "\n", sum(groups[key]["count"] for key in order), len(order)


def main(argv):
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    source, target = Path(argv[0]), Path(argv[1])
    target.mkdir(parents=True, exist_ok=True)
    for cell in argv[2:]:
        try:
            text, fingers, devices = merge((source / f"{cell}.spice").read_text())
        except (OSError, NetlistError) as exc:
            print(f"merge_fingers: {cell}: {exc}", file=sys.stderr)
            return 1
        (target / f"{cell}.spice").write_text(text)
        print(f"{cell}: {fingers} fingers merged into {devices} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
