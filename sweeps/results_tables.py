#!/usr/bin/env python3
"""Results tables of README.md and doc/datasheet.rst, written from signoff's run folders."""

import argparse
import csv
import datetime
import hashlib
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "slow_cold", "fast_hot")
COMMAND = "python3 sweeps/results_tables.py"

# what each run folder is, for the sentence above every table
RUNS = {
    "mekspikefront": "signoff run signoff/mekspikefront.toml",
    "preamp": "signoff run signoff/preamp.toml",
}

VIEWS = ("extracted core", "schematic", "model", "RTL", "routed logic", "drawn layout")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class TableError(RuntimeError):
    pass


@dataclass(frozen=True)
class Figure:
    """One line of a table.

    figure is BENCH.NAME as the bench prints it. row names the signoff row that judges
    it, whose values come from the run's values.csv; without a row the figure is read
    from each run's logs. key reads one figure of report.json itself (an area). worst is
    the direction that a worst-of pick takes: "max", "min" or "abs". low and high are in
    the unit that the bench prints, before scale. view is fixed for figures that do not
    come from a netlist, and is otherwise read from the run's own cells.spice. flag is
    (pattern, words): the words follow the value at a corner whose log matches the
    pattern.
    """

    figure: str
    title: str
    unit: str
    form: str
    worst: str
    tables: tuple
    limit: str = ""
    low: float = None
    high: float = None
    row: str = None
    key: str = None
    run: str = "mekspikefront"
    view: str = None
    corners: tuple = CORNERS
    scale: float = 1.0
    flag: tuple = None

    @property
    def bench(self):
        return self.figure.partition(".")[0]

    @property
    def name(self):
        return self.figure.partition(".")[2]


README = "readme"
ELECTRICAL = "electrical"
LOGIC = "logic"
BOTH = (README, ELECTRICAL)

FIGURES = [
    # band and noise
    Figure("ac.gain_db", "Gain at 1 kHz, `.ac`", "dB", "{:.2f}", "min", BOTH,
           "64.5 to 67.5 dB", 64.5, 67.5, row="gain"),
    Figure("model.gain_model_db", "Gain at 1 kHz, model", "dB", "{:.2f}", "min", (ELECTRICAL,),
           view="model"),
    Figure("model.gain_error_db", "Model against transistors, 1 kHz gain", "dB", "{:.3f}", "max", BOTH,
           "at most 0.5 dB", None, 0.5, row="model_gain", view="model"),
    Figure("ac.f_low_hz", "Low -3 dB corner, vpr = 0.85 V", "Hz", "{:.2f}", "max", BOTH,
           "at most 10 Hz", None, 10, row="f_low", flag=(r"no operating point with gmin 1e-15", "(gmin 1e-12 bound)")),
    Figure("model.f_low_model_hz", "Low corner from the islands' own conductance", "Hz", "{:.2g}", "max", BOTH,
           view="model"),
    Figure("model.release_decay_ms", "Time for a 50 mV release error to fall to 1 mV at out", "s", "{:.3g}",
           "max", (ELECTRICAL,), view="model", scale=1e-3),
    Figure("ac.f_high_hz", "High -3 dB corner", "kHz", "{:.1f}", "min", BOTH,
           "at least 10 kHz", 10e3, None, row="f_high", scale=1e-3),
    Figure("model.f_high_model_hz", "High -3 dB corner, model", "kHz", "{:.1f}", "min", (ELECTRICAL,),
           view="model", scale=1e-3),
    Figure("noise.noise_uvrms", "Input noise, 10 Hz to 10 kHz, sources included", "uVrms", "{:.2f}", "max",
           BOTH, "at most 4 uVrms", None, 4.0, row="noise"),
    Figure("preamp_noise.noise_uvrms", "Input noise of the preamp core alone", "uVrms", "{:.2f}", "max",
           BOTH, "at most 4 uVrms", None, 4.0, row="preamp_noise", run="preamp"),
    Figure("model.noise_model_uvrms", "Input noise, model", "uVrms", "{:.2f}", "max", (ELECTRICAL,),
           view="model"),
    Figure("ac.psrr_50_db", "PSRR at 50 Hz", "dB", "{:.1f}", "min", (ELECTRICAL,)),
    Figure("cmrr.cmrr_db", "CMRR at 50 Hz, worst of {samples} (stretch)", "dB", "{:.1f}", "min", BOTH,
           "at least 60 dB", 60, None, row="cmrr_stretch", corners=("tt",)),

    # calibration
    Figure("calibrate.error_after_mv", "Output error after trim, worst of {samples}", "mV", "{:.1f}", "max",
           BOTH, "at most 50 mV", None, 50, row="trim_error"),
    Figure("calibrate.error_before_mv", "Output error before trim, code 32, worst of {samples}", "mV",
           "{:.1f}", "max", BOTH, "reported", row="error_before_trim"),
    Figure("calibrate.cal_time_us", "Enable to done, 100 kHz clock, worst of {samples}", "us", "{:.1f}",
           "max", BOTH, "at most 100 us", None, 100, row="cal_time"),
    Figure("calibrate.release_us", "Release, rstb to done, shortest of {samples}", "us", "{:.1f}", "min",
           (ELECTRICAL,)),
    Figure("calibrate.switch_mohm", "Feedback switch at done, lowest of {samples}", "MOhm", "{:.0f}", "min",
           BOTH),
    Figure("calibrate.search_residue_mv", "Search residue at the final code, worst of {samples}", "mV",
           "{:.1f}", "abs", BOTH),
    Figure("model.trimmed_mean_mv", "Trimmed error, model, mean (nominal decks, no mismatch)", "mV",
           "{:.1f}", "abs", (ELECTRICAL,), view="model"),
    Figure("model.trimmed_sigma_mv", "Trimmed error, model, sigma (nominal decks, no mismatch)", "mV",
           "{:.1f}", "max", (ELECTRICAL,), view="model"),
    Figure("model.trim_step_model_mv", "Trim step at out", "mV", "{:.2f}", "max", (ELECTRICAL,),
           view="model"),
    Figure("comparator_offset.offset_mv", "Comparator offset, nominal", "mV", "{:.2f}", "abs", BOTH),
    Figure("comparator_offset.pair_margin_mv", "Comparator pair, Vds - Vdsat", "mV", "{:.0f}", "min", BOTH),
    Figure("comparator_offset.tail_vds_mv", "Comparator tail node, the pair's common source", "mV", "{:.0f}", "min",
           BOTH),
    Figure("comparator_offset.tail_margin_mv", "Comparator tail current source, Vds - Vdsat", "mV", "{:.0f}", "min",
           (ELECTRICAL,)),
    Figure("comparator_offset.overshoot_mv", "Comparator nodes above vdd over a strobe, highest", "mV", "{:.0f}",
           "max", BOTH, "at most 100 mV", None, 100, row="comparator_overshoot"),
    Figure("comparator_offset.undershoot_mv", "Comparator nodes below vss over a strobe, lowest", "mV", "{:.0f}",
           "max", BOTH, "at most 100 mV", None, 100, row="comparator_undershoot"),

    # recording
    Figure("record.power_uw", "Supply power while recording", "uW", "{:.1f}", "max", BOTH,
           "at most 90 uW", None, 90, row="power", corners=("tt",)),
    Figure("record.gain_db", "Gain at 1 kHz, calibrated transient", "dB", "{:.2f}", "min", BOTH,
           "64.5 to 67.5 dB", 64.5, 67.5, row="record_gain"),
    Figure("leakage.drift_mv", "Settled drift of out from the reset point at code 32, worst of {samples}", "mV",
           "{:.2f}", "abs", BOTH, "at most 10 mV", None, 10, row="leakage"),
    Figure("recovery.out_30ms_mv", "out - vmid 30 ms after a 5 mVpp burst", "mV", "{:.1f}", "abs", BOTH),
    Figure("recovery.out_1s_mv", "out - vmid 1 s after a 5 mVpp burst", "mV", "{:.1f}", "abs", BOTH),
    Figure("recovery.shift_30ms_mv", "Shift by the burst at 30 ms, against no burst", "mV", "{:.1f}", "abs",
           BOTH),
    Figure("recovery.shift_1s_mv", "Shift by the burst at 1 s, against no burst", "mV", "{:.1f}", "abs", BOTH),

    # stability and start-up
    Figure("stab_preamp.pm_deg", "Preamp phase margin, worst of recording and reset", "deg", "{:.1f}", "min",
           BOTH, "at least 45 deg", 45, None, row="preamp_stability"),
    Figure("stab_preamp.release_pm_20k_deg", "Preamp margin over the release, worst, 20 kOhm sources", "deg",
           "{:.1f}", "min", BOTH),
    Figure("stab_preamp.release_pm_5k_deg", "Preamp margin over the release, worst, 5 kOhm sources", "deg",
           "{:.1f}", "min", BOTH),
    Figure("release_step.settle_us", "Ringing after a step in the release, to 1 % (stretch)", "us", "{:.1f}", "max",
           BOTH, "at most 5 us", None, 5, row="release_ringing"),
    Figure("stab_gain.pm_deg", "Gain stage phase margin, 2 pF", "deg", "{:.1f}", "min", BOTH,
           "at least 45 deg", 45, None, row="gain_stage_stability"),
    Figure("stab_gain.f_closed_hz", "Gain stage closed-loop corner", "kHz", "{:.0f}", "min", BOTH,
           scale=1e-3),
    Figure("stab_gain.pair_margin_mv", "Gain stage input pair, Vds - Vdsat", "mV", "{:.0f}", "min", BOTH),
    Figure("stab_gain.tail_margin_mv", "Gain stage tail, Vds - Vdsat", "mV", "{:.0f}", "min", BOTH),
    Figure("startup.settle_us", "Bias start-up after the supply ramp", "us", "{:.3f}", "max", BOTH,
           "at most 50 us", None, 50, row="bias_startup"),

    # drawn core
    Figure("preamp.area_um2", "Area of the preamp core", "um2", "{:,.0f}", "max", (ELECTRICAL,), "reported",
           key="preamp.area_um2", run="preamp", view="drawn layout", corners=("tt",)),

    # logic
    Figure("logic.failures", "Failed checks of the cocotb bench of cal_sar", "", "{:.0f}", "max",
           (README, LOGIC), "0", None, 0, row="logic_bench", view="RTL", corners=("tt",)),
    Figure("logic.unknown_outputs", "Unknown outputs after reset, Icarus", "", "{:.0f}", "max",
           (README, LOGIC), "0", None, 0, row="logic_reset", view="RTL", corners=("tt",)),
    Figure("flow.setup_slack_ns", "Worst setup slack, slow and fast cells, 5 % derate", "ns", "{:.3f}", "min",
           (README, LOGIC), "at least 0 ns", 0, None, row="flow_setup", view="routed logic", corners=("tt",)),
    Figure("flow.hold_slack_ns", "Worst hold slack, slow and fast cells, 5 % derate", "ns", "{:.3f}", "min",
           (README, LOGIC), "at least 0 ns", 0, None, row="flow_hold", view="routed logic", corners=("tt",)),
    Figure("flow.recovery_slack_ns", "Worst recovery slack of the asynchronous clear", "ns", "{:.3f}", "min",
           (LOGIC,), view="routed logic", corners=("tt",)),
    Figure("flow.removal_slack_ns", "Worst removal slack of the asynchronous clear", "ns", "{:.3f}", "min",
           (LOGIC,), view="routed logic", corners=("tt",)),
    Figure("flow.violations", "Routing, antenna and GDS DRC violations", "", "{:.0f}", "max", (README, LOGIC),
           "0", None, 0, row="flow_violations", view="routed logic", corners=("tt",)),
    Figure("flow.cells", "Cells of the routed cal_sar", "", "{:.0f}", "max", (LOGIC,),
           view="routed logic", corners=("tt",)),
    Figure("flow.cell_area_um2", "Cell area of the routed cal_sar", "um2", "{:.0f}", "max", (LOGIC,),
           view="routed logic", corners=("tt",)),
]


# run folders

@dataclass
class Run:
    name: str
    folder: Path
    report: dict
    rows: dict = field(default_factory=dict)


def read_report(folder):
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise TableError(f"no report: {path} is missing")
    try:
        report = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise TableError(f"{path} is not JSON: {error}") from None
    if not isinstance(report, dict):
        raise TableError(f"{path} holds no report")
    for key in ("name", "verdict", "figures", "checks", "inputs"):
        if key not in report or not isinstance(report[key], (str, dict)):
            raise TableError(f"{path} lacks its {key} section")
    if "spec" not in report["checks"]:
        raise TableError(f"{path} holds no spec check")
    return report


def read_rows(folder):
    """Every (corner, value) that the run's rows judged, by row name."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise TableError(f"{path} is missing")
    rows = {}
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path} lacks the columns row, where and value")
        for line in reader:
            corner = (line["where"] or "").split(" ")[0].rstrip(",")
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}: row {line['row']} at {line['where']} has no number: "
                                 f"{line['value']!r}") from None
            if not math.isfinite(value) or not corner:
                raise TableError(f"{path}: row {line['row']} at {line['where']!r} is unreadable")
            rows.setdefault(line["row"], []).append((corner, value))
    return rows


def load_run(name, folder):
    folder = Path(folder)
    report = read_report(folder)
    if report["name"] != name:
        raise TableError(f"{folder}/report.json is the run of {report['name']}, not of {name}")
    rows = read_rows(folder) if (folder / "spec").is_dir() else {}
    return Run(name, folder, report, rows)


def point_folders(run, bench, corner):
    """The corner's own run folder, or its mismatch samples."""
    base = run.folder / "spec" / bench
    samples = sorted(base.glob(f"{corner}_sample_*"))
    if samples:
        return samples
    if (base / corner).is_dir():
        return [base / corner]
    raise TableError(f"{run.name}: bench {bench} was not run at {corner} ({base} holds no run of it)")


# a deck's own output, a post script's and a command bench's, as signoff names them
LOGS = ("run.log", "post.log", "command.log")


def log_values(folder, name):
    """Every value printed as `name = number` in a run folder's logs; a missing or unparsed one fails."""
    logs = [Path(folder) / log for log in LOGS if (Path(folder) / log).is_file()]
    if not logs:
        raise TableError(f"{folder} holds no log ({', '.join(LOGS)})")
    values = []
    for path in logs:
        for line in path.read_text(errors="replace").splitlines():
            match = re.match(rf"\s*{re.escape(name)}\s*=\s*(\S*)", line)
            if not match:
                continue
            number = re.match(rf"{NUMBER}$", match.group(1).rstrip(","))
            if not number:
                raise TableError(f"{path}: {name} is not a number: {line.strip()!r}")
            value = float(number.group(0))
            if not math.isfinite(value):
                raise TableError(f"{path}: {name} is {value}")
            values.append(value)
    if not values:
        raise TableError(f"{folder}: no figure {name} was printed in {', '.join(path.name for path in logs)}")
    return values


def log_matches(folder, pattern):
    return any(re.search(pattern, (Path(folder) / log).read_text(errors="replace"))
               for log in LOGS if (Path(folder) / log).is_file())


def view_of(folder):
    """The preamp's view, from the cells that signoff wrote for the run."""
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise TableError(f"{cells} is missing, so the run's view is unknown")
    head = cells.read_text(errors="replace")[:2000]
    if re.search(r"^\*\s*preamp, extracted", head, re.MULTILINE):
        return "extracted core"
    return "schematic"


def pick(values, worst):
    if not values:
        raise TableError("nothing to pick from")
    if worst == "max":
        return max(values)
    if worst == "min":
        return min(values)
    if worst == "abs":
        return max(values, key=abs)
    raise TableError(f"unknown worst-of direction {worst!r}")


@dataclass
class Cell:
    value: float
    samples: int
    view: str
    flag: str = ""


def measure(figure, run):
    """The figure at each of its corners: worst value, sample count and view."""
    cells = {}
    if figure.key:
        if figure.key not in run.report["figures"]:
            raise TableError(f"{run.name}: report.json holds no figure {figure.key}")
        value = run.report["figures"][figure.key]
        if isinstance(value, dict):
            value = value.get("value")
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TableError(f"{run.name}: figure {figure.key} is not a number: {value!r}")
        return {figure.corners[0]: Cell(float(value), 1, figure.view)}

    if figure.row:
        if figure.row not in run.rows:
            raise TableError(f"{run.name}: values.csv holds no row {figure.row}")
        reported = run.report["figures"].get(f"spec.{figure.row}")
        judged = [value for _, value in run.rows[figure.row]]
        if reported is None or not any(math.isclose(reported, value, rel_tol=1e-6, abs_tol=1e-12)
                                       for value in judged):
            raise TableError(f"{run.name}: report.json gives row {figure.row} as {reported!r}, "
                             "which is none of its values in values.csv")

    for corner in figure.corners:
        if figure.row:
            values = [value for where, value in run.rows[figure.row] if where == corner]
            if not values:
                raise TableError(f"{run.name}: row {figure.row} has no value at {corner}")
            count = len(values)
        else:
            folders = point_folders(run, figure.bench, corner)
            values = [value for folder in folders for value in log_values(folder, figure.name)]
            count = len(folders)
        if figure.view:
            view = figure.view
        else:
            views = {view_of(folder) for folder in point_folders(run, figure.bench, corner)}
            if len(views) != 1:
                raise TableError(f"{figure.figure} at {corner} mixes views: {', '.join(sorted(views))}")
            view = views.pop()
        flagged = bool(figure.flag) and any(log_matches(folder, figure.flag[0])
                                            for folder in point_folders(run, figure.bench, corner))
        cells[corner] = Cell(pick(values, figure.worst), count, view, figure.flag[1] if flagged else "")
    return cells


# text

def inside(figure, value):
    return ((figure.low is None or value >= figure.low - 1e-12)
            and (figure.high is None or value <= figure.high + 1e-12))


def show(figure, cell):
    text = figure.form.format(cell.value * figure.scale)
    if figure.unit:
        text += f" {figure.unit}"
    if cell.flag:
        text += f" {cell.flag}"
    if not inside(figure, cell.value):
        text += " (missed)"
    return text


def title(figure, cells):
    counts = {cell.samples for cell in cells.values()}
    if "{samples}" in figure.title:
        if len(counts) != 1:
            raise TableError(f"{figure.figure}: unequal sample counts {sorted(counts)} across corners")
        return figure.title.format(samples=counts.pop())
    return figure.title


def lines_of(table, runs, figures=None):
    """(title, limit, view, cells by corner) for each figure of one table."""
    lines = []
    for figure in FIGURES if figures is None else figures:
        if table not in figure.tables:
            continue
        if figure.run not in runs:
            raise TableError(f"{figure.figure} needs the run of {figure.run}, which was not given")
        cells = measure(figure, runs[figure.run])
        views = {cell.view for cell in cells.values()}
        if not views <= set(VIEWS):
            raise TableError(f"{figure.figure}: unknown view {views - set(VIEWS)}")
        view = ", ".join(sorted(views))
        texts = {corner: show(figure, cells[corner]) if corner in cells else "" for corner in CORNERS}
        lines.append((title(figure, cells), figure.limit or "reported", view, texts))
    return lines


def sentence(provenance):
    runs = "; ".join(f"`{RUNS[name]}` of {when} (SIGNOFF {verdict})"
                     for name, (when, verdict) in provenance["runs"].items())
    if not runs:
        raise TableError("a table names no run")
    return (f"Generated by `{COMMAND}` from {runs}, with inputs {provenance['inputs']}. "
            "The table's figures are changed in the script's figure list, never here.")


def markdown(lines, provenance):
    text = [sentence(provenance), "",
            "| Figure | Limit | View | " + " | ".join(CORNERS) + " |",
            "| --- | --- | --- | " + " | ".join("---" for _ in CORNERS) + " |"]
    for name, limit, view, texts in lines:
        text.append(f"| {name} | {limit} | {view} | " + " | ".join(texts[corner] for corner in CORNERS) + " |")
    return "\n".join(text)


def restructured(lines, provenance):
    text = [sentence(provenance).replace("`", "``"), "",
            ".. list-table::", "   :header-rows: 1", "   :widths: 34 14 14 12 12 12", "",
            "   * - Parameter", "     - Limit", "     - View"] + [f"     - {corner}" for corner in CORNERS]
    for name, limit, view, texts in lines:
        text.append(f"   * - {name.replace('`', '``')}")
        text += [f"     - {limit}" if limit else "     -", f"     - {view}"]
        text += [f"     - {texts[corner]}" if texts[corner] else "     -" for corner in CORNERS]
    return "\n".join(text)


def restructured_single(lines, provenance):
    """One result column, for figures that have no analog corner (the logic's)."""
    text = [sentence(provenance).replace("`", "``"), "",
            ".. list-table::", "   :header-rows: 1", "   :widths: 52 16 16 16", "",
            "   * - Parameter", "     - Limit", "     - View", "     - Result"]
    for name, limit, view, texts in lines:
        filled = [texts[corner] for corner in CORNERS if texts[corner]]
        if len(filled) != 1:
            raise TableError(f"{name}: a single-column table needs exactly one value")
        text += [f"   * - {name.replace('`', '``')}", f"     - {limit}", f"     - {view}", f"     - {filled[0]}"]
    return "\n".join(text)


# markers: an HTML comment in Markdown, a comment line in reStructuredText
def markers(path, table):
    if str(path).endswith(".rst"):
        return f".. begin generated table {table}", f".. end generated table {table}"
    return f"<!-- begin generated table {table} -->", f"<!-- end generated table {table} -->"


def replace_between(text, begin, end, body, path):
    if text.count(begin) != 1 or text.count(end) != 1:
        raise TableError(f"{path} needs exactly one '{begin}' and one '{end}'")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    return f"{head}{begin}\n\n{body}\n\n{end}{tail}"


# provenance

def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise TableError(f"git {' '.join(arguments)} failed: {result.stderr.strip()}")
    return result.stdout.strip()


def inputs_text(reports, root=ROOT, head=None, tracked=None):
    """Which tree the runs saw, from the hashes of their inputs.

    Every input that git tracks must still hash as the run recorded, otherwise the tables
    would describe another circuit. Built files (the GDS) carry a time stamp and are not
    compared.
    """
    head = head or git("rev-parse", "--short", "HEAD")
    tracked = tracked if tracked is not None else set(git("ls-files").splitlines())
    changed_since_head = []
    for report in reports:
        for name, digest in report["inputs"].items():
            path = os.path.normpath(name)
            if path not in tracked:
                continue
            file = Path(root) / path
            if not file.is_file():
                raise TableError(f"input {path} of the {report['name']} run no longer exists")
            if hashlib.sha256(file.read_bytes()).hexdigest() != digest:
                raise TableError(f"input {path} changed after the {report['name']} run; run it again")
            if root == ROOT and subprocess.run(["git", "diff", "--quiet", "HEAD", "--", path], cwd=ROOT).returncode:
                changed_since_head.append(path)
    if changed_since_head:
        return f"as committed with this table, on top of commit {head}"
    return f"as in commit {head}"


def run_date(folder):
    stamp = (Path(folder) / "report.json").stat().st_mtime
    return datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


TARGETS = {
    "README.md": ((README, markdown),),
    "doc/datasheet.rst": ((ELECTRICAL, restructured), (LOGIC, restructured_single)),
}


def generate(runs, provenance, root=ROOT, figures=None, targets=None):
    """New text of every target, or a TableError; nothing is written until all succeed."""
    texts = {}
    for target, tables in (TARGETS if targets is None else targets).items():
        path = Path(root) / target
        if not path.is_file():
            raise TableError(f"{path} is missing")
        text = path.read_text()
        for table, render in tables:
            begin, end = markers(path, table)
            used = {figure.run for figure in (FIGURES if figures is None else figures) if table in figure.tables}
            own = {**provenance, "runs": {name: provenance["runs"][name] for name in provenance["runs"]
                                          if name in used}}
            text = replace_between(text, begin, end, render(lines_of(table, runs, figures), own), path)
        texts[path] = text
    return texts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", action="append", metavar="NAME=FOLDER",
                        help="a run folder for a configuration (default build/signoff/NAME for "
                             + ", ".join(RUNS) + ")")
    parser.add_argument("--check", action="store_true", help="fail if a file would change, write nothing")
    args = parser.parse_args(argv)

    folders = {name: ROOT / "build" / "signoff" / name for name in RUNS}
    for entry in args.run or []:
        name, _, folder = entry.partition("=")
        if name not in RUNS or not folder:
            raise TableError(f"--run takes NAME=FOLDER with NAME one of {', '.join(RUNS)}")
        folders[name] = Path(folder)
    runs = {name: load_run(name, folder) for name, folder in folders.items()}
    provenance = {
        "runs": {name: (run_date(run.folder), run.report["verdict"]) for name, run in runs.items()},
        "inputs": inputs_text([run.report for run in runs.values()]),
    }
    texts = generate(runs, provenance)
    stale = [path for path, text in texts.items() if path.read_text() != text]
    if args.check:
        for path in stale:
            print(f"{path.relative_to(ROOT)} differs from its runs")
        return 1 if stale else 0

    for name, run in runs.items():
        when, verdict = provenance["runs"][name]
        print(f"run {name}: {run.folder}, SIGNOFF {verdict}, {when}, inputs {provenance['inputs']}")
    for target, tables in TARGETS.items():
        path = ROOT / target
        names = ", ".join(table for table, _ in tables)
        if path in stale:
            path.write_text(texts[path])
            print(f"generated the tables {names} of {target} from these runs")
        else:
            print(f"generated the tables {names} of {target} from these runs, unchanged")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (TableError, OSError) as error:
        print(f"results tables: {error}", file=sys.stderr)
        sys.exit(1)
