"""60 s synthetic neural record through the channel model at tt."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from .calibration import ParameterError, load_corner
from .channel import Channel, load_params

ROOT = Path(__file__).resolve().parent.parent
PLOT = ROOT / "doc" / "plots" / "spike_record.png"

SEED = 1
RATE_HZ = 40e3
DURATION_S = 60.0

SPIKE_COUNT = 240
SPIKE_MIN_UV = 50.0
SPIKE_MAX_UV = 500.0
SPIKE_GAP_S = 5e-3

LFP_PEAK_TO_PEAK_V = 1e-3
LFP_TONES_HZ = (1.3, 2.9, 4.7, 6.1, 8.3)
COMMON_MODE_V = 10e-3
MAINS_HZ = 50.0
ELECTRODE_OFFSET_V = 50e-3

# spike band and threshold of the detector
DETECT_LOW_HZ = 300.0
DETECT_HIGH_HZ = 5e3
THRESHOLD_SIGMA = 5.0
MATCH_S = 0.4e-3
# the band filter rings for about 2 ms after a large spike
DEAD_TIME_S = 2e-3

# output swing of the gain stage (Gain stage and trim DAC, section Gain stage)
RAIL_MARGIN_V = 0.1


def spike_shape(t):
    """Biphasic extracellular spike of unit trough depth, about 1 ms long."""
    shape = -np.exp(-((t - 0.3e-3) / 0.12e-3) ** 2) + 0.45 * np.exp(-((t - 0.65e-3) / 0.25e-3) ** 2)
    return shape


SPIKE_TEMPLATE_T = np.arange(0, 1.5e-3, 1 / RATE_HZ)
SPIKE_DEPTH = -spike_shape(np.linspace(0, 1.5e-3, 3001)).min()


def spike_times(rng, count, duration, gap):
    """Sorted random times, at least gap apart, drawn by count and never by time."""
    slack = duration - 10e-3 - gap * count
    if slack <= 0:
        raise ValueError("too many spikes for the record")
    offsets = np.sort(rng.uniform(0, slack, count))
    return 5e-3 + offsets + gap * np.arange(count)


def shaped_noise(rng, n, rate, density):
    """Gaussian noise whose one-sided density is density(f), in V^2/Hz."""
    spectrum = np.fft.rfft(rng.standard_normal(n))
    f = np.fft.rfftfreq(n, 1 / rate)
    scale = np.zeros_like(f)
    scale[1:] = np.sqrt(density(f[1:]) * rate / 2)
    return np.fft.irfft(spectrum * scale, n)


def through(model, signal, rate):
    """Differential input through the channel's transfer, steady state."""
    n = len(signal)
    f = np.fft.rfftfreq(n, 1 / rate)
    response = np.zeros(len(f), dtype=complex)
    response[1:] = model.gain(f[1:])
    return np.fft.irfft(np.fft.rfft(signal) * response, n)


def band_pass(signal, rate, low, high):
    """Zero-phase second-order Butterworth band in the frequency domain."""
    n = len(signal)
    f = np.fft.rfftfreq(n, 1 / rate)
    magnitude = 1 / np.sqrt(1 + (low / np.maximum(f, 1e-12)) ** 4) / np.sqrt(1 + (f / high) ** 4)
    return np.fft.irfft(np.fft.rfft(signal) * magnitude, n)


def detect(filtered, rate, sigma_count, dead_time):
    """Negative threshold crossings, each reported at its trough, and the threshold."""
    sigma = np.median(np.abs(filtered)) / 0.6745
    threshold = -sigma_count * sigma
    below = filtered < threshold
    starts = np.flatnonzero(below[1:] & ~below[:-1]) + 1
    dead = int(dead_time * rate)
    troughs = []
    for start in starts:
        if troughs and start - troughs[-1] < dead:
            continue
        stop = min(start + dead, len(filtered))
        troughs.append(start + int(np.argmin(filtered[start:stop])))
    return np.array(troughs, dtype=int), threshold


def match(planted, found, tolerance):
    """Pairs of planted and found times within tolerance, each used once."""
    pairs = []
    used = np.zeros(len(found), dtype=bool)
    for index, time in enumerate(planted):
        candidates = np.flatnonzero((np.abs(found - time) <= tolerance) & ~used)
        if len(candidates):
            best = candidates[np.argmin(np.abs(found[candidates] - time))]
            used[best] = True
            pairs.append((index, best))
    return pairs


def trough_depth(output, index, rate):
    """Trough below a straight baseline drawn from before the spike to after it."""
    before = index - int(0.6e-3 * rate)
    after = index + int(1.4e-3 * rate)
    if before < 0 or after >= len(output):
        return math.nan
    slope = (output[after] - output[before]) / (after - before)
    baseline = output[before] + slope * (index - before)
    window = output[index - int(0.1e-3 * rate):index + int(0.1e-3 * rate) + 1]
    return baseline - window.min()


def synthesize(model, vdd, out_offset, rng, cmrr_db):
    n = int(DURATION_S * RATE_HZ)
    t = np.arange(n) / RATE_HZ

    times = spike_times(rng, SPIKE_COUNT, DURATION_S, SPIKE_GAP_S)
    depths = rng.uniform(SPIKE_MIN_UV, SPIKE_MAX_UV, SPIKE_COUNT) * 1e-6
    spikes = np.zeros(n)
    for time, depth in zip(times, depths):
        start = int(round(time * RATE_HZ))
        shape = spike_shape(SPIKE_TEMPLATE_T) * depth / SPIKE_DEPTH
        spikes[start:start + len(shape)] += shape[:n - start]
    troughs = times + 0.3e-3

    phases = rng.uniform(0, 2 * math.pi, len(LFP_TONES_HZ))
    lfp = sum(np.sin(2 * math.pi * tone * t + phase) for tone, phase in zip(LFP_TONES_HZ, phases))
    lfp *= LFP_PEAK_TO_PEAK_V / (lfp.max() - lfp.min())

    mains = COMMON_MODE_V * 10 ** (-cmrr_db / 20) * np.sin(2 * math.pi * MAINS_HZ * t)
    noise = shaped_noise(rng, n, RATE_HZ, model.noise_density)
    signal = spikes + lfp + mains + noise

    vmid = vdd / 2
    linear = vmid + out_offset + through(model, signal, RATE_HZ)
    output = np.clip(linear, RAIL_MARGIN_V, vdd - RAIL_MARGIN_V)
    return {
        "t": t, "input": signal + ELECTRODE_OFFSET_V, "output": output, "linear": linear,
        "times": troughs, "depths": depths, "noise": noise, "vmid": vmid,
    }


def analyse(model, record):
    gain = abs(model.gain(1e3))
    referred = (record["output"] - record["vmid"]) / gain
    filtered = band_pass(referred, RATE_HZ, DETECT_LOW_HZ, DETECT_HIGH_HZ)
    found, threshold = detect(filtered, RATE_HZ, THRESHOLD_SIGMA, DEAD_TIME_S)
    pairs = match(record["times"], found / RATE_HZ, MATCH_S)

    # a spike that reached a rail has lost its trough, so it is counted apart
    clipped = record["output"] != record["linear"]
    errors = []
    touched = 0
    for planted, index in pairs:
        spike = slice(found[index] - int(0.6e-3 * RATE_HZ), found[index] + int(1.4e-3 * RATE_HZ))
        if clipped[spike].any():
            touched += 1
            continue
        depth = trough_depth(referred, found[index], RATE_HZ)
        if math.isfinite(depth):
            errors.append(depth - record["depths"][planted])
    errors = np.array(errors)
    return {
        "planted": len(record["times"]),
        "detected": len(pairs),
        "false": len(found) - len(pairs),
        "clipped_spikes": touched,
        "measured": len(errors),
        "threshold_uv": -1e6 * threshold,
        "error_mean_uv": 1e6 * errors.mean() if len(errors) else math.nan,
        "error_worst_uv": 1e6 * errors[np.argmax(np.abs(errors))] if len(errors) else math.nan,
        "clipped_percent": 100 * clipped.mean(),
        "noise_band_uvrms": 1e6 * band_pass(record["noise"], RATE_HZ, DETECT_LOW_HZ, DETECT_HIGH_HZ).std(),
        "filtered": filtered,
    }


def plot(record, result, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    second = record["t"] < 1.0
    t = record["t"][second]
    figure, axes = plt.subplots(3, 1, figsize=(7, 6.5), dpi=90)
    axes[0].plot(t, 1e3 * record["input"][second], linewidth=0.5)
    axes[0].set_ylabel("input (mV)")
    axes[0].set_title("Behavioural model at tt (python3 -m model.record), first second")
    axes[1].plot(t, record["output"][second], linewidth=0.5)
    for time in record["times"][record["times"] < 1.0]:
        axes[1].axvline(time, color="tab:red", linewidth=0.4, alpha=0.5)
    axes[1].set_ylabel("out (V)")
    axes[1].set_xlabel("time (s)")

    segment = int(RATE_HZ)
    frames = record["output"][: len(record["output"]) // segment * segment].reshape(-1, segment)
    frames = frames - frames.mean(axis=1, keepdims=True)
    window = np.hanning(segment)
    power = np.mean(np.abs(np.fft.rfft(frames * window, axis=1)) ** 2, axis=0)
    density = 2 * power / (RATE_HZ * np.sum(window ** 2))
    f = np.fft.rfftfreq(segment, 1 / RATE_HZ)
    axes[2].loglog(f[1:], np.sqrt(density[1:]), linewidth=0.6)
    axes[2].set_xlabel("frequency (Hz)")
    axes[2].set_ylabel("out (V/rtHz)")
    axes[2].set_title("Output spectrum, 60 one-second frames")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", default=str(PLOT), help="PNG to write")
    args = parser.parse_args(argv)

    params = load_params("tt", keys=("vdd_v", "offset_before_trim_v", "release_residue_v", "cmrr_50_db"))
    model = Channel.from_params(params)
    trim = load_corner("tt")

    # the nominal channel after trim: the search's residue, the comparator's offset and
    # what the release leaves
    offset = trim.recording_offset(params["offset_before_trim_v"])
    residue = trim.residue(offset) + trim.comparator_offset_v + params["release_residue_v"]

    cmrr_db = float(params["cmrr_50_db"])
    record = synthesize(model, params["vdd_v"], residue, np.random.default_rng(SEED), cmrr_db)
    result = analyse(model, record)
    plot(record, result, Path(args.plot))

    print(f"spikes_planted = {result['planted']}")
    print(f"spikes_detected = {result['detected']}")
    print(f"false_detections = {result['false']}")
    print(f"threshold_uv = {result['threshold_uv']:.3g}")
    print(f"spikes_clipped = {result['clipped_spikes']}")
    print(f"spikes_measured = {result['measured']}")
    print(f"amplitude_error_mean_uv = {result['error_mean_uv']:.3g}")
    print(f"amplitude_error_worst_uv = {result['error_worst_uv']:.3g}")
    print(f"output_clipped_percent = {result['clipped_percent']:.3g}")
    print(f"noise_300_5k_uvrms = {result['noise_band_uvrms']:.3g}")
    print(f"out_offset_mv = {1e3 * residue:.3g}")
    print(f"note: detection at {THRESHOLD_SIGMA:g} times the median-estimated sigma in "
          f"{DETECT_LOW_HZ:g} Hz to {DETECT_HIGH_HZ:g} Hz, input-referred through the model's 1 kHz gain")
    print(f"note: 50 Hz of {1e3 * COMMON_MODE_V:g} mV in common mode enters through a CMRR of "
          f"{cmrr_db:.1f} dB, the nominal channel's at tt from the model bench (no mismatch)")
    print(f"note: seed {SEED}, {SPIKE_COUNT} spikes of {SPIKE_MIN_UV:g} to {SPIKE_MAX_UV:g} uV, "
          f"LFP {1e3 * LFP_PEAK_TO_PEAK_V:g} mV peak to peak, electrode offset "
          f"{1e3 * ELECTRODE_OFFSET_V:g} mV; the figures come from the model, not from transistors")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ParameterError as error:
        print(f"spike record: {error}", file=sys.stderr)
        sys.exit(1)
