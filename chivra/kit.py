# ----------------------------------------------------------------------------
# chivra/kit.py : SKY130 model headers for each corner
# ----------------------------------------------------------------------------
import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "chivra.limits.toml"
CORE = ROOT / "signoff" / "chivra_core.toml"
RES_NAMES = {"nom": "typical", "high": "high", "low": "low"}


def corners(config=LIMITS):
    with open(config, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def header(corner):
    """Model includes, temperature and supply for one corner, as ngspice lines."""
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    if not pdk.is_dir():
        raise FileNotFoundError(f"no sky130A models under {pdk}")
    process = corner["process"]
    res = corner.get("res", "nom")
    cap = corner.get("cap", "nom")
    rescap = f"res_{RES_NAMES[res]}__cap_{RES_NAMES[cap]}"
    lines = [
        f"* {corner['name']}: {process}, {corner['vdd']} V, {corner['temp']} C, res {res}, cap {cap}",
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
    ]
    continuous = [f"parameters_fet_{process}", f"parameters_res_{res}", f"parameters_cap_{cap}",
                  "models_global", "models_fet", "models_bjt", "models_diodes",
                  "models_resistors", "models_capacitors"]
    lines += [f".include {pdk}/continuous/{name}.spice" for name in continuous]
    lines += [f".include {pdk}/corners/{process}.spice",
              f".include {pdk}/corners/{process}/specialized_cells.spice",
              f".include {pdk}/rescap/{rescap}.spice",
              f".include {pdk}/rescap/{rescap}__lin.spice",
              f".temp {corner['temp']}",
              f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def write_headers(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, corner in corners().items():
        (folder / f"{name}.spice").write_text(header(corner))


if __name__ == "__main__":
    import sys
    write_headers(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "kit")
