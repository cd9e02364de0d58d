# ----------------------------------------------------------------------------
# chivra/model.py : cascaded block model of the LNA
# ----------------------------------------------------------------------------
"""Usage: python3 -m chivra.model budget DIR...
       python3 -m chivra.model burst DIR

Each DIR holds the block files of one corner (stage1.json, stage2.json,
buffer.json and bias.json) and is labelled by its folder name. "budget"
prints the gain, noise and linearity budget at 1 GHz of every corner given.
"burst" prints the average power, energy per wake and wake time of a 1 %
duty-cycled burst record. Exits non-zero when a block file is missing or
unusable.
"""
import json
import math
import re
import sys
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np
import skrf

RF_BLOCKS = ("stage1", "stage2", "buffer")
BLOCKS = RF_BLOCKS + ("bias",)
F0 = 1e9
Z0 = 50.0
DC_BLOCK = 1e-9
PAD_CAPACITANCE = 200e-15
CONDITION_LIMIT = 1e12


class ModelError(ValueError):
    pass


def finite_real(value, name):
    """A finite float, rejecting bools and strings."""
    if isinstance(value, np.ndarray) and value.ndim == 0:
        value = value.item()
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ModelError(f"{name} must be a number, not {type(value).__name__}")
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite")
    return value


def finite_complex(value, name):
    """A finite complex from a number or an [re, im] pair."""
    if isinstance(value, np.ndarray) and value.ndim == 0:
        value = value.item()
    if isinstance(value, (list, tuple)):
        if len(value) != 2:
            raise ModelError(f"{name} must be an [re, im] pair")
        return complex(finite_real(value[0], name), finite_real(value[1], name))
    if isinstance(value, (complex, np.complexfloating)):
        value = complex(value)
        finite_real(value.real, name)
        finite_real(value.imag, name)
        return value
    return complex(finite_real(value, name))


def pair(value):
    return [value.real, value.imag]


def frequency_array(freq):
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    if freq.ndim != 1 or freq.size == 0 or np.any(~np.isfinite(freq)) or np.any(freq <= 0):
        raise ModelError("frequencies must be a non-empty list of positive numbers")
    return freq


# ----------------------------------------------------------------------------
# transfer functions
# ----------------------------------------------------------------------------
@dataclass
class Zpk:
    """H(f) = gain * prod(s - 2 pi z_k) / prod(s - 2 pi p_k), s = j 2 pi f, roots in Hz."""

    zeros_hz: tuple = ()
    poles_hz: tuple = ()
    gain: complex = 1.0

    def __post_init__(self):
        self.zeros_hz = tuple(finite_complex(zero, "zero") for zero in self.zeros_hz)
        self.poles_hz = tuple(finite_complex(pole, "pole") for pole in self.poles_hz)
        self.gain = finite_complex(self.gain, "gain")

    def __call__(self, freq):
        """H(j 2 pi f) at each frequency."""
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        value = np.full(s.shape, self.gain, dtype=complex)
        for zero in self.zeros_hz:
            value = value * (s - 2 * np.pi * zero)
        for pole in self.poles_hz:
            value = value / (s - 2 * np.pi * pole)
        return value

    def to_dict(self):
        return {"zeros_hz": [pair(zero) for zero in self.zeros_hz],
                "poles_hz": [pair(pole) for pole in self.poles_hz],
                "gain": pair(self.gain)}

    @classmethod
    def from_dict(cls, data, name="zpk"):
        if not isinstance(data, dict):
            raise ModelError(f"{name} must be an object")
        for key in ("zeros_hz", "poles_hz", "gain"):
            if key not in data:
                raise ModelError(f"{name} lacks '{key}'")
        for key in ("zeros_hz", "poles_hz"):
            if not isinstance(data[key], list):
                raise ModelError(f"{name}.{key} must be a list of [re, im] pairs")
            for root in data[key]:
                if not isinstance(root, list):
                    raise ModelError(f"{name}.{key} must be a list of [re, im] pairs")
        if not isinstance(data["gain"], list):
            raise ModelError(f"{name}.gain must be an [re, im] pair")
        return cls(tuple(finite_complex(zero, f"{name} zero") for zero in data["zeros_hz"]),
                   tuple(finite_complex(pole, f"{name} pole") for pole in data["poles_hz"]),
                   finite_complex(data["gain"], f"{name} gain"))


def levy_matrix(s, values, zeros, poles, weight):
    """Rows of w (N(s) - H D(s)), unknowns n_0..n_M then d_0..d_P, split into re and im."""
    numerator = s[:, None] ** np.arange(zeros + 1)
    denominator = -values[:, None] * s[:, None] ** np.arange(poles + 1)
    matrix = weight[:, None] * np.hstack([numerator, denominator])
    return np.vstack([matrix.real, matrix.imag])


def column_norms(matrix):
    norms = np.linalg.norm(matrix, axis=0)
    if np.any(norms == 0) or not np.all(np.isfinite(matrix)):
        raise ModelError("fit matrix has an empty or non-finite column")
    return norms


def check_condition(singular, rank):
    condition = singular[0] / singular[rank - 1]
    if not math.isfinite(condition) or condition > CONDITION_LIMIT:
        raise ModelError(f"fit is ill-conditioned (condition number {condition:.3g})")


def null_vector(matrix):
    """c minimising |A c| with |c| = 1 over unit-norm columns, the last right singular vector."""
    norms = column_norms(matrix)
    _, singular, right = np.linalg.svd(matrix / norms, full_matrices=False)
    check_condition(singular, matrix.shape[1] - 1)
    return right[-1] / norms


def least_squares(matrix, target):
    """x minimising |A x - b| over unit-norm columns."""
    norms = column_norms(matrix)
    scaled = matrix / norms
    check_condition(np.linalg.svd(scaled, compute_uv=False), matrix.shape[1])
    return np.linalg.lstsq(scaled, target, rcond=None)[0] / norms


def fit_zpk(freq, values, zeros, poles, iterations=10):
    """Real-coefficient rational fit N/D of complex samples by Sanathanan-Koerner iteration.

    The first pass is Levy's linearised fit, min |N(s) - H D(s)|. Each
    further pass weights the rows by 1/|D(s)| of the pass before, so it
    converges on the plain error N/D - H. The coefficients are normalised as
    one vector rather than by fixing d_0 or d_P, so a pole at DC or beyond the
    band is allowed, and an order too high for the data shows as a second
    null direction, which is refused. Frequency is scaled by the geometric
    mean of the band. Right-half-plane poles are mirrored about the imaginary
    axis, which leaves |D(j w)| unchanged, and the numerator is then refitted
    on the final poles.
    """
    freq = frequency_array(freq)
    values = np.asarray(values, dtype=complex)
    if values.shape != freq.shape or not np.all(np.isfinite(values)):
        raise ModelError("samples must be finite and match the frequencies")
    if zeros < 0 or poles < 0:
        raise ModelError("orders must not be negative")
    if 2 * freq.size < zeros + poles + 3:
        raise ModelError(f"{freq.size} samples cannot fix {zeros + poles + 2} coefficients")

    scale = 2 * np.pi * math.exp(np.mean(np.log(freq)))
    s = 1j * 2 * np.pi * freq / scale

    # denominator by SK passes
    weight = np.ones(freq.size)
    for _ in range(max(iterations, 0) + 1):
        coefficients = null_vector(levy_matrix(s, values, zeros, poles, weight))
        denominator = coefficients[zeros + 1:][::-1]
        weight = 1 / np.abs(np.polyval(denominator, s))
        if not np.all(np.isfinite(weight)):
            raise ModelError("fitted denominator vanishes on the band")
    if denominator[0] == 0:
        raise ModelError("fitted denominator has a vanishing leading coefficient")

    # mirror unstable poles
    poles_scaled = np.roots(denominator)
    if np.any(poles_scaled.real > 0):
        poles_scaled = np.where(poles_scaled.real > 0, -poles_scaled.conj(), poles_scaled)
        denominator = denominator[0] * np.real(np.poly(poles_scaled))

    # numerator on the final poles
    basis = weight[:, None] * s[:, None] ** np.arange(zeros + 1)
    target = weight * values * np.polyval(denominator, s)
    numerator = least_squares(np.vstack([basis.real, basis.imag]),
                              np.concatenate([target.real, target.imag]))[::-1]
    if numerator[0] == 0:
        raise ModelError("fitted numerator has a vanishing leading coefficient")

    gain = numerator[0] / denominator[0] * scale ** (poles - zeros)
    result = Zpk(tuple(np.roots(numerator) * scale / (2 * np.pi)),
                 tuple(poles_scaled * scale / (2 * np.pi)), complex(gain))
    if not np.all(np.isfinite(result(freq))):
        raise ModelError("fitted function is not finite on the band")
    return result


# ----------------------------------------------------------------------------
# blocks
# ----------------------------------------------------------------------------
@dataclass(kw_only=True)
class Block:
    """One block at one corner, with RF fields at 1 GHz and its wake and supply figures.

    delay_ns and tau_ns shape the block's gain as it wakes, current_delay_ns
    and current_tau_ns its supply current: the two rise at different times.
    The bias block carries None in every RF field.
    """

    name: str
    corner: str
    zin: Zpk | None = None
    gain: Zpk | None = None
    zout: Zpk | None = None
    z_source: complex | None = None
    nf_db: float | None = None
    gain_insitu: complex | None = None
    vip3: float | None = None
    a1: float | None = None
    a3: float | None = None
    tau_ns: float
    delay_ns: float
    current_tau_ns: float
    current_delay_ns: float
    i_active_ma: float
    i_pd_ua: float
    vdd: float

    def __post_init__(self):
        for key in ("name", "corner"):
            if not isinstance(getattr(self, key), str) or not getattr(self, key):
                raise ModelError(f"{key} must be a non-empty string")
        for key in ("zin", "gain", "zout"):
            value = getattr(self, key)
            if value is not None and not isinstance(value, Zpk):
                raise ModelError(f"{self.name}: {key} must be a Zpk")
        for key in ("z_source", "gain_insitu"):
            value = getattr(self, key)
            if value is not None:
                setattr(self, key, finite_complex(value, f"{self.name}.{key}"))
        for key in ("nf_db", "vip3", "a1", "a3"):
            value = getattr(self, key)
            if value is not None:
                setattr(self, key, finite_real(value, f"{self.name}.{key}"))
        for key in ("tau_ns", "delay_ns", "current_tau_ns", "current_delay_ns", "i_active_ma", "i_pd_ua",
                    "vdd"):
            value = finite_real(getattr(self, key), f"{self.name}.{key}")
            if value < 0:
                raise ModelError(f"{self.name}.{key} must not be negative")
            setattr(self, key, value)

    def require(self, *keys):
        """The named fields, raising if any is absent."""
        missing = [key for key in keys if getattr(self, key) is None]
        if missing:
            raise ModelError(f"{self.corner}/{self.name} lacks {', '.join(missing)}")
        return [getattr(self, key) for key in keys]

    def to_dict(self):
        data = {}
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, Zpk):
                value = value.to_dict()
            elif isinstance(value, complex):
                value = pair(value)
            data[item.name] = value
        return data

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict):
            raise ModelError("block file must hold an object")
        names = [item.name for item in fields(cls)]
        missing = [key for key in names if key not in data]
        if missing:
            raise ModelError(f"missing field {', '.join(missing)}")
        unknown = sorted(set(data) - set(names))
        if unknown:
            raise ModelError(f"unknown field {', '.join(unknown)}")
        values = dict(data)
        for key in ("name", "corner"):
            if not isinstance(values[key], str):
                raise ModelError(f"{key} must be a string")
        for key in ("zin", "gain", "zout"):
            if values[key] is not None:
                values[key] = Zpk.from_dict(values[key], key)
        for key in ("z_source", "gain_insitu"):
            if values[key] is not None:
                if not isinstance(values[key], list):
                    raise ModelError(f"{key} must be an [re, im] pair")
                values[key] = finite_complex(values[key], key)
        return cls(**values)


PAIR = re.compile(r"\[\s*([^\s,\[\]]+),\s*([^\s,\[\]]+)\s*\]")


def save_block(block, path):
    path = Path(path)
    try:
        text = json.dumps(block.to_dict(), indent=2, allow_nan=False)
        text = PAIR.sub(lambda match: f"[{match[1]}, {match[2]}]", text)
    except ValueError as exc:
        raise ModelError(f"{block.name}: {exc}") from exc
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text + "\n")


def load_block(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"missing block file {path}")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as exc:
        raise ModelError(f"{path}: invalid JSON ({exc})") from exc
    try:
        return Block.from_dict(data)
    except ModelError as exc:
        raise ModelError(f"{path}: {exc}") from exc


def load_blocks(directory):
    """The four blocks of one corner as a dict by name."""
    directory = Path(directory)
    if not directory.is_dir():
        raise ModelError(f"missing block folder {directory}")
    blocks = {name: load_block(directory / f"{name}.json") for name in BLOCKS}
    for name, block in blocks.items():
        if block.name != name:
            raise ModelError(f"{directory / name}.json holds block '{block.name}'")
    corners = {block.corner for block in blocks.values()}
    if len(corners) != 1:
        raise ModelError(f"{directory}: blocks disagree on the corner ({', '.join(sorted(corners))})")
    return blocks


def ordered(blocks, names=RF_BLOCKS):
    """Blocks in signal order, from a dict by name or a list."""
    if isinstance(blocks, dict):
        by_name = blocks
    else:
        by_name = {block.name: block for block in blocks}
    missing = [name for name in names if name not in by_name]
    if missing:
        raise ModelError(f"missing block {', '.join(missing)}")
    return [by_name[name] for name in names]


# ----------------------------------------------------------------------------
# cascade
# ----------------------------------------------------------------------------
def skrf_frequency(freq):
    return skrf.Frequency.from_f(frequency_array(freq), unit="Hz")


def block_network(block, freq, z0=Z0):
    """Unilateral two-port from Z = [[Zin, 0], [gain Zin, Zout]]."""
    freq = frequency_array(freq)
    zin, gain, zout = (function(freq) for function in block.require("zin", "gain", "zout"))
    z = np.zeros((freq.size, 2, 2), dtype=complex)
    z[:, 0, 0] = zin
    z[:, 1, 0] = gain * zin
    z[:, 1, 1] = zout
    s = skrf.network.z2s(z, z0)
    if not np.all(np.isfinite(s)):
        raise ModelError(f"{block.corner}/{block.name}: S-parameters are not finite")
    return skrf.Network(frequency=skrf_frequency(freq), s=s, z0=z0, name=block.name)


def output_load(freq, z0=Z0):
    """Series 1 nF DC block, then a shunt 200 fF, into the output port."""
    media = skrf.media.DefinedGammaZ0(frequency=skrf_frequency(freq), z0=z0)
    network = media.capacitor(DC_BLOCK) ** media.shunt_capacitor(PAD_CAPACITANCE)
    network.name = "output"
    return network


def cascade(blocks, freq):
    """stage1 ** stage2 ** buffer ** output load, between 50 ohm ports."""
    network = output_load(freq)
    for block in reversed(ordered(blocks)):
        network = block_network(block, freq) ** network
    network.name = "chivra"
    return network


def s21_db(network, f0=F0):
    """20 log |S21| at f0, interpolating re and im linearly between points."""
    freq = network.frequency.f
    if not freq.min() * (1 - 1e-9) <= f0 <= freq.max() * (1 + 1e-9):
        raise ModelError(f"{f0:g} Hz outside the network's band")
    s21 = network.s[:, 1, 0]
    value = np.interp(f0, freq, s21.real) + 1j * np.interp(f0, freq, s21.imag)
    return 20 * math.log10(abs(value))


# ----------------------------------------------------------------------------
# noise and linearity cascade
# ----------------------------------------------------------------------------
def available_gain(block, z_source, freq):
    """G_a = |gain Zin/(Zin + Zs)|^2 Re(Zs)/Re(Zout)."""
    freq = frequency_array(freq)
    zin, gain, zout = (function(freq) for function in block.require("zin", "gain", "zout"))
    z_source = np.asarray(z_source, dtype=complex)
    if np.any(z_source.real <= 0) or np.any(zout.real <= 0):
        raise ModelError(f"{block.corner}/{block.name}: available gain needs Re(Zs) > 0 and Re(Zout) > 0")
    return np.abs(gain * zin / (zin + z_source)) ** 2 * z_source.real / zout.real


def friis(nf_db_list, available_gain_db_list):
    """F = F1 + (F2 - 1)/G1 + (F3 - 1)/(G1 G2) + ..., in dB."""
    if not nf_db_list:
        raise ModelError("Friis needs at least one stage")
    if len(available_gain_db_list) < len(nf_db_list) - 1:
        raise ModelError("Friis needs the gain of every stage but the last")
    factor, gain = 0.0, 1.0
    for index, nf_db in enumerate(nf_db_list):
        stage = 10 ** (finite_real(nf_db, "NF") / 10)
        factor += stage if index == 0 else (stage - 1) / gain
        if index < len(nf_db_list) - 1:
            gain *= 10 ** (finite_real(available_gain_db_list[index], "gain") / 10)
    return 10 * math.log10(factor)


def vip3_from_coefficients(a1, a3):
    """A_IP3 = sqrt(4/3 |a1/a3|)."""
    if a3 == 0:
        raise ModelError("a3 is zero, so the intercept is unbounded")
    return math.sqrt(4 / 3 * abs(a1 / a3))


def cascade_vip3(vip3_list, gain_insitu_list):
    """1/A^2 = 1/A1^2 + |g1|^2/A2^2 + |g1 g2|^2/A3^2 + ..., at the first input."""
    if not vip3_list:
        raise ModelError("the IP3 cascade needs at least one stage")
    if len(gain_insitu_list) < len(vip3_list) - 1:
        raise ModelError("the IP3 cascade needs the gain of every stage but the last")
    total, gain = 0.0, 1.0
    for index, vip3 in enumerate(vip3_list):
        vip3 = finite_real(vip3, "VIP3")
        if vip3 <= 0:
            raise ModelError("VIP3 must be positive")
        total += gain / vip3 ** 2
        if index < len(vip3_list) - 1:
            gain *= abs(finite_complex(gain_insitu_list[index], "in-situ gain")) ** 2
    return 1 / math.sqrt(total)


def vip3_to_dbm(vip3, zin, z_source=Z0):
    """Available source power with Vs = A (Zin + Zs)/Zin, P = |Vs|^2/(8 Re Zs)."""
    zin, z_source = complex(zin), complex(z_source)
    if zin == 0 or z_source.real <= 0:
        raise ModelError("source power needs Zin != 0 and Re(Zs) > 0")
    emf = vip3 * abs((zin + z_source) / zin)
    return 10 * math.log10(emf ** 2 / (8 * z_source.real) / 1e-3)


# A1dB/AIP3 squared is 1 - 10^(-1/20) for a compressive third-order term
P1DB_BELOW_IIP3 = -10 * math.log10(1 - 10 ** (-1 / 20))


def p1db_from_iip3(iip3_dbm):
    """P1dB = IIP3 - 9.64 dB."""
    return iip3_dbm - P1DB_BELOW_IIP3


# ----------------------------------------------------------------------------
# budget
# ----------------------------------------------------------------------------
def budget(blocks, f0=F0):
    """Per RF block: own and cumulative gain, NF and third-order intercept at f0.

    Cumulative gain is the in-situ voltage gain from the stage 1 input port.
    Cumulative NF follows Friis with each block's available gain from its
    own source. The cumulative intercept is referred to the stage 1 input
    voltage and then to the available power of its source.
    """
    chain = ordered(blocks)
    first_zin = complex(chain[0].require("zin")[0](f0))
    first_source = chain[0].require("z_source")[0]
    rows, nf_list, ga_list, vip3_list, gain_list = [], [], [], [], []
    for block in chain:
        z_source, nf_db, gain_insitu, vip3 = block.require("z_source", "nf_db", "gain_insitu", "vip3")
        nf_list.append(nf_db)
        ga_list.append(10 * math.log10(available_gain(block, z_source, f0)[0]))
        vip3_list.append(vip3)
        gain_list.append(gain_insitu)
        vip3_cum = cascade_vip3(vip3_list, gain_list)
        iip3_cum = vip3_to_dbm(vip3_cum, first_zin, first_source)
        rows.append({
            "corner": block.corner,
            "name": block.name,
            "gain_db": 20 * math.log10(abs(gain_insitu)),
            "nf_db": nf_db,
            "ga_db": ga_list[-1],
            "gain_cum_db": 20 * math.log10(abs(np.prod(gain_list))),
            "nf_cum_db": friis(nf_list, ga_list),
            "vip3_v": vip3,
            "vip3_cum_v": vip3_cum,
            "iip3_cum_dbm": iip3_cum,
            "ip1db_cum_dbm": p1db_from_iip3(iip3_cum),
        })
    return rows


BUDGET_COLUMNS = (
    ("Corner",           "corner",        "{}"),
    ("Block",            "name",          "{}"),
    ("Gain (dB)",        "gain_db",       "{:.2f}"),
    ("NF (dB)",          "nf_db",         "{:.2f}"),
    ("Ga (dB)",          "ga_db",         "{:.2f}"),
    ("Total gain (dB)",  "gain_cum_db",   "{:.2f}"),
    ("Total NF (dB)",    "nf_cum_db",     "{:.2f}"),
    ("VIP3 (V)",         "vip3_v",        "{:.3f}"),
    ("Total IIP3 (dBm)", "iip3_cum_dbm",  "{:.1f}"),
)


def budget_table_rst(rows_by_corner):
    """RST simple table of the budget rows, grouped under each corner label in the order given."""
    lines = [[title for title, _, _ in BUDGET_COLUMNS]]
    for corner, rows in rows_by_corner.items():
        for row in rows:
            row = row | {"corner": corner}
            lines.append([style.format(row[key]) for _, key, style in BUDGET_COLUMNS])
    widths = [max(len(line[column]) for line in lines) for column in range(len(BUDGET_COLUMNS))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(cell.ljust(width) for cell, width in zip(lines[0], widths)).rstrip(), rule]
    for line in lines[1:]:
        text.append("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip())
    text.append(rule)
    return "\n".join(text) + "\n"


# ----------------------------------------------------------------------------
# duty-cycled bursts
# ----------------------------------------------------------------------------
@dataclass
class BurstRecord:
    """A burst record and its figures. Energies are taken above the sleep level."""

    corner: str
    time_s: np.ndarray
    enable: np.ndarray
    envelope: np.ndarray
    current_a: np.ndarray
    vdd: float
    period_s: float
    on_time_s: float
    lead_s: float
    sleep_power_w: float
    average_power_w: float
    energy_per_wake_j: float
    lead_energy_j: float
    wake_time_s: float

    @property
    def settled_in_lead(self):
        return self.wake_time_s <= self.lead_s


def rise(time, delay, tau):
    """1 - exp(-(t - delay)/tau) for t > delay, else 0; a step at the delay when tau = 0."""
    time = np.asarray(time, dtype=float)
    elapsed = time - delay
    if tau == 0:
        return np.where(elapsed > 0, 1.0, 0.0)
    return np.where(elapsed > 0, -np.expm1(-np.maximum(elapsed, 0) / tau), 0.0)


def block_current(block, time):
    """i = i_pd + (i_active - i_pd) rise(t), in A, with t from the EN edge and the current's constants."""
    pd = block.i_pd_ua * 1e-6
    active = block.i_active_ma * 1e-3
    return pd + (active - pd) * rise(time, block.current_delay_ns * 1e-9, block.current_tau_ns * 1e-9)


def rise_integral(delay, tau, duration):
    """Integral of rise(t) from 0 to T: (T - d) - tau (1 - exp(-(T - d)/tau)) for T > d, else 0, in s."""
    span = duration - delay
    if span <= 0:
        return 0.0
    return span - (tau * -math.expm1(-span / tau) if tau > 0 else 0.0)


def excess_charge(block, duration):
    """Q = (i_active - i_pd) rise_integral(T) over the first T after EN, by the current's constants, in C."""
    return ((block.i_active_ma * 1e-3 - block.i_pd_ua * 1e-6)
            * rise_integral(block.current_delay_ns * 1e-9, block.current_tau_ns * 1e-9, duration))


def wake_energy(blocks, duration, vdd=None):
    """Supply energy above the sleep level over the first T after EN, summed over the blocks given, in J."""
    blocks = list(blocks.values()) if isinstance(blocks, dict) else list(blocks)
    if not blocks:
        raise ModelError("wake energy needs at least one block")
    if not duration > 0:
        raise ModelError("wake energy needs a positive window")
    return supply_voltage(blocks, vdd) * sum(excess_charge(block, duration) for block in blocks)


def wake_envelope(blocks, time):
    """Envelope over its settled value: prod over the RF blocks of rise(t).

    Each RF block's constants were taken from its own gain in its block
    bench, beside the bias cell, so they already wait on the bias block and
    the bias block adds no factor here.
    """
    value = np.ones(np.shape(time))
    for block in blocks:
        if block.name not in RF_BLOCKS:
            continue
        value = value * rise(time, block.delay_ns * 1e-9, block.tau_ns * 1e-9)
    return value


def wake_time(blocks, tolerance_db=1.0):
    """First t after the EN edge with the envelope within tolerance_db of settled.

    Every factor of the envelope rises monotonically, so the crossing is
    unique and is found by bisection.
    """
    target = 10 ** (-tolerance_db / 20)
    rf = [block for block in blocks if block.name in RF_BLOCKS]
    low = max(block.delay_ns for block in rf) * 1e-9
    high = low + 50 * max(block.tau_ns for block in rf) * 1e-9 + 1e-15
    for _ in range(100):
        middle = 0.5 * (low + high)
        if wake_envelope(blocks, middle) >= target:
            high = middle
        else:
            low = middle
    return high


def supply_voltage(blocks, vdd):
    if vdd is not None:
        return finite_real(vdd, "vdd")
    supplies = {block.vdd for block in blocks}
    if max(supplies) - min(supplies) > 1e-9 * max(supplies):
        raise ModelError(f"blocks disagree on vdd ({', '.join(f'{value:g}' for value in sorted(supplies))})")
    return blocks[0].vdd


# the controller's least lead at its 32 MHz clock, 13 cycles
LEAD_S = 406.25e-9


def burst_record(blocks, period_s=100e-6, duty=0.01, bursts=100, step_s=2e-9, lead_s=LEAD_S, vdd=None):
    """Burst record of EN held high for duty * period in each period.

    Every burst is alike, so one awake window is computed on the step grid
    and repeated. Each asleep stretch is held by one sample at the EN fall,
    because the record is constant there until the next EN edge, so linear
    interpolation of the record is exact while asleep and the record holds
    about bursts * duty * period / step points (50 k by default). The
    figures are closed-form integrals and do not depend on the step.
    The first lead_s of each window is the wake lead ahead of the RF burst.
    """
    chain = ordered(blocks, BLOCKS)
    if not 0 < duty < 1:
        raise ModelError("duty cycle must lie between 0 and 1")
    if int(bursts) != bursts or bursts < 1 or step_s <= 0 or period_s <= 0:
        raise ModelError("bursts must be a positive whole number, step and period positive")
    on_time = duty * period_s
    if step_s > on_time or not 0 <= lead_s <= on_time:
        raise ModelError("step and wake lead must fit in the awake window")
    supply = supply_voltage(chain, vdd)

    # one awake window and its fall
    window = np.arange(math.ceil(on_time / step_s * (1 - 1e-12))) * step_s
    sleep_current = sum(block.i_pd_ua * 1e-6 for block in chain)
    current = sum(block_current(block, window) for block in chain)
    envelope = wake_envelope(chain, window)
    burst_time = np.append(window, on_time)
    burst_current = np.append(current, sleep_current)
    burst_envelope = np.append(envelope, 0.0)
    burst_enable = np.append(np.ones(window.size, dtype=bool), False)

    # repeated bursts
    bursts = int(bursts)
    offsets = np.repeat(np.arange(bursts) * period_s, burst_time.size)
    time = np.append(np.tile(burst_time, bursts) + offsets, bursts * period_s)
    current = np.append(np.tile(burst_current, bursts), sleep_current)
    envelope = np.append(np.tile(burst_envelope, bursts), 0.0)
    enable = np.append(np.tile(burst_enable, bursts), False)

    # figures
    energy = wake_energy(chain, on_time, supply)
    lead_energy = wake_energy(chain, lead_s, supply) if lead_s > 0 else 0.0
    settle = wake_time(chain)
    if settle > on_time:
        raise ModelError(f"envelope settles {settle * 1e9:.1f} ns after EN, past the awake window")
    return BurstRecord(chain[0].corner, time, enable, envelope, current, supply, period_s, on_time,
                       lead_s, supply * sleep_current, supply * sleep_current + energy / period_s,
                       energy, lead_energy, settle)


def burst_figures(record):
    """Burst figures as "name = number" lines."""
    figures = {
        "p_average_uw":  record.average_power_w * 1e6,
        "p_sleep_uw":    record.sleep_power_w * 1e6,
        "e_wake_nj":     record.energy_per_wake_j * 1e9,
        "e_lead_nj":     record.lead_energy_j * 1e9,
        "t_wake_ns":     record.wake_time_s * 1e9,
        "t_lead_ns":     record.lead_s * 1e9,
        "duty_cycle":    record.on_time_s / record.period_s,
        "vdd_v":         record.vdd,
    }
    return [f"{name} = {value:.6g}" for name, value in figures.items()]


def print_burst(record, stream=None):
    stream = stream or sys.stdout
    for line in burst_figures(record):
        print(line, file=stream)
    if not record.settled_in_lead:
        print(f"note: gain settles {record.wake_time_s * 1e9:.1f} ns after EN, "
              f"past the {record.lead_s * 1e9:.0f} ns lead", file=stream)


# ----------------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------------
def main(argv):
    if len(argv) < 2 or argv[0] not in ("budget", "burst") or (argv[0] == "burst" and len(argv) != 2):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        if argv[0] == "budget":
            rows = {Path(directory).resolve().name: budget(load_blocks(directory)) for directory in argv[1:]}
            print(budget_table_rst(rows), end="")
        else:
            print_burst(burst_record(load_blocks(argv[1])))
    except ModelError as exc:
        print(f"model {argv[0]}: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
