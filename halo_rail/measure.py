import math

import numpy as np

SETTLE_SHARE = 1e-3          # of the edge's charge
SETTLE_FLOOR = 0.01e-15      # C
NODE_SHARE = 0.01            # of vdd
LEAKAGE_SHARE = 1.0          # of the leakage current after the edge
DOUBLINGS = 20
HORIZON = 100e-6             # s, no window doubles past this


class MeasureError(Exception):
    pass


def crossings(time, value, level, rising):
    """Sample index after each crossing of level in the given direction, and its linearly interpolated time."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.size < 2 or time.size != value.size:
        raise MeasureError("waveform is empty or garbled")
    above = value >= level
    index = np.flatnonzero(above[1:] != above[:-1]) + 1
    index = index[above[index] == rising]
    t0, t1, v0, v1 = time[index - 1], time[index], value[index - 1], value[index]
    return index, t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def no_crossing(level, rising):
    sense = "rise" if rising else "fall"
    return MeasureError(f"no {sense} through {level:.4g} V")


def crossing(time, value, level, rising, after=None):
    """First time that value crosses level in the given direction, linearly interpolated."""
    index, found = crossings(time, value, level, rising)
    if after is not None:
        found = found[index >= np.searchsorted(np.asarray(time, float), after)]
    if found.size == 0:
        raise no_crossing(level, rising)
    return float(found[0])


def last_crossing(time, value, level, rising, before=None):
    """Last crossing of level in the given direction, at or before the given time."""
    _, found = crossings(time, value, level, rising)
    if before is not None:
        found = found[found <= before]
    if found.size == 0:
        raise no_crossing(level, rising)
    return float(found[-1])


def edge_times(time, value, vdd, rising, thresholds):
    """Delay threshold, start and end times of the output's own edge, with thresholds in percent of vdd. The edge
    ends at the final crossing of the slew threshold nearer the rail that it goes to, and its other crossings are
    the last ones before that, because coupling from the input can take the output through the far threshold and
    back before the edge begins."""
    middle, lower, upper = (vdd * pct / 100 for pct in thresholds)
    near, far = (upper, lower) if rising else (lower, upper)
    end = last_crossing(time, value, near, rising)
    start = last_crossing(time, value, far, rising, end)
    return last_crossing(time, value, middle, rising, end), start, end


def delay_and_transition(time, vin, vout, vdd, in_rising, out_rising, header):
    sense = "rise" if in_rising else "fall"
    t_in = crossing(time, vin, vdd * header[f"input_threshold_pct_{sense}"] / 100, in_rising)
    osense = "rise" if out_rising else "fall"
    levels = [header[f"output_threshold_pct_{osense}"], header[f"slew_lower_threshold_pct_{osense}"],
              header[f"slew_upper_threshold_pct_{osense}"]]
    t_mid, t_first, t_second = edge_times(time, vout, vdd, out_rising, levels)
    final = vout[-1] / vdd
    if (out_rising and final < 0.9) or (not out_rising and final > 0.1):
        raise MeasureError(f"output ends at {final:.2f} of vdd, not at the rail it switched to")
    transition = (t_second - t_first) / header["slew_derate_from_library"]
    return t_in, t_mid - t_in, transition


def largest_step(time, start, end):
    """Largest spacing of the samples that lie in [start, end], counting the samples on either side."""
    time = np.asarray(time, float)
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    last = min(int(np.searchsorted(time, end, side="left")), time.size - 1)
    if last <= first:
        raise MeasureError(f"no samples between {start:g} and {end:g} s")
    return float(np.max(np.diff(time[first:last + 1])))


def ipower(time, supply, t_edge, before, after):
    """Supply current less the DC current of the vector in force: before the edge, then after it."""
    time, supply = np.asarray(time, float), np.asarray(supply, float)
    return supply - np.where(time < t_edge, before, after)


def cut(time, end, *columns):
    """Time and columns up to end, with a sample placed on end between two of the run's own."""
    time = np.asarray(time, float)
    columns = [np.asarray(column, float) for column in columns]
    keep = time <= end
    if not keep.any():
        raise MeasureError(f"window end {end:g} s lies before the run")
    stop = int(keep.sum())
    if stop < time.size and time[stop - 1] < end:
        return (np.append(time[:stop], end),
                *(np.append(column[:stop], np.interp(end, time, column)) for column in columns))
    return (time[:stop], *(column[:stop] for column in columns))


def charge(time, current, end=None):
    time, current = np.asarray(time, float), np.asarray(current, float)
    if end is not None:
        time, current = cut(time, end, current)
    return float(np.trapezoid(current, time))


def window_end(start, span, doubling):
    return start + span * 2 ** doubling


def doublings_within(start, span):
    """How often a window may double: twenty times, or while it stays inside the horizon."""
    return min(DOUBLINGS, max(1, int(math.floor(math.log2((HORIZON - start) / span)))))


def settled(time, current, start, span, nodes=None, targets=None, vdd=None, leakage=0.0, doublings=None):
    """Charge over the first window, start + span * 2**k, at whose end every watched node lies within 1 % of
    vdd of its target and whose next doubling adds under 0.1 % of the charge, under 0.01 fC, or under what the
    leakage current after the edge carries over that doubling.

    Returns (charge, k), or (None, k) when the run ends before the rule is met at any window it reaches;
    raises when the given number of doublings does not settle it."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    doublings = doublings_within(start, span) if doublings is None else doublings
    nodes = nodes or {}
    if set(nodes) != set(targets or {}):
        raise MeasureError(f"watched nodes {sorted(nodes)} and their targets {sorted(targets or {})} differ")
    if nodes and vdd is None:
        raise MeasureError("node targets need vdd")
    if time[-1] < window_end(start, span, 1) * (1 - 1e-5):
        raise MeasureError(f"run ends at {time[-1]:g} s, before the first doubling ({window_end(start, span, 1):g} s)")
    for doubling in range(doublings):
        end, following = window_end(start, span, doubling), window_end(start, span, doubling + 1)
        if time[-1] < following * (1 - 1e-5):
            return None, doubling
        here = charge(time, current, end)
        there = charge(time, current, following)
        if abs(there - here) >= max(SETTLE_SHARE * abs(there), SETTLE_FLOOR,
                                    LEAKAGE_SHARE * abs(leakage) * (following - end)):
            continue
        if any(abs(np.interp(end, time, wave) - targets[node]) > NODE_SHARE * vdd for node, wave in nodes.items()):
            continue
        return here, doubling
    raise MeasureError(f"charge not settled after {doublings} doublings of the window "
                       f"({window_end(start, span, doublings):g} s)")
