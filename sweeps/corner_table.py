#!/usr/bin/env python3
"""Markdown table of a signoff run's figures by corner, read from its ngspice logs."""

import argparse
import re
import statistics
import sys
from pathlib import Path

CORNERS = ("tt", "slow_cold", "fast_hot")
ROWS = [
    ("ac", "gain_db", "Gain at 1 kHz, dB", "{:.2f}"),
    ("ac", "f_low_hz", "Low -3 dB corner, Hz", "{:.2f}"),
    ("ac", "f_high_hz", "High -3 dB corner, Hz", "{:.0f}"),
    ("noise", "noise_uvrms", "Input noise 10 Hz to 10 kHz, uVrms", "{:.2f}"),
    ("calibrate", "error_after_mv", "Error after trim, mV", None),
    ("calibrate", "mean_after_mv", "Mean of out - vmid after done, mV", None),
    ("calibrate", "error_before_mv", "Error before trim, mV", None),
    ("calibrate", "cal_time_us", "Enable to done, us", None),
    ("calibrate", "release_gate_v", "Switch gate at done, V", None),
    ("calibrate", "switch_mohm", "Switch resistance at done, MOhm, worst is lowest", None),
    ("stab_preamp", "pm_deg", "Preamp phase margin, worst mode, deg", "{:.1f}"),
    ("stab_preamp", "release_pm_20k_deg", "Release sweep worst margin, 20 kOhm, deg", "{:.1f}"),
    ("stab_preamp", "release_pm_5k_deg", "Release sweep worst margin, 5 kOhm, deg", "{:.1f}"),
    ("stab_gain", "f_closed_hz", "Gain stage closed-loop corner, Hz", "{:.0f}"),
    ("stab_gain", "pair_margin_mv", "Gain stage pair Vds - Vdsat, mV", "{:.0f}"),
    ("stab_gain", "tail_margin_mv", "Gain stage tail Vds - Vdsat, mV", "{:.0f}"),
    ("cmrr", "cmrr_db", "CMRR at 50 Hz, dB, worst is lowest", None),
]


def value(log, name):
    match = re.search(rf"(?m)^{name}\s*=\s*(\S+)", log)
    return float(match.group(1)) if match else None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="a signoff output folder, for example build/signoff/mekspikefront")
    args = parser.parse_args()
    spec = Path(args.folder) / "spec"
    if not spec.is_dir():
        sys.exit(f"no spec folder in {args.folder}")
    missing = 0
    print("| Figure | " + " | ".join(CORNERS) + " |")
    print("| --- |" + " --- |" * len(CORNERS))
    for bench, name, title, form in ROWS:
        cells = []
        for corner in CORNERS:
            runs = sorted((spec / bench).glob(f"{corner}_sample_*/run.log")) or sorted((spec / bench).glob(f"{corner}/run.log"))
            values = [value(run.read_text(errors="replace"), name) for run in runs]
            if not runs:
                cells.append("not run")
                missing += 1
            elif None in values:
                cells.append("unread")
                missing += 1
            elif len(values) == 1:
                cells.append((form or "{:.3g}").format(values[0]))
            else:
                # worst: the largest magnitude, or the lowest where the title says so
                worst = min(values) if "lowest" in title else max(values, key=abs)
                cells.append(f"worst {worst:.3g}, mean {statistics.fmean(values):.3g}, "
                             f"sigma {statistics.stdev(values):.2g} ({len(values)})")
        print(f"| {title} | " + " | ".join(cells) + " |")
    if missing:
        sys.exit(f"{missing} cells were not run or not read")


if __name__ == "__main__":
    main()
