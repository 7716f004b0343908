"""Checks of the logic benches' own code, and the benches on a small copy of the project."""

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tb")]

from cal_sar_checks import expected_changes, first_difference, residue_in_bounds, settled, trial_codes  # noqa: E402
from model.calibration import Trim  # noqa: E402
from run import BenchError, parse_reset, parse_results  # noqa: E402

TRIM = Trim(step_v=8e-3)
FAULT = ROOT / "tests" / "faults" / "release_tap_one_bit_short.patch"

# rising edges at multiples of 10, falling edges halfway
CLOCK = sorted([(10 * k, 1) for k in range(21)] + [(10 * k + 5, 0) for k in range(20)])

# out 17.3 mV above vmid at code 31.5, as in the example of the cal_sar notes
OFFSET = 13.3e-3
TRIALS = [32, 48, 40, 36, 34, 35]
DECIDE = 0.5


# search and residue

def test_trial_codes_follow_the_example():
    assert trial_codes(TRIM, OFFSET) == (TRIALS, 34)


def test_trial_codes_of_a_negative_offset():
    trials, code = trial_codes(TRIM, -OFFSET)
    assert trials == [32, 16, 24, 28, 30, 31]
    assert code == 30


def test_residue_bounds():
    # -2.7 mV at 34, +5.3 mV at 33, -10.7 mV at 35
    assert residue_in_bounds(TRIM, 34, OFFSET)
    assert not residue_in_bounds(TRIM, 33, OFFSET)
    assert not residue_in_bounds(TRIM, 35, OFFSET)
    assert residue_in_bounds(TRIM, 30, -OFFSET)
    assert not residue_in_bounds(TRIM, 31, -OFFSET)
    assert not residue_in_bounds(TRIM, 29, -OFFSET)


def test_residue_at_the_range_ends():
    assert residue_in_bounds(TRIM, 0, -0.3)
    assert residue_in_bounds(TRIM, 63, 0.3)
    assert not residue_in_bounds(TRIM, 0, 0.3)
    assert not residue_in_bounds(TRIM, 63, -0.3)
    assert not residue_in_bounds(TRIM, 0, -0.2)


# timing table

def test_changes_of_en_after_a_rising_edge():
    changes = expected_changes(CLOCK, 1, 150, TRIALS, 34, DECIDE)
    assert changes == {
        "cmp_en": [(10, 1), (40, 0)],
        "trim": [(10, 16), (10.5, 48), (15, 56), (15.5, 40), (20, 36), (25, 34), (30, 33), (30.5, 35),
                 (35.5, 34), (150, 32)],
        "rstb": [(40, 1), (150, 0)],
        "done": [(90, 1), (150, 0)],
    }


def test_changes_of_en_after_a_falling_edge():
    changes = expected_changes(CLOCK, 6, 150, TRIALS, 34, DECIDE)
    assert changes["cmp_en"] == [(15, 1), (45, 0)]
    assert changes["rstb"] == [(45, 1), (150, 0)]
    assert changes["done"] == [(95, 1), (150, 0)]


def test_changes_of_en_low_during_the_release():
    changes = expected_changes(CLOCK, 1, 80, TRIALS, 34, DECIDE)
    assert changes["rstb"] == [(40, 1), (80, 0)]
    assert changes["done"] == []
    assert changes["trim"][-1] == (80, 32)


def test_changes_of_a_short_pulse():
    changes = expected_changes(CLOCK, 1, 8, TRIALS, 34, DECIDE)
    assert all(not entries for entries in changes.values())


def test_settled_keeps_the_last_value_of_a_time_step():
    assert settled([(1, 16), (1, 48), (2, 48), (3, 40), (3, 48)]) == [(1, 48)]
    assert settled([(1, 48), (1, 16), (2, 40)]) == [(1, 16), (2, 40)]
    assert settled([]) == []


def test_first_difference_in_both_orders():
    assert first_difference([(1, 2)], [(1, 2)]) is None
    assert first_difference([(1, 2)], [(1, 3)]) == ((1, 2), (1, 3))
    assert first_difference([(1, 3)], [(1, 2)]) == ((1, 3), (1, 2))
    assert first_difference([], [(1, 2)]) == (None, (1, 2))
    assert first_difference([(1, 2)], []) == ((1, 2), None)


# parsing of the benches' output

RESET_LOG = """unknown output at 20.050 us (periodic): rstb 0 cmp_en 0 trim 100000 done x
reset_samples = 7600
reset_checks = 6
reset_failures = 0
unknown_outputs = 1
"""


def test_reset_log_is_read():
    figures, lines = parse_reset(RESET_LOG)
    assert figures == {"reset_samples": 7600, "reset_checks": 6, "reset_failures": 0, "unknown_outputs": 1}
    assert lines == ["reset: unknown output at 20.050 us (periodic): rstb 0 cmp_en 0 trim 100000 done x"]


@pytest.mark.parametrize("log", [
    RESET_LOG.replace("unknown_outputs = 1", ""),
    RESET_LOG.replace("unknown_outputs = 1", "unknown_outputs = x"),
    RESET_LOG.replace("reset_samples = 7600", "reset_samples = 0"),
    "",
])
def test_reset_log_missing_or_garbled(log):
    with pytest.raises(BenchError):
        parse_reset(log)


def result_line(corner, checks=10, failures=()):
    return json.dumps({"corner": corner, "checks": checks, "failures": list(failures)})


def test_results_are_read():
    text = "\n".join([result_line("tt"), result_line("fast_hot", 12, ["fast_hot case 3: trim"])])
    assert parse_results(text, ["tt", "fast_hot"]) == {"tt": (10, []), "fast_hot": (12, ["fast_hot case 3: trim"])}


@pytest.mark.parametrize("text", [
    result_line("tt"),
    result_line("tt") + "\n" + result_line("tt") + "\n" + result_line("fast_hot"),
    result_line("tt") + "\n" + result_line("fast_hot", checks=0),
    result_line("tt") + "\n" + '{"corner": "fast_hot", "checks": 10',
    result_line("tt") + "\n" + '{"corner": "fast_hot", "checks": 10, "failures": 3}',
    "",
])
def test_results_missing_or_garbled(text):
    with pytest.raises(BenchError):
        parse_results(text, ["tt", "fast_hot"])


# the benches on a copy

def project_copy(folder, params=True):
    for part in ("tb", "model"):
        shutil.copytree(ROOT / part, folder / part, ignore=shutil.ignore_patterns("__pycache__", "params"))
    (folder / "rtl").mkdir()
    shutil.copy(ROOT / "rtl" / "cal_sar.sv", folder / "rtl")
    if params:
        (folder / "model" / "params").mkdir()
        for corner, offset, clear in (("tt", 0.0, 3.0), ("slow_cold", 2e-3, 7.5), ("fast_hot", -3e-3, 1.2)):
            (folder / "model" / "params" / f"{corner}.json").write_text(json.dumps(
                {"trim_step_v": 8e-3, "dac_center_code": 31.5, "comparator_offset_v": offset, "cmp_clear_ns": clear}))
    return folder


def run_bench(folder):
    done = subprocess.run([sys.executable, "tb/run.py"], cwd=folder, capture_output=True, text=True,
                          timeout=600, env=dict(os.environ, SIGNOFF_DIR=str(folder / "run")))
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line and "FAIL" not in line)
    return done, {name: int(value) for name, value in figures.items()}


def test_clean_rtl_passes(tmp_path):
    done, figures = run_bench(project_copy(tmp_path))
    assert done.returncode == 0, done.stdout + done.stderr
    assert figures["failures"] == 0 and figures["unknown_outputs"] == 0
    assert figures["checks"] > 900


def test_fault_is_caught(tmp_path):
    folder = project_copy(tmp_path)
    patched = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=folder, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    done, figures = run_bench(folder)
    assert done.returncode == 0, done.stdout + done.stderr
    assert figures["failures"] > 0
    assert figures["unknown_outputs"] == 0


def test_missing_params_fail(tmp_path):
    done, figures = run_bench(project_copy(tmp_path, params=False))
    assert done.returncode != 0
    assert "failures" not in figures


def test_missing_clear_delay_fails(tmp_path):
    folder = project_copy(tmp_path)
    path = folder / "model" / "params" / "slow_cold.json"
    params = json.loads(path.read_text())
    del params["cmp_clear_ns"]
    path.write_text(json.dumps(params))
    done, figures = run_bench(folder)
    assert done.returncode != 0
    assert "failures" not in figures
