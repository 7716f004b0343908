#!/usr/bin/env python3
"""Resistance of the preamp's feedback switch at given gate voltages, from the kit's models."""

import argparse
import os
import re
import subprocess
import tempfile
from pathlib import Path

CORNERS = {"tt": ("tt", 1.8, 0.9, 27), "slow_cold": ("ss", 1.62, 0.81, 0), "fast_hot": ("ff", 1.98, 0.99, 70)}

DECK = """feedback switch resistance
.lib {lib} {process}
.temp {temp}
vmid mid 0 {vmid}
vdrop mid low 1m
vgate gate 0 {gate}
xa low gate mid mid sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.45 as=0.9 pd=2.86 ps=5.72
xb low gate mid mid sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.45 as=0.9 pd=2.86 ps=5.72
.control
{analysis}
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("points", nargs="+", help="CORNER=GATE_VOLTS, for example tt=0.68")
    parser.add_argument("--table", action="store_true", help="sweep the gate from 0 V to the given voltage")
    args = parser.parse_args()
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/ngspice/sky130.lib.spice"
    for point in args.points:
        corner, _, gate = point.partition("=")
        process, vdd, vmid, temp = CORNERS[corner]
        with tempfile.TemporaryDirectory() as folder:
            deck = Path(folder) / "switch.sp"
            if args.table:
                analysis = (f"dc vgate 0 {gate} 0.01\nlet resistance = 1e-3 / abs(i(vdrop))\n"
                            f"wrdata {folder}/table.txt resistance")
            else:
                analysis = "op\nlet resistance = 1e-3 / abs(i(vdrop))\nprint resistance"
            deck.write_text(DECK.format(lib=library, process=process, temp=temp, vmid=vmid, gate=gate,
                                        analysis=analysis))
            log = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True).stdout
            if args.table:
                rows = [line.split() for line in (Path(folder) / "table.txt").read_text().splitlines()]
                for volts, resistance in rows:
                    print(f"{corner} {float(volts):.3f} {float(resistance):.4g}")
                continue
        match = re.search(r"(?m)^resistance\s*=\s*(\S+)", log)
        if not match:
            raise SystemExit(f"{corner}: no resistance in the ngspice log")
        print(f"{corner} gate {float(gate):.3f} V: {float(match.group(1)) / 1e6:.1f} MOhm")


if __name__ == "__main__":
    main()
