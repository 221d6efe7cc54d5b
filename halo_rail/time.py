import argparse
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

from liberty.parser import parse_liberty

from halo_rail import arcs as arcs_step
from halo_rail import kit
from halo_rail.table import TableError, bilinear, read_tables
from halo_rail.tools import alarm, cpu_line

SCRIPTS = Path(__file__).resolve().parent.parent / "tcl"
POINT = re.compile(r"^\s*(?:(?P<cap>-?\d\S*)\s+)?(?P<slew>-?\d\S*)\s+(?P<delay>-?\d\S*)\s+(?P<time>-?\d\S*)\s+"
                   r"(?P<edge>[\^v])\s+(?P<pin>\S+)\s+\((?P<cell>[^)\s]+)\)\s*$")
ARC = re.compile(r"^(?P<from>\S+) (?P<from_edge>[\^v]) -> (?P<to>\S+) (?P<to_edge>[\^v])$")
DELAY = re.compile(r"^Delay = (?P<value>-?\d\S*)$")
STUDY = ["sg13g2_nand3_1", "sg13g2_a21oi_2", "sg13g2_xor2_1", "sg13g2_mux2_1", "sg13g2_nor4_2", "sg13g2_buf_8"]
PATHS = 10
QUERY_LIMIT = 2560  # paths asked of OpenSTA to one endpoint, at most
EDGES = {"^": "rise", "v": "fall"}


class TimeError(Exception):
    pass


# OPENSTA

def run_sta(script, settings, folder, name):
    """One OpenSTA session: the settings as halo(...) variables, then the script. Every printed line is scanned."""
    if shutil.which("sta") is None:
        raise TimeError("sta is not on PATH")
    lines = [f"set halo({key}) {tcl_word(value)}" for key, value in settings.items()]
    path = (Path(folder) / f"{name}.tcl").resolve()
    path.write_text("\n".join(lines + [f"source {SCRIPTS / script}", ""]))
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(path)], cwd=folder, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)
    printed = (done.stdout + done.stderr).splitlines()
    (Path(folder) / f"{name}.log").write_text("\n".join(printed) + "\n")
    sdc = Path(settings.get("sdc", "")).name
    refused = [line.split(None, 2)[2:] for line in printed if line.split()[:2] == ["halo", "sdc"]]
    if refused:
        raise TimeError(f"OpenSTA can't read the SDC {sdc}: {' '.join(refused[0]) or 'no message'}; correct that "
                        f"line of the SDC")
    if done.returncode != 0:
        raise TimeError(f"sta failed on {path.name} (exit {done.returncode}): {'; '.join(printed[-3:])}")
    found = alarm(printed)
    if found is not None:
        if sdc and sdc in found:
            raise TimeError(f"OpenSTA warns on the SDC: {found}; correct that line of the SDC")
        raise TimeError(f"sta printed, running {path.name}: {found}")
    return printed


def tcl_word(value):
    if isinstance(value, (list, tuple)):
        return "[list " + " ".join(tcl_word(item) for item in value) + "]"
    text = str(value)
    if not text or re.search(r"[\s\[\]{}$\\\";]", text):
        return "{" + text + "}"
    return text


def sections(printed, kind):
    """The lines between 'halo KIND ...' and 'halo end', by the words after KIND."""
    found, current = {}, None
    for line in printed:
        words = line.split()
        if words[:2] == ["halo", kind]:
            current = tuple(words[2:])
            found[current] = []
        elif words[:2] == ["halo", "end"]:
            current = None
        elif current is not None:
            found[current].append(line)
    return found


# ENDPOINTS AND PATHS

def candidates(printed):
    """Paths that OpenSTA listed to each endpoint, worst first, as {endpoint: [(slack, pins), ...]}, with a pin
    sequence that comes back under another timing group kept once, and the count of lines each endpoint gave. A
    port wired straight to an output passes no cell and is left out."""
    found, returned = {}, {}
    for line in printed:
        words = line.split()
        if words[:2] != ["halo", "candidate"]:
            continue
        try:
            if len(words) < 6:
                raise ValueError
            endpoint, slack, pins = words[2], float(words[3]), tuple(words[4:])
        except ValueError:
            raise TimeError(f"unparsed candidate line: {line.strip()}") from None
        if pins[-1] != endpoint:
            raise TimeError(f"a path to {endpoint} ends at {pins[-1]}")
        listed = found.setdefault(endpoint, [])
        if listed and slack < listed[-1][0]:
            raise TimeError(f"OpenSTA listed the paths to {endpoint} out of slack order")
        returned[endpoint] = returned.get(endpoint, 0) + 1
        if len(pins) > 2 and pins not in [known for _, known in listed]:
            listed.append((slack, pins))
    return {endpoint: paths for endpoint, paths in found.items() if paths}, returned


def gather(query, count=PATHS, first=4 * PATHS, limit=QUERY_LIMIT):
    """Ask OpenSTA for more paths to each endpoint until every endpoint has count distinct ones or has given all
    it has. query(asked) returns the printed lines of one session."""
    asked = first
    while True:
        found, returned = candidates(query(asked))
        if not found:
            raise TimeError("OpenSTA found no timed path to any output; give the inputs set_input_delay and the "
                            "outputs set_output_delay against one clock in the SDC")
        short = sorted(endpoint for endpoint, paths in found.items()
                       if len(paths) < count and returned[endpoint] >= asked)
        if not short:
            return found
        if asked >= limit:
            raise TimeError(f"the first {limit} paths that OpenSTA lists to {short[0]} hold only "
                            f"{len(found[short[0]])} pin sequences, fewer than {count}")
        asked = min(4 * asked, limit)


def choose(found, count=PATHS, excluded=()):
    """The worst path to each endpoint, by slack, then the next worst paths to any endpoint through other pins,
    by slack, until count. Ties go by endpoint name and then by OpenSTA's order. A path whose pins are excluded is
    passed over, so that the next path to its endpoint takes its place. count=None gives them all in that order."""
    firsts, rest = [], []
    for endpoint, paths in found.items():
        ranks = [rank for rank, (_, pins) in enumerate(paths) if pins not in excluded]
        for place, rank in enumerate(ranks):
            (rest if place else firsts).append((paths[rank][0], endpoint, rank))
    chosen = (sorted(firsts) + sorted(rest))[:count]
    for _, endpoint, rank in chosen:
        start = found[endpoint][rank][1][0]
        if "/" in start:
            raise TimeError(f"the path to {endpoint} starts at {start}, not at an input port; the study takes "
                            f"combinational designs, so give it one without registers")
    return [{"endpoint": endpoint, "rank": rank, "slack": slack, "pins": list(found[endpoint][rank][1])}
            for slack, endpoint, rank in chosen]


def path_inputs(printed, name, pins):
    """{pin: (net, constant)} of the path pins and of every input of the path's cells, with the constant 0 or 1 that
    the netlist or the SDC gives a pin, else None."""
    found = {}
    for line in printed:
        words = line.split()
        if words[:3] != ["halo", "net", name]:
            continue
        if len(words) != 6 or words[5] not in ("0", "1", "X"):
            raise TimeError(f"unparsed net line: {line.strip()}")
        found[words[3]] = (words[4], None if words[5] == "X" else int(words[5]))
    missing = [pin for pin in pins[1:-1] if pin not in found]
    if missing:
        raise TimeError(f"{name}: OpenSTA gave no net of {', '.join(missing)}")
    return found


def reconvergent(inputs, pins):
    """Inputs of the path's cells, off the path, that lie on a net of the path. Case analysis can't hold such a pin
    while the path switches its net."""
    inner = pins[1:-1]
    path_nets = {inputs[pin][0] for pin in inner}
    return [f"{pin} on {net}" for pin, (net, _) in sorted(inputs.items()) if pin not in inner and net in path_nets]


def path_points(lines):
    """Pins of a full report_checks path with edge, arrival, slew and capacitance (ns and pF)."""
    points = []
    for line in lines:
        match = POINT.match(line)
        if match:
            points.append({"pin": match["pin"], "cell": match["cell"], "edge": EDGES[match["edge"]],
                           "arrival": float(match["time"]), "slew": float(match["slew"]),
                           "cap": None if match["cap"] is None else float(match["cap"])})
        elif "data arrival time" in line:
            break
    if len(points) < 2:
        raise TimeError("a path report holds fewer than two pins")
    return points


def stages(points):
    """Cell stages of a path: input pin, output pin and what OpenSTA gave at each."""
    found = []
    inner = points[1:-1]
    if len(inner) % 2:
        raise TimeError(f"a path report pairs no input with {inner[-1]['pin']}")
    for entry, exit_ in zip(inner[0::2], inner[1::2]):
        instance, pin_in = entry["pin"].rsplit("/", 1)
        other, pin_out = exit_["pin"].rsplit("/", 1)
        if other != instance or entry["cell"] != exit_["cell"]:
            raise TimeError(f"the path goes from {entry['pin']} to {exit_['pin']} inside no one cell")
        if exit_["cap"] is None:
            raise TimeError(f"the path report gives no load on {exit_['pin']}")
        found.append({"instance": instance, "cell": entry["cell"], "input": pin_in, "output": pin_out,
                      "input_edge": entry["edge"], "output_edge": exit_["edge"], "input_arrival": entry["arrival"],
                      "arrival": exit_["arrival"], "slew": entry["slew"], "output_slew": exit_["slew"],
                      "load": exit_["cap"]})
    return found


# SENSITISATION

def sensitise(stage, described, tables, constants=None):
    """The when state of the stage's pin that gives its edge pair, agrees with the constants that the netlist or
    the SDC gives its side pins ({pin: level}), and is the slowest of that sense at the stage's slew and load, over
    both edges of the cycle."""
    sense = "positive" if stage["input_edge"] == stage["output_edge"] else "negative"
    candidates = [state for state in described["arcs"]
                  if state["pin"] == stage["input"] and state["output"] == stage["output"] and state["sense"] == sense]
    if not candidates:
        raise TimeError(f"{stage['instance']} ({stage['cell']}): no state of {stage['input']} gives {stage['output']} "
                        f"{stage['output_edge']} on {stage['input']} {stage['input_edge']}")
    fixed = {pin: level for pin, level in (constants or {}).items() if pin.rsplit("/", 1)[0] == stage["instance"]}
    candidates = [state for state in candidates
                  if all(fixed.get(f"{stage['instance']}/{pin}", int(level)) == int(level)
                         for pin, level in state["side"].items())]
    if not candidates:
        raise TimeError(f"{stage['instance']} ({stage['cell']}): no state of {stage['input']} with that edge agrees "
                        f"with the constants {fixed} of its side pins")
    best, slowest = None, None
    for state in candidates:
        key = (stage["input"], state["when"])
        if key not in tables:
            raise TimeError(f"{stage['cell']} has no timing group for {stage['input']} when {state['when'] or '(none)'}")
        delays = []
        for kind in ("cell_rise", "cell_fall"):
            if kind not in tables[key]:
                raise TimeError(f"{stage['cell']} {stage['input']} when {state['when']} has no {kind}")
            slews, loads, values = tables[key][kind]
            delays.append(bilinear(slews, loads, values, stage["slew"], stage["load"]))
        if slowest is None or max(delays) > slowest:
            best, slowest = state, max(delays)
    return best


def held_pins(stage, state):
    return [(f"{stage['instance']}/{pin}", int(level)) for pin, level in sorted(state["side"].items())]


# STAGE DELAYS

def group_order(library, cell, output, pin):
    """(when, timing_sense) of the timing groups from pin to output, in the order that the file holds them."""
    cells = [group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == cell]
    if len(cells) != 1:
        raise TimeError(f"the Liberty file holds {len(cells)} cells named {cell}")
    pins = [group for group in cells[0].get_groups("pin") if str(group.args[0]).strip('"') == output]
    if len(pins) != 1:
        raise TimeError(f"{cell} has no pin {output}")
    order = []
    for group in pins[0].get_groups("timing"):
        if str(group["related_pin"]).strip('"') == pin:
            order.append((str(group["when"]).strip('"') if group["when"] is not None else "",
                          str(group["timing_sense"]).strip('"')))
    return order


def dcalc_delays(lines):
    """Delay of each arc that report_dcalc printed, in its order, as (input edge, output edge, delay)."""
    found, edges = [], None
    for line in lines:
        line = line.strip()
        arc = ARC.match(line)
        if arc:
            if edges is not None:
                raise TimeError(f"report_dcalc gave no delay for {edges}")
            edges = (EDGES[arc["from_edge"]], EDGES[arc["to_edge"]])
            continue
        delay = DELAY.match(line)
        if delay and edges is not None:
            found.append((*edges, float(delay["value"])))
            edges = None
    if edges is not None or not found:
        raise TimeError("report_dcalc printed no delay")
    return found


ARCS_OF = {"positive_unate": 2, "negative_unate": 2, "non_unate": 4}


def stage_delay(lines, order, when, input_edge, output_edge):
    """The delay of the group with this when for this edge pair. OpenSTA 3.1 prints the groups in the reverse
    of file order, two arcs for a unate group and four for a non-unate one."""
    found = dcalc_delays(lines)
    if when not in [entry[0] for entry in order]:
        raise TimeError(f"no timing group with when {when or '(none)'}")
    if any(sense not in ARCS_OF for _, sense in order):
        raise TimeError(f"unknown timing_sense among {[sense for _, sense in order]}")
    if len(found) != sum(ARCS_OF[sense] for _, sense in order):
        raise TimeError(f"report_dcalc printed {len(found)} arcs for the groups {order}")
    start = 0
    for group_when, sense in reversed(order):
        arcs = found[start:start + ARCS_OF[sense]]
        start += ARCS_OF[sense]
        if group_when == when:
            delays = [delay for begin, end, delay in arcs if (begin, end) == (input_edge, output_edge)]
            if len(delays) != 1:
                raise TimeError(f"the group with when {when or '(none)'} has {len(delays)} arcs {input_edge} to "
                                f"{output_edge}")
            return delays[0]
    raise TimeError(f"no timing group with when {when or '(none)'}")


# POWER

def power_rows(lines):
    """Internal, switching and leakage power (W) of each instance that report_power -instances listed."""
    found = {}
    for line in lines:
        words = line.split()
        if len(words) != 5:
            continue
        try:
            internal, switching, leakage, total = map(float, words[:4])
        except ValueError:
            continue
        if abs(internal + switching + leakage - total) > 1e-6 * max(abs(total), 1e-18):
            raise TimeError(f"report_power row of {words[4]} does not add up: {line.strip()}")
        # report_power escapes the brackets of a name that a generate loop gave
        found[words[4].replace("\\", "")] = {"internal": internal, "switching": switching, "leakage": leakage}
    if not found:
        raise TimeError("report_power printed no instance row")
    return found


# LOAD PINS

def load_pins(printed, loads):
    """{load pin: path pin on its net} of the load cells, each of which must have one."""
    found = {}
    for line in printed:
        words = line.split()
        if words[:2] != ["halo", "load_pin"]:
            continue
        if len(words) != 4 or "/" not in words[2]:
            raise TimeError(f"unparsed load pin line: {line.strip()}")
        found[words[2]] = words[3]
    owners = {pin.rsplit("/", 1)[0] for pin in found}
    bare = sorted(set(loads) - owners)
    if bare:
        raise TimeError(f"OpenSTA gave no load pin of the load cell {', '.join(bare)}")
    stray = sorted(owners - set(loads))
    if stray:
        raise TimeError(f"OpenSTA gave load pins of {', '.join(stray)}, which is no load cell")
    return found


# PORT LOADS AND CLOCK

def port_loads(printed):
    """Pin plus wire capacitance (pF) that the SDC sets on each output port of a path net."""
    found = {}
    for line in printed:
        words = line.split()
        if words[:2] != ["halo", "port"]:
            continue
        try:
            if len(words) != 5:
                raise ValueError
            found[words[2]] = round((float(words[3]) + float(words[4])) * 1e12, 9)
        except ValueError:
            raise TimeError(f"unparsed port line: {line.strip()}") from None
    return found


def clock_period(printed):
    found = [line.split() for line in printed if line.split()[:2] == ["halo", "period"]]
    if len(found) != 1 or len(found[0]) != 3:
        raise TimeError(f"OpenSTA printed {len(found)} clock period lines, not one")
    try:
        period = float(found[0][2])
    except ValueError:
        raise TimeError(f"unparsed clock period: {' '.join(found[0])}") from None
    if period <= 0:
        raise TimeError(f"the clock period is {period} ns")
    return period


# STEP

class Timer:
    def __init__(self, corner, lib_dir, arcs_dir, netlist, sdc, top, out):
        self.corner = corner
        self.lib = Path(lib_dir) / corner / f"halo_rail_{corner}.lib"
        if not self.lib.exists():
            raise TimeError(f"{self.lib} is missing; build the library of {corner} first (make lib)")
        if not Path(netlist).exists():
            raise TimeError(f"{netlist} is missing; map the design first (make study runs the map step)")
        if not Path(sdc).exists():
            raise TimeError(f"the SDC {sdc} is missing; give make study the design's own SDC (SDC=FILE)")
        self.library = parse_liberty(self.lib.read_text())
        self.arcs_dir = arcs_dir
        self.described, self.tables = {}, {}
        self.folder = Path(out) / corner
        self.folder.mkdir(parents=True, exist_ok=True)
        self.settings = {"lib": self.lib.resolve(), "netlist": Path(netlist).resolve(), "sdc": Path(sdc).resolve(),
                         "top": top}
        self.ports = self.folder / "ports.spice"

        # The deck that write_path_spice writes includes this file for its device models.
        self.models = (self.folder / "models.spice").resolve()
        self.models.write_text(f".lib cornerMOSlv.lib {kit.corner(corner).section}\n")

    def cell(self, name):
        if name not in self.described:
            self.described[name] = arcs_step.load(self.arcs_dir, name)
            self.tables[name] = read_tables(self.library, name)[2]
        return self.described[name], self.tables[name]

    def run(self):
        found = gather(lambda asked: run_sta("endpoints.tcl", dict(self.settings, count=asked), self.folder,
                                             "endpoints"))
        write_ports(self.ports, kit.CELLS)

        # REPORT UNTIL THE CHOSEN PATHS CAN ALL BE HELD
        reported, skipped, batch = {}, {}, 0
        while True:
            fresh = [entry for entry in choose(found, PATHS, skipped) if tuple(entry["pins"]) not in reported]
            if not fresh:
                break
            listed = []
            for number, entry in enumerate(fresh):
                pins = entry["pins"]
                listed += [f"query{number}", pins[0], pins[1:-1], pins[-1]]
            printed = run_sta("paths.tcl", dict(self.settings, paths=listed), self.folder, f"paths{batch}")
            reports = sections(printed, "path")
            batch += 1
            for number, entry in enumerate(fresh):
                query, pins = f"query{number}", tuple(entry["pins"])
                if (query,) not in reports:
                    raise TimeError(f"OpenSTA reported no path to {entry['endpoint']} through {' '.join(pins)}")
                points = path_points(reports[(query,)])
                if tuple(point["pin"] for point in points) != pins:
                    raise TimeError(f"OpenSTA reported the path to {entry['endpoint']} through other pins than it "
                                    f"listed")
                inputs = path_inputs(printed, query, entry["pins"])
                crossing = reconvergent(inputs, entry["pins"])
                if crossing:
                    skipped[pins] = (entry, crossing)
                else:
                    reported[pins] = (points, {pin: level for pin, (_, level) in inputs.items() if level is not None})
        self.found, self.skipped = found, list(skipped.values())

        # HOLD THE CHOSEN PATHS
        chosen = choose(found, PATHS, skipped)
        if not chosen:
            raise TimeError(f"each of the {len(skipped)} paths has a side input on a net of its own path, which "
                            f"case analysis can't hold; give the design a path whose side inputs come from other "
                            f"inputs")
        paths = []
        for number, entry in enumerate(chosen):
            points, constants = reported[tuple(entry["pins"])]
            paths.append(self.hold(number, points, entry["slack"], constants))
            paths[-1]["endpoint_rank"] = entry["rank"]
        return paths

    def hold(self, number, points, slack, constants=None):
        """Sensitise every stage, then time the path again with the side pins held, for both start edges."""
        found = stages(points)
        held, through, switching, instances = [], [], [], []
        for stage in found:
            described, tables = self.cell(stage["cell"])
            state = sensitise(stage, described, tables, constants)
            stage.update(when=state["when"], side={pin: int(level) for pin, level in state["side"].items()},
                         sense=state["sense"])
            held += held_pins(stage, state)
            through += [f"{stage['instance']}/{stage['input']}", f"{stage['instance']}/{stage['output']}"]
            switching.append(f"{stage['instance']}/{stage['output']}")
            instances.append(stage["instance"])
        start, end = points[0]["pin"], points[-1]["pin"]
        name = f"path{number}"
        settings = dict(self.settings, held=[word for pair in held for word in pair], start=start, end=end,
                        through=through, switching=switching, instances=instances,
                        spice=(self.folder / name).resolve(), ports=self.ports.resolve(), models=self.models)
        printed = run_sta("held.tcl", settings, self.folder, name)
        reports = sections(printed, "held")
        path = {"name": name, "start": start, "end": end, "slack": slack, "stages": found, "edges": {}}
        for edge in ("rise", "fall"):
            if (edge,) not in reports:
                raise TimeError(f"{name}: no held path from {start} {edge} to {end}")
            path["edges"][edge] = self.check_held(name, found, path_points(reports[(edge,)]), edge)
        dcalc = sections(printed, "dcalc")
        for stage in found:
            pins = (f"{stage['instance']}/{stage['input']}", f"{stage['instance']}/{stage['output']}")
            if pins not in dcalc:
                raise TimeError(f"{name}: no report_dcalc of {pins[0]} to {pins[1]}")
            order = group_order(self.library, stage["cell"], stage["output"], stage["input"])
            stage["dcalc"] = {}
            for edge, held_path in path["edges"].items():
                entry = held_path["stages"][found.index(stage)]
                stage["dcalc"][edge] = stage_delay(dcalc[pins], order, stage["when"], entry["input_edge"],
                                                   entry["output_edge"])
        path["power"] = power_rows(sections(printed, "power").get((), []))
        path["loads"] = {words[2]: words[3] for words in map(str.split, printed) if words[:2] == ["halo", "load"]}
        path["still"] = {words[2]: int(words[3]) for words in map(str.split, printed) if words[:2] == ["halo", "still"]}
        path["load_pins"] = load_pins(printed, path["loads"])
        path["ports"] = port_loads(printed)
        path["period"] = clock_period(printed)
        missing = (set(instances) | set(path["loads"])) - set(path["power"])
        if missing:
            raise TimeError(f"{name}: report_power gave no row for {', '.join(sorted(missing))}")
        for edge in ("rise", "fall"):
            deck = Path(f"{settings['spice']}_{edge}_1.sp")
            if not deck.exists():
                raise TimeError(f"{name}: write_path_spice left no {deck.name}")
            path["edges"][edge]["deck"] = deck.name
        return path

    def check_held(self, name, found, points, edge):
        """The held path must run through the same pins, and each stage must make the edge of its state."""
        held = stages(points)
        if [(stage["instance"], stage["input"], stage["output"]) for stage in held] != \
                [(stage["instance"], stage["input"], stage["output"]) for stage in found]:
            raise TimeError(f"{name}: the held path from {edge} leaves the pins of the path")
        if points[0]["edge"] != edge:
            raise TimeError(f"{name}: the held path starts {points[0]['edge']}, not {edge}")
        for stage, state in zip(held, found):
            turned = stage["input_edge"] if state["sense"] == "positive" else other(stage["input_edge"])
            if stage["output_edge"] != turned:
                raise TimeError(f"{name}: {stage['instance']}/{stage['output']} makes {stage['output_edge']} where "
                                f"its held state gives {turned}")
        return {"arrival": points[-1]["arrival"] - points[0]["arrival"], "start_arrival": points[0]["arrival"],
                "end_arrival": points[-1]["arrival"], "stages": held}


def write_ports(path, cells):
    """Each cell's .subckt line and .ends alone. write_path_spice takes the last word of an X line as the
    subcircuit it must find, and the kit's lines end in m=1."""
    text = kit.stdcell_path("spice", "sg13g2_stdcell.spice").read_text()
    lines = []
    for cell in sorted(cells):
        match = re.search(rf"^\.subckt\s+{cell}\s.*$", text, re.M | re.I)
        if match is None:
            raise TimeError(f"the kit netlist has no .subckt {cell}")
        lines += [match.group(0), ".ends", ""]
    Path(path).write_text("\n".join(lines))


def other(edge):
    return "fall" if edge == "rise" else "rise"


def report(corner, paths, found, skipped=()):
    """Each path with its cells and held arrivals, how many paths each endpoint gave, the paths left out and the
    study cells on the paths."""
    given = {}
    for path in paths:
        given[path["end"]] = given.get(path["end"], 0) + 1
    for entry, crossing in skipped:
        print(f"  left out, the path to {entry['endpoint']} from {entry['pins'][0]} (slack {entry['slack']:.3f} ns): "
              f"a side input lies on a net of the path ({', '.join(crossing)}), which case analysis can't hold")
    if len(paths) < PATHS:
        held = " that case analysis can hold" if skipped else ""
        print(f"  the design has {len(paths)} distinct paths{held}, fewer than {PATHS}; all of them are taken")
    listed = ", ".join(f"{endpoint} {given.get(endpoint, 0)}" for endpoint in sorted(found, key=lambda name: (
        found[name][0][0], name)))
    print(f"  paths from each endpoint: {listed}")
    for path in paths:
        cells = [stage["cell"].replace("sg13g2_", "") for stage in path["stages"]]
        print(f"  {path['name']}: {path['start']} to {path['end']}, {' '.join(cells)}; held arrival "
              f"{path['edges']['rise']['arrival'] * 1e3:.1f} ps rising, {path['edges']['fall']['arrival'] * 1e3:.1f} ps "
              f"falling (slack {path['slack']:.3f} ns)")
    seen = {stage["cell"] for path in paths for stage in path["stages"]}
    held = [cell for cell in STUDY if cell in seen]
    print(f"  study cells on the paths at {corner}: {' '.join(held) or 'none'}; on no path: "
          f"{' '.join(cell for cell in STUDY if cell not in seen) or 'none'}")
    return held


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m halo_rail.time",
                                     description="Time the mapped design in OpenSTA and write its ten worst paths.")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    parser.add_argument("--lib", default="build/lib")
    parser.add_argument("--arcs", default="build/arcs")
    parser.add_argument("--netlist", default="build/map/tt/csp.v", help="the mapped netlist, timed at every corner")
    parser.add_argument("--sdc", default="designs/csp.sdc")
    parser.add_argument("--top", default="csp")
    parser.add_argument("--out", default="build/time")
    args = parser.parse_args(argv)
    try:
        for corner in args.corners:
            timer = Timer(corner, args.lib, args.arcs, args.netlist, args.sdc, args.top, args.out)
            paths = timer.run()
            sdf = write_sdf(timer)
            print(f"time {corner}: {len(paths)} paths, SDF {sdf.name} read back")
            report(corner, paths, timer.found, timer.skipped)
            (timer.folder / "paths.json").write_text(json.dumps(paths, indent=1) + "\n")
    except (TimeError, TableError, arcs_step.ArcError, kit.KitError, OSError) as error:
        print(f"time: design {args.top}: {error}", file=sys.stderr)
        return 1
    print(cpu_line("time", "OpenSTA", len(args.corners)))
    return 0


def write_sdf(timer):
    sdf = timer.folder / f"{timer.settings['top']}.sdf"
    sdf.unlink(missing_ok=True)
    run_sta("sdf.tcl", dict(timer.settings, sdf=sdf.resolve()), timer.folder, "sdf")
    if not sdf.exists():
        raise TimeError(f"write_sdf left no {sdf}")
    run_sta("read_sdf.tcl", dict(timer.settings, sdf=sdf.resolve()), timer.folder, "read_sdf")
    return sdf


if __name__ == "__main__":
    sys.exit(main())
