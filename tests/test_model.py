"""Unit tests of the behavioural model, its measurements and its trim search."""

import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from model import bench, fit, record, spice
from model.calibration import Trim, load_corner
from model.channel import BOLTZMANN, Channel

ROOT = Path(__file__).resolve().parents[1]

MV = 1e-3


def write(path, text):
    path.write_text(text)
    return path


# ngspice outputs

def test_table_reads_complex_and_real_columns(tmp_path):
    path = write(tmp_path / "a.dat",
                 " frequency v(out) v(out) inoise_spectrum\n"
                 " 1.0 2.0 -3.0 4.0\n"
                 " 10.0 5.0 6.0 7.0\n")
    table = spice.read_table(path)
    assert table["v(out)"][0] == 2 - 3j
    assert table["v(out)"][1] == 5 + 6j
    assert list(table["inoise_spectrum"]) == [4.0, 7.0]


def test_table_missing_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_table(tmp_path / "none.dat")


@pytest.mark.parametrize("body", [
    " frequency v(out)\n",
    " frequency v(out)\n 1.0 abc\n",
    " frequency v(out) v(out)\n 1.0 2.0\n",
    " frequency v(out)\n 1.0 nan\n",
])
def test_table_garbled_fails(tmp_path, body):
    with pytest.raises(spice.SimulationError):
        spice.read_table(write(tmp_path / "a.dat", body))


def test_log_errors_fail():
    good = f"gain_db = 65.7\n{spice.DONE_MARK}\n"
    spice.check_log(good)
    for bad in [
        "Error: no such vector inoise_spectrum\n" + spice.DONE_MARK,
        " meas ac foo find vdb(b) at=1e9 failed!\n" + spice.DONE_MARK,
        "gain_db = 65.7\n",
    ]:
        with pytest.raises(spice.SimulationError):
            spice.check_log(bad)


def test_printed_values():
    values = spice.parse_prints("x = 3.5e+00\nnot a value\ny  =  -2\n")
    assert values == {"x": 3.5, "y": -2.0}
    with pytest.raises(spice.SimulationError):
        spice.parse_prints("x = nan\n")


def test_ngspice_failed_measure_fails(tmp_path):
    deck = f"""failing measure
v1 a 0 dc 0 ac 1
r1 a b 1k
c1 b 0 1u
.control
ac dec 2 1 1k
meas ac foo find vdb(b) at=1e9
echo {spice.DONE_MARK}
.endc
.end
"""
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path, "failing")


def test_ngspice_run_and_table(tmp_path):
    deck = f"""first-order low-pass
v1 a 0 dc 0 ac 1
r1 a b 1k
c1 b 0 1u
.control
set wr_singlescale
set wr_vecnames
ac dec 20 1 100k
wrdata lowpass.dat v(b)
let one = 1
print one
echo {spice.DONE_MARK}
.endc
.end
"""
    values = spice.run(deck, tmp_path, "lowpass")
    assert values["one"] == 1
    table = spice.read_table(tmp_path / "lowpass.dat")
    _, f_low, f_high = fit.band_edges(table["frequency"], 20 * np.log10(np.abs(table["v(b)"])))
    assert f_low is None
    assert f_high == pytest.approx(1 / (2 * math.pi * 1e-3), rel=0.01)


# measurements

def band_pass(f, gain, f_low, f_high):
    s = 1j * f
    return gain * (s / f_low) / (1 + s / f_low) / (1 + s / f_high)


def test_band_edges_known_corners():
    f = np.logspace(-2, 6, 801)
    peak, f_low, f_high = fit.band_edges(f, 20 * np.log10(np.abs(band_pass(f, 1000, 2.0, 14e3))))
    assert peak == pytest.approx(60, abs=0.01)
    assert f_low == pytest.approx(2.0, rel=0.01)
    assert f_high == pytest.approx(14e3, rel=0.01)


def test_band_edges_low_corner_below_sweep():
    f = np.logspace(0, 6, 601)
    _, f_low, _ = fit.band_edges(f, 20 * np.log10(np.abs(band_pass(f, 1000, 0.01, 14e3))))
    assert f_low is None


def test_value_at_interpolates_and_refuses_outside():
    f = np.logspace(0, 4, 41)
    assert fit.value_at(f, 2 * f, 1e3) == pytest.approx(2e3)
    with pytest.raises(fit.MeasureError):
        fit.value_at(f, f, 1e5)


def test_single_pole_fit():
    f = np.logspace(0, 6, 121)
    gain = 1e4 / (1 + 1j * f / 100)
    dc_gain, pole, gbw = fit.single_pole(f, gain, 1e5)
    assert dc_gain == pytest.approx(1e4, rel=1e-3)
    assert pole == pytest.approx(100, rel=1e-3)
    assert gbw == pytest.approx(1e6, rel=1e-3)


def test_white_flicker_fit():
    f = np.logspace(0, 5, 101)
    floor, flicker = fit.white_flicker(f, 4e-16 + 1e-13 / f, 10, 1e4)
    assert floor == pytest.approx(4e-16, rel=1e-3)
    assert flicker == pytest.approx(1e-13, rel=1e-3)


def test_integrate_white_and_flicker():
    f = np.logspace(0, 5, 101)
    assert fit.integrate(f, np.full_like(f, 1e-16), 10, 1e4) == pytest.approx(1e-16 * 9990, rel=1e-9)
    assert fit.integrate(f, 1e-13 / f, 10, 1e4) == pytest.approx(1e-13 * math.log(1e3), rel=1e-9)
    with pytest.raises(fit.MeasureError):
        fit.integrate(f, 1e-13 / f, 0.1, 1e4)


def test_loop_gain_from_two_injections():
    loop = -5 + 3j
    ratio = 0.3
    voltage = loop * (1 + ratio) + ratio
    current = loop * (1 + 1 / ratio) + 1 / ratio
    assert fit.loop_gain(voltage, current) == pytest.approx(loop)


def test_dac_fit_center_and_lsb():
    codes = [0, 16, 31, 32, 33, 47, 63]
    currents = [(code - 31.2) * 8e-9 for code in codes]
    ilsb, center, error = fit.dac_fit(codes, currents)
    assert ilsb == pytest.approx(8e-9)
    assert center == pytest.approx(31.2)
    assert error < 1e-6
    with pytest.raises(fit.MeasureError):
        fit.dac_fit(codes, [-value for value in currents])


@pytest.mark.parametrize("order", [1, -1])
def test_settled_value_takes_the_lowest_gmin(order):
    gmins = [1e-12, 1e-14, 1e-16, 1e-18][::order]
    values = [2.5e-12, 4.7e-14, 2.23e-14, 2.21e-14][::order]
    value, move = fit.settled_value(gmins, values, 0.02)
    assert value == 2.21e-14
    assert move == pytest.approx(1 - 2.21 / 2.23, rel=1e-6)


def test_settled_value_refuses_a_moving_figure():
    with pytest.raises(fit.MeasureError):
        fit.settled_value([1e-12, 1e-14], [2.5e-12, 4.7e-14], 0.02)


def comparator_wave(decision_ns, clear_ns):
    """cmp_en high from 40 us to 70 us, decisions 1, 0, 1 on the falling clock edges."""
    t = np.arange(0, 75e-6, 0.5e-9)
    clock = np.where((t % 10e-6) < 5e-6, 1.8, 0.0)
    enable = np.where((t > 40e-6) & (t < 70e-6), 1.8, 0.0)
    cmp = np.zeros_like(t)
    delay = decision_ns * 1e-9
    cmp[(t > 45e-6 + delay) & (t < 55e-6 + delay)] = 1.8
    cmp[(t > 65e-6 + delay) & (t < 70e-6 + clear_ns * 1e-9)] = 1.8
    return t, clock, enable, cmp


class FakeDeck:
    def __init__(self, tables=None, values=None):
        self.tables = tables or {}
        self.values = values or {}

    def table(self, name):
        return self.tables[name]


def test_comparator_delays():
    t, clock, enable, cmp = comparator_wave(75, 2)
    deck = FakeDeck({"comparator_toggle.dat": {
        "time": t, "v(clk)": clock, "v(cmp)": cmp, "v(cmp_en)": enable}})
    result = bench.measure_comparator_toggle(deck, 1.8)
    assert result["decision_ns"] == pytest.approx(75, abs=1)
    assert result["clear_ns"] == pytest.approx(2, abs=1)


def test_comparator_without_clearing_fails():
    t, clock, enable, cmp = comparator_wave(75, 10e3)
    deck = FakeDeck({"comparator_toggle.dat": {
        "time": t, "v(clk)": clock, "v(cmp)": cmp, "v(cmp_en)": enable}})
    with pytest.raises((fit.MeasureError, spice.SimulationError)):
        bench.measure_comparator_toggle(deck, 1.8)


def test_comparator_offset_is_the_mean_of_both_trips():
    deck = FakeDeck(values={"trip_up_mv": 1.2, "trip_down_mv": 0.4, "first_up_edge": 40})
    result = bench.measure_comparator_stair(deck)
    assert result["offset_v"] == pytest.approx(0.8e-3)
    assert result["hysteresis_v"] == pytest.approx(0.8e-3)


@pytest.mark.parametrize("model_db, transistor_db", [(65.9, 65.7), (65.5, 65.7)])
def test_gain_error_is_unsigned(model_db, transistor_db):
    assert bench.gain_error(model_db, transistor_db) == pytest.approx(0.2)


# trim search

def test_search_example_of_the_notes():
    # 17.3 mV above vmid at code 31.5 is 13.3 mV at code 32, and the search sees out half
    # a step (4 mV) higher than the channel records it
    trials = []

    class Recorded(Trim):
        def decision(self, code, offset_v):
            trials.append(code)
            return super().decision(code, offset_v)

    trim = Recorded(step_v=8 * MV)
    offset = 17.3 * MV - 0.5 * trim.step_v
    assert trim.search(offset) == 34
    assert trials == [32, 48, 40, 36, 34, 35]
    assert trim.residue(offset) == pytest.approx(-2.7 * MV)


def test_search_with_comparator_offset():
    trim = Trim(step_v=8 * MV, comparator_offset_v=6 * MV)
    assert trim.search(13.3 * MV) == 33
    assert trim.residue(13.3 * MV) == pytest.approx(-0.7 * MV)


def test_search_below_vmid_and_at_the_ends():
    trim = Trim(step_v=7.95 * MV)
    assert trim.search(-13.4 * MV) == 30
    assert trim.residue(-13.4 * MV) == pytest.approx(2.5 * MV)
    assert trim.search(1.0) == 63
    assert trim.search(-1.0) == 0


def test_load_corner_reads_the_trim_keys(tmp_path):
    write(tmp_path / "tt.json", json.dumps(
        {"trim_step_v": 8e-3, "dac_center_code": 31.1, "comparator_offset_v": 1e-4}))
    trim = load_corner("tt", tmp_path)
    assert (trim.step_v, trim.center_code, trim.comparator_offset_v) == (8e-3, 31.1, 1e-4)


# the model

def channel(**changes):
    params = dict(
        temp_c=27, rsrc_ohm=20e3, pad_f=5e-12,
        c1_f=20e-12, c2_f=200e-15, island_common_f=22e-12, island_loop_f=25e-12,
        electrode_common_f=22e-12, g_feedback_s=2e-14, g_electrode_s=2e-14,
        ota_dc_gain=1e9, ota_gbw_hz=1e12, ota_white_v2_hz=0.0, ota_flicker_v2=0.0,
        gain_stage_gain=20, gain_stage_corner_hz=1e9,
        gain_stage_white_v2_hz=0.0, gain_stage_flicker_v2=0.0,
    )
    params.update(changes)
    return Channel(**params)


def test_model_gain_is_the_capacitor_ratio():
    model = channel()
    assert abs(model.gain(1e3)) == pytest.approx(100 * 20, rel=1e-3)


def test_model_finite_open_loop_gain():
    model = channel(ota_dc_gain=1e3, ota_gbw_hz=1e12)
    expected = 100 / (1 + 1 / (1e3 * 200e-15 / 25e-12)) * 20
    assert abs(model.gain(1e3)) == pytest.approx(expected, rel=1e-3)


def test_model_corners():
    model = channel(ota_dc_gain=1e5, ota_gbw_hz=1e6)
    _, f_low, f_high = model.band()
    assert f_low == pytest.approx(2e-14 / (2 * math.pi * 200e-15), rel=0.02)
    assert f_high == pytest.approx(1e6 * 200e-15 / 25e-12, rel=0.05)


def test_model_noise_of_the_sources():
    model = channel(g_feedback_s=1e-30, g_electrode_s=1e-30)
    density = 4 * BOLTZMANN * 300.15 * 40e3
    assert model.noise_density(np.array([1e3]))[0] == pytest.approx(density, rel=1e-6)
    assert model.noise_vrms() == pytest.approx(math.sqrt(density * 9990), rel=1e-3)


def test_model_ota_noise_through_the_divider():
    model = channel(g_feedback_s=1e-30, g_electrode_s=1e-30, rsrc_ohm=0, ota_white_v2_hz=1e-16)
    assert model.noise_density(np.array([1e3]))[0] == pytest.approx(1e-16 * (25 / 20) ** 2, rel=1e-3)


def test_model_release_decay():
    model = channel()
    assert model.release_decay_s() == pytest.approx(200e-15 / 2e-14 * math.log(50))


def test_model_refuses_missing_parameters():
    params = channel().to_params()
    del params["c2_f"]
    with pytest.raises(KeyError):
        Channel.from_params(params)


# spike record

def test_spike_times_keep_their_gap():
    times = record.spike_times(np.random.default_rng(1), 100, 2.0, 5e-3)
    assert len(times) == 100
    assert np.all(np.diff(times) >= 5e-3 - 1e-12)
    with pytest.raises(ValueError):
        record.spike_times(np.random.default_rng(1), 1000, 2.0, 5e-3)


def test_shaped_noise_density():
    rate = 40e3
    noise = record.shaped_noise(np.random.default_rng(2), 400000, rate, lambda f: np.full_like(f, 1e-16))
    assert noise.std() == pytest.approx(math.sqrt(1e-16 * rate / 2), rel=0.02)


def test_detect_and_match():
    rate = 40e3
    signal = np.zeros(4000)
    for start, depth in [(1000, 100e-6), (2500, 60e-6)]:
        signal[start:start + 60] += record.spike_shape(np.arange(60) / rate) * depth / record.SPIKE_DEPTH
    signal += np.random.default_rng(3).normal(0, 2e-6, len(signal))
    found, threshold = record.detect(signal, rate, 5, 2e-3)
    assert threshold == pytest.approx(-10e-6, rel=0.2)
    troughs = np.array([1000, 2500]) / rate + 0.3e-3
    assert len(record.match(troughs, found / rate, 0.4e-3)) == 2
    assert record.trough_depth(signal, found[0], rate) == pytest.approx(100e-6, abs=8e-6)


# trimmed error

from model import decks, trimmed  # noqa: E402
from model.calibration import ParameterError, read_params  # noqa: E402
from model.trimmed import TrimmedError  # noqa: E402


def test_switch_ktc_at_out():
    # kT/C2 of 206 fF at 27 C is 142 uV at pre, 2.83 mV after the gain stage's 19.95
    assert trimmed.switch_ktc_v(27.0, 206e-15, 19.95) == pytest.approx(2.83e-3, rel=0.01)
    assert trimmed.switch_ktc_v(27.0, 412e-15, 19.95) == pytest.approx(2.83e-3 / math.sqrt(2), rel=0.01)


def test_freeze_corner():
    island = 25.2e-12
    switch = 32e6
    gbw = 18.4e3 ** 2 * 2 * math.pi * switch * island
    assert trimmed.freeze_corner_hz(gbw, switch, island) == pytest.approx(18.4e3, rel=1e-9)
    # four times the resistance halves f_c
    assert trimmed.freeze_corner_hz(gbw, 4 * switch, island) == pytest.approx(9.2e3, rel=1e-9)


def white(level):
    return lambda frequency: np.full_like(frequency, level)


@pytest.mark.parametrize("f_c, window", [(18.4e3, 190e-6), (4.6e3, 190e-6), (18.4e3, 95e-6)])
def test_sampled_white_noise_adds_sample_and_window(f_c, window):
    # the sample sees the noise before the freeze and the window the noise after it, so
    # for a white density the two variances add
    density = (18.1e-9) ** 2
    expected = math.sqrt(density * (math.pi / 2 * f_c + 1 / (2 * window))) * 1930
    found = trimmed.sampled_noise_v(white(density), f_c, 1930, window)
    assert found == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("f_c", [18.4e3, 4.6e3])
def test_sampled_white_noise_without_a_window_is_the_sample(f_c):
    # noise that stops at the freeze leaves only what the island holds
    density = (18.1e-9) ** 2
    found = trimmed.sampled_noise_v(white(density), f_c, 1930)
    assert found == pytest.approx(math.sqrt(density * math.pi / 2 * f_c) * 1930, rel=0.01)


def test_sampled_noise_cancels_what_is_slower_than_the_window():
    # a density far below 1/window is common to the sample and the window's mean
    slow = trimmed.sampled_noise_v(lambda f: np.where(f < 10, 1e-12, 0.0), 18.4e3, 1.0, 190e-6)
    assert slow < 0.02 * math.sqrt(1e-12 * 10)

    # and is held whole once the noise stops at the freeze
    held = trimmed.sampled_noise_v(lambda f: np.where(f < 10, 1e-12, 0.0), 18.4e3, 1.0)
    assert held == pytest.approx(math.sqrt(1e-12 * 10), rel=0.02)

    # and a band well above 1/window and well below f_c is held whole by the sample
    band = trimmed.sampled_noise_v(lambda f: np.where((f > 50e3) & (f < 60e3), 1e-12, 0.0), 1e6, 1.0, 190e-6)
    assert band == pytest.approx(math.sqrt(1e-12 * 10e3), rel=0.02)


def deck_seconds(name):
    """A .param of the calibrate deck given as a number with a micro suffix."""
    text = (ROOT / "benches" / "calibrate.sp").read_text()
    found = re.findall(rf"(?m)^\.param {name} = ([0-9.]+)u$", text)
    assert len(found) == 1, f"benches/calibrate.sp has no plain .param {name} in us"
    return float(found[0]) * 1e-6


def test_release_deck_takes_the_calibrate_window():
    assert decks.RELEASE_WINDOW_DELAY_S == pytest.approx(deck_seconds("window_delay"))
    assert decks.RELEASE_WINDOW_S == pytest.approx(deck_seconds("window_length"))


def test_sampled_noise_refuses_a_corner_of_zero():
    with pytest.raises(ValueError):
        trimmed.sampled_noise_v(white(1e-16), 0.0, 1930)


def error(**changes):
    values = dict(step_v=8e-3, release_residue_v=4e-3, switch_ktc_v=3e-3, ota_noise_v=4e-3,
                  sources_noise_v=2e-3, comparator_offset_v=-1e-3, drift_v=-6e-3)
    values.update(changes)
    return TrimmedError(**values)


def test_trimmed_error_terms():
    model = error()
    # search residue uniform within half a step: sigma = step / sqrt(12)
    assert model.terms()["search"].sigma_v == pytest.approx(8e-3 / math.sqrt(12))
    assert model.mean() == pytest.approx(3e-3)
    assert model.sigma() == pytest.approx(math.sqrt((8e-3) ** 2 / 12 + 9e-6 + 16e-6 + 4e-6))
    assert model.worst() == pytest.approx(3e-3 + 3 * model.sigma())


def test_transient_terms_leave_out_the_device_noise():
    model = error()
    assert model.sigma(transient_only=True) == pytest.approx(math.sqrt((8e-3) ** 2 / 12 + 4e-6))
    assert model.mean(transient_only=True) == pytest.approx(model.mean())


def test_trimmed_error_signs():
    # a negative release residue beyond the comparator's offset gives a negative mean,
    # and worst() takes its magnitude
    model = error(release_residue_v=-9e-3, comparator_offset_v=1e-3)
    assert model.mean() == pytest.approx(-8e-3)
    assert model.worst() == pytest.approx(8e-3 + 3 * model.sigma())


@pytest.mark.parametrize("drift", [6e-3, -6e-3])
def test_settled_drift_is_a_signed_mean_once_settled(drift):
    model = error(drift_v=drift)
    assert model.terms()["drift"].mean_v == pytest.approx(drift)
    assert model.terms()["drift"].sigma_v == 0.0
    assert model.mean(settled=True) == pytest.approx(model.mean() + drift)
    assert model.sigma(settled=True) == pytest.approx(model.sigma())
    assert model.mean() == pytest.approx(3e-3)
    assert model.worst(settled=True) == pytest.approx(abs(3e-3 + drift) + 3 * model.sigma())


def test_leakage_deck_gives_the_signed_drift():
    deck = bench.Deck("unused", "leakage", "")
    deck.values = {"drift_signed": -7.9, "drift_mv": 7.9, "reset_out_mv": -15.3, "recording_out_mv": -28.0}
    assert bench.measure_leakage(deck)["drift_v"] == pytest.approx(-7.9e-3)
    del deck.values["drift_signed"]
    with pytest.raises(KeyError):
        bench.measure_leakage(deck)


def test_leakage_deck_prints_what_the_model_reads():
    text = (ROOT / "benches" / "leakage.sp").read_text()
    assert "let drift_signed = " in text
    assert "print drift_signed" in text


def corner_params():
    params = channel(ota_dc_gain=5e3, ota_gbw_hz=1.8e6, ota_white_v2_hz=2.4e-16,
                     gain_stage_gain=19.95, gain_stage_corner_hz=3e5).to_params()
    params.update(trim_step_v=8e-3, dac_center_code=31.5, comparator_offset_v=-2e-4,
                  release_residue_v=-3e-3, release_switch_ohm=80e6, leakage_drift_v=1e-3)
    return params


def test_prediction_from_parameters(tmp_path):
    write(tmp_path / "tt.json", json.dumps(corner_params()))
    params, found = trimmed.load("tt", tmp_path)
    assert found.mean() == pytest.approx(-3.2e-3)
    assert found.step_v == 8e-3
    model = Channel.from_params(params)
    f_c = trimmed.freeze_corner_hz(1.8e6, 80e6, model.island_loop_f)
    sources = 4 * BOLTZMANN * 300.15 * 40e3
    gain = abs(complex(model.gain(1e3)))
    # the calibrate deck stops the sources' noise at the freeze, so the window adds none
    expected = math.sqrt(sources * math.pi / 2 * f_c) * gain
    assert found.sources_noise_v == pytest.approx(expected, rel=0.02)
    ota = lambda frequency: model.noise_terms(frequency)["ota"]
    assert found.ota_noise_v == pytest.approx(
        trimmed.sampled_noise_v(ota, f_c, gain, trimmed.DEVICE_WINDOW_S), rel=1e-9)
    text = trimmed.report("tt", params, found)
    assert "mean_mv = -3.200" in text
    assert "release_residue_v = -0.003, release deck" in text


@pytest.mark.parametrize("key", ["release_switch_ohm", "leakage_drift_v", "c2_f", "trim_step_v"])
def test_prediction_refuses_a_missing_parameter(tmp_path, key):
    params = corner_params()
    del params[key]
    write(tmp_path / "tt.json", json.dumps(params))
    with pytest.raises(ParameterError, match=f"lacks {key}"):
        trimmed.load("tt", tmp_path)


@pytest.mark.parametrize("text", ["{", "[]", '{"trim_step_v": "8 mV"}'])
def test_garbled_parameters_fail(tmp_path, text):
    write(tmp_path / "tt.json", text)
    with pytest.raises(ParameterError):
        read_params("tt", tmp_path, ("trim_step_v",))


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ParameterError, match="is missing"):
        read_params("fast_hot", tmp_path)


def test_committed_parameters_name_no_machine_path():
    for path in (ROOT / "model" / "params").glob("*.json"):
        text = path.read_text()
        assert "/work/" not in text and "/home/" not in text and "/tmp/" not in text, path
        for value in json.loads(text).values():
            assert not (isinstance(value, str) and "--out /" in value), path


def test_release_residue_adds_back_the_half_step():
    deck = bench.Deck("unused", "release", "")
    deck.values = {"release_before_mv": 2.0, "release_after_mv": -1.0, "release_switch_mohm": 120.0}
    found = bench.measure_release(deck, 8e-3)
    assert found["residue_v"] == pytest.approx(1e-3)
    assert found["switch_ohm"] == pytest.approx(120e6)
    deck.values["release_switch_mohm"] = 0.0
    with pytest.raises(spice.SimulationError):
        bench.measure_release(deck, 8e-3)
    del deck.values["release_after_mv"]
    with pytest.raises(KeyError):
        bench.measure_release(deck, 8e-3)


def test_project_bench_deck_takes_the_corner():
    text = decks.project_bench("leakage", "/corner/header.spice", "/corner/cells.spice")
    lines = text.splitlines()
    assert lines[1] == ".include /corner/header.spice"
    assert lines[2] == ".include /corner/cells.spice"
    assert all(not line.startswith(".include ..") for line in lines)
    assert text.count(spice.DONE_MARK) == 1
    assert text.index(spice.DONE_MARK) < text.index(".endc")


def test_record_takes_cmrr_from_the_parameters():
    model = channel()
    rng = np.random.default_rng(1)
    low = record.synthesize(model, 1.8, 0.0, np.random.default_rng(1), 40.0)
    high = record.synthesize(model, 1.8, 0.0, np.random.default_rng(1), 80.0)
    difference = low["input"] - high["input"]
    # the mains amplitude at the input scales as 10^(-CMRR/20)
    expected = 10e-3 * (10 ** (-40 / 20) - 10 ** (-80 / 20))
    assert np.max(np.abs(difference)) == pytest.approx(expected, rel=1e-3)
    assert rng is not None


def test_switch_replica_follows_the_preamp(tmp_path):
    preamp = write(tmp_path / "preamp.spice",
                   "* reset switches\n"
                   "XSWNA xn swg prefb prefb sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.5 as=1 pd=3 ps=6   $ note\n"
                   "XSWNB xn swg prefb prefb sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.5 as=1 pd=3 ps=6\n"
                   "XSWPA xp swg vmid vmid sky130_fd_pr__pfet_01v8 W=1.5 L=0.15\n")
    lines = decks.switch_replica(preamp).splitlines()
    assert lines == [
        "xprobe_a probe_d probe_g probe_s probe_s sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.5 as=1 pd=3 ps=6",
        "xprobe_b probe_d probe_g probe_s probe_s sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.5 as=1 pd=3 ps=6",
    ]
    assert "xprobe_a probe_d probe_g" in decks.release("/corner/header.spice", "/corner/cells.spice")


@pytest.mark.parametrize("text", ["XSWPA xp swg vmid vmid sky130_fd_pr__pfet_01v8 W=1.5 L=0.15\n",
                                  "XSWNA xn swg pre pre sky130_fd_pr__pfet_01v8 W=3 L=0.15\n"])
def test_switch_replica_refuses_a_preamp_without_it(tmp_path, text):
    with pytest.raises(ValueError):
        decks.switch_replica(write(tmp_path / "preamp.spice", text))


def test_recording_offset_takes_out_the_half_step():
    trim = Trim(step_v=8 * MV)
    assert trim.recording_offset(10 * MV) == pytest.approx(6 * MV)
