import numpy as np
import pytest

from halo_rail import measure
from halo_rail.measure import MeasureError

VDD = 1.2
HEADER = {"input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
          "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
          "slew_lower_threshold_pct_rise": 20.0, "slew_lower_threshold_pct_fall": 20.0,
          "slew_upper_threshold_pct_rise": 80.0, "slew_upper_threshold_pct_fall": 80.0,
          "slew_derate_from_library": 1.0}
TIME = np.linspace(0.0, 2e-9, 2001)          # 1 ps step


def ramp(start, length, rising):
    share = np.clip((TIME - start) / length, 0.0, 1.0)
    return VDD * (share if rising else 1.0 - share)


# CROSSING

def test_crossing_interpolates_between_samples():
    assert measure.crossing([0.0, 1.0], [0.0, 1.2], 0.3, True) == pytest.approx(0.25)


def test_crossing_falling_edge():
    assert measure.crossing([0.0, 1.0, 2.0], [1.2, 1.2, 0.0], 0.9, False) == pytest.approx(1.25)


def test_crossing_ignores_the_other_direction():
    time = [0.0, 1.0, 2.0, 3.0]
    value = [1.2, 0.0, 0.0, 1.2]
    assert measure.crossing(time, value, 0.6, True) == pytest.approx(2.5)


def test_crossing_after_a_given_time():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    value = [0.0, 1.2, 0.0, 0.0, 1.2]
    assert measure.crossing(time, value, 0.6, True) == pytest.approx(0.5)
    assert measure.crossing(time, value, 0.6, True, after=2.0) == pytest.approx(3.5)


def test_last_crossing_at_or_before_a_given_time():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    value = [0.0, 1.2, 0.0, 1.2, 1.2]
    assert measure.last_crossing(time, value, 0.6, True) == pytest.approx(2.5)
    assert measure.last_crossing(time, value, 0.6, True, before=2.0) == pytest.approx(0.5)
    assert measure.last_crossing(time, value, 0.6, False) == pytest.approx(1.5)
    with pytest.raises(MeasureError, match="no rise"):
        measure.last_crossing(time, value, 0.6, True, before=0.4)


def test_last_crossing_of_columns_of_different_length():
    with pytest.raises(MeasureError, match="garbled"):
        measure.last_crossing([0.0, 1.0, 2.0], [0.0, 1.2], 0.6, True)


def test_crossing_never_reached():
    with pytest.raises(MeasureError):
        measure.crossing(TIME, ramp(0.1e-9, 0.5e-9, True) * 0.5 / VDD, 0.6, True)


def test_crossing_empty_waveform():
    with pytest.raises(MeasureError):
        measure.crossing([], [], 0.6, True)


def test_crossing_columns_of_different_length():
    with pytest.raises(MeasureError):
        measure.crossing([0.0, 1.0, 2.0], [0.0, 1.2], 0.6, True)


# DELAY AND TRANSITION

def test_delay_and_transition_of_an_inverting_edge():
    vin = ramp(0.1e-9, 0.2e-9, True)
    vout = ramp(0.25e-9, 0.5e-9, False)
    t_in, delay, transition = measure.delay_and_transition(TIME, vin, vout, VDD, True, False, HEADER)
    assert t_in == pytest.approx(0.2e-9)
    assert delay == pytest.approx(0.5e-9 - 0.2e-9)
    assert transition == pytest.approx(0.6 * 0.5e-9)


def test_delay_and_transition_of_a_rising_output():
    vin = ramp(0.1e-9, 0.2e-9, False)
    vout = ramp(0.3e-9, 0.1e-9, True)
    t_in, delay, transition = measure.delay_and_transition(TIME, vin, vout, VDD, False, True, HEADER)
    assert delay == pytest.approx(0.35e-9 - 0.2e-9)
    assert transition == pytest.approx(0.06e-9)


def test_transition_divided_by_the_slew_derate():
    header = dict(HEADER, slew_derate_from_library=0.5)
    vin = ramp(0.1e-9, 0.2e-9, True)
    vout = ramp(0.3e-9, 0.1e-9, True)
    _, _, transition = measure.delay_and_transition(TIME, vin, vout, VDD, True, True, header)
    assert transition == pytest.approx(0.06e-9 / 0.5)


def test_output_that_never_switches():
    vin = ramp(0.1e-9, 0.2e-9, True)
    with pytest.raises(MeasureError):
        measure.delay_and_transition(TIME, vin, np.full(TIME.size, VDD), VDD, True, False, HEADER)


def test_output_that_stops_short_of_the_upper_threshold():
    vin = ramp(0.1e-9, 0.2e-9, True)
    vout = 0.75 * ramp(0.3e-9, 0.2e-9, True)
    with pytest.raises(MeasureError):
        measure.delay_and_transition(TIME, vin, vout, VDD, True, True, HEADER)


def coupled(rising, depth, edge=True):
    """An output that the input first pushes towards its new rail by depth (share of VDD), then past its old rail
    by 3 %, from 0.1 to 0.3 ns, before its own edge from 0.4 to 0.6 ns (20 to 80 % in 0.12 ns)."""
    push = np.interp(TIME, [0.1e-9, 0.15e-9, 0.2e-9, 0.25e-9, 0.3e-9], [0.0, depth, -0.03, -0.03, 0.0])
    start = ramp(0.4e-9, 0.2e-9, rising) if edge else np.full(TIME.size, 0.0 if rising else VDD)
    return start + (VDD if rising else -VDD) * push


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("depth", [0.19, 0.21, 0.49, 0.51, 0.79, 0.81])
def test_edge_of_an_output_that_coupling_first_takes_past_a_threshold(rising, depth):
    vin = ramp(0.1e-9, 0.1e-9, rising)
    t_in, delay, transition = measure.delay_and_transition(TIME, vin, coupled(rising, depth), VDD, rising, rising, HEADER)
    assert t_in == pytest.approx(0.15e-9)
    assert delay == pytest.approx(0.35e-9)
    assert transition == pytest.approx(0.12e-9)


@pytest.mark.parametrize("rising", [True, False])
def test_output_that_coupling_takes_past_every_threshold_but_that_makes_no_edge(rising):
    vin = ramp(0.1e-9, 0.1e-9, rising)
    with pytest.raises(MeasureError, match="not at the rail it switched to"):
        measure.delay_and_transition(TIME, vin, coupled(rising, 0.9, edge=False), VDD, rising, rising, HEADER)


@pytest.mark.parametrize("rising, final, fails", [(True, 0.89, True), (True, 0.91, False), (False, 0.11, True), (False, 0.09, False)])
def test_output_final_level_around_its_rail(rising, final, fails):
    vin = ramp(0.1e-9, 0.2e-9, True)
    vout = np.where(TIME < 1.0e-9, ramp(0.3e-9, 0.2e-9, rising), final * VDD)
    if fails:
        with pytest.raises(MeasureError):
            measure.delay_and_transition(TIME, vin, vout, VDD, True, rising, HEADER)
    else:
        measure.delay_and_transition(TIME, vin, vout, VDD, True, rising, HEADER)


def test_output_that_returns_to_the_rail_it_left():
    vin = ramp(0.1e-9, 0.2e-9, True)
    vout = np.where(TIME < 1.0e-9, ramp(0.3e-9, 0.2e-9, True), 0.0)
    with pytest.raises(MeasureError):
        measure.delay_and_transition(TIME, vin, vout, VDD, True, True, HEADER)


# IPOWER AND CHARGE

@pytest.mark.parametrize("before, after", [(2e-9, 5e-10), (5e-10, 2e-9)])
def test_ipower_baseline_steps_at_the_edge(before, after):
    time = np.array([0.0, 1.0, 2.0, 3.0])
    supply = np.array([10.0, 20.0, 30.0, 40.0])
    current = measure.ipower(time, supply, 1.5, before, after)
    assert current == pytest.approx([10.0 - before, 20.0 - before, 30.0 - after, 40.0 - after])


def test_charge_of_a_triangle():
    time = [0.0, 1e-10, 2e-10]
    assert measure.charge(time, [0.0, 1e-4, 0.0]) == pytest.approx(1e-14)


def test_charge_window_ends_between_samples():
    time = [0.0, 1.0, 2.0]
    current = [1.0, 1.0, 3.0]
    assert measure.charge(time, current, end=1.5) == pytest.approx(1.0 + 0.5 * (1.0 + 2.0) / 2)


def test_charge_window_ends_on_a_sample():
    assert measure.charge([0.0, 1.0, 2.0], [1.0, 1.0, 3.0], end=1.0) == pytest.approx(1.0)


def test_charge_window_ends_before_the_run():
    with pytest.raises(MeasureError):
        measure.charge([1.0, 2.0], [1.0, 1.0], end=0.5)


def test_cut_places_a_sample_on_the_end_of_every_column():
    time, current, voltage = measure.cut([0.0, 1e-12, 3e-12, 6e-12], 4.5e-12, [0.0, 2e-3, 1e-3, 0.0], [1.2, 1.0, 0.4, 0.0])
    assert time == pytest.approx([0.0, 1e-12, 3e-12, 4.5e-12])
    assert current[-1] == pytest.approx(0.5e-3) and voltage[-1] == pytest.approx(0.2)
    assert measure.charge(time, current) == pytest.approx(measure.charge([0.0, 1e-12, 3e-12, 6e-12], [0.0, 2e-3, 1e-3, 0.0], 4.5e-12))


def test_cut_on_a_sample_adds_none():
    time, current = measure.cut([0.0, 1.0, 2.0], 1.0, [1.0, 1.0, 3.0])
    assert list(time) == [0.0, 1.0] and list(current) == [1.0, 1.0]


# SETTLING

START = 20e-12
SPAN = 100e-12                                  # s, the first window is START + SPAN


def window(doubling):
    return measure.window_end(START, SPAN, doubling)


def edge_with_tail(edge_charge, tail, doublings=2, tail_from=None, tail_until=None):
    """A 50 ps triangle of the given charge, then a constant tail current between two times."""
    stop = window(doublings)
    time = np.unique(np.concatenate([np.linspace(0.0, 200e-12, 2001), np.geomspace(200e-12, stop, 4001)]))
    triangle = np.interp(time, [START, START + 25e-12, START + 50e-12], [0.0, edge_charge / 25e-12, 0.0])
    after = time >= (tail_from if tail_from is not None else START + 50e-12)
    if tail_until is not None:
        after &= time <= tail_until
    return time, triangle + np.where(after, tail, 0.0)


def tail_adding(share, edge_charge, doubling=0):
    """Tail current from the edge on whose next doubling adds the given share of the charge at its end."""
    here, there = window(doubling) - START - 50e-12, window(doubling + 1) - START - 50e-12
    return share * edge_charge / ((there - here) - share * there)


def test_window_doubles_from_the_ramp_start():
    assert window(0) == pytest.approx(120e-12)
    assert window(1) == pytest.approx(220e-12)
    assert window(3) == pytest.approx(820e-12)


def test_settled_just_under_the_share():
    edge = 100e-15
    time, current = edge_with_tail(edge, tail_adding(0.99e-3, edge))
    total, used = measure.settled(time, current, START, SPAN)
    assert used == 0
    assert total == pytest.approx(measure.charge(time, current, window(0)))


def test_settled_just_over_the_share_waits_a_doubling():
    edge = 100e-15
    time, current = edge_with_tail(edge, tail_adding(1.01e-3, edge), doublings=3, tail_until=window(1))
    assert measure.settled(time, current, START, SPAN)[1] == 1


def test_settled_just_over_the_share_asks_for_a_longer_run():
    edge = 100e-15
    time, current = edge_with_tail(edge, tail_adding(1.01e-3, edge), doublings=1)
    assert measure.settled(time, current, START, SPAN) == (None, 1)


def test_settled_just_under_the_floor():
    step = 0.0099e-15 / (window(1) - window(0))
    time, current = edge_with_tail(1e-15, step, tail_from=window(0))
    total, used = measure.settled(time, current, START, SPAN)
    assert used == 0 and total == pytest.approx(1e-15, rel=1e-3)


def test_settled_just_over_the_floor():
    step = 0.0101e-15 / (window(1) - window(0))
    time, current = edge_with_tail(1e-15, step, doublings=1, tail_from=window(0))
    assert measure.settled(time, current, START, SPAN) == (None, 1)


def test_settled_floor_holds_for_a_negative_tail():
    step = -0.0099e-15 / (window(1) - window(0))
    time, current = edge_with_tail(1e-15, step, tail_from=window(0))
    assert measure.settled(time, current, START, SPAN)[1] == 0


@pytest.mark.parametrize("share, settles", [(0.99, True), (1.01, False)])
def test_settled_drift_around_the_leakage_current(share, settles):
    leakage = 1e-6                              # 0.1 fC over the first doubling, ten times the floor
    time, current = edge_with_tail(1e-15, share * leakage, doublings=1, tail_from=window(0))
    found = measure.settled(time, current, START, SPAN, leakage=leakage)
    assert (found[1] == 0) if settles else (found == (None, 1))


def test_settled_drift_under_a_negative_leakage_current():
    time, current = edge_with_tail(1e-15, 0.99e-6, doublings=1, tail_from=window(0))
    assert measure.settled(time, current, START, SPAN, leakage=-1e-6)[1] == 0


def node_wave(time, start_value, end_value, reached):
    return np.where(time < reached, start_value, end_value)


@pytest.mark.parametrize("offset, settles", [(0.0119, True), (0.0121, False), (-0.0121, False)])
def test_settled_node_around_one_percent_of_vdd(offset, settles):
    time, current = edge_with_tail(100e-15, 0.0, doublings=1)
    nodes = {"net1": np.full(time.size, 0.5 + offset)}
    found = measure.settled(time, current, START, SPAN, nodes, {"net1": 0.5}, 1.2)
    assert (found[1] == 0) if settles else (found == (None, 1))


def test_settled_waits_for_the_slowest_of_two_nodes():
    time, current = edge_with_tail(100e-15, 0.0, doublings=4)
    nodes = {"fast": node_wave(time, 0.0, 1.2, 0.95 * window(0)), "slow": node_wave(time, 0.0, 1.2, 0.95 * window(2))}
    found = measure.settled(time, current, START, SPAN, nodes, {"fast": 1.2, "slow": 1.2}, 1.2)
    assert found[1] == 2
    swapped = {"fast": nodes["slow"], "slow": nodes["fast"]}
    assert measure.settled(time, current, START, SPAN, swapped, {"fast": 1.2, "slow": 1.2}, 1.2)[1] == 2


def test_settled_on_a_later_doubling():
    time, current = edge_with_tail(100e-15, 10e-6, doublings=4, tail_until=window(2))
    total, used = measure.settled(time, current, START, SPAN)
    assert used == 2
    assert total == pytest.approx(100e-15 + 10e-6 * (window(2) - START - 50e-12), rel=1e-3)


def test_settled_gives_up_after_the_last_doubling():
    time, current = edge_with_tail(100e-15, 10e-6, doublings=3)
    with pytest.raises(MeasureError, match="3 doublings"):
        measure.settled(time, current, START, SPAN, doublings=3)


def test_settled_run_shorter_than_the_first_doubling():
    time, current = edge_with_tail(100e-15, 0.0, doublings=1)
    keep = time <= 0.5 * (window(0) + window(1))
    with pytest.raises(MeasureError, match="before the first doubling"):
        measure.settled(time[keep], current[keep], START, SPAN)


def test_settled_node_without_a_target():
    time, current = edge_with_tail(100e-15, 0.0)
    with pytest.raises(MeasureError, match="targets"):
        measure.settled(time, current, START, SPAN, {"net1": np.zeros(time.size)}, {}, 1.2)


def test_settled_node_without_vdd():
    time, current = edge_with_tail(100e-15, 0.0)
    with pytest.raises(MeasureError, match="vdd"):
        measure.settled(time, current, START, SPAN, {"net1": np.zeros(time.size)}, {"net1": 0.0})


def test_doublings_stop_at_twenty_or_at_the_horizon():
    assert measure.doublings_within(START, 50e-12) == measure.DOUBLINGS
    span = (measure.HORIZON - START) / 2 ** 12
    assert measure.doublings_within(START, span * 0.999) == 12
    assert measure.doublings_within(START, span * 1.001) == 11


# STEP SIZE OVER AN EDGE

def test_largest_step_counts_the_samples_either_side():
    time = [0.0, 1.0, 2.0, 4.0, 4.5, 9.0]
    assert measure.largest_step(time, 2.5, 4.2) == pytest.approx(2.0)
    assert measure.largest_step(time, 4.1, 4.4) == pytest.approx(0.5)
    assert measure.largest_step(time, 1.0, 4.5) == pytest.approx(2.0)


@pytest.mark.parametrize("time", [[0.0, 5.0, 5.5, 6.0], [0.0, 0.5, 1.0, 6.0]])
def test_largest_step_finds_the_wide_one_on_either_side(time):
    assert measure.largest_step(time, 0.6, 5.4) == pytest.approx(5.0)


def test_largest_step_outside_the_run():
    with pytest.raises(MeasureError):
        measure.largest_step([0.0, 1.0], 2.0, 3.0)
