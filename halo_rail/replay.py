import argparse
import re
import resource
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from halo_rail import arcs as arcs_step
from halo_rail import characterise, kit, macro, package, rerun, rewrite, spice, supply, waveform

CASES = Path(__file__).resolve().parent.parent / "tests" / "cases" / "replay_probes.toml"
START = 0.1e-9            # s, start of the ramp of a probe
RUN = 2.0e-9              # s, from the start of the ramp to the end of a probe run
MAX_STEP = 1e-12          # s, tran step limit of the probe decks (a cell alone on 2 nH rings near 36 GHz)
SLOPE_BOUND = 0.04        # of the transistor-level slope of the current through LVDD
PATH = "path5"            # y[6], the path of the replay at tt
RECEIVER = "sg13g2_inv_1" # the cell whose alpha splits a port load

# Switches of the replay deck for each variant: rail element with the port branches, and the supply term.
VARIANTS = {
    "bare": {"element": False, "supply": False},
    "element": {"element": True, "supply": False},
    "macro": {"element": True, "supply": True},
}


class ReplayError(Exception):
    pass


@dataclass
class Setting:
    """What one instance carries in the replay of one half cycle."""
    vector: dict          # input levels at the end of the half, in the kit's input order
    key: str              # edge key, or None for an instance that does not switch
    k: float
    branches: list        # (r, c) of the rail element
    port: tuple = None    # (r, c) of the port branch


@dataclass
class Bench:
    """A circuit with a meter on every VDD pin and every port-load Cp."""
    case: str                                     # the case it belongs to (probe1, y6)
    name: str                                     # of its runs
    title: str
    vdd: float
    temp: float
    models: str
    start: str
    ramp: str
    stop: float
    max_step: float
    instances: list                               # (deck name, cell, nets)
    meters: list                                  # (meter source, node)
    booked: dict                                  # meter source: deck name of the instance it is booked to
    loads: list                                   # (net, cp, cn, meter node)
    windows: dict                                 # half: (begin, end) in s, or None for the whole run
    settings: dict                                # half: {deck name: Setting}
    levels: dict = field(default_factory=dict)    # net: (level before, level after), checked in the ideal run
    slopes: bool = False


# CASE FILE

def read_cases(path=CASES):
    """The probe circuits, refused when a field is missing or of the wrong kind."""
    try:
        cases = tomllib.loads(Path(path).read_text())["case"]
    except OSError as error:
        raise ReplayError(f"can't read the replay cases: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise ReplayError(f"{path} is not TOML: {error}") from None
    except KeyError:
        raise ReplayError(f"{path} holds no [[case]]") from None
    if not isinstance(cases, list) or not cases:
        raise ReplayError(f"{path} holds no [[case]]")
    names = []
    for number, case in enumerate(cases):
        where = f"{path}: case {case.get('name', number) if isinstance(case, dict) else number}"
        try:
            if not all(isinstance(case[key], str) and case[key] for key in ("name", "corner", "start")):
                raise ReplayError(f"{where} has a name, corner or start that is not a word")
            if isinstance(case["slew"], bool) or not isinstance(case["slew"], (int, float)) or not case["slew"] > 0:
                raise ReplayError(f"{where} has a slew of {case['slew']!r}")
            if not isinstance(case.get("slopes", False), bool):
                raise ReplayError(f"{where} has slopes = {case['slopes']!r}")
            if not case["instance"]:
                raise ReplayError(f"{where} holds no instance")
            for instance in case["instance"]:
                if not (isinstance(instance["name"], str) and re.fullmatch(r"[A-Za-z0-9_]+", instance["name"])
                        and isinstance(instance["cell"], str) and isinstance(instance["pins"], dict)):
                    raise ReplayError(f"{where}: an instance has no name of letters, digits and underscores, no "
                                      f"cell or no pins")
                for pin, value in instance["pins"].items():
                    held = value in (0, 1) and not isinstance(value, (bool, float))
                    if not (held or isinstance(value, str) and value):
                        raise ReplayError(f"{where}: {instance['name']}/{pin} is {value!r}, neither a net nor 0 or 1")
            for load in case.get("load", []):
                if not isinstance(load["net"], str) or isinstance(load["pf"], bool) or \
                        not isinstance(load["pf"], (int, float)) or not load["pf"] > 0:
                    raise ReplayError(f"{where}: a load of {load.get('pf')!r} pF on {load.get('net')!r}")
            instances = [instance["name"] for instance in case["instance"]]
            if len(set(instances)) != len(instances):
                raise ReplayError(f"{where} names an instance twice")
        except (KeyError, TypeError) as error:
            raise ReplayError(f"{where} is garbled: {type(error).__name__} {error}") from None
        names.append(case["name"])
    doubled = sorted({name for name in names if names.count(name) > 1})
    if doubled:
        raise ReplayError(f"{path}: the case {doubled[0]} stands twice")
    return cases


# LOGIC

def output_level(described, vector):
    """The output of a cell for one input vector, from its truth table."""
    bits = "".join(str(vector[pin]) for pin in described["inputs"])
    outputs = described["truth"][bits]
    if len(outputs) != 1:
        raise ReplayError(f"{described['cell']} has outputs {' '.join(outputs)}, and a replay takes one")
    return int(next(iter(outputs.values())))


def net_levels(case, described, start_level):
    """The level of every net of a probe with the start net at one level, floating outputs included."""
    levels = {case["start"]: start_level}
    pending = list(case["instance"])
    while pending:
        left = []
        for instance in pending:
            cell = described[instance["cell"]]
            pins = instance["pins"]
            missing = [pin for pin in cell["inputs"] if pin not in pins]
            if missing:
                raise ReplayError(f"{case['name']}: {instance['name']}/{missing[0]} is neither a net nor held")
            vector = {pin: pins[pin] if not isinstance(pins[pin], str) else levels.get(pins[pin])
                      for pin in cell["inputs"]}
            if None in vector.values():
                left.append(instance)
                continue
            output = cell["outputs"][0]
            levels[output_net(instance, output)] = output_level(cell, vector)
        if len(left) == len(pending):
            raise ReplayError(f"{case['name']}: {left[0]['name']} has an input on a net that nothing drives")
        pending = left
    return levels


def output_net(instance, port):
    return instance["pins"].get(port, f"{instance['name']}_{port}")


def deck_net(label):
    """A net name that ngspice takes; the n_ prefix keeps names such as gt from reading as comparisons."""
    return "n_" + re.sub(r"[^A-Za-z0-9_]", "_", label)


# SETTINGS

def exponent(record, cell, key):
    """k of one edge, 0 where the supply record leaves the edge unscaled."""
    try:
        return supply.exponent_of(dict(record, cell=cell), key)
    except supply.SupplyError as error:
        raise ReplayError(str(error)) from None


def setting(cell, inputs, described, rails, exponents, levels, pin=None, rising=None):
    """The element and k of one instance: from its own edge when pin switches, else from its static vector."""
    vector = {name: int(levels[name]) for name in inputs}
    key, k = None, 0.0
    if pin is not None:
        vector[pin] = int(rising)
        side = {name: vector[name] for name in inputs if name != pin}
        _, state = rerun.state_of(described, pin, side)
        key = characterise.edge_key(state, rising)
        k = exponent(exponents, cell, key)
    entry = macro.element(rails, vector)
    return Setting(vector, key, k, [(branch["r"], branch["c"]) for branch in entry["branches"]]), entry["hold_r"]


def metered(name, cell, nets, ports):
    """The nets of an instance with its VDD pin moved onto its own meter node."""
    if len(nets) != len(ports) or ports.count("VDD") != 1 or nets[ports.index("VDD")] != "vdd_i":
        raise ReplayError(f"{name} ({cell}) has no VDD pin on vdd_i among {' '.join(nets)}")
    nets = list(nets)
    nets[ports.index("VDD")] = f"vdd_{name}"
    return nets


def ramp_text(points):
    return " ".join(f"{time:.6e} {volts:g}" for time, volts in points)


# PROBE BENCH

def probe_bench(case, edge, prepared, described, rails, exponents, models):
    """One probe circuit for one start edge, with the settings of every instance."""
    rising = edge == "rise"
    vdd, header, cells = prepared["corner"]["vdd"], prepared["header"], prepared["cells"]
    before, after = net_levels(case, described, int(not rising)), net_levels(case, described, int(rising))
    alpha = cells[RECEIVER]["alpha"]
    instances, meters, booked, settings, holds, drivers = [], [], {}, {}, {}, {}
    for instance in case["instance"]:
        name, cell = instance["name"], instance["cell"]
        if cell not in cells:
            raise ReplayError(f"{case['name']}: {name} is a {cell}, which the kit step lacks")
        info = cells[cell]
        pins = instance["pins"]
        unknown = [pin for pin in pins if pin not in info["ports"] or pin in kit.SUPPLIES]
        if unknown:
            raise ReplayError(f"{case['name']}: {cell} has no signal pin {unknown[0]}")
        nets = []
        for port in info["ports"]:
            if port in kit.SUPPLIES:
                nets.append(port.lower() + "_i")
            elif port in info["outputs"]:
                net = output_net(instance, port)
                drivers.setdefault(net, []).append(name)
                nets.append(deck_net(net))
            elif isinstance(pins[port], str):
                nets.append(deck_net(pins[port]))
            else:
                nets.append(rewrite.LEVELS[pins[port]])
        level = {pin: pins[pin] if not isinstance(pins[pin], str) else before[pins[pin]] for pin in info["inputs"]}
        moving = [pin for pin in info["inputs"] if isinstance(pins[pin], str) and before[pins[pin]] != after[pins[pin]]]
        if len(moving) > 1:
            raise ReplayError(f"{case['name']}: {name} switches {' and '.join(moving)} at once")
        pin = moving[0] if moving else None
        found, hold = setting(cell, info["inputs"], described[cell], rails[cell], exponents[cell], level, pin,
                              pin and bool(after[pins[pin]]))
        settings[name], holds[name] = found, hold
        instances.append((name, cell, metered(name, cell, nets, info["ports"])))
        meters.append((f"VM{name}", f"vdd_{name}"))
        booked[f"VM{name}"] = name
    loads = []
    for number, load in enumerate(case.get("load", []), start=1):
        driving = drivers.get(load["net"], [])
        if len(driving) != 1:
            raise ReplayError(f"{case['name']}: the load on {load['net']} has {len(driving)} drivers")
        driver = driving[0]
        settings[driver].port = macro.port_branch(load["pf"], alpha, bool(after[load["net"]]), holds[driver])
        loads.append((deck_net(load["net"]), alpha * load["pf"] * 1e-12, (1 - alpha) * load["pf"] * 1e-12,
                      f"vdd_cp{number}"))
        meters.append((f"VMCP{number}", f"vdd_cp{number}"))
        booked[f"VMCP{number}"] = driver
    ramp = characterise.ramp_of(case["slew"], header, rising)
    first, last = (0.0, vdd) if rising else (vdd, 0.0)
    stop = float(f"{START + RUN:.6e}")
    title = f"replay probe {case['name']}, start {edge} at {case['slew']:g} ns"
    return Bench(case["name"], f"{case['name']}_{edge}", title, vdd, prepared["corner"]["temp"], models,
                 deck_net(case["start"]), ramp_text([(0.0, first), (START, first), (START + ramp, last)]), stop,
                 MAX_STEP, instances, meters, booked, loads, {edge: None}, {edge: settings},
                 {deck_net(net): (before[net], after[net]) for net in after}, bool(case.get("slopes", False)))


# PATH BENCH

def path_bench(study, name, described, rails, exponents, alpha):
    """A rewritten path with its meters and the settings of every instance in each half of the cycle."""
    records = [path for path in study.paths if path["name"] == name]
    if len(records) != 1:
        raise ReplayError(f"the time step holds {len(records)} paths named {name}")
    path, circuit = records[0], study.circuits[name]
    deck_names = {original: deck_name for (original, _, _), (deck_name, _, _)
                  in zip(circuit.instances, rewrite.deck_instances(circuit))}
    instances, meters, booked, outputs = [], [], {}, {}
    for (original, cell, nets) in circuit.instances:
        ports = study.cells[cell].ports
        deck_name = deck_names[original]
        instances.append((deck_name, cell, metered(deck_name, cell, nets, ports)))
        meters.append((f"VM{deck_name}", f"vdd_{deck_name}"))
        booked[f"VM{deck_name}"] = deck_name
        for port, net in zip(ports, nets):
            if port in study.cells[cell].outputs:
                outputs.setdefault(net, []).append(original)
    settings = {}
    for half in ("rise", "fall"):
        rows = {}
        for row in rerun.switching(path, circuit, half):
            if len(row.get("switching", [])) > 1 or row["instance"] in rows:
                raise ReplayError(f"{name}: {row['instance']} switches more than one input in the {half} half")
            rows[row["instance"]] = row
        found, holds = {}, {}
        for original, cell, _ in circuit.instances:
            inputs = study.cells[cell].inputs
            row = rows.get(original)
            levels = dict(circuit.held.get(original, {}))
            if row is not None:
                levels.update(row["side"])
                levels[row["pin"]] = int(not row["rising"])
            missing = [pin for pin in inputs if pin not in levels]
            if missing:
                raise ReplayError(f"{name}: {original}/{missing[0]} has no level in the {half} half")
            found[original], holds[original] = setting(cell, inputs, described[cell], rails[cell], exponents[cell],
                                                       levels, row and row["pin"], row and row["rising"])
        for port, net, cp, cn in circuit.loads:
            driving = outputs.get(net, [])
            if len(driving) != 1:
                raise ReplayError(f"{name}: the port load of {port} has {len(driving)} drivers")
            driver = driving[0]
            cell = next(cell for original, cell, _ in circuit.instances if original == driver)
            high = output_level(described[cell], found[driver].vector)
            found[driver].port = macro.port_branch((cp + cn) * 1e12, alpha, bool(high), holds[driver])
        settings[half] = {deck_names[original]: value for original, value in found.items()}
    loads = []
    for number, (port, net, cp, cn) in enumerate(circuit.loads, start=1):
        driver = outputs[net][0]
        loads.append((net, cp, cn, f"vdd_cp{number}"))
        meters.append((f"VMCP{number}", f"vdd_cp{number}"))
        booked[f"VMCP{number}"] = deck_names[driver]
    label = path_label(path["end"])
    return Bench(label, label, f"replay {circuit.title}", circuit.vdd, study.temp, study.models,
                 circuit.start, ramp_text(circuit.ramp), circuit.stop, rewrite.MAX_STEP, instances, meters, booked,
                 loads, rerun.windows(circuit), settings)


def path_label(end):
    """y6 for the end pin y[6]."""
    return re.sub(r"[^A-Za-z0-9]", "", end)


# DECKS

def transistor_deck(bench, inductance, file):
    """The transistor circuit with its meters, at ideal supplies (0 nH) or behind the package."""
    return spice.render("replay_transistor.sp.j2", title=f"{bench.title}, transistor, {inductance:g} nH",
                        models=bench.models, temp=bench.temp, supplies=package.supplies(bench.vdd, inductance),
                        start=bench.start, ramp=bench.ramp, meters=bench.meters, instances=bench.instances,
                        loads=bench.loads, probes=list(bench.levels), step=f"{bench.max_step / 2:.3e}",
                        stop=f"{bench.stop:.6e}", max_step=f"{bench.max_step:.3e}", file=file)


def source_expression(node, vdd, k):
    try:
        return macro.supply_expression(vdd, k, node)
    except macro.MacroError as error:
        raise ReplayError(str(error)) from None


def replay_deck(bench, half, time, currents, variant, file):
    """The metered currents behind the package, with the settings of one half cycle and one variant."""
    if variant not in VARIANTS:
        raise ReplayError(f"no replay variant {variant!r}; known: {' '.join(VARIANTS)}")
    switches = VARIANTS[variant]
    sources, branches, ports = [], [], []
    for name, _, _ in bench.instances:
        entry = bench.settings[half][name]
        k = entry.k if switches["supply"] else 0.0
        sources.append((name, macro.pwl_lines(time, currents[name]), source_expression(f"i_{name}", bench.vdd, k)))
        if switches["element"]:
            branches += [(f"{name}_{index}", f"{r:.6e}", f"{c:.6e}")
                         for index, (r, c) in enumerate(entry.branches, start=1)]
            if entry.port is not None:
                ports.append((name, f"{entry.port[0]:.6e}", f"{entry.port[1]:.6e}"))
    return spice.render("replay_sources.sp.j2", title=f"{bench.title}, replay of the {half} half, {variant}",
                        supplies=package.supplies(bench.vdd, package.INDUCTANCE), sources=sources,
                        branches=branches, ports=ports, step=f"{bench.max_step / 2:.3e}", stop=f"{bench.stop:.6e}",
                        max_step=f"{bench.max_step:.3e}", file=file)


# MEASUREMENT

def column(data, name):
    if name not in data:
        raise ReplayError(f"the run left no {name}")
    return np.asarray(data[name], float)


def instance_currents(bench, data):
    """The times and each instance's metered current, a port load's Cp current added to its driver's. Times that
    ngspice writes twice keep their last sample, because a PWL takes each time once."""
    time = column(data, "time")
    currents = {name: np.zeros_like(time) for name, _, _ in bench.instances}
    for meter, _ in bench.meters:
        value = column(data, f"i({meter.lower()})")
        if value.shape != time.shape or not np.all(np.isfinite(value)):
            raise ReplayError(f"i({meter}) holds {value.size} values for {time.size} times, or one that is not finite")
        currents[bench.booked[meter]] = currents[bench.booked[meter]] + value
    if time.ndim != 1 or time.size < 2 or not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise ReplayError("the metered run has times that go back or are not finite")
    keep = np.append(np.diff(time) > 0, True)
    return time[keep], {name: value[keep] for name, value in currents.items()}


def lobes(time, value, window=None):
    """Highest and lowest sample, over the run or within a window."""
    try:
        return macro.lobes({"time": time, "value": value}, "value", window)
    except macro.MacroError as error:
        raise ReplayError(str(error)) from None


def slopes(time, current):
    """Rising and falling slope of the current, each between 20 and 80 % of its peak on its own side."""
    try:
        return waveform.slopes(time, current)
    except waveform.WaveformError as error:
        raise ReplayError(f"no slopes: {error}") from None


def slope_error(found, transistor):
    if not transistor > 0 or not np.isfinite(found):
        raise ReplayError(f"a slope of {found:g} against {transistor:g} A/s")
    return found / transistor - 1


def check_levels(bench, data):
    """Every net of a probe starts and ends within 10 % of VDD of the rail that the truth tables give it."""
    for net, (first, last) in bench.levels.items():
        value = column(data, f"v({net.lower()})")
        for level, sample, when in ((first, value[0], "starts"), (last, value[-1], "ends")):
            if abs(sample - level * bench.vdd) > rerun.LEVEL_SHARE * bench.vdd:
                raise ReplayError(f"{bench.name}: {net} {when} at {sample:.3f} V, where its level is {level}")


def judge(row):
    """Whether a case holds: the macro variant's lobe ratio within 1 and, where the case takes them, both slopes
    within SLOPE_BOUND."""
    ok = row["ratios"]["macro"] <= 1
    if "slopes" in row:
        ok = ok and all(abs(error) <= SLOPE_BOUND for error in row["slopes"]["error"])
    return ok


# RUNS

class Replay:
    """The metered, package and replay runs of a list of benches."""

    def __init__(self, benches, run, workers):
        self.benches = benches
        self.runner = spice.Runner(run, workers)

    def run(self, variants=tuple(VARIANTS)):
        """A row of lobes, ratios and slopes for every bench and half."""
        jobs = []
        for bench in self.benches:
            for kind, inductance in (("ideal", 0.0), ("package", package.INDUCTANCE)):
                file = f"{bench.name}_{kind}.txt"
                jobs.append(spice.Job(file[:-4], transistor_deck(bench, inductance, file), [file], tag=(bench, kind),
                                      account=bench.name))
        found = {}
        for job in self.runner.run(jobs):
            bench, kind = job.tag
            found[(bench.name, kind)] = job
        jobs = []
        for bench in self.benches:
            ideal = found[(bench.name, "ideal")]
            data = ideal.results[ideal.files[0]]
            check_levels(bench, data)
            time, currents = instance_currents(bench, data)
            for half in bench.windows:
                for variant in variants:
                    file = f"{bench.name}_{half}_{variant}.txt"
                    jobs.append(spice.Job(file[:-4], replay_deck(bench, half, time, currents, variant, file), [file],
                                          tag=(bench, half, variant), account=bench.name))
        replays = {}
        for job in self.runner.run(jobs):
            bench, half, variant = job.tag
            replays[(bench.name, half, variant)] = job
        rows = []
        for bench in self.benches:
            ideal, packaged = found[(bench.name, "ideal")], found[(bench.name, "package")]
            transistor = packaged.results[packaged.files[0]]
            metered_total = unmetered(bench, ideal.results[ideal.files[0]])
            for half, window in bench.windows.items():
                row = {"case": bench.case, "half": half, "window": window,
                       "keys": {name: entry.key for name, entry in bench.settings[half].items()},
                       "k": {name: entry.k for name, entry in bench.settings[half].items()},
                       "unmetered": metered_total,
                       "lobes": {"transistor": lobes(column(transistor, "time"), column(transistor, "v(vss_i)"),
                                                     window)},
                       "iterations": {"transistor": ideal.iterations + packaged.iterations, "replay": 0},
                       "cpu": {"transistor": ideal.cpu + packaged.cpu, "replay": 0.0}}
                for variant in variants:
                    job = replays[(bench.name, half, variant)]
                    data = job.results[job.files[0]]
                    row["lobes"][variant] = lobes(column(data, "time"), column(data, "v(vss_i)"), window)
                    row["iterations"]["replay"] += job.iterations
                    row["cpu"]["replay"] += job.cpu
                row["ratios"] = {variant: macro.lobe_ratio(row["lobes"][variant], row["lobes"]["transistor"])
                                 for variant in variants}
                if bench.slopes:
                    job = replays[(bench.name, half, "macro")]
                    measured = slopes(column(transistor, "time"), -column(transistor, "i(vdd)"))
                    modelled = slopes(column(job.results[job.files[0]], "time"),
                                      -column(job.results[job.files[0]], "i(vdd)"))
                    row["slopes"] = {"transistor": measured, "macro": modelled,
                                     "error": [slope_error(mine, theirs) for mine, theirs in zip(modelled, measured)]}
                rows.append(row)
        return rows


def unmetered(bench, data):
    """Largest gap between the current drawn from VDD and the sum of the meters in the ideal run: the gate
    current of the pins held high, which no meter sees."""
    drawn = -column(data, "i(vdd)")
    metered_sum = sum(column(data, f"i({meter.lower()})") for meter, _ in bench.meters)
    return float(np.max(np.abs(drawn - metered_sum)))


# REPORT

def lobe_text(extremes):
    return macro.lobe_text(extremes)


def case_name(row):
    return f"replay_{row['case']}_{row['half']}"


def row_line(row):
    words = [f"{case_name(row)}: transistor {lobe_text(row['lobes']['transistor'])}"]
    for variant, value in row["ratios"].items():
        words.append(f"{variant} {lobe_text(row['lobes'][variant])} ratio {value:.3f}")
    if "slopes" in row:
        (rise, fall), (model_rise, model_fall) = row["slopes"]["transistor"], row["slopes"]["macro"]
        errors = row["slopes"]["error"]
        words.append(f"LVDD slopes rising {model_rise * 1e-6:.1f} against {rise * 1e-6:.1f} mA/ns "
                     f"({errors[0]:+.1%}), falling {model_fall * 1e-6:.1f} against {fall * 1e-6:.1f} mA/ns "
                     f"({errors[1]:+.1%})")
    words.append(f"largest unmetered VDD current {row['unmetered'] * 1e6:.2f} uA")
    words.append(f"transient iterations {row['iterations']['transistor']} in the metered and package runs "
                 f"(CPU {row['cpu']['transistor']:.1f} s) and {row['iterations']['replay']} in the replays of the "
                 f"half (CPU {row['cpu']['replay']:.1f} s)")
    return ", ".join(words)


def settings_line(row):
    words = [f"{name} {key} k {row['k'][name]:.3f}" if key else f"{name} idle" for name, key in row["keys"].items()]
    return f"{case_name(row)} sources: {', '.join(words)}"


# INPUTS

def inputs(build, corner, cells, path=True):
    """Every build file that the replay of a corner reads."""
    build = Path(build)
    files = [build / "kit" / f"{corner}.json"] + [build / "arcs" / f"{cell}.json" for cell in cells]
    for cell in cells:
        files += [build / step / corner / f"{cell}.json" for step in ("rail", "supply")]
    if path:
        files += [build / "time" / corner / "paths.json", build / "lib" / corner / f"halo_rail_{corner}.lib"]
    return files


def benches(build, corner, cases, path=PATH):
    """A bench for every case and edge of the case file at the corner, and the path's bench unless path is None."""
    build = Path(build)
    cases = [case for case in cases if case["corner"] == corner]
    if not cases:
        raise ReplayError(f"the case file holds no case at {corner}")
    cells = sorted({instance["cell"] for case in cases for instance in case["instance"]} |
                   (set(kit.CELLS) if path else set()))
    missing = [str(file) for file in inputs(build, corner, cells, path is not None) if not file.exists()]
    if missing:
        raise ReplayError(f"missing: {', '.join(missing)}")
    prepared = kit.load(build / "kit", corner)
    vdd = prepared["corner"]["vdd"]
    described = {cell: arcs_step.load(build / "arcs", cell) for cell in cells}
    rails = {cell: macro.read_rails(build / "rail" / corner / f"{cell}.json") for cell in cells}
    exponents = {cell: supply.load(build / "supply" / corner / f"{cell}.json") for cell in cells}
    for cell in cells:
        for what, record in (("rail element", rails[cell]), ("supply record", exponents[cell])):
            if abs(record["vdd"] - vdd) > 1e-9:
                raise ReplayError(f"the {what} of {cell} is at {record['vdd']:g} V, the kit's {corner} at {vdd:g} V")
    netlist = kit.stdcell_path("spice", "sg13g2_stdcell.spice")
    models = spice.models(corner, netlist)
    found = []
    for case in cases:
        for edge in ("rise", "fall"):
            found.append(probe_bench(case, edge, prepared, described, rails, exponents, models))
    if path is not None:
        study = rerun.Study(build / "time" / corner / "paths.json", build / "lib" / corner / f"halo_rail_{corner}.lib",
                            netlist, models)
        if abs(study.vdd - vdd) > 1e-9:
            raise ReplayError(f"the library of {corner} is at {study.vdd:g} V, the kit at {vdd:g} V")
        found.append(path_bench(study, path, described, rails, exponents, prepared["cells"][RECEIVER]["alpha"]))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m halo_rail.replay",
                                     description="Replay the metered supply currents of small circuits and of one "
                                                 "path behind 2 nH, against their transistor runs.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--build", default="build")
    parser.add_argument("--cases", default=str(CASES))
    parser.add_argument("--path", default=PATH, help="the path of the time step to replay")
    parser.add_argument("--no-path", action="store_true", help="replay the probe cases alone")
    parser.add_argument("--run", default="build/replay_run")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    try:
        cases = read_cases(args.cases)
        found = benches(args.build, args.corner, cases, None if args.no_path else args.path)
        replay = Replay(found, Path(args.run) / args.corner, args.jobs)
        rows = replay.run()
        for row in rows:
            print(f"{row_line(row)}, {'holds' if judge(row) else 'misses'}")
    except (ReplayError, macro.MacroError, kit.KitError, supply.SupplyError, arcs_step.ArcError, rerun.RerunError,
            rewrite.RewriteError, spice.SpiceError, OSError) as error:
        print(f"replay: {error}", file=sys.stderr)
        return 1
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"replay {args.corner}: {replay.runner.runs} runs, {replay.runner.total_iterations} transient iterations, "
          f"ngspice CPU {replay.runner.cpu:.1f} s, process CPU {own.ru_utime + own.ru_stime:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
