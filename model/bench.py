"""Model bench: block benches at one corner, the fitted model, and the channel against it."""

import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import decks, fit, trimmed
from .calibration import MID_CODE, Trim
from .channel import BAND_HIGH_HZ, BAND_LOW_HZ, Channel
from .spice import SimulationError, read_table, run, transient_fallback

ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD",
               "SIGNOFF_TEMP", "SIGNOFF_VMID", "SIGNOFF_RSRC", "SIGNOFF_CLOAD", "SIGNOFF_FCLK")
WORKERS = 2

# the OTA's second pole lies near 2 MHz, so the single-pole fit stops well below it
OTA_FIT_LIMIT_HZ = 100e3
SIDE_TOLERANCE = 0.02

# At slow_cold the side bench shows a slow parasitic path through the OTA above about
# 10 mHz, so conductance and capacitance are read at the bottom of the sweep, and the
# two lowest points must agree.
SIDE_LOWEST_HZ = 1e-5
SIDE_CHECK_HZ = 1e-4
SIDE_FLAT = 0.01


class Deck:
    """One deck in its own folder under the run folder."""

    def __init__(self, folder, name, text):
        self.folder = Path(folder) / name
        self.name = name
        self.text = text

    def run(self):
        self.folder.mkdir(parents=True, exist_ok=True)
        self.values = run(self.text, self.folder, self.name)
        self.log = (self.folder / f"{self.name}.log").read_text()
        return self

    def table(self, file_name):
        return read_table(self.folder / file_name)


def environment():
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"environment lacks {', '.join(missing)}")
    env = {name: os.environ[name] for name in ENVIRONMENT}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(env[name]).is_file():
            raise SimulationError(f"{name} names no file: {env[name]}")
    return env


def run_all(deck_list):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return [future.result() for future in [pool.submit(deck.run) for deck in deck_list]]


def column(table, *names):
    for name in names:
        if name in table:
            return table[name]
    raise SimulationError(f"none of {', '.join(names)} in the table")


# block measurements

def measure_preamp(deck):
    closed = deck.table("preamp_closed.dat")
    voltage = deck.table("preamp_voltage.dat")
    current = deck.table("preamp_current.dat")
    zout = deck.table("preamp_zout.dat")
    f = closed["frequency"]

    pre = closed["v(pre)"]
    open_loop = voltage["v(pre)"] / (voltage["v(xdut.xp)"] - voltage["v(xdut.xn)"])
    injected = column(current, "i(vinject)", "vinject#branch")
    loop = fit.loop_gain(-voltage["v(pre)"] / voltage["v(prefb)"], -injected / (injected + 1))
    dc_gain, pole, gbw = fit.single_pole(f, open_loop, OTA_FIT_LIMIT_HZ)

    noise = deck.table("preamp_noise.dat")
    _, _, f_high = fit.band_edges(f, 20 * np.log10(np.abs(pre)))
    return {
        "frequency": f,
        "gain_1k": fit.value_at(f, pre, 1e3),
        "f_high_hz": f_high,
        "open_loop_1k": fit.value_at(f, open_loop, 1e3),
        "beta_1k": fit.value_at(f, loop / open_loop, 1e3),
        "ota_dc_gain": dc_gain,
        "ota_pole_hz": pole,
        "ota_gbw_hz": gbw,
        "zout_1k_ohm": abs(fit.value_at(f, zout["v(pre)"], 1e3)),
        "noise_frequency": noise["frequency"],
        "noise_density": noise["inoise_spectrum"] ** 2,
    }


def flat_conductance(table, name, gmin):
    lowest = fit.value_at(table["frequency"], table[name], SIDE_LOWEST_HZ).real
    check = fit.value_at(table["frequency"], table[name], SIDE_CHECK_HZ).real
    if lowest <= 0:
        raise SimulationError(f"side bench at gmin {gmin:g}: conductance is not positive")
    if abs(check / lowest - 1) > SIDE_FLAT:
        raise SimulationError(f"side bench at gmin {gmin:g}: conductance still moves with "
                              f"frequency at {SIDE_CHECK_HZ:g} Hz")
    return lowest


def measure_side(side_decks):
    gmins, feedback, electrode = [], [], []
    for gmin, deck in side_decks:
        fb = deck.table("side_feedback.dat")
        el = deck.table("side_electrode.dat")
        g_fb = flat_conductance(fb, "i(vxn)", gmin)
        g_el = flat_conductance(el, "i(vxp)", gmin)
        gmins.append(gmin)
        feedback.append(g_fb)
        electrode.append(g_el)
    g_feedback, move_feedback = fit.settled_value(gmins, feedback, SIDE_TOLERANCE)
    g_electrode, move_electrode = fit.settled_value(gmins, electrode, SIDE_TOLERANCE)

    # capacitances from the deck at the lowest gmin
    deck = min(side_decks, key=lambda pair: pair[0])[1]
    omega = 2 * math.pi * SIDE_LOWEST_HZ

    def capacitance(file_name, name):
        table = deck.table(file_name)
        return abs(fit.value_at(table["frequency"], table[name], SIDE_LOWEST_HZ).imag) / omega

    return {
        "gmins": gmins,
        "feedback": feedback,
        "electrode": electrode,
        "g_feedback_s": g_feedback,
        "g_electrode_s": g_electrode,
        "move_feedback": move_feedback,
        "move_electrode": move_electrode,
        "side_gmin": min(gmins),
        "c2_f": capacitance("side_feedback.dat", "i(vxn)"),
        "c1_f": capacitance("side_input.dat", "i(vxn)"),
        "island_common_f": capacitance("side_common.dat", "i(vxn)"),
        "electrode_common_f": capacitance("side_common.dat", "i(vxp)"),
        "island_loop_f": capacitance("side_loop.dat", "i(vxn)"),
    }


def measure_gain_stage(deck):
    closed = deck.table("gain_closed.dat")
    from_fb = deck.table("gain_fb.dat")
    noise = deck.table("gain_noise.dat")
    f = closed["frequency"]
    gain_db = 20 * np.log10(np.abs(closed["v(out)"]))
    _, f_low, f_high = fit.band_edges(f, gain_db)
    if f_low is not None:
        raise SimulationError("gain stage shows a low corner, but it is DC coupled")
    transresistance = -fit.value_at(from_fb["frequency"], from_fb["v(out)"], 1.0).real
    if transresistance <= 0:
        raise SimulationError("current into fb does not lower out")
    return {
        "gain": abs(fit.value_at(f, closed["v(out)"], 10.0)),
        "gain_1k": fit.value_at(f, closed["v(out)"], 1e3),
        "corner_hz": f_high,
        "transresistance_ohm": transresistance,
        "noise_frequency": noise["frequency"],
        "noise_density": noise["inoise_spectrum"] ** 2,
    }


def measure_dac(deck):
    codes = list(decks.DAC_CODES)
    currents = [deck.values[f"dac_current_{code}"] for code in codes]
    ilsb, center, inl = fit.dac_fit(codes, currents)
    return {"ilsb_a": ilsb, "center_code": center, "worst_line_error_lsb": inl}


def measure_comparator_stair(deck):
    up = deck.values["trip_up_mv"] * 1e-3
    down = deck.values["trip_down_mv"] * 1e-3
    if deck.values["first_up_edge"] < 6:
        raise SimulationError("comparator high at its first decision, trip point below the stair")
    return {"offset_v": (up + down) / 2, "hysteresis_v": up - down}


def measure_comparator_toggle(deck, vdd):
    wave = deck.table("comparator_toggle.dat")
    t = wave["time"]
    half = vdd / 2
    clk, cmp, enable = wave["v(clk)"], wave["v(cmp)"], wave["v(cmp_en)"]
    enabled = fit.crossings(t, enable, half, rising=True)
    if len(enabled) == 0:
        raise SimulationError("cmp_en never rose")
    decisions = fit.crossings(t, clk, half, rising=False)
    decisions = decisions[decisions > enabled[0]]
    if len(decisions) < 2:
        raise SimulationError("fewer than two enabled decisions")
    rise = fit.delay(t, clk, cmp, half, False, True, after=decisions[0] - 1e-12)
    fall = fit.delay(t, clk, cmp, half, False, False, after=decisions[1] - 1e-12)
    if max(rise, fall) > decisions[1] - decisions[0]:
        raise SimulationError("cmp did not follow its first two decisions")
    disabled = fit.crossings(t, enable, half, rising=False)
    if len(disabled) == 0:
        raise SimulationError("cmp_en never fell")
    clear = fit.delay(t, enable, cmp, half, False, False, after=disabled[0] - 1e-12)
    if cmp[-1] > half:
        raise SimulationError("cmp still high at the end of the run")
    return {"decision_ns": 1e9 * max(rise, fall), "clear_ns": 1e9 * clear}


def measure_comparator_noise(deck, decision_s):
    gates = deck.table("comparator_gates.dat")
    noise = deck.table("comparator_noise.dat")
    gain = abs(fit.value_at(gates["frequency"], column(gates, "v(xcmp.g1,xcmp.g2)"), 1e3))
    f = noise["frequency"]
    total = fit.integrate(f, noise["onoise_spectrum"] ** 2, f[0], f[-1])
    return {"noise_v": math.sqrt(total) / gain, "bandwidth_hz": 1 / (2 * decision_s)}


def measure_channel(deck):
    ac = deck.table("channel_ac.dat")
    noise = deck.table("channel_noise.dat")
    f = ac["frequency"]
    out = ac["v(out)"]
    gain_db = 20 * np.log10(np.abs(out))
    _, f_low, f_high = fit.band_edges(f, gain_db)
    density = noise["inoise_spectrum"] ** 2
    return {
        "frequency": f,
        "gain_db": gain_db,
        "phase_deg": np.degrees(np.unwrap(np.angle(out))),
        "gain_1k_db": fit.value_at(f, gain_db, 1e3),
        "f_low_bound_hz": f_low,
        "f_high_hz": f_high,
        "noise_frequency": noise["frequency"],
        "noise_density": density,
        "noise_vrms": deck.values["noise_total_uvrms"] * 1e-6,
        "offset_before_trim_v": deck.values["reset_out_32_mv"] * 1e-3,
        "common_50_db": deck.values["common_50_db"],
        "trim_step_v": (deck.values["reset_out_32_mv"] - deck.values["reset_out_33_mv"]) * 1e-3,
        "record_out_v": deck.values["record_out_mv"] * 1e-3,
    }


def measure_release(deck, step_v):
    """Release residue at out, the DAC's intended half step taken out, and the switch at done."""
    before = deck.values["release_before_mv"] * 1e-3
    after = deck.values["release_after_mv"] * 1e-3
    switch = deck.values["release_switch_mohm"] * 1e6
    if not switch > 0:
        raise SimulationError("release deck: the switch probe gave no resistance")
    return {"residue_v": after - before + step_v / 2, "switch_ohm": switch}


def measure_leakage(deck):
    """Settled recording out less reset out at code 32, the DAC's half step added back."""
    return {"drift_v": deck.values["drift_signed"] * 1e-3}


# model fit

def fit_channel(env, preamp, side, gain_stage):
    temp_c = float(env["SIGNOFF_TEMP"])
    rsrc = float(env["SIGNOFF_RSRC"])
    base = dict(
        temp_c=temp_c, rsrc_ohm=rsrc, pad_f=decks.PAD_F,
        c1_f=side["c1_f"], c2_f=side["c2_f"], island_common_f=side["island_common_f"],
        island_loop_f=side["c2_f"] / abs(preamp["beta_1k"]), electrode_common_f=side["electrode_common_f"],
        g_feedback_s=side["g_feedback_s"], g_electrode_s=side["g_electrode_s"],
        ota_dc_gain=preamp["ota_dc_gain"], ota_gbw_hz=preamp["ota_gbw_hz"],
        ota_white_v2_hz=0.0, ota_flicker_v2=0.0,
        gain_stage_gain=gain_stage["gain"], gain_stage_corner_hz=gain_stage["corner_hz"],
        gain_stage_white_v2_hz=0.0, gain_stage_flicker_v2=0.0,
    )
    silent = Channel(**base)

    # gain stage noise at its own input
    white, flicker = fit.white_flicker(gain_stage["noise_frequency"], gain_stage["noise_density"],
                                       BAND_LOW_HZ, BAND_HIGH_HZ)
    base.update(gain_stage_white_v2_hz=white, gain_stage_flicker_v2=flicker)

    # OTA noise: the preamp's input density less the sources, taken back through the
    # loop's capacitive divider. The island conductances show no noise of their own in
    # the transistors' .noise (no 1/f^2 rise at any corner), so nothing is taken out for
    # them here, and the model adds their 4kTG separately.
    f = preamp["noise_frequency"]
    terms = silent.noise_terms(f)
    residual = preamp["noise_density"] - terms["sources"]
    divider = (silent.island_loop_f / side["c1_f"]) ** 2
    white, flicker = fit.white_flicker(f, residual / divider, BAND_LOW_HZ, BAND_HIGH_HZ,
                                       scale=preamp["noise_density"] / divider)
    base.update(ota_white_v2_hz=white, ota_flicker_v2=flicker)
    return Channel(**base)


def gain_error(model_db, transistor_db):
    return abs(model_db - transistor_db)


def write_csv(path, header, columns):
    data = np.column_stack(columns)
    lines = [",".join(header)] + [",".join(f"{value:.6g}" for value in row) for row in data]
    Path(path).write_text("\n".join(lines) + "\n")


def show(name, value):
    print(f"{name} = {value:.6g}")


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    vdd = float(env["SIGNOFF_VDD"])

    # first wave, longest deck first
    release_deck = Deck(folder, "release", decks.release(header, netlist))
    leakage_deck = Deck(folder, "leakage", decks.project_bench("leakage", header, netlist))
    stair = Deck(folder, "comparator_stair", decks.comparator(header, netlist, 0))
    preamp_deck = Deck(folder, "preamp", decks.preamp(header, netlist))
    side_decks = [(gmin, Deck(folder, f"side_{gmin:g}", decks.side(header, netlist, gmin)))
                  for gmin in decks.SIDE_GMINS]
    dac_deck = Deck(folder, "trim_dac", decks.trim_dac(header, netlist))
    noise_deck = Deck(folder, "comparator_noise", decks.comparator_noise(header, netlist))
    channel_deck = Deck(folder, "channel", decks.channel(header, netlist))
    run_all([release_deck, stair, preamp_deck] + [deck for _, deck in side_decks]
            + [dac_deck, noise_deck, channel_deck, leakage_deck])

    preamp = measure_preamp(preamp_deck)
    comparator = measure_comparator_stair(stair)

    # second wave: the gain stage sees the preamp's output impedance, and the
    # delays are taken about the trip point just found
    gain_deck = Deck(folder, "gain_stage", decks.gain_stage(header, netlist, preamp["zout_1k_ohm"]))
    toggle = Deck(folder, "comparator_toggle", decks.comparator(header, netlist, 1, comparator["offset_v"]))
    run_all([gain_deck, toggle])

    side = measure_side(side_decks)
    gain_stage = measure_gain_stage(gain_deck)
    dac = measure_dac(dac_deck)
    comparator.update(measure_comparator_toggle(toggle, vdd))
    comparator.update(measure_comparator_noise(noise_deck, comparator["decision_ns"] * 1e-9))
    channel = measure_channel(channel_deck)

    model = fit_channel(env, preamp, side, gain_stage)
    trim = Trim(step_v=dac["ilsb_a"] * gain_stage["transresistance_ohm"], center_code=dac["center_code"],
                comparator_offset_v=comparator["offset_v"])
    peak_db, f_low_model, f_high_model = model.band()
    model_1k_db = float(model.gain_db(1e3))
    gain_error_db = gain_error(model_1k_db, channel["gain_1k_db"])
    model_noise = model.noise_vrms()
    offset = channel["offset_before_trim_v"]
    recording_offset = trim.recording_offset(offset)
    code = trim.search(recording_offset)

    release = measure_release(release_deck, trim.step_v)
    leakage = measure_leakage(leakage_deck)
    differential_50 = abs(fit.value_at(channel["frequency"], 10 ** (channel["gain_db"] / 20), 50.0))
    cmrr_db = 20 * math.log10(differential_50) - channel["common_50_db"]

    quiet_islands = Channel(**{**model.to_params(), "g_feedback_s": 1e-30, "g_electrode_s": 1e-30})

    # model at the transistor runs' own gmin, to check it against the bound
    bounded = Channel(**{**model.to_params(), "g_feedback_s": side["feedback"][0],
                         "g_electrode_s": side["electrode"][0]})
    _, f_low_bounded, _ = bounded.band()

    params = {
        "corner": env["SIGNOFF_CORNER"],
        "vdd_v": vdd,
        "vmid_v": float(env["SIGNOFF_VMID"]),
        "trim_step_v": trim.step_v,
        "dac_center_code": trim.center_code,
        "comparator_offset_v": trim.comparator_offset_v,
        "cmp_clear_ns": comparator["clear_ns"],
        "comparator_decision_ns": comparator["decision_ns"],
        "comparator_noise_v": comparator["noise_v"],
        "ilsb_a": dac["ilsb_a"],
        "transresistance_ohm": gain_stage["transresistance_ohm"],
        "offset_before_trim_v": offset,
        **model.to_params(),
        "side_gmin": side["side_gmin"],
        "f_low_model_hz": f_low_model,
        "f_high_model_hz": f_high_model,
        "release_decay_ms": 1e3 * model.release_decay_s(),
        "noise_model_vrms": model_noise,
        "gain_1k_model_db": model_1k_db,
        "cmrr_50_db": cmrr_db,
        "release_residue_v": release["residue_v"],
        "release_switch_ohm": release["switch_ohm"],
        "leakage_drift_v": leakage["drift_v"],
    }
    error = trimmed.predict(params)
    params.update({
        "trimmed_transient_mean_v": error.mean(transient_only=True),
        "trimmed_transient_sigma_v": error.sigma(transient_only=True),
        "trimmed_mean_v": error.mean(),
        "trimmed_sigma_v": error.sigma(),
        "trimmed_settled_mean_v": error.mean(settled=True),
        "trimmed_settled_sigma_v": error.sigma(settled=True),
    })
    (folder / "params.json").write_text(json.dumps(params, indent=2) + "\n")

    f = channel["frequency"]
    write_csv(folder / "channel_ac.csv",
              ["frequency_hz", "transistor_gain_db", "transistor_phase_deg", "model_gain_db"],
              [f, channel["gain_db"], channel["phase_deg"], model.gain_db(f)])
    f = channel["noise_frequency"]
    write_csv(folder / "noise_density.csv",
              ["frequency_hz", "transistor_v_rthz", "model_v_rthz"],
              [f, np.sqrt(channel["noise_density"]), np.sqrt(model.noise_density(f))])

    # gain
    show("gain_error_db", gain_error_db)
    show("gain_model_db", model_1k_db)
    show("gain_transistor_db", channel["gain_1k_db"])
    show("preamp_gain_db", 20 * math.log10(abs(preamp["gain_1k"])))
    show("preamp_gain_model_db", 20 * math.log10(abs(model.preamp(1e3) * model.input_network(1e3))))
    show("gain_stage_gain", gain_stage["gain"])
    show("c1_pf", 1e12 * side["c1_f"])
    show("c2_ff", 1e15 * side["c2_f"])
    show("island_driven_pf", 1e12 * side["island_loop_f"])
    show("island_loop_pf", 1e12 * model.island_loop_f)
    show("beta", model.beta)
    show("ota_dc_gain_db", 20 * math.log10(preamp["ota_dc_gain"]))
    show("ota_gbw_mhz", 1e-6 * preamp["ota_gbw_hz"])

    # band
    show("f_high_model_hz", f_high_model)
    show("f_high_transistor_hz", channel["f_high_hz"])
    show("gain_stage_corner_khz", 1e-3 * gain_stage["corner_hz"])
    show("f_low_model_hz", f_low_model)
    show("f_low_model_gmin12_hz", f_low_bounded)
    if channel["f_low_bound_hz"] is None:
        print("note: the transistors' low corner lies below 0.1 Hz even at gmin 1e-12")
    else:
        show("f_low_transistor_gmin12_hz", channel["f_low_bound_hz"])
    for gmin, g_fb, g_el in zip(side["gmins"], side["feedback"], side["electrode"]):
        exponent = round(-math.log10(gmin))
        show(f"g_feedback_gmin{exponent}_fs", 1e15 * g_fb)
        show(f"g_electrode_gmin{exponent}_fs", 1e15 * g_el)
    show("g_feedback_fs", 1e15 * side["g_feedback_s"])
    show("g_electrode_fs", 1e15 * side["g_electrode_s"])
    show("release_decay_ms", 1e3 * model.release_decay_s())

    # noise
    show("noise_model_uvrms", 1e6 * model_noise)
    show("noise_model_no_islands_uvrms", 1e6 * quiet_islands.noise_vrms())
    show("noise_transistor_uvrms", 1e6 * channel["noise_vrms"])
    show("ota_white_nv_rthz", 1e9 * math.sqrt(model.ota_white_v2_hz))
    show("ota_flicker_nv_rthz_1hz", 1e9 * math.sqrt(model.ota_flicker_v2))
    show("comparator_noise_uvrms", 1e6 * comparator["noise_v"])

    # trim
    show("trim_step_model_mv", 1e3 * trim.step_v)
    show("trim_step_transistor_mv", 1e3 * channel["trim_step_v"])
    show("ilsb_na", 1e9 * dac["ilsb_a"])
    show("dac_center_code", dac["center_code"])
    show("dac_line_error_lsb", dac["worst_line_error_lsb"])
    show("transresistance_kohm", 1e-3 * gain_stage["transresistance_ohm"])
    show("comparator_offset_mv", 1e3 * comparator["offset_v"])
    show("comparator_hysteresis_mv", 1e3 * comparator["hysteresis_v"])
    show("comparator_decision_ns", comparator["decision_ns"])
    show("cmp_clear_ns", comparator["clear_ns"])
    show("offset_before_trim_mv", 1e3 * offset)
    show("model_code", code)
    show("model_residue_mv", 1e3 * trim.residue(recording_offset))
    show("cmrr_50_db", cmrr_db)

    # trimmed error, each term at out
    show("release_residue_mv", 1e3 * release["residue_v"])
    show("release_switch_mohm", 1e-6 * release["switch_ohm"])
    show("leakage_drift_mv", 1e3 * leakage["drift_v"])
    for name, term in error.terms().items():
        show(f"trimmed_{name}_mean_mv", 1e3 * term.mean_v)
        show(f"trimmed_{name}_sigma_mv", 1e3 * term.sigma_v)
    show("trimmed_transient_mean_mv", 1e3 * error.mean(transient_only=True))
    show("trimmed_transient_sigma_mv", 1e3 * error.sigma(transient_only=True))
    show("trimmed_mean_mv", 1e3 * error.mean())
    show("trimmed_sigma_mv", 1e3 * error.sigma())
    show("trimmed_3sigma_mv", 1e3 * error.worst())
    show("trimmed_settled_mean_mv", 1e3 * error.mean(settled=True))
    show("trimmed_settled_sigma_mv", 1e3 * error.sigma(settled=True))
    show("trimmed_settled_3sigma_mv", 1e3 * error.worst(settled=True))

    print("note: the preamp is the extracted core with its coupling capacitances; the bias, "
          "gain stage, trim DAC and comparator are schematics")
    print("note: every figure named _transistor comes from the whole channel at gmin 1e-12; "
          "every _model figure comes from the model fitted to the block benches")
    print(f"note: island conductances settle at gmin {side['side_gmin']:g}, where the last step "
          f"down moved them by {100 * side['move_feedback']:.2f} % (feedback) and "
          f"{100 * side['move_electrode']:.2f} % (electrode)")
    print("note: f_low_model_hz and release_decay_ms use those conductances, and "
          "f_low_model_gmin12_hz uses the ones at gmin 1e-12 to compare with the transistors' bound")
    print("note: beta and island_loop_pf come from the preamp's loop gain over its open-loop "
          "gain at 1 kHz; island_driven_pf is the feedback island with pre held, which misses "
          "part of the OTA's input capacitance")
    print("note: noise_model_uvrms gives each island conductance its thermal noise 4kTG, "
          "which the transistors' .noise leaves out; noise_model_no_islands_uvrms is the "
          "model without it")
    print("note: comparator_noise_uvrms is an estimate from .noise at the gates while the "
          "comparator evaluates, because the comparator is clocked and its latch has no "
          "small-signal operating point")
    print("note: trimmed_* figures are the model's prediction of out - vmid after trim: the "
          "search residue (uniform within half a step), the release residue of the noiseless "
          "release deck, the sources' noise frozen at the release, the OTA's noise frozen there and "
          "set against a 190 us mean after done, the switch's kT/C2 (all calculated from the fitted model and the "
          "switch resistance at done), the comparator's offset and, for trimmed_settled_*, the "
          "nominal channel's settled drift from its reset point (leakage deck); "
          "trimmed_transient_* leaves out the device noise, which a calibrate "
          "transient cannot show; mismatch of the switches and of the comparator is in no term, "
          "because every deck here is nominal (python3 -m model.trimmed prints the terms)")
    print("note: cmrr_50_db is the nominal channel's, without mismatch")
    print("note: offset_before_trim_mv is the nominal channel in reset at code 32, without "
          "mismatch and with the DAC's half-step sink on; model_code is the model's search from "
          "it, and model_residue_mv what the search leaves once the sink is off")
    if any(transient_fallback(deck.log) for deck in [preamp_deck, channel_deck, gain_deck]):
        print("note: an operating point of a block or channel deck converged only through "
              "ngspice's transient start")
    fallback = [f"{gmin:g}" for gmin, deck in side_decks if transient_fallback(deck.log)]
    if fallback:
        print(f"note: the side bench's operating point at gmin {', '.join(fallback)} converged "
              "only through ngspice's transient start")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, fit.MeasureError, KeyError, ValueError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
