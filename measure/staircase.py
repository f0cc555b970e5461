"""Input-referred offset from decisions on a staircase of input voltage."""
import numpy as np


class StaircaseError(ValueError):
    pass


def switching_point(levels, decisions):
    """Input level at which the decisions turn from 0 to 1.

    levels and decisions are matched sequences, one decision per level, in
    any order. The split between two adjacent distinct levels that leaves the
    fewest decisions on the wrong side is taken, and its middle returned with
    the count of decisions it leaves wrong. If every decision is the same,
    the crossing lies outside the staircase and StaircaseError is raised.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    if levels.shape != decisions.shape or levels.ndim != 1 or len(levels) < 2:
        raise StaircaseError("need matched one-dimensional levels and decisions, two at least")
    if not np.all(np.isin(decisions, (0, 1))):
        raise StaircaseError("decisions must be 0 or 1")
    if np.all(decisions == decisions[0]):
        side = "above" if decisions[0] == 0 else "below"
        raise StaircaseError(f"all decisions are {int(decisions[0])}: the offset lies {side} the staircase")

    distinct = np.unique(levels)
    best = None
    for lower, upper in zip(distinct[:-1], distinct[1:]):
        wrong = int(np.sum((levels <= lower) & (decisions == 1)) + np.sum((levels >= upper) & (decisions == 0)))
        if best is None or wrong < best[0]:
            best = (wrong, 0.5 * (lower + upper))
    return best[1], best[0]
