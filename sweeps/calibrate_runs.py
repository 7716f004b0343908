#!/usr/bin/env python3
"""Seeded calibrate runs outside sign-off: seeds, release variants, step and tolerances."""

import argparse
import os
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/mekspikefront.toml"
FIGURES = ("error_before_mv", "cal_time_us", "release_gate_v", "mean_after_mv", "error_after_mv",
           "error_peak_mv", "trim_code")


def base_deck(corner, folder, schematic):
    """Let signoff write the nominal deck and start-up file for this corner."""
    command = ["signoff", "sim", CONFIG, "calibrate", "--corner", corner, "--samples", "0", "--out", str(folder)]
    done = subprocess.run(command + (["--schematic"] if schematic else []), cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        sys.exit(done.stdout + done.stderr)
    run = folder / "spec" / "calibrate" / corner
    if not (run / "run.sp").is_file() or not (folder / "spice" / ".spiceinit").is_file():
        sys.exit(f"signoff left no deck in {run}")
    return run, folder / "spice"


def variant(run, args, seed):
    deck = (run / "run.sp").read_text()
    deck, count = re.subn(r"(?m)^\.option seed=\d+\s*$", f".option seed={seed}", deck)
    if count != 1:
        sys.exit("the deck has no seed line")
    if args.step:
        deck, count = re.subn(r"(?m)^\.param noise_step = \S+$", f".param noise_step = {args.step}", deck)
        if count != 1:
            sys.exit("the deck has no noise step")
    if args.en_at is not None:
        deck, count = re.subn(r"(?m)^\.param en_at = .*$", f".param en_at = {args.en_at}", deck)
        if count != 1:
            sys.exit("the deck has no en_at")
    if args.halve is not None:
        # A second unit sequence, drawn in both arms so that the first one is the same.
        # Halving the step adds it with alternating sign within each step:
        # x(2k) = a(k) + b(k) and x(2k+1) = a(k) - b(k) are independent, with twice the
        # variance, so the density stays 4kTR up to twice the frequency while the content
        # below the old step's band is the same realization.
        deck, count = re.subn(r"(?m)^(vunitn unitn 0 dc 0 trrandom\(2 \{noise_step\} \{noise_at\} 1 0\))$",
                              r"\1\nvhalfp halfp 0 dc 0 trrandom(2 {noise_step} {noise_at} 1 0)"
                              r"\nvhalfn halfn 0 dc 0 trrandom(2 {noise_step} {noise_at} 1 0)", deck)
        if count != 1:
            sys.exit("the deck has no noise sources")
        deck, count = re.subn(r"(?m)^([ \t]*alter @vunitn\[pwl\] = \[ 0 0 1 0 \])$",
                              r"\1\nalter @vhalfp[pwl] = [ 0 0 1 0 ]\nalter @vhalfn[pwl] = [ 0 0 1 0 ]", deck)
        if count != 1:
            sys.exit("the deck does not stop its noise sources")
        if args.halve:
            deck = deck.replace("\nvhalfn ", "\nvsign_half sign_half 0 pulse(-1 1 {noise_at} 10p 10p "
                                "{noise_step/2 - 10p} {noise_step})\nvhalfn ", 1)
            deck = deck.replace("\nalter @vhalfn[pwl] = [ 0 0 1 0 ]", "\nalter @vhalfn[pwl] = [ 0 0 1 0 ]"
                                "\nalter @vsign_half[pwl] = [ 0 0 1 0 ]", 1)
            for side in "pn":
                deck, count = re.subn(rf"(?m)^(bsig{side} sig{side} 0 v = .*) \* v\(unit{side}\)$",
                                      rf"\1 * (v(unit{side}) + v(half{side}) * v(sign_half))", deck)
                if count != 1:
                    sys.exit("the deck has no noise scaling")
    if args.noiseless:
        deck, count = re.subn(r"(?m)^(vunit[pn] unit[pn] 0 dc 0 trrandom\(2 \{noise_step\} \{[^}]*\}) 1 0\)$", r"\1 0 0)", deck)
        if count != 2:
            sys.exit("the deck has no noise sources")
    if args.en_toggle:
        # en falls during the release and rises again; the search must start over from reset.
        off, again = args.en_toggle.split(",")
        deck, count = re.subn(r"(?m)^ven en 0 pwl\(0 0 \{en_at\} 0 \{en_at\+5n\} \{vdd\}\)$",
                              f"ven en 0 pwl(0 0 {{en_at}} 0 {{en_at+5n}} {{vdd}} {{en_at+{off}}} {{vdd}} "
                              f"{{en_at+{off}+5n}} 0 {{en_at+{again}}} 0 {{en_at+{again}+5n}} {{vdd}})", deck)
        if count != 1:
            sys.exit("the deck has no en source")
        # The second search starts when en rises again, so done, the noise's end and the
        # window move with it.
        for name, value in (("done_by", f"{{en_at + {again} + 90u}}"), ("noise_end", f"{{en_at + {again} + 92u}}")):
            deck, count = re.subn(rf"(?m)^\.param {name} = .*$", f".param {name} = {value}", deck)
            if count != 1:
                sys.exit(f"the deck has no {name}")
        deck, count = re.subn(r"(?m)^\.endc$", "meas tran t_off when v(en)=$&half fall=1\n"
                              "meas tran t_reset when v(rstb)=$&half fall=1\n"
                              "meas tran t_closed when v(xch.xpre.swg)=0.1 fall=1\n"
                              "let reset_after_us = 1e6 * (t_reset - t_off)\n"
                              "let gate_close_ns = 1e9 * (t_closed - t_reset)\n"
                              "print reset_after_us gate_close_ns\n.endc", deck)
        if count != 1:
            sys.exit("the deck has no control block")
    if args.waves:
        deck, count = re.subn(r"(?m)^(let run_end = time\[length\(time\) - 1\])$",
                              r"\1\nwrdata calibrate.dat v(out) v(vmid) v(en) v(rstb) v(done) "
                              r"v(xch.xpre.swg) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)", deck)
        if count != 1:
            sys.exit("the deck has no run_end line")
    if args.tight:
        deck, count = re.subn(r"(?m)^option gmin=1e-15 vntol=1e-5$",
                              "option gmin=1e-15 vntol=1e-5 reltol=1e-4 abstol=1e-15 chgtol=1e-17", deck)
        if count != 1:
            sys.exit("the deck has no option line")
    cells = (run / "cells.spice").read_text()
    if args.abrupt:
        # The snap device takes rstb's delayed copy, so the gate leaves at once. It is the
        # pfet from vdd to swg with its gate on doneb, named XGSN on the schematic.
        cells, count = re.subn(r"(?m)^(X\w+ (?:swg doneb vdd|vdd doneb swg) vdd sky130_fd_pr__pfet_01v8 )",
                               lambda match: match.group(1).replace(" doneb ", " runb "), cells)
        if count != 1:
            sys.exit("the cells have no snap device")
    return deck, cells


def simulate(run, spiceinit, args, seed, folder):
    folder.mkdir(parents=True, exist_ok=True)
    deck, cells = variant(run, args, seed)
    deck = deck.replace(str(run / "cells.spice"), str(folder / "cells.spice"))
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(spiceinit))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env=environment, timeout=3600)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    values = {}
    for name in FIGURES:
        match = re.search(rf"(?m)^{name}\s*=\s*(\S+)", log)
        if not match:
            raise RuntimeError(f"seed {seed}: no {name} in {folder / 'run.log'}")
        values[name] = float(match.group(1))
    if args.en_toggle:
        found = [re.search(rf"(?m)^{name}\s*=\s*(\S+)", log) for name in ("reset_after_us", "gate_close_ns")]
        if not all(found):
            raise RuntimeError(f"seed {seed}: no reset_after_us or gate_close_ns in {folder / 'run.log'}")
        print(f"seed {seed}: rstb fell {float(found[0].group(1)):.2f} us after en, and the switch gate "
              f"fell below 0.1 V {float(found[1].group(1)):.1f} ns after rstb")
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seeds", default="1-16")
    parser.add_argument("--abrupt", action="store_true", help="snap the switch gates at rstb")
    parser.add_argument("--step", help="noise step, for the convergence run")
    parser.add_argument("--halve", type=int, choices=(0, 1),
                        help="convergence arms with one shared realization: 0 the deck's step, 1 half of it")
    parser.add_argument("--noiseless", action="store_true", help="sources without their noise")
    parser.add_argument("--tight", action="store_true", help="reltol 1e-4, abstol 1e-15, chgtol 1e-17")
    parser.add_argument("--en-at", help="enable time, for example 0 for en at the start of the ramp")
    parser.add_argument("--en-toggle", help="OFF,AGAIN: en low and high again at these times after en, e.g. 75u,85u")
    parser.add_argument("--waves", action="store_true", help="write calibrate.dat for the datasheet plot")
    parser.add_argument("--schematic", action="store_true", help="the preamp as its schematic, not extracted")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default="build/sweeps/calibrate")
    args = parser.parse_args()

    first, _, last = args.seeds.partition("-")
    seeds = list(range(int(first), int(last or first) + 1))
    out = ROOT / args.out
    run, spiceinit = base_deck(args.corner, out / "base", args.schematic)
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda seed: simulate(run, spiceinit, args, seed, out / f"seed_{seed}"), seeds))

    print("seed " + " ".join(FIGURES))
    for seed, values in zip(seeds, results):
        print(f"{seed} " + " ".join(f"{values[name]:.4g}" for name in FIGURES))
    means = [values["mean_after_mv"] for values in results]
    spread = statistics.stdev(means) if len(means) > 1 else 0.0
    worst = max(abs(mean) for mean in means)
    over = sum(abs(mean) > 50 for mean in means)
    print(f"mean_after_mv: average {statistics.fmean(means):.2f}, sigma {spread:.2f}, worst {worst:.2f}, "
          f"over 50 mV {over} of {len(means)}")


if __name__ == "__main__":
    main()
