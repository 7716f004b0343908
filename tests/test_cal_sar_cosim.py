"""cal_sar in ngspice through d_cosim, around an ideal analog loop."""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "cal_sar_cosim.sp"
LIBRARY = ROOT / "build" / "rtl" / "cal_sar_cosim.so"
SOURCES = [ROOT / "rtl" / "cal_sar_cosim.sv", ROOT / "rtl" / "cal_sar.sv"]

VDD = 1.8
HALF = VDD / 2
STEP = 8e-3
PERIOD = 10e-6
FIRST_EDGE = 5e-6
EN_OFF = 143.7e-6
EDGE_TOLERANCE = 100e-9


def reference_search(offset):
    """Trial codes in the order they are decided, and the final code.

    During the search out sits half a step higher than it will once rstb rises.
    """
    code, trials = 32, []
    for bit in range(5, -1, -1):
        trials.append(code)
        if offset - (code - 31.5) * STEP + STEP / 2 <= 0:
            code &= ~(1 << bit)
        if bit:
            code |= 1 << (bit - 1)
    return trials, code


def rising(time, wave, after=0.0):
    above = wave > HALF
    index = np.flatnonzero(~above[:-1] & above[1:])
    times = time[index] + (HALF - wave[index]) * (time[index + 1] - time[index]) / (wave[index + 1] - wave[index])
    return times[times > after]


def falling(time, wave, after=0.0):
    return rising(time, 2 * HALF - wave, after)


@pytest.fixture(scope="module")
def library():
    assert shutil.which("make"), "make is missing"
    done = subprocess.run(["make", "-C", str(ROOT), "rtl"], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert LIBRARY.is_file(), f"make rtl left no {LIBRARY}"
    return LIBRARY


def simulate(folder, offset, en_on, en_again):
    assert shutil.which("ngspice"), "ngspice is missing"
    text = DECK.read_text().replace("$ROOT", str(ROOT))
    text, count = re.subn(r"(?m)^\.param offset=\S+ en_on=\S+ en_off=\S+ en_again=\S+$",
                          f".param offset={offset} en_on={en_on} en_off={EN_OFF} en_again={en_again}", text)
    assert count == 1, "the deck's parameter line was not found"
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    assert not re.search(r"(?im)^\s*(error|warning)\b|cannot open", log), log
    with open(folder / "cal_sar_cosim.dat") as data:
        names = data.readline().split()
        values = np.loadtxt(data)
    return {name: values[:, column] for column, name in enumerate(names)}


def sample(waves, name, when):
    return np.interp(when, waves["time"], waves[name])


def level(waves, name, when):
    volts = sample(waves, name, when)
    assert volts < 0.1 * VDD or volts > 0.9 * VDD, f"{name} is at {volts:.3f} V at {when * 1e6:.2f} us"
    return int(volts > HALF)


def code_at(waves, when):
    return sum(level(waves, f"v(trim{bit})", when) << bit for bit in range(6))


def check_idle(waves, when):
    assert code_at(waves, when) == 32, f"trim is not 32 in idle at {when * 1e6:.2f} us"
    for name in ("v(rstb)", "v(cmp_en)", "v(done)"):
        assert level(waves, name, when) == 0, f"{name} is high in idle at {when * 1e6:.2f} us"


def timing(waves, start):
    """Edges of the logic's timing table for an enable at start.

    The search starts on the second clock edge of either polarity after en, a
    decision follows every edge, rstb rises on the seventh edge and done on the
    seventeenth.
    """
    time = waves["time"]
    up = rising(time, waves["v(clk)"], start)
    down = falling(time, waves["v(clk)"], start)
    both = np.sort(np.concatenate([up, down]))
    return both[1:7], both[7], both[17]


def check_calibration(waves, offset, vmid, start, stop):
    time = waves["time"]
    decisions, searched, done_edge = timing(waves, start)
    trials, final = reference_search(offset)

    # comparator enable with the first decision
    cmp_en_up = rising(time, waves["v(cmp_en)"], start)
    assert len(cmp_en_up) and abs(cmp_en_up[0] - decisions[0]) < EDGE_TOLERANCE, "cmp_en did not rise on the second edge"
    assert level(waves, "v(cmp_en)", decisions[0] - 1e-6) == 0

    # one trial code settled before each decision
    for number, trial in enumerate(trials):
        middle = decisions[number] - PERIOD / 4
        assert code_at(waves, middle) == trial, f"trial {number + 1} is {code_at(waves, middle)}, not {trial}"
        assert level(waves, "v(rstb)", middle) == 0
        if number:
            assert level(waves, "v(cmp_en)", middle) == 1

    # six decisions in 30 us, then rstb, and done 50 us later
    rstb_up = rising(time, waves["v(rstb)"], start)
    cmp_en_down = falling(time, waves["v(cmp_en)"], start)
    assert len(rstb_up) and 0 < rstb_up[0] - searched < EDGE_TOLERANCE, "rstb did not rise on the seventh edge"
    assert len(cmp_en_down) and abs(cmp_en_down[0] - rstb_up[0]) < 20e-9, "cmp_en did not fall with rstb"
    assert abs(cmp_en_down[0] - cmp_en_up[0] - 30e-6) < EDGE_TOLERANCE, "the search did not take 30 us"
    done_up = rising(time, waves["v(done)"], start)
    assert len(done_up), "done never rose"
    assert 0 < done_up[0] - done_edge < EDGE_TOLERANCE, "done did not rise on the seventeenth edge"
    assert level(waves, "v(done)", done_edge - 1e-6) == 0
    assert done_up[0] - rstb_up[0] >= 50e-6 - EDGE_TOLERANCE, f"release of {1e6 * (done_up[0] - rstb_up[0]):.3f} us"
    assert done_up[0] - start <= 90e-6 + EDGE_TOLERANCE, f"done {1e6 * (done_up[0] - start):.2f} us after en"

    # result held while recording
    for when in np.linspace(done_up[0] + 1e-6, stop - 1e-6, 5):
        assert code_at(waves, when) == final, f"trim left {final} while recording"
        assert level(waves, "v(rstb)", when) == 1 and level(waves, "v(cmp_en)", when) == 0
        assert level(waves, "v(done)", when) == 1

    # the search leaves out within half a step of vmid inside the trim range
    residual = sample(waves, "v(out)", stop - 1e-6) - vmid
    if 0 < final < 63 or abs(residual) <= STEP / 2:
        assert abs(residual) <= STEP / 2 + 1e-9, f"residual {residual * 1e3:.3f} mV"
    else:
        assert final == (63 if residual > 0 else 0), f"residual {residual * 1e3:.3f} mV at code {final}"
    return final


OFFSETS = [
    (17.3e-3, 13.3e-6, 181.6e-6),
    (-123.1e-3, 11.2e-6, 187.9e-6),
    (1.3e-3, 18.9e-6, 175.4e-6),
    (255e-3, 14.4e-6, 183.3e-6),
    (-250e-3, 16.7e-6, 176.2e-6),
    (300e-3, 12.6e-6, 189.1e-6),
    (-300e-3, 19.8e-6, 178.8e-6),
]


@pytest.mark.parametrize("offset, en_on, en_again", OFFSETS)
def test_calibration(library, tmp_path, offset, en_on, en_again):
    waves = simulate(tmp_path, offset, en_on, en_again)
    vmid = 0.9

    check_idle(waves, 0.1e-6)
    check_idle(waves, FIRST_EDGE + PERIOD / 4)
    check_idle(waves, en_on - 0.5e-6)
    first = check_calibration(waves, offset, vmid, en_on, EN_OFF)

    # lowering en clears everything before the next clock edge
    next_edge = rising(waves["time"], waves["v(clk)"], EN_OFF)[0]
    check_idle(waves, EN_OFF + 0.1e-6)
    assert next_edge > EN_OFF + 0.1e-6
    check_idle(waves, en_again - 0.5e-6)

    second = check_calibration(waves, offset, vmid, en_again, waves["time"][-1])
    assert second == first


def test_reference_search():
    assert reference_search(0.3)[1] == 63
    assert reference_search(-0.3)[1] == 0
    assert reference_search(255e-3)[1] == 63
    assert reference_search(-250e-3)[1] == 0
    assert reference_search(17.3e-3) == ([32, 48, 40, 36, 34, 35], 34)


def test_lint():
    assert shutil.which("verilator"), "verilator is missing"
    done = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "cal_sar_cosim", *map(str, SOURCES)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "%Warning" not in done.stderr


def test_synthesis_has_no_latch():
    assert shutil.which("yosys"), "yosys is missing"
    script = f"read_slang {SOURCES[1]}; synth -top cal_sar; select -assert-none t:$*latch* t:$_DLATCH*; stat"
    done = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
