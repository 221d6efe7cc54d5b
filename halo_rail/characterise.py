import argparse
import itertools
import json
import math
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

from halo_rail import arcs as arcs_step
from halo_rail import grid, kit, measure, spice, timestep

PROBE_LOADS = [0.015, 0.6]   # pF
REFERENCE = (0.1, 0.005)     # slew (ns) and load (pF) at which pin capacitance is read
MOTION = 0.02                # share of the output swing that counts as the output moving
TRANSFER_STEPS = 200         # DC levels of a swept input over the supply
RERUNS = 3
HIDDEN_GROUP = 10            # hidden edges that share one ngspice process
ITERATION_BUDGET = 8.0e6     # ngspice transient iterations of the eight cells at one corner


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


def split_load(alpha, load):
    """Capacitance to VDD and to VSS, in farads, for a load in pF."""
    return {"cl": load * 1e-12, "cp": f"{alpha * load * 1e-12:.6e}", "cn": f"{(1 - alpha) * load * 1e-12:.6e}"}


# DECKS

def levels(context, state, rising):
    vdd = context["vdd"]
    found = {name: (vdd * value, vdd * value) for name, value in state["side"].items()}
    found[state["pin"]] = (0, vdd) if rising else (vdd, 0)
    return found


def stimulus(context, state, rising, ramp, start):
    """PWL values of every input. With start past START the pin first makes the opposite edge at START, so
    that the measured edge finds the nodes as that edge leaves them."""
    found = {}
    for name, (low, high) in levels(context, state, rising).items():
        if start > timestep.START:
            points = [(0, high), (timestep.START, high), (timestep.START + ramp, low), (start, low), (start + ramp, high)]
        else:
            points = [(0, low), (timestep.START, low), (timestep.START + ramp, high)]
        found[name] = " ".join(f"{time:.6e} {value:g}" for time, value in points)
    return found


def preconditioned(described, state, rising):
    """A node that floats before a hidden edge holds whatever the last edge left on it, where the operating
    point would give it the leakage balance reached only after milliseconds. Arcs keep the operating point,
    because the sign-off runs that judge their delays start from it, and the opposite edge first moved the
    delay of sg13g2_xor2_1 B falling with A=1 by 9 %."""
    if state["sense"] != "hidden":
        return False
    before = "".join(str(int(dict(state["side"], **{state["pin"]: 0 if rising else 1})[name])) for name in described["inputs"])
    return "floating" in described["drive"][before].values()


def internal_nodes(described):
    """Nodes of the cell that are not ports, as ngspice names them inside instance X0."""
    nodes = next(iter(described["drive"].values()))
    return [f"x0.{node}".lower() for node in nodes if node not in described["outputs"]]


def edge_deck(context, cell, points, title):
    """One process for many points; each point carries its own pin, input levels, slew, load and window."""
    info = context["cells"][cell]
    return spice.render("edge.sp.j2", title=title, models=context["models"](cell), temp=context["temp"],
                        vdd=context["vdd"], inputs=info["inputs"], start=timestep.START, ports=info["ports"], cell=cell,
                        outputs=info["outputs"], points=points, nodes=internal_nodes(context["described"][cell]))


def leakage_job(context, cell):
    info = context["cells"][cell]
    vectors = []
    for bits in itertools.product((0, 1), repeat=len(info["inputs"])):
        values = dict(zip(info["inputs"], bits))
        vectors.append({"levels": {name: context["vdd"] * value for name, value in values.items()},
                        "file": f"leak_{cell}_{vector_key(info['inputs'], values)}.txt", "key": vector_key(info["inputs"], values)})
    deck = spice.render("leakage.sp.j2", title=f"leakage {cell}", models=context["models"](cell), temp=context["temp"],
                        vdd=context["vdd"], inputs=info["inputs"], ports=info["ports"], cell=cell,
                        outputs=info["outputs"], vectors=vectors, nodes=internal_nodes(context["described"][cell]))
    return spice.Job(f"leak_{cell}", deck, [vector["file"] for vector in vectors], tag=(cell, vectors), account=cell)


def transfer_job(context, cell):
    """A DC sweep of every arc's input over the supply with its side inputs held."""
    info = context["cells"][cell]
    vdd = context["vdd"]
    sweeps = [{"levels": {name: vdd * value for name, value in state["side"].items()}, "pin": state["pin"],
               "output": state["output"], "file": f"dc_{cell}_{state['key']}.txt", "key": state["key"]}
              for state in context["described"][cell]["arcs"]]
    deck = spice.render("transfer.sp.j2", title=f"transfer {cell}", models=context["models"](cell), temp=context["temp"],
                        vdd=vdd, inputs=info["inputs"], ports=info["ports"], cell=cell, sweeps=sweeps,
                        step=f"{vdd / TRANSFER_STEPS:.6g}")
    return spice.Job(f"dc_{cell}", deck, [sweep["file"] for sweep in sweeps], tag=(cell, sweeps), account=cell)


def still_band(levels, output, vdd):
    """Input levels, as shares of vdd, up to which and down to which the output stays within MOTION of its
    swing of its value at that end of the sweep."""
    levels, output = np.asarray(levels, float), np.asarray(output, float)
    if levels.size < 3 or levels.size != output.size or not np.all(np.diff(levels) > 0):
        raise CharacteriseError("transfer sweep is empty or garbled")
    if abs(levels[0]) > 1e-6 * vdd or abs(levels[-1] - vdd) > 1e-6 * vdd:
        raise CharacteriseError(f"transfer sweep runs from {levels[0]:g} to {levels[-1]:g} V, not over the supply")
    swing = abs(output[-1] - output[0])
    if swing < 0.5 * vdd:
        raise CharacteriseError(f"output swings {swing:.3g} V over the sweep, under half the supply")
    moved = np.abs(output - output[0]) > MOTION * swing
    remains = np.abs(output - output[-1]) > MOTION * swing
    low = levels[int(np.argmax(moved)) - 1]
    high = levels[levels.size - int(np.argmax(remains[::-1]))]
    return float(low / vdd), float(high / vdd)


def transfer_record(context, cell, sweeps, results):
    """The still band of every arc state, by state key."""
    found = {}
    for sweep in sweeps:
        data = results[sweep["file"]]
        column = f"v({sweep['output'].lower()})"
        if "v-sweep" not in data or column not in data:
            raise CharacteriseError(f"{cell}: the transfer sweep of {sweep['key']} left no v-sweep or {column}")
        try:
            found[sweep["key"]] = still_band(data["v-sweep"], data[column], context["vdd"])
        except CharacteriseError as error:
            raise CharacteriseError(f"{cell} {sweep['key']}: {error}") from None
    return found


def still_share(band, rising):
    """Share of a ramp of the given direction over which the output stays still."""
    low, high = band
    return low if rising else 1 - high


def make_point(context, cell, state, rising, slew, load, expected, file, i=0, j=0, doublings=None, delay=0.0,
               still=None):
    """One transient: slew in ns, load in pF, expected output transition and delay in seconds. Without
    doublings the edge chooses: its full tail if it creeps, else FIRST_DOUBLINGS. still is the share of the
    input ramp over which the output cannot move yet (from the DC transfer of the arc)."""
    ramp = ramp_of(slew, context["header"], rising)
    window, step, edge_end = timestep.timing(ramp, expected, delay)
    span = window - timestep.START
    lead = timestep.leading(ramp, step, still)

    # The opposite edge runs one window ahead of the measured one where a node floats before it.
    start = timestep.START + span if preconditioned(context["described"][cell], state, rising) else timestep.START
    full = measure.doublings_within(start, span)
    if doublings is None:
        doublings = full if creeps(context["described"][cell], state, rising) else timestep.FIRST_DOUBLINGS
    doublings = min(doublings, full)
    return {"i": i, "j": j, "slew": slew, "window": start + span, "file": file, "pin": state["pin"],
            "pwl": stimulus(context, state, rising, ramp, start), **split_load(context["cells"][cell]["alpha"], load),
            **timestep.breakpoints(span, edge_end - timestep.START, step, doublings, start=start, lead=lead)}


def probe_point(context, cell, state, rising, slew, load, file):
    """A run long enough for the weakest driver at this load, with the output edge resolved to a few
    percent by the tail breakpoints."""
    ramp = ramp_of(slew, context["header"], rising)
    span = ramp + 60e-12
    doublings = max(1, math.ceil(math.log2((span + load * 1e-12 * 1e5) / span)))
    return {"file": file, "value": load, "pin": state["pin"],
            "pwl": stimulus(context, state, rising, ramp, timestep.START),
            "arc": (state, rising),
            **split_load(context["cells"][cell]["alpha"], load),
            **timestep.breakpoints(span, span, span / 50, doublings, per_doubling=timestep.PROBE_PER_DOUBLING)}


def point_list(context, cell, state, rising, slews, loads, probe, prefix, doublings=None, still=None):
    return [make_point(context, cell, state, rising, slew, load, timestep.estimate(probe, slew, load),
                       f"{prefix}_{i}_{j}.txt", i, j, doublings, timestep.expected_delay(probe, load), still)
            for (i, slew), (j, load) in itertools.product(enumerate(slews), enumerate(loads))]


def creeps(described, state, rising):
    """A node held through a threshold drop after the edge creeps for microseconds, so such an edge
    gets its full tail in the first run."""
    after = "".join(str(int(dict(state["side"], **{state["pin"]: 1 if rising else 0})[name])) for name in described["inputs"])
    return "weak" in described["drive"][after].values()


# MEASUREMENT

def measure_point(context, cell, kind, state, rising, point, data, baseline):
    """Delay, transition, charge and energy of one point, or None when its run ended before the charge settled."""
    info = context["cells"][cell]
    vdd, header = context["vdd"], context["header"]
    pin, output = state["pin"], state["output"]
    gap = timestep.lost_corner(data["time"], point)
    if gap is not None:
        return {"corner": gap}
    data = from_time(data, point["start_s"])
    time_axis = data["time"]
    before = vector_key(info["inputs"], dict(state["side"], **{pin: 0 if rising else 1}))
    after = vector_key(info["inputs"], dict(state["side"], **{pin: 1 if rising else 0}))
    sense = "rise" if rising else "fall"
    t_in = measure.crossing(time_axis, data[f"v({pin.lower()})"], vdd * header[f"input_threshold_pct_{sense}"] / 100, rising)
    result = {"slew": point["slew"], "load": point["cl"]}
    if kind == "arcs":
        out_rising = output_rising(state, rising)
        _, delay, transition = measure.delay_and_transition(time_axis, data[f"v({pin.lower()})"], data[f"v({output.lower()})"],
                                                            vdd, rising, out_rising, header)
        if timestep.ahead_of_dense(point, t_in + delay, transition):
            return {"widen": True}
        largest = measure.largest_step(time_axis, t_in + delay - transition, t_in + delay + transition)
        if largest > transition / timestep.RESOLUTION:
            return {"refine": (t_in + delay, transition)}
        result.update(delay=delay, transition=transition)
    supply = -data["i(vdd)"]
    current = measure.ipower(time_axis, supply, t_in, baseline["current"][before], baseline["current"][after])

    # Only nodes with a full-swing path to a rail are watched. Floating nodes drift on leakage for hundreds of
    # microseconds, and nodes held through a threshold drop creep towards targets that leakage sets, so their
    # tails end the window once they draw less than the leakage current.
    watched = [node for node, how in baseline["drive"][after].items() if how == "strong"]
    waves = {node: data[spice_node(node, info)] for node in watched}
    targets = {node: baseline["nodes"][after][node] for node in watched}
    total, used = measure.settled(time_axis, current, point["start_s"], point["span_s"], waves, targets, vdd,
                                  baseline["current"][after])
    if total is None:
        return None
    result["charge"] = total
    result["doublings"] = used
    if kind == "arcs":
        # The half of the load that the edge charges from VDD, taken through its meter on the samples of the
        # supply current, because at the largest loads the energy is a small difference of two large charges.
        end = measure.window_end(point["start_s"], point["span_s"], used)
        if output_rising(state, rising):
            load_charge = -measure.charge(time_axis, data[f"i(vln{output.lower()})"], end)
        else:
            load_charge = measure.charge(time_axis, data[f"i(vlp{output.lower()})"], end)
        result["energy"] = vdd * (total - load_charge)
    else:
        result["energy"] = vdd * total
    # Pin charge over the first window only, less the gate leakage of each vector, because a long tail
    # would add the leakage and the Miller charge of creeping nodes.
    drawn = measure.ipower(time_axis, -data[f"i(v{pin.lower()})"], t_in, baseline["inputs"][before][pin],
                           baseline["inputs"][after][pin])
    result["input_charge"] = measure.charge(time_axis, drawn, point["window"])

    # Kept up to the window end with a sample on it, so that the wave's own integral is the charge
    end = measure.window_end(point["start_s"], point["span_s"], used)
    kept, kept_current, kept_voltage = measure.cut(time_axis, end, current, data[f"v({output.lower()})"])
    result["wave"] = (kept - t_in, kept_current, kept_voltage)
    return result


def from_time(data, start):
    """The columns from start on, with a sample placed at start; the run before it only set the nodes up."""
    time = data["time"]
    if start <= time[0]:
        return data
    keep = time > start
    return {name: np.concatenate([[np.interp(start, time, values)], values[keep]]) for name, values in data.items()}


def spice_node(node, info):
    return f"v({node.lower()})" if node in info["outputs"] else f"v(x0.{node.lower()})"


def leakage_record(context, described, vectors, results):
    """Power of each input vector from every source, and the baseline that its edges are measured against:
    supply current, node voltages, each input's own DC current, and how every node is driven."""
    vdd = context["vdd"]
    info = context["cells"][described["cell"]]
    powers = {}
    baseline = {"current": {}, "nodes": {}, "inputs": {}, "drive": described["drive"]}
    for vector in vectors:
        key, data = vector["key"], results[vector["file"]]
        for output, level in described["truth"][key].items():
            seen = float(data[f"v({output.lower()})"][0]) / vdd
            if abs(seen - level) > 0.1:
                raise CharacteriseError(f"{described['cell']}: {output} sits at {seen:.2f} of vdd for inputs {key}, "
                                        f"where the switch-level table says {level}")
        missing = [spice_node(node, info) for node in described["drive"][key] if spice_node(node, info) not in data]
        if missing:
            raise CharacteriseError(f"{described['cell']}: the leakage run for inputs {key} left no {' '.join(missing)}")
        baseline["current"][key] = -float(data["i(vdd)"][0])
        baseline["nodes"][key] = {node: float(data[spice_node(node, info)][0]) for node in described["drive"][key]}
        baseline["inputs"][key] = {name: -float(data[f"i(v{name.lower()})"][0]) for name in vector["levels"]}

        # Gate leakage is fed by the input drivers, so their power counts too.
        powers[key] = vdd * baseline["current"][key] + sum(
            level * baseline["inputs"][key][name] for name, level in vector["levels"].items())
    return baseline, powers


def settle(runner, jobs, deck_of, measure_one):
    """Runs every job, then reruns each point that asked for more: the full tail when its charge had not
    settled, a fine window over its output edge when the steps there were too coarse, dense breakpoints
    from the start of the ramp when its output edge began among the sparse ones, and a lower step limit
    when no sample landed on a corner of its input ramp.

    jobs are spice.Job objects whose tag ends with their list of points; deck_of(job, points) renders the
    job's deck for other points, and measure_one(job, point, data) gives a result, None for an unsettled
    charge, {"refine": (output 50 % time, transition)}, {"widen": True} or {"corner": gap in seconds}.
    Returns {(job name, point file): result} and the reruns as (points, jobs, CPU seconds, points rerun
    for a lost corner)."""
    runner.run(jobs)
    results, cpu, rerun_points, corners = {}, runner.cpu, 0, 0
    origin = {job.name: job.name for job in jobs}
    current = jobs
    for attempt in range(RERUNS + 1):
        again = []
        for job in current:
            late = []
            for point in job.tag[-1]:
                found = measure_one(job, point, job.results[point["file"]])
                if found is not None and not {"refine", "widen", "corner"} & set(found):
                    results[(origin[job.name], point["file"])] = found
                    continue
                if attempt == RERUNS:
                    asked = ("a longer tail" if found is None else "a finer edge" if "refine" in found
                             else "its input corner" if "corner" in found else "dense breakpoints")
                    raise CharacteriseError(f"{origin[job.name]}: point {point['file']} still asks for {asked} "
                                            f"after {RERUNS} reruns")
                if found is None:
                    late.append(timestep.longer(point))
                elif "corner" in found:
                    late.append(timestep.kept_corner(point, found["corner"]))
                    corners += 1
                elif "refine" in found:
                    late.append(timestep.refined(point, *found["refine"]))
                else:
                    late.append(timestep.widened(point))
            if late:
                rerun_points += len(late)
                name = f"{origin[job.name]}_again{attempt + 1}"
                origin[name] = origin[job.name]
                again.append(spice.Job(name, deck_of(job, late), [point["file"] for point in late], tag=job.tag[:-1] + (late,),
                                       account=job.account))
        if not again:
            break
        runner.run(again)
        current = again
    reran = {origin[name] for name in origin if name != origin[name]}
    return results, (rerun_points, len(reran), runner.cpu - cpu, corners)


def full_tail(job):
    """Whether a job's first run goes to the full tail, as the points of a creeping edge do."""
    return job.tag[-1][0]["doublings"] > timestep.FIRST_DOUBLINGS


def iteration_split(jobs, total):
    """Transient iterations of a sweep's first runs by kind of edge and tail, and of its reruns, which are
    the rest of total."""
    split = {"arcs": 0, "creeping arcs": 0, "hidden": 0, "creeping hidden": 0}
    for job in jobs:
        kind = job.tag[-1][0]["edge"][0]
        split[f"creeping {kind}" if full_tail(job) else kind] += job.iterations
    split["reruns"] = total - sum(split.values())
    if split["reruns"] < 0:
        raise CharacteriseError(f"the first runs of the sweep count {total - split['reruns']} transient iterations, "
                                f"more than the {total} of the whole sweep")
    return split


def shared(groups, size=HIDDEN_GROUP):
    """The point lists of several edges joined, size edges to a process."""
    return [[point for group in groups[start:start + size] for point in group] for start in range(0, len(groups), size)]


# STEP

class Characteriser:
    def __init__(self, corner, cells, kit_dir, arcs_dir, out, workers):
        prepared = kit.load(kit_dir, corner)
        self.corner = corner
        self.header = prepared["header"]
        self.cells = cells
        self.described = {cell: arcs_step.load(arcs_dir, cell) for cell in cells}
        self.context = {"vdd": prepared["corner"]["vdd"], "temp": prepared["corner"]["temp"], "header": self.header,
                        "cells": prepared["cells"], "described": self.described,
                        "models": lambda cell: spice.models(corner, prepared["cells"][cell]["netlist"])}
        self.out = Path(out)
        self.runner = spice.Runner(self.out / "run" / corner, workers)
        self.slews = grid.slews(self.header["default_max_transition"])
        self.reruns, self.creeping, self.split = (0, 0, 0.0, 0), (0, 0.0), {}

    def leakage(self):
        """Per cell, the baseline of each input vector (supply current, node voltages, how each node is
        driven) and its leakage power from every source."""
        jobs = self.runner.run([leakage_job(self.context, cell) for cell in self.cells])
        baselines, powers = {}, {}
        for job in jobs:
            cell, vectors = job.tag
            baselines[cell], powers[cell] = leakage_record(self.context, self.described[cell], vectors, job.results)
        return baselines, powers

    def probe(self):
        """Delay and output transition at the fastest slew, over loads doubled until every arc passes the limit."""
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
                        points.append(probe_point(self.context, cell, state, rising, self.slews[0], load,
                                                  f"probe_{cell}_{key}_{load:g}.txt"))
                deck = edge_deck(self.context, cell, points, f"probe {cell}")
                jobs.append(spice.Job(f"probe_{cell}", deck, [point["file"] for point in points], tag=(cell, points),
                                      account=cell))
            for job in self.runner.run(jobs):
                cell, points = job.tag
                for point in points:
                    state, rising = point["arc"]
                    data = job.results[point["file"]]
                    try:
                        _, delay, transition = measure.delay_and_transition(
                            data["time"], data[f"v({state['pin'].lower()})"], data[f"v({state['output'].lower()})"],
                            self.context["vdd"], rising, output_rising(state, rising), self.header)
                    except measure.MeasureError as error:
                        raise CharacteriseError(f"{cell} probe {edge_key(state, rising)} at {point['value']:g} pF: {error}") from None
                    seen[cell][edge_key(state, rising)][point["value"]] = (delay, transition)
            pending = {}
            for cell in self.cells:
                last = max(next(iter(seen[cell].values())))
                following = grid.next_load(last, min(values[last][1] for values in seen[cell].values()), limit)
                if following is None:
                    axes[cell] = grid.loads(cell) + [load for load in sorted(next(iter(seen[cell].values()))) if load > grid.LOADS[-1]]
                else:
                    pending[cell] = [following]
            if not pending:
                return axes, seen
        raise CharacteriseError("load axis did not close")

    def transfer(self):
        """Per cell and arc state, the input levels over which the output stays still in DC."""
        jobs = self.runner.run([transfer_job(self.context, cell) for cell in self.cells])
        return {job.tag[0]: transfer_record(self.context, *job.tag, job.results) for job in jobs}

    def sweep(self, baselines, axes, probes, bands):
        """Every arc at every grid point and every hidden edge at every slew. An arc edge runs in a process of
        its own, and the hidden edges of a cell share processes, HIDDEN_GROUP at a time, because each
        process spends about 0.13 s loading the models."""
        jobs, hidden = [], {}
        slews = {cell: grid.cell_slews(self.slews, cell) for cell in self.cells}
        for cell in self.cells:
            for kind, state, rising in edges(self.described[cell]):
                key = edge_key(state, rising)
                if kind == "arcs":
                    points = point_list(self.context, cell, state, rising, slews[cell], axes[cell],
                                        probes[cell].get(key), f"{cell}_{key}",
                                        still=still_share(bands[cell][state["key"]], rising))
                else:
                    points = point_list(self.context, cell, state, rising, slews[cell], [grid.HIDDEN_LOAD], None,
                                        f"{cell}_{key}")
                for point in points:
                    point["edge"] = (kind, state, rising)
                if kind == "arcs":
                    jobs.append(spice.Job(f"{cell}_{key}", edge_deck(self.context, cell, points, f"arcs {cell} {key}"),
                                          [point["file"] for point in points], tag=(cell, points), account=cell))
                else:
                    hidden.setdefault((cell, creeps(self.described[cell], state, rising)), []).append(points)
        for (cell, creeping), groups in hidden.items():
            for number, points in enumerate(shared(groups)):
                name = f"{cell}_hidden_{'creeping' if creeping else 'plain'}_{number}"
                jobs.append(spice.Job(name, edge_deck(self.context, cell, points, f"hidden {cell}"),
                                      [point["file"] for point in points], tag=(cell, points), account=cell))

        def deck_of(job, points):
            return edge_deck(self.context, job.tag[0], points, f"{job.name} tail")

        def measure_one(job, point, data):
            kind, state, rising = point["edge"]
            return self._measure(job.tag[0], kind, state, rising, point, data, baselines[job.tag[0]])

        before = self.runner.total_iterations
        found, self.reruns = settle(self.runner, jobs, deck_of, measure_one)
        full = [job for job in jobs if full_tail(job)]
        self.creeping = (len({(job.tag[0], edge_key(*point["edge"][1:])) for job in full for point in job.tag[-1]}),
                         sum(job.cpu for job in full))
        self.split = iteration_split(jobs, self.runner.total_iterations - before)
        results = {}
        for job in jobs:
            cell, points = job.tag
            for point in points:
                kind, state, rising = point["edge"]
                table = results.setdefault(cell, {}).setdefault(edge_key(state, rising), {
                    "kind": kind, "state": state, "rising": rising, "slews": slews[cell],
                    "loads": axes[cell] if kind == "arcs" else [grid.HIDDEN_LOAD], "points": {}})
                table["points"][(point["i"], point["j"])] = found[(job.name, point["file"])]
        return results

    def _measure(self, cell, kind, state, rising, point, data, baseline):
        try:
            return measure_point(self.context, cell, kind, state, rising, point, data, baseline)
        except measure.MeasureError as error:
            raise CharacteriseError(f"{cell} {kind} {edge_key(state, rising)} at {point['slew']} ns, "
                                    f"{point['cl'] * 1e12:g} pF: {error}") from None

    def run(self):
        started = time.time()
        baselines, powers = self.leakage()
        print(f"  leakage: ngspice CPU {self.runner.cpu:.1f} s", flush=True)
        bands = self.transfer()
        print(f"  transfer: ngspice CPU {self.runner.cpu:.1f} s", flush=True)
        axes, probes = self.probe()
        print(f"  load axes: ngspice CPU {self.runner.cpu:.1f} s", flush=True)
        probed = self.runner.total_iterations
        results = self.sweep(baselines, axes, probes, bands)
        points, job_count, rerun_cpu, corners = self.reruns
        creeping, creep_cpu = self.creeping
        print(f"  sweep: ngspice CPU {self.runner.cpu:.1f} s, of which {creep_cpu:.1f} s ran {creeping} creeping edges "
              f"(a node held through a threshold drop) with their full tail, and {rerun_cpu:.1f} s reran {points} points "
              f"of {job_count} processes for a longer tail, a finer output edge, dense breakpoints over the whole ramp "
              f"or, {corners} of them, a lower step limit that keeps a lost input corner", flush=True)
        print(f"  transient iterations: {probed / 1e6:.3f} M in the load axes, "
              + ", ".join(f"{count / 1e6:.3f} M {name}" for name, count in self.split.items()), flush=True)
        for cell in self.cells:
            self.write(cell, powers[cell], axes[cell], results[cell])
        return self.runner.cpu, time.time() - started

    def iterations(self, cell):
        if cell not in self.runner.iterations:
            raise CharacteriseError(f"no ngspice run was booked to {cell}")
        return self.runner.iterations[cell]

    def write(self, cell, powers, loads, tables):
        waves = self.out / "wave" / self.corner / cell
        waves.mkdir(parents=True, exist_ok=True)
        record = {"cell": cell, "corner": self.corner, "vdd": self.context["vdd"], "slews": grid.cell_slews(self.slews, cell),
                  "loads": loads,
                  "alpha": self.context["cells"][cell]["alpha"], "leakage": powers,
                  "edges": {}}
        for key, table in tables.items():
            shape = (len(table["slews"]), len(table["loads"]))
            entry = {"kind": table["kind"], "state": table["state"], "rising": table["rising"], "loads": table["loads"]}
            for name in ("delay", "transition", "charge", "energy", "input_charge", "doublings"):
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
            np.savez(waves / f"{key}.npz", **arrays)
            record["edges"][key] = entry
        record["iterations"] = self.iterations(cell)
        folder = self.out / "char" / self.corner
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{cell}.json").write_text(json.dumps(record) + "\n")


def corner_iterations(char_dir, corner, cells):
    """Transient iterations booked to each cell in its record of the corner, from whichever run made it."""
    found = {}
    for cell in cells:
        path = Path(char_dir) / corner / f"{cell}.json"
        try:
            count = json.loads(path.read_text()).get("iterations")
        except OSError as error:
            raise CharacteriseError(f"can't read {path}: {error.strerror}") from None
        except (json.JSONDecodeError, AttributeError):
            raise CharacteriseError(f"{path} is not a characterisation record") from None
        if not isinstance(count, int) or isinstance(count, bool) or count <= 0:
            raise CharacteriseError(f"{path} holds no transient iteration count (found {count!r})")
        found[cell] = count
    return found


def over_budget(totals, budget=ITERATION_BUDGET):
    """The corners whose transient iterations pass the budget, with their totals."""
    return {corner: total for corner, total in totals.items() if total > budget}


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
        runs = Characteriser(args.corner, args.cells, args.kit, args.arcs, args.out, args.jobs)
        cpu, wall = runs.run()
    except (kit.KitError, arcs_step.ArcError, spice.SpiceError, CharacteriseError, timestep.StepError, ValueError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    own = resource.getrusage(resource.RUSAGE_SELF)
    for cell in args.cells:
        print(f"  {cell}: {runs.iterations(cell) / 1e6:.3f} M transient iterations")
    print(f"characterise {args.corner}: {len(args.cells)} cells, {runs.runner.total_iterations / 1e6:.3f} M transient "
          f"iterations, CPU {cpu + own.ru_utime + own.ru_stime:.1f} s (ngspice {cpu:.1f} s), wall {wall:.1f} s on "
          f"{args.jobs} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
