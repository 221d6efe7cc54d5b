import argparse
import json
import os
import resource
import statistics
import sys
from pathlib import Path

import numpy as np

from halo_rail import arcs as arcs_step
from halo_rail import characterise, compress, grid, kit, measure, rewrite, spice

RELATIVE = 0.10           # of the ngspice path delay
LEVEL_SHARE = 0.1         # of vdd, how near a rail a path pin must start and end each half of the cycle
RING = 0.5e-9             # s, past the held arrival at the end, over which the rails ring down
ITERATION_BUDGET = 60000  # ngspice transient iterations of the ten ideal and ten package runs of one corner


RECORD = ("name", "start", "end", "stages", "edges", "loads", "load_pins", "still", "ports", "period", "power")
EDGE = ("arrival", "start_arrival", "stages", "deck")


class RerunError(Exception):
    pass


def ratio(sta, ngspice, relative=RELATIVE):
    """Path delay error over 10 % of the ngspice delay."""
    if ngspice <= 0:
        raise RerunError(f"ngspice path delay {ngspice:g} is not positive")
    return abs(sta - ngspice) / (relative * ngspice)


def worst(rows, key="ratio"):
    if not rows:
        raise RerunError("no path was compared")
    return max(rows, key=lambda row: row[key])


def read_paths(path):
    try:
        paths = json.loads(Path(path).read_text())
    except OSError as error:
        raise RerunError(f"can't read the paths of the time step: {error}") from None
    except ValueError as error:
        raise RerunError(f"{path} is not JSON: {error}") from None
    if not isinstance(paths, list) or not paths:
        raise RerunError(f"{path} holds no path")
    for number, record in enumerate(paths):
        missing = [key for key in RECORD if not isinstance(record, dict) or key not in record]
        if not missing:
            missing = [f"edges.{edge}.{key}" for edge in ("rise", "fall") for key in EDGE
                       if not isinstance(record["edges"].get(edge), dict) or key not in record["edges"][edge]]
        if not missing and any(len(record["edges"][edge]["stages"]) != len(record["stages"]) for edge in ("rise", "fall")):
            missing = ["a held stage of each edge for every stage"]
        if missing:
            raise RerunError(f"{path}: path record {number} lacks {', '.join(missing)}")
    return paths


# DECKS

class Study:
    """Every path of one corner, rewritten once and written as a deck of each variant."""

    def __init__(self, paths_file, lib, netlist, models):
        text = Path(lib).read_text()
        self.header = kit.read_header(text)
        self.vdd = self.header["nom_voltage"]
        self.temp = self.header["nom_temperature"]
        self.cells = kit.read_netlists(kit.CELLS, netlist)
        self.alpha = kit.alpha(self.cells["sg13g2_inv_1"])
        self.models = models
        self.paths = read_paths(paths_file)
        self.circuits = {}
        for path in self.paths:
            deck = Path(paths_file).parent / path["edges"]["rise"]["deck"]
            try:
                written = rewrite.parse(deck.read_text(), deck.name)
            except OSError as error:
                raise RerunError(f"{path['name']}: can't read the written deck: {error}") from None
            self.circuits[path["name"]] = rewrite.rewrite(written, path, self.cells, self.header, self.vdd, self.alpha)

    def jobs(self, variant="ideal"):
        jobs = []
        for path in self.paths:
            circuit = self.circuits[path["name"]]
            name = f"{path['name']}_{variant}"
            deck = rewrite.deck(circuit, variant, self.models, self.temp, f"{name}.txt")
            jobs.append(spice.Job(name, deck, [f"{name}.txt"], tag=path, account=path["name"]))
        return jobs

    def run(self, runner, variant="ideal"):
        records = []
        for job in runner.run(self.jobs(variant)):
            path = job.tag
            try:
                record = measure_path(path, self.circuits[path["name"]], job.results[f"{job.name}.txt"],
                                      package=variant == "package")
            except (RerunError, measure.MeasureError) as error:
                raise RerunError(f"{path['name']}, {variant} run: {error}") from None
            record.update(iterations=job.iterations, cpu_s=job.cpu, cached=job.cached)
            records.append(record)
        return records


# MEASUREMENT

def windows(circuit):
    """Each half of the cycle, from the start of its ramp to the start of the next."""
    fall_start = circuit.ramp[3][0]
    return {"rise": (circuit.ramp[1][0], fall_start), "fall": (fall_start, circuit.stop)}


def pin_edges(path, edge):
    """Each path pin with the edge that the held query gives it, start first."""
    found = [(path["start"], edge)]
    for stage in path["edges"][edge]["stages"]:
        found.append((f"{stage['instance']}/{stage['input']}", stage["input_edge"]))
        found.append((f"{stage['instance']}/{stage['output']}", stage["output_edge"]))
    return found


def pin_crossing(time, value, vdd, rising, window, pin, rails=None):
    """The one crossing of a path pin through the middle of its rails within a half cycle, which must begin within
    10 % of VDD of one rail and end as near the other. rails are the local ground and supply of a package run;
    without them they are 0 and VDD."""
    begin, end = window
    inside = (time >= begin) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise RerunError(f"{pin}: the run holds no samples between {begin:g} and {end:g} s")
    value = np.asarray(value, float)
    if rails is None:
        ground, supply = np.zeros_like(value), np.full_like(value, vdd)
    else:
        ground, supply = (np.asarray(rail, float) for rail in rails)
    above_ground, below_supply = value - ground, supply - value
    if rising:
        gaps = np.interp(begin, time, above_ground), np.interp(end, time, below_supply)
    else:
        gaps = np.interp(begin, time, below_supply), np.interp(end, time, above_ground)
    sense = "rise" if rising else "fall"
    if max(gaps) > LEVEL_SHARE * vdd:
        first, last = np.interp(begin, time, value), np.interp(end, time, value)
        local = "" if rails is None else " against its local rails"
        raise RerunError(f"{pin} does not make its {sense} edge: it goes from {first:.3f} V to {last:.3f} V, "
                         f"starting {gaps[0]:.3f} V and ending {gaps[1]:.3f} V from its rails{local}")
    middle = value - (ground + supply) / 2
    above = middle[inside] >= 0
    flips = np.count_nonzero(above[1:] != above[:-1])
    if flips != 1:
        halfway = f"{vdd / 2:g} V" if rails is None else "the middle of its local rails"
        raise RerunError(f"{pin} crosses {halfway} {flips} times on its {sense} edge")
    return measure.crossing(time, middle, 0.0, rising, begin)


def measure_path(path, circuit, data, package=False):
    """Delays, supply figures, energy and time origins of one run. The edge check of a package run reads each pin
    against the local rails, which move by tens of millivolts at 2 nH."""
    probed = [f"v({net.lower()})" for _, net in circuit.probes]
    for column in ["time", "i(vdd)", "i(vss)", "v(vdd_i)", "v(vss_i)"] + probed:
        if column not in data:
            raise RerunError(f"the run left no {column}")
    time = data["time"]
    nets = dict(circuit.probes)
    rails = (data["v(vss_i)"], data["v(vdd_i)"]) if package else None
    record = {"name": path["name"], "start": path["start"], "end": path["end"], "edges": {}}
    for edge, window in windows(circuit).items():
        times = {}
        for pin, pin_edge in pin_edges(path, edge):
            times[pin] = pin_crossing(time, data[f"v({nets[pin].lower()})"], circuit.vdd, pin_edge == "rise", window,
                                      pin, rails)
        held = path["edges"][edge]
        ngspice = (times[f"{path['stages'][-1]['instance']}/{path['stages'][-1]['output']}"] - times[path["start"]]) * 1e12
        stages = []
        for stage, entry in zip(path["stages"], held["stages"]):
            begin, end = f"{stage['instance']}/{stage['input']}", f"{stage['instance']}/{stage['output']}"
            stages.append({"instance": stage["instance"], "cell": stage["cell"], "input": stage["input"],
                           "input_edge": entry["input_edge"], "output_edge": entry["output_edge"],
                           "ngspice_ps": (times[end] - times[begin]) * 1e12, "dcalc_ps": stage["dcalc"][edge] * 1e3})
        record["edges"][edge] = {"sta_ps": held["arrival"] * 1e3, "ngspice_ps": ngspice,
                                 "ratio": ratio(held["arrival"] * 1e3, ngspice),
                                 "pins": dict(times), "stages": stages,
                                 "supply": supply_figures(path, circuit, data, edge, package)}
    record["energy"] = cycle_energy(path, circuit, time, data["i(vdd)"])
    record["origins"] = origins(path, circuit)
    return record


# SUPPLY FIGURES

def _edge_value(time, value, at, side):
    """The waveform at a window edge, from the segment inside the window where a time is written twice: the
    segment after it at the start (side right) and before it at the end (side left)."""
    after = int(np.searchsorted(time, at, side=side))
    before = after - 1
    share = (at - time[before]) / (time[after] - time[before])
    return float(value[before] + share * (value[after] - value[before]))


def clipped(time, value, window):
    """Times and values of a waveform from the start to the end of a window, both ends interpolated."""
    begin, end = window
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.size < 2 or time.size != value.size:
        raise RerunError("the waveform is empty or garbled")
    if not time[0] <= begin < end <= time[-1]:
        raise RerunError(f"the run from {time[0]:g} to {time[-1]:g} s does not hold the window {begin:g} to {end:g} s")
    inner = (time > begin) & (time < end)
    points = np.concatenate(([begin], time[inner], [end]))
    values = np.concatenate(([_edge_value(time, value, begin, "right")], value[inner],
                             [_edge_value(time, value, end, "left")]))
    return points, values


def excursion(time, value, window):
    """Largest excursion from zero within a window, with its sign, and its time."""
    points, values = clipped(time, value, window)
    index = int(np.argmax(np.abs(values)))
    return float(values[index]), float(points[index])


def rms(time, value, window):
    """Root mean square of the waveform, straight between samples, over a window."""
    points, values = clipped(time, value, window)
    left, right = values[:-1], values[1:]
    square = np.sum(np.diff(points) * (left * left + left * right + right * right) / 3)
    return float(np.sqrt(square / (window[1] - window[0])))


def rms_window(path, circuit, edge):
    """From the start of the edge's ramp to its 50 % point plus the held path delay and RING."""
    if edge == "rise":
        begin, middle = circuit.ramp[1][0], circuit.rise_at
    else:
        begin, middle = circuit.ramp[3][0], circuit.fall_at
    return begin, middle + path["edges"][edge]["arrival"] * 1e-9 + RING


def supply_figures(path, circuit, data, edge, package):
    """Peak (signed, over the half cycle) and RMS (over the fixed window) of the VSS current, and in a package run
    of the ground bounce v(vss_i) and the supply droop VDD - v(vdd_i)."""
    time = data["time"]
    half = windows(circuit)[edge]
    window = rms_window(path, circuit, edge)
    waves = {"vss_current": data["i(vss)"]}
    if package:
        waves["bounce"] = data["v(vss_i)"]
        waves["droop"] = circuit.vdd - np.asarray(data["v(vdd_i)"], float)
    found = {"half_s": list(half), "window_s": list(window)}
    for name, wave in waves.items():
        peak, at = excursion(time, wave, half)
        found[name] = {"peak": peak, "at_s": at, "rms": rms(time, wave, window)}
    return found


def cycle_energy(path, circuit, time, supply):
    """Energy drawn from VDD over the cycle less the leakage of the two static states, against report_power's
    internal and switching power over one clock period. A load cell's output floats in the deck, while OpenSTA
    charges its fanout in the design, so the switching power of load cells is left out and printed apart."""
    halves = windows(circuit)
    drawn = -np.asarray(supply, float) * circuit.vdd
    total = 0.0
    leakage = 0.0
    for begin, end in halves.values():
        inside = (time >= begin) & (time <= end)
        total += np.trapezoid(drawn[inside], time[inside])
        leakage += float(np.interp(begin, time, drawn)) * (end - begin)
    period = path["period"] * 1e-9
    sta = sum(row["internal"] + (0.0 if name in path["loads"] else row["switching"])
              for name, row in path["power"].items()) * period
    outside = sum(row["switching"] for name, row in path["power"].items() if name in path["loads"]) * period
    ngspice = total - leakage
    return {"ngspice_fj": ngspice * 1e15, "leakage_fj": leakage * 1e15, "sta_fj": sta * 1e15,
            "load_switching_fj": outside * 1e15, "error": sta / ngspice - 1}


# TIME ORIGINS

def net_events(path, circuit, edge):
    """Edge, slew (ns) and held arrival (ns) of each path net on one edge of the cycle, by deck net."""
    held = path["edges"][edge]
    found = {circuit.nets[path["start"]]: (edge, held["stages"][0]["slew"], held["start_arrival"])}
    for stage, entry in zip(path["stages"], held["stages"]):
        found[circuit.nets[f"{stage['instance']}/{stage['output']}"]] = \
            (entry["output_edge"], entry["output_slew"], entry["arrival"])
    return found


def origins(path, circuit):
    """Where each instance's source starts for each edge of the cycle: the deck input's 50 % crossing plus
    arrival(pin) - arrival(start), for every input of the instance on a path net."""
    found = {}
    middles = {"rise": circuit.rise_at, "fall": circuit.fall_at}
    for edge in ("rise", "fall"):
        events = net_events(path, circuit, edge)
        start = path["edges"][edge]["start_arrival"]
        for name, inputs in circuit.inputs.items():
            for port, net in inputs.items():
                if net not in events:
                    raise RerunError(f"{name}/{port} is on net {net}, which has no held arrival")
                found.setdefault(name, {}).setdefault(edge, {})[port] = middles[edge] + (events[net][2] - start) * 1e-9
    return found


# QUALIFYING RULE

def switching(path, circuit, edge):
    """Every input that switches on one edge of the cycle: path stages at OpenSTA's slew and load, load cells at
    the slew of their net and no load, because their outputs float."""
    events = net_events(path, circuit, edge)
    rows, stages = [], set()
    for stage, entry in zip(path["stages"], path["edges"][edge]["stages"]):
        rows.append({"instance": stage["instance"], "cell": stage["cell"], "pin": stage["input"],
                     "rising": entry["input_edge"] == "rise", "slew": entry["slew"], "load": entry["load"],
                     "side": stage["side"]})
        stages.add(stage["instance"])
    cells = {name: cell for name, cell, _ in circuit.instances}
    for name, inputs in circuit.inputs.items():
        if name in stages:
            continue
        for port, net in inputs.items():
            net_edge, slew, _ = events[net]
            rows.append({"instance": name, "cell": cells[name], "pin": port, "rising": net_edge == "rise",
                         "slew": slew, "load": 0.0, "side": circuit.held[name], "switching": sorted(inputs)})
    return rows


def state_of(described, pin, side):
    found = [(kind, state) for kind in ("arcs", "hidden") for state in described[kind]
             if state["pin"] == pin and state["side"] == side]
    if len(found) != 1:
        raise RerunError(f"{described['cell']} has {len(found)} states of {pin} with {side}")
    return found[0]


def placement(slew, load, slews, loads):
    """Why a waveform at (slew, load) is not interpolated between unseen grid points, or None. A hidden edge
    has no load axis (loads is None), because its output does not move."""
    if not slews[0] <= slew <= slews[-1]:
        return f"slew outside the grid ({slews[0]:g} to {slews[-1]:g} ns)"
    on_grid = grid.distance_to_grid(slew, slews) <= grid.CLEARANCE
    if loads is not None:
        if not loads[0] <= load <= loads[-1]:
            return f"load outside the grid ({loads[0]:g} to {loads[-1]:g} pF)"
        on_grid = on_grid and grid.distance_to_grid(load, loads) <= grid.CLEARANCE
    if on_grid:
        return f"at a grid point of its waveforms (within {grid.CLEARANCE:.0%})"
    return None


def qualify(path, circuit, described, libraries):
    """Reasons that keep a path from the bounce bound, one per instance and edge; none where it qualifies."""
    reasons = []
    for edge in ("rise", "fall"):
        for row in switching(path, circuit, edge):
            cell = row["cell"]
            if len(row.get("switching", [])) > 1:
                reasons.append(f"{row['instance']} ({cell}) pin {row['pin']}, start {edge}: its inputs "
                               f"{', '.join(row['switching'])} all lie on path nets, and no characterised edge "
                               f"switches two inputs of a cell")
                continue
            kind, state = state_of(described[cell], row["pin"], row["side"])
            key = characterise.edge_key(state, row["rising"])
            where = f"{row['instance']} ({cell} {key}) at {row['slew']:.4g} ns, {row['load']:.4g} pF, start {edge}"
            if cell not in libraries:
                raise RerunError(f"the PWL library holds no {cell}")
            if key in libraries[cell].get("left_out", {}):
                reasons.append(f"{where}: edge left out of the PWL library")
                continue
            if key not in libraries[cell]["edges"]:
                raise RerunError(f"the PWL library of {cell} has no edge {key}")
            entry = libraries[cell]["edges"][key]
            reason = placement(row["slew"], row["load"], entry["slews"], None if kind == "hidden" else entry["loads"])
            if reason:
                reasons.append(f"{where}: {reason}")
    return reasons


# REPORT

def spread(values):
    """Median and worst of signed errors, the worst by size."""
    if not values:
        raise RerunError("no error to summarise")
    return statistics.median(values), max(values, key=abs)


def report(corner, records, qualified):
    for record in records:
        words = [f"{edge} OpenSTA {entry['sta_ps']:.1f} ps, ngspice {entry['ngspice_ps']:.1f} ps, ratio "
                 f"{entry['ratio']:.3f}" for edge, entry in record["edges"].items()]
        print(f"  {record['name']} {record['start']} to {record['end']}: {'; '.join(words)}")
    misses = sorted(((entry["ratio"], record["name"], edge) for record in records
                     for edge, entry in record["edges"].items() if entry["ratio"] > 1), reverse=True)
    print(f"  path delays past {RELATIVE:.0%} of ngspice at {corner}: "
          f"{', '.join(f'{name} start {edge} (ratio {ratio:.3f})' for ratio, name, edge in misses) or 'none'}")
    stages = [dict(stage, path=record["name"], edge=edge) for record in records
              for edge, entry in record["edges"].items() for stage in entry["stages"]]
    for stage in stages:
        stage["error"] = stage["dcalc_ps"] / stage["ngspice_ps"] - 1
    median, high = spread([stage["error"] for stage in stages])
    top = max(stages, key=lambda stage: abs(stage["error"]))
    print(f"  stage delay, report_dcalc against ngspice, {len(stages)} stages: median {median:+.1%}, worst {high:+.1%} "
          f"({top['path']} {top['edge']}, {top['instance']} {top['cell']} {top['input']}: {top['dcalc_ps']:.1f} against "
          f"{top['ngspice_ps']:.1f} ps)")
    median, high = spread([record["energy"]["error"] for record in records])
    top = max(records, key=lambda record: abs(record["energy"]["error"]))
    print(f"  path energy, report_power against ngspice over a cycle: median {median:+.1%}, worst {high:+.1%} "
          f"({top['name']}: {top['energy']['sta_fj']:.1f} against {top['energy']['ngspice_fj']:.1f} fJ)")
    passing = [name for name, reasons in qualified.items() if not reasons]
    print(f"  qualifying paths at {corner}: {len(passing)} ({' '.join(passing) or 'none'})")
    for name, reasons in qualified.items():
        for reason in reasons:
            print(f"  {name} does not qualify: {reason}")


def report_package(corner, ideal, package):
    """Every path and edge at 2 nH, with the VSS current of the same edge at 0 nH."""
    at_zero = {record["name"]: record for record in ideal}
    for record in package:
        for edge, entry in record["edges"].items():
            supply, zero = entry["supply"], at_zero[record["name"]]["edges"][edge]["supply"]["vss_current"]
            print(f"  {record['name']} {record['start']} to {record['end']}, start {edge}: ground bounce "
                  f"{supply['bounce']['peak'] * 1e3:+.1f} mV peak, {supply['bounce']['rms'] * 1e3:.2f} mV RMS; "
                  f"supply droop {supply['droop']['peak'] * 1e3:+.1f} mV peak, {supply['droop']['rms'] * 1e3:.2f} mV "
                  f"RMS; VSS current at 0 nH {zero['peak'] * 1e3:+.3f} mA peak, {zero['rms'] * 1e3:.3f} mA RMS")
    top = max(((abs(entry["supply"]["bounce"]["peak"]), record["name"], edge) for record in package
               for edge, entry in record["edges"].items()))
    print(f"  largest ground bounce at {corner}: {top[0] * 1e3:.1f} mV ({top[1]} start {top[2]})")


def package_corners(corners, named=None):
    """Corners that run the package variant: those named, else tt where it is among the corners."""
    if named is None:
        return [corner for corner in corners if corner == "tt"]
    unknown = [corner for corner in named if corner not in corners]
    if unknown:
        raise RerunError(f"the package corners {' '.join(unknown)} are not among --corners")
    return list(named)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m halo_rail.rerun",
                                     description="Rerun the ten worst paths of the time step in ngspice, at ideal "
                                                 "supplies and behind the 2 nH package.")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    parser.add_argument("--package-corners", nargs="*",
                        help="corners among --corners that also run the package variant (default: tt, where it is "
                             "among them)")
    parser.add_argument("--time", default="build/time", help="folder of the time step")
    parser.add_argument("--lib", default="build/lib")
    parser.add_argument("--pwl", default="build/pwl")
    parser.add_argument("--arcs", default="build/arcs")
    parser.add_argument("--cache", default="build/cache/paths")
    parser.add_argument("--out", default="build/rerun")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)
    try:
        netlist = kit.stdcell_path("spice", "sg13g2_stdcell.spice")
        args.package_corners = package_corners(args.corners, args.package_corners)
        described = {cell: arcs_step.load(args.arcs, cell) for cell in kit.CELLS}
        for corner in args.corners:
            folder = Path(args.out) / corner
            study = Study(Path(args.time) / corner / "paths.json",
                          Path(args.lib) / corner / f"halo_rail_{corner}.lib", netlist, spice.models(corner, netlist))
            libraries = {cell: compress.load(Path(args.pwl) / corner / f"{cell}.json") for cell in kit.CELLS}
            runner = spice.Runner(folder / "run", args.jobs, cache=args.cache)
            records = study.run(runner)
            qualified = {path["name"]: qualify(path, study.circuits[path["name"]], described, libraries)
                         for path in study.paths}
            for record in records:
                record["qualifies"] = qualified[record["name"]]
            print(f"rerun {corner}: {len(records)} paths at ideal supplies")
            report(corner, records, qualified)
            (folder / "ideal.json").write_text(json.dumps(records, indent=1) + "\n")
            (folder / "package.json").unlink(missing_ok=True)
            package = []
            if corner in args.package_corners:
                package = study.run(runner, "package")
                print(f"rerun {corner}: {len(package)} paths behind {rewrite.VARIANTS['package']:g} nH per supply pin")
                report_package(corner, records, package)
            counted = sum(record["iterations"] for record in records + package)
            print(f"  ngspice: {runner.runs} runs, {runner.hits} from the cache, CPU {runner.cpu:.1f} s; "
                  f"{counted} transient iterations of the ideal{' and package' if package else ''} runs counted by "
                  f"the runs that made them, against a budget of {ITERATION_BUDGET}")
            if package:
                (folder / "package.json").write_text(json.dumps(package, indent=1) + "\n")
    except (RerunError, rewrite.RewriteError, spice.SpiceError, kit.KitError, arcs_step.ArcError,
            compress.CompressError, measure.MeasureError, OSError) as error:
        print(f"rerun: {error}", file=sys.stderr)
        return 1
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"rerun: process CPU {own.ru_utime + own.ru_stime:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
