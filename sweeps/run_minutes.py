#!/usr/bin/env python3
"""Run-minutes by bench over signoff out folders (build/signoff/NAME, or a signoff sim --out folder)."""

import argparse
import subprocess
import sys
from collections import defaultdict
from pathlib import Path


class Unreadable(Exception):
    pass


def birth_times(paths):
    """Creation time of each file, or None where the file system keeps none."""
    done = subprocess.run(["stat", "--format=%.9W", "--", *map(str, paths)], capture_output=True, text=True)
    if done.returncode != 0:
        raise Unreadable(done.stderr.strip() or f"stat failed on {paths[0].parent}")
    times = [float(word) for word in done.stdout.split()]
    if len(times) != len(paths):
        raise Unreadable(f"stat gave {len(times)} times for {len(paths)} files in {paths[0].parent}")
    return [time if time > 0 else None for time in times]


def tool_seconds(run, finished):
    """Seconds that the tools of one run folder took, and whether a wait for a core may be in them.

    signoff writes NAME.log.cmd, waits for a free core, then creates NAME.log, and the tool
    writes the log until it ends. So a log's creation is the tool's start and its last change
    the end. Where the creation time is missing, or lies outside that span (a copied folder),
    the start falls back to the .cmd file, which may include the wait.
    """
    commands = sorted(run.glob("*.log.cmd"))
    logs = [command.with_name(command.name[:-len(".cmd")]) for command in commands]
    if not commands:
        raise Unreadable(f"{run} holds no tool log (NAME.log with NAME.log.cmd)")
    if missing := [log.name for log in logs if not log.is_file()]:
        raise Unreadable(f"{run} has {', '.join(missing)}.cmd but no {', '.join(missing)}")
    total, waited = 0.0, False
    for command, log, born in zip(commands, logs, birth_times(logs)):
        asked, end = command.stat().st_mtime, log.stat().st_mtime
        if end < asked:
            raise Unreadable(f"{log} was last written before {command.name}")
        if end > finished:
            raise Unreadable(f"{log} was written after spec/values.csv, so the run was still going")
        if born is not None and asked - 1 <= born <= end:
            start = max(born, asked)
        else:
            start, waited = asked, True
        total += end - start
    return total, waited


def runs(folder, label=None):
    """(bench, run folder, end of the signoff run) of every run in an out folder and in its faults' runs."""
    if not folder.is_dir():
        raise Unreadable(f"{folder} is not a folder")
    found = []
    spec = folder / "spec"
    benches = sorted(path for path in spec.iterdir() if path.is_dir()) if spec.is_dir() else []
    # signoff writes values.csv once every run has ended, and a fault's run only report.json
    ended = spec / "values.csv"
    if not ended.is_file():
        ended = folder / "report.json"
    if benches and not ended.is_file():
        raise Unreadable(f"{spec} has no values.csv and {folder} no report.json, "
                         "so its runs are still going or were cut off")
    for bench in benches:
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            found.append((label or bench.name, run, ended.stat().st_mtime))
    for fault in sorted((folder / "faults").glob("*/run")):
        if fault.is_dir():
            found += runs(fault, "faults")
    if not found and label is None:
        raise Unreadable(f"{folder} holds no run (spec/BENCH/RUN/)")
    return found


def tally(folders):
    """{bench: [runs, seconds]} and the number of runs timed from the .cmd file."""
    benches, waited = defaultdict(lambda: [0, 0.0]), 0
    for folder in folders:
        for bench, run, finished in runs(Path(folder)):
            seconds, fallback = tool_seconds(run, finished)
            benches[bench][0] += 1
            benches[bench][1] += seconds
            waited += fallback
    return dict(benches), waited


def table(benches):
    total = sum(seconds for _, seconds in benches.values())
    order = sorted(benches.items(), key=lambda item: (-item[1][1], item[0]))
    lines = [f"{'bench':<20} {'runs':>5} {'minutes':>9} {'share':>7}"]
    for bench, (count, seconds) in order:
        share = 100 * seconds / total if total else 0.0
        lines.append(f"{bench:<20} {count:>5} {seconds / 60:>9.1f} {share:>6.1f}%")
    lines.append(f"{'sum':<20} {sum(count for count, _ in benches.values()):>5} {total / 60:>9.1f} {100.0 if total else 0.0:>6.1f}%")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", metavar="FOLDER")
    args = parser.parse_args(argv)
    try:
        benches, waited = tally(args.folders)
    except (Unreadable, OSError) as error:
        print(f"run_minutes: error: {error}", file=sys.stderr)
        return 1
    print(table(benches))
    if waited:
        print(f"note: {waited} tool runs are timed from their .cmd file, so a wait for a core may be in them")
    return 0


if __name__ == "__main__":
    sys.exit(main())
