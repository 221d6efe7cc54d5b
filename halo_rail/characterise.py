import argparse
import itertools
import json
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

from halo_rail import arcs as arcs_step
from halo_rail import grid, kit, measure, spice

START = 20e-12               # s, ramp start after the operating point
PROBE_LOADS = [0.015, 0.6]   # pF
REFERENCE = (0.1, 0.005)     # slew (ns) and load (pF) at which pin capacitance is read


class CharacteriseError(Exception):
    pass


# EDGES

def edges(described):
    """Every arc and hidden state with each input edge, as (kind, state, rising)."""
    for kind in ("arcs", "hidden"):
        for state in described[kind]:
            for rising in (True, False):
                yield kind, state, rising


def edge_key(state, rising):
    return f"{state['key']}.{'rise' if rising else 'fall'}"


def output_rising(state, rising):
    return rising if state["sense"] == "positive" else not rising


def vector_key(inputs, values):
    return "".join(str(int(values[name])) for name in inputs)


def ramp_of(slew_ns, header, rising):
    sense = "rise" if rising else "fall"
    share = (header[f"slew_upper_threshold_pct_{sense}"] - header[f"slew_lower_threshold_pct_{sense}"]) / 100
    return slew_ns * 1e-9 * header["slew_derate_from_library"] / share


# TIME STEP AND WINDOW

def estimate(probe, slew_ns, load):
    """Output transition expected at a point (seconds): from the probe at the fastest slew for an arc, and
    from the input ramp alone for a hidden edge, whose internal nodes follow the input."""
    if probe is None:
        return max(10e-12, 0.25 * slew_ns * 1e-9)
    loads, values = zip(*sorted(probe.items()))
    guess = float(np.interp(load, loads, values))
    if load < loads[0]:
        slope = (values[1] - values[0]) / (loads[1] - loads[0])
        guess = values[0] - slope * (loads[0] - load)
    elif load > loads[-1]:
        slope = (values[-1] - values[-2]) / (loads[-1] - loads[-2])
        guess = values[-1] + slope * (load - loads[-1])
    return max(guess, 3e-12, 0.05 * slew_ns * 1e-9)


def timing(ramp, expected):
    window = START + ramp + 6 * expected + 50e-12
    # Stack nodes creep up in subthreshold for nanoseconds, so the extension is a short share of the window.
    extension = max(0.01 * (window - START), 1e-12)
    return window, extension, expected / 10


# DECKS

def levels(context, state, rising):
    vdd = context["vdd"]
    found = {name: (vdd * value, vdd * value) for name, value in state["side"].items()}
    found[state["pin"]] = (0, vdd) if rising else (vdd, 0)
    return found


def edge_deck(context, cell, points, title):
    """One process for many points; each point carries its own pin, input levels, slew and load."""
    info = context["cells"][cell]
    return spice.render("edge.sp.j2", title=title, models=context["models"](cell), temp=context["temp"],
                        vdd=context["vdd"], alpha=info["alpha"], inputs=info["inputs"], start=START,
                        ports=info["ports"], cell=cell, outputs=info["outputs"], points=points)


def leakage_job(context, cell):
    info = context["cells"][cell]
    vectors = []
    for bits in itertools.product((0, 1), repeat=len(info["inputs"])):
        values = dict(zip(info["inputs"], bits))
        vectors.append({"levels": {name: context["vdd"] * value for name, value in values.items()},
                        "file": f"leak_{cell}_{vector_key(info['inputs'], values)}.txt", "key": vector_key(info["inputs"], values)})
    deck = spice.render("leakage.sp.j2", title=f"leakage {cell}", models=context["models"](cell), temp=context["temp"],
                        vdd=context["vdd"], inputs=info["inputs"], ports=info["ports"], cell=cell,
                        outputs=info["outputs"], vectors=vectors)
    return spice.Job(f"leak_{cell}", deck, [vector["file"] for vector in vectors], tag=(cell, vectors))


def make_point(context, state, rising, slew, load, expected, file, i=0, j=0):
    """One transient: slew in ns, load in pF, expected output transition in seconds."""
    ramp = ramp_of(slew, context["header"], rising)
    window, extension, step = timing(ramp, expected)
    return {"i": i, "j": j, "slew": slew, "cl": load * 1e-12, "load": f"{load * 1e-12:.6e}", "ramp": f"{ramp:.6e}",
            "tstep": f"{step:.4e}", "tstop": f"{window + measure.EXTENSIONS * extension:.6e}", "window": window,
            "extension": extension,
            "file": file, "pin": state["pin"], "levels": levels(context, state, rising)}


def point_list(context, state, rising, slews, loads, probe, prefix):
    return [make_point(context, state, rising, slew, load, estimate(probe, slew, load), f"{prefix}_{i}_{j}.txt", i, j)
            for (i, slew), (j, load) in itertools.product(enumerate(slews), enumerate(loads))]


# MEASUREMENT

def measure_point(context, cell, kind, state, rising, point, data, leakage):
    info = context["cells"][cell]
    vdd, header = context["vdd"], context["header"]
    pin, output = state["pin"], state["output"]
    time_axis = data["time"]
    before = dict(state["side"], **{pin: 0 if rising else 1})
    after = dict(state["side"], **{pin: 1 if rising else 0})
    sense = "rise" if rising else "fall"
    t_in = measure.crossing(time_axis, data[f"v({pin.lower()})"], vdd * header[f"input_threshold_pct_{sense}"] / 100, rising)
    result = {"slew": point["slew"], "load": point["cl"]}
    if kind == "arcs":
        out_rising = output_rising(state, rising)
        _, delay, transition = measure.delay_and_transition(time_axis, data[f"v({pin.lower()})"], data[f"v({output.lower()})"],
                                                            vdd, rising, out_rising, header)
        result.update(delay=delay, transition=transition)
    supply = -data["i(vdd)"]
    current = measure.ipower(time_axis, supply, t_in, leakage[vector_key(info["inputs"], before)],
                             leakage[vector_key(info["inputs"], after)])
    total, used = measure.settled(time_axis, current, point["window"], point["extension"])
    if total is None:
        raise measure.MeasureError(f"run ends after {used} extensions, before the charge settled")
    result["charge"] = total
    result["extensions"] = used
    if kind == "arcs":
        load_charge = point["cl"] * vdd * ((1 - info["alpha"]) if output_rising(state, rising) else info["alpha"])
        result["energy"] = vdd * (total - load_charge)
    else:
        result["energy"] = vdd * total
    result["input_charge"] = float(-measure.charge(time_axis, data[f"i(v{pin.lower()})"]))
    end = point["window"] + used * point["extension"]
    keep = time_axis <= end
    result["wave"] = (time_axis[keep] - t_in, current[keep], data[f"v({output.lower()})"][keep])
    return result


def leakage_record(context, described, vectors, results):
    vdd = context["vdd"]
    currents, powers = {}, {}
    for vector in vectors:
        data = results[vector["file"]]
        for output, level in described["truth"][vector["key"]].items():
            seen = float(data[f"v({output.lower()})"][0]) / vdd
            if abs(seen - level) > 0.1:
                raise CharacteriseError(f"{described['cell']}: {output} sits at {seen:.2f} of vdd for inputs {vector['key']}, "
                                        f"where the switch-level table says {level}")
        currents[vector["key"]] = -float(data["i(vdd)"][0])
        # Gate leakage is fed by the input drivers, so their power counts too.
        powers[vector["key"]] = vdd * currents[vector["key"]] - sum(
            level * float(data[f"i(v{name.lower()})"][0]) for name, level in vector["levels"].items())
    return currents, powers


# STEP

class Characteriser:
    def __init__(self, corner, cells, kit_dir, arcs_dir, out, workers):
        prepared = kit.load(kit_dir, corner)
        self.corner = corner
        self.header = prepared["header"]
        self.context = {"vdd": prepared["corner"]["vdd"], "temp": prepared["corner"]["temp"], "header": self.header,
                        "cells": prepared["cells"],
                        "models": lambda cell: spice.models(corner, prepared["cells"][cell]["netlist"])}
        self.cells = cells
        self.described = {cell: arcs_step.load(arcs_dir, cell) for cell in cells}
        self.out = Path(out)
        self.runner = spice.Runner(self.out / "run" / corner, workers)
        self.slews = grid.slews(self.header["default_max_transition"])

    def leakage(self):
        """Supply current of each input vector, and its power from every source."""
        jobs = self.runner.run([leakage_job(self.context, cell) for cell in self.cells])
        currents, powers = {}, {}
        for job in jobs:
            cell, vectors = job.tag
            currents[cell], powers[cell] = leakage_record(self.context, self.described[cell], vectors, job.results)
        return currents, powers

    def probe(self):
        """Output transition at the fastest slew, over loads doubled until every arc passes the limit."""
        limit = self.header["default_max_transition"] * 1e-9
        seen = {cell: {edge_key(state, rising): {} for kind, state, rising in edges(self.described[cell]) if kind == "arcs"}
                for cell in self.cells}
        pending = {cell: list(PROBE_LOADS) for cell in self.cells}
        axes = {}
        for _ in range(grid.MAX_DOUBLINGS + 2):
            jobs = []
            for cell, loads in pending.items():
                points = []
                for kind, state, rising in edges(self.described[cell]):
                    if kind != "arcs":
                        continue
                    key = edge_key(state, rising)
                    for load in loads:
                        ramp = ramp_of(self.slews[0], self.header, rising)
                        window = START + ramp + 60e-12 + load * 1e-12 * 1e5
                        points.append({"ramp": f"{ramp:.6e}", "load": f"{load * 1e-12:.6e}", "tstep": f"{window / 400:.4e}",
                                       "tstop": f"{window:.6e}", "file": f"probe_{cell}_{key}_{load:g}.txt", "value": load,
                                       "pin": state["pin"], "levels": levels(self.context, state, rising), "edge": (state, rising)})
                deck = edge_deck(self.context, cell, points, f"probe {cell}")
                jobs.append(spice.Job(f"probe_{cell}", deck, [point["file"] for point in points], tag=(cell, points)))
            for job in self.runner.run(jobs):
                cell, points = job.tag
                for point in points:
                    state, rising = point["edge"]
                    data = job.results[point["file"]]
                    _, _, transition = measure.delay_and_transition(
                        data["time"], data[f"v({state['pin'].lower()})"], data[f"v({state['output'].lower()})"],
                        self.context["vdd"], rising, output_rising(state, rising), self.header)
                    seen[cell][edge_key(state, rising)][point["value"]] = transition
            pending = {}
            for cell in self.cells:
                last = max(next(iter(seen[cell].values())))
                following = grid.next_load(last, min(values[last] for values in seen[cell].values()), limit)
                if following is None:
                    axes[cell] = grid.LOADS + [load for load in sorted(next(iter(seen[cell].values()))) if load > grid.LOADS[-1]]
                else:
                    pending[cell] = [following]
            if not pending:
                return axes, seen
        raise CharacteriseError("load axis did not close")

    def sweep(self, leakage, axes, probes):
        jobs = []
        for cell in self.cells:
            for kind, state, rising in edges(self.described[cell]):
                key = edge_key(state, rising)
                loads = axes[cell] if kind == "arcs" else [grid.HIDDEN_LOAD]
                probe = probes[cell].get(key) if kind == "arcs" else None
                points = point_list(self.context, state, rising, self.slews, loads, probe, f"{cell}_{key}")
                deck = edge_deck(self.context, cell, points, f"{kind} {cell} {key}")
                jobs.append(spice.Job(f"{cell}_{key}", deck, [point["file"] for point in points],
                                      tag=(cell, kind, state, rising, points, loads)))
        self.runner.run(jobs)
        results = {}
        for job in jobs:
            cell, kind, state, rising, points, loads = job.tag
            table = results.setdefault(cell, {}).setdefault(edge_key(state, rising), {
                "kind": kind, "state": state, "rising": rising, "slews": self.slews, "loads": loads, "points": {}})
            for point in points:
                measured = self._measure(cell, kind, state, rising, point, job.results[point["file"]], leakage[cell])
                table["points"][(point["i"], point["j"])] = measured
        return results

    def _measure(self, cell, kind, state, rising, point, data, leakage):
        try:
            return measure_point(self.context, cell, kind, state, rising, point, data, leakage)
        except measure.MeasureError as error:
            raise CharacteriseError(f"{cell} {kind} {edge_key(state, rising)} at {point['slew']} ns, "
                                    f"{point['cl'] * 1e12:g} pF: {error}") from None

    def run(self):
        started = time.time()
        leakage, powers = self.leakage()
        print(f"  leakage: ngspice CPU {self.runner.cpu:.1f} s", flush=True)
        axes, probes = self.probe()
        print(f"  load axes: ngspice CPU {self.runner.cpu:.1f} s", flush=True)
        results = self.sweep(leakage, axes, probes)
        print(f"  sweep: ngspice CPU {self.runner.cpu:.1f} s", flush=True)
        for cell in self.cells:
            self.write(cell, powers[cell], axes[cell], results[cell])
        return self.runner.cpu, time.time() - started

    def write(self, cell, powers, loads, tables):
        waves = self.out / "wave" / self.corner / cell
        waves.mkdir(parents=True, exist_ok=True)
        record = {"cell": cell, "corner": self.corner, "vdd": self.context["vdd"], "slews": self.slews, "loads": loads,
                  "alpha": self.context["cells"][cell]["alpha"], "leakage": powers,
                  "edges": {}}
        for key, table in tables.items():
            shape = (len(table["slews"]), len(table["loads"]))
            entry = {"kind": table["kind"], "state": table["state"], "rising": table["rising"], "loads": table["loads"]}
            for name in ("delay", "transition", "charge", "energy", "input_charge"):
                if name in ("delay", "transition") and table["kind"] != "arcs":
                    continue
                values = np.full(shape, np.nan)
                for (i, j), point in table["points"].items():
                    values[i, j] = point[name]
                if np.isnan(values).any():
                    raise CharacteriseError(f"{cell} {key}: {name} table has holes")
                entry[name] = values.tolist()
            arrays = {}
            for (i, j), point in table["points"].items():
                for label, values in zip(("t", "i", "v"), point["wave"]):
                    arrays[f"{label}_{i}_{j}"] = values
            np.savez_compressed(waves / f"{key}.npz", **arrays)
            record["edges"][key] = entry
        folder = self.out / "char" / self.corner
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{cell}.json").write_text(json.dumps(record) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m halo_rail.characterise", description="Characterise cells in ngspice.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--kit", default="build/kit")
    parser.add_argument("--arcs", default="build/arcs")
    parser.add_argument("--out", default="build")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    args = parser.parse_args(argv)
    try:
        cpu, wall = Characteriser(args.corner, args.cells, args.kit, args.arcs, args.out, args.jobs).run()
    except (kit.KitError, arcs_step.ArcError, spice.SpiceError, CharacteriseError, ValueError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"characterise {args.corner}: {len(args.cells)} cells, CPU {cpu + own.ru_utime + own.ru_stime:.1f} s "
          f"(ngspice {cpu:.1f} s), wall {wall:.1f} s on {args.jobs} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
