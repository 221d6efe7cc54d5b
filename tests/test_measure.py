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


# SETTLING

WINDOW = 1e-9
EXTENSION = 1e-10


def edge_with_tail(edge_charge, tail, stop=WINDOW + 3 * EXTENSION, tail_until=None):
    """A 100 ps triangle of the given charge on top of a constant tail current."""
    time = np.linspace(0.0, stop, int(round(stop / 1e-12)) + 1)
    triangle = np.interp(time, [0.0, 50e-12, 100e-12], [0.0, edge_charge / 50e-12, 0.0])
    steady = np.full(time.size, tail) if tail_until is None else np.where(time <= tail_until, tail, 0.0)
    return time, triangle + steady


def tail_adding(share, edge_charge):
    """Tail current whose extension adds the given share of the charge at the window's end."""
    return share * edge_charge / (EXTENSION - share * (WINDOW + EXTENSION))


def test_settled_just_under_the_share():
    edge = 100e-15
    time, current = edge_with_tail(edge, tail_adding(0.99e-3, edge))
    total, used = measure.settled(time, current, WINDOW, EXTENSION)
    assert used == 1
    assert total == pytest.approx(measure.charge(time, current, WINDOW + EXTENSION))


def test_settled_just_over_the_share_runs_out_of_extensions():
    edge = 100e-15
    time, current = edge_with_tail(edge, tail_adding(1.01e-3, edge))
    with pytest.raises(MeasureError):
        measure.settled(time, current, WINDOW, EXTENSION)


def test_settled_just_over_the_share_asks_for_a_longer_run():
    edge = 100e-15
    time, current = edge_with_tail(edge, tail_adding(1.01e-3, edge), stop=WINDOW + EXTENSION)
    assert measure.settled(time, current, WINDOW, EXTENSION) == (None, 1)


def test_settled_just_under_the_floor():
    time, current = edge_with_tail(1e-15, 0.0099e-15 / EXTENSION)
    total, used = measure.settled(time, current, WINDOW, EXTENSION)
    assert used == 1 and total == pytest.approx(1e-15 + 0.0099e-15 * 11, rel=1e-3)


def test_settled_just_over_the_floor():
    time, current = edge_with_tail(1e-15, 0.0101e-15 / EXTENSION)
    with pytest.raises(MeasureError):
        measure.settled(time, current, WINDOW, EXTENSION)


def test_settled_floor_holds_for_a_negative_tail():
    time, current = edge_with_tail(1e-15, -0.0099e-15 / EXTENSION)
    assert measure.settled(time, current, WINDOW, EXTENSION)[1] == 1


def test_settled_on_the_second_extension():
    time, current = edge_with_tail(100e-15, 10e-6, tail_until=WINDOW + EXTENSION)
    total, used = measure.settled(time, current, WINDOW, EXTENSION)
    assert used == 2
    assert total == pytest.approx(100e-15 + 10e-6 * (WINDOW + EXTENSION), rel=1e-3)


def test_settled_on_the_third_extension():
    time, current = edge_with_tail(100e-15, 10e-6, tail_until=WINDOW + 2 * EXTENSION)
    assert measure.settled(time, current, WINDOW, EXTENSION)[1] == 3


def test_settled_needs_a_fourth_extension():
    time, current = edge_with_tail(100e-15, 10e-6, tail_until=WINDOW + 3 * EXTENSION, stop=WINDOW + 4 * EXTENSION)
    with pytest.raises(MeasureError):
        measure.settled(time, current, WINDOW, EXTENSION)


def test_settled_run_shorter_than_the_first_extension():
    time, current = edge_with_tail(100e-15, 0.0, stop=WINDOW + 0.5 * EXTENSION)
    with pytest.raises(MeasureError):
        measure.settled(time, current, WINDOW, EXTENSION)
