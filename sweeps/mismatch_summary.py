#!/usr/bin/env python3
"""Statistics of a calibrate mismatch run, per corner, from each sample's run.log."""

import argparse
import math
import re
import statistics
import sys
from pathlib import Path

LIMIT_MV = 50.0

# Calculated device noise frozen at the release, mVrms at out. The transient has no device
# noise, so it is added in squares to the run's spread. The preamp note's section "Offset
# after release" gives both terms: the switch's kT/C2, and the OTA's noise sampled at the
# freeze, which scales as the fourth root of 1/R because the loop's crossover with the
# island falls as the square root of R. Each corner holds (kT/C2 term, OTA term, R in MOhm
# at which the note evaluated it), and the OTA term is scaled to the run's median
# switch resistance at the snap.
DEVICE_NOISE = {
    "tt": (2.74, 5.85, 32.0),
    "slow_cold": (2.61, 3.69, 146.0),
    "fast_hot": (2.92, 6.81, 24.0),
}


def device_noise_mv(corner, switch_mohm):
    """Calculated device noise at out for the corner, at this switch resistance."""
    switch_term, ota_term, reference_mohm = DEVICE_NOISE[corner]
    return math.hypot(switch_term, ota_term * (reference_mohm / switch_mohm) ** 0.25)


FIGURES = ("mean_after_mv", "search_residue_mv", "cal_time_us", "switch_mohm")
SAMPLE = re.compile(r"^(?P<corner>\w+?)_sample_(?P<number>\d+)$")


def read_sample(log):
    """The calibrate figures that one sample printed, all of them or an error."""
    text = log.read_text()
    values = {}
    for name in FIGURES:
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", text)
        if not found:
            raise ValueError(f"{log}: no {name}")
        try:
            values[name] = float(found[-1])
        except ValueError:
            raise ValueError(f"{log}: {name} is not a number: {found[-1]}") from None
        if not math.isfinite(values[name]):
            raise ValueError(f"{log}: {name} is {found[-1]}")
    values["release_mv"] = values["mean_after_mv"] - values["search_residue_mv"]
    return values


def collect(folder):
    """Samples by corner, from signoff's spec/calibrate/<corner>_sample_<k>/run.log."""
    runs = folder / "spec" / "calibrate"
    if not runs.is_dir():
        raise ValueError(f"{runs} holds no calibrate runs")
    corners = {}
    for run in sorted(runs.iterdir()):
        match = SAMPLE.match(run.name)
        if not match:
            continue
        log = run / "run.log"
        if not log.is_file():
            raise ValueError(f"{run}: no run.log, so the sample did not run")
        corners.setdefault(match["corner"], []).append(read_sample(log))
    if not corners:
        raise ValueError(f"{runs} holds no samples")
    return corners


def summarize(corner, samples, device_noise_mv):
    """Mean, sigma, worst and count over the limit; mean + 3 sigma with the device noise."""
    if len(samples) < 2:
        raise ValueError(f"{corner}: {len(samples)} sample, a spread needs two or more")
    errors = [sample["mean_after_mv"] for sample in samples]
    mean = statistics.fmean(errors)
    sigma = statistics.stdev(errors)
    total_sigma = math.hypot(sigma, device_noise_mv)
    parts = {}
    for part in ("search_residue_mv", "release_mv"):
        values = [sample[part] for sample in samples]
        parts[part] = (statistics.fmean(values), statistics.stdev(values))
    return {
        "corner": corner,
        "count": len(samples),
        "mean_mv": mean,
        "sigma_mv": sigma,
        "worst_mv": max(errors, key=abs),
        "over_limit": sum(abs(error) > LIMIT_MV for error in errors),
        "search_mean_mv": parts["search_residue_mv"][0],
        "search_sigma_mv": parts["search_residue_mv"][1],
        "release_mean_mv": parts["release_mv"][0],
        "release_sigma_mv": parts["release_mv"][1],
        "device_noise_mv": device_noise_mv,
        "bound_mv": abs(mean) + 3 * total_sigma,
        "cal_time_us": max(sample["cal_time_us"] for sample in samples),
        "switch_mohm": min(sample["switch_mohm"] for sample in samples),
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folders", nargs="+", type=Path, help="signoff sim --out folders of calibrate runs")
    args = parser.parse_args()

    rows = []
    try:
        for folder in args.folders:
            for corner, samples in collect(folder).items():
                if corner not in DEVICE_NOISE:
                    raise ValueError(f"{folder}: no calculated device noise for corner {corner}")
                switch = statistics.median(sample["switch_mohm"] for sample in samples)
                rows.append(summarize(corner, samples, device_noise_mv(corner, switch)))
    except ValueError as error:
        sys.exit(f"mismatch_summary: {error}")

    print("| Corner | Samples | Mean | Sigma | Worst | Over 50 mV | Search part, mean / sigma "
          "| Release part, mean / sigma | Device noise (calculated) | abs(mean) + 3 sigma | Longest cal_time "
          "| Lowest switch resistance at the snap |")
    print("| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |")
    for row in rows:
        verdict = "within" if row["bound_mv"] <= LIMIT_MV else "over"
        print(f"| {row['corner']} | {row['count']} | {row['mean_mv']:+.2f} mV | {row['sigma_mv']:.2f} mV "
              f"| {row['worst_mv']:+.2f} mV | {row['over_limit']} | {row['search_mean_mv']:+.2f} / "
              f"{row['search_sigma_mv']:.2f} mV | {row['release_mean_mv']:+.2f} / {row['release_sigma_mv']:.2f} mV "
              f"| {row['device_noise_mv']:.2f} mVrms | {row['bound_mv']:.1f} mV ({verdict} 50 mV) "
              f"| {row['cal_time_us']:.1f} us | {row['switch_mohm']:.0f} MOhm |")


if __name__ == "__main__":
    main()
