# ----------------------------------------------------------------------------
# chivra/measure.py : RF figures from ngspice waveform files
# ----------------------------------------------------------------------------
import math
import re
from pathlib import Path

import numpy as np

from chivra.spice import SimulationError, read_table

BOLTZMANN = 1.380649e-23
T0 = 290.0

# ngspice log lines that void a run
LOG_FAULTS = ("Transient op started", "Timestep too small", "simulation(s) aborted",
              "Error", "ERROR", "error:", "no such vector", "failed")
NOT_A_NUMBER = re.compile(r"\bnan\b", re.IGNORECASE)
LOG_BENIGN = ("gmin stepping failed", "source stepping failed")


class MeasureError(SimulationError):
    pass


def check_log(path):
    """Reject a run whose log shows an error, a failed measure or a fallback operating point."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing log {path}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise MeasureError(f"empty log {path}")
    for line in text.splitlines():
        lowered = line.lower()
        if any(benign in lowered for benign in LOG_BENIGN):
            continue
        if any(fault in line for fault in LOG_FAULTS) or NOT_A_NUMBER.search(line):
            raise MeasureError(f"{path.name}: {line.strip()}")
    return text


# ----------------------------------------------------------------------------
# noise figure
# ----------------------------------------------------------------------------
def noise_figure_db(input_noise, source_resistance=50.0, temperature=T0):
    """NF from ngspice's input-referred noise density (V/sqrt(Hz)) with a noiseless source.

    The source's own noise, 4kT0Rs, is added here rather than by the simulator,
    so the figure does not rest on the temperature of a resistor instance.
    """
    density = np.asarray(input_noise, dtype=float)
    if density.size == 0 or np.any(~np.isfinite(density)) or np.any(density < 0):
        raise MeasureError("input noise density must be finite and not negative")
    source = 4 * BOLTZMANN * temperature * source_resistance
    return 10 * np.log10(1 + density ** 2 / source)


def band(frequency, values, low, high, ends=False):
    """Values from low to high. With ends, the sweep must hold both ends exactly."""
    frequency = np.asarray(frequency, dtype=float)
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if not np.any(inside):
        raise MeasureError(f"no points between {low:g} and {high:g} Hz")
    if ends and not (np.any(np.isclose(frequency[inside], low, rtol=1e-9, atol=0))
                     and np.any(np.isclose(frequency[inside], high, rtol=1e-9, atol=0))):
        raise MeasureError(f"the sweep misses an end of {low:g} to {high:g} Hz")
    return np.asarray(values)[inside]


def at_frequency(frequency, values, target):
    frequency = np.asarray(frequency, dtype=float)
    if target < frequency.min() or target > frequency.max():
        raise MeasureError(f"{target:g} Hz outside the sweep")
    return float(np.interp(np.log(target), np.log(frequency), np.asarray(values, dtype=float)))


# ----------------------------------------------------------------------------
# two-port stability
# ----------------------------------------------------------------------------
def rollett(s11, s12, s21, s22):
    """Rollett K and |Delta| at each frequency."""
    s11, s12, s21, s22 = (np.asarray(value, dtype=complex) for value in (s11, s12, s21, s22))
    delta = s11 * s22 - s12 * s21
    product = np.abs(s12 * s21)
    if np.any(product == 0):
        raise MeasureError("S12*S21 is zero: K is undefined")
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * product)
    return k, np.abs(delta)


def stability(s11, s12, s21, s22):
    """Least K and greatest |Delta| over the sweep, and whether K > 1 and |Delta| < 1 everywhere."""
    k, delta = rollett(s11, s12, s21, s22)
    k_min, delta_max = float(np.min(k)), float(np.max(delta))
    return k_min, delta_max, bool(k_min > 1 and delta_max < 1)


# ----------------------------------------------------------------------------
# loop gain (Middlebrook's double injection, Tian's probe)
# ----------------------------------------------------------------------------
def loop_gain(voltage_ratio, current_ratio):
    """Return ratio from the voltage and current injection ratios T_v = -v_y/v_x, T_i = -i_y/i_x."""
    tv = np.asarray(voltage_ratio, dtype=complex)
    ti = np.asarray(current_ratio, dtype=complex)
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, gain):
    """Phase margin in degrees at the first downward unity crossing of |T|; None if |T| stays below 1."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    magnitude = np.abs(gain)
    if magnitude[0] < 1:
        return None, None
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls below 1 in the sweep")
    index = below[0]
    weight = (np.log(magnitude[index - 1])) / (np.log(magnitude[index - 1]) - np.log(magnitude[index]))
    phase = np.unwrap(np.angle(gain))
    crossing_phase = phase[index - 1] + weight * (phase[index] - phase[index - 1])
    crossing = math.exp(math.log(frequency[index - 1]) + weight *
                        (math.log(frequency[index]) - math.log(frequency[index - 1])))
    margin = 180.0 + math.degrees(crossing_phase - 2 * math.pi * round(phase[0] / (2 * math.pi)))
    return margin, crossing


# ----------------------------------------------------------------------------
# tones
# ----------------------------------------------------------------------------
def uniform(time, signal, frequency, samples_per_period=64):
    """Resample a transient onto an even grid of whole tone periods."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < 4 or np.any(np.diff(time) < 0):
        raise MeasureError("time must rise through at least four points")
    step = 1.0 / (frequency * samples_per_period)
    grid = np.arange(time[0], time[-1] + step / 2, step)
    return grid, np.interp(grid, time, signal)


def tone_amplitude(time, signal, frequency, start, stop, samples_per_period=64):
    """Peak amplitude of one tone by DFT over the whole periods between start and stop."""
    periods = math.floor((stop - start) * frequency + 1e-6)
    if periods < 1:
        raise MeasureError("window holds no whole period")
    time = np.asarray(time, dtype=float)
    if start < time[0] - 1e-15 or start + periods / frequency > time[-1] + 1e-15:
        raise MeasureError("window outside the waveform")
    count = periods * samples_per_period
    grid = start + np.arange(count) / (frequency * samples_per_period)
    values = np.interp(grid, time, np.asarray(signal, dtype=float))
    phasor = np.exp(-2j * math.pi * frequency * (grid - start))
    return float(2 * abs(np.sum(values * phasor)) / count)


def envelope(time, signal, frequency, samples_per_period=64):
    """Tone envelope by I/Q demodulation over consecutive one-period windows; times at window ends."""
    grid, values = uniform(time, signal, frequency, samples_per_period)
    periods = len(grid) // samples_per_period
    if periods < 2:
        raise MeasureError("waveform holds fewer than two tone periods")
    count = periods * samples_per_period
    blocks = values[:count].reshape(periods, samples_per_period)
    phase = 2 * math.pi * np.arange(samples_per_period) / samples_per_period
    in_phase = blocks @ np.cos(phase) * 2 / samples_per_period
    quadrature = blocks @ np.sin(phase) * 2 / samples_per_period
    ends = grid[0] + (np.arange(periods) + 1) / frequency
    return ends, np.hypot(in_phase, quadrature)


def settling_time(time, amplitude, edge, tolerance_db=1.0, final_share=0.1):
    """Time from the edge until the envelope last enters +-tolerance of its final value."""
    time = np.asarray(time, dtype=float)
    amplitude = np.asarray(amplitude, dtype=float)
    after = time > edge
    if np.count_nonzero(after) < 10:
        raise MeasureError("too few envelope points after the edge")
    tail = max(2, int(final_share * np.count_nonzero(after)))
    ending = amplitude[after][-tail:]
    final = float(np.mean(ending))
    if not final > 0:
        raise MeasureError("no tone at the end of the window")
    if 20 * math.log10(np.max(ending) / np.min(ending)) > tolerance_db / 10:
        raise MeasureError("envelope still moving at the end of the window")
    low, high = final * 10 ** (-tolerance_db / 20), final * 10 ** (tolerance_db / 20)
    outside = np.nonzero(after & ((amplitude < low) | (amplitude > high)))[0]
    if outside.size == 0:
        return 0.0, final
    last = outside[-1]
    if last >= len(time) - tail:
        raise MeasureError("envelope not settled inside the window")
    return float(time[last + 1] - edge), final


# ----------------------------------------------------------------------------
# compression
# ----------------------------------------------------------------------------
def compression_point(input_dbm, gain_db, small_signal_db, drop_db=1.0):
    """Input power at which the gain first falls drop_db below small signal, interpolated."""
    input_dbm = np.asarray(input_dbm, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if input_dbm.size < 2 or np.any(np.diff(input_dbm) <= 0):
        raise MeasureError("input powers must rise, two at least")
    drop = small_signal_db - gain_db
    beyond = np.nonzero(drop >= drop_db)[0]
    if beyond.size == 0:
        raise MeasureError("gain never falls 1 dB in the sweep")
    index = beyond[0]
    if index == 0:
        raise MeasureError("already compressed at the lowest level")
    share = (drop_db - drop[index - 1]) / (drop[index] - drop[index - 1])
    return float(input_dbm[index - 1] + share * (input_dbm[index] - input_dbm[index - 1]))


def dbm(amplitude, resistance=50.0):
    """Power of a sine of this peak amplitude into a resistance, in dBm."""
    return 10 * np.log10(np.asarray(amplitude, dtype=float) ** 2 / (2 * resistance) / 1e-3)


def load(path, columns=None):
    return read_table(path, columns)
