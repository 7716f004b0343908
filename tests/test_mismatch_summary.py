"""sweeps/mismatch_summary.py on calibrate logs that the test writes."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "sweeps" / "mismatch_summary.py"
sys.path.insert(0, str(ROOT / "sweeps"))

import mismatch_summary  # noqa: E402


def write_run(folder, corner, number, after, residue, cal_time=95.0, switch=150.0, text=None):
    run = folder / "spec" / "calibrate" / f"{corner}_sample_{number}"
    run.mkdir(parents=True)
    body = text if text is not None else (
        f"mean_after_mv       =  {after} from= 1e-4 to= 3e-4\n"
        f"mean_after_mv = {after:.10e}\n"
        f"search_residue_mv = {residue:.10e}\n"
        f"cal_time_us = {cal_time:.10e}\n"
        f"switch_mohm = {switch:.10e}\n")
    (run / "run.log").write_text(body)


def test_known_statistics(tmp_path):
    for number, (after, residue) in enumerate([(10.0, 1.0), (-20.0, -3.0), (4.0, 2.0)], 1):
        write_run(tmp_path, "fast_hot", number, after, residue, switch=100.0 + number)
    row = mismatch_summary.summarize("fast_hot", mismatch_summary.collect(tmp_path)["fast_hot"], 3.0)
    assert row["mean_mv"] == pytest.approx(-2.0)
    assert row["sigma_mv"] == pytest.approx(math.sqrt((144 + 324 + 36) / 2))
    assert row["worst_mv"] == pytest.approx(-20.0)
    assert row["search_mean_mv"] == pytest.approx(0.0)
    assert row["release_mean_mv"] == pytest.approx(-2.0)
    assert row["bound_mv"] == pytest.approx(2.0 + 3 * math.hypot(row["sigma_mv"], 3.0))
    assert row["over_limit"] == 0
    assert row["switch_mohm"] == pytest.approx(101.0)


@pytest.mark.parametrize("order", [(60.0, -55.0), (-55.0, 60.0)])
def test_worst_by_magnitude_in_both_orders(tmp_path, order):
    for number, after in enumerate(order, 1):
        write_run(tmp_path, "tt", number, after, 0.0)
    row = mismatch_summary.summarize("tt", mismatch_summary.collect(tmp_path)["tt"], 0.0)
    assert row["worst_mv"] == pytest.approx(60.0)
    assert row["over_limit"] == 2


def test_missing_figure_fails(tmp_path):
    write_run(tmp_path, "tt", 1, 1.0, 0.5)
    write_run(tmp_path, "tt", 2, 1.0, 0.5, text="mean_after_mv = 1.0\ncal_time_us = 95\nswitch_mohm = 120\n")
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "search_residue_mv" in done.stderr


def test_garbled_value_fails(tmp_path):
    write_run(tmp_path, "tt", 1, 1.0, 0.5)
    write_run(tmp_path, "tt", 2, 1.0, 0.5, text="mean_after_mv = 1.0\nsearch_residue_mv = nan\n"
                                                 "cal_time_us = 95\nswitch_mohm = 120\n")
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0


def test_sample_without_log_fails(tmp_path):
    write_run(tmp_path, "tt", 1, 1.0, 0.5)
    (tmp_path / "spec" / "calibrate" / "tt_sample_2").mkdir()
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "did not run" in done.stderr


def test_one_sample_has_no_spread(tmp_path):
    write_run(tmp_path, "tt", 1, 1.0, 0.5)
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0


def test_table_line(tmp_path):
    for number, after in enumerate([30.0, 40.0], 1):
        write_run(tmp_path, "slow_cold", number, after, 1.0)
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    line = [row for row in done.stdout.splitlines() if row.startswith("| slow_cold")][0]
    assert "+35.00 mV" in line
    assert "over 50 mV" in line


def test_device_noise_at_the_reference_resistance():
    # the preamp note's totals at the resistances where it evaluated them
    assert mismatch_summary.device_noise_mv("tt", 32.0) == pytest.approx(6.46, abs=0.01)
    assert mismatch_summary.device_noise_mv("slow_cold", 146.0) == pytest.approx(4.52, abs=0.01)
    assert mismatch_summary.device_noise_mv("fast_hot", 24.0) == pytest.approx(7.41, abs=0.01)


def test_device_noise_ota_term_falls_as_fourth_root():
    # sixteen times the resistance halves the OTA term and leaves kT/C2
    expected = math.hypot(2.74, 5.85 / 2)
    assert mismatch_summary.device_noise_mv("tt", 16 * 32.0) == pytest.approx(expected, rel=1e-9)
