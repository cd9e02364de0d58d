# ----------------------------------------------------------------------------
# chivra/model_bench.py : block benches, fitted model and its check
# ----------------------------------------------------------------------------
"""Usage: python3 -m chivra.model_bench

The command bench 'model'. At the corner that signoff sets, it simulates the
whole circuit and each leaf between its neighbours (decks in benches/model),
fits each block's input impedance, gain and output impedance, and the delay
and time constant of its gain and of its supply current through a wake-up.
It cascades the fitted blocks and prints the S21 error at 1 GHz and the error
of the energy per wake against the whole circuit's, with the model's other
figures. Block files go to $SIGNOFF_DIR/blocks and build/model/CORNER, and the
whole circuit's S-parameters to build/model/CORNER.s2p.
"""
import concurrent.futures
import math
import os
import sys
from pathlib import Path

import numpy as np
import skrf

from chivra import measure, model, spice
from chivra.benches import complex_columns, echoed
from chivra.measure import MeasureError
from chivra.model import ModelError
from chivra.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
F0 = 1e9
OMEGA0 = 2 * math.pi * F0
FIT_BAND = (1e7, 5e9)

# wake benches: a tone of -40 dBm available from the port, referred to each
# block by the gain ahead of it; EN rises at EN_EDGE, and the supply energy is
# compared over WAKE_WINDOW after it, the last SETTLED_SPAN giving each settled
# level
WAKE_TONE = 250e6
WAKE_EMF = 6.324555e-3
EN_EDGE = 20e-9
WAKE_WINDOW = 800e-9
SETTLED_SPAN = 100e-9
SETTLED_DRIFT = 0.01

# the signal path, in order, with each block's fit orders (zeros, poles)
RF_BLOCKS = ["stage1", "stage2", "buffer"]
BLOCK_NAMES = RF_BLOCKS + ["bias"]
ORDERS = {
    "zin":  {"stage1": (4, 4), "stage2": (4, 4), "buffer": (2, 3)},
    "gain": {"stage1": (3, 4), "stage2": (3, 3), "buffer": (2, 3)},
    "zout": {"stage1": (3, 4), "stage2": (2, 2), "buffer": (3, 3)},
}

# tone amplitudes at the source EMF of stage 1, referred to each block by the
# gain ahead of it: small signal, and about 0.3 dB of compression at the end
EMF_SMALL = 2e-3
EMF_LARGE = 32e-3


# ----------------------------------------------------------------------------
# decks
# ----------------------------------------------------------------------------
def deck(name, header, netlist, params, top=False, elements=()):
    """A deck from benches/model with the corner, the cells, its parameters and any elements given."""
    lines = (DECKS / f"{name}.sp").read_text().splitlines()
    preamble = [lines[0], f".include {header}", f".include {netlist}"]
    if top:
        preamble.append(f".include {ROOT / 'cells' / 'chivra.spice'}")
    preamble += [f".param {key} = {value:.9g}" for key, value in params.items()]
    return "\n".join(preamble + list(elements) + lines[1:]) + "\n"


def simulate(name, folder, header, netlist, params=None, top=False, elements=()):
    folder = Path(folder) / name
    log = spice.run(deck(name, header, netlist, params or {}, top, elements), folder, name)
    measure.check_log(folder / f"{name}.log")
    return folder, log


def shunt_rc(impedance, source=False):
    """Parallel R and C equal to an impedance at 1 GHz (C floored at 1 aF).

    A load may have a negative resistance (the follower's input does, with its
    capacitive load), and a source may not.
    """
    admittance = 1 / impedance
    if admittance.real == 0 or (source and admittance.real < 0):
        raise ModelError(f"impedance {impedance:.4g} has no usable real part")
    return 1 / admittance.real, max(admittance.imag / OMEGA0, 1e-18)


def series_capacitance(impedance):
    """The capacitor of a series R and C equal to an impedance at 1 GHz."""
    if not impedance.imag < 0:
        raise ModelError(f"impedance {impedance:.4g} is not capacitive")
    return -1 / (OMEGA0 * impedance.imag)


def shunt_impedance(source):
    """Impedance at 1 GHz of a shunt R and C."""
    source_r, source_c = source
    return complex(1 / (1 / source_r + 1j * OMEGA0 * source_c))


def divider(z_in, source, frequency=None):
    """V_in/V_s at 1 GHz for a source of shunt R and C into the block's input."""
    if frequency is not None:
        z_in = at_f0(frequency, z_in)
    z_source = shunt_impedance(source)
    return z_in / (z_in + z_source)


def at_f0(frequency, values):
    return complex(np.interp(F0, frequency, values.real) + 1j * np.interp(F0, frequency, values.imag))


# ----------------------------------------------------------------------------
# whole circuit
# ----------------------------------------------------------------------------
def whole(folder, header, netlist):
    run, log = simulate("whole", folder, header, netlist, top=True)
    frequency, (s11, s12, s21, s22) = complex_columns(measure.load(run / "whole_sp.dat"), 4)
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"),
                           s=np.stack([[s11, s12], [s21, s22]]).transpose(2, 0, 1), z0=50,
                           name="chivra")
    run, _ = simulate("whole_noise", folder, header, netlist, top=True)
    noise = spice.read_table(run / "whole_noise.dat", 2)
    nf_db = float(measure.noise_figure_db(noise[:, 1])[0])
    return network, {"d1": echoed(log, "d1_dc"), "d2": echoed(log, "d2_dc")}, nf_db


# ----------------------------------------------------------------------------
# small signal: input impedance loaded, gain and output impedance
# ----------------------------------------------------------------------------
def small_signal(block, folder, header, netlist, in_dc, load):
    """Zin with the given load, open-circuit gain V2/V1 and output impedance, over frequency."""
    params = {"in_dc": in_dc}
    if load is not None:
        params.update(load_r=load[0], load_c=load[1])
    run, _ = simulate(f"small_{block}", folder, header, netlist, params)
    frequency, (v_in, i_in, v_out) = complex_columns(measure.load(run / "small_drive.dat"), 3)
    _, (v_inject,) = complex_columns(measure.load(run / "small_inject.dat"), 1)
    omega = 2 * math.pi * frequency
    if load is None:
        z_load = 1 / (1j * omega * 1e-9) + 1 / (1 / 50 + 1j * omega * 200e-15)
    else:
        z_load = 1 / (1j * omega * 1e-6) + 1 / (1 / load[0] + 1j * omega * load[1])
    z_in = v_in / -i_in
    z_out = 1 / (1 / v_inject - 1 / z_load)
    gain = v_out / v_in * (z_load + z_out) / z_load
    return frequency, z_in, gain, z_out, v_out / v_in


def fit(frequency, values, orders):
    inside = (frequency >= FIT_BAND[0]) & (frequency <= FIT_BAND[1])
    result = model.fit_zpk(frequency[inside], values[inside], *orders)
    error = np.abs(20 * np.log10(np.abs(result(frequency[inside]) / values[inside])))
    return result, float(np.max(error))


# ----------------------------------------------------------------------------
# noise and third-order coefficient
# ----------------------------------------------------------------------------
def tone(block, folder, header, netlist, in_dc, source, load, amplitudes):
    source_r, source_c = source
    params = {"in_dc": in_dc, "src_r": source_r, "src_c": source_c,
              "amp_small": amplitudes[0], "amp_large": amplitudes[1]}
    if load is not None:
        params.update(load_r=load[0], load_c=load[1])
    run, _ = simulate(f"tone_{block}", folder, header, netlist, params)
    noise = spice.read_table(run / "tone_noise.dat", 2)
    nf_db = float(measure.noise_figure_db(noise[:, 1], source_resistance=source_r)[0])
    fundamentals = []
    for name in ("tone_small", "tone_large"):
        data = spice.read_table(run / f"{name}.dat", 4)
        time = data[:, 0]
        v_in = measure.tone_amplitude(time, data[:, 1], F0, 4e-9, 10e-9)
        v_out = measure.tone_amplitude(time, data[:, 3], F0, 4e-9, 10e-9)
        fundamentals.append((v_in, v_out))
    (small_in, small_out), (large_in, large_out) = fundamentals
    a1 = small_out / small_in

    # v_out1 = a1 A + 3/4 a3 A^3, so a3 follows from the drop of the large-signal gain
    a3 = 4 / 3 * (large_out / large_in - a1) / large_in ** 2
    return nf_db, a1, a3, model.vip3_from_coefficients(a1, a3)


# ----------------------------------------------------------------------------
# wake-up: each block's gain and supply current in its own bench
# ----------------------------------------------------------------------------
def read_wake(path, names):
    """A wrdata record of the vectors named, as its time axis and a dict of columns.

    Every vector carries its own time column, and they must agree.
    """
    data = spice.read_table(path, 2 * len(names))
    time = data[:, 0]
    for k in range(1, len(names)):
        if not np.array_equal(data[:, 2 * k], time):
            raise MeasureError(f"{path}: time columns disagree")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time does not rise")
    if time[0] > 0 or time[-1] < (EN_EDGE + WAKE_WINDOW) * (1 - 1e-9):
        raise MeasureError(f"{path}: record does not cover {(EN_EDGE + WAKE_WINDOW) * 1e9:g} ns")
    return time, {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def window_mean(time, values, start, stop):
    """Time average of a record from start to stop, interpolated at both ends."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    return float(np.trapezoid(np.interp(points, time, values), points) / (stop - start))


def wake_params(**params):
    return {"en_edge": EN_EDGE, "t_stop": EN_EDGE + WAKE_WINDOW} | params


def period_levels(time, signal, frequency, samples_per_period=64):
    """Mean of a record over each period of its tone, at the middle of each period."""
    grid, values = measure.uniform(time, signal, frequency, samples_per_period)
    periods = grid.size // samples_per_period
    if periods < 2:
        raise MeasureError("record holds fewer than two tone periods")
    means = values[:periods * samples_per_period].reshape(periods, samples_per_period).mean(axis=1)
    return grid[0] + (np.arange(periods) + 0.5) / frequency, means


def level_source(level):
    """The source level of a block bench, node lev: a DC value, or a PWL of (times, values)."""
    if not isinstance(level, tuple):
        return [f"vlev lev 0 {level:.9g}"]
    pairs = [f"{time:.6g} {value:.6g}" for time, value in zip(*level)]
    lines = ["vlev lev 0 pwl("]
    lines += ["+ " + " ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8)]
    lines.append("+ )")
    return lines


def settle_constants(time, share, edge=EN_EDGE):
    """Delay and time constant of 1 - exp(-(t - d)/tau) through its 50% and -1 dB points.

    The -1 dB point is fitted rather than 90%, so that the block's own wake
    time is exact. Each point is the last upward crossing, because a block's
    gain can read high for a moment while its input or its bias still moves.
    """
    def crossing(level):
        below = np.nonzero(share < level)[0]
        if below.size == 0:
            return time[0]
        k = below[-1]
        if k == share.size - 1:
            raise MeasureError(f"settling ends below {level:.0%}")
        return time[k] + (level - share[k]) / (share[k + 1] - share[k]) * (time[k + 1] - time[k])
    within = 10 ** (-1 / 20)
    t50, t_within = crossing(0.5), crossing(within)
    tau = max(t_within - t50, 0.0) / math.log(0.5 / (1 - within))
    return max(t50 - edge - tau * math.log(2), 0.0), tau


def current_constants(half_time, deficit, window=WAKE_WINDOW):
    """Delay and time constant of 1 - exp(-(t - d)/tau) with a record's charge deficit and 50% time.

    The deficit, the integral of 1 - share over the window after EN, fixes
    the charge and so the energy per wake; the 50% time, d + tau ln 2,
    places the rise. A current that overshoots can have a deficit below its
    50% time: it becomes a step at the deficit. One that rises more slowly than
    an exponential starts at EN. Both keep the charge. An overshoot worth more
    than the whole deficit (the follower charging the output's 1 nF block at
    the fast corners) leaves a negative deficit: the current is then a step at
    EN, short by the deficit times its step, which the energy check shows.
    """
    if not 0 <= half_time < window or not deficit < window:
        raise MeasureError(f"50% time {half_time * 1e9:.4g} ns or charge deficit {deficit * 1e9:.4g} ns "
                           f"lies outside the {window * 1e9:g} ns window")

    def missing(delay, tau):
        return window - model.rise_integral(delay, tau, window)

    if deficit <= 0:
        return 0.0, 0.0
    if deficit <= half_time:
        return deficit, 0.0
    if missing(0.0, half_time / math.log(2)) <= deficit:
        # from EN: the deficit rises with tau towards the window
        low, high = half_time / math.log(2), max(half_time / math.log(2), window)
        while missing(0.0, high) < deficit:
            low, high = high, 2 * high
        for _ in range(200):
            middle = 0.5 * (low + high)
            low, high = (middle, high) if missing(0.0, middle) < deficit else (low, middle)
        return 0.0, high
    # through the 50% time: the deficit falls from above it at d = 0 to below it at d = half_time
    low, high = 0.0, half_time
    for _ in range(200):
        middle = 0.5 * (low + high)
        if missing(middle, (half_time - middle) / math.log(2)) > deficit:
            low = middle
        else:
            high = middle
    return high, (half_time - high) / math.log(2)


def supply_current(time, current, edge=EN_EDGE, window=WAKE_WINDOW):
    """Settled and power-down current of a supply record, with the delay and time constant of its rise.

    The settled level is the mean over the last SETTLED_SPAN of the window
    after EN, and its two halves must agree within SETTLED_DRIFT of the step.
    The 50% time is the last upward crossing, because a current can spike as
    a header or a bias line switches, well before it carries its step.
    """
    end = edge + window
    asleep = window_mean(time, current, time[0], edge)
    active = window_mean(time, current, end - SETTLED_SPAN, end)
    if not active - asleep > 0:
        raise MeasureError("supply current does not rise after EN")
    drift = (window_mean(time, current, end - SETTLED_SPAN / 2, end)
             - window_mean(time, current, end - SETTLED_SPAN, end - SETTLED_SPAN / 2)) / (active - asleep)
    if abs(drift) > SETTLED_DRIFT:
        raise MeasureError(f"supply current still moves {drift:+.1%} at the end of the window")
    share = (current - asleep) / (active - asleep)
    deficit = window * (1 - window_mean(time, share, edge, end))
    rising = np.nonzero((time[1:] > edge) & (share[:-1] < 0.5) & (share[1:] >= 0.5))[0]
    if rising.size == 0:
        raise MeasureError("supply current never reaches half its settled step")
    k = rising[-1]
    half = max(time[k] + (0.5 - share[k]) / (share[k + 1] - share[k]) * (time[k + 1] - time[k]), edge)
    delay, tau = current_constants(half - edge, deficit, window)
    return {"i_active": active, "i_pd": asleep, "delay": delay, "tau": tau}


def block_wake(block, folder, header, netlist, params, level):
    """One RF block's gain and supply constants through a wake-up, and its output level over time."""
    run, _ = simulate(f"wake_{block}", folder, header, netlist, wake_params(tone=WAKE_TONE, **params),
                      elements=level_source(level))
    time, columns = read_wake(run / "wake_block.dat", ["in", "out", "i_block"])
    ends, amplitude_in = measure.envelope(time, columns["in"], WAKE_TONE)
    _, amplitude_out = measure.envelope(time, columns["out"], WAKE_TONE)
    gain = amplitude_out / amplitude_in
    late = ends > ends[-1] - SETTLED_SPAN
    share = np.clip(gain / np.mean(gain[late]), 0, None)
    keep = ends > EN_EDGE
    return {"gain": settle_constants(ends[keep], share[keep]),
            "supply": supply_current(time, columns["i_block"]),
            "level": period_levels(time, columns["out"], WAKE_TONE)}


def bias_wake(folder, header, netlist, params):
    """The bias cell's supply constants, and VP1 from its power-down level to its settled level."""
    run, _ = simulate("wake_bias", folder, header, netlist, wake_params(**params))
    time, columns = read_wake(run / "wake_bias.dat", ["vp1", "i_bias"])
    vp1 = columns["vp1"]
    end = EN_EDGE + WAKE_WINDOW
    asleep = window_mean(time, vp1, time[0], EN_EDGE)
    awake = window_mean(time, vp1, end - SETTLED_SPAN, end)
    after = time > EN_EDGE
    return {"gain": settle_constants(time[after], (vp1[after] - asleep) / (awake - asleep)),
            "supply": supply_current(time, columns["i_bias"])}


def block_wakes(folder, header, netlist, in_dc, sources, loads, amplitudes):
    """Wake benches in signal order, then the bias cell's.

    Each source follows the previous block's output level through its wake,
    from that block's own bench.
    """
    results = {}
    level = in_dc["stage1"]
    for block in RF_BLOCKS:
        params = {"amp": amplitudes[block], "src_r": sources[block][0], "src_c": sources[block][1]}
        if loads[block] is not None:
            params["load_c"] = loads[block]
        results[block] = block_wake(block, folder, header, netlist, params, level)
        level = results[block]["level"]
    results["bias"] = bias_wake(folder, header, netlist, {
        "load1_c": loads["stage1"], "load2_c": loads["stage2"],
        "in2_dc": in_dc["stage2"], "src2_r": sources["stage2"][0], "src2_c": sources["stage2"][1],
        "in3_dc": in_dc["buffer"], "src3_r": sources["buffer"][0], "src3_c": sources["buffer"][1]})
    return results


def whole_wake(folder, header, netlist, vdd):
    """Supply energy above the sleep level that the whole circuit draws over the window after EN, in J."""
    run, _ = simulate("whole_wake", folder, header, netlist, wake_params(), top=True)
    time, columns = read_wake(run / "whole_wake.dat", ["i_vdd"])
    current = columns["i_vdd"]
    asleep = window_mean(time, current, time[0], EN_EDGE)
    awake = window_mean(time, current, EN_EDGE, EN_EDGE + WAKE_WINDOW)
    energy = vdd * (awake - asleep) * WAKE_WINDOW
    if not energy > 0:
        raise MeasureError("whole circuit draws no energy after EN")
    return energy


# ----------------------------------------------------------------------------
# the command
# ----------------------------------------------------------------------------
def corner_run(folder, header, netlist, corner, vdd):
    # one worker beside this thread: the whole circuit's wake, then the block wake benches
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        reference = pool.submit(whole_wake, folder, header, netlist, vdd)
        network, levels, nf_whole = whole(folder, header, netlist)
        in_dc = {"stage1": 0.0, "stage2": levels["d1"], "buffer": levels["d2"]}

        # small signal, from the load back to the input
        small = {}
        fit_error = {}
        load = None
        loads = {}
        for block in reversed(RF_BLOCKS):
            loads[block] = load
            frequency, z_in, gain, z_out, gain_insitu = small_signal(
                block, folder, header, netlist, in_dc[block], load)
            small[block] = (frequency, z_in, gain, z_out, gain_insitu)
            load = shunt_rc(at_f0(frequency, z_in))

        # each block driven by the one before, at the small, large and wake tone levels
        sources = {"stage1": (50.0, 1e-18)}
        for previous, block in zip(RF_BLOCKS, RF_BLOCKS[1:]):
            frequency, _, _, z_out, _ = small[previous]
            sources[block] = shunt_rc(at_f0(frequency, z_out), source=True)
        amplitudes = {}
        port = None
        for block in RF_BLOCKS:
            frequency, z_in, _, _, gain_insitu = small[block]
            ratio = abs(divider(z_in, sources[block], frequency))
            if port is None:
                port = [value * ratio for value in (EMF_SMALL, EMF_LARGE, WAKE_EMF)]
            amplitudes[block] = [value / ratio for value in port]
            port = [value * abs(at_f0(frequency, gain_insitu)) for value in port]

        # wake-up, each block loaded by the next block's input capacitance
        wake_loads = {"stage1": series_capacitance(at_f0(small["stage2"][0], small["stage2"][1])),
                      "stage2": series_capacitance(at_f0(small["buffer"][0], small["buffer"][1])),
                      "buffer": None}
        wakes = pool.submit(block_wakes, folder, header, netlist, in_dc, sources, wake_loads,
                            {block: amplitudes[block][2] for block in RF_BLOCKS})

        # noise and compression
        tones = {block: tone(block, folder, header, netlist, in_dc[block], sources[block],
                             loads[block], amplitudes[block][:2]) for block in RF_BLOCKS}
        circuit_energy = reference.result()
        constants = wakes.result()

    # fitted blocks; a block can return a few nA to VDD through its neighbours in
    # power-down, so its own power-down current is floored at zero
    blocks = []
    for block in BLOCK_NAMES:
        gain_delay, gain_tau = constants[block]["gain"]
        supply = constants[block]["supply"]
        wake_fields = dict(delay_ns=gain_delay * 1e9, tau_ns=gain_tau * 1e9,
                           current_delay_ns=supply["delay"] * 1e9, current_tau_ns=supply["tau"] * 1e9,
                           i_active_ma=supply["i_active"] * 1e3, i_pd_ua=max(supply["i_pd"] * 1e6, 0.0),
                           vdd=vdd)
        if block == "bias":
            blocks.append(model.Block(name=block, corner=corner, **wake_fields))
            continue
        frequency, z_in, gain, z_out, gain_insitu = small[block]
        fits = {}
        for what, values in (("zin", z_in), ("gain", gain), ("zout", z_out)):
            fits[what], fit_error[f"{block}_{what}"] = fit(frequency, values, ORDERS[what][block])
        nf_db, a1, a3, vip3 = tones[block]
        blocks.append(model.Block(
            name=block, corner=corner, zin=fits["zin"], gain=fits["gain"], zout=fits["zout"],
            z_source=shunt_impedance(sources[block]), nf_db=nf_db,
            gain_insitu=at_f0(frequency, gain_insitu), vip3=vip3, a1=a1, a3=a3, **wake_fields))
    return network, nf_whole, blocks, fit_error, circuit_energy


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as exc:
        print(f"model: signoff's corner environment is missing ({exc})", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model" / corner / "run"))
    try:
        network, nf_whole, blocks, fit_error, circuit_energy = corner_run(
            folder, header, netlist, corner, vdd)

        # block files and the transistors' S-parameters
        for directory in (folder / "blocks", ROOT / "build" / "model" / corner):
            directory.mkdir(parents=True, exist_ok=True)
            for block in blocks:
                model.save_block(block, directory / f"{block.name}.json")
        network.write_touchstone(str(ROOT / "build" / "model" / corner))

        # the model against the transistors
        rf = [block for block in blocks if block.zin is not None]
        frequency = network.frequency.f
        cascaded = model.cascade(rf, frequency)
        s21_model = model.s21_db(cascaded, F0)
        s21_circuit = model.s21_db(network, F0)
        rows = model.budget(blocks, F0)
        record = model.burst_record(blocks)
        model_energy = model.wake_energy(blocks, WAKE_WINDOW, vdd)
    except (SimulationError, ModelError, OSError, ValueError, ZeroDivisionError) as exc:
        print(f"model: {exc}", file=sys.stderr)
        return 1

    figures = {
        "s21_err_db":       abs(s21_model - s21_circuit),
        "s21_model_db":     s21_model,
        "s21_circuit_db":   s21_circuit,
        "nf_model_db":      rows[-1]["nf_cum_db"],
        "nf_circuit_db":    nf_whole,
        "iip3_model_dbm":   rows[-1]["iip3_cum_dbm"],
        "p1db_model_dbm":   model.p1db_from_iip3(rows[-1]["iip3_cum_dbm"]),
        "fit_error_max_db": max(fit_error.values()),
    }
    for row in rows:
        figures[f"gain_{row['name']}_db"] = row["gain_db"]
        figures[f"nf_{row['name']}_db"] = row["nf_db"]
    for block in blocks:
        figures[f"tau_{block.name}_ns"] = block.tau_ns
        figures[f"delay_{block.name}_ns"] = block.delay_ns
    for block in blocks:
        figures[f"i_tau_{block.name}_ns"] = block.current_tau_ns
        figures[f"i_delay_{block.name}_ns"] = block.current_delay_ns
    figures["p_burst_1pct_uw"] = record.average_power_w * 1e6
    figures["e_wake_nj"] = record.energy_per_wake_j * 1e9
    figures["t_wake_model_ns"] = record.wake_time_s * 1e9
    figures["e_wake_model_nj"] = model_energy * 1e9
    figures["e_wake_circuit_nj"] = circuit_energy * 1e9
    figures["e_wake_err_pct"] = abs(model_energy / circuit_energy - 1) * 100
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"model: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
