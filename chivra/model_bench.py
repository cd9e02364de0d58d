# ----------------------------------------------------------------------------
# chivra/model_bench.py : block benches, fitted model and its check
# ----------------------------------------------------------------------------
"""Usage: python3 -m chivra.model_bench

The command bench 'model'. At the corner that signoff sets, it simulates the
whole circuit and each leaf between its neighbours (decks in benches/model),
fits each block's input impedance, gain and output impedance, cascades the
fitted blocks and prints the S21 error at 1 GHz with the model's other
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
WAKE_TONE = 250e6
EN_EDGE = 100e-9
FIT_BAND = (1e7, 5e9)

# the signal path, in order, with each block's fit orders (zeros, poles)
RF_BLOCKS = ["stage1", "stage2", "buffer"]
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
def deck(name, header, netlist, params, top=False):
    """A deck from benches/model with the corner, the cells and its parameters."""
    lines = (DECKS / f"{name}.sp").read_text().splitlines()
    preamble = [lines[0], f".include {header}", f".include {netlist}"]
    if top:
        preamble.append(f".include {ROOT / 'cells' / 'chivra.spice'}")
    preamble += [f".param {key} = {value:.9g}" for key, value in params.items()]
    return "\n".join(preamble + lines[1:]) + "\n"


def simulate(name, folder, header, netlist, params=None, top=False):
    folder = Path(folder) / name
    log = spice.run(deck(name, header, netlist, params or {}, top), folder, name)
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
# wake-up
# ----------------------------------------------------------------------------
def settle_constants(time, share):
    """Delay and time constant of 1 - exp(-(t - d)/tau) through its 50% and -1 dB points.

    The -1 dB point is fitted rather than 90%, so that the block's own wake
    time is exact. Each point is the last upward crossing, because a block's
    gain can read high for a moment while the block ahead of it is still off.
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
    return max(t50 - EN_EDGE - tau * math.log(2), 0.0), tau


def wake(folder, header, netlist):
    run, _ = simulate("wake", folder, header, netlist)
    data = spice.read_table(run / "wake.dat", 20)
    time = data[:, 0]
    columns = {name: data[:, 2 * k + 1] for k, name in enumerate(
        ["rfin", "d1", "d2", "out", "vp1", "en", "i_stage1", "i_stage2", "i_buffer", "i_bias"])}
    asleep = time < EN_EDGE - 10e-9
    awake = time > time[-1] - 100e-9
    after = time > EN_EDGE
    result = {}

    # envelope at each block boundary, and each block's gain as it settles
    envelopes = {}
    for node in ("rfin", "d1", "d2", "out"):
        ends, amplitude = measure.envelope(time, columns[node], WAKE_TONE)
        envelopes[node] = amplitude
    edges = [("stage1", "rfin", "d1"), ("stage2", "d1", "d2"), ("buffer", "d2", "out")]
    late = ends > ends[-1] - 100e-9
    for block, node_in, node_out in edges:
        gain = envelopes[node_out] / envelopes[node_in]
        share = np.clip(gain / np.mean(gain[late]), 0, None)
        keep = ends > EN_EDGE
        result[block] = settle_constants(ends[keep], share[keep])

    # bias block: VP1 from its power-down level to its final level
    vp1 = columns["vp1"]
    share = (vp1[after] - vp1[asleep][-1]) / (np.mean(vp1[awake]) - vp1[asleep][-1])
    result["bias"] = settle_constants(time[after], share)

    # A block can return a few nA to VDD through its neighbours in power-down,
    # so its own power-down current is floored at zero.
    currents = {}
    for block in ("stage1", "stage2", "buffer", "bias"):
        current = columns[f"i_{block}"]
        currents[block] = (float(np.mean(current[awake])) * 1e3,
                           max(float(np.mean(current[asleep])) * 1e6, 0.0))
    return result, currents


# ----------------------------------------------------------------------------
# the command
# ----------------------------------------------------------------------------
def corner_run(folder, header, netlist, corner, vdd):
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        wake_job = pool.submit(wake, folder, header, netlist)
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

        # noise and compression, each block driven by the one before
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
                port = [value * ratio for value in (EMF_SMALL, EMF_LARGE)]
            amplitudes[block] = [value / ratio for value in port]
            port = [value * abs(at_f0(frequency, gain_insitu)) for value in port]
        tones = {block: tone(block, folder, header, netlist, in_dc[block], sources[block],
                             loads[block], amplitudes[block]) for block in RF_BLOCKS}
        constants, currents = wake_job.result()

    # fitted blocks
    blocks = []
    for block in RF_BLOCKS:
        frequency, z_in, gain, z_out, gain_insitu = small[block]
        fits = {}
        for what, values in (("zin", z_in), ("gain", gain), ("zout", z_out)):
            fits[what], fit_error[f"{block}_{what}"] = fit(frequency, values, ORDERS[what][block])
        nf_db, a1, a3, vip3 = tones[block]
        blocks.append(model.Block(
            name=block, corner=corner, zin=fits["zin"], gain=fits["gain"], zout=fits["zout"],
            z_source=shunt_impedance(sources[block]), nf_db=nf_db,
            gain_insitu=at_f0(frequency, gain_insitu), vip3=vip3, a1=a1, a3=a3,
            delay_ns=constants[block][0] * 1e9, tau_ns=constants[block][1] * 1e9,
            i_active_ma=currents[block][0], i_pd_ua=currents[block][1], vdd=vdd))
    blocks.append(model.Block(
        name="bias", corner=corner, zin=None, gain=None, zout=None, z_source=None, nf_db=None,
        gain_insitu=None, vip3=None, a1=None, a3=None,
        delay_ns=constants["bias"][0] * 1e9, tau_ns=constants["bias"][1] * 1e9,
        i_active_ma=currents["bias"][0], i_pd_ua=currents["bias"][1], vdd=vdd))
    return network, nf_whole, blocks, fit_error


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
        network, nf_whole, blocks, fit_error = corner_run(folder, header, netlist, corner, vdd)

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
    figures["p_burst_1pct_uw"] = record.average_power_w * 1e6
    figures["e_wake_nj"] = record.energy_per_wake_j * 1e9
    figures["t_wake_model_ns"] = record.wake_time_s * 1e9
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"model: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
