#!/usr/bin/env python3
"""Trimmed error of the same calibrate samples under two windows, sample by sample."""

import argparse
import math
import re
import statistics
import sys
from pathlib import Path

CORNERS = ("tt", "slow_cold", "fast_hot")

# signoff names a run CORNER_sample_K, with the --at settings between the two when given
RUN = re.compile(rf"^(?P<corner>{'|'.join(CORNERS)})(?:_\S+?)?_sample_(?P<number>\d+)$")
SEED = re.compile(r"(?mi)^\.option\s+seed\s*=\s*(\d+)\s*$")


def read_run(run):
    """mean_after_mv and the seed of one sample."""
    log = run / "run.log"
    if not log.is_file():
        raise ValueError(f"{run}: no run.log, so the sample did not run")
    found = re.findall(r"(?m)^mean_after_mv\s*=\s*(\S+)\s*$", log.read_text())
    if not found:
        raise ValueError(f"{log}: no mean_after_mv")
    try:
        value = float(found[-1])
    except ValueError:
        raise ValueError(f"{log}: mean_after_mv is not a number: {found[-1]}") from None
    if not math.isfinite(value):
        raise ValueError(f"{log}: mean_after_mv is {found[-1]}")
    deck = run / "run.sp"
    seeds = SEED.findall(deck.read_text()) if deck.is_file() else []
    if len(seeds) != 1:
        raise ValueError(f"{deck}: no single .option seed")
    return value, int(seeds[0])


def collect(folder):
    """{(corner, sample): (mean_after_mv, seed)} from a signoff out folder of calibrate runs."""
    runs = folder / "spec" / "calibrate"
    if not runs.is_dir():
        raise ValueError(f"{runs} holds no calibrate runs")
    samples = {}
    for run in sorted(runs.iterdir()):
        match = RUN.match(run.name)
        if match:
            samples[match["corner"], int(match["number"])] = read_run(run)
    if not samples:
        raise ValueError(f"{runs} holds no samples")
    return samples


def compare(first, second):
    """Per corner: both populations and their sample-by-sample difference."""
    if set(first) != set(second):
        alone = sorted(set(first) ^ set(second))[0]
        raise ValueError(f"{alone[0]} sample {alone[1]} is in one folder only")
    rows = []
    for corner in CORNERS:
        numbers = sorted(number for name, number in first if name == corner)
        if not numbers:
            continue
        if len(numbers) < 2:
            raise ValueError(f"{corner}: one sample, a spread needs two or more")
        for number in numbers:
            if first[corner, number][1] != second[corner, number][1]:
                raise ValueError(f"{corner} sample {number} ran with two different seeds")
        ours = [first[corner, number][0] for number in numbers]
        theirs = [second[corner, number][0] for number in numbers]
        differences = [a - b for a, b in zip(ours, theirs)]
        rows.append({
            "corner": corner,
            "count": len(numbers),
            "first": (statistics.fmean(ours), statistics.stdev(ours), max(ours, key=abs)),
            "second": (statistics.fmean(theirs), statistics.stdev(theirs), max(theirs, key=abs)),
            "difference": (statistics.fmean(differences), max(differences, key=abs)),
        })
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("first", type=Path, help="signoff sim --out folder of the deck's own window")
    parser.add_argument("second", type=Path, help="the same samples under the other window")
    args = parser.parse_args(argv)
    try:
        rows = compare(collect(args.first), collect(args.second))
    except ValueError as error:
        print(f"window_compare: {error}", file=sys.stderr)
        return 1

    print("| Corner | Samples | First: mean / sigma / worst | Second: mean / sigma / worst "
          "| First less second: mean / largest |")
    print("| --- | --- | --- | --- | --- |")
    for row in rows:
        cells = [f"{mean:+.2f} / {sigma:.2f} / {worst:+.2f} mV" for mean, sigma, worst in (row["first"], row["second"])]
        mean, largest = row["difference"]
        print(f"| {row['corner']} | {row['count']} | {cells[0]} | {cells[1]} | {mean:+.2f} / {largest:+.2f} mV |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
