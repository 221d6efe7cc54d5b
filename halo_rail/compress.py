import argparse
import json
import math
import resource
import sys
import time
import zipfile
from pathlib import Path

import numpy as np

from halo_rail import table

GENERATOR = "python -m halo_rail.compress"
BOUNDS = {"current_of_peak": 0.01, "charge": 0.005, "voltage_of_vdd": 0.005}
UNITS = {"time": "s", "current": "A", "voltage": "V", "slew": "ns", "load": "pF", "charge": "C"}
MARGIN = 0.98                # share of each bound that the greedy pass may use, leaving room for rounding
DIGITS = 6                   # significant digits written, unless the bounds need every digit
LOOK = 16                    # samples scanned past twice the best segment before the scan gives up


class CompressError(Exception):
    pass


# BOUNDS

def errors(t, i, v, kept_t, kept_i, kept_v, vdd):
    """Errors of the piecewise-linear reconstruction against every simulated sample: current over the peak
    of |i|, charge over |Q| of the full waveform, output voltage over vdd."""
    t, i, v = (np.asarray(values, float) for values in (t, i, v))
    kept_t, kept_i, kept_v = (np.asarray(values, float) for values in (kept_t, kept_i, kept_v))
    if kept_t.size < 2 or not kept_t.size == kept_i.size == kept_v.size:
        raise CompressError(f"kept lists of {kept_t.size}, {kept_i.size} and {kept_v.size} points")
    if not np.all(np.diff(kept_t) > 0):
        raise CompressError("kept times do not increase")
    full = np.trapezoid(i, t)
    return {"current_of_peak": share(np.max(np.abs(np.interp(t, kept_t, kept_i) - i)), np.max(np.abs(i))),
            "charge": share(abs(np.trapezoid(kept_i, kept_t) - full), abs(full)),
            "voltage_of_vdd": share(np.max(np.abs(np.interp(t, kept_t, kept_v) - v)), vdd)}


def share(error, scale):
    # A zero waveform allows no error at all, because the bounds have no absolute floor.
    if scale > 0:
        return float(error / scale)
    return 0.0 if error == 0 else float("inf")


def breaches(figures, bounds=BOUNDS):
    return [name for name, bound in bounds.items() if not figures[name] <= bound]


# SIMPLIFICATION

def greedy(t, i, v, current_tolerance, voltage_tolerance, allowance):
    """Indices kept when each segment runs from its anchor to the farthest sample that keeps every sample in
    between within the tolerances, and the charge error gathered so far within allowance at that sample.

    Each sample after the anchor allows the slopes that pass within the tolerance of it. A segment meets the
    pointwise bounds when its own slope lies inside every range before its end, and once the running
    intersection is empty no later end can. The charge error is not monotonic in the end, so while the slopes
    still fit, the scan runs on to LOOK samples past twice the best segment found."""
    charge = np.concatenate([[0.0], np.cumsum(np.diff(t) * (i[1:] + i[:-1]) / 2)])
    samples = list(zip(t.tolist(), i.tolist(), v.tolist(), charge.tolist(), allowance.tolist()))
    last = len(samples) - 1
    kept = [0]
    anchor = 0
    gathered = 0.0
    # Plain floats, because numpy calls on a few samples each cost more than the whole scan.
    while anchor < last:
        t_anchor, i_anchor, v_anchor, c_anchor, _ = samples[anchor]
        i_low = v_low = -math.inf
        i_high = v_high = math.inf
        best = anchor + 1
        best_error = None
        for end in range(anchor + 1, last + 1):
            t_end, i_end, v_end, c_end, allowed = samples[end]
            span = t_end - t_anchor
            i_slope = (i_end - i_anchor) / span
            v_slope = (v_end - v_anchor) / span
            if i_low <= i_slope <= i_high and v_low <= v_slope <= v_high:
                error = (i_anchor + i_end) * 0.5 * span - (c_end - c_anchor)
                # The next sample is always good, because a segment with nothing inside it has no error
                # beyond the rounding of the running charge.
                if -allowed <= gathered + error <= allowed or best_error is None:
                    best, best_error = end, error
            margin = current_tolerance / span
            if i_slope - margin > i_low:
                i_low = i_slope - margin
            if i_slope + margin < i_high:
                i_high = i_slope + margin
            margin = voltage_tolerance / span
            if v_slope - margin > v_low:
                v_low = v_slope - margin
            if v_slope + margin < v_high:
                v_high = v_slope + margin
            if i_low > i_high or v_low > v_high or end - anchor > 2 * (best - anchor) + LOOK:
                break
        gathered += best_error
        anchor = best
        kept.append(anchor)
    return np.array(kept)


def first_pass(t, i, v, vdd):
    """The greedy pass at MARGIN of every bound.

    The charge allowance grows with the integral of |i|, so a long quiet tail is held to a share of its own
    charge. Held to 1 % of the peak alone, a tail of 100 ns could drift by many times the edge's charge."""
    absolute = np.concatenate([[0.0], np.cumsum(np.diff(t) * (np.abs(i[1:]) + np.abs(i[:-1])) / 2)])
    allowance = MARGIN * BOUNDS["charge"] * abs(np.trapezoid(i, t)) * absolute / max(absolute[-1], np.finfo(float).tiny)
    return greedy(t, i, v, MARGIN * BOUNDS["current_of_peak"] * np.max(np.abs(i)),
                  MARGIN * BOUNDS["voltage_of_vdd"] * vdd, allowance)


def simplify(t, i, v, vdd):
    """Indices of the samples kept, first and last always among them, or every sample where the greedy pass
    misses a bound."""
    t, i, v = (np.asarray(values, float) for values in (t, i, v))
    kept = first_pass(t, i, v, vdd)
    if breaches(errors(t, i, v, t[kept], i[kept], v[kept], vdd)):
        kept = np.arange(t.size)
    return kept


def compress_point(t, i, v, vdd):
    """The point as written, and whether it needed every digit.

    Values are written to DIGITS significant digits unless the rounding alone breaches a bound, as it can on
    an edge whose charge nearly cancels."""
    kept = first_pass(t, i, v, vdd)
    stored = [[float(f"{value:.{DIGITS}g}") for value in values[kept].tolist()] for values in (t, i, v)]
    figures = errors(t, i, v, *stored, vdd) if np.all(np.diff(stored[0]) > 0) else None
    exact = figures is None or bool(breaches(figures))
    if exact:
        kept = simplify(t, i, v, vdd)
        stored = [values[kept].tolist() for values in (t, i, v)]
        figures = errors(t, i, v, *stored, vdd)
    point = {"t": stored[0], "i": stored[1], "v": stored[2], "samples": int(t.size),
             "error": {name: float(f"{value:.{DIGITS}g}") for name, value in figures.items()}}
    return point, exact


# INPUTS

def read_record(path):
    try:
        record = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise CompressError(f"{path} is missing: characterise the cell first") from None
    except (OSError, ValueError) as error:
        raise CompressError(f"{path} is garbled: {error}") from None
    try:
        if not record["edges"]:
            raise CompressError(f"{path} holds no edges")
        slews = [float(slew) for slew in record["slews"]]
        vdd, alpha = float(record["vdd"]), float(record["alpha"])
        for key, edge in record["edges"].items():
            if edge["kind"] not in ("arcs", "hidden"):
                raise CompressError(f"{path}: {key} is of kind {edge['kind']}, neither arcs nor hidden")
            if not isinstance(edge["state"], dict) or not isinstance(edge["rising"], bool):
                raise CompressError(f"{path}: {key} lacks its state or its direction")
            for name in ("delay", "transition", "charge", "input_charge") if edge["kind"] == "arcs" else ("charge", "input_charge"):
                if np.shape(edge[name]) != (len(slews), len(edge["loads"])):
                    raise CompressError(f"{path}: {key} {name} table is not {len(slews)} by {len(edge['loads'])}")
    except (KeyError, TypeError, ValueError) as error:
        raise CompressError(f"{path} is garbled: {type(error).__name__} {error}") from None
    if not vdd > 0 or not 0 < alpha < 1:
        raise CompressError(f"{path}: vdd {vdd} V or alpha {alpha} out of range")
    return record


def read_waves(path, slews, loads):
    """Every point of one edge as {(i, j): (t, i, v)}, and nothing that the record does not name."""
    try:
        with np.load(path) as data:
            arrays = {name: np.asarray(data[name], float) for name in data.files}
    except FileNotFoundError:
        raise CompressError(f"{path} is missing") from None
    except (OSError, ValueError, EOFError, KeyError, zipfile.BadZipFile) as error:
        raise CompressError(f"{path} is garbled or truncated: {error}") from None
    points = {}
    for row, slew in enumerate(slews):
        for column, load in enumerate(loads):
            names = [f"{label}_{row}_{column}" for label in "tiv"]
            absent = [name for name in names if name not in arrays]
            if absent:
                raise CompressError(f"{path} lacks {', '.join(absent)} (slew {slew} ns, load {load} pF)")
            t, i, v = (arrays.pop(name) for name in names)
            if t.ndim != 1 or t.size < 2 or not t.shape == i.shape == v.shape:
                raise CompressError(f"{path}: point {row}_{column} has columns of shapes {t.shape}, {i.shape}, {v.shape}")
            if not (np.all(np.isfinite(t)) and np.all(np.isfinite(i)) and np.all(np.isfinite(v))):
                raise CompressError(f"{path}: point {row}_{column} holds values that are not finite")
            if not np.all(np.diff(t) > 0):
                raise CompressError(f"{path}: point {row}_{column} has times that do not increase")
            points[(row, column)] = (t, i, v)
    if arrays:
        raise CompressError(f"{path} holds {', '.join(sorted(arrays))}, which the char record does not name")
    return points


# LIBRARY

def compress_cell(char_dir, wave_dir, corner, cell, left_out=None):
    """The library of one cell, its full waveforms for the write check, and what each point needed. Edges
    in left_out ({edge: reason}) are named with their reason in place of their waveforms."""
    record = read_record(Path(char_dir) / corner / f"{cell}.json")
    vdd, slews = float(record["vdd"]), record["slews"]
    left_out = dict(left_out or {})
    unknown = sorted(set(left_out) - set(record["edges"]))
    if unknown:
        raise CompressError(f"{cell} at {corner} has no edge {', '.join(unknown)} to leave out")
    library = {"generator": GENERATOR, "cell": cell, "corner": corner, "vdd": vdd, "alpha": record["alpha"],
               "units": UNITS, "bounds": BOUNDS, "edges": {}, "left_out": left_out}
    waves, exact = {}, []
    for key, edge in record["edges"].items():
        if key in left_out:
            continue
        points = read_waves(Path(wave_dir) / corner / cell / f"{key}.npz", slews, edge["loads"])
        entry = {"kind": edge["kind"], "state": edge["state"], "rising": edge["rising"], "slews": slews,
                 "loads": edge["loads"]}
        if edge["kind"] == "arcs":
            entry["delay"], entry["transition"] = edge["delay"], edge["transition"]
        rows = []
        for row in range(len(slews)):
            rows.append([])
            for column in range(len(edge["loads"])):
                point, needed = compress_point(*points[(row, column)], vdd)
                rows[-1].append(point)
                exact.append(needed)
        entry["charge"] = [[float(np.trapezoid(point["i"], point["t"])) for point in row] for row in rows]
        # what the switching pin draws over its swing in this state, which the input-pin correction of a
        # receiver takes in place of its Liberty capacitance, the largest over the arc states
        entry["input_charge"] = edge["input_charge"]
        entry["points"] = rows
        library["edges"][key] = entry
        waves[key] = points
    return library, waves, exact


def check(library, waves):
    """Every point against its full waveform, and the charge table against the stored points."""
    cell, vdd = library["cell"], library["vdd"]
    for key, edge in library["edges"].items():
        for row, slew in enumerate(edge["slews"]):
            for column, load in enumerate(edge["loads"]):
                where = f"{cell} {key} at {slew} ns, {load} pF"
                point = edge["points"][row][column]
                t, i, v = waves[key][(row, column)]
                figures = errors(t, i, v, point["t"], point["i"], point["v"], vdd)
                missed = breaches(figures, library["bounds"])
                if missed:
                    raise CompressError(f"{where}: {', '.join(f'{name} {figures[name]:.4g}' for name in missed)} "
                                        f"breaches the bound")
                for name, value in figures.items():
                    if abs(point["error"][name] - value) > 1e-5 * abs(value) + 1e-12:
                        raise CompressError(f"{where}: stated {name} {point['error'][name]} differs from {value:.6g}")
                if point["samples"] != t.size:
                    raise CompressError(f"{where}: stated {point['samples']} samples, the waveform has {t.size}")
                stored = np.trapezoid(point["i"], point["t"])
                if not np.isclose(edge["charge"][row][column], stored, rtol=1e-12, atol=0):
                    raise CompressError(f"{where}: charge {edge['charge'][row][column]:.6g} C is not the integral "
                                        f"{stored:.6g} C of the stored points")


def write(path, library, waves):
    """Writes the library after checking the text that goes to disk, read back, against the full waveforms."""
    if not library["edges"]:
        raise CompressError(f"{path}: library of {library['cell']} has no edges")
    text = json.dumps(library) + "\n"
    check(json.loads(text), waves)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    partial.replace(path)
    return len(text.encode())


def load(path):
    """A library file as written, refused unless it states its bounds and every point lies within them."""
    try:
        library = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise CompressError(f"{path} is not a readable PWL library: {error}") from None
    if not isinstance(library, dict):
        raise CompressError(f"{path} is garbled: not a JSON object")
    bounds = library.get("bounds")
    if bounds != BOUNDS:
        raise CompressError(f"{path} states the bounds {bounds}, not {BOUNDS}")
    if not isinstance(library.get("edges"), dict) or not library["edges"]:
        raise CompressError(f"{path} holds no edges")
    left_out = library.get("left_out")
    if not isinstance(left_out, dict) or not all(isinstance(reason, str) and reason for reason in left_out.values()):
        raise CompressError(f"{path} states no reasons for the edges it leaves out")
    if set(left_out) & set(library["edges"]):
        raise CompressError(f"{path} both holds and leaves out {', '.join(sorted(set(left_out) & set(library['edges'])))}")
    try:
        for key, edge in library["edges"].items():
            if len(edge["points"]) != len(edge["slews"]):
                raise CompressError(f"{path}: {key} has {len(edge['points'])} rows for {len(edge['slews'])} slews")
            for row in edge["points"]:
                if len(row) != len(edge["loads"]):
                    raise CompressError(f"{path}: {key} has a row of {len(row)} points for {len(edge['loads'])} loads")
                for point in row:
                    if len(point["t"]) < 2 or not len(point["t"]) == len(point["i"]) == len(point["v"]):
                        raise CompressError(f"{path}: {key} has a point with unequal or short lists")
                    missed = breaches(point["error"], bounds)
                    if missed:
                        raise CompressError(f"{path}: {key} states {', '.join(missed)} past its bound")
    except (KeyError, TypeError) as error:
        raise CompressError(f"{path} is garbled in its edges: {type(error).__name__} {error}") from None
    return library


def pin_charge(library, key, slew, load):
    """Charge that the switching pin of an edge draws over its swing at a slew (ns) and load (pF), bilinear in the
    table (linear in slew for a hidden edge) and extended from its end intervals as Liberty's lookup is."""
    if key not in library["edges"]:
        raise CompressError(f"{library.get('cell')} holds no edge {key}")
    edge = library["edges"][key]
    if "input_charge" not in edge:
        raise CompressError(f"{library.get('cell')} {key} holds no pin charge")
    try:
        # a hidden edge is run at one load, which its still output does not feel
        if len(edge["loads"]) == 1:
            if any(len(row) != 1 for row in edge["input_charge"]):
                raise table.TableError(f"values are not {len(edge['slews'])} by 1")
            return table.linear(edge["slews"], [row[0] for row in edge["input_charge"]], slew)
        return table.bilinear(edge["slews"], edge["loads"], edge["input_charge"], slew, load)
    except table.TableError as error:
        raise CompressError(f"{library.get('cell')} {key} pin charge: {error}") from None


# STEP

LEFT_OUT = "study:pwl:"


def left_out_rows(text, prefix=LEFT_OUT):
    """Edges that stand on the pending list as PREFIX CORNER/CELL/EDGE, with their reasons."""
    rows = {}
    for line in text.splitlines():
        words = line.split(None, 1)
        if not words or not words[0].startswith(prefix):
            continue
        parts = words[0][len(prefix):].split("/")
        if len(parts) != 3 or not all(parts):
            raise CompressError(f"pending row {words[0]} is not {prefix}CORNER/CELL/EDGE")
        if len(words) < 2:
            raise CompressError(f"pending row {words[0]} gives no reason")
        rows.setdefault((parts[0], parts[1]), {})[parts[2]] = words[1].strip()
    return rows


def counts(library):
    kept = [len(point["t"]) for edge in library["edges"].values() for row in edge["points"] for point in row]
    samples = [point["samples"] for edge in library["edges"].values() for row in edge["points"] for point in row]
    return np.array(kept), np.array(samples)


def summary(kept, samples):
    return (f"{kept.size} waveforms, points per waveform {kept.min()} least, {np.median(kept):g} median, "
            f"{kept.max()} largest, {kept.sum()} of {samples.sum()} samples kept ({samples.sum() / kept.sum():.1f} to 1)")


def run(corner, cells, char_dir, wave_dir, out, pending=""):
    folder = Path(out) / corner
    rows = left_out_rows(pending)
    kept, samples, exact = [], [], []
    for cell in cells:
        # A failed step must not leave the library of an earlier build behind for the steps after it.
        path = folder / f"{cell}.json"
        path.unlink(missing_ok=True)
        library, waves, needed = compress_cell(char_dir, wave_dir, corner, cell, rows.get((corner, cell)))
        size = write(path, library, waves)
        cell_kept, cell_samples = counts(library)
        print(f"compress {corner} {cell}: {summary(cell_kept, cell_samples)}, {size} bytes", flush=True)
        for key, reason in library["left_out"].items():
            print(f"compress {corner} {cell}: {key} left out, on the pending list: {reason}")
        kept.append(cell_kept)
        samples.append(cell_samples)
        exact += needed
    kept, samples = np.concatenate(kept), np.concatenate(samples)
    print(f"compress {corner}: {len(cells)} cells, {summary(kept, samples)}")
    print(f"compress {corner}: {np.count_nonzero(kept == samples)} waveforms kept every sample, "
          f"{sum(exact)} were written at every digit")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Write the PWL library of Ipower waveforms.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--char", default="build/char")
    parser.add_argument("--wave", default="build/wave")
    parser.add_argument("--out", default="build/pwl")
    parser.add_argument("--pending", default="signoff/pending", help="pending list whose study:pwl rows are left out")
    args = parser.parse_args(argv)
    started = time.time()
    try:
        run(args.corner, args.cells, args.char, args.wave, args.out, Path(args.pending).read_text())
    except (CompressError, OSError) as error:
        print(f"compress: {error}", file=sys.stderr)
        return 1
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"compress {args.corner}: CPU {own.ru_utime + own.ru_stime:.1f} s, wall {time.time() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
