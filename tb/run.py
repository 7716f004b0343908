"""Logic benches of cal_sar: the cocotb bench around the model, and the Icarus reset test."""

import json
import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path
from xml.etree.ElementTree import ParseError

from cocotb_tools.check_results import get_results

ROOT = Path(__file__).resolve().parents[1]
TB = ROOT / "tb"
RTL = ROOT / "rtl" / "cal_sar.sv"
PARAMS = ROOT / "model" / "params"
CORNERS = ("tt", "slow_cold", "fast_hot")

# a hung simulator is stopped after these many seconds
COCOTB_TIMEOUT = 300
RESET_TIMEOUT = 60

RESET_FIGURES = ("reset_samples", "reset_checks", "reset_failures", "unknown_outputs")


class BenchError(Exception):
    pass


def run(command, folder, log_name, timeout, env=None):
    """Run a command in its own process group, so a time-out can stop the simulator under it too."""
    log_path = folder / log_name
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, env=env, start_new_session=True)
        try:
            process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise BenchError(f"{command[0]} timed out after {timeout} s, see {log_path}")
    if process.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command[:2]))} exited with {process.returncode}, see {log_path}")
    return log_path.read_text()


def need(tool):
    if shutil.which(tool) is None:
        raise BenchError(f"{tool} is not on PATH")


def fresh(folder):
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return folder


def reset_test(folder):
    """Icarus reset test. Returns its figures and its failure lines."""
    need("iverilog")
    need("vvp")

    # default timescale for the RTL, which has none of its own
    (folder / "cmds.f").write_text("+timescale+1ns/1ps\n")
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-f", "cmds.f", "-o", "reset.vvp", "-s", "cal_sar_reset_tb",
         str(RTL), str(TB / "cal_sar_reset_tb.sv")], folder, "build.log", RESET_TIMEOUT)
    text = run(["vvp", "-n", "reset.vvp"], folder, "sim.log", RESET_TIMEOUT)

    return parse_reset(text)


def parse_reset(text):
    """Figures and failure lines of the reset test's log."""
    figures = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\d+)$", text):
        figures[name] = int(value)
    missing = [name for name in RESET_FIGURES if name not in figures]
    if missing:
        raise BenchError(f"the reset test printed no {', '.join(missing)}")
    if figures["reset_samples"] == 0 or figures["reset_checks"] == 0:
        raise BenchError("the reset test took no sample or made no check")
    lines = re.findall(r"(?m)^(unknown output at .*|reset check failed .*)$", text)
    return figures, [f"reset: {line}" for line in lines]


def cocotb_bench(folder, corners):
    """cocotb bench at the corners whose parameters exist. Returns checks and failure lines."""
    need("iverilog")
    need("vvp")
    results = folder / "results.jsonl"
    env = dict(os.environ, LOGIC_CORNERS=",".join(corners), LOGIC_PARAMS=str(PARAMS),
               LOGIC_RESULTS=str(results))
    run([sys.executable, str(TB / "cocotb_sim.py"), "--out", str(folder), "--rtl", str(RTL)],
        folder, "run.log", COCOTB_TIMEOUT, env)

    if not results.is_file():
        raise BenchError(f"the cocotb bench wrote no results, see {folder / 'sim.log'}")
    reports = parse_results(results.read_text(), corners)

    # a test that failed without a failed check has crashed
    try:
        tests, failed = get_results(folder / "results.xml")
    except (RuntimeError, ParseError) as error:
        raise BenchError(f"cocotb left no readable results.xml: {error}")
    failing_corners = sum(1 for _, failures in reports.values() if failures)
    if tests != len(corners) or failed != failing_corners:
        raise BenchError(f"cocotb ran {tests} tests with {failed} failed for {len(corners)} corners "
                         f"of which {failing_corners} failed checks, see {folder / 'sim.log'}")

    checks = sum(checks for checks, _ in reports.values())
    failures = [line for corner in corners for line in reports[corner][1]]
    return checks, failures


def parse_results(text, corners):
    """Checks and failure lines by corner from the bench's result lines."""
    reports = {}
    for line in text.splitlines():
        try:
            report = json.loads(line)
            corner, checks, failures = report["corner"], int(report["checks"]), report["failures"]
        except (ValueError, KeyError, TypeError) as error:
            raise BenchError(f"unreadable result line {line!r}: {error}")
        if corner in reports or not isinstance(failures, list):
            raise BenchError(f"result line {line!r} repeats a corner or holds no failure list")
        reports[corner] = (checks, failures)
    unfinished = [corner for corner in corners if corner not in reports]
    if unfinished:
        raise BenchError(f"the cocotb bench did not finish at {', '.join(unfinished)}")
    if any(reports[corner][0] == 0 for corner in corners):
        raise BenchError("a corner of the cocotb bench made no check")
    return reports


def main():
    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    errors = []
    lines = []
    checks = 0
    failures = 0
    unknown_outputs = None

    # model parameters
    corners = [corner for corner in CORNERS if (PARAMS / f"{corner}.json").is_file()]
    for corner in CORNERS:
        if corner not in corners:
            errors.append(f"no model parameters at {corner} ({PARAMS / (corner + '.json')})")

    try:
        figures, reset_lines = reset_test(fresh(out / "reset"))
        checks += figures["reset_checks"]
        failures += figures["reset_failures"]
        unknown_outputs = figures["unknown_outputs"]
        lines += reset_lines
    except BenchError as error:
        errors.append(f"reset test: {error}")

    if corners:
        try:
            bench_checks, bench_failures = cocotb_bench(fresh(out / "cocotb"), corners)
            checks += bench_checks
            failures += len(bench_failures)
            lines += bench_failures
        except BenchError as error:
            errors.append(f"cocotb bench: {error}")

    for line in lines:
        print(f"FAIL {line}")
    if errors:
        for line in errors:
            print(f"error: {line}", file=sys.stderr)
        return 1

    print(f"checks = {checks}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
