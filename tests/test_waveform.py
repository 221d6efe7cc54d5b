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
    time, current, voltage = waveform.interpolate(edge(), slew, load)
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
    time, current, _ = waveform.interpolate(edge(tops), 0.03, 0.02, "input")
    # Two pulses apart in time blend lower than either weighted peak would suggest
    assert waveform.peak(time, current)[0] < bilinear(HEIGHTS, 0.03, 0.02)


def test_hidden_edge_interpolates_in_slew_alone():
    table = edge()
    hidden = {"slews": SLEWS, "loads": [0.005], "points": [[row[1]] for row in table["points"]]}
    time, current, _ = waveform.interpolate(hidden, 0.03, 0.005)
    assert waveform.peak(time, current)[0] == pytest.approx(0.5 * (HEIGHTS[1][1] + HEIGHTS[2][1]), rel=1e-3)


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
    time, current, _ = waveform.interpolate(edge(), slew, load, "peak", "inverse")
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
