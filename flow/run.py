#!/usr/bin/env python3
"""Stock ORFS flow of cal_sar on sky130hd, then final timing at the slow and fast corner."""

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW_FOLDER = Path(__file__).resolve().parent
CONFIG = FLOW_FOLDER / "config.mk"
SDC = FLOW_FOLDER / "cal_sar.sdc"
STA_SCRIPT = FLOW_FOLDER / "sta.tcl"
LAYOUT_SCRIPT = FLOW_FOLDER / "layout.tcl"

# ORFS's own make rules race at -j2 (2_floorplan.sdc has no rule of its own),
# so the stages run one after the other and OpenROAD gets the two threads.
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
THREADS = 2
CORNERS = ["slow", "fast"]

STA_FIGURES = ["setup_slack_ns", "hold_slack_ns", "cmp_hold_slack_ns", "cmp_trim_slack_ns"]
# cal_sar's register banks have asynchronous clears, so its timing must show them
ASYNC_FIGURES = ["recovery_slack_ns", "removal_slack_ns"]
LAYOUT_FIGURES = ["antenna_nets", "cells", "cell_area_um2"]

# Anything beyond this is OpenSTA's infinity, which means no path was timed
LARGEST_SLACK_NS = 1e5


class FlowError(Exception):
    pass


# Parsing

def parse_figures(text, expected):
    """FIGURE lines as a dict of floats; every expected name must be there exactly once."""
    figures = {}
    for line in text.splitlines():
        if not line.startswith("FIGURE "):
            continue
        parts = line.split()
        if len(parts) != 3:
            raise FlowError(f"garbled figure line: {line!r}")
        name, value = parts[1], parts[2]
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"figure {name} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise FlowError(f"figure {name} is not finite: {value!r}")
        if name in figures:
            raise FlowError(f"figure {name} printed twice")
        figures[name] = number
    missing = [name for name in expected if name not in figures]
    if missing:
        raise FlowError(f"figures missing from the run: {', '.join(missing)}")
    for name in expected:
        if name.endswith("slack_ns") and abs(figures[name]) > LARGEST_SLACK_NS:
            raise FlowError(f"{name} = {figures[name]} means that no path was timed")
    return figures


def check_annotation(text):
    """Every driver must carry parasitics, except outputs that are left open."""
    found = re.search(r"^Found (\d+) unannotated drivers\.$", text, re.M)
    partial = re.search(r"^Found (\d+) partially unannotated drivers\.$", text, re.M)
    if not found or not partial:
        raise FlowError("no parasitic annotation report in the timing run")
    if int(partial.group(1)):
        raise FlowError(f"{partial.group(1)} drivers are partially annotated")

    lines = text[found.end():partial.start()].splitlines()
    unannotated = {line.strip().replace("\\", "") for line in lines if line.strip()}
    if len(unannotated) != int(found.group(1)):
        raise FlowError("the list of unannotated drivers does not match its count")
    floating = {line.split(maxsplit=1)[1].strip()
                for line in text.splitlines() if line.startswith("FLOATING ")}
    connected = sorted(unannotated - floating)
    if connected:
        raise FlowError(f"connected drivers without parasitics: {', '.join(connected)}")


def check_setup_clean(text):
    """check_setup must print nothing between its markers."""
    match = re.search(r"^CHECK_SETUP_BEGIN$(.*?)^CHECK_SETUP_END$", text, re.M | re.S)
    if not match:
        raise FlowError("no check_setup section in the timing run")
    if match.group(1).strip():
        raise FlowError("check_setup reports problems:\n" + match.group(1).strip())


def route_violations(route_log, drc_report):
    """DRC violations left by the detailed router, from its log and its report, which must agree."""
    counts = re.findall(r"Number of violations = (\d+)\.", route_log)
    if not counts:
        raise FlowError("the detailed route log gives no violation count")
    logged = int(counts[-1])
    reported = len(re.findall(r"^\s*violation type:", drc_report, re.M))
    if logged != reported:
        raise FlowError(f"route log gives {logged} violations and the DRC report lists {reported}")
    return logged


def gds_drc_items(lyrdb):
    """Markers in KLayout's DRC report of the GDS."""
    if "<report-database>" not in lyrdb or "</report-database>" not in lyrdb:
        raise FlowError("the KLayout DRC report is missing or cut short")
    return len(re.findall(r"<item>", lyrdb))


def magic_drc_items(text):
    """Error boxes in Magic's DRC listing; the listing must run to its end marker."""
    if "MAGIC_DRC_BEGIN" not in text or "MAGIC_DRC_END" not in text:
        raise FlowError("Magic's DRC listing is missing or cut short")
    # Magic makes an empty cell where the GDS did not hold cal_sar
    children = re.search(r"^MAGIC_CHILDREN (\d+)$", text, re.M)
    if not children or not int(children.group(1)):
        raise FlowError("Magic read no cells under cal_sar from the GDS")
    body = text.split("MAGIC_DRC_BEGIN", 1)[1].split("MAGIC_DRC_END", 1)[0]
    total = 0
    for line in body.splitlines():
        # listall prints this line of its own when it finds nothing
        if not line.strip() or line.strip() == "No errors found.":
            continue
        match = re.fullmatch(r"RULE (\d+) (.+)", line.strip())
        if not match:
            raise FlowError(f"unparsed line in Magic's DRC listing: {line!r}")
        total += int(match.group(1))
    return total


def worst(per_corner, name):
    """Smallest value of a figure over the corners."""
    if not per_corner:
        raise FlowError("no corner was timed")
    return min(figures[name] for figures in per_corner.values())


# Running

def run_logged(command, log_path, env=None):
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=env)
    return result.returncode


def make_command(flow_home, work_home, target):
    return ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work_home}", f"NUM_CORES={THREADS}", target]


def lib_files(flow_home, work_home, corner):
    variable = f"{corner.upper()}_LIB_FILES"
    result = subprocess.run(make_command(flow_home, work_home, f"print-{variable}") + ["-s"],
                            capture_output=True, text=True)
    match = re.search(rf"^{variable}: (.+)$", result.stdout, re.M)
    if result.returncode or not match:
        raise FlowError(f"cannot read {variable} from the configuration: {result.stderr.strip()}")
    files = match.group(1).split()
    if len(files) != 1 or not Path(files[0]).is_file():
        raise FlowError(f"{variable} must name one Liberty file that exists, not {files}")
    return files[0]


def klayout_drc(flow_home, gds, out):
    """KLayout DRC of the GDS with the front-end rules switched on."""
    # The platform deck leaves the front-end rules off (npc.2 among them), so a
    # run-time copy switches them on.
    deck = Path(flow_home) / "platforms/sky130hd/drc/sky130hd.lydrc"
    text, count = re.subn(r"^FEOL\s*=\s*false", "FEOL = true", deck.read_text(), flags=re.M)
    if count != 1:
        raise FlowError(f"cannot switch on the FEOL rules in {deck}")
    copy = out / "sky130hd_feol.lydrc"
    copy.write_text(text)

    report = out / "gds_drc.lyrdb"
    command = ["klayout", "-zz", "-rd", f"in_gds={gds}", "-rd", f"report_file={report}",
               "-r", str(copy)]
    if run_logged(command, out / "gds_drc.log") or not report.is_file():
        raise FlowError(f"the GDS DRC failed, see {out / 'gds_drc.log'}")
    return report


MAGIC_DRC_SCRIPT = """\
gds read {gds}
load cal_sar
select top cell
drc euclidean on
drc style drc(full)
drc check
drc catchup
puts "MAGIC_CHILDREN [llength [cellname list children cal_sar]]"
puts "MAGIC_DRC_BEGIN"
foreach {{why boxes}} [drc listall why] {{ puts "RULE [llength $boxes] $why" }}
puts "MAGIC_DRC_END"
quit -noprompt
"""


def magic_drc(gds, out):
    """Magic's full DRC of the GDS with the kit's rules, as its listing."""
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    if not rc.is_file():
        raise FlowError(f"the kit has no Magic start-up file at {rc}")
    script = out / "magic_drc.tcl"
    script.write_text(MAGIC_DRC_SCRIPT.format(gds=gds))
    log = out / "magic_drc.log"
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)]
    if run_logged(command, log):
        raise FlowError(f"Magic's DRC failed, see {log}")
    return log


def run_flow(flow_home, work_home, log_folder):
    start = time.monotonic()
    for stage in STAGES:
        log_path = log_folder / f"make_{stage}.log"
        if run_logged(make_command(flow_home, work_home, stage), log_path):
            raise FlowError(f"flow stage {stage} failed, see {log_path}")
    return time.monotonic() - start


def run_openroad(script, env, log_path):
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)]
    if run_logged(command, log_path, dict(os.environ, **env)):
        raise FlowError(f"{script.name} failed, see {log_path}")
    text = log_path.read_text()
    if re.search(r"^\[ERROR|^Error", text, re.M):
        raise FlowError(f"{script.name} reports an error, see {log_path}")
    return text


def time_corner(corner, lib, odb, spef, log_folder, expected=STA_FIGURES):
    env = {"CAL_SAR_LIB": str(lib), "CAL_SAR_ODB": str(odb),
           "CAL_SAR_SPEF": str(spef), "CAL_SAR_SDC": str(SDC)}
    text = run_openroad(STA_SCRIPT, env, log_folder / f"sta_{corner}.log")
    check_annotation(text)
    check_setup_clean(text)
    return parse_figures(text, expected)


def layout_figures(odb, log_folder):
    text = run_openroad(LAYOUT_SCRIPT, {"CAL_SAR_ODB": str(odb)}, log_folder / "layout.log")
    return parse_figures(text, LAYOUT_FIGURES)


def main():
    out = Path(os.environ.get("SIGNOFF_DIR") or "build/flow").resolve()
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    for tool in ("make", "openroad", "yosys", "klayout", "magic"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} is not installed")

    # A fresh work folder, so that make rebuilds every stage
    work_home = out / "orfs"
    if work_home.exists():
        shutil.rmtree(work_home)
    work_home.mkdir(parents=True)
    results = work_home / "results/sky130hd/cal_sar/base"
    logs = work_home / "logs/sky130hd/cal_sar/base"
    reports = work_home / "reports/sky130hd/cal_sar/base"

    flow_seconds = run_flow(flow_home, work_home, out)

    for name in ("6_final.odb", "6_final.spef", "6_final.gds", "1_2_yosys.v"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {name}")
    route_log = logs / "5_2_route.log"
    drc_report = reports / "5_route_drc.rpt"
    for path in (route_log, drc_report):
        if not path.is_file():
            raise FlowError(f"the flow left no {path.name}")
    drc = route_violations(route_log.read_text(), drc_report.read_text())

    gds_drc = gds_drc_items(klayout_drc(flow_home, results / "6_final.gds", out).read_text())
    magic_drc_count = magic_drc_items(magic_drc(results / "6_final.gds", out).read_text())

    layout = layout_figures(results / "6_final.odb", out)
    per_corner = {}
    for corner in CORNERS:
        lib = lib_files(flow_home, work_home, corner)
        per_corner[corner] = time_corner(corner, lib, results / "6_final.odb",
                                         results / "6_final.spef", out, STA_FIGURES + ASYNC_FIGURES)

    antenna = int(layout["antenna_nets"])
    lines = [
        ("setup_slack_ns", f"{worst(per_corner, 'setup_slack_ns'):.4f}"),
        ("hold_slack_ns", f"{worst(per_corner, 'hold_slack_ns'):.4f}"),
        ("violations", f"{drc + antenna + gds_drc + magic_drc_count}"),
        ("cmp_hold_slack_ns", f"{worst(per_corner, 'cmp_hold_slack_ns'):.4f}"),
        ("recovery_slack_ns", f"{worst(per_corner, 'recovery_slack_ns'):.4f}"),
        ("removal_slack_ns", f"{worst(per_corner, 'removal_slack_ns'):.4f}"),
        ("cmp_trim_slack_ns", f"{worst(per_corner, 'cmp_trim_slack_ns'):.4f}"),
    ]
    for corner, figures in per_corner.items():
        for name in ("setup_slack", "hold_slack", "cmp_hold_slack", "recovery_slack", "removal_slack",
                     "cmp_trim_slack"):
            lines.append((f"{name}_{corner}_ns", f"{figures[name + '_ns']:.4f}"))
    lines += [
        ("route_drc_violations", f"{drc}"),
        ("antenna_violations", f"{antenna}"),
        ("gds_drc_violations", f"{gds_drc}"),
        ("magic_drc_violations", f"{magic_drc_count}"),
        ("cells", f"{int(layout['cells'])}"),
        ("cell_area_um2", f"{layout['cell_area_um2']:.2f}"),
        ("flow_time_s", f"{flow_seconds:.1f}"),
    ]
    for name, value in lines:
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
