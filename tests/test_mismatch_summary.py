"""sweeps/mismatch_summary.py on calibrate and leakage logs that the test writes."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "sweeps" / "mismatch_summary.py"
sys.path.insert(0, str(ROOT / "sweeps"))

import mismatch_summary  # noqa: E402


def seed_of(number, seed=7):
    return (seed % 100000) * 10000 + number + 1


def before_of(number):
    return -10.0 - number


def write_run(folder, corner, number, after, residue, cal_time=95.0, switch=150.0, text=None, seed=None):
    run = folder / "spec" / "calibrate" / f"{corner}_sample_{number}"
    run.mkdir(parents=True)
    body = text if text is not None else (
        f"before_mv           =  {before_of(number):e}\n"
        f"mean_after_mv       =  {after} from= 1e-4 to= 3e-4\n"
        f"mean_after_mv = {after:.10e}\n"
        f"search_residue_mv = {residue:.10e}\n"
        f"cal_time_us = {cal_time:.10e}\n"
        f"switch_mohm = {switch:.10e}\n")
    (run / "run.log").write_text(body)
    (run / "run.sp").write_text(f"* run at tt\n.option seed={seed or seed_of(number)} \n.temp 27\n")


def write_drift(folder, corner, number, drift, text=None, seed=None, reset=None):
    run = folder / "spec" / "leakage" / f"{corner}_sample_{number}"
    run.mkdir(parents=True)
    reset = before_of(number) + 0.14 if reset is None else reset
    body = text if text is not None else (
        "point: recording, gmin 1E-22: out -14.6 mV\n"
        f"reset_out_mv = {reset:.10e}\n"
        f"drift_signed = {drift:.10e}\n"
        f"drift_mv = {abs(drift):.10e}\n")
    (run / "run.log").write_text(body)
    (run / "run.sp").write_text(f"* run at tt\n.option seed={seed or seed_of(number)} \n.temp 27\n")


def run_script(calibrate, leakage):
    return subprocess.run([sys.executable, str(SCRIPT), str(calibrate), "--leakage", str(leakage)],
                          capture_output=True, text=True)


def rows_of(calibrate, leakage):
    settled = mismatch_summary.settle(mismatch_summary.collect([calibrate], "calibrate"),
                                      mismatch_summary.collect([leakage], "leakage"))
    return {corner: list(samples.values()) for corner, samples in settled.items()}


def test_known_statistics(tmp_path):
    calibrate, leakage = tmp_path / "calibrate", tmp_path / "leakage"
    for number, (after, residue, drift) in enumerate([(10.0, 1.0, 2.0), (-20.0, -3.0, -4.0), (4.0, 2.0, 5.0)], 1):
        write_run(calibrate, "fast_hot", number, after, residue, switch=100.0 + number)
        write_drift(leakage, "fast_hot", number, drift)
    row = mismatch_summary.summarize("fast_hot", rows_of(calibrate, leakage)["fast_hot"], 3.0)
    assert row["mean_mv"] == pytest.approx(-2.0)
    assert row["sigma_mv"] == pytest.approx(math.sqrt((144 + 324 + 36) / 2))
    assert row["worst_mv"] == pytest.approx(-20.0)
    assert row["search_mean_mv"] == pytest.approx(0.0)
    assert row["release_mean_mv"] == pytest.approx(-2.0)
    assert row["bound_mv"] == pytest.approx(2.0 + 3 * math.hypot(row["sigma_mv"], 3.0))
    assert row["over_limit"] == 0
    assert row["switch_mohm"] == pytest.approx(101.0)

    # settled: 12, -24 and 9 mV
    settled = row["settled"]
    assert settled["mean_mv"] == pytest.approx(-1.0)
    assert settled["sigma_mv"] == pytest.approx(math.sqrt((169 + 529 + 100) / 2))
    assert settled["worst_mv"] == pytest.approx(-24.0)
    assert settled["bound_mv"] == pytest.approx(1.0 + 3 * math.hypot(settled["sigma_mv"], 3.0))
    assert settled["drift_mean_mv"] == pytest.approx(1.0)
    assert settled["drift_worst_mv"] == pytest.approx(5.0)


@pytest.mark.parametrize("order", [(60.0, -55.0), (-55.0, 60.0)])
def test_worst_by_magnitude_in_both_orders(tmp_path, order):
    calibrate, leakage = tmp_path / "calibrate", tmp_path / "leakage"
    for number, after in enumerate(order, 1):
        write_run(calibrate, "tt", number, after, 0.0)
        write_drift(leakage, "tt", number, 0.0)
    row = mismatch_summary.summarize("tt", rows_of(calibrate, leakage)["tt"], 0.0)
    assert row["worst_mv"] == pytest.approx(60.0)
    assert row["over_limit"] == 2


@pytest.mark.parametrize("drifts", [(3.0, -7.0), (-7.0, 3.0)])
def test_settled_worst_by_magnitude_in_both_orders(tmp_path, drifts):
    # the transient errors tie, so the settled worst is set by the drift alone
    calibrate, leakage = tmp_path / "calibrate", tmp_path / "leakage"
    for number, drift in enumerate(drifts, 1):
        write_run(calibrate, "tt", number, 45.0, 0.0)
        write_drift(leakage, "tt", number, drift)
    settled = mismatch_summary.summarize("tt", rows_of(calibrate, leakage)["tt"], 0.0)["settled"]
    assert settled["worst_mv"] == pytest.approx(48.0)
    assert settled["drift_worst_mv"] == pytest.approx(-7.0)
    assert settled["over_limit"] == 0


def test_drift_goes_to_its_own_sample(tmp_path):
    calibrate, leakage = tmp_path / "calibrate", tmp_path / "leakage"
    for number, after in ((1, 10.0), (2, -30.0)):
        write_run(calibrate, "tt", number, after, 0.0)
    write_drift(leakage, "tt", 2, -25.0)
    write_drift(leakage, "tt", 1, 1.0)
    samples = rows_of(calibrate, leakage)["tt"]
    assert [sample["settled_mv"] for sample in samples] == pytest.approx([11.0, -55.0])
    settled = mismatch_summary.summarize("tt", samples, 0.0)["settled"]
    assert settled["over_limit"] == 1
    assert settled["worst_mv"] == pytest.approx(-55.0)


def test_missing_figure_fails(tmp_path):
    write_run(tmp_path, "tt", 1, 1.0, 0.5)
    write_run(tmp_path, "tt", 2, 1.0, 0.5, text="before_mv = -12.0\nmean_after_mv = 1.0\ncal_time_us = 95\n"
                                                 "switch_mohm = 120\n")
    for number in (1, 2):
        write_drift(tmp_path, "tt", number, 0.1)
    done = run_script(tmp_path, tmp_path)
    assert done.returncode != 0
    assert "search_residue_mv" in done.stderr


def test_garbled_value_fails(tmp_path):
    write_run(tmp_path, "tt", 1, 1.0, 0.5)
    write_run(tmp_path, "tt", 2, 1.0, 0.5, text="before_mv = -12.0\nmean_after_mv = 1.0\nsearch_residue_mv = nan\n"
                                                 "cal_time_us = 95\nswitch_mohm = 120\n")
    for number in (1, 2):
        write_drift(tmp_path, "tt", number, 0.1)
    done = run_script(tmp_path, tmp_path)
    assert done.returncode != 0


@pytest.mark.parametrize("text", ["drift_signed = 1.0 mV\n", "drift_signed = inf\n", "drift_mv = 1.0\n", ""])
def test_garbled_or_missing_drift_fails(tmp_path, text):
    for number in (1, 2):
        write_run(tmp_path, "tt", number, 1.0, 0.5)
    write_drift(tmp_path, "tt", 1, 0.1)
    write_drift(tmp_path, "tt", 2, 0.1, text=text)
    done = run_script(tmp_path, tmp_path)
    assert done.returncode != 0
    assert "tt_sample_2" in done.stderr


@pytest.mark.parametrize("only", ["calibrate", "leakage"])
def test_sample_in_one_folder_only_fails(tmp_path, only):
    calibrate, leakage = tmp_path / "calibrate", tmp_path / "leakage"
    for number in (1, 2):
        write_run(calibrate, "tt", number, 1.0, 0.5)
        write_drift(leakage, "tt", number, 0.1)
    if only == "calibrate":
        write_run(calibrate, "tt", 3, 1.0, 0.5)
    else:
        write_drift(leakage, "tt", 3, 0.1)
    done = run_script(calibrate, leakage)
    assert done.returncode != 0
    assert f"tt sample 3 is in the {only} runs only" in done.stderr


def test_corner_in_one_folder_only_fails(tmp_path):
    calibrate, leakage = tmp_path / "calibrate", tmp_path / "leakage"
    for number in (1, 2):
        write_run(calibrate, "tt", number, 1.0, 0.5)
        write_drift(leakage, "tt", number, 0.1)
        write_drift(leakage, "fast_hot", number, 0.1)
    done = run_script(calibrate, leakage)
    assert done.returncode != 0
    assert "fast_hot sample 1 is in the leakage runs only" in done.stderr


def test_other_seed_fails(tmp_path):
    calibrate, leakage = tmp_path / "calibrate", tmp_path / "leakage"
    for number in (1, 2):
        write_run(calibrate, "tt", number, 1.0, 0.5)
        write_drift(leakage, "tt", number, 0.1, seed=seed_of(number, seed=8))
    done = run_script(calibrate, leakage)
    assert done.returncode != 0
    assert "seed" in done.stderr


@pytest.mark.parametrize("gap", [0.6, -0.6])
def test_other_draw_fails(tmp_path, gap):
    calibrate, leakage = tmp_path / "calibrate", tmp_path / "leakage"
    for number in (1, 2):
        write_run(calibrate, "tt", number, 1.0, 0.5)
    write_drift(leakage, "tt", 1, 0.1)
    write_drift(leakage, "tt", 2, 0.1, reset=before_of(2) - gap)
    done = run_script(calibrate, leakage)
    assert done.returncode != 0
    assert "tt sample 2" in done.stderr and "same devices" in done.stderr


def test_draw_within_tolerance_passes(tmp_path):
    calibrate, leakage = tmp_path / "calibrate", tmp_path / "leakage"
    for number in (1, 2):
        write_run(calibrate, "tt", number, 1.0, 0.5)
        write_drift(leakage, "tt", number, 0.1, reset=before_of(number) + 0.45)
    assert run_script(calibrate, leakage).returncode == 0


def test_deck_without_seed_fails(tmp_path):
    calibrate, leakage = tmp_path / "calibrate", tmp_path / "leakage"
    for number in (1, 2):
        write_run(calibrate, "tt", number, 1.0, 0.5)
        write_drift(leakage, "tt", number, 0.1)
    (leakage / "spec" / "leakage" / "tt_sample_2" / "run.sp").unlink()
    done = run_script(calibrate, leakage)
    assert done.returncode != 0
    assert "seed" in done.stderr


def test_leakage_folder_without_runs_fails(tmp_path):
    for number in (1, 2):
        write_run(tmp_path / "calibrate", "tt", number, 1.0, 0.5)
    (tmp_path / "leakage").mkdir()
    done = run_script(tmp_path / "calibrate", tmp_path / "leakage")
    assert done.returncode != 0
    assert "no leakage runs" in done.stderr


def test_leakage_folder_is_required(tmp_path):
    for number in (1, 2):
        write_run(tmp_path, "tt", number, 1.0, 0.5)
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0


def test_sample_in_two_folders_fails(tmp_path):
    for folder in ("first", "second"):
        for number in (1, 2):
            write_run(tmp_path / folder, "tt", number, 1.0, 0.5)
    for number in (1, 2):
        write_drift(tmp_path / "leakage", "tt", number, 0.1)
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "first"), str(tmp_path / "second"),
                           "--leakage", str(tmp_path / "leakage")], capture_output=True, text=True)
    assert done.returncode != 0
    assert "two calibrate folders" in done.stderr


def test_sample_without_log_fails(tmp_path):
    write_run(tmp_path, "tt", 1, 1.0, 0.5)
    (tmp_path / "spec" / "calibrate" / "tt_sample_2").mkdir()
    for number in (1, 2):
        write_drift(tmp_path, "tt", number, 0.1)
    done = run_script(tmp_path, tmp_path)
    assert done.returncode != 0
    assert "did not run" in done.stderr


def test_one_sample_has_no_spread(tmp_path):
    write_run(tmp_path, "tt", 1, 1.0, 0.5)
    write_drift(tmp_path, "tt", 1, 0.1)
    done = run_script(tmp_path, tmp_path)
    assert done.returncode != 0


def test_table_lines(tmp_path):
    for number, (after, drift) in enumerate([(30.0, 5.0), (40.0, 15.0)], 1):
        write_run(tmp_path, "slow_cold", number, after, 1.0)
        write_drift(tmp_path, "slow_cold", number, drift)
    done = run_script(tmp_path, tmp_path)
    assert done.returncode == 0, done.stderr
    transient, settled = [row for row in done.stdout.splitlines() if row.startswith("| slow_cold")]
    assert "+35.00 mV" in transient
    assert "over 50 mV" in transient
    assert "+45.00 mV" in settled
    assert "+10.00 / 7.07 mV" in settled
    assert "over 50 mV" in settled


def test_two_folders_of_each(tmp_path):
    # the make target's split: fast_hot in one pair of folders, tt and slow_cold in the other
    for number in (1, 2):
        write_run(tmp_path / "calibrate_fast_hot", "fast_hot", number, 5.0 * number, 0.0)
        write_drift(tmp_path / "leakage_fast_hot", "fast_hot", number, 1.0)
        for corner in ("tt", "slow_cold"):
            write_run(tmp_path / "calibrate_tt_slow_cold", corner, number, 1.0 * number, 0.0)
            write_drift(tmp_path / "leakage_tt_slow_cold", corner, number, -1.0)
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "calibrate_fast_hot"),
                           str(tmp_path / "calibrate_tt_slow_cold"), "--leakage",
                           str(tmp_path / "leakage_fast_hot"), str(tmp_path / "leakage_tt_slow_cold")],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert sum(line.startswith("| fast_hot") for line in lines) == 2
    assert sum(line.startswith("| tt") for line in lines) == 2


def test_device_noise_at_the_reference_resistance():
    # the preamp note's totals at the resistances where it evaluated them
    assert mismatch_summary.device_noise_mv("tt", 32.0) == pytest.approx(6.46, abs=0.01)
    assert mismatch_summary.device_noise_mv("slow_cold", 146.0) == pytest.approx(4.52, abs=0.01)
    assert mismatch_summary.device_noise_mv("fast_hot", 24.0) == pytest.approx(7.41, abs=0.01)


def test_device_noise_ota_term_falls_as_fourth_root():
    # sixteen times the resistance halves the OTA term and leaves kT/C2
    expected = math.hypot(2.74, 5.85 / 2)
    assert mismatch_summary.device_noise_mv("tt", 16 * 32.0) == pytest.approx(expected, rel=1e-9)
