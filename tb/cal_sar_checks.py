"""Expected behaviour of cal_sar, from its timing table and the model's search."""

from model.calibration import MID_CODE

IDLE = {"rstb": 0, "cmp_en": 0, "trim": MID_CODE, "done": 0}
OUTPUTS = tuple(IDLE)
TOLERANCE = 1e-12


def trial_codes(trim, offset):
    """Codes in the order the comparator sees them, and the final code."""
    code, trials = 0, []
    for bit in reversed(range(6)):
        trial = code | (1 << bit)
        trials.append(trial)
        if trim.decision(trial, offset):
            code = trial
    return trials, code


def expected_changes(clock_edges, start, stop, trials, final, decide_delay):
    """Output changes for en high from start to stop, as (time, value) lists by output.

    clock_edges holds (time, level) of every clk edge, sorted by time. The search starts
    on the second edge after en, and a decision follows each edge by decide_delay. trim
    takes the next trial bit on the edge and the decided bit with the decision, so it
    first shows the previous decision, which cmp still holds. Every output that is not
    idle returns to idle at stop.
    """
    edges = [time for time, _ in clock_edges if time > start]
    raw = []

    def edge(index):
        return edges[index] if index < len(edges) else None

    def add(time, name, value):
        if time is not None and time < stop:
            raw.append((time, name, value))

    decisions = [(final >> bit) & 1 for bit in reversed(range(6))]
    add(edge(1), "cmp_en", 1)
    for number, bit in enumerate(reversed(range(6))):
        time = edge(1 + number)
        if time is None:
            break
        code = trials[number] & ~((2 << bit) - 1)
        stale = decisions[number - 1] if number else 0
        following = 1 << (bit - 1) if bit else 0
        add(time, "trim", code | (stale << bit) | following)
        add(time + decide_delay, "trim", code | (decisions[number] << bit) | following)
    add(edge(7), "cmp_en", 0)
    add(edge(7), "rstb", 1)
    add(edge(17), "done", 1)

    # back to idle when en falls
    state = dict(IDLE)
    for _, name, value in sorted(raw):
        state[name] = value
    raw += [(stop, name, IDLE[name]) for name in OUTPUTS if state[name] != IDLE[name]]

    changes = {name: [] for name in OUTPUTS}
    last = dict(IDLE)
    for time, name, value in sorted(raw):
        if value != last[name]:
            changes[name].append((time, value))
            last[name] = value
    return changes


def settled(entries):
    """A signal's changes with only the last value of each time step, and no repeats."""
    result = []
    for time, value in entries:
        if result and result[-1][0] == time:
            result.pop()
        if not result or result[-1][1] != value:
            result.append((time, value))
    return result


def first_difference(seen, wanted):
    """First pair of entries that differ, with None for a missing one, or None if the lists agree."""
    for index in range(max(len(seen), len(wanted))):
        got = seen[index] if index < len(seen) else None
        expected = wanted[index] if index < len(wanted) else None
        if got != expected:
            return got, expected
    return None


def residue(trim, code, offset):
    """out - vmid beyond the comparator's threshold at a code."""
    return trim.out_error(code, offset) - trim.comparator_offset_v


def residue_in_bounds(trim, code, offset):
    """Within half a step inside the trim range, and beyond it only at code 0 or 63."""
    value = residue(trim, code, offset)
    half = trim.step_v / 2
    inside = -half - TOLERANCE < value <= half + TOLERANCE
    at_end = (code == 0 and value <= -half) or (code == 63 and value > half)
    return inside or at_end
