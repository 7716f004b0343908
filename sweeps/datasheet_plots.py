#!/usr/bin/env python3
"""Datasheet plots from the model bench's runs and one calibrate run with waveforms."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "slow_cold", "fast_hot")
CALIBRATE_COLUMNS = ("out", "vmid", "en", "rstb", "done", "swg", "trim5", "trim4", "trim3", "trim2", "trim1", "trim0")


def read_csv(path):
    if not path.is_file():
        sys.exit(f"missing {path}")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        sys.exit(f"{path} holds no rows")
    try:
        return {name: np.array([float(row[name]) for row in rows]) for name in rows[0]}
    except ValueError as error:
        sys.exit(f"{path}: {error}")


def read_calibrate(path):
    """wrdata writes a time column before every vector."""
    if not path.is_file():
        sys.exit(f"missing {path}")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(CALIBRATE_COLUMNS):
        sys.exit(f"{path} does not hold the {len(CALIBRATE_COLUMNS)} calibrate vectors")
    waves = {name: data[:, 2 * index + 1] for index, name in enumerate(CALIBRATE_COLUMNS)}
    waves["time"] = data[:, 0]
    return waves


def plot_gain(runs, out):
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    for corner in CORNERS:
        data = read_csv(Path(runs.format(corner=corner)) / "channel_ac.csv")
        line, = gain_axis.semilogx(data["frequency_hz"], data["transistor_gain_db"], label=f"{corner}, transistors")
        gain_axis.semilogx(data["frequency_hz"], data["model_gain_db"], "--", color=line.get_color(),
                           label=f"{corner}, model")
        phase_axis.semilogx(data["frequency_hz"], data["transistor_phase_deg"], label=corner)
    gain_axis.set_ylabel("gain, dB")
    gain_axis.set_ylim(20, 70)
    phase_axis.set_ylabel("phase, deg")
    phase_axis.set_xlabel("frequency, Hz")
    gain_axis.legend(fontsize=7)
    for axis in (gain_axis, phase_axis):
        axis.grid(True, which="both", linewidth=0.3)
    gain_axis.set_title("Channel gain, transistors (.ac, gmin 1e-12) and model")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def plot_noise(runs, out):
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for corner in CORNERS:
        data = read_csv(Path(runs.format(corner=corner)) / "noise_density.csv")
        line, = axis.loglog(data["frequency_hz"], 1e9 * data["transistor_v_rthz"], label=f"{corner}, transistors")
        axis.loglog(data["frequency_hz"], 1e9 * data["model_v_rthz"], "--", color=line.get_color(),
                    label=f"{corner}, model")
    axis.set_xlabel("frequency, Hz")
    axis.set_ylabel("input noise, nV/rtHz")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    axis.set_title("Input-referred noise density, sources included")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def plot_calibrate(path, out):
    waves = read_calibrate(path)
    time_us = 1e6 * waves["time"]
    supply = np.max(waves["en"])
    code = sum((waves[f"trim{bit}"] > supply / 2) * (1 << bit) for bit in range(6))
    figure, (error_axis, code_axis, logic_axis) = plt.subplots(3, 1, sharex=True, figsize=(6, 5.5),
                                                                  gridspec_kw={"height_ratios": [3, 1.2, 1.5]})
    error_axis.plot(time_us, 1e3 * (waves["out"] - waves["vmid"]), linewidth=0.6)
    error_axis.set_ylim(-150, 150)
    error_axis.set_ylabel("out - vmid, mV")
    code_axis.step(time_us, code, where="post")
    code_axis.set_ylabel("trim code")
    for offset, name in enumerate(("en", "rstb", "done", "swg")):
        logic_axis.plot(time_us, waves[name] / supply + 1.2 * offset, label=name)
    logic_axis.set_yticks([0.5 + 1.2 * offset for offset in range(4)], ["en", "rstb", "done", "swg"])
    logic_axis.set_xlabel("time, us")
    for axis in (error_axis, code_axis, logic_axis):
        axis.grid(True, linewidth=0.3)
        axis.set_xlim(40, time_us[-1])
    error_axis.set_title("Calibration at tt, extracted preamp core, sources' noise, seed 1")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--model-runs", default="build/model/params_{corner}/spec/model/{corner}",
                        help="run folder of the model bench at each corner, as make model-params leaves them")
    parser.add_argument("--calibrate", default="build/sweeps/waves/seed_1/calibrate.dat")
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args()

    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)
    runs = str(ROOT / args.model_runs)
    plot_gain(runs, out / "gain_phase.png")
    plot_noise(runs, out / "noise_density.png")
    plot_calibrate(ROOT / args.calibrate, out / "calibration.png")


if __name__ == "__main__":
    main()
