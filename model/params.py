"""Regenerate model/params/CORNER.json from the model bench at each corner."""

import argparse
import json
import shutil
import subprocess
import sys
from pathlib import Path

from .calibration import PARAMS

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/mekspikefront.toml"
CORNERS = ("tt", "slow_cold", "fast_hot")


def command(corner, out=None):
    """The run of one corner; without out, as the parameter files name it."""
    words = ["signoff", "sim", CONFIG, "model", "--corner", corner, "--samples", "0"]
    return words + ["-j", "2", "--out", str(out)] if out else words


def view(cells):
    """Which netlist the preamp came from, from the run's own cell file."""
    head = Path(cells).read_text().splitlines()[:3]
    if any("preamp, extracted" in line for line in head):
        return "preamp extracted with its coupling capacitances, other blocks schematic"
    return "every block schematic"


def generate(corner, build):
    # The command runs from the project root with a relative folder, so the committed
    # files name no path of this machine.
    out = Path(build) / f"params_{corner}"
    shutil.rmtree(ROOT / out, ignore_errors=True)
    result = subprocess.run(command(corner, out), cwd=ROOT)
    run_folder = ROOT / out / "spec" / "model" / corner
    fitted = run_folder / "params.json"
    if not fitted.is_file():
        raise RuntimeError(f"model bench at {corner} wrote no parameters, see {run_folder}")

    params = json.loads(fitted.read_text())
    generated = {
        "generated": (f"by python3 -m model.params, from `{' '.join(command(corner))}`; "
                      f"{view(run_folder / 'cells.spice')}; do not edit by hand"),
    }
    target = PARAMS / f"{corner}.json"
    target.write_text(json.dumps({**generated, **params}, indent=2) + "\n")
    return target, result.returncode


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=CORNERS, action="append",
                        help="one corner (repeatable); all three by default")
    parser.add_argument("--build", default="build/model", help="folder for the runs")
    args = parser.parse_args(argv)

    # A missed model_gain row still leaves usable trim keys, so the file is written,
    # and the exit status reports the miss.
    PARAMS.mkdir(exist_ok=True)
    status = 0
    for corner in args.corner or CORNERS:
        build = Path(args.build)
        if build.is_absolute():
            raise ValueError("--build takes a folder relative to the project root")
        target, code = generate(corner, build)
        print(f"wrote {target}")
        if code != 0:
            print(f"model params: signoff sim exited with {code} at {corner}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, OSError, ValueError) as error:
        print(f"model params: {error}", file=sys.stderr)
        sys.exit(1)
