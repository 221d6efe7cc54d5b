import bisect

import numpy as np

ALIGNMENTS = ("input", "peak", "charge")
SLEW_SCALES = ("linear", "inverse")   # how the blend weighs the two slews around a point
LEVELS = (0.2, 0.8)      # share of the peak between which a slope is taken


class WaveformError(Exception):
    pass


# MEASURES

def charge(time, current):
    time, current = _checked(time, current)
    return float(np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(time)))


def peak(time, current):
    """Largest current and its time."""
    time, current = _checked(time, current)
    index = int(np.argmax(current))
    return float(current[index]), float(time[index])


def slopes(time, current):
    """Rising and falling slope of the main pulse, each between 20 and 80 % of the peak on its own side.

    The crossings nearest the peak are taken, so a spike ahead of the pulse does not enter the rising slope
    as long as the current drops below 20 % of the peak between them."""
    time, current = _checked(time, current)
    index = int(np.argmax(current))
    top = current[index]
    if top <= 0:
        raise WaveformError("the current has no positive peak")
    low, high = (level * top for level in LEVELS)
    rise_low, rise_high = _nearest(time, current, index, low, -1), _nearest(time, current, index, high, -1)
    fall_high, fall_low = _nearest(time, current, index, high, 1), _nearest(time, current, index, low, 1)
    if rise_low is None or fall_low is None:
        raise WaveformError("the current does not fall below 20 % of its peak on both sides")
    return (high - low) / (rise_high - rise_low), (high - low) / (fall_low - fall_high)


def _nearest(time, current, index, level, step):
    """Time at which the current first drops below level, walking from the peak in direction step."""
    below = np.nonzero(current[index::step] < level)[0]
    if len(below) == 0:
        return None
    outer = index + step * below[0]
    inner = outer - step
    return time[outer] + (level - current[outer]) * (time[inner] - time[outer]) / (current[inner] - current[outer])


def _checked(time, current):
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or len(time) < 2:
        raise WaveformError(f"a waveform needs matching time and value lists of two samples or more, "
                            f"got {time.shape} and {current.shape}")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(current)):
        raise WaveformError("the waveform holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise WaveformError("the time list does not rise")
    return time, current


# INTERPOLATION

def weights(axis, value, scale="linear"):
    """Index of the interval that holds value and the weight of its upper end, linear in value or in its inverse."""
    if len(axis) < 2:
        raise WaveformError(f"axis {axis} has fewer than two points")
    if not axis[0] <= value <= axis[-1]:
        raise WaveformError(f"{value:g} lies outside the grid [{axis[0]:g}, {axis[-1]:g}]")
    if scale not in SLEW_SCALES:
        raise WaveformError(f"unknown slew scale {scale}; choose one of {', '.join(SLEW_SCALES)}")
    index = min(bisect.bisect_right(axis, value) - 1, len(axis) - 2)
    low, high = axis[index], axis[index + 1]
    if scale == "inverse":
        if low <= 0:
            raise WaveformError(f"an axis from {low:g} has no inverse scale")
        return index, (1 / low - 1 / value) / (1 / low - 1 / high)
    return index, (value - low) / (high - low)


def surrounding(edge, slew, load, scale="linear"):
    """The grid points around (slew, load) with their bilinear weights, the slew weight taken on the given
    scale; a hidden edge has one load."""
    i, a = weights(edge["slews"], slew, scale)
    if len(edge["loads"]) == 1:
        if abs(load - edge["loads"][0]) > 1e-9 * max(1.0, edge["loads"][0]):
            raise WaveformError(f"a hidden edge has one load, {edge['loads'][0]:g} pF, not {load:g} pF")
        return [((i, 0), 1 - a), ((i + 1, 0), a)]
    j, b = weights(edge["loads"], load)
    return [((i, j), (1 - a) * (1 - b)), ((i + 1, j), a * (1 - b)), ((i, j + 1), (1 - a) * b), ((i + 1, j + 1), a * b)]


def interpolate(edge, slew, load, alignment="peak", scale="linear"):
    """Ipower and output voltage at a slew (ns) and load (pF) inside the grid, from the surrounding grid
    waveforms of one edge of a PWL library. Returns time, current and voltage lists. The blend weighs the
    slews on the given scale, and its charge is the bilinear charge of the grid waveforms in any case."""
    waves, wanted = [], 0.0
    for ((i, j), weight), (_, linear) in zip(surrounding(edge, slew, load, scale), surrounding(edge, slew, load)):
        point = edge["points"][i][j]
        time, current = _checked(point["t"], point["i"])
        _, voltage = _checked(point["t"], point["v"])
        waves.append((time, current, voltage, weight))
        wanted += linear * charge(*_closed(time, current, voltage, weight)[:2])
    return blend(waves, alignment, wanted)


def blend(waves, alignment="peak", wanted=None):
    """Weighted blend of (time, current, voltage, weight) waveforms.

    A warp maps the target time onto each waveform's own time through landmarks that lie at the weighted
    mean of the waveforms' own landmarks, linear in between, so that like features meet before they are
    blended. The warp changes each waveform's charge, so the blend then gets back the wanted charge (by
    default the weighted sum of their charges) by a correction in proportion to its own magnitude. A
    correction in proportion to the current itself would blow up where the charge nearly cancels."""
    if alignment not in ALIGNMENTS:
        raise WaveformError(f"unknown alignment {alignment}; choose one of {', '.join(ALIGNMENTS)}")
    waves = [_closed(*wave) for wave in waves]
    start = min(wave[0][0] for wave in waves)
    end = max(wave[0][-1] for wave in waves)
    inner = [np.array(_landmarks(time, current, alignment)) for time, current, _, _ in waves]

    # Landmarks that come in another order on one waveform (a peak ahead of the input crossing on one
    # and behind it on another) would pair unlike features, so such a blend falls back to the input.
    orders = {tuple(np.argsort(mark, kind="stable")) for mark in inner}
    marks = [np.concatenate([[start], np.sort(mark), [end]]) for mark in inner]
    if len(orders) > 1 or any(np.any(np.diff(mark) <= 0) for mark in marks):
        marks = [np.array([start, end]) for _ in waves]
    target = np.sum([weight * mark for mark, (_, _, _, weight) in zip(marks, waves)], axis=0)

    # Every sample of every waveform mapped to target time, so the blend is linear between two nodes
    grid = np.unique(np.concatenate([np.interp(time, mark, target) for mark, (time, _, _, _) in zip(marks, waves)]
                                    + [target]))
    current = np.zeros_like(grid)
    voltage = np.zeros_like(grid)
    for mark, (time, amps, volts, weight) in zip(marks, waves):
        own = np.interp(grid, target, mark)
        current += weight * np.interp(own, time, amps, left=0.0, right=0.0)
        voltage += weight * np.interp(own, time, volts)

    if wanted is None:
        wanted = sum(weight * charge(time, amps) for time, amps, _, weight in waves)
    size = charge(grid, np.abs(current))
    if size > 0:
        current += (wanted - charge(grid, current)) * np.abs(current) / size
    return grid, current, voltage


def _closed(time, current, voltage, weight):
    """The waveform with a zero current placed just outside each end. A waveform may start on a current
    (a hidden edge measured after the opposite edge), and the blend must see it as zero outside its span
    without a trapezoid across the step."""
    before = time[0] - 1e-3 * (time[1] - time[0])
    after = time[-1] + 1e-3 * (time[-1] - time[-2])
    return (np.concatenate([[before], time, [after]]), np.concatenate([[0.0], current, [0.0]]),
            np.concatenate([[voltage[0]], voltage, [voltage[-1]]]), weight)


def _landmarks(time, current, alignment):
    if alignment == "input":
        return []
    if alignment == "peak":
        return [0.0, float(time[int(np.argmax(current))])]
    # Fractions of the absolute charge, so a current that changes sign still gives rising landmarks
    magnitude = np.concatenate([[0.0], np.cumsum(0.5 * np.abs(current[1:] + current[:-1]) * np.diff(time))])
    if magnitude[-1] <= 0:
        return []
    return list(np.interp([0.1, 0.3, 0.5, 0.7, 0.9], magnitude / magnitude[-1], time))
