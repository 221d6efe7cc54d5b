import math

import numpy as np

from halo_rail import measure

START = 20e-12               # s, ramp start after the operating point
FIRST_DOUBLINGS = 2          # tail of a point's first run, unless a weak node makes it creep
DENSE = 2                    # breakpoint spacing over the edge, in time steps
EDGE_TRANSITIONS = 3         # expected output transitions after the ramp that the dense breakpoints cover
NEAR_DOUBLINGS = 4           # tail right after the edge, with breakpoints PER_DOUBLING apart
PER_DOUBLING = 1             # tail breakpoints per doubling
PROBE_PER_DOUBLING = 8
SPARE_DOUBLINGS = 4          # tail beyond the last window, counted from the end of the dense part
RESOLUTION = 5               # least number of largest steps in one output transition
LEAD_MARGIN = 0.1            # of the ramp, ahead of the input level at which the output starts to move
LEAD_SPACINGS = 30           # breakpoints over a slow ramp while the output is still
GUARD_TRANSITIONS = 2        # output transitions ahead of the 50 % time that must lie under the dense breakpoints
STOP_MARGIN = 1.001          # the run ends a little past its last window, off any tail breakpoint
MERGE = 1e-10                # share of the step limit within which ngspice takes a pending breakpoint as reached
CORNER_TOLERANCE = 1e-13     # relative distance of the sample that lands on an input corner


class StepError(Exception):
    pass


# EXPECTED EDGE

def along_load(probe, load, index):
    """Delay (index 0) or transition (index 1) of the probe, linear in load and extended from its end intervals."""
    loads = sorted(probe)
    values = [probe[value][index] for value in loads]
    if load < loads[0]:
        return values[0] - (values[1] - values[0]) / (loads[1] - loads[0]) * (loads[0] - load)
    if load > loads[-1]:
        return values[-1] + (values[-1] - values[-2]) / (loads[-1] - loads[-2]) * (load - loads[-1])
    return float(np.interp(load, loads, values))


def estimate(probe, slew_ns, load):
    """Output transition expected at a point (seconds): from the probe at the fastest slew for an arc, and
    from the input ramp alone for a hidden edge, whose internal nodes follow the input."""
    if probe is None:
        return max(10e-12, 0.25 * slew_ns * 1e-9)
    return max(along_load(probe, load, 1), 3e-12, 0.05 * slew_ns * 1e-9)


def expected_delay(probe, load):
    return 0.0 if probe is None else max(along_load(probe, load, 0), 0.0)


def timing(ramp, expected, delay=0.0):
    """Window end, time step, and the end of the output edge (seconds)."""
    window = START + ramp + delay + 6 * expected + 50e-12
    return window, expected / 10, START + ramp + delay + EDGE_TRANSITIONS * expected


# BREAKPOINTS

def breakpoints(span, edge, step, doublings, fine=None, per_doubling=PER_DOUBLING, start=START, lead=None, limit=None):
    """Deck values that set the time step: dense breakpoints over the input ramp and the output edge, then a
    geometric tail up to the given number of doublings of the window, all counted from the measured ramp's
    start. fine = (start, spacing, count) adds a finer window, and without it that window repeats the first
    dense breakpoints. lead = (length, spacing) puts sparser breakpoints over the start of the ramp, while
    the output is still, and the dense ones begin after it. The step limit is the run's length unless limit
    is given."""
    dense = DENSE * step
    fine_start, fine_spacing, fine_count = fine or (start, dense, 1)
    quiet, lead_spacing = lead or (0.0, dense)
    if not 0 <= quiet < edge:
        raise StepError(f"lead of {quiet:g} s does not lie inside the edge of {edge:g} s")
    stop = measure.window_end(start, span, doublings) * STOP_MARGIN
    tail = [start + edge * float(share) for share in tail_shares(per_doubling, doublings)]
    if tail[-1] < stop:
        raise StepError(f"tail breakpoints end at {tail[-1]:g} s, before the run at {stop:g} s")
    # A pulse has corners at 0, 1, 2 and 3 spacings of each period. The period is four spacings, because a
    # last corner that rounds to a hair before the next period's first one stops the run with a tiny step.
    return {"dense": f"{dense:.4e}", "period": f"{4 * dense:.4e}", "count": max(1, math.ceil((edge - quiet) / (4 * dense))),
            "fine_start": f"{fine_start:.6e}", "fine": f"{fine_spacing:.4e}", "fine_period": f"{4 * fine_spacing:.4e}",
            "fine_count": fine_count, "lead": f"{lead_spacing:.4e}", "lead_period": f"{4 * lead_spacing:.4e}",
            "lead_count": max(1, math.ceil(quiet / (4 * lead_spacing))), "lead_s": lead,
            "tail": [f"{time:.6e}" for time in tail if time < stop * 1.5],
            "tstep": f"{step:.4e}", "tstop": f"{stop:.9e}", "tmax": f"{limit:.4e}" if limit else f"{stop:.9e}",
            "limit_s": limit, "span_s": span, "edge_s": edge, "doublings": doublings,
            "fine_s": fine, "per_doubling": per_doubling, "start": f"{start:.6e}", "start_s": start,
            "dense_start": f"{start + quiet:.6e}", "dense_start_s": start + quiet}


def tail_shares(per_doubling, doublings):
    """Breakpoint times past the dense part, as multiples of its length."""
    near = [2 ** (k / per_doubling) for k in range(1, per_doubling * NEAR_DOUBLINGS + 1)]
    coarse = max(1, per_doubling // 2)
    far = [2 ** (NEAR_DOUBLINGS + k / coarse) for k in range(1, coarse * (doublings + SPARE_DOUBLINGS - NEAR_DOUBLINGS) + 1)]
    return [f"{share:.9g}" for share in near + far]


def leading(ramp, step, still):
    """Length and breakpoint spacing of the ramp's start while the output is still, or None where the dense
    breakpoints cost no more. A slow ramp otherwise carries dense breakpoints from its first picosecond, and
    ngspice restarts its step at every one."""
    if still is None:
        return None
    spacing = ramp / LEAD_SPACINGS
    quiet = ramp * (still - LEAD_MARGIN)
    if spacing <= DENSE * step or quiet < 4 * spacing:
        return None
    return quiet, spacing


def ahead_of_dense(point, middle, transition):
    """Whether an output edge with this 50 % time and transition began among the sparse breakpoints of the
    ramp's still start, where the DC transfer said that it could not."""
    return bool(point["lead_s"]) and middle - GUARD_TRANSITIONS * transition < point["dense_start_s"]


# RERUNS

def longer(point):
    full = measure.doublings_within(point["start_s"], point["span_s"])
    if point["doublings"] >= full:
        raise StepError(f"point {point['file']} ended before its charge settled, with the full tail")
    return again(point, doublings=full)


def refined(point, middle, transition):
    """The same run with breakpoints 2 * RESOLUTION to a transition over the output edge, because ngspice
    may take a whole interval in one step. A coarse run can overstate a fast transition, so a window may be
    refined again while the measured transition shrinks."""
    spacing = transition / (2 * RESOLUTION)
    if point.get("fine_s") and spacing > 0.8 * point["fine_s"][1]:
        raise StepError(f"point {point['file']} has a fine window and still too few steps over its output edge")
    fine = (max(middle - 2 * transition, 0.0), spacing, math.ceil(transition / spacing))   # four spacings a period
    return again(point, fine=fine)


def widened(point):
    if not point["lead_s"]:
        raise StepError(f"point {point['file']} has dense breakpoints from the start of its ramp and still "
                        f"an output edge ahead of them")
    return again(point, lead=None)


def kept_corner(point, gap):
    """The same run with a step limit under which ngspice keeps an input corner that a sample came gap
    seconds short of. ngspice takes a pending breakpoint as reached when a step lands within MERGE of the step
    limit ahead of it, and a creeping run lifts the limit to its own length."""
    limit = gap / (4 * MERGE)
    if limit >= float(point["tmax"]):
        raise StepError(f"point {point['file']} lost an input corner by {gap:.3g} s with a step limit of "
                        f"{point['tmax']} s, which a lower limit would not mend")
    return again(point, limit=limit)


def input_corners(point):
    """Times at which the switching input's ramps begin and end."""
    try:
        values = [float(word) for word in point["pwl"][point["pin"]].split()]
    except (KeyError, ValueError):
        raise StepError(f"point {point.get('file')} holds no PWL values for its pin") from None
    if not values or len(values) % 2:
        raise StepError(f"point {point.get('file')} holds {len(values)} PWL values for its pin, not pairs")
    return sorted({time for time in values[0::2] if time > 0})


def lost_corner(time, point):
    """Distance from the nearest sample to the first input corner that no sample lands on, or None."""
    time = np.asarray(time, float)
    if time.ndim != 1 or time.size < 2:
        raise StepError(f"point {point.get('file')} has no time axis to find its input corners on")
    for corner in input_corners(point):
        gap = float(np.min(np.abs(time - corner)))
        if gap > CORNER_TOLERANCE * corner:
            return gap
    return None


def again(point, **changed):
    """The same point with its doublings, fine window, lead or step limit changed and its other breakpoints
    kept."""
    kept = {"doublings": point["doublings"], "fine": point["fine_s"], "lead": point["lead_s"],
            "limit": point["limit_s"], **changed}
    return dict(point, **breakpoints(point["span_s"], point["edge_s"], float(point["tstep"]), kept["doublings"],
                                     kept["fine"], point["per_doubling"], point["start_s"], kept["lead"], kept["limit"]))
