#!/usr/bin/env python3
"""Statistics of calibrate and leakage mismatch runs, per corner, from each sample's run.log."""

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


FIGURES = {
    "calibrate": ("before_mv", "mean_after_mv", "search_residue_mv", "cal_time_us", "switch_mohm"),
    "leakage": ("reset_out_mv", "drift_signed"),
}

# The leakage bench's reset point is the state in which calibrate reads its error before
# trim. With the same draw the two agreed within 0.13 to 0.14 mV at every corner, and the
# samples' own spread is near 12 mV, so a wider gap means another draw.
DRAW_TOLERANCE_MV = 0.5
SAMPLE = re.compile(r"^(?P<corner>\w+?)_sample_(?P<number>\d+)$")
SEED = re.compile(r"(?mi)^\.option\s+seed\s*=\s*(\d+)\s*$")


def read_sample(run, bench):
    """The figures that one sample printed, all of them or an error, and its seed."""
    log = run / "run.log"
    if not log.is_file():
        raise ValueError(f"{run}: no run.log, so the sample did not run")
    text = log.read_text()
    values = {}
    for name in FIGURES[bench]:
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", text)
        if not found:
            raise ValueError(f"{log}: no {name}")
        try:
            values[name] = float(found[-1])
        except ValueError:
            raise ValueError(f"{log}: {name} is not a number: {found[-1]}") from None
        if not math.isfinite(values[name]):
            raise ValueError(f"{log}: {name} is {found[-1]}")

    # signoff writes each sample's seed into its deck, and the draw follows from it
    deck = run / "run.sp"
    seeds = SEED.findall(deck.read_text()) if deck.is_file() else []
    if len(seeds) != 1:
        raise ValueError(f"{deck}: no single .option seed, so the sample's draw is unknown")
    values["seed"] = int(seeds[0])
    if bench == "calibrate":
        values["release_mv"] = values["mean_after_mv"] - values["search_residue_mv"]
    return values


def collect(folders, bench):
    """Samples by corner and number, from signoff's spec/<bench>/<corner>_sample_<k>/run.log."""
    corners = {}
    for folder in folders:
        runs = folder / "spec" / bench
        if not runs.is_dir():
            raise ValueError(f"{runs} holds no {bench} runs")
        found = 0
        for run in sorted(runs.iterdir()):
            match = SAMPLE.match(run.name)
            if not match:
                continue
            samples = corners.setdefault(match["corner"], {})
            number = int(match["number"])
            if number in samples:
                raise ValueError(f"{run}: {match['corner']} sample {number} is in two {bench} folders")
            samples[number] = read_sample(run, bench)
            found += 1
        if not found:
            raise ValueError(f"{runs} holds no samples")
    return corners


def settle(calibrate, leakage):
    """Each sample's trimmed error plus its settled drift, the two runs matched sample by sample.

    signoff gives sample k the same draw in every bench of one seed, so both runs must hold
    exactly the same corners and sample numbers, each pair with the same seed.
    """
    settled = {}
    for corner in sorted(set(calibrate) | set(leakage)):
        ours, theirs = calibrate.get(corner, {}), leakage.get(corner, {})
        alone = sorted(set(ours) ^ set(theirs))
        if alone:
            where = "calibrate" if alone[0] in ours else "leakage"
            raise ValueError(f"{corner} sample {alone[0]} is in the {where} runs only")
        settled[corner] = {}
        for number in sorted(ours):
            if ours[number]["seed"] != theirs[number]["seed"]:
                raise ValueError(f"{corner} sample {number}: calibrate ran with seed {ours[number]['seed']} "
                                 f"and leakage with {theirs[number]['seed']}")
            gap = ours[number]["before_mv"] - theirs[number]["reset_out_mv"]
            if abs(gap) > DRAW_TOLERANCE_MV:
                raise ValueError(f"{corner} sample {number}: calibrate's before_mv and leakage's reset_out_mv "
                                 f"differ by {gap:+.2f} mV, so the two runs did not draw the same devices")
            drift = theirs[number]["drift_signed"]
            settled[corner][number] = {**ours[number], "drift_mv": drift,
                                       "settled_mv": ours[number]["mean_after_mv"] + drift}
    return settled


def population(errors, device_noise_mv):
    """Mean, sigma, worst and count over the limit; mean + 3 sigma with the device noise."""
    mean = statistics.fmean(errors)
    sigma = statistics.stdev(errors)
    return {
        "mean_mv": mean,
        "sigma_mv": sigma,
        "worst_mv": max(errors, key=abs),
        "over_limit": sum(abs(error) > LIMIT_MV for error in errors),
        "bound_mv": abs(mean) + 3 * math.hypot(sigma, device_noise_mv),
    }


def summarize(corner, samples, device_noise_mv):
    """The transient population of one corner, with its parts and, where present, the settled one."""
    if len(samples) < 2:
        raise ValueError(f"{corner}: {len(samples)} sample, a spread needs two or more")
    parts = {}
    for part in ("search_residue_mv", "release_mv"):
        values = [sample[part] for sample in samples]
        parts[part] = (statistics.fmean(values), statistics.stdev(values))
    row = {
        "corner": corner,
        "count": len(samples),
        **population([sample["mean_after_mv"] for sample in samples], device_noise_mv),
        "search_mean_mv": parts["search_residue_mv"][0],
        "search_sigma_mv": parts["search_residue_mv"][1],
        "release_mean_mv": parts["release_mv"][0],
        "release_sigma_mv": parts["release_mv"][1],
        "device_noise_mv": device_noise_mv,
        "cal_time_us": max(sample["cal_time_us"] for sample in samples),
        "switch_mohm": min(sample["switch_mohm"] for sample in samples),
    }
    if all("settled_mv" in sample for sample in samples):
        drifts = [sample["drift_mv"] for sample in samples]
        row["settled"] = population([sample["settled_mv"] for sample in samples], device_noise_mv)
        row["settled"].update(drift_mean_mv=statistics.fmean(drifts), drift_sigma_mv=statistics.stdev(drifts),
                              drift_worst_mv=max(drifts, key=abs))
    return row


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folders", nargs="+", type=Path, help="signoff sim --out folders of calibrate runs")
    parser.add_argument("--leakage", nargs="+", type=Path, required=True,
                        help="signoff sim --out folders of leakage runs on the same seed, corners and samples")
    args = parser.parse_args()

    rows = []
    try:
        settled = settle(collect(args.folders, "calibrate"), collect(args.leakage, "leakage"))
        for corner in settled:
            if corner not in DEVICE_NOISE:
                raise ValueError(f"no calculated device noise for corner {corner}")
        for corner in (corner for corner in DEVICE_NOISE if corner in settled):
            samples = list(settled[corner].values())
            switch = statistics.median(sample["switch_mohm"] for sample in samples)
            rows.append(summarize(corner, samples, device_noise_mv(corner, switch)))
    except ValueError as error:
        sys.exit(f"mismatch_summary: {error}")

    print("Transient: the mean of out - vmid over calibrate's window after done")
    print()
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

    print()
    print("Settled: each sample's transient mean plus its drift from the leakage run")
    print()
    print("| Corner | Samples | Mean | Sigma | Worst | Over 50 mV | Drift, mean / sigma | Worst drift "
          "| Device noise (calculated) | abs(mean) + 3 sigma |")
    print("| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |")
    for row in rows:
        settled = row["settled"]
        verdict = "within" if settled["bound_mv"] <= LIMIT_MV else "over"
        print(f"| {row['corner']} | {row['count']} | {settled['mean_mv']:+.2f} mV | {settled['sigma_mv']:.2f} mV "
              f"| {settled['worst_mv']:+.2f} mV | {settled['over_limit']} "
              f"| {settled['drift_mean_mv']:+.2f} / {settled['drift_sigma_mv']:.2f} mV "
              f"| {settled['drift_worst_mv']:+.2f} mV | {row['device_noise_mv']:.2f} mVrms "
              f"| {settled['bound_mv']:.1f} mV ({verdict} 50 mV) |")


if __name__ == "__main__":
    main()
