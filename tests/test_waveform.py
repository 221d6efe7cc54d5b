import numpy as np
import pytest

from halo_rail import waveform
from halo_rail.waveform import WaveformError


def triangle(start, top_time, end, height, span=(-50e-12, 400e-12)):
    """Samples of a triangular current over span, zero outside [start, end]."""
    time = np.unique(np.concatenate([np.linspace(*span, 451), [start, top_time, end]]))
    current = np.interp(time, [start, top_time, end], [0.0, height, 0.0], left=0.0, right=0.0)
    return time, current


def point(time, current, voltage=None):
    voltage = np.zeros_like(time) if voltage is None else voltage
    return {"t": list(time), "i": list(current), "v": list(voltage)}


# MEASURES

def test_slopes_of_a_triangle_by_hand():
    # 1 mA reached 10 ps after the start, gone 30 ps later
    time, current = triangle(0.0, 10e-12, 40e-12, 1e-3)
    rising, falling = waveform.slopes(time, current)
    assert rising == pytest.approx(1e-3 / 10e-12, rel=1e-9)
    assert falling == pytest.approx(1e-3 / 30e-12, rel=1e-9)


def test_slopes_keep_their_side_when_the_fall_is_steeper():
    time, current = triangle(0.0, 30e-12, 40e-12, 1e-3)
    rising, falling = waveform.slopes(time, current)
    assert rising == pytest.approx(1e-3 / 30e-12, rel=1e-9)
    assert falling == pytest.approx(1e-3 / 10e-12, rel=1e-9)


def test_slopes_skip_a_spike_ahead_of_the_pulse():
    time, current = triangle(100e-12, 120e-12, 200e-12, 1e-3)
    spike_time, spike = triangle(20e-12, 21e-12, 22e-12, 0.5e-3)
    current = current + np.interp(time, spike_time, spike)
    rising, falling = waveform.slopes(time, current)
    assert rising == pytest.approx(1e-3 / 20e-12, rel=1e-9)
    assert falling == pytest.approx(1e-3 / 80e-12, rel=1e-9)


def test_charge_and_peak_of_a_triangle_by_hand():
    time, current = triangle(0.0, 10e-12, 40e-12, 1e-3)
    assert waveform.charge(time, current) == pytest.approx(0.5 * 1e-3 * 40e-12, rel=1e-12)
    assert waveform.peak(time, current) == pytest.approx((1e-3, 10e-12))


@pytest.mark.parametrize("first, second", [(1e-3, 2e-3), (2e-3, 1e-3)])
def test_peak_takes_the_larger_pulse_in_either_order(first, second):
    time, one = triangle(0.0, 10e-12, 20e-12, first)
    _, two = triangle(100e-12, 110e-12, 120e-12, second)
    top, at = waveform.peak(time, one + two)
    assert top == pytest.approx(max(first, second))
    assert at == pytest.approx(10e-12 if first > second else 110e-12)


def test_slopes_of_a_current_that_never_settles_fail():
    time = np.linspace(0.0, 10e-12, 11)
    with pytest.raises(WaveformError, match="20 %"):
        waveform.slopes(time, np.linspace(0.5e-3, 1e-3, 11))


def test_slopes_of_a_negative_current_fail():
    time, current = triangle(0.0, 10e-12, 40e-12, -1e-3)
    with pytest.raises(WaveformError, match="no positive peak"):
        waveform.slopes(time, current)


@pytest.mark.parametrize("time, current, match", [
    ([0.0, 1e-12, 2e-12], [0.0, 1e-3], "matching"),
    ([0.0], [0.0], "two samples"),
    ([0.0, 1e-12, 1e-12], [0.0, 1e-3, 0.0], "does not rise"),
    ([0.0, 1e-12, 2e-12], [0.0, float("nan"), 0.0], "not a number"),
])
def test_garbled_waveforms_fail(time, current, match):
    with pytest.raises(WaveformError, match=match):
        waveform.charge(time, current)


# INTERPOLATION

SLEWS = [0.01, 0.02, 0.04]
LOADS = [0.0, 0.01, 0.03]
HEIGHTS = [[1.0e-3, 1.3e-3, 1.7e-3], [0.8e-3, 1.1e-3, 1.6e-3], [0.5e-3, 0.9e-3, 1.2e-3]]
ENDS = [[40e-12, 60e-12, 90e-12], [50e-12, 75e-12, 110e-12], [70e-12, 95e-12, 150e-12]]


def edge(top_times=None):
    """Triangles whose heights and ends differ at every grid point; the peaks share one time unless given."""
    points = []
    for i in range(len(SLEWS)):
        row = []
        for j in range(len(LOADS)):
            top = 10e-12 if top_times is None else top_times[i][j]
            time, current = triangle(0.0, top, ENDS[i][j], HEIGHTS[i][j])
            row.append(point(time, current, np.full_like(time, 0.1 * (i + 1) + 0.01 * j)))
        points.append(row)
    return {"slews": SLEWS, "loads": LOADS, "points": points}


def bilinear(table, slew, load):
    i, a = waveform.weights(SLEWS, slew)
    j, b = waveform.weights(LOADS, load)
    return ((1 - a) * (1 - b) * table[i][j] + a * (1 - b) * table[i + 1][j] + (1 - a) * b * table[i][j + 1]
            + a * b * table[i + 1][j + 1])


@pytest.mark.parametrize("alignment", waveform.ALIGNMENTS)
def test_a_grid_point_gives_its_own_waveform(alignment):
    table = edge()
    time, current, voltage = waveform.interpolate(table, 0.02, 0.01, alignment)
    assert waveform.peak(time, current)[0] == pytest.approx(HEIGHTS[1][1], rel=1e-3)
    assert waveform.charge(time, current) == pytest.approx(0.5 * HEIGHTS[1][1] * ENDS[1][1], rel=1e-9)
    assert voltage == pytest.approx(0.21)


@pytest.mark.parametrize("slew, load", [(0.03, 0.02), (0.013, 0.004)])
def test_off_grid_in_both_axes_blends_the_four_corners(slew, load):
    # The peaks share one time, so the peak alignment warps nothing and the blend is bilinear
    time, current, voltage = waveform.interpolate(edge(), slew, load, peaks="blend")
    charges = [[0.5 * HEIGHTS[i][j] * ENDS[i][j] for j in range(3)] for i in range(3)]
    assert waveform.peak(time, current)[0] == pytest.approx(bilinear(HEIGHTS, slew, load), rel=1e-3)
    assert waveform.charge(time, current) == pytest.approx(bilinear(charges, slew, load), rel=1e-9)
    levels = [[0.1 * (i + 1) + 0.01 * j for j in range(3)] for i in range(3)]
    assert voltage == pytest.approx(bilinear(levels, slew, load))


@pytest.mark.parametrize("alignment", waveform.ALIGNMENTS)
def test_charge_equals_the_bilinear_charge_under_every_alignment(alignment):
    tops = [[8e-12, 12e-12, 20e-12], [12e-12, 18e-12, 30e-12], [20e-12, 30e-12, 45e-12]]
    table = edge(tops)
    charges = [[0.5 * HEIGHTS[i][j] * ENDS[i][j] for j in range(3)] for i in range(3)]
    time, current, _ = waveform.interpolate(table, 0.03, 0.02, alignment)
    assert waveform.charge(time, current) == pytest.approx(bilinear(charges, 0.03, 0.02), rel=0.005)


def test_peak_alignment_places_the_peak_at_the_blended_time():
    tops = [[8e-12, 12e-12, 20e-12], [12e-12, 18e-12, 30e-12], [20e-12, 30e-12, 45e-12]]
    time, current, _ = waveform.interpolate(edge(tops), 0.03, 0.02)
    assert waveform.peak(time, current)[1] == pytest.approx(bilinear(tops, 0.03, 0.02), abs=0.3e-12)


def test_input_alignment_keeps_each_peak_in_place():
    tops = [[8e-12, 12e-12, 20e-12], [12e-12, 18e-12, 30e-12], [20e-12, 30e-12, 45e-12]]
    time, current, _ = waveform.interpolate(edge(tops), 0.03, 0.02, "input", peaks="blend")
    # Two pulses apart in time blend lower than either weighted peak would suggest
    assert waveform.peak(time, current)[0] < bilinear(HEIGHTS, 0.03, 0.02)


def test_hidden_edge_interpolates_in_slew_alone():
    table = edge()
    hidden = {"slews": SLEWS, "loads": [0.005], "points": [[row[1]] for row in table["points"]]}
    time, current, _ = waveform.interpolate(hidden, 0.03, 0.005, peaks="blend")
    assert waveform.peak(time, current)[0] == pytest.approx(0.5 * (HEIGHTS[1][1] + HEIGHTS[2][1]), rel=1e-3)
    # Two slews, so the monotone cubic is the chord in the logarithm of the slew
    share = np.log(0.03 / 0.02) / np.log(0.04 / 0.02)
    time, current, _ = waveform.interpolate(hidden, 0.03, 0.005)
    assert waveform.peak(time, current)[0] == pytest.approx((1 - share) * HEIGHTS[1][1] + share * HEIGHTS[2][1], rel=1e-9)


def test_hidden_edge_at_another_load_fails():
    table = edge()
    hidden = {"slews": SLEWS, "loads": [0.005], "points": [[row[1]] for row in table["points"]]}
    with pytest.raises(WaveformError, match="one load"):
        waveform.interpolate(hidden, 0.03, 0.01)


@pytest.mark.parametrize("slew, load", [(0.0099, 0.01), (0.041, 0.01), (0.02, -0.001), (0.02, 0.031)])
def test_a_point_outside_the_grid_fails(slew, load):
    with pytest.raises(WaveformError, match="outside the grid"):
        waveform.interpolate(edge(), slew, load)


def test_unknown_alignment_fails():
    with pytest.raises(WaveformError, match="unknown alignment"):
        waveform.interpolate(edge(), 0.03, 0.02, "nokit")


def test_a_truncated_grid_waveform_fails():
    table = edge()
    table["points"][2][2]["i"] = table["points"][2][2]["i"][:-5]
    with pytest.raises(WaveformError, match="matching"):
        waveform.interpolate(table, 0.03, 0.02)


def test_charge_restored_without_blowing_up_a_current_that_nearly_cancels():
    # Each pulse is followed by a negative one of almost the same charge, so the net charge is 1 % of either
    points = []
    for top, height in ((10e-12, 1e-3), (20e-12, 0.8e-3)):
        time, current = triangle(0.0, top, 2 * top, height)
        _, dip = triangle(2 * top, 3 * top, 4 * top, -0.99 * height)
        points.append([point(time, current + dip)])
    edge = {"slews": [0.01, 0.02], "loads": [0.005], "points": points}
    time, current, _ = waveform.interpolate(edge, 0.015, 0.005)
    expected = 0.5 * sum(0.01 * height * top for top, height in ((10e-12, 1e-3), (20e-12, 0.8e-3)))
    assert waveform.charge(time, current) == pytest.approx(expected, rel=1e-6)
    assert waveform.peak(time, current)[0] <= 1.001 * 0.9e-3


# SLEW WEIGHTS IN 1/SLEW

@pytest.mark.parametrize("slew", [0.013, 0.03])
def test_inverse_slew_weight_against_a_hand_value(slew):
    i, a = waveform.weights(SLEWS, slew, "inverse")
    low, high = SLEWS[i], SLEWS[i + 1]
    assert a == pytest.approx((1 / low - 1 / slew) / (1 / low - 1 / high), rel=1e-12)
    assert waveform.weights(SLEWS, slew)[1] < a < 1     # a curve in 1/slew sags towards the slower end


@pytest.mark.parametrize("slew, load", [(0.03, 0.02), (0.013, 0.004)])
def test_inverse_slew_blend_keeps_the_bilinear_charge_and_takes_the_inverse_peak(slew, load):
    time, current, _ = waveform.interpolate(edge(), slew, load, "peak", "inverse", "blend")
    charges = [[0.5 * HEIGHTS[i][j] * ENDS[i][j] for j in range(3)] for i in range(3)]
    assert waveform.charge(time, current) == pytest.approx(bilinear(charges, slew, load), rel=1e-9)
    i, a = waveform.weights(SLEWS, slew, "inverse")
    j, b = waveform.weights(LOADS, load)
    corners = [[HEIGHTS[i + di][j + dj] for dj in (0, 1)] for di in (0, 1)]
    weighted = ((1 - a) * (1 - b) * corners[0][0] + a * (1 - b) * corners[1][0] + (1 - a) * b * corners[0][1]
                + a * b * corners[1][1])
    # The charge correction scales the blend by the ratio of the two charges, so the peak follows it
    scale = bilinear(charges, slew, load) / sum(
        weight * 0.5 * HEIGHTS[i + di][j + dj] * ENDS[i + di][j + dj]
        for (di, dj), weight in [((0, 0), (1 - a) * (1 - b)), ((1, 0), a * (1 - b)), ((0, 1), (1 - a) * b), ((1, 1), a * b)])
    assert waveform.peak(time, current)[0] == pytest.approx(weighted * scale, rel=1e-3)


def test_inverse_slew_weight_of_an_axis_from_zero_fails():
    with pytest.raises(waveform.WaveformError, match="no inverse scale"):
        waveform.weights([0.0, 0.005, 0.015], 0.002, "inverse")


def test_unknown_slew_scale_fails():
    with pytest.raises(waveform.WaveformError, match="unknown slew scale nokit"):
        waveform.interpolate(edge(), 0.03, 0.02, "peak", "nokit")


# PEAK BETWEEN GRID POINTS

def test_monotone_cubic_against_a_hand_value():
    # Chords 2 and 0.5; inner slope 9 / (5 / 2 + 4 / 0.5); the last end slope turns against its chord, so 0
    assert waveform.monotone_slopes([0.0, 1.0, 3.0], [0.0, 2.0, 3.0]) == pytest.approx([2.5, 9 / 10.5, 0.0])
    assert waveform.monotone([0.0, 1.0, 3.0], [0.0, 2.0, 3.0], 2.0) == pytest.approx(1 + 0.25 * 9 / 10.5 + 1.5, rel=1e-12)


@pytest.mark.parametrize("value", [0.3, 1.7, 2.9])
def test_monotone_cubic_keeps_a_line(value):
    axis = [0.0, 0.5, 2.0, 3.0]
    assert waveform.monotone(axis, [1.0 - 2.0 * x for x in axis], value) == pytest.approx(1.0 - 2.0 * value, rel=1e-12)


def test_monotone_cubic_never_overshoots_a_step():
    axis, values = [0.0, 1.0, 2.0, 3.0], [0.0, 0.0, 1.0, 1.0]
    found = [waveform.monotone(axis, values, value) for value in np.linspace(0.0, 3.0, 61)]
    assert min(found) >= 0.0 and max(found) <= 1.0
    assert all(later >= earlier for earlier, later in zip(found, found[1:]))


def test_monotone_cubic_is_flat_at_a_local_extreme():
    assert waveform.monotone_slopes([0.0, 1.0, 2.0], [0.0, 1.0, 0.5])[1] == 0.0


def test_monotone_cubic_of_two_nodes_is_the_chord():
    assert waveform.monotone([1.0, 3.0], [2.0, 6.0], 2.5) == pytest.approx(5.0)


@pytest.mark.parametrize("axis, values, match", [
    ([0.0, 1.0, 2.0], [0.0, 1.0], "matching"),
    ([0.0], [0.0], "two nodes"),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 2.0], "rising axis"),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 2.0], "finite"),
])
def test_monotone_cubic_of_a_garbled_table_fails(axis, values, match):
    with pytest.raises(WaveformError, match=match):
        waveform.monotone(axis, values, 0.5)


@pytest.mark.parametrize("value", [-0.1, 2.1])
def test_monotone_cubic_outside_the_axis_fails(value):
    with pytest.raises(WaveformError, match="outside the grid"):
        waveform.monotone([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], value)


def planar_edge(slews, loads):
    """Triangles whose peaks are 1 mA - 0.2 mA ln(slew / 10 ps) + 20 mA/pF load - 3 mA/pF ln(slew / 10 ps) load,
    so that every corner of the table differs and the cubic of each axis is exact."""
    def height(slew, load):
        return 1e-3 - 0.2e-3 * np.log(slew / 0.01) + 20e-3 * load - 3e-3 * np.log(slew / 0.01) * load
    points = [[point(*triangle(0.0, 10e-12, 40e-12 + 1e-9 * load, height(slew, load))) for load in loads] for slew in slews]
    return {"slews": slews, "loads": loads, "points": points}, height


@pytest.mark.parametrize("slew, load", [(0.013, 0.004), (0.06, 0.05), (0.013, 0.05), (0.06, 0.004)])
def test_peak_target_off_the_grid_in_both_axes_and_in_the_last_interval(slew, load):
    table, height = planar_edge([0.01, 0.02, 0.04, 0.08], [0.0, 0.01, 0.03, 0.06])
    assert waveform.peak_target(table, slew, load) == pytest.approx(height(slew, load), rel=1e-9)
    corners = [waveform.peak(row[j]["t"], row[j]["i"])[0] for row in (table["points"][0], table["points"][-1]) for j in (0, -1)]
    assert len(set(np.round(corners, 12))) == 4


def test_peak_target_of_a_saturating_load_lies_above_the_chord():
    # The peak rises fast to 5 fF and saturates after it, as the rising outputs of sg13g2_inv_1 do at ff
    loads, tops = [0.0, 0.002, 0.005, 0.015, 0.035], [14e-6, 78e-6, 137e-6, 246e-6, 270e-6]
    table = {"slews": [0.04, 0.05], "loads": loads,
             "points": [[point(*triangle(0.0, 10e-12, 40e-12, top)) for top in tops] for _ in range(2)]}
    chord = np.interp(0.00866, loads, tops)
    assert chord + 5e-6 < waveform.peak_target(table, 0.045, 0.00866) < tops[3]


def test_interpolated_peak_is_the_target_and_the_charge_the_bilinear_one():
    tops = [[8e-12, 12e-12, 20e-12], [12e-12, 18e-12, 30e-12], [20e-12, 30e-12, 45e-12]]
    table = edge(tops)
    time, current, _ = waveform.interpolate(table, 0.03, 0.02)
    charges = [[0.5 * HEIGHTS[i][j] * ENDS[i][j] for j in range(3)] for i in range(3)]
    assert waveform.peak(time, current)[0] == pytest.approx(waveform.peak_target(table, 0.03, 0.02), rel=1e-9)
    assert waveform.charge(time, current) == pytest.approx(bilinear(charges, 0.03, 0.02), rel=0.005)


def test_unknown_peak_rule_fails():
    with pytest.raises(WaveformError, match="unknown peak rule nokit"):
        waveform.interpolate(edge(), 0.03, 0.02, "peak", "linear", "nokit")


@pytest.mark.parametrize("share", [1.2, 0.9])
def test_reshaped_peak_meets_the_target_and_keeps_the_charge(share):
    time, current = triangle(0.0, 10e-12, 40e-12, 1e-3)
    changed = waveform.reshaped(time, current, share * 1e-3)
    assert waveform.peak(time, changed) == pytest.approx((share * 1e-3, 10e-12), rel=1e-9)
    assert waveform.charge(time, changed) == pytest.approx(waveform.charge(time, current), rel=1e-9)


@pytest.mark.parametrize("first, second", [(1e-3, 2e-3), (2e-3, 1e-3)])
def test_reshaped_moves_the_larger_pulse_in_either_order(first, second):
    time, one = triangle(0.0, 10e-12, 20e-12, first)
    _, two = triangle(100e-12, 110e-12, 120e-12, second)
    changed = waveform.reshaped(time, one + two, 2.4e-3)
    assert waveform.peak(time, changed) == pytest.approx((2.4e-3, 10e-12 if first > second else 110e-12), rel=1e-9)


@pytest.mark.parametrize("height, target", [(-1e-3, 1e-3), (1e-3, 0.0), (1e-3, -1e-4)])
def test_reshaped_leaves_a_current_without_a_positive_peak_or_target(height, target):
    time, current = triangle(0.0, 10e-12, 40e-12, height)
    assert np.array_equal(waveform.reshaped(time, current, target), current)


def test_reshaped_refuses_a_current_with_nothing_outside_its_peak():
    with pytest.raises(WaveformError, match="outside its peak"):
        waveform.reshaped([0.0, 1e-12], [1e-3, 1e-3], 2e-3)
