import numpy as np

SETTLE_SHARE = 1e-3          # of the edge's charge
SETTLE_FLOOR = 0.01e-15      # C
EXTENSIONS = 3


class MeasureError(Exception):
    pass


def crossing(time, value, level, rising, after=None):
    """First time that value crosses level in the given direction, linearly interpolated."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.size < 2 or time.size != value.size:
        raise MeasureError("waveform is empty or garbled")
    start = 0 if after is None else int(np.searchsorted(time, after))
    above = value >= level
    for index in range(max(start, 1), time.size):
        if rising and not above[index - 1] and above[index]:
            break
        if not rising and above[index - 1] and not above[index]:
            break
    else:
        sense = "rise" if rising else "fall"
        raise MeasureError(f"no {sense} through {level:.4g} V")
    t0, t1, v0, v1 = time[index - 1], time[index], value[index - 1], value[index]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def edge_times(time, value, vdd, rising, thresholds, after=None):
    """Times at the delay threshold and at the lower and upper slew thresholds, all in percent of vdd."""
    middle, lower, upper = (vdd * pct / 100 for pct in thresholds)
    if rising:
        first = crossing(time, value, lower, True, after)
        return crossing(time, value, middle, True, after), first, crossing(time, value, upper, True, first)
    first = crossing(time, value, upper, False, after)
    return crossing(time, value, middle, False, after), first, crossing(time, value, lower, False, first)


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


def ipower(time, supply, t_edge, before, after):
    """Supply current less the DC current of the vector in force: before the edge, then after it."""
    time, supply = np.asarray(time, float), np.asarray(supply, float)
    return supply - np.where(time < t_edge, before, after)


def charge(time, current, end=None):
    time, current = np.asarray(time, float), np.asarray(current, float)
    if end is not None:
        keep = time <= end
        if not keep.any():
            raise MeasureError(f"window end {end:g} s lies before the run")
        stop = int(keep.sum())
        if stop < time.size and time[stop - 1] < end:
            value = current[stop - 1] + (current[stop] - current[stop - 1]) * (end - time[stop - 1]) / (time[stop] - time[stop - 1])
            time = np.append(time[:stop], end)
            current = np.append(current[:stop], value)
        else:
            time, current = time[:stop], current[:stop]
    return float(np.trapezoid(current, time))


def settled(time, current, window, extension):
    """Charge over the first window whose next extension adds under 0.1 % of it or under 0.01 fC.

    Returns (charge, extensions used), or (None, extensions checked) when the run ends before the
    rule is met; raises when three extensions do not settle it."""
    if time[-1] < (window + extension) * (1 - 1e-5):
        raise MeasureError(f"run ends at {time[-1]:g} s, before the first extension ({window + extension:g} s)")
    for step in range(1, EXTENSIONS + 1):
        end = window + step * extension
        if time[-1] < end * (1 - 1e-5):
            return None, step - 1
        here = charge(time, current, end - extension)
        there = charge(time, current, end)
        if abs(there - here) < max(SETTLE_SHARE * abs(there), SETTLE_FLOOR):
            return there, step
    raise MeasureError(f"charge not settled after {EXTENSIONS} extensions of {extension:g} s")
