"""Trip temperature by bisection on wake-and-decide results."""
from dataclasses import dataclass, field


class BisectionError(RuntimeError):
    pass


@dataclass
class Trip:
    temperature: float
    low: float
    high: float
    decisions: dict = field(default_factory=dict)


def bisect_trip(decide, bracket, resolution=0.5, step=4.0, extensions=5, limits=(-40.0, 150.0)):
    """Find where decide(temperature) turns from False (cool) to True (hot).

    bracket is a pair of temperatures in either order. If both ends give the
    same decision, the bracket is moved outwards by step, which doubles each
    time, at most extensions times and never past limits. Returns the middle of the last bracket, whose
    width is at most resolution.
    """
    if resolution <= 0:
        raise ValueError("resolution must be positive")
    low, high = sorted(float(t) for t in bracket)
    if low == high:
        raise ValueError("bracket has zero width")
    decisions = {}

    def run(temperature):
        if temperature not in decisions:
            decisions[temperature] = bool(decide(temperature))
        return decisions[temperature]

    for _ in range(extensions + 1):
        hot_low, hot_high = run(low), run(high)
        if not hot_low and hot_high:
            break
        if hot_low and not hot_high:
            raise BisectionError(f"flag set at {low} C and clear at {high} C: decision is not monotonic")
        if hot_low:
            high, low = low, max(low - step, limits[0])
        else:
            low, high = high, min(high + step, limits[1])
        step *= 2
        if low == high:
            break
    else:
        raise BisectionError(f"no trip found after {extensions} extensions, last bracket {low} to {high} C")
    if run(low) or not run(high):
        raise BisectionError(f"no trip between {limits[0]} and {limits[1]} C")

    while high - low > resolution * (1 + 1e-9):
        middle = 0.5 * (low + high)
        if run(middle):
            high = middle
        else:
            low = middle
    return Trip(0.5 * (low + high), low, high, decisions)
