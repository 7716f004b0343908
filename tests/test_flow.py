"""Measurements of flow/run.py and the final timing script."""

import importlib.util
import os
import subprocess
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run)

LIB_FOLDER = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
SLOW_LIB = LIB_FOLDER / "sky130_fd_sc_hd__ss_n40C_1v60.lib"
PLATFORM = Path(os.environ.get("FLOW_HOME", "/nonexistent")) / "platforms/sky130hd"
KIT_CELL_GDS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"

OUTPUTS = ["rstb", "cmp_en", "done"] + [f"trim[{bit}]" for bit in range(6)]

FIGURE_TEXT = """\
FIGURE setup_slack_ns 12.5000
FIGURE hold_slack_ns -0.0400
FIGURE cmp_hold_slack_ns 0.3100
FIGURE cmp_trim_slack_ns 197.7000
"""

ASYNC_TEXT = """\
FIGURE recovery_slack_ns 4998.8286
FIGURE removal_slack_ns -0.2000
"""


# Figure lines

def test_figures_read_back():
    figures = run.parse_figures("noise\n" + FIGURE_TEXT, run.STA_FIGURES)
    assert figures["setup_slack_ns"] == 12.5
    assert figures["hold_slack_ns"] == -0.04
    assert figures["cmp_hold_slack_ns"] == 0.31


@pytest.mark.parametrize("text", [
    FIGURE_TEXT.replace("FIGURE cmp_hold_slack_ns 0.3100\n", ""),
    FIGURE_TEXT.replace("0.3100", "0.31ns"),
    FIGURE_TEXT.replace("12.5000", "INF"),
    FIGURE_TEXT.replace("12.5000", "1.0e+30"),
    FIGURE_TEXT.replace("12.5000", "12.5 extra"),
    FIGURE_TEXT + "FIGURE hold_slack_ns 0.1\n",
    "",
])
def test_bad_figures_fail(text):
    with pytest.raises(run.FlowError):
        run.parse_figures(text, run.STA_FIGURES)


def test_recovery_and_removal_read_back():
    figures = run.parse_figures(FIGURE_TEXT + ASYNC_TEXT, run.STA_FIGURES + run.ASYNC_FIGURES)
    assert figures["recovery_slack_ns"] == 4998.8286
    assert figures["removal_slack_ns"] == -0.2


@pytest.mark.parametrize("text", [
    FIGURE_TEXT,
    FIGURE_TEXT + ASYNC_TEXT.replace("FIGURE removal_slack_ns -0.2000\n", ""),
    FIGURE_TEXT + ASYNC_TEXT.replace("4998.8286", "INF"),
])
def test_missing_recovery_or_removal_fails(text):
    with pytest.raises(run.FlowError):
        run.parse_figures(text, run.STA_FIGURES + run.ASYNC_FIGURES)


def test_worst_is_the_smaller_in_either_order():
    slow, fast = {"hold_slack_ns": -0.2}, {"hold_slack_ns": 0.3}
    assert run.worst({"slow": slow, "fast": fast}, "hold_slack_ns") == -0.2
    assert run.worst({"fast": fast, "slow": slow}, "hold_slack_ns") == -0.2
    with pytest.raises(run.FlowError):
        run.worst({}, "hold_slack_ns")


# Route violations

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 11.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
"""

VIOLATION = """\
violation type: Short
    srcs: net _12_ net _13_
    bbox = ( 20.1, 30.2 ) - ( 20.3, 30.4) on Layer met1
"""


def test_route_violations_take_the_last_iteration():
    assert run.route_violations(ROUTE_LOG.format(last=0), "") == 0
    assert run.route_violations(ROUTE_LOG.format(last=2), VIOLATION * 2) == 2


@pytest.mark.parametrize("log, report", [
    (ROUTE_LOG.format(last=0), VIOLATION),
    (ROUTE_LOG.format(last=3), VIOLATION),
    ("[INFO DRT-0199]   Number of violations = three.\n", ""),
    ("", ""),
])
def test_route_violations_that_disagree_or_are_missing_fail(log, report):
    with pytest.raises(run.FlowError):
        run.route_violations(log, report)


# Annotation and check_setup

ANNOTATION = """\
Found {count} unannotated drivers.
 clkload0/Y
 trial\\[5\\]$_DFFE_PN1P__1/HI
Found 0 partially unannotated drivers.
FLOATING clkload0/Y
{floating}
"""


def test_open_outputs_may_lack_parasitics():
    run.check_annotation(ANNOTATION.format(count=2, floating="FLOATING trial[5]$_DFFE_PN1P__1/HI"))


@pytest.mark.parametrize("text", [
    ANNOTATION.format(count=2, floating=""),
    ANNOTATION.format(count=3, floating="FLOATING trial[5]$_DFFE_PN1P__1/HI"),
    ANNOTATION.format(count=2, floating="").replace("Found 0 partially", "Found 1 partially"),
    "Found 0 unannotated drivers.\n",
])
def test_connected_drivers_without_parasitics_fail(text):
    with pytest.raises(run.FlowError):
        run.check_annotation(text)


def test_check_setup_must_be_silent():
    run.check_setup_clean("CHECK_SETUP_BEGIN\nCHECK_SETUP_END\n")
    with pytest.raises(run.FlowError):
        run.check_setup_clean("CHECK_SETUP_BEGIN\nWarning: There is 1 unconstrained endpoint.\nCHECK_SETUP_END\n")
    with pytest.raises(run.FlowError):
        run.check_setup_clean("CHECK_SETUP_BEGIN\n")


# Final timing on a known design

def feedthrough(folder):
    """cal_sar as one wire from cmp to every output, as an odb and its SPEF."""
    netlist = folder / "feedthrough.v"
    netlist.write_text(
        "module cal_sar (clk, en, cmp, rstb, cmp_en, trim, done);\n"
        "  input clk, en, cmp;\n  output rstb, cmp_en, done;\n  output [5:0] trim;\n"
        + "".join(f"  assign {name} = cmp;\n" for name in OUTPUTS)
        + "endmodule\n")

    odb = folder / "feedthrough.odb"
    script = folder / "build.tcl"
    script.write_text(
        f"read_lef {PLATFORM / 'lef/sky130_fd_sc_hd.tlef'}\n"
        f"read_lef {PLATFORM / 'lef/sky130_fd_sc_hd_merged.lef'}\n"
        f"read_liberty {SLOW_LIB}\n"
        f"read_verilog {netlist}\n"
        "link_design cal_sar\n"
        f"write_db {odb}\n")
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    spef = folder / "feedthrough.spef"
    header = ['*SPEF "IEEE 1481-1998"', '*DESIGN "cal_sar"', '*DATE "0"', '*VENDOR "test"',
              '*PROGRAM "test"', '*VERSION "1"', '*DESIGN_FLOW "NETLIST_TYPE_VERILOG"',
              "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER [ ]", "*T_UNIT 1 NS",
              "*C_UNIT 1 PF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", ""]
    nets = ["*D_NET cmp 0.001", "*CONN", "*P cmp I"] + [f"*P {name} O" for name in OUTPUTS]
    nets += ["*CAP", "1 cmp 0.001", "*RES"]
    nets += [f"{number} cmp {name} 1.0" for number, name in enumerate(OUTPUTS, 1)]
    nets += ["*END", ""]
    for name in ("clk", "en"):
        nets += [f"*D_NET {name} 0.0001", "*CONN", f"*P {name} I", "*CAP", f"1 {name} 0.0001",
                 "*END", ""]
    spef.write_text("\n".join(header + nets))
    return odb, spef


def test_feedthrough_has_the_known_slacks(tmp_path):
    odb, spef = feedthrough(tmp_path)
    figures = run.time_corner("slow", SLOW_LIB, odb, spef, tmp_path)

    # cmp is valid 300 ns after either edge and every output is due 500 ns
    # after it, so 200 ns remain less the input driver's delay into nine
    # 5 fF loads (0.32 ns at the slow corner).
    assert 199.0 < figures["setup_slack_ns"] < 200.0
    assert figures["cmp_trim_slack_ns"] == figures["setup_slack_ns"]

    # Both ends of the hold check sit on the same edge
    assert 0.0 < figures["hold_slack_ns"] < 1.0
    assert figures["cmp_hold_slack_ns"] == figures["hold_slack_ns"]


def test_unrouted_design_fails_the_layout_check(tmp_path):
    odb, _ = feedthrough(tmp_path)
    with pytest.raises(run.FlowError):
        run.layout_figures(odb, tmp_path)


def test_missing_parasitics_fail(tmp_path):
    odb, spef = feedthrough(tmp_path)
    spef.unlink()
    with pytest.raises(run.FlowError):
        run.time_corner("slow", SLOW_LIB, odb, spef, tmp_path)


def test_garbled_parasitics_fail(tmp_path):
    odb, spef = feedthrough(tmp_path)
    spef.write_text(spef.read_text().replace("*D_NET cmp 0.001", "*D_NET cmp"))
    with pytest.raises(run.FlowError):
        run.time_corner("slow", SLOW_LIB, odb, spef, tmp_path)


# GDS DRC report

LYRDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories><category><name>npc.2</name></category></categories>
 <items>
{items} </items>
</report-database>
"""

ITEM = "  <item>\n   <category>'npc.2'</category>\n   <cell>cal_sar</cell>\n  </item>\n"


def test_gds_drc_counts_every_marker():
    assert run.gds_drc_items(LYRDB.format(items="")) == 0
    assert run.gds_drc_items(LYRDB.format(items=ITEM * 3)) == 3


@pytest.mark.parametrize("text", ["", LYRDB.format(items=ITEM).split("</report-database>")[0]])
def test_missing_or_cut_gds_drc_report_fails(text):
    with pytest.raises(run.FlowError):
        run.gds_drc_items(text)


# Magic DRC

MAGIC_LISTING = "Loading DRC CIF style.\nMAGIC_CHILDREN 3\nMAGIC_DRC_BEGIN\n{rules}MAGIC_DRC_END\n"


def test_magic_drc_adds_the_boxes_of_every_rule():
    assert run.magic_drc_items(MAGIC_LISTING.format(rules="No errors found.\n")) == 0
    rules = "RULE 22 poly overlap of poly contact < 0.08um in one direction (licon.8a)\nRULE 3 x (m1.2)\n"
    assert run.magic_drc_items(MAGIC_LISTING.format(rules=rules)) == 25


@pytest.mark.parametrize("text", [
    "",
    MAGIC_LISTING.format(rules="RULE 1 x\n").split("MAGIC_DRC_END")[0],
    MAGIC_LISTING.format(rules="poly overlap of poly contact\n"),
    MAGIC_LISTING.format(rules="").replace("MAGIC_CHILDREN 3", "MAGIC_CHILDREN 0"),
    MAGIC_LISTING.format(rules="").replace("MAGIC_CHILDREN 3\n", ""),
])
def test_missing_cut_or_unparsed_magic_listing_fails(text):
    with pytest.raises(run.FlowError):
        run.magic_drc_items(text)


def one_cell_top(source, cell, path):
    """A top cell cal_sar holding one standard cell, taken from a library GDS."""
    library = gdstk.read_gds(str(source))
    cells = {item.name: item for item in library.cells}
    out = gdstk.Library(unit=library.unit, precision=library.precision)
    for item in [cells[cell]] + cells[cell].dependencies(True):
        out.add(item)
    top = gdstk.Cell("cal_sar")
    top.add(gdstk.Reference(cells[cell]))
    out.add(top)
    out.write_gds(str(path))
    return path


def test_magic_drc_finds_the_platform_cells_licon_fault(tmp_path):
    # The platform's copy of clkdlybuf4s15_1 has two poly contacts with
    # 0.07 um of poly on one side; the kit's copy has none. Alone, either cell
    # also shows Magic's tap and latch-up rules, which a placed row satisfies.
    platform = one_cell_top(PLATFORM / "gds/sky130_fd_sc_hd.gds",
                            "sky130_fd_sc_hd__clkdlybuf4s15_1", tmp_path / "platform.gds")
    kit = one_cell_top(KIT_CELL_GDS, "sky130_fd_sc_hd__clkdlybuf4s15_1", tmp_path / "kit.gds")
    platform_text = run.magic_drc(platform, tmp_path).read_text()
    kit_text = run.magic_drc(kit, tmp_path).read_text()
    assert "(licon.8a)" in platform_text and "(licon.8a)" not in kit_text
    assert run.magic_drc_items(platform_text) == run.magic_drc_items(kit_text) + 2
