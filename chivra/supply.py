# ----------------------------------------------------------------------------
# chivra/supply.py : supply drops in the core extracted with resistance
# ----------------------------------------------------------------------------
import re
from pathlib import Path

from chivra.measure import MeasureError

SUPPLIES = ("vdd", "vss")
PREFIXES = {"xs1_": "stage1", "xs2_": "stage2", "xbuf_": "buffer", "xbias_": "bias"}

# Top-level nets that name the block of a device with no net of its own block:
# R_L2 (D2 to VDD), and the bias block's pull-downs and decaps on its outputs.
TOP_NETS = {"d2": "stage2", "vtail": "bias", "vb2": "bias", "vcas1": "bias", "vcas2": "bias",
            "enb_rf": "bias", "vp1": "bias"}

MODEL = re.compile(r"^sky130_fd_pr__\w+$")


def base(node):
    """The schematic net of an extracted node: VDD__label4xt598 is vdd."""
    return node.split("__")[0].lower()


def devices(text):
    """(terminals, model, gate) of every kit device in a flat netlist."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    found = []
    for line in lines:
        fields = line.split()
        if not fields[0].lower().startswith("x"):
            continue
        models = [k for k, field in enumerate(fields) if MODEL.match(field)]
        if not models:
            continue
        terminals = fields[1:models[0]]
        model = fields[models[0]]
        gate = terminals[1] if "fet" in model and len(terminals) == 4 else None
        found.append((terminals, model, gate))
    if not found:
        raise MeasureError("no kit devices in the netlist")
    return found


def block_of(terminals):
    blocks = {block for node in terminals for prefix, block in PREFIXES.items() if node.lower().startswith(prefix)}
    if not blocks:
        blocks = {TOP_NETS[base(node)] for node in terminals if base(node) in TOP_NETS}
    if len(blocks) != 1:
        raise MeasureError(f"device on {' '.join(terminals)} belongs to no single block")
    return blocks.pop()


def supply_nodes(text):
    """Supply nodes of each block, and the source nodes of src1 and of its VP1 replica.

    Returns {(supply, block): set of nodes}, with ("rail", block) for the
    nodes that read each block's VDD rail, and ("src1", "vdd") and
    ("replica", "vdd") for the mirror's two sides.
    """
    nodes = {}
    for terminals, model, gate in devices(text):
        on_supply = [(base(node), node) for node in terminals if base(node) in SUPPLIES]
        # Dummies, every terminal on a supply, carry no current.
        if not on_supply or len(on_supply) == len(terminals):
            continue
        block = block_of(terminals)
        for supply, node in on_supply:
            nodes.setdefault((supply, block), set()).add(node.lower())

        # A pfet's well tie carries no current, so it reads the block's VDD rail
        # without the drop in the device's own contacts. R_L2's head stands in
        # for stage 2, which has no pfet.
        if "pfet" in model and base(terminals[3]) == "vdd":
            nodes.setdefault(("rail", block), set()).add(terminals[3].lower())
        elif "res_high_po" in model and block == "stage2":
            nodes.setdefault(("rail", block), set()).update(node.lower() for supply, node in on_supply
                                                            if supply == "vdd")
        if "pfet" in model and gate is not None:
            side = {"vp1": "src1", "xbias_vp1_loop": "replica"}.get(base(gate))
            if side is not None:
                sources = [terminals[0], terminals[2]]
                nodes.setdefault((side, "vdd"), set()).update(node.lower() for node in sources
                                                             if base(node) == "vdd")
    for key in ([("src1", "vdd"), ("replica", "vdd")] + [("vdd", block) for block in PREFIXES.values()]
                + [("rail", block) for block in PREFIXES.values()]):
        if not nodes.get(key):
            raise MeasureError(f"no {key[0]} node of {key[1]} in the netlist")
    return nodes


def drops(nodes, voltages, vdd, instance="xdut"):
    """Worst drop from the VDD pin at each block's devices and at its rail, rise above VSS at its
    devices, and src1's source against its replica's, in mV."""
    def volts(node):
        name = f"v({instance}.{node})"
        if name not in voltages:
            raise MeasureError(f"no operating point for {node}")
        return float(voltages[name])

    figures = {}
    for (supply, block), members in sorted(nodes.items()):
        values = [volts(node) for node in members]
        if supply == "vdd":
            figures[f"drop_vdd_{block}_mv"] = (vdd - min(values)) * 1e3
        elif supply == "rail":
            figures[f"drop_rail_{block}_mv"] = (vdd - min(values)) * 1e3
        elif supply == "vss":
            figures[f"rise_vss_{block}_mv"] = max(values) * 1e3
    src1 = [volts(node) for node in nodes[("src1", "vdd")]]
    replica = [volts(node) for node in nodes[("replica", "vdd")]]
    figures["src1_replica_mv"] = (sum(src1) / len(src1) - sum(replica) / len(replica)) * 1e3
    figures["src1_replica_abs_mv"] = abs(figures["src1_replica_mv"])
    return figures


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing netlist {path}")
    return path.read_text()
