#------------------------------------------------------------------------------
# track.py  Core code steps from the traces of a tracking run
#------------------------------------------------------------------------------
import numpy as np

from .wrdata import DataError

# A code must stand this long to count, so no bit-skew glitch is a step.
SETTLED = 5e-9


def settled_runs(time, code, least=SETTLED):
    """(start time, code) of each stretch that holds one code for at least `least` seconds."""
    if len(time) != len(code) or len(time) < 2:
        raise DataError("code trace too short")
    if np.any(np.abs(code - np.round(code)) > 1e-9) or np.any(code < 0) or np.any(code > 63):
        raise DataError("code trace holds values that are not codes")
    changes = np.flatnonzero(np.diff(code)) + 1
    starts = np.concatenate([[0], changes])
    ends = np.concatenate([changes, [len(time) - 1]])
    runs = []
    for start, end in zip(starts, ends):
        held_for = time[end] - time[start]
        if held_for >= least or end == len(time) - 1:
            value = int(round(code[start]))
            if not runs or runs[-1][1] != value:
                runs.append((float(time[start]), value))
    return runs


def rise_times(time, level):
    """Times at which a 0/1 trace goes from 0 to 1."""
    return time[1:][(level[1:] > 0.5) & (level[:-1] <= 0.5)]


def fall_times(time, level):
    return time[1:][(level[1:] <= 0.5) & (level[:-1] > 0.5)]


def code_at(runs, at):
    """Code that stands at time `at`."""
    value = None
    for start, code in runs:
        if start <= at:
            value = code
    if value is None:
        raise DataError(f"no settled code at {at:g} s")
    return value


def after_start_up(time, code, done):
    """Start-up code and the number of core steps after it."""
    ends = rise_times(time, done)
    if len(ends) != 1:
        raise DataError(f"done rose {len(ends)} times, expected once")
    runs = settled_runs(time, code)
    start_code = code_at(runs, ends[0] + SETTLED)
    later = [run for run in runs if run[0] > ends[0] + SETTLED]
    return start_code, len(later)


def bad_steps(runs, direction):
    """Steps that are not one unit in `direction` (+1 or -1; 0 allows none)."""
    bad = 0
    for (_, before), (_, after) in zip(runs, runs[1:]):
        step = after - before
        if abs(step) != 1 or np.sign(step) != direction:
            bad += 1
    return bad


def released_walks(time, code, override):
    """Settled runs of each stretch from a release of the manual code to the next set or the end."""
    releases = fall_times(time, override)
    sets = rise_times(time, override)
    walks = []
    for release in releases:
        later_sets = sets[sets > release]
        end = later_sets[0] if len(later_sets) else time[-1] + 1
        inside = (time >= release) & (time < end)
        if np.count_nonzero(inside) < 2:
            raise DataError(f"walk released at {release:g} s has no trace")
        walks.append(settled_runs(time[inside], code[inside]))
    return walks


def walk_errors(time, code, override, start_code, offsets=(4, -4)):
    """Failures of the walks back to `start_code` from codes `offsets` away, in order.

    A start on the wrong code, each step that is not one unit toward the
    start-up code, and a final code more than one unit from it count one each.
    """
    walks = released_walks(time, code, override)
    if len(walks) != len(offsets):
        raise DataError(f"{len(walks)} walks, expected {len(offsets)}")
    errors = 0
    for runs, offset in zip(walks, offsets):
        expected = min(max(start_code + offset, 0), 63)
        first = runs[0][1]
        errors += first != expected
        errors += bad_steps(runs, int(np.sign(start_code - first)))
        errors += abs(runs[-1][1] - start_code) > 1
    return errors


def drift_walk(time, code, override, settle):
    """First code, net steps and bad steps of the one walk after a release.

    A code that has not stood still for `settle` seconds at the end of the
    run counts as one more bad step.
    """
    walks = released_walks(time, code, override)
    if len(walks) != 1:
        raise DataError(f"{len(walks)} walks, expected 1")
    runs = walks[0]
    net = runs[-1][1] - runs[0][1]
    moving = time[-1] - runs[-1][0] < settle
    return runs[0][1], net, bad_steps(runs, int(np.sign(net))) + moving
