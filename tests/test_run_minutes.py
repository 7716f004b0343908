"""sweeps/run_minutes.py on out folders that the test lays out with known times."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "sweeps" / "run_minutes.py"
sys.path.insert(0, str(ROOT / "sweeps"))

import run_minutes  # noqa: E402

START = 1.7e9


def stamp(path, seconds):
    os.utime(path, (START + seconds, START + seconds))


def write_tool(run, name, start, end):
    """A tool run from start to end seconds. Its log is created now, after both, as in a copy."""
    run.mkdir(parents=True, exist_ok=True)
    command, log = run / f"{name}.log.cmd", run / f"{name}.log"
    command.write_text(f"cd {run} && tool\n")
    log.write_text("done\n")
    stamp(command, start)
    stamp(log, end)


def finish(folder, at=10000):
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    stamp(folder / "spec" / "values.csv", at)


def lay_out(folder, calibrate, record):
    """calibrate: seconds of each run; record: seconds of the deck, the fit takes 30 s more."""
    for index, seconds in enumerate(calibrate):
        write_tool(folder / "spec" / "calibrate" / f"tt_sample_{index + 1}", "run", 100, 100 + seconds)
    write_tool(folder / "spec" / "record" / "tt", "run", 0, record)
    write_tool(folder / "spec" / "record" / "tt", "post", record + 5, record + 35)
    finish(folder)


def rows(text):
    return [line.split() for line in text.strip().splitlines()]


@pytest.mark.parametrize("calibrate, record, first", [([120, 60], 300, "record"), ([600, 480], 300, "calibrate")])
def test_known_minutes_largest_first(tmp_path, calibrate, record, first):
    lay_out(tmp_path, calibrate, record)
    benches, waited = run_minutes.tally([tmp_path])
    assert benches["calibrate"] == [2, pytest.approx(sum(calibrate))]
    assert benches["record"] == [1, pytest.approx(record + 30)]
    # each log here was created after its last change, so every start falls back to the .cmd file
    assert waited == 3

    lines = rows(run_minutes.table(benches))
    assert lines[1][0] == first
    total = sum(calibrate) + record + 30
    assert lines[-1] == ["sum", "3", f"{total / 60:.1f}", "100.0%"]
    share = {line[0]: float(line[3].rstrip("%")) for line in lines[1:-1]}
    assert share["calibrate"] == pytest.approx(100 * sum(calibrate) / total, abs=0.05)


def test_folders_add_up_and_faults_count_apart(tmp_path):
    lay_out(tmp_path / "main", [60], 120)
    # a fault's run leaves report.json and no values.csv
    fault = tmp_path / "main" / "faults" / "wide_gain_resistor" / "run"
    write_tool(fault / "spec" / "ac" / "tt", "run", 0, 42)
    (fault / "report.json").write_text("{}\n")
    stamp(fault / "report.json", 10000)
    write_tool(tmp_path / "preamp" / "spec" / "preamp_noise" / "tt", "run", 0, 26)
    finish(tmp_path / "preamp")
    benches, _ = run_minutes.tally([tmp_path / "main", tmp_path / "preamp"])
    assert benches == {"calibrate": [1, 60.0], "record": [1, 150.0], "faults": [1, 42.0], "preamp_noise": [1, 26.0]}


def test_command_prints_the_table(tmp_path):
    lay_out(tmp_path, [120, 60], 300)
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert rows(done.stdout)[1] == ["record", "1", "5.5", "64.7%"]
    assert "3 tool runs are timed from their .cmd file" in done.stdout


def broken_log(folder):
    (folder / "spec" / "calibrate" / "tt" / "run.log").unlink()


def broken_order(folder):
    stamp(folder / "spec" / "calibrate" / "tt" / "run.log", 50)


def broken_logs(folder):
    for path in (folder / "spec" / "calibrate" / "tt").iterdir():
        path.unlink()


def unfinished(folder):
    (folder / "spec" / "values.csv").unlink()


def still_going(folder):
    stamp(folder / "spec" / "calibrate" / "tt" / "run.log", 20000)


@pytest.mark.parametrize("spoil", [broken_log, broken_order, broken_logs, unfinished, still_going])
def test_a_run_without_a_readable_time_fails(tmp_path, spoil):
    write_tool(tmp_path / "spec" / "calibrate" / "tt", "run", 100, 200)
    finish(tmp_path)
    spoil(tmp_path)
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 1
    assert "run_minutes: error:" in done.stderr
    assert done.stdout == ""


@pytest.mark.parametrize("make", [lambda path: path / "absent", lambda path: path])
def test_missing_or_empty_folder_fails(tmp_path, make):
    (tmp_path / "spec").mkdir()
    done = subprocess.run([sys.executable, str(SCRIPT), str(make(tmp_path))], capture_output=True, text=True)
    assert done.returncode == 1
    assert "run_minutes: error:" in done.stderr


def test_no_folder_given_fails():
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True)
    assert done.returncode != 0
