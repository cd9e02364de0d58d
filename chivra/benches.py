# ----------------------------------------------------------------------------
# chivra/benches.py : figures of each bench from its run folder
# ----------------------------------------------------------------------------
"""Usage: python3 -m chivra.benches BENCH [FOLDER]

Reads the waveform files that the deck BENCH wrote in FOLDER (default
$SIGNOFF_DIR) and prints its figures as "name = number". Exits non-zero,
printing no figure, when the run or a measurement failed.
"""
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from chivra import measure, noise_budget, spice, supply
from chivra.measure import MeasureError
from chivra.spice import SimulationError

BAND = (0.1e9, 1.5e9)
NOISE_BAND = (0.2e9, 1.5e9)
STABILITY_BAND = (10e6, 20e9)
TONE = 1e9
NOISE_POINTS = {"0g2": 0.2e9, "1g": 1e9, "1g5": 1.5e9}


def echoed(log, name):
    """A value that the deck echoed as 'name = number'."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"'{name}' echoed {len(found)} times in the log")
    try:
        value = float(found[0])
    except ValueError as exc:
        raise MeasureError(f"'{name}' is not a number: {found[0]}") from exc
    if not math.isfinite(value):
        raise MeasureError(f"'{name}' is not finite")
    return value


def complex_columns(data, count):
    if data.shape[1] != 3 * count:
        raise MeasureError(f"expected {3 * count} columns, found {data.shape[1]}")
    frequency = data[:, 0]
    return frequency, [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(count)]


def real_columns(data, count):
    if data.shape[1] != 2 * count:
        raise MeasureError(f"expected {2 * count} columns, found {data.shape[1]}")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def db(values):
    return 20 * np.log10(np.abs(values))


# ----------------------------------------------------------------------------
# small-signal benches
# ----------------------------------------------------------------------------
def sparam(folder, log):
    sweep = np.vstack([measure.load(folder / "sparam.dat"), measure.load(folder / "sparam_top.dat")])
    wide, (s11, s12, s21, s22) = complex_columns(sweep, 4)
    k_min, delta_max, _ = measure.stability(*(measure.band(wide, s, *STABILITY_BAND, ends=True)
                                              for s in (s11, s12, s21, s22)))
    return band_figures(folder) | {
        "k_min": k_min,
        "delta_max": delta_max,
        "i_total_ma": echoed(log, "i_total_ma"),
    } | interstage(folder)


def band_figures(folder, name="band.dat"):
    """Gain, match and input resistance over the band, from a sweep that holds both its ends."""
    frequency, (s11, _, s21, s22) = complex_columns(measure.load(folder / name), 4)
    impedance = 50 * (1 + s11) / (1 - s11)
    return {
        "s21_min_db": float(np.min(db(measure.band(frequency, s21, *BAND, ends=True)))),
        "s11_max_db": float(np.max(db(measure.band(frequency, s11, *BAND, ends=True)))),
        "s21_1g_db": measure.at_frequency(frequency, db(s21), TONE),
        "s11_1g_db": measure.at_frequency(frequency, db(s11), TONE),
        "s22_max_db": float(np.max(db(measure.band(frequency, s22, *BAND, ends=True)))),
        "rin_1g_ohm": measure.at_frequency(frequency, impedance.real, TONE),
        "rin_1g5_ohm": measure.at_frequency(frequency, impedance.real, 1.5e9),
    }


def interstage(folder):
    """Stage 2 gain from D1 to D2 at 1 GHz and the -3 dB point of D2 against 0.1 GHz."""
    frequency, (drain1, drain2, output) = complex_columns(measure.load(folder / "interstage.dat"), 3)
    gain = db(drain2 / drain1)
    reference = measure.at_frequency(frequency, gain, 0.1e9)
    above = frequency > 0.1e9
    low = np.nonzero(above & (gain < reference - 3))[0]
    if low.size == 0:
        raise MeasureError("D2 response does not fall 3 dB inside the sweep")
    return {"stage2_gain_1g_db": measure.at_frequency(frequency, gain, TONE),
            "d2_pole_ghz": float(frequency[low[0]] / 1e9),
            "follower_gain_1g_db": measure.at_frequency(frequency, db(output / drain2), TONE)}


def noise_figures(folder):
    """Noise figure over the band, from a sweep that holds both its ends, and at 1 GHz."""
    frequency, (input_noise, _) = real_columns(measure.load(folder / "noise.dat"), 2)
    figure = measure.noise_figure_db(input_noise)
    band = measure.band(frequency, figure, *NOISE_BAND, ends=True)
    band_frequency = measure.band(frequency, frequency, *NOISE_BAND)
    return frequency, figure, {
        "nf_max_db": float(np.max(band)),
        "nf_peak_ghz": float(band_frequency[np.argmax(band)] / 1e9),
        "nf_1g_db": measure.at_frequency(frequency, figure, TONE),
        "nf_min_db": float(np.min(band)),
    }


def noise(folder, log):
    frequency, figure, figures = noise_figures(folder)
    raw = spice.read_raw(folder / "noise_devices.raw")
    points = np.real(raw["frequency"])
    for label, point in NOISE_POINTS.items():
        index = int(np.argmin(np.abs(points - point)))
        if abs(points[index] / point - 1) > 0.01:
            raise MeasureError(f"no noise point near {point / 1e9:g} GHz")
        factor = 10 ** (measure.at_frequency(frequency, figure, point) / 10) - 1
        for group, share in noise_budget.groups(noise_budget.shares(raw, index)).items():
            figures[f"f_{group}_{label}"] = share * factor
    return figures


def core(folder, log):
    """The core extracted with resistance: power, band figures and supply drops."""
    vdd = echoed(log, "vsupply")
    current = echoed(log, "i_total_ma")
    nodes = supply.supply_nodes(supply.read_netlist(folder / "cells.spice"))
    voltages = {name: values[0] for name, values in spice.read_raw(folder / "core_op.raw").items()}
    return ({"p_active_mw": current * vdd, "i_total_ma": current} | band_figures(folder)
            | supply.drops(nodes, voltages, vdd))


def core_noise(folder, log):
    figures = noise_figures(folder)[2]
    return {name: figures[name] for name in ("nf_max_db", "nf_1g_db")}


def loop(folder, log):
    resistance = echoed(log, "rf_ohm")
    if not 50 < resistance < 5000:
        raise MeasureError(f"RF reads {resistance:g} ohm")
    frequency, (gate_v, drain_v) = complex_columns(measure.load(folder / "loop_v.dat"), 2)
    frequency_i, (gate_i, drain_i) = complex_columns(measure.load(folder / "loop_i.dat"), 2)
    if len(frequency) != len(frequency_i) or np.any(frequency != frequency_i):
        raise MeasureError("the two injections were swept differently")
    gain = loop_from_injection(gate_v, gate_i, drain_i, resistance)
    margin, crossing = measure.phase_margin(frequency, gain)
    if margin is None:
        raise MeasureError("stage 1 loop gain is below 1 at the lowest frequency")
    return {
        "pm_deg": margin,
        "loop_unity_ghz": crossing / 1e9,
        "loop_gain_low_db": float(db(gain[0])),
        "rf_ohm": resistance,
    }


def loop_from_injection(gate_v, gate_i, drain_i, resistance, injected=1.0):
    """Return ratio of a loop broken at a resistor's end, injected as a Norton current.

    gate_v: forward-side voltage under the voltage probe (its Norton current into
    the gate node); gate_i and drain_i: node voltages under the shunt current.
    """
    returned = gate_v - resistance * injected
    voltage_ratio = -returned / gate_v
    current_into_return = (gate_i - drain_i) / resistance
    current_into_forward = injected - current_into_return
    current_ratio = current_into_return / current_into_forward
    return measure.loop_gain(voltage_ratio, current_ratio)


# ----------------------------------------------------------------------------
# large-signal and timing benches
# ----------------------------------------------------------------------------
def levels(time, amplitude, tolerance=1e-6):
    """Spans of constant source amplitude: (start, stop, amplitude)."""
    spans, start = [], 0
    for index in range(1, len(time) + 1):
        if index == len(time) or abs(amplitude[index] - amplitude[start]) > tolerance * max(abs(amplitude[start]), 1e-9):
            if time[index - 1] - time[start] > 5e-9:
                spans.append((time[start], time[index - 1], float(amplitude[start])))
            start = index
    return spans


def compression_curve(time, amplitude, output):
    """Available power (dBm) and gain (dB) of each tone level, over its second half."""
    powers, gains = [], []
    for start, stop, emf in levels(time, amplitude):
        window_start = stop - math.floor((stop - start) / 2 * TONE) / TONE
        out = measure.tone_amplitude(time, output, TONE, window_start, stop)
        powers.append(float(measure.dbm(emf / 2)))
        gains.append(20 * math.log10(2 * out / emf))
    return powers, gains


def p1db(folder, log):
    time, (amplitude, output, drain1, drain2, rfout) = real_columns(measure.load(folder / "p1db.dat"), 5)
    _, (output_ac,) = complex_columns(measure.load(folder / "p1db_ac.dat"), 1)
    powers, gains = compression_curve(time, amplitude, output)
    if len(powers) < 8:
        raise MeasureError(f"found {len(powers)} tone levels, expected at least 8")
    gain_ac = float(db(2 * output_ac[0]))
    point = measure.compression_point(powers, gains, small_signal_reference(gains[0], gain_ac))
    return {"ip1db_dbm": point, "gain_small_db": gains[0], "gain_ac_db": gain_ac, "gain_last_db": gains[-1]}


def small_signal_reference(gain_first_db, gain_ac_db, tolerance_db=0.05):
    """The lowest level's gain, which must be the AC gain: a compressed reference moves the point up."""
    if abs(gain_first_db - gain_ac_db) > tolerance_db:
        raise MeasureError(f"lowest tone level reads {gain_first_db:.3f} dB against the AC gain of "
                           f"{gain_ac_db:.3f} dB: it is not small-signal")
    return gain_first_db


def power(folder, log):
    time, (current,) = real_columns(measure.load(folder / "power.dat"), 1)
    supply = echoed(log, "vsupply")
    average = -window_average(time, current, 0.8e-6, 1.2e-6)
    figures = {"p_active_mw": float(average * supply * 1e3), "i_active_ma": float(average * 1e3)}
    for name in ("i_stage1_ma", "i_stage2_ma", "i_buffer_ma", "i_bias_ma", "vgs1_v", "vds1_v",
                 "vsd_src1_v", "vsg_src1_v"):
        figures[name] = echoed(log, name)
    return figures


def window_average(time, values, start, stop):
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 10:
        raise MeasureError(f"window {start:g} to {stop:g} s holds too few points")
    return float(np.trapezoid(values[window], time[window]) / (time[window][-1] - time[window][0]))


def pd(folder, log):
    time, (current, enable) = real_columns(measure.load(folder / "pd.dat"), 2)
    first = -window_average(time, current, 6e-6, 7e-6) * 1e6
    late = -window_average(time, current, 11e-6, 12e-6) * 1e6
    at_op = echoed(log, "i_pd_op_ua")
    return {"i_pd_ua": max(first, late, at_op), "i_pd_window_ua": first,
            "i_pd_late_ua": late, "i_pd_op_ua": at_op}


def rising_edge(time, signal, level, after=-math.inf):
    """Time of the first upward crossing of level after a given time, interpolated."""
    crossings = np.nonzero((signal[:-1] <= level) & (signal[1:] > level) & (time[1:] > after))[0]
    if crossings.size == 0:
        raise MeasureError("no rising edge")
    index = crossings[0] + 1
    share = (level - signal[index - 1]) / (signal[index] - signal[index - 1])
    return float(time[index - 1] + share * (time[index] - time[index - 1]))


def falling_edge(time, signal, level, after=-math.inf):
    return rising_edge(time, -signal, -level, after)


def wake_from(time, output, enable, enable_rf, after=-math.inf, window=1e-6):
    """EN edge, settling time of the output tone and ENB_RF delay after a given time."""
    edge = rising_edge(time, enable, 0.5 * np.max(enable), after)
    inside = time <= edge + window
    ends, amplitude = measure.envelope(time[inside], output[inside], TONE)
    settle, final = measure.settling_time(ends, amplitude, edge)
    released = falling_edge(time, enable_rf, 0.5 * np.max(enable_rf), edge)
    return edge, settle, final, released


def wake(folder, log):
    time, (output, enable, enable_rf, rfout, gate) = real_columns(measure.load(folder / "wake.dat"), 5)
    edge, settle, final, released = wake_from(time, output, enable, enable_rf)
    inside = time <= edge + 1e-6
    settled = gate[inside][-1]
    moving = np.nonzero(inside & (time > released) & (np.abs(gate - settled) > 0.05 * (np.max(gate) - settled)))[0]
    if moving.size == 0 or moving[-1] + 1 >= np.count_nonzero(inside):
        raise MeasureError("VP1 does not settle after the release")
    time_gap, (output_gap, enable_gap, enable_rf_gap) = real_columns(measure.load(folder / "wake_gap.dat"), 3)
    gap_low = falling_edge(time_gap, enable_gap, 0.5 * np.max(enable_gap))
    edge_gap, settle_gap, _, released_gap = wake_from(time_gap, output_gap, enable_gap, enable_rf_gap,
                                                      after=gap_low)
    return {"t_wake_ns": max(settle, settle_gap) * 1e9,
            "t_wake_pd_ns": settle * 1e9,
            "t_wake_gap_ns": settle_gap * 1e9,
            "t_enb_rf_ns": (released - edge) * 1e9,
            "t_enb_rf_gap_ns": (released_gap - edge_gap) * 1e9,
            "t_vp1_release_ns": (time[moving[-1] + 1] - released) * 1e9,
            "v_rfout_release_v": float(np.interp(released, time, rfout)),
            "wake_gain_db": 20 * math.log10(2 * final / 6.324555e-3)}


def burst(folder, log, name="burst.dat"):
    """Tone gain over the rx_valid window that the controller raised, and after EN falls."""
    time, (output, enable, source, valid) = real_columns(measure.load(folder / name), 4)
    rise = rising_edge(time, valid, 0.5 * np.max(valid))
    fall = falling_edge(time, valid, 0.5 * np.max(valid), rise)
    enable_rise = rising_edge(time, enable, 0.5 * np.max(enable))
    enable_fall = falling_edge(time, enable, 0.5 * np.max(enable), enable_rise)
    if time[-1] < enable_fall + 200e-9:
        raise MeasureError("the run ends less than 200 ns after EN falls")
    emf = measure.tone_amplitude(time, source, TONE, rise, fall)
    awake = measure.tone_amplitude(time, output, TONE, rise, fall)
    first = measure.tone_amplitude(time, output, TONE, rise, rise + 20e-9)
    asleep = measure.tone_amplitude(time, output, TONE, time[-1] - 100e-9, time[-1])
    return {"gain_db": 20 * math.log10(2 * awake / emf),
            "valid_step_db": 20 * math.log10(first / awake),
            "lead_ns": (rise - enable_rise) * 1e9,
            "off_gain_db": 20 * math.log10(2 * max(asleep, 1e-12) / emf)}


def burst_50m(folder, log):
    """The burst at the 50 MHz clock at which the controller is signed off."""
    return burst(folder, log, "burst_50m.dat")


def startup(folder, log):
    time, currents = real_columns(measure.load(folder / "startup.dat"), 6)
    finals = [abs(window_average(time, current, 13e-6, 14e-6)) for current in currents]
    reference, stage1 = finals[:3], finals[3:]
    figures = {"iref_ua": min(reference) * 1e6, "i1_ma": min(stage1) * 1e3}
    for case, ref, first in zip("abc", reference, stage1):
        figures[f"iref_{case}_ua"] = ref * 1e6
        figures[f"i1_{case}_ma"] = first * 1e3
    return figures


def review(folder, log):
    """Device margins at -20 dBm over the last 20 ns, and the operating point."""
    time, (drain1, drain_m1, vdsat1, vdsat2, current3, current5) = real_columns(
        measure.load(folder / "review.dat"), 6)
    window = time >= time[-1] - 20e-9
    if np.count_nonzero(window) < 100:
        raise MeasureError("review window holds too few points")
    trough = np.argmin(np.where(window, drain1, np.inf))
    figures = {name: echoed(log, name) for name in
               ("gm1_ms", "cgg1_ff", "i1_ma", "vp1_branch_ua", "src1_vsd_margin_v", "gm1_rl1")}
    figures |= {
        "m1_vds_margin_v": float(drain_m1[trough] - vdsat1[trough]),
        "m2_vds_margin_v": float(drain1[trough] - drain_m1[trough] - vdsat2[trough]),
        "m3_id_min_ma": float(np.min(current3[window]) * 1e3),
        "m5_id_min_ma": float(np.min(current5[window]) * 1e3),
    }
    return figures


BENCHES = {"sparam": sparam, "noise": noise, "loop": loop, "p1db": p1db, "power": power,
           "pd": pd, "wake": wake, "startup": startup, "burst": burst, "burst_50m": burst_50m,
           "review": review, "core": core, "core_noise": core_noise}


def main(argv):
    if not argv or argv[0] not in BENCHES:
        print(__doc__, file=sys.stderr)
        return 2
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        log = measure.check_log(folder / "run.log")
        figures = BENCHES[argv[0]](folder, log)
    except (SimulationError, OSError, ValueError) as exc:
        print(f"{argv[0]}: measurement failed: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"{argv[0]}: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
