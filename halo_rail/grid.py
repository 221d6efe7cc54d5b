import math

SLEWS = [0.005, 0.007, 0.01, 0.02, 0.05, 0.1, 0.14, 0.2, 0.4, 0.7, 1.2, 2.0]   # ns, 20 to 80 %
LOADS = [0.0, 0.002, 0.005, 0.015, 0.035, 0.07, 0.15, 0.3, 0.6]                 # pF
HIDDEN_LOAD = 0.005                                                             # pF, one fanout
CLEARANCE = 0.01                                                                # least distance of an unseen point from a grid line
MAX_DOUBLINGS = 8


def slews(default_max_transition):
    if default_max_transition <= SLEWS[-1]:
        raise ValueError(f"default_max_transition {default_max_transition} ns is inside the slew axis")
    return SLEWS + [default_max_transition]


def next_load(last, transition, limit):
    """The load after the last one, or None once the output transition there passes the limit."""
    if transition > limit:
        return None
    if last >= LOADS[-1] * 2 ** MAX_DOUBLINGS:
        raise ValueError(f"output transition still under {limit} at {last} pF after {MAX_DOUBLINGS} doublings")
    return round(last * 2, 6)


def midpoint(low, high):
    """Geometric midpoint, arithmetic in an interval that starts at zero."""
    if low < 0 or high <= low:
        raise ValueError(f"bad interval [{low}, {high}]")
    return (low + high) / 2 if low == 0 else math.sqrt(low * high)


def interval_midpoints(axis):
    """Midpoints of the first, the middle and the last interval."""
    if len(axis) < 4:
        raise ValueError(f"axis {axis} is too short for three unseen intervals")
    middle = (len(axis) - 2) // 2
    found = [midpoint(axis[0], axis[1]), midpoint(axis[middle], axis[middle + 1]), midpoint(axis[-2], axis[-1])]
    for value in found:
        if distance_to_grid(value, axis) <= CLEARANCE:
            raise ValueError(f"unseen point {value:g} lies within {CLEARANCE:.0%} of a grid line of {axis}")
    return found


def unseen_points(slew_axis, load_axis):
    """The diagonal cells (first, middle, last) and the two off-diagonal corners: slow input into a light
    load, where short-circuit energy is largest, and fast input into a heavy load."""
    slow = interval_midpoints(slew_axis)
    heavy = interval_midpoints(load_axis)
    return [(slow[0], heavy[0]), (slow[1], heavy[1]), (slow[2], heavy[2]), (slow[2], heavy[0]), (slow[0], heavy[2])]


def unseen_slews(slew_axis):
    return interval_midpoints(slew_axis)


def distance_to_grid(value, axis):
    """Smallest relative distance from value to a grid line; the zero line counts in absolute terms of the next line."""
    distances = []
    for line in axis:
        scale = line if line > 0 else axis[1]
        distances.append(abs(value - line) / scale)
    return min(distances)
