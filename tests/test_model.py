# ----------------------------------------------------------------------------
# tests/test_model.py : known answers of the cascaded block model
# ----------------------------------------------------------------------------
import json
import math

import numpy as np
import pytest
import skrf

from chivra import model
from chivra.measure import MeasureError
from chivra.model import Block, ModelError, Zpk
from chivra.spice import SimulationError

FREQ = np.array([0.5e9, 1e9, 1.5e9])


def constant(value):
    return Zpk((), (), value)


def rf_block(name, zin=50.0, gain=2.0, zout=50.0, **extra):
    settings = {"z_source": 50.0, "nf_db": 3.0, "gain_insitu": gain / 2, "vip3": 0.2,
                "tau_ns": 0.0, "delay_ns": 0.0, "current_tau_ns": 0.0, "current_delay_ns": 0.0,
                "i_active_ma": 1.0, "i_pd_ua": 0.1, "vdd": 1.8}
    settings.update(extra)
    return Block(name=name, corner="tt", zin=constant(zin), gain=constant(gain), zout=constant(zout), **settings)


def bias_block(**extra):
    settings = {"tau_ns": 0.0, "delay_ns": 0.0, "current_tau_ns": 0.0, "current_delay_ns": 0.0,
                "i_active_ma": 0.2, "i_pd_ua": 0.05, "vdd": 1.8}
    settings.update(extra)
    return Block(name="bias", corner="tt", **settings)


def chain(**extra):
    return {"stage1": rf_block("stage1", **extra), "stage2": rf_block("stage2", **extra),
            "buffer": rf_block("buffer", **extra), "bias": bias_block()}


# ----------------------------------------------------------------------------
# two-ports
# ----------------------------------------------------------------------------
def pi_pad(loss_db, freq=FREQ, z0=50.0):
    ratio = 10 ** (loss_db / 20)
    shunt = z0 * (ratio + 1) / (ratio - 1)
    series = z0 * (ratio ** 2 - 1) / (2 * ratio)
    media = skrf.media.DefinedGammaZ0(frequency=skrf.Frequency.from_f(freq, unit="Hz"), z0=z0)
    return media.shunt_resistor(shunt) ** media.resistor(series) ** media.shunt_resistor(shunt)


def test_matched_pads_add_in_db():
    network = pi_pad(6.0) ** pi_pad(3.0)
    assert model.s21_db(network) == pytest.approx(-9.0, abs=1e-9)
    assert np.max(np.abs(network.s[:, 0, 0])) < 1e-12


def test_matched_block_with_open_circuit_gain_four_gives_6_db():
    single = model.block_network(rf_block("stage1", gain=4.0), FREQ)
    assert model.s21_db(single) == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert model.s21_db(single ** single) == pytest.approx(40 * math.log10(2), abs=1e-9)
    assert np.max(np.abs(single.s[:, 0, 0])) < 1e-12
    assert np.max(np.abs(single.s[:, 0, 1])) == 0


def test_zero_output_impedance_doubles_the_loaded_gain():
    single = model.block_network(rf_block("stage1", gain=2.0, zout=0.0), FREQ)
    assert model.s21_db(single) == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert model.s21_db(single ** single) == pytest.approx(40 * math.log10(2), abs=1e-9)


def test_mismatched_block_by_hand():
    network = model.block_network(rf_block("stage1", zin=100.0, gain=3.0, zout=25.0), [1e9])
    # V1 = 2 Vs/3, V2 = 3 V1 * 50/75, S21 = 2 V2/Vs
    assert network.s[0, 0, 0] == pytest.approx(1 / 3)
    assert network.s[0, 1, 1] == pytest.approx(-1 / 3)
    assert network.s[0, 1, 0] == pytest.approx(8 / 3)


def test_cascade_by_voltage_division():
    stages = {"stage1": rf_block("stage1", zin=80 - 30j, gain=-4 + 1j, zout=300 + 20j),
              "stage2": rf_block("stage2", zin=500 - 200j, gain=-3.0, zout=120.0),
              "buffer": rf_block("buffer", zin=2000 - 900j, gain=0.8, zout=40 + 5j)}
    network = model.cascade(stages, [1e9])
    omega = 2 * math.pi * 1e9
    node = (80 - 30j) / (80 - 30j + 50)
    node *= (-4 + 1j) * (500 - 200j) / (500 - 200j + 300 + 20j)
    node *= -3.0 * (2000 - 900j) / (2000 - 900j + 120)
    port = 1 / (1 / 50 + 1j * omega * 200e-15)
    node *= 0.8 * port / (40 + 5j + 1 / (1j * omega * 1e-9) + port)
    assert network.s[0, 1, 0] == pytest.approx(2 * node, rel=1e-9)


def test_output_load_by_abcd():
    omega = 2 * math.pi * 1e9
    series = 1 / (1j * omega * 1e-9)
    shunt = 1j * omega * 200e-15
    abcd = np.array([[[1 + series * shunt, series], [shunt, 1]]])
    expected = skrf.network.a2s(abcd, 50.0)
    assert np.allclose(model.output_load([1e9]).s, expected, rtol=1e-12)


def test_s21_db_outside_the_band_fails():
    with pytest.raises(ModelError):
        model.s21_db(pi_pad(3.0), f0=3e9)


# ----------------------------------------------------------------------------
# noise and linearity
# ----------------------------------------------------------------------------
def test_friis_depends_on_order():
    low_noise_first = model.friis([2.0, 8.0], [15.0, 5.0])
    noisy_first = model.friis([8.0, 2.0], [5.0, 15.0])
    assert low_noise_first == pytest.approx(2.4373, abs=1e-4)
    assert noisy_first == pytest.approx(8.1254, abs=1e-4)
    assert model.friis([2.0], []) == pytest.approx(2.0)


def test_available_gain_of_a_matched_block():
    gain = model.available_gain(rf_block("stage1", gain=4.0), 50.0, [1e9])
    assert gain[0] == pytest.approx(4.0)


def test_cascade_vip3_and_source_power():
    assert model.cascade_vip3([1.0, 0.5], [2.0]) == pytest.approx(1 / math.sqrt(17))
    assert model.cascade_vip3([0.3], []) == pytest.approx(0.3)
    assert model.vip3_to_dbm(1.0, 50.0, 50.0) == pytest.approx(10.0)
    assert model.p1db_from_iip3(10.0) == pytest.approx(0.364, abs=1e-3)
    assert model.vip3_from_coefficients(3.0, -1.0) == pytest.approx(2.0)


def test_budget_rows_follow_friis_and_ip3_cascade():
    rows = model.budget(chain(gain=4.0))
    assert [row["name"] for row in rows] == list(model.RF_BLOCKS)
    assert rows[-1]["nf_cum_db"] == pytest.approx(model.friis([3.0] * 3, [10 * math.log10(4)] * 2))
    assert rows[-1]["gain_cum_db"] == pytest.approx(60 * math.log10(2))
    assert rows[-1]["vip3_cum_v"] == pytest.approx(model.cascade_vip3([0.2] * 3, [2.0] * 2))
    table = model.budget_table_rst({"tt": rows})
    assert table.count("stage2") == 1 and table.startswith("=")


# ----------------------------------------------------------------------------
# rational fit
# ----------------------------------------------------------------------------
def test_fit_recovers_two_poles_and_a_zero():
    freq = np.logspace(7, 10.3, 120)
    known = Zpk((-3e9,), (-0.4e9 + 1.1e9j, -0.4e9 - 1.1e9j), 5e9)
    fitted = model.fit_zpk(freq, known(freq), 1, 2)
    assert np.max(np.abs(fitted(freq) / known(freq) - 1)) < 1e-6
    assert sorted(fitted.poles_hz, key=lambda pole: pole.imag) == pytest.approx(
        sorted(known.poles_hz, key=lambda pole: pole.imag), rel=1e-6)


def test_fit_mirrors_unstable_poles():
    freq = np.logspace(8, 10, 60)
    unstable = Zpk((), (0.5e9,), 1e9)
    fitted = model.fit_zpk(freq, unstable(freq), 0, 1)
    assert all(pole.real < 0 for pole in fitted.poles_hz)


def test_fit_refuses_excess_order_and_bad_samples():
    freq = np.logspace(8, 10, 60)
    known = Zpk((), (-1e9,), 1e9)
    with pytest.raises(ModelError):
        model.fit_zpk(freq, known(freq), 2, 3)
    samples = known(freq)
    samples[3] = np.nan
    with pytest.raises(ModelError):
        model.fit_zpk(freq, samples, 0, 1)


def test_zpk_round_trip():
    known = Zpk((-3e9,), (-0.4e9 + 1.1e9j, -0.4e9 - 1.1e9j), 5e9 + 1j)
    assert Zpk.from_dict(json.loads(json.dumps(known.to_dict()))) == known


# ----------------------------------------------------------------------------
# block files
# ----------------------------------------------------------------------------
def test_block_round_trip(tmp_path):
    block = rf_block("stage2", z_source=30 - 40j, a1=-4.0, a3=1.2)
    block.zin = Zpk((), (-2e9,), 3e11)
    model.save_block(block, tmp_path / "stage2.json")
    assert model.load_block(tmp_path / "stage2.json") == block


def test_load_blocks_reads_a_corner(tmp_path):
    for block in chain().values():
        model.save_block(block, tmp_path / f"{block.name}.json")
    assert list(model.load_blocks(tmp_path)) == list(model.BLOCKS)
    (tmp_path / "bias.json").unlink()
    with pytest.raises(ModelError, match="bias"):
        model.load_blocks(tmp_path)


def corrupt(tmp_path, change):
    path = tmp_path / "stage1.json"
    model.save_block(rf_block("stage1"), path)
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("change", [
    lambda data: data.pop("nf_db"),
    lambda data: data.update(nf_db=float("nan")),
    lambda data: data.update(tau_ns="3"),
    lambda data: data.update(z_source=50.0),
    lambda data: data["zin"].pop("poles_hz"),
    lambda data: data.update(i_pd_ua=-1.0),
    lambda data: data.pop("current_delay_ns"),
    lambda data: data.update(current_tau_ns=-1.0),
    lambda data: data.update(current_tau_ns=None),
])
def test_bad_block_file_fails(tmp_path, change):
    with pytest.raises(ModelError):
        model.load_block(corrupt(tmp_path, change))


def test_missing_or_garbled_block_file_fails(tmp_path):
    with pytest.raises(ModelError, match="missing"):
        model.load_block(tmp_path / "stage1.json")
    (tmp_path / "stage1.json").write_text('{"name": "stage1", ')
    with pytest.raises(ModelError, match="JSON"):
        model.load_block(tmp_path / "stage1.json")


# ----------------------------------------------------------------------------
# bursts
# ----------------------------------------------------------------------------
def test_burst_power_with_instant_wake():
    blocks = chain()
    record = model.burst_record(blocks, bursts=10)
    active = 3 * 1e-3 + 0.2e-3
    asleep = 3 * 0.1e-6 + 0.05e-6
    assert record.average_power_w == pytest.approx(1.8 * (0.01 * active + 0.99 * asleep), rel=1e-12)
    assert record.energy_per_wake_j == pytest.approx(1.8 * (active - asleep) * 1e-6, rel=1e-12)
    average = np.trapezoid(record.current_a, record.time_s) / record.time_s[-1]
    # each EN edge is smeared over one 2 ns step of the 1 us window
    assert average * 1.8 == pytest.approx(record.average_power_w, rel=4e-3)
    assert record.time_s.size == 10 * 501 + 1


def test_burst_wake_time_and_energy_with_settling():
    blocks = chain()
    blocks["stage2"] = rf_block("stage2", tau_ns=40.0, delay_ns=20.0,
                                current_tau_ns=30.0, current_delay_ns=100.0)
    record = model.burst_record(blocks, bursts=2, step_s=0.1e-9)
    expected = 20e-9 - 40e-9 * math.log(1 - 10 ** (-1 / 20))
    assert record.wake_time_s == pytest.approx(expected, rel=1e-6)
    assert record.settled_in_lead
    awake = record.time_s < record.period_s
    energy = 1.8 * np.trapezoid(record.current_a[awake] - record.current_a[-1], record.time_s[awake])
    assert energy == pytest.approx(record.energy_per_wake_j, rel=1e-3)


def test_current_step_gives_the_analytic_charge():
    block = rf_block("stage1", i_active_ma=3.0, i_pd_ua=0.0, current_delay_ns=150.0, current_tau_ns=40.0,
                     delay_ns=500.0, tau_ns=90.0)
    window = 800e-9
    expected = 3e-3 * (650e-9 - 40e-9 * (1 - math.exp(-650 / 40)))
    assert model.excess_charge(block, window) == pytest.approx(expected, rel=1e-12)
    time = np.linspace(0, window, 800001)
    assert np.trapezoid(model.block_current(block, time), time) == pytest.approx(expected, rel=1e-6)
    assert model.excess_charge(block, 100e-9) == 0.0
    step = rf_block("stage1", i_active_ma=3.0, i_pd_ua=0.0, current_delay_ns=150.0)
    assert model.excess_charge(step, window) == pytest.approx(3e-3 * 650e-9, rel=1e-12)


def test_unequal_blocks_in_both_orders_give_the_same_total():
    early = rf_block("stage1", i_active_ma=5.0, i_pd_ua=0.0, current_delay_ns=220.0, current_tau_ns=9.0)
    late = rf_block("stage2", i_active_ma=3.0, i_pd_ua=0.0, current_delay_ns=33.0)
    total = 1.8 * (5e-3 * (580e-9 - 9e-9 * (1 - math.exp(-580 / 9))) + 3e-3 * 767e-9)
    assert model.wake_energy([early, late], 800e-9) == pytest.approx(total, rel=1e-12)
    assert model.wake_energy([late, early], 800e-9) == pytest.approx(total, rel=1e-12)
    assert model.wake_energy({"stage2": late, "stage1": early}, 800e-9) == pytest.approx(total, rel=1e-12)
    with pytest.raises(ModelError):
        model.wake_energy([], 800e-9)


def test_burst_that_never_settles_fails():
    blocks = chain()
    blocks["stage1"] = rf_block("stage1", tau_ns=2000.0)
    with pytest.raises(ModelError, match="settles"):
        model.burst_record(blocks, bursts=1)


# ----------------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------------
def test_bias_adds_no_envelope_factor():
    blocks = chain()
    blocks["bias"] = bias_block(tau_ns=2000.0)
    record = model.burst_record(blocks, bursts=1)
    assert record.wake_time_s < 1e-9


def test_command_line(tmp_path, capsys):
    folder = tmp_path / "tt"
    for block in chain().values():
        model.save_block(block, folder / f"{block.name}.json")
    assert model.main(["budget", str(folder)]) == 0
    assert "stage1" in capsys.readouterr().out
    assert model.main(["burst", str(folder)]) == 0
    assert "p_average_uw" in capsys.readouterr().out
    assert model.main(["burst", str(tmp_path / "ss")]) == 1
    assert "missing" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# wake constants of the model bench
# ----------------------------------------------------------------------------
def test_settle_constants_recover_an_exponential():
    from chivra import model_bench
    time = np.linspace(0, 1e-6, 20001)
    delay, tau = 150e-9, 40e-9
    share = model.rise(time - model_bench.EN_EDGE, delay, tau)
    found_delay, found_tau = model_bench.settle_constants(time, share)
    assert found_delay == pytest.approx(delay, rel=1e-3)
    assert found_tau == pytest.approx(tau, rel=1e-3)


def test_settle_constants_take_the_last_crossing():
    from chivra import model_bench
    time = np.linspace(0, 1e-6, 20001)
    share = model.rise(time - model_bench.EN_EDGE, 150e-9, 40e-9)
    share[(time > 110e-9) & (time < 120e-9)] = 1.2
    found_delay, _ = model_bench.settle_constants(time, share)
    assert found_delay == pytest.approx(150e-9, rel=1e-3)


# ----------------------------------------------------------------------------
# supply constants and wake records of the model bench
# ----------------------------------------------------------------------------
def current_record(step, delay, tau, window=800e-9, points=40001, overshoot=None):
    """A supply record of a 1 - exp rise after EN, with an optional extra pulse (time, width, height)."""
    from chivra import model_bench
    time = np.linspace(0, model_bench.EN_EDGE + window, points)
    current = 1e-9 + step * model.rise(time - model_bench.EN_EDGE, delay, tau)
    if overshoot is not None:
        start, width, height = overshoot
        current = current + height * ((time >= start) & (time < start + width))
    return time, current


def test_supply_constants_recover_an_exponential():
    from chivra import model_bench
    time, current = current_record(3e-3, 150e-9, 40e-9)
    supply = model_bench.supply_current(time, current)
    assert supply["delay"] == pytest.approx(150e-9, rel=1e-4)
    assert supply["tau"] == pytest.approx(40e-9, rel=1e-3)
    assert supply["i_active"] == pytest.approx(3e-3, rel=1e-6)
    assert supply["i_pd"] == pytest.approx(1e-9, rel=1e-6)


# an overshoot and an early spike, fitted as steps, and a slow tail, fitted as a rise from EN
@pytest.mark.parametrize("delay, tau, overshoot, step", [
    (100e-9, 0.0, (130e-9, 40e-9, 6e-3), True),
    (200e-9, 0.0, (40e-9, 5e-9, 6e-3), True),
    (0.0, 1e-9, (20e-9, 300e-9, -1.2e-3), False),
])
def test_supply_constants_keep_the_charge(delay, tau, overshoot, step):
    from chivra import model_bench
    time, current = current_record(3e-3, delay, tau, overshoot=overshoot)
    supply = model_bench.supply_current(time, current)
    edge, window = model_bench.EN_EDGE, model_bench.WAKE_WINDOW
    awake = time >= edge
    charge = np.trapezoid(current[awake] - supply["i_pd"], time[awake])
    height = supply["i_active"] - supply["i_pd"]
    fitted = height * model.rise_integral(supply["delay"], supply["tau"], window)
    assert fitted == pytest.approx(charge, rel=1e-6)
    assert (supply["tau"] == 0) if step else (supply["delay"] == 0 and supply["tau"] > 100e-9)


def test_supply_overshoot_beyond_a_step_at_en_is_a_step_at_en():
    from chivra import model_bench
    assert model_bench.current_constants(90e-9, -4e-9) == (0.0, 0.0)
    time, current = current_record(3e-3, 0.0, 0.0, overshoot=(20e-9, 10e-9, 3e-3))
    supply = model_bench.supply_current(time, current)
    assert (supply["delay"], supply["tau"]) == (0.0, 0.0)


def test_supply_record_that_moves_or_never_rises_fails():
    from chivra import model_bench
    time, current = current_record(3e-3, 700e-9, 200e-9)
    with pytest.raises(MeasureError, match="still moves"):
        model_bench.supply_current(time, current)
    time, current = current_record(-3e-3, 100e-9, 10e-9)
    with pytest.raises(MeasureError, match="does not rise"):
        model_bench.supply_current(time, current)


def write_record(path, columns):
    path.write_text("".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in columns))
    return path


def test_wake_record_reads_named_columns(tmp_path):
    from chivra import model_bench
    time = np.linspace(0, model_bench.EN_EDGE + model_bench.WAKE_WINDOW, 50)
    path = write_record(tmp_path / "wake.dat", np.column_stack([time, 2 * time, time, -time]))
    read_time, columns = model_bench.read_wake(path, ["a", "b"])
    assert np.allclose(read_time, time, rtol=1e-8, atol=0)
    assert np.allclose(columns["b"], -time)


def test_missing_short_or_garbled_wake_record_fails(tmp_path):
    from chivra import model_bench
    with pytest.raises(SimulationError, match="missing"):
        model_bench.read_wake(tmp_path / "none.dat", ["a"])
    time = np.linspace(0, model_bench.EN_EDGE + model_bench.WAKE_WINDOW, 50)
    path = write_record(tmp_path / "wake.dat", np.column_stack([time, time]))
    with pytest.raises(SimulationError, match="columns"):
        model_bench.read_wake(path, ["a", "b"])
    path = write_record(tmp_path / "short.dat", np.column_stack([time / 2, time]))
    with pytest.raises(MeasureError, match="cover"):
        model_bench.read_wake(path, ["a"])
    path = write_record(tmp_path / "skew.dat", np.column_stack([time, time, time * 1.01, time]))
    with pytest.raises(MeasureError, match="disagree"):
        model_bench.read_wake(path, ["a", "b"])
    text = (tmp_path / "wake.dat").read_text().splitlines()
    text[7] = "1.0e-9 nan-ish"
    (tmp_path / "garbled.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(SimulationError, match="unparsed"):
        model_bench.read_wake(tmp_path / "garbled.dat", ["a"])
