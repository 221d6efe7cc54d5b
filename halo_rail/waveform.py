import bisect

import numpy as np

ALIGNMENTS = ("input", "peak", "charge")
SLEW_SCALES = ("linear", "inverse")   # how the blend weighs the two slews around a point
PEAKS = ("monotone", "blend")         # where the peak of an off-grid waveform comes from
LEVELS = (0.2, 0.8)      # share of the peak between which a slope is taken
SHARPNESS = 2            # power of the share of the peak that weighs the peak correction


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


def interpolate(edge, slew, load, alignment="peak", scale="linear", peaks="monotone"):
    """Ipower and output voltage at a slew (ns) and load (pF) inside the grid, from the surrounding grid
    waveforms of one edge of a PWL library. Returns time, current and voltage lists. The blend weighs the
    slews on the given scale, and its charge is the bilinear charge of the grid waveforms in any case. With
    peaks="monotone" the blend's peak is then moved to the monotone cubic interpolation of the grid peaks,
    because the peak saturates in load and bends in slew between grid points, where a blend of the four
    waveforms follows the chord."""
    if peaks not in PEAKS:
        raise WaveformError(f"unknown peak rule {peaks}; choose one of {', '.join(PEAKS)}")
    waves, wanted = [], 0.0
    for ((i, j), weight), (_, linear) in zip(surrounding(edge, slew, load, scale), surrounding(edge, slew, load)):
        point = edge["points"][i][j]
        time, current = _checked(point["t"], point["i"])
        _, voltage = _checked(point["t"], point["v"])
        waves.append((time, current, voltage, weight))
        wanted += linear * charge(*_closed(time, current, voltage, weight)[:2])
    time, current, voltage = blend(waves, alignment, wanted)
    if peaks == "blend":
        return time, current, voltage
    return time, reshaped(time, current, peak_target(edge, slew, load)), voltage


# PEAK BETWEEN GRID POINTS

def monotone_slopes(axis, values):
    """Slopes at the nodes of the shape-preserving cubic of Fritsch and Carlson: zero at a local extreme,
    a weighted harmonic mean of the two chords inside, a three-point slope kept to the data's shape at the
    ends."""
    axis, values = np.asarray(axis, float), np.asarray(values, float)
    if axis.ndim != 1 or axis.shape != values.shape or axis.size < 2:
        raise WaveformError(f"a monotone cubic needs matching axis and value lists of two nodes or more, "
                            f"got {axis.shape} and {values.shape}")
    if np.any(np.diff(axis) <= 0) or not np.all(np.isfinite(values)):
        raise WaveformError("a monotone cubic needs a rising axis and finite values")
    widths = np.diff(axis)
    chords = np.diff(values) / widths
    if axis.size == 2:
        return np.full(2, chords[0])
    slopes = np.zeros_like(values)
    for k in range(1, axis.size - 1):
        if chords[k - 1] * chords[k] > 0:
            left, right = 2 * widths[k] + widths[k - 1], widths[k] + 2 * widths[k - 1]
            slopes[k] = (left + right) / (left / chords[k - 1] + right / chords[k])
    slopes[0] = _end_slope(widths[0], widths[1], chords[0], chords[1])
    slopes[-1] = _end_slope(widths[-1], widths[-2], chords[-1], chords[-2])
    return slopes


def _end_slope(width, next_width, chord, next_chord):
    slope = ((2 * width + next_width) * chord - width * next_chord) / (width + next_width)
    if np.sign(slope) != np.sign(chord):
        return 0.0
    if np.sign(chord) != np.sign(next_chord) and abs(slope) > 3 * abs(chord):
        return 3 * chord
    return float(slope)


def monotone(axis, values, value):
    """The shape-preserving cubic through (axis, values) at value, which must lie on the axis."""
    axis = np.asarray(axis, float)
    slopes = monotone_slopes(axis, values)
    k, t = weights(axis.tolist(), value)
    width = axis[k + 1] - axis[k]
    return float((2 * t ** 3 - 3 * t ** 2 + 1) * values[k] + (t ** 3 - 2 * t ** 2 + t) * width * slopes[k]
                 + (3 * t ** 2 - 2 * t ** 3) * values[k + 1] + (t ** 3 - t ** 2) * width * slopes[k + 1])


def peak_target(edge, slew, load):
    """Peak current at (slew, load) from the peaks of the grid waveforms: the monotone cubic along the load
    axis at every slew, then along the logarithm of the slew, in which the fastest edges' peaks follow a
    power of the slew."""
    tops = [[peak(point["t"], point["i"])[0] for point in row] for row in edge["points"]]
    if len(edge["loads"]) == 1:
        surrounding(edge, slew, load)
        column = [row[0] for row in tops]
    else:
        column = [monotone(edge["loads"], row, load) for row in tops]
    return monotone(np.log(edge["slews"]), column, float(np.log(slew)))


def reshaped(time, current, target):
    """The current with its largest value moved to target and its charge kept. The change is weighed by the
    share of the peak to the power SHARPNESS, so that it lies mostly around the peak, and a change in
    proportion to the magnitude of the current restores the charge. A current with no positive peak, or a
    target that is not positive, is left as it is."""
    time, current = _checked(time, current)
    index = int(np.argmax(current))
    top = current[index]
    if top <= 0 or target <= 0:
        return current
    share = (np.maximum(current, 0.0) / top) ** SHARPNESS
    near, size = charge(time, current * share), charge(time, np.abs(current))
    if not size > near:
        raise WaveformError("the current has no charge outside its peak to keep the charge with")
    change = target / top - 1
    return current + change * (size * current * share - near * np.abs(current)) / (size - near)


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
