"""Build cal_sar in Icarus and run the cocotb bench on it."""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tb")]

from cocotb_tools.runner import get_runner  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, required=True, help="run folder")
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl" / "cal_sar.sv")
    args = parser.parse_args()
    out = args.out.resolve()

    # Under pytest the runner exits 1 on any failed test and names its results after the
    # pytest test, so we drop the variable that tells it so and judge the results ourselves.
    os.environ.pop("PYTEST_CURRENT_TEST", None)

    runner = get_runner("icarus")
    runner.build(sources=[args.rtl.resolve()], hdl_toplevel="cal_sar", build_dir=out / "sim",
                 timescale=("1ns", "1ps"), always=True, log_file=out / "build.log")
    runner.test(test_module="cal_sar_bench", hdl_toplevel="cal_sar", build_dir=out / "sim",
                test_dir=out, results_xml=str(out / "results.xml"), seed=1, log_file=out / "sim.log")


if __name__ == "__main__":
    main()
