import argparse
import json
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

from halo_rail import arcs as arcs_step
from halo_rail import characterise, compress, kit, measure, spice, timestep

SHARE = 0.94              # of VDD, the lowered supply that gives k
CHECK_SHARE = 0.97        # of VDD, the direct run that checks k in the tests of the built library
FLOOR = 1e-7              # A, least peak current from which an exponent is taken
CHECK_CHANGE = 0.4        # of the peak's change at CHECK_SHARE, the most that k may miss it by
LEFT_OUT = "study:supply:"  # pending rows of edges whose exponent is left out
ITERATION_BUDGET = 136000 # ngspice transient iterations at one corner, leakage runs included (ff took 113,612), plus a fifth


class SupplyError(Exception):
    pass


# EXPONENT

def peak(time, current):
    """Largest current drawn from VDD, with its time."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if time.size < 2 or time.size != current.size or not np.all(np.isfinite(current)) or np.any(np.diff(time) < 0):
        raise SupplyError("the waveform is empty or garbled")
    index = int(np.argmax(current))
    return float(current[index]), float(time[index])


def exponent(nominal, lowered, share):
    """k such that the peak at the lowered supply is the nominal peak times share ** k, or None for an edge whose
    nominal peak is under FLOOR. Such an edge draws leakage-sized currents (nanoamperes on the hidden rising edges
    of sg13g2_nand2_1 and sg13g2_nor4_2 at tt), whose ratio is noise, and no exponent moves its bounce at 2 nH by
    a microvolt, so its source stays unscaled."""
    if not 0 < share < 1:
        raise SupplyError(f"a lowered supply of {share:g} of VDD")
    if nominal < FLOOR:
        return None
    if lowered <= 0:
        raise SupplyError(f"the peak falls from {nominal * 1e6:.3g} uA to {lowered * 1e6:.3g} uA at {share:g} of VDD, "
                          f"so the edge draws no current there")
    return math.log(lowered / nominal) / math.log(share)


def check_error(nominal, k, direct, share=CHECK_SHARE):
    """How far the peak that k predicts at share of VDD misses the direct run's, as a share of the change that
    the direct run shows. k doubled misses by the whole change and k halved by half of it."""
    change = nominal - direct
    if nominal < FLOOR or direct <= 0 or abs(change) < 1e-6 * nominal:
        raise SupplyError(f"no change of the peak to check: {nominal * 1e6:.4g} uA at VDD, {direct * 1e6:.4g} uA at "
                          f"{share:g} of VDD")
    return abs(nominal * share ** k - direct) / abs(change)


def scaled(current, share, k):
    return np.asarray(current, float) * share ** k


# RUNS

def middle(axis):
    """Index of the middle point of a grid axis."""
    if not axis:
        raise SupplyError("an empty grid axis")
    return len(axis) // 2


def nominal_wave(wave_dir, corner, cell, key, i, j):
    path = Path(wave_dir) / corner / cell / f"{key}.npz"
    try:
        with np.load(path) as arrays:
            return tuple(np.asarray(arrays[f"{label}_{i}_{j}"], float) for label in ("t", "i", "v"))
    except OSError as error:
        raise SupplyError(f"can't read {path}: {error}") from None
    except (KeyError, ValueError):
        raise SupplyError(f"{path} holds no waveform at grid point ({i}, {j})") from None


def read_record(char_dir, corner, cell):
    path = Path(char_dir) / corner / f"{cell}.json"
    try:
        record = json.loads(path.read_text())
        record["edges"], record["slews"], record["vdd"]
    except OSError as error:
        raise SupplyError(f"can't read {path}: {error.strerror}") from None
    except (ValueError, KeyError, TypeError):
        raise SupplyError(f"{path} is not a characterisation record") from None
    return record


class Supply:
    """Every arc and hidden edge of each cell at the middle grid point, at a share of the corner's supply, with
    the input levels lowered with it."""

    def __init__(self, corner, cells, kit_dir, arcs_dir, char_dir, wave_dir, out, workers, share=SHARE, left_out=None):
        if not 0 < share < 1:
            raise SupplyError(f"a lowered supply of {share:g} of VDD")
        self.runs = characterise.Characteriser(corner, cells, kit_dir, arcs_dir, out, workers)
        self.nominal = self.runs.context["vdd"]
        self.runs.context["vdd"] = share * self.nominal
        self.corner, self.cells, self.share = corner, cells, share
        self.records = {cell: read_record(char_dir, corner, cell) for cell in cells}
        self.wave_dir = Path(wave_dir)
        self.left_out = {cell: edges for (named, cell), edges in (left_out or {}).items()
                         if named == corner and cell in cells}
        for cell, record in self.records.items():
            if abs(record["vdd"] - self.nominal) > 1e-9:
                raise SupplyError(f"{cell} was characterised at {record['vdd']:g} V, and the kit's {corner} is at "
                                  f"{self.nominal:g} V")

    def points(self, cell):
        record, described = self.records[cell], self.runs.described[cell]
        context = self.runs.context
        found = []
        for kind, state, rising in characterise.edges(described):
            key = characterise.edge_key(state, rising)
            if key not in record["edges"]:
                raise SupplyError(f"{cell} has no characterised edge {key}")
            entry = record["edges"][key]
            i, j = middle(record["slews"]), middle(entry["loads"])
            probe = None
            if kind == "arcs":
                probe = {load: (entry["delay"][0][column], entry["transition"][0][column])
                         for column, load in enumerate(entry["loads"])}
            slew, load = record["slews"][i], entry["loads"][j]
            point = characterise.make_point(context, cell, state, rising, slew, load,
                                            timestep.estimate(probe, slew, load), f"supply_{cell}_{key}.txt", i, j,
                                            delay=timestep.expected_delay(probe, load))
            point["edge"] = (kind, state, rising)
            found.append(point)
        return found

    def run(self):
        baselines, _ = self.runs.leakage()
        jobs = []
        for cell in self.cells:
            points = self.points(cell)
            deck = characterise.edge_deck(self.runs.context, cell, points, f"supply {cell} at {self.share:g} of VDD")
            jobs.append(spice.Job(f"supply_{cell}", deck, [point["file"] for point in points], tag=(cell, points),
                                  account=cell))

        def deck_of(job, points):
            return characterise.edge_deck(self.runs.context, job.tag[0], points, f"{job.name} tail")

        def measure_one(job, point, data):
            kind, state, rising = point["edge"]
            cell = job.tag[0]
            return self.runs._measure(cell, kind, state, rising, point, data, baselines[cell])

        found, _ = characterise.settle(self.runs.runner, jobs, deck_of, measure_one)
        results = {}
        for job in jobs:
            cell, points = job.tag
            for point in points:
                kind, state, rising = point["edge"]
                key = characterise.edge_key(state, rising)
                lowered = found[(job.name, point["file"])]
                nominal = nominal_wave(self.wave_dir, self.corner, cell, key, point["i"], point["j"])
                results.setdefault(cell, {})[key] = self.entry(cell, key, point, nominal, lowered["wave"])
        for cell, edges in self.left_out.items():
            unknown = sorted(set(edges) - set(results.get(cell, {})))
            if cell not in results or unknown:
                raise SupplyError(f"the pending list leaves out {cell} {' '.join(unknown)} at {self.corner}, which "
                                  f"the step did not run")
            for key, reason in edges.items():
                entry = results[cell][key]
                entry.update(k_measured=entry["k"], k=None, unscaled=f"left out: {reason}")
        return results

    def entry(self, cell, key, point, nominal, lowered):
        where = f"{cell} {key} at {self.corner}"
        try:
            high, high_at = peak(nominal[0], nominal[1])
            low, low_at = peak(lowered[0], lowered[1])
            k = exponent(high, low, self.share)
        except SupplyError as error:
            raise SupplyError(f"{where}: {error}") from None
        found = {"k": k}
        if k is None:
            found["unscaled"] = f"a peak of {high * 1e6:.3g} uA, under {FLOOR * 1e6:g} uA"
        return {**found, "slew": point["slew"], "load": point["cl"] * 1e12, "i": point["i"], "j": point["j"],
                "peak": high, "peak_at_s": high_at, "peak_lowered": low, "peak_lowered_at_s": low_at}

    def write(self, results, out):
        folder = Path(out) / self.corner
        folder.mkdir(parents=True, exist_ok=True)
        for cell, edges in results.items():
            record = {"cell": cell, "corner": self.corner, "vdd": self.nominal, "share": self.share,
                      "iterations": self.runs.iterations(cell), "edges": edges}
            (folder / f"{cell}.json").write_text(json.dumps(record, indent=1) + "\n")


def load(path):
    """The exponents of one cell, refused when a figure is missing or not finite."""
    try:
        record = json.loads(Path(path).read_text())
        edges = record["edges"]
        if not isinstance(edges, dict) or not edges:
            raise SupplyError(f"{path} holds no edges")
        for key, entry in edges.items():
            if entry.get("k") is None and entry.get("unscaled"):
                continue
            if not isinstance(entry.get("k"), (int, float)) or isinstance(entry["k"], bool) or not math.isfinite(entry["k"]):
                raise SupplyError(f"{path}: {key} has no exponent and no reason to stay unscaled")
        if not 0 < record["share"] < 1:
            raise SupplyError(f"{path} states a lowered supply of {record['share']} of VDD")
    except OSError as error:
        raise SupplyError(f"can't read {path}: {error.strerror}") from None
    except (ValueError, KeyError, TypeError, AttributeError):
        raise SupplyError(f"{path} is not a supply record") from None
    return record


def exponent_of(record, key):
    """k of one edge of a loaded record, 0 where the record leaves the edge unscaled with its reason."""
    if key not in record["edges"]:
        raise SupplyError(f"the supply record of {record.get('cell')} has no exponent for {key}")
    found = record["edges"][key]["k"]
    return 0.0 if found is None else float(found)


def report(corner, results, share):
    for cell, edges in results.items():
        for key, entry in edges.items():
            if entry["k"] is None:
                print(f"  {cell} {key}: unscaled, {entry['unscaled']}")
                continue
            print(f"  {cell} {key}: k {entry['k']:.3f}, peak {entry['peak'] * 1e3:.4f} mA at VDD and "
                  f"{entry['peak_lowered'] * 1e3:.4f} mA at {share:g} of VDD ({entry['slew']:g} ns, {entry['load']:g} pF)")
    values = [(entry["k"], cell, key) for cell, edges in results.items() for key, entry in edges.items()
              if entry["k"] is not None]
    if not values:
        raise SupplyError("no edge has an exponent")
    unscaled = sum(entry["k"] is None for edges in results.values() for entry in edges.values())
    print(f"supply {corner}: {len(values)} edges with an exponent and {unscaled} unscaled, k from {min(values)[0]:.3f} ({min(values)[1]} {min(values)[2]}) to "
          f"{max(values)[0]:.3f} ({max(values)[1]} {max(values)[2]})")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m halo_rail.supply",
                                     description="Rerun every edge at the middle grid point at a lowered supply and "
                                                 "fit the exponent of the supply term.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cells", nargs="+", default=kit.CELLS)
    parser.add_argument("--kit", default="build/kit")
    parser.add_argument("--arcs", default="build/arcs")
    parser.add_argument("--char", default="build/char")
    parser.add_argument("--wave", default="build/wave")
    parser.add_argument("--out", default="build/supply")
    parser.add_argument("--share", type=float, default=SHARE)
    parser.add_argument("--pending", default="signoff/pending", help=f"pending list whose {LEFT_OUT} rows are left out")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)
    try:
        try:
            rows = compress.left_out_rows(Path(args.pending).read_text(), LEFT_OUT)
        except OSError as error:
            raise SupplyError(f"can't read the pending list {args.pending}: {error.strerror}") from None
        except compress.CompressError as error:
            raise SupplyError(str(error)) from None
        # A failed step must not leave the exponents of an earlier build behind for the steps after it.
        for cell in args.cells:
            (Path(args.out) / args.corner / f"{cell}.json").unlink(missing_ok=True)
        supply = Supply(args.corner, args.cells, args.kit, args.arcs, args.char, args.wave, args.out, args.jobs,
                        args.share, rows)
        results = supply.run()
        report(args.corner, results, args.share)
        total = supply.runs.runner.total_iterations
        if total > ITERATION_BUDGET:
            raise SupplyError(f"{total} transient iterations, past the budget of {ITERATION_BUDGET}")
        supply.write(results, args.out)
    except (SupplyError, kit.KitError, arcs_step.ArcError, spice.SpiceError, characterise.CharacteriseError,
            timestep.StepError, measure.MeasureError) as error:
        print(f"supply: {error}", file=sys.stderr)
        return 1
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"supply {args.corner}: {supply.runs.runner.runs} runs at {args.share:g} of VDD, {total} transient "
          f"iterations, ngspice CPU {supply.runs.runner.cpu:.1f} s, process CPU {own.ru_utime + own.ru_stime:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
