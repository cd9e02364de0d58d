# ----------------------------------------------------------------------------
# chivra/plots.py : datasheet curves from a sign-off run
# ----------------------------------------------------------------------------
"""Usage: python3 -m chivra.plots RUN OUT

RUN is the spec folder of a sign-off run of signoff/chivra.toml (for example
build/signoff/chivra/spec) and OUT the folder for the PNG files. Every curve
is read from the run's own waveform and block files, so the plots come from
that run alone.
"""
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from chivra import kit, measure, model  # noqa: E402
from chivra.benches import TONE, complex_columns, compression_curve, real_columns  # noqa: E402
from chivra.spice import SimulationError  # noqa: E402

CORNERS = list(kit.corners())
COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue",
           "ff_hot": "tab:orange", "ff_cold": "tab:cyan"}
SIZE = (6.0, 3.6)
DPI = 110


def figure(title, xlabel, ylabel):
    fig, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.set_title(title, fontsize=10)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, which="both", alpha=0.3)
    return fig, axes


def save(fig, axes, path):
    axes.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


# ----------------------------------------------------------------------------
# small signal
# ----------------------------------------------------------------------------
def sparameters(run, blocks, out):
    fig, axes = figure("S21 and S11, extracted leaves", "Frequency (GHz)", "dB")
    for corner in CORNERS:
        frequency, (s11, _, s21, _) = complex_columns(measure.load(run / "sparam" / corner / "sparam.dat"), 4)
        keep = (frequency >= 5e7) & (frequency <= 3e9)
        axes.semilogx(frequency[keep] / 1e9, 20 * np.log10(np.abs(s21[keep])),
                      color=COLOURS[corner], label=f"S21 {corner}")
        axes.semilogx(frequency[keep] / 1e9, 20 * np.log10(np.abs(s11[keep])),
                      color=COLOURS[corner], linestyle=":")
    frequency = np.logspace(math.log10(5e7), math.log10(3e9), 200)
    cascaded = model.cascade(blocks["tt"], frequency)
    axes.semilogx(frequency / 1e9, 20 * np.log10(np.abs(cascaded.s[:, 1, 0])), color="tab:green",
                  linestyle="--", label="S21 model tt")
    axes.axvspan(0.1, 1.5, color="grey", alpha=0.08)
    axes.set_ylim(-30, 20)
    save(fig, axes, out / "sparam.png")


def noise(run, out):
    fig, axes = figure("Noise figure, extracted leaves", "Frequency (GHz)", "NF (dB)")
    for corner in CORNERS:
        data = measure.load(run / "noise" / corner / "noise.dat", 4)
        axes.semilogx(data[:, 0] / 1e9, measure.noise_figure_db(data[:, 1]),
                      color=COLOURS[corner], label=corner)
    axes.axvspan(0.2, 1.5, color="grey", alpha=0.08)
    save(fig, axes, out / "noise.png")


# ----------------------------------------------------------------------------
# large signal and time
# ----------------------------------------------------------------------------
def compression(run, out):
    fig, axes = figure("Gain against input power at 1 GHz, extracted leaves",
                       "Available input power (dBm)", "Gain (dB)")
    for corner in CORNERS:
        time, (amplitude, output, *_) = real_columns(
            measure.load(run / "p1db" / corner / "p1db.dat"), 5)
        powers, gains = compression_curve(time, amplitude, output)
        axes.plot(powers, gains, marker=".", color=COLOURS[corner], label=corner)
    save(fig, axes, out / "compression.png")


def wake(run, blocks, out):
    fig, axes = figure("Wake-up from power-down, -40 dBm at 1 GHz",
                       "Time from EN (ns)", "Output over settled (dB)")
    edge = 100e-9
    for corner in CORNERS:
        data = measure.load(run / "wake" / corner / "wake.dat")
        time, output = data[:, 0], data[:, 1]
        ends, amplitude = measure.envelope(time, output, TONE)
        final = np.mean(amplitude[(ends > ends[-1] - 200e-9) & (ends < ends[-1])])
        keep = (ends > edge) & (ends < edge + 1e-6)
        axes.plot((ends[keep] - edge) * 1e9, 20 * np.log10(np.maximum(amplitude[keep], 1e-9) / final),
                  color=COLOURS[corner], label=f"{corner} extracted")
        steps = np.linspace(0, 1e-6, 2001)
        envelope = model.wake_envelope(list(blocks[corner].values()), steps)
        axes.plot(steps * 1e9, 20 * np.log10(np.maximum(envelope, 1e-9)), color=COLOURS[corner],
                  linestyle="--", linewidth=0.8)
    axes.axhline(-1, color="grey", linewidth=0.8)
    axes.set_ylim(-40, 3)
    axes.plot([], [], color="grey", linestyle="--", label="model")
    save(fig, axes, out / "wake.png")


def burst(blocks, out):
    fig, axes = figure("Supply power through one burst, 1% duty cycle (model)",
                       "Time from EN (ns)", "Supply power (mW)")
    for corner in CORNERS:
        record = model.burst_record(blocks[corner])
        keep = record.time_s <= 1.2 * record.on_time_s
        axes.step(record.time_s[keep] * 1e9, record.current_a[keep] * record.vdd * 1e3, where="post",
                  color=COLOURS[corner],
                  label=f"{corner}: {record.average_power_w * 1e6:.0f} uW over 100 bursts")
    axes.axvline(model.LEAD_S * 1e9, color="grey", linewidth=0.8)
    save(fig, axes, out / "burst.png")


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    run, out = (Path(argument) for argument in argv)
    out.mkdir(parents=True, exist_ok=True)
    try:
        blocks = {corner: model.load_blocks(run / "model" / corner / "blocks") for corner in CORNERS}
        sparameters(run, blocks, out)
        noise(run, out)
        compression(run, out)
        wake(run, blocks, out)
        burst(blocks, out)
    except (SimulationError, model.ModelError, OSError) as exc:
        print(f"plots: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
