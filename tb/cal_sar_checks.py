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


def expected_changes(clock_edges, start, stop, trials, final):
    """Output changes for en high from start to stop, as (time, value) lists by output.

    clock_edges holds (time, level) of every clk edge, sorted by time. A change falls
    on an edge of the table, and every output that is not idle returns to idle at stop.
    """
    after = [(time, level) for time, level in clock_edges if time > start]
    raw = []

    def add(time, name, value):
        if time is not None and time < stop:
            raw.append((time, name, value))

    # en taken on the first edge, confirmed on the next
    confirm = after[1][0] if len(after) > 1 else None
    rises = [time for time, level in after if level == 1 and confirm is not None and time > confirm]

    def rise(index):
        return rises[index] if index < len(rises) else None

    add(confirm, "cmp_en", 1)
    for index, code in enumerate(trials[1:] + [final]):
        add(rise(index), "trim", code)
    add(rise(5), "cmp_en", 0)
    add(rise(5), "rstb", 1)
    if rise(7) is not None:
        add(next((time for time, level in after if level == 0 and time > rise(7)), None), "done", 1)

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
    """Between 0 and one step inside the trim range, and beyond it only at code 0 or 63."""
    value = residue(trim, code, offset)
    inside = -TOLERANCE < value <= trim.step_v + TOLERANCE
    at_end = (code == 0 and value <= 0) or (code == 63 and value > trim.step_v)
    return inside or at_end
