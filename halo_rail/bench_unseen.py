import argparse
import json
import os
import resource
import sys
import tomllib
from pathlib import Path

from liberty.parser import parse_liberty

from halo_rail import arcs as arcs_step
from halo_rail import characterise, compress, grid, kit, measure, rerun, spice, timestep, waveform
from halo_rail.table import TableError, bilinear, linear, lookup, read_tables

RELATIVE = 0.05
ABSOLUTE = 2e-15          # J
CHARGE_ABSOLUTE = 2e-15   # C
PEAK_ABSOLUTE = 20e-6     # A
BILINEAR = 0.005          # interpolated charge against the bilinear charge of the grid waveforms
BILINEAR_FLOOR = 1e-18    # C, the same where the grid charges nearly cancel


class BenchError(Exception):
    pass


def ratio(table, direct, relative=RELATIVE, absolute=ABSOLUTE):
    """Error over the larger of the relative and the absolute allowance (5 % or 2 fJ by default)."""
    return abs(table - direct) / max(relative * abs(direct), absolute)


def worst(rows):
    if not rows:
        raise BenchError("no point was compared")
    return max(rows, key=lambda row: row["ratio"])


# ALPHA FROM SUMMED WIDTHS

def summed_alpha(path, cell):
    """PMOS share of the gate width of a cell, from the widths kept for it in a TOML file of tests/cases
    rather than from the build's α step."""
    path = Path(path)
    try:
        widths = tomllib.loads(path.read_text())
    except OSError as error:
        raise BenchError(f"can't read the widths in {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{path} is not TOML: {error}") from None
    if cell not in widths:
        raise BenchError(f"{path} holds no widths for {cell}")
    entry = widths[cell]
    if not isinstance(entry, dict) or sorted(entry) != ["nmos", "pmos"]:
        raise BenchError(f"{path}: {cell} must hold exactly pmos and nmos, not {entry!r}")
    sums = {}
    for kind, values in entry.items():
        if not isinstance(values, list) or not values or not all(
                isinstance(value, (int, float)) and not isinstance(value, bool) and value > 0 for value in values):
            raise BenchError(f"{path}: {cell} {kind} must be a list of positive widths, not {values!r}")
        sums[kind] = sum(values)
    return sums["pmos"] / (sums["pmos"] + sums["nmos"])


# IPOWER AT UNSEEN POINTS

def bilinear_charge(edge, slew, load):
    return sum(weight * edge["charge"][i][j] for (i, j), weight in waveform.surrounding(edge, slew, load))


def compare_ipower(edge, slew, load, wave, alignment="peak", scale="linear", peaks="monotone"):
    """The library waveform interpolated at (slew, load) against a direct run's Ipower: charge and peak as
    ratios to their allowances, and both slopes with their relative errors (None where either current has no
    positive peak or a side of its pulse never falls to 20 % of the peak)."""
    time, current, _ = waveform.interpolate(edge, slew, load, alignment, scale, peaks)
    direct_time, direct_current = wave[0], wave[1]
    model_charge, direct_charge = waveform.charge(time, current), waveform.charge(direct_time, direct_current)
    expected = bilinear_charge(edge, slew, load)
    if abs(model_charge - expected) > max(BILINEAR * abs(expected), BILINEAR_FLOOR):
        raise BenchError(f"the interpolated charge {model_charge * 1e15:.4g} fC is more than {BILINEAR:.1%} or "
                         f"{BILINEAR_FLOOR * 1e15:g} fC from the "
                         f"bilinear charge {expected * 1e15:.4g} fC of the grid waveforms at {slew:.4g} ns, {load:.4g} pF")
    model_peak, direct_peak = waveform.peak(time, current)[0], waveform.peak(direct_time, direct_current)[0]
    row = {"charge_fc": model_charge * 1e15, "ngspice_charge_fc": direct_charge * 1e15,
           "charge_ratio": ratio(model_charge, direct_charge, RELATIVE, CHARGE_ABSOLUTE),
           "peak_ua": model_peak * 1e6, "ngspice_peak_ua": direct_peak * 1e6,
           "peak_ratio": ratio(model_peak, direct_peak, RELATIVE, PEAK_ABSOLUTE)}
    try:
        model_slopes = waveform.slopes(time, current)
        direct_slopes = waveform.slopes(direct_time, direct_current)
        row["rise_slope_error"], row["fall_slope_error"] = (model / direct - 1 for model, direct in zip(model_slopes, direct_slopes))
    except waveform.WaveformError:
        row["rise_slope_error"] = row["fall_slope_error"] = None
    row["ratio"] = max(row["charge_ratio"], row["peak_ratio"])
    return row


def library_edge(libraries, cell, key):
    """The edge's entry in the PWL library, or None for an edge that the library leaves out with a reason."""
    if cell not in libraries:
        raise BenchError(f"the PWL library holds no {cell}")
    if key in libraries[cell].get("left_out", {}):
        return None
    edges = libraries[cell]["edges"]
    if key not in edges:
        raise BenchError(f"the PWL library of {cell} has no edge {key}")
    return edges[key]


# BENCH

class Bench:
    def __init__(self, lib, header_file, netlist, cells, out, workers, corner, widths, cache, pwl, alignment="peak",
                 chosen=None, scale="linear", paths=None, peaks="monotone", every_cell=False):
        text = Path(lib).read_text()
        self.every_cell = every_cell
        self.alignment = alignment
        self.scale = scale
        self.peaks = peaks
        self.chosen = chosen
        self.left_out = {}
        self.libraries = {}
        for name in cells:
            try:
                self.libraries[name] = compress.load(Path(pwl) / f"{name}.json")
            except compress.CompressError as error:
                raise BenchError(str(error)) from None
        self.header = kit.read_header(text)
        try:
            self.library = parse_liberty(text)
        except Exception as error:
            raise BenchError(f"can't parse the Liberty file: {error}") from None
        self.cells = cells
        netlist_text = Path(netlist).read_text()
        info = {}
        self.described = {}
        for name in cells:
            subckt = kit.parse_subckt(netlist_text, name)
            info[name] = {"ports": subckt.ports, "inputs": subckt.inputs, "outputs": subckt.outputs,
                          "alpha": summed_alpha(widths, name)}
            self.described[name] = arcs_step.describe(subckt)
        self.stages = stage_points(paths or [], self.described)
        self.from_paths = set()
        models = spice.models(corner, Path(netlist).resolve(), header_file)
        self.context = {"vdd": self.header["nom_voltage"], "temp": self.header["nom_temperature"], "header": self.header,
                        "cells": info, "described": self.described, "models": lambda cell: models}
        self.runner = spice.Runner(Path(out) / "run", workers, cache=cache)

    def jobs(self):
        energy_unit = self.header["capacitive_load_unit_si"] * self.header["voltage_unit_si"] ** 2
        time_unit = self.header["time_unit_si"]
        jobs = []
        for cell in self.cells:
            energy, hidden, transition = read_tables(self.library, cell)
            for kind, state, rising in characterise.edges(self.described[cell]):
                key = characterise.edge_key(state, rising)
                if self.chosen is not None and (cell, key) not in self.chosen:
                    continue
                points, expected_values = [], []
                if kind == "arcs":
                    out_rising = characterise.output_rising(state, rising)
                    sense = "rise" if out_rising else "fall"
                    slews, loads, values = lookup(energy, (state["pin"], state["when"]), f"{sense}_power", f"{cell} {key}")
                    t_slews, t_loads, t_values = lookup(transition, (state["pin"], state["when"]), f"{sense}_transition",
                                                        f"{cell} {key}")
                    d_slews, d_loads, d_values = lookup(transition, (state["pin"], state["when"]), f"cell_{sense}",
                                                        f"{cell} {key}")
                    walk = grid.every_cell if self.every_cell else grid.unseen_points
                    places = self.places(cell, key) or walk(slews, loads)
                    if self.chosen is None and not self.every_cell:
                        for slew, load in self.stages.get((cell, key), []):
                            middle = grid.cell_midpoint(slews, loads, slew, load)
                            if middle is not None and middle not in places:
                                places.append(middle)
                                self.from_paths.add((cell, key, len(places) - 1))
                    for number, (slew, load) in enumerate(places):
                        expected = bilinear(t_slews, t_loads, t_values, slew, load) * time_unit
                        delay = max(bilinear(d_slews, d_loads, d_values, slew, load) * time_unit, 0.0)
                        table = bilinear(slews, loads, values, slew, load) * energy_unit
                        points.append(characterise.make_point(self.context, cell, state, rising, slew, load, expected,
                                                               f"energy_{cell}_{key}_{number}.txt", number,
                                                               delay=delay))
                        expected_values.append(table)
                else:
                    sense = "rise" if rising else "fall"
                    slews, _, values = lookup(hidden, (state["pin"], state["when"]), f"{sense}_power", f"{cell} {key}")
                    chosen = self.places(cell, key)
                    if any(abs(load - grid.HIDDEN_LOAD) > 1e-12 for _, load in chosen):
                        raise BenchError(f"{cell} {key} is a hidden edge, run at {grid.HIDDEN_LOAD} pF alone")
                    places = [slew for slew, _ in chosen] or grid.unseen_slews(slews)
                    for number, slew in enumerate(places):
                        table = linear(slews, values, slew) * energy_unit
                        points.append(characterise.make_point(self.context, cell, state, rising, slew, grid.HIDDEN_LOAD,
                                                               timestep.estimate(None, slew, grid.HIDDEN_LOAD),
                                                               f"energy_{cell}_{key}_{number}.txt", number))
                        expected_values.append(table)
                deck = characterise.edge_deck(self.context, cell, points, f"energy bench {cell} {key}")
                jobs.append(spice.Job(f"energy_{cell}_{key}", deck, [point["file"] for point in points],
                                      tag=(cell, kind, state, rising, expected_values, points), account=cell))
        return jobs

    def places(self, cell, key):
        """The (slew, load) points chosen for an edge in place of the unseen set, or none."""
        return [] if self.chosen is None else self.chosen[(cell, key)]

    def run(self):
        if self.chosen is not None:
            unknown = set(self.chosen) - {(cell, characterise.edge_key(state, rising)) for cell in self.cells
                                          for _, state, rising in characterise.edges(self.described[cell])}
            if unknown:
                raise BenchError(f"no such edge: {', '.join(f'{cell} {key}' for cell, key in sorted(unknown))}")
        leak_jobs = self.runner.run([characterise.leakage_job(self.context, cell) for cell in self.cells])
        baselines = {}
        for job in leak_jobs:
            cell, vectors = job.tag
            baselines[cell], _ = characterise.leakage_record(self.context, self.described[cell], vectors, job.results)

        def deck_of(job, points):
            cell, kind, state, rising, _, _ = job.tag
            return characterise.edge_deck(self.context, cell, points,
                                          f"energy bench {cell} {characterise.edge_key(state, rising)} tail")

        def measure_one(job, point, data):
            cell, kind, state, rising, _, _ = job.tag
            try:
                return characterise.measure_point(self.context, cell, kind, state, rising, point, data, baselines[cell])
            except measure.MeasureError as error:
                raise BenchError(f"{cell} {characterise.edge_key(state, rising)} at {point['slew']:.4g} ns, "
                                 f"{point['cl'] * 1e12:.4g} pF: {error}") from None

        jobs = self.jobs()
        found, self.reruns = characterise.settle(self.runner, jobs, deck_of, measure_one)
        rows, ipower = [], []
        for job in jobs:
            cell, kind, state, rising, expected_values, points = job.tag
            key = characterise.edge_key(state, rising)
            for point, table in zip(points, expected_values):
                measured = found[(job.name, point["file"])]
                place = {"cell": cell, "edge": key, "kind": kind, "when": state["when"], "slew_ns": point["slew"],
                         "load_pf": point["cl"] * 1e12,
                         "source": "path" if (cell, key, point["i"]) in self.from_paths else "walk"}
                if "delay" in measured:
                    place["delay_ps"] = measured["delay"] * 1e12
                    place["transition_ps"] = measured["transition"] * 1e12
                rows.append(dict(place, table_fj=table * 1e15, ngspice_fj=measured["energy"] * 1e15,
                                 ratio=ratio(table, measured["energy"])))
                edge = library_edge(self.libraries, cell, key)
                if edge is None:
                    self.left_out[(cell, key)] = self.libraries[cell]["left_out"][key]
                    continue
                try:
                    ipower.append(dict(place, **compare_ipower(edge, point["slew"], point["cl"] * 1e12,
                                                               measured["wave"], self.alignment, self.scale,
                                                               self.peaks)))
                except (waveform.WaveformError, BenchError) as error:
                    raise BenchError(f"{cell} {key} at {point['slew']:.4g} ns, {point['cl'] * 1e12:.4g} pF: {error}") from None
        return rows, ipower


def stage_points(paths, described):
    """(slew, load) of every path stage on both edges of the cycle, by cell and arc edge."""
    found = {}
    for path in paths:
        for stage in path["stages"]:
            cell = stage["cell"]
            if cell not in described:
                raise BenchError(f"{path['name']}: {stage['instance']} is a {cell}, which the bench does not run")
            states = [state for state in described[cell]["arcs"]
                      if state["pin"] == stage["input"] and state["side"] == stage["side"]]
            if len(states) != 1:
                raise BenchError(f"{path['name']}: {cell} has {len(states)} arcs of {stage['input']} with {stage['side']}")
            for edge, held in path["edges"].items():
                entry = next((item for item in held["stages"] if item["instance"] == stage["instance"]), None)
                if entry is None:
                    raise BenchError(f"{path['name']}: the held path from {edge} has no stage {stage['instance']}")
                key = characterise.edge_key(states[0], entry["input_edge"] == "rise")
                point = (entry["slew"], entry["load"])
                if point not in found.setdefault((cell, key), []):
                    found[(cell, key)].append(point)
    return found


def place(row):
    return f"{row['cell']} {row['edge']} when {row['when'] or '(none)'} at {row['slew_ns']:.4g} ns, {row['load_pf']:.4g} pF"


def report_energy(rows):
    top = worst(rows)
    for row in sorted(rows, key=lambda row: -row["ratio"]):
        if row["ratio"] > 1:
            print(f"miss: energy {place(row)}: table {row['table_fj']:.4g} fJ, ngspice {row['ngspice_fj']:.4g} fJ, "
                  f"ratio {row['ratio']:.3f}")
    print(f"worst energy: {place(top)}: table {top['table_fj']:.4g} fJ, ngspice {top['ngspice_fj']:.4g} fJ")
    return top["ratio"]


def report_ipower(rows):
    top = worst(rows)
    for figure, unit, scale in (("charge", "fC", "charge_fc"), ("peak", "uA", "peak_ua")):
        for row in sorted(rows, key=lambda row: -row[f"{figure}_ratio"]):
            if row[f"{figure}_ratio"] > 1:
                print(f"miss: ipower {figure} {place(row)}: library {row[scale]:.4g} {unit}, ngspice "
                      f"{row['ngspice_' + scale]:.4g} {unit}, ratio {row[f'{figure}_ratio']:.3f}")
        high = max(rows, key=lambda row: row[f"{figure}_ratio"])
        print(f"worst ipower {figure}: {place(high)}: library {high[scale]:.4g} {unit}, ngspice "
              f"{high['ngspice_' + scale]:.4g} {unit}, ratio {high[f'{figure}_ratio']:.3f}")

    # Slopes carry no bound here; they are bounded on the current through the package later
    for kind in ("arcs", "hidden"):
        measured = [row for row in rows if row["kind"] == kind and row["rise_slope_error"] is not None]
        for side in ("rise", "fall"):
            if measured:
                errors = sorted(abs(row[f"{side}_slope_error"]) for row in measured)
                high = max(measured, key=lambda row: abs(row[f"{side}_slope_error"]))
                print(f"slope {side} ({kind}, 20 to 80 % of the peak, no bound): median error {errors[len(errors) // 2]:.1%}, "
                      f"{sum(error > RELATIVE for error in errors)} of {len(measured)} points past 5 %, worst "
                      f"{high[f'{side}_slope_error']:+.3g} at {place(high)}")
        unmeasured = sum(row["kind"] == kind and row["rise_slope_error"] is None for row in rows)
        if unmeasured:
            print(f"slope not measured at {unmeasured} {kind} points (null in ipower.json): the current has no positive "
                  f"peak, or a side of its pulse stays above 20 % of the peak")
    return top["ratio"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m halo_rail.bench_unseen",
                                     description="Internal energy of the Liberty tables and Ipower of the PWL library "
                                                 "against direct ngspice runs at unseen points.")
    parser.add_argument("--lib", required=True)
    parser.add_argument("--pwl", required=True, help="folder of the PWL library of the corner, one CELL.json each")
    parser.add_argument("--netlist", required=True, help="SPICE file holding the cells")
    parser.add_argument("--header", help="model and corner lines to include, as signoff writes them")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--alpha", required=True, help="TOML file of gate widths per cell (tests/cases/alpha_widths.toml)")
    parser.add_argument("--alignment", choices=waveform.ALIGNMENTS, default="peak")
    parser.add_argument("--scale", choices=waveform.SLEW_SCALES, default="linear", help="slew weights of the waveform blend")
    parser.add_argument("--peaks", choices=waveform.PEAKS, default="monotone",
                        help="peak of the interpolated waveform: the monotone cubic of the grid peaks, or the blend's own")
    parser.add_argument("--paths", help="paths.json of the time step, whose stages add the grid cells they use")
    parser.add_argument("--every-cell", action="store_true",
                        help="every grid cell of every arc edge at its midpoint in place of the walk, for a review")
    parser.add_argument("--cache", default="build/cache/direct", help="folder of cached ngspice results")
    parser.add_argument("--out", default="build/bench/unseen")
    parser.add_argument("--jobs", type=int, default=min(8, os.cpu_count() or 1))
    args = parser.parse_args(argv)
    try:
        paths = rerun.read_paths(args.paths) if args.paths else None
        bench = Bench(args.lib, args.header, args.netlist, args.cells, args.out, args.jobs, args.corner, args.alpha,
                      args.cache, args.pwl, args.alignment, scale=args.scale, paths=paths, peaks=args.peaks,
                      every_cell=args.every_cell)
        rows, ipower = bench.run()
        energy_ratio = report_energy(rows)
        for (cell, key), reason in sorted(bench.left_out.items()):
            print(f"left out of the PWL library, not compared: {cell} {key}: {reason}")
        ipower_ratio = report_ipower(ipower)
    except (BenchError, TableError, kit.KitError, arcs_step.ArcError, spice.SpiceError, characterise.CharacteriseError,
            timestep.StepError, rerun.RerunError, OSError) as error:
        print(f"unseen-point bench failed: {error}", file=sys.stderr)
        return 1
    Path(args.out).mkdir(parents=True, exist_ok=True)
    (Path(args.out) / "energy.json").write_text(json.dumps(rows, indent=1) + "\n")
    (Path(args.out) / "ipower.json").write_text(json.dumps(ipower, indent=1) + "\n")
    points, edge_count, rerun_cpu, corners = bench.reruns
    own = resource.getrusage(resource.RUSAGE_SELF)
    added = sum(row["source"] == "path" for row in rows)
    if args.paths:
        print(f"path stages: {sum(map(len, bench.stages.values()))} stage points of {len(bench.stages)} arc edges add "
              f"{added} grid cells off the walk")
    print(f"points: {len(rows)} compared, ngspice CPU {bench.runner.cpu:.1f} s, of which {rerun_cpu:.1f} s reran "
          f"{points} points of {edge_count} edges for a longer tail, a finer output edge, dense breakpoints or, "
          f"{corners} of them, a lost input corner; bench process CPU {own.ru_utime + own.ru_stime:.1f} s")
    print(f"decks: {bench.runner.hits} from the cache in {args.cache}, {bench.runner.runs} run by ngspice, "
          f"{bench.runner.total_iterations / 1e6:.3f} M transient iterations counted by the runs that made them")
    print(f"energy_ratio = {energy_ratio:.4f}")
    print(f"ipower_ratio = {ipower_ratio:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
