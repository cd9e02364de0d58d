# ----------------------------------------------------------------------------
# chivra/spice.py : run ngspice decks and read their output
# ----------------------------------------------------------------------------
import subprocess
from pathlib import Path

import numpy as np

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class SimulationError(RuntimeError):
    pass


def run(deck_text, folder, name="run", timeout=1800):
    """Write a deck into its own folder, run ngspice in batch and return the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, timeout=timeout)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    fatal = ("error", "singular matrix", "timestep too small", "no convergence")
    bad = [line for line in log.splitlines()
           if "singular matrix" in line.lower()
           or (any(word in line.lower() for word in fatal) and "warning" not in line.lower())]
    if result.returncode != 0 or bad:
        raise SimulationError(f"ngspice failed in {deck}: {bad[:3] or result.returncode}")
    return log


def read_table(path, columns=None):
    """Read a wrdata file: numeric columns, every row the same width."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing waveform file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError as exc:
            raise SimulationError(f"{path}:{number}: unparsed line") from exc
    if not rows:
        raise SimulationError(f"{path}: no data")
    widths = {len(row) for row in rows}
    if len(widths) != 1:
        raise SimulationError(f"{path}: ragged rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: value not finite")
    if columns is not None and data.shape[1] != columns:
        raise SimulationError(f"{path}: {data.shape[1]} columns, expected {columns}")
    return data


def read_raw(path):
    """Read an ASCII rawfile: {vector name: array}, real or complex."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing rawfile {path}")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        complex_data = "complex" in next(line for line in lines if line.startswith("Flags:"))
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as exc:
        raise SimulationError(f"{path}: not an ASCII rawfile") from exc
    tokens = " ".join(lines[values_at:]).split()
    data = {name: [] for name in names}
    position = 0
    try:
        for _ in range(points):
            position += 1
            for name in names:
                token = tokens[position]
                position += 1
                if complex_data:
                    real, imag = token.split(",")
                    data[name].append(complex(float(real), float(imag)))
                else:
                    data[name].append(float(token))
    except (IndexError, ValueError) as exc:
        raise SimulationError(f"{path}: truncated or garbled values") from exc
    return {name: np.array(values) for name, values in data.items()}
