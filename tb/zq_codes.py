"""The ZQ codes that the model's replica asks for: where its node crosses 2/3 vdd."""

import numpy as np

CODES = 64


def crossing_code(levels_v, target_v):
    """Of the two neighbouring codes whose levels lie either side of target_v, the one nearer it. The
    levels may rise or fall with the code; a table that never crosses, or crosses more than once, fails."""
    levels = np.asarray(levels_v, dtype=float)
    if levels.ndim != 1 or levels.size < 2 or not np.all(np.isfinite(levels)):
        raise ValueError("the levels must be two or more finite numbers")
    above = levels > target_v
    turns = np.flatnonzero(above[1:] != above[:-1])
    if turns.size == 0:
        raise ValueError(f"no code crosses {target_v:.4g} V")
    if turns.size > 1:
        raise ValueError(f"the levels cross {target_v:.4g} V {turns.size} times")
    low = int(turns[0])
    return low if abs(levels[low] - target_v) <= abs(levels[low + 1] - target_v) else low + 1


def target_v(lane):
    return 2 * float(lane.figures["vdd"]) / 3


def pull_up_code(lane):
    """The pull-up code nearest the crossing against the lane's resistor."""
    return crossing_code([lane.replica_v(0, code, 0) for code in range(CODES)], target_v(lane))


def pull_down_code(lane, pull_up):
    """The pull-down code nearest the crossing against two pull-up copies at pull_up."""
    return crossing_code([lane.replica_v(1, pull_up, code) for code in range(CODES)], target_v(lane))
