import numpy as np
import pytest

from halo_rail import timestep
from halo_rail.timestep import StepError

RAMP = 20.41241e-12   # s


def ramp_point(**changed):
    """A rising ramp after the operating point, with a creeping tail of 57 us."""
    point = {"file": "a.txt", "pin": "A", "pwl": {"A": f"0 0 2.000000e-11 0 {timestep.START + RAMP:.6e} 1.2",
                                                  "B": "0 0 2.000000e-11 0 4.000000e-11 0"},
             **timestep.breakpoints(200e-12, 150e-12, 2.1e-12, 18)}
    return dict(point, **changed)


def preconditioned_point():
    start = timestep.START + 300e-12
    values = [(0, 1.2), (timestep.START, 1.2), (timestep.START + RAMP, 0), (start, 0), (start + RAMP, 1.2)]
    return ramp_point(pwl={"A": " ".join(f"{time:.6e} {value:g}" for time, value in values)})


# INPUT CORNERS

def test_input_corners_of_one_ramp():
    assert timestep.input_corners(ramp_point()) == pytest.approx([timestep.START, timestep.START + RAMP], rel=1e-6)


def test_input_corners_of_a_ramp_after_the_opposite_edge():
    corners = timestep.input_corners(preconditioned_point())
    assert len(corners) == 4 and corners == sorted(corners)


@pytest.mark.parametrize("pwl", [{"B": "0 0 1e-11 0"}, {"A": ""}, {"A": "0 0 2e-11"}, {"A": "0 0 2e-11 x"}])
def test_input_corners_of_a_missing_or_garbled_ramp_fail(pwl):
    with pytest.raises(StepError, match="a.txt"):
        timestep.input_corners(ramp_point(pwl=pwl))


# LOST CORNER

def samples(*times):
    return np.array(sorted([0.0, 1e-11, *times, 1e-9]))


def test_no_corner_lost_where_samples_land_on_both():
    point = ramp_point()
    assert timestep.lost_corner(samples(*timestep.input_corners(point)), point) is None


def test_ramp_end_lost_by_a_sample_a_few_femtoseconds_short():
    point = ramp_point()
    start, end = timestep.input_corners(point)
    assert timestep.lost_corner(samples(start, end - 2.81e-15, end + 0.59e-12), point) == pytest.approx(2.81e-15, rel=1e-3)


def test_ramp_start_lost_is_found_before_the_end():
    point = ramp_point()
    start, end = timestep.input_corners(point)
    assert timestep.lost_corner(samples(start + 1e-14, end), point) == pytest.approx(1e-14, rel=1e-3)


@pytest.mark.parametrize("share, lost", [(0.5, False), (2.0, True)])
def test_corner_tolerance_just_inside_and_just_past(share, lost):
    point = ramp_point()
    start, end = timestep.input_corners(point)
    off = end * (1 + share * timestep.CORNER_TOLERANCE)
    assert (timestep.lost_corner(samples(start, off), point) is not None) is lost


def test_the_last_corner_of_a_ramp_after_the_opposite_edge_counts():
    point = preconditioned_point()
    corners = timestep.input_corners(point)
    assert timestep.lost_corner(samples(*corners[:3], corners[3] - 1e-15), point) == pytest.approx(1e-15, rel=1e-3)


@pytest.mark.parametrize("time", [[], [1e-11], [[0.0, 1e-11]]])
def test_lost_corner_without_a_time_axis_fails(time):
    with pytest.raises(StepError, match="no time axis"):
        timestep.lost_corner(time, ramp_point())


# KEPT CORNER

def test_step_limit_lifted_to_the_run_unless_given():
    point = ramp_point()
    assert point["tmax"] == point["tstop"] and point["limit_s"] is None


def test_kept_corner_lowers_the_step_limit_under_the_gap_and_keeps_the_rest():
    point = ramp_point()
    kept = timestep.kept_corner(point, 2.81e-15)
    assert timestep.MERGE * float(kept["tmax"]) == pytest.approx(2.81e-15 / 4, rel=1e-3)
    assert float(kept["tmax"]) < float(point["tstop"])
    for name in ("tstop", "tstep", "dense", "period", "count", "tail", "start", "dense_start"):
        assert kept[name] == point[name], name


def test_later_reruns_keep_the_lowered_limit():
    kept = timestep.kept_corner(ramp_point(), 2.81e-15)
    refined = timestep.refined(kept, 300e-12, 20e-12)
    assert refined["tmax"] == kept["tmax"] and refined["fine_s"] is not None


@pytest.mark.parametrize("gap", [1.0, 4 * timestep.MERGE * 0.6e-3 * 1.001])
def test_kept_corner_fails_where_a_lower_limit_does_not_help(gap):
    point = ramp_point(tmax="6.0000e-04")
    with pytest.raises(StepError, match="lost an input corner"):
        timestep.kept_corner(point, gap)


def test_kept_corner_just_under_the_present_limit():
    point = ramp_point(tmax="6.0000e-04")
    assert float(timestep.kept_corner(point, 4 * timestep.MERGE * 0.6e-3 * 0.999)["tmax"]) < 6e-4
