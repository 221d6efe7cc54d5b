import math

SLEWS = [0.005, 0.007, 0.01, 0.015, 0.02, 0.03, 0.04, 0.05, 0.1, 0.14, 0.2, 0.4, 0.7, 1.2, 2.0]   # ns, 20 to 80 %
LOADS = [0.0, 0.002, 0.005, 0.015, 0.035, 0.07, 0.15, 0.3, 0.6]                                # pF

# The peak of sg13g2_a21oi_2 B1 rising grows far from linearly in load between 5 and 150 fF, so that cell
# gets load points there. The rising outputs of sg13g2_inv_1 and sg13g2_nor4_2 bend as sharply between 5 and
# 15 fF at ff, where the monotone cubic of the peaks still missed, so they get a load point at 10 fF. At ff
# the peak of sg13g2_buf_8 A falling rises from 50 to about 62 ps and falls after it, a bend that no
# interpolation between 50 and 100 ps can find, so that cell gets a slew point.
CELL_LOADS = {"sg13g2_a21oi_2": [0.01, 0.025, 0.05, 0.1], "sg13g2_inv_1": [0.01], "sg13g2_nor4_2": [0.01]}
CELL_SLEWS = {"sg13g2_buf_8": [0.06]}
HIDDEN_LOAD = 0.005                                                             # pF, one fanout
CLEARANCE = 0.01                                                                # least distance of an unseen point from a grid line
MAX_DOUBLINGS = 8


def slews(default_max_transition):
    if default_max_transition <= SLEWS[-1]:
        raise ValueError(f"default_max_transition {default_max_transition} ns is inside the slew axis")
    return SLEWS + [default_max_transition]


def cell_slews(axis, cell):
    """The slew axis of a cell: the common axis with the cell's own points."""
    return sorted(set(axis) | set(CELL_SLEWS.get(cell, [])))


def loads(cell):
    """The fixed load points of a cell, before the doublings."""
    return sorted(LOADS + CELL_LOADS.get(cell, []))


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
    """Midpoint of every interval of the axis."""
    if len(axis) < 2:
        raise ValueError(f"axis {axis} has no interval")
    found = [midpoint(low, high) for low, high in zip(axis, axis[1:])]
    for value in found:
        if distance_to_grid(value, axis) <= CLEARANCE:
            raise ValueError(f"unseen point {value:g} lies within {CLEARANCE:.0%} of a grid line of {axis}")
    return found


def diagonal(count, steps):
    """Interval index of each step of a walk of steps over count intervals, first to last, with no interval missed."""
    if steps == 1:
        return [0]
    return [math.floor(k * (count - 1) / (steps - 1) + 0.5) for k in range(steps)]


def unseen_points(slew_axis, load_axis):
    """A walk along the diagonal of the grid that visits every interval of both axes, then the two off-diagonal
    corners: slow input into a light load, where short-circuit energy is largest, and fast input into a heavy load."""
    slews = interval_midpoints(slew_axis)
    loads = interval_midpoints(load_axis)
    steps = max(len(slews), len(loads))
    found = [(slews[i], loads[j]) for i, j in zip(diagonal(len(slews), steps), diagonal(len(loads), steps))]
    for corner in ((slews[-1], loads[0]), (slews[0], loads[-1])):
        if corner not in found:
            found.append(corner)
    return found


def every_cell(slew_axis, load_axis):
    """The midpoint of every grid cell, for a review of the interpolation beyond the walk."""
    return [(slew, load) for slew in interval_midpoints(slew_axis) for load in interval_midpoints(load_axis)]


def unseen_slews(slew_axis):
    return interval_midpoints(slew_axis)


def distance_to_grid(value, axis):
    """Smallest relative distance from value to a grid line; the zero line counts in absolute terms of the next line."""
    distances = []
    for line in axis:
        scale = line if line > 0 else axis[1]
        distances.append(abs(value - line) / scale)
    return min(distances)


def cell_midpoint(slew_axis, load_axis, slew, load):
    """Midpoint of the grid cell that holds (slew, load), or None outside the grid. A point on an inner grid line
    takes the cell above it."""
    found = []
    for axis, value in ((slew_axis, slew), (load_axis, load)):
        if not axis[0] <= value <= axis[-1]:
            return None
        index = min(max(i for i, line in enumerate(axis) if line <= value), len(axis) - 2)
        found.append(midpoint(axis[index], axis[index + 1]))
    return tuple(found)
