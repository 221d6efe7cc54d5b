import math

import pytest

from halo_rail import grid

TT_MAX_TRANSITION = 2.5074   # ns, default_max_transition of the tt header


def load_axis(points):
    axis = [0.0, 0.002, 0.005, 0.015, 0.035, 0.07, 0.15, 0.3, 0.6]
    while len(axis) < points:
        axis.append(axis[-1] * 2)
    return axis


def clear_of_every_line(value, axis):
    """More than 1 % from every grid line; the zero line is judged against the next line."""
    for line in axis:
        scale = line if line > 0 else axis[1]
        if abs(value - line) <= 0.01 * scale:
            return False
    return True


# SLEW AXIS

def test_slew_axis_ends_at_the_header_limit():
    assert grid.slews(TT_MAX_TRANSITION) == [0.005, 0.007, 0.01, 0.015, 0.02, 0.03, 0.04, 0.05, 0.1, 0.14, 0.2, 0.4, 0.7,
                                             1.2, 2.0, TT_MAX_TRANSITION]


def test_slew_axis_holds_the_report_cases():
    axis = grid.slews(TT_MAX_TRANSITION)
    assert 0.1 in axis and 2.0 in axis


def test_slew_axis_limit_just_above_the_last_point():
    assert grid.slews(2.0001)[-1] == 2.0001


def test_slew_axis_limit_on_the_last_point():
    with pytest.raises(ValueError):
        grid.slews(2.0)


def test_load_axis_holds_the_report_cases():
    assert 0.015 in grid.LOADS and 0.15 in grid.LOADS


def test_a21oi_2_gains_load_points_under_150_ff():
    assert grid.loads("sg13g2_a21oi_2") == [0.0, 0.002, 0.005, 0.01, 0.015, 0.025, 0.035, 0.05, 0.07, 0.1, 0.15, 0.3, 0.6]
    assert grid.loads("sg13g2_nand3_1") == grid.LOADS


@pytest.mark.parametrize("cell", ["sg13g2_inv_1", "sg13g2_nor4_2"])
def test_rising_outputs_that_bend_at_ff_gain_10_ff(cell):
    assert grid.loads(cell) == sorted(grid.LOADS + [0.01])
    assert all(clear_of_every_line(middle, grid.loads(cell)) for middle in grid.interval_midpoints(grid.loads(cell)))


# LOAD DOUBLING

def doubled_axis(transition_at, limit):
    loads = list(grid.LOADS)
    while True:
        following = grid.next_load(loads[-1], transition_at(loads[-1]), limit)
        if following is None:
            return loads
        loads.append(following)


def test_next_load_doubles_under_the_limit():
    assert grid.next_load(0.6, 1.0, TT_MAX_TRANSITION) == pytest.approx(1.2)


def test_next_load_at_the_limit_keeps_doubling():
    assert grid.next_load(0.6, TT_MAX_TRANSITION, TT_MAX_TRANSITION) == pytest.approx(1.2)


def test_next_load_just_over_the_limit_closes_the_axis():
    assert grid.next_load(0.6, TT_MAX_TRANSITION * (1 + 1e-9), TT_MAX_TRANSITION) is None


def test_next_load_on_the_last_allowed_doubling():
    last = 0.6 * 2 ** grid.MAX_DOUBLINGS
    assert grid.next_load(last / 2, 1.0, TT_MAX_TRANSITION) == pytest.approx(last)
    assert grid.next_load(last, 3.0, TT_MAX_TRANSITION) is None


def test_next_load_one_doubling_too_many():
    with pytest.raises(ValueError):
        grid.next_load(0.6 * 2 ** grid.MAX_DOUBLINGS, 1.0, TT_MAX_TRANSITION)


def test_load_axis_closes_one_point_past_the_crossing():
    assert doubled_axis(lambda load: 3.0 * load, TT_MAX_TRANSITION) == load_axis(10)


def test_buf_8_load_axis_reaches_thirteen_points():
    loads = doubled_axis(lambda load: 0.3 * load, TT_MAX_TRANSITION)
    assert len(loads) == 13 and loads[-1] == pytest.approx(9.6)


# MIDPOINTS

def test_midpoint_of_the_first_load_interval_is_arithmetic():
    assert grid.midpoint(0.0, 0.005) == pytest.approx(0.0025)


def test_midpoint_elsewhere_is_geometric():
    assert grid.midpoint(0.1, 0.2) == pytest.approx(math.sqrt(0.02))


def test_midpoint_of_an_empty_interval():
    with pytest.raises(ValueError):
        grid.midpoint(0.1, 0.1)


def test_midpoint_of_a_negative_interval():
    with pytest.raises(ValueError):
        grid.midpoint(-0.1, 0.2)


def test_interval_midpoints_of_a_single_point_fail():
    with pytest.raises(ValueError, match="no interval"):
        grid.interval_midpoints([0.005])


# UNSEEN POINTS

def covered(unseen, slews, loads):
    """Indices of the slew and load intervals that the points lie in."""
    slew_intervals = {next(i for i in range(len(slews) - 1) if slews[i] < slew < slews[i + 1]) for slew, _ in unseen}
    load_intervals = {next(j for j in range(len(loads) - 1) if loads[j] < load < loads[j + 1]) for _, load in unseen}
    return slew_intervals, load_intervals


@pytest.mark.parametrize("points", [9, 10, 11, 12, 13])
def test_unseen_points_clear_of_every_grid_line(points):
    slews, loads = grid.slews(TT_MAX_TRANSITION), load_axis(points)
    unseen = grid.unseen_points(slews, loads)
    assert unseen
    for slew, load in unseen:
        assert clear_of_every_line(slew, slews), (slew, load)
        assert clear_of_every_line(load, loads), (slew, load)
        assert slews[0] < slew < slews[-1] and loads[0] < load < loads[-1]


@pytest.mark.parametrize("points", [9, 10, 11, 12, 13, 14])
def test_unseen_points_visit_every_interval_of_both_axes(points):
    slews, loads = grid.slews(TT_MAX_TRANSITION), load_axis(points)
    unseen = grid.unseen_points(slews, loads)
    assert covered(unseen, slews, loads) == (set(range(len(slews) - 1)), set(range(len(loads) - 1)))
    assert len(unseen) == len(set(unseen)) == max(len(slews), len(loads)) - 1 + 2


@pytest.mark.parametrize("points", [9, 13])
def test_unseen_points_hold_both_off_diagonal_corners(points):
    slews, loads = grid.slews(TT_MAX_TRANSITION), load_axis(points)
    unseen = grid.unseen_points(slews, loads)
    first_slew, last_slew = math.sqrt(0.005 * 0.007), math.sqrt(2.0 * TT_MAX_TRANSITION)
    first_load, last_load = 0.001, math.sqrt(loads[-2] * loads[-1])
    for corner in [(first_slew, first_load), (last_slew, last_load), (last_slew, first_load), (first_slew, last_load)]:
        assert any(point == pytest.approx(corner) for point in unseen), corner


def test_unseen_points_on_axes_of_four_points():
    slews, loads = [0.005, 0.1, 2.0, 2.5074], [0.0, 0.005, 0.6, 1.2]
    unseen = grid.unseen_points(slews, loads)
    middle_slews = [math.sqrt(0.005 * 0.1), math.sqrt(0.1 * 2.0), math.sqrt(2.0 * 2.5074)]
    middle_loads = [0.0025, math.sqrt(0.005 * 0.6), math.sqrt(0.6 * 1.2)]
    expected = [(middle_slews[k], middle_loads[k]) for k in range(3)] + [(middle_slews[2], middle_loads[0]),
                                                                          (middle_slews[0], middle_loads[2])]
    assert len(unseen) == len(expected)
    for point, wanted in zip(unseen, expected):
        assert point == pytest.approx(wanted)


def test_unseen_points_on_a_short_slew_axis_and_a_long_load_axis():
    slews, loads = [0.005, 0.1, 2.0, 2.5074], load_axis(13)
    unseen = grid.unseen_points(slews, loads)
    assert covered(unseen, slews, loads) == ({0, 1, 2}, set(range(12)))
    assert len(unseen) == 12 + 2


def test_unseen_points_of_one_interval_each():
    (point,) = grid.unseen_points([0.1, 0.4], [0.0, 0.01])
    assert point == pytest.approx((0.2, 0.005))


@pytest.mark.parametrize("steps", range(1, 16))
def test_diagonal_walk_visits_every_interval_in_order(steps):
    for count in range(1, steps + 1):
        walk = grid.diagonal(count, steps)
        assert len(walk) == steps and walk[0] == 0 and walk[-1] == count - 1
        assert all(0 <= later - earlier <= 1 for earlier, later in zip(walk, walk[1:]))


def test_every_cell_holds_each_grid_cell_midpoint_once_and_the_walk():
    slews, loads = [0.005, 0.1, 2.0, 2.5074], [0.0, 0.005, 0.6, 1.2]
    cells = grid.every_cell(slews, loads)
    assert len(cells) == len(set(cells)) == 3 * 3
    assert covered(cells, slews, loads) == ({0, 1, 2}, {0, 1, 2})
    assert (math.sqrt(2.0 * 2.5074), math.sqrt(0.6 * 1.2)) in cells
    assert set(grid.unseen_points(slews, loads)) <= set(cells)


def test_every_cell_of_an_axis_without_an_interval_fails():
    with pytest.raises(ValueError, match="no interval"):
        grid.every_cell([0.005], [0.0, 0.005])


def test_cell_slews_add_the_cell_points_to_the_common_axis():
    axis = grid.slews(TT_MAX_TRANSITION)
    assert grid.cell_slews(axis, "sg13g2_inv_1") == axis
    found = grid.cell_slews(axis, "sg13g2_buf_8")
    assert found == sorted(found) and set(found) - set(axis) == {0.06} and len(found) == len(axis) + 1
    assert all(clear_of_every_line(middle, found) for middle in grid.interval_midpoints(found))


def test_unseen_slews_are_every_interval_midpoint():
    slews = grid.slews(TT_MAX_TRANSITION)
    unseen = grid.unseen_slews(slews)
    assert unseen == pytest.approx([grid.midpoint(low, high) for low, high in zip(slews, slews[1:])])
    assert len(unseen) == len(slews) - 1


def test_first_unseen_load_is_1_ff():
    unseen = grid.unseen_points(grid.slews(TT_MAX_TRANSITION), load_axis(9))
    assert unseen[0][1] == pytest.approx(0.001)


def test_unseen_point_too_near_a_grid_line_fails():
    # the midpoint sits 0.985 % below 0.102 and 1.034 % below 0.1021
    with pytest.raises(ValueError, match="within 1%"):
        grid.interval_midpoints([0.1, 0.102, 0.2, 0.4])
    assert len(grid.interval_midpoints([0.1, 0.1021, 0.2, 0.4])) == 3


def test_distance_to_grid_just_past_one_percent():
    axis = [0.0, 0.005, 0.015]
    assert grid.distance_to_grid(0.015 * 1.0101, axis) > 0.01
    assert grid.distance_to_grid(0.015 * 1.0099, axis) < 0.01


def test_distance_to_the_zero_line_uses_the_next_line():
    axis = [0.0, 0.005, 0.015]
    assert grid.distance_to_grid(0.0000499, axis) < 0.01
    assert grid.distance_to_grid(0.0000501, axis) > 0.01


# CELL MIDPOINTS

CELL_SLEWS = [0.01, 0.02, 0.1, 0.4]     # ns, steps of 0.01, 0.08 and 0.3
CELL_LOADS = [0.0, 0.005, 0.05, 0.2]    # pF


@pytest.mark.parametrize("slew, load, expected", [
    (0.05, 0.01, (math.sqrt(0.02 * 0.1), math.sqrt(0.005 * 0.05))),
    (0.015, 0.001, (math.sqrt(0.01 * 0.02), 0.0025)),
    (0.3, 0.1, (math.sqrt(0.1 * 0.4), math.sqrt(0.05 * 0.2))),
    (0.02, 0.005, (math.sqrt(0.02 * 0.1), math.sqrt(0.005 * 0.05))),
    (0.01, 0.0, (math.sqrt(0.01 * 0.02), 0.0025)),
    (0.4, 0.2, (math.sqrt(0.1 * 0.4), math.sqrt(0.05 * 0.2))),
    (0.4, 0.001, (math.sqrt(0.1 * 0.4), 0.0025)),
])
def test_cell_midpoint_of_a_point_in_the_grid(slew, load, expected):
    assert grid.cell_midpoint(CELL_SLEWS, CELL_LOADS, slew, load) == pytest.approx(expected)


def test_cell_midpoint_matches_the_interval_midpoints():
    middles = grid.interval_midpoints(CELL_SLEWS), grid.interval_midpoints(CELL_LOADS)
    for index in range(3):
        point = grid.cell_midpoint(CELL_SLEWS, CELL_LOADS, CELL_SLEWS[index] * 1.001, CELL_LOADS[index] + 0.0001)
        assert point == pytest.approx((middles[0][index], middles[1][index]))


@pytest.mark.parametrize("slew, load", [(0.0099, 0.01), (0.401, 0.01), (0.05, 0.201), (0.05, -0.0001)])
def test_cell_midpoint_outside_either_axis_is_none(slew, load):
    assert grid.cell_midpoint(CELL_SLEWS, CELL_LOADS, slew, load) is None
