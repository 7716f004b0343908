"""cocotb bench of cal_sar, closed around the model's trim search."""

import json
import os
import random
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import Edge, FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.types import LogicArray

from cal_sar_checks import (IDLE, OUTPUTS, expected_changes, first_difference, residue, residue_in_bounds, settled,
                            trial_codes)
from model.calibration import PARAMS, load_corner, read_params

CORNERS = os.environ.get("LOGIC_CORNERS", "tt,slow_cold,fast_hot").split(",")
PARAMS_FOLDER = Path(os.environ.get("LOGIC_PARAMS", PARAMS))
RESULTS = os.environ.get("LOGIC_RESULTS")

# times in simulator steps of 1 ps
US = 1_000_000
NS = 1_000
PERIOD = 10 * US
HALF = PERIOD // 2
DECIDE_DELAY = 1 * NS
EDGE_MARGIN = 3 * NS
HORIZON = 100 * US

# en to done, from the second edge after en plus 16 half periods
DONE_AFTER_US = (85, 90)


def now():
    return get_sim_time("step")


def read(signal):
    value = signal.value
    if not value.is_resolvable:
        return str(value)
    return value.to_unsigned() if isinstance(value, LogicArray) else int(value)


class Bench:

    def __init__(self, dut, corner):
        self.dut = dut
        self.corner = corner
        self.trim = load_corner(corner, PARAMS_FOLDER)
        params = read_params(corner, PARAMS_FOLDER, ("cmp_clear_ns",))
        self.clear_delay = round(float(params["cmp_clear_ns"]) * NS)
        self.random = random.Random(f"cal_sar {corner}")
        self.offset = 0.0
        self.log = []
        self.checks = 0
        self.failures = []
        self.case = 0
        self.clock_start = None
        self.idle_code = IDLE["trim"]

    def check(self, passed, text):
        self.checks += 1
        if not passed:
            self.failures.append(f"{self.corner} case {self.case}: {text}")

    def state(self):
        return {name: read(getattr(self.dut, name)) for name in OUTPUTS}

    # model comparator

    # The comparator decides 1 ns after every clock edge on the code that trim held
    # before the edge, which the gain stage has settled to over the half period. trim
    # changes at the edge itself are the logic's next trial, not yet seen at out.
    async def decide(self):
        dut = self.dut
        while True:
            await Edge(dut.clk)
            code = self.code_before(now())
            await Timer(DECIDE_DELAY, "step")
            if read(dut.cmp_en) != 1:
                continue
            if isinstance(code, str):
                self.check(False, f"trim is {code} before a decision")
                dut.cmp.value = 0
            else:
                dut.cmp.value = int(self.trim.decision(code, self.offset))

    def code_before(self, time):
        changes = [value for when, name, value in self.log if name == "trim" and when < time]
        return changes[-1] if changes else self.idle_code

    async def clear(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.cmp_en)
            await Timer(self.clear_delay, "step")
            if read(dut.cmp_en) == 0:
                dut.cmp.value = 0

    async def watch(self, name):
        signal = getattr(self.dut, name)
        while True:
            await signal.value_change
            self.log.append((now(), name, read(signal)))

    # stimulus

    def clear_of_edges(self, time):
        """Move a time off the clock edges and the decisions that follow falling edges."""
        phase = (time - self.clock_start) % HALF
        if phase < EDGE_MARGIN:
            return time + EDGE_MARGIN - phase
        if phase > HALF - EDGE_MARGIN:
            return time + HALF - phase + EDGE_MARGIN
        return time

    async def wait_until(self, time):
        if time > now():
            await Timer(time - now(), "step")

    async def set_en(self, level):
        self.dut.en.value = level
        await ReadOnly()
        return now()

    async def start(self):
        dut = self.dut
        dut.en.value = 0
        dut.cmp.value = 0
        await Timer(1 * US, "step")
        self.clock_start = now()
        Clock(dut.clk, PERIOD, "step").start(start_high=True)
        for name in ("clk",) + OUTPUTS:
            cocotb.start_soon(self.watch(name))
        cocotb.start_soon(self.decide())
        cocotb.start_soon(self.clear())
        await Timer(2 * PERIOD, "step")
        self.check(self.state() == IDLE, f"outputs {self.state()} after the first reset, expected idle")

    async def episode(self, kind, offset, phase=None, high_for=None, low_for=None):
        """en high at a phase after a rising edge, low again after high_for, then low for low_for."""
        self.case += 1
        self.offset = offset
        trials, final = trial_codes(self.trim, offset)
        dut = self.dut
        rng = self.random

        await RisingEdge(dut.clk)
        if phase is None:
            phase = rng.randrange(0, PERIOD)
        await self.wait_until(self.clear_of_edges(now() + phase))
        start = await self.set_en(1)
        phase = (start - self.clock_start) % PERIOD
        label = f"{kind}, offset {offset * 1e3:+.2f} mV, en {phase / US:.3f} us after a rising edge"

        if high_for is None:
            high_for = HORIZON + rng.randrange(0, PERIOD)
        await self.wait_until(self.clear_of_edges(start + high_for))
        held = self.state()
        stop = await self.set_en(0)

        # idle at once
        idle = self.state()
        self.check(idle == IDLE, f"{label}: outputs {idle} in the time step en fell, expected idle")

        if low_for is None:
            low_for = PERIOD + rng.randrange(0, 2 * PERIOD)
        await Timer(low_for, "step")
        end = now()

        # output changes against the timing table
        clock_edges = [(time, value) for time, name, value in self.log if name == "clk"]
        wanted = expected_changes(clock_edges, start, stop, trials, final, DECIDE_DELAY)
        seen = {name: settled([(time, value) for time, signal, value in self.log
                               if signal == name and start <= time <= end])
                for name in OUTPUTS}
        for name in OUTPUTS:
            difference = first_difference(seen[name], wanted[name])
            self.check(difference is None, f"{label}: {name} {self.describe(difference, start)}")
        self.idle_code = self.code_before(end + 1)
        self.log = [entry for entry in self.log if entry[0] > end - 2 * PERIOD]
        return label, start, held, seen

    @staticmethod
    def describe(difference, start):
        if difference is None:
            return "as expected"

        def change(entry):
            if entry is None:
                return "nothing"
            time, value = entry
            return f"{value} at +{(time - start) / US:.3f} us"
        got, expected = difference
        return f"changed to {change(got)}, expected {change(expected)}"

    async def search(self, kind, offset, phase=None):
        label, start, held, seen = await self.episode(kind, offset, phase)
        trim = self.trim
        code = held["trim"]
        predicted = trim.search(offset)
        self.check(code == predicted, f"{label}: final code {code}, model search gives {predicted}")

        if isinstance(code, int):
            self.check(residue_in_bounds(trim, code, offset),
                       f"{label}: residue {residue(trim, code, offset) * 1e3:+.2f} mV at code {code}, "
                       f"expected 0 to {trim.step_v * 1e3:.2f} mV")
        else:
            self.check(False, f"{label}: final code {code} unknown, no residue")

        done_at = next((time for time, value in seen["done"] if value == 1), None)
        delay = None if done_at is None else (done_at - start) / US
        low, high = DONE_AFTER_US
        self.check(delay is not None and low <= delay <= high and held["done"] == 1,
                   f"{label}: done {held['done']} {delay} us after en, expected 1 within {low} to {high} us")

        # six decisions in 30 us
        enabled = [time for time, value in seen["cmp_en"]]
        search = None if len(enabled) < 2 else (enabled[1] - enabled[0]) / US
        self.check(search is not None and abs(search - 30) < 1e-6,
                   f"{label}: cmp_en high for {search} us, expected 30 us for six decisions")

        # release length, from rstb to done
        rstb_at = next((time for time, value in seen["rstb"] if value == 1), None)
        release = None if done_at is None or rstb_at is None else (done_at - rstb_at) / US
        self.check(release is not None and release >= 50,
                   f"{label}: release {release} us from rstb to done, expected at least 50 us")

    async def abort(self, offset, during):
        """en falls during the search or the release, then the search runs again."""
        if during == "search":
            window = (11 * US, 34 * US)
        else:
            window = (41 * US, 84 * US)
        high_for = self.random.randrange(*window)
        label, _, held, _ = await self.episode(f"en low during the {during}", offset, high_for=high_for)
        if during == "search":
            landed = held["cmp_en"] == 1
        else:
            landed = held["rstb"] == 1 and held["done"] == 0
        self.check(landed, f"{label}: outputs {held} when en fell, not in the {during}")
        await self.search(f"search after en low during the {during}", offset)

    async def short_pulse(self):
        width = self.random.randrange(EDGE_MARGIN, PERIOD - EDGE_MARGIN)
        offset = self.random.uniform(-0.25, 0.25)
        await self.episode(f"en pulse of {width / US:.3f} us", offset, high_for=width, low_for=12 * PERIOD)

    def offsets(self, count):
        reach = 32 * self.trim.step_v
        return [self.random.uniform(-1.05 * reach, 1.05 * reach) for _ in range(count)]

    def report(self):
        if RESULTS:
            with open(RESULTS, "a") as results:
                results.write(json.dumps({"corner": self.corner, "checks": self.checks,
                                          "failures": self.failures}) + "\n")


@cocotb.test()
@cocotb.parametrize(corner=CORNERS)
async def calibration(dut, corner):
    bench = Bench(dut, corner)
    step = bench.trim.step_v
    await bench.start()

    # en phases at the extremes of the table
    for phase, offset in zip((0, HALF - EDGE_MARGIN, HALF, PERIOD - EDGE_MARGIN), bench.offsets(4)):
        await bench.search("edge phase", offset, phase)

    # ends of the trim range and beyond
    for offset in (0.0, 31.5 * step, -31.5 * step, 0.3, -0.3):
        await bench.search("range end", offset)

    for offset in bench.offsets(12):
        await bench.search("random", offset)

    # en lowered mid-way
    for during in ("search", "release") * 4:
        await bench.abort(bench.offsets(1)[0], during)

    for _ in range(6):
        await bench.short_pulse()

    bench.report()
    assert not bench.failures, f"{len(bench.failures)} of {bench.checks} checks failed"
