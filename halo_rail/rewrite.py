import math
import re
from dataclasses import dataclass, field, replace

from halo_rail import characterise, package, spice
from halo_rail.tools import root

RAILS = {"VDD": "vdd_i", "VSS": "vss_i"}
LEVELS = {1: "vdd_i", 0: "vss_i"}
START = 0.1e-9            # s, rising ramp after the operating point
SETTLE = 0.5e-9           # s, added to twice the longest held arrival in each half of the cycle
ROUND = 0.1e-9            # s, half cycle rounded up to this
MAX_STEP = 5e-12          # s, tran step limit
TIE_TOLERANCE = 1e-3      # V, a supply tie of the written deck against the corner's supply
VARIANTS = {"ideal": 0.0, "package": package.INDUCTANCE}   # nH per supply pin


class RewriteError(Exception):
    pass


# WRITTEN DECK

@dataclass
class Instance:
    name: str
    cell: str
    nodes: list
    stage: str


@dataclass
class Written:
    title: str = ""
    start: str = ""
    instances: list = field(default_factory=list)
    ties: dict = field(default_factory=dict)        # node: volts
    wires: list = field(default_factory=list)       # (node, node)


def logical_lines(text):
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def parse(text, name="deck"):
    """Instances, tied pins, wires and the start node of a deck that write_path_spice wrote."""
    written = Written()
    subckts, calls, current = {}, [], None
    if not text.startswith("* Path from"):
        raise RewriteError(f"{name}: line 1 is not a write_path_spice title: {text.splitlines()[:1]}")
    for number, line in logical_lines(text):
        # write_path_spice escapes the brackets of a name that a generate loop gave
        words = line.replace("\\", "").split()
        if number == 1:
            if not line.startswith("* Path from"):
                raise RewriteError(f"{name}: line 1 is not a write_path_spice title: {line.strip()!r}")
            written.title = line[1:].strip()
            continue
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if current is None:
            if head in (".include", ".tran", ".print", ".end"):
                continue
            if head == ".subckt" and len(words) >= 3:
                current = subckts.setdefault(words[1], {"ports": words[2:], "lines": 0})
                continue
            if head.startswith("xstage") and len(words) >= 3:
                calls.append((words[-1], words[1:-1]))
                continue
            if head.startswith("v") and len(words) >= 4 and words[3].lower().startswith("pwl("):
                if written.start:
                    raise RewriteError(f"{name}: line {number} is a second input source")
                if words[2] != "0":
                    raise RewriteError(f"{name}: line {number}: the input source returns to {words[2]}, not 0")
                written.start = words[1]
                continue
        else:
            current["lines"] += 1
            if head == ".subckt":
                raise RewriteError(f"{name}: line {number} opens a subcircuit inside another that has no .ends")
            if head == ".ends":
                current = None
                continue
            if head.startswith("x") and len(words) >= 3:
                written.instances.append(Instance(words[0][1:], words[-1], words[1:-1], f"stage{len(subckts)}"))
                continue
            if head.startswith("v") and len(words) == 4 and words[2] == "0":
                written.ties[words[1]] = _number(words[3], name, number)
                continue
            if head.startswith("r") and len(words) == 4:
                _number(words[3], name, number)
                written.wires.append((words[1], words[2]))
                continue
        raise RewriteError(f"{name}: unparsed line {number}: {line.strip()!r}")
    if current is not None:
        raise RewriteError(f"{name}: a stage subcircuit has no .ends")
    if not written.start:
        raise RewriteError(f"{name}: no input source")
    if not calls:
        raise RewriteError(f"{name}: no stage")
    for subckt, nodes in calls:
        if subckt not in subckts or subckts[subckt]["ports"] != nodes:
            raise RewriteError(f"{name}: {subckt} is called with nodes {nodes} that its .subckt line does not hold")
    names = [instance.name for instance in written.instances]
    doubled = sorted({item for item in names if names.count(item) > 1})
    if doubled:
        raise RewriteError(f"{name}: {', '.join(doubled)} stands in the deck twice")
    return written


def _number(word, name, number):
    try:
        return float(word)
    except ValueError:
        raise RewriteError(f"{name}: line {number}: {word!r} is not a number") from None


# LOAD CELLS THE DECK LACKS

def complete(written, path, cells, vdd):
    """The written deck with every load cell that the time step lists and the deck lacks, at its held pins, each load
    pin wired to the node of the path pin on its net and its outputs left open. write_path_spice writes no load cell
    on the start net, whose cells switch with the start edge on the same rails."""
    present = {instance.name for instance in written.instances}
    stages = {stage["instance"] for stage in path["stages"]}
    nodes = {node for instance in written.instances for node in instance.nodes} | {written.start} | \
        {node for wire in written.wires for node in wire}
    added = replace(written, instances=list(written.instances), ties=dict(written.ties), wires=list(written.wires))
    for name, cell in sorted(path["loads"].items()):
        if name in present or name in stages:
            continue
        if cell not in cells:
            raise RewriteError(f"{path['name']}: the load cell {name} is a {cell}, which the kit netlist lacks")
        subckt = cells[cell]
        pins = [f"{name}/{port}" for port in subckt.ports]
        for port, pin in zip(subckt.ports, pins):
            if port in RAILS:
                added.ties[pin] = vdd if port == "VDD" else 0.0
            elif pin in path["still"]:
                added.ties[pin] = vdd * path["still"][pin]
            elif pin in path["load_pins"]:
                if path["load_pins"][pin] not in nodes:
                    raise RewriteError(f"{path['name']}: the load pin {pin} joins {path['load_pins'][pin]}, which the "
                                       f"deck lacks")
                added.wires.append((pin, path["load_pins"][pin]))
            elif port not in subckt.outputs:
                raise RewriteError(f"{path['name']}: the input {pin} of the load cell {name} is neither held nor on a "
                                   f"path net")
        added.instances.append(Instance(name, cell, pins, "added"))
    return added


# NETS

def merge(written, drivers=()):
    """Nodes joined by the deck's wires, as {node: net}, each net named after a port on it, else after its driver
    among the given pins, else after its first node. Names take an n_ prefix, because ngspice reads a vector such
    as v(eq) or v(gt) as a comparison."""
    parent = {}
    for first, second in written.wires:
        parent[root(parent, first)] = root(parent, second)
    nodes = set(parent) | {node for instance in written.instances for node in instance.nodes
                           if node not in written.ties} | {written.start}
    groups = {}
    for node in nodes:
        groups.setdefault(root(parent, node), []).append(node)
    found, used = {}, set(RAILS.values())
    for members in groups.values():
        ports = sorted(node for node in members if "/" not in node)
        driving = sorted(node for node in members if node in drivers)
        label = (ports or driving or sorted(members))[0]
        net = "n_" + re.sub(r"[^A-Za-z0-9_]", "_", label)
        if net in used:
            raise RewriteError(f"the net of {label} is named {net}, which another net or a rail has")
        used.add(net)
        for node in members:
            found[node] = net
    return found


# REWRITE

@dataclass
class Circuit:
    title: str
    start: str                       # net of the start pin
    instances: list                  # (name, cell, nets)
    loads: list                      # (port, net, cp, cn), farads
    probes: list                     # (pin, net) of the path, start first
    ramp: list                       # (time, volts) of the start pin
    rise_at: float                   # s, 50 % of the rising input
    fall_at: float
    stop: float
    vdd: float
    nets: dict = field(default_factory=dict)         # deck node: net
    inputs: dict = field(default_factory=dict)       # instance: {input port: net} of the ports on nets
    held: dict = field(default_factory=dict)         # instance: {input port: level}


def rewrite(written, path, cells, header, vdd, alpha):
    """The written deck with the held vector on every side pin, every held pin and the ramp on the local rails,
    the SDC port loads split by alpha, and a ramp up and down on the start pin.

    cells holds the kit's subcircuit of each cell; alpha is that of the cell that stands for the receiver."""
    written = complete(written, path, cells, vdd)
    stages = {stage["instance"]: stage for stage in path["stages"]}
    loads = path["loads"]
    nets = merge(written, {node for instance in written.instances if instance.cell in cells
                           for port, node in zip(cells[instance.cell].ports, instance.nodes)
                           if port in cells[instance.cell].outputs})
    instances, inputs, levels = [], {}, {}
    for instance in written.instances:
        if instance.cell not in cells:
            raise RewriteError(f"{path['name']}: {instance.name} is a {instance.cell}, which the kit netlist lacks")
        expected = [f"{instance.name}/{port}" for port in cells[instance.cell].ports]
        if instance.nodes != expected:
            raise RewriteError(f"{path['name']}: {instance.name} is connected to {instance.nodes}, not {expected}")
        if instance.name in stages:
            stage = stages[instance.name]
            if stage["cell"] != instance.cell:
                raise RewriteError(f"{path['name']}: {instance.name} is a {instance.cell} in the deck and a "
                                   f"{stage['cell']} in the held path")
            held = {f"{instance.name}/{pin}": level for pin, level in stage["side"].items()}
        elif instance.name in loads:
            held = {pin: level for pin, level in path["still"].items() if pin.startswith(instance.name + "/")}
        else:
            raise RewriteError(f"{path['name']}: {instance.name} is neither on the path nor a load cell of it")
        connected = []
        inputs[instance.name], levels[instance.name] = {}, {}
        for port, node in zip(cells[instance.cell].ports, instance.nodes):
            if port in RAILS:
                level = vdd if port == "VDD" else 0.0
                if node not in written.ties or abs(written.ties[node] - level) > TIE_TOLERANCE:
                    raise RewriteError(f"{path['name']}: {node} is not tied to {level:g} V in the deck")
                connected.append(RAILS[port])
            elif node in held:
                if node not in written.ties:
                    raise RewriteError(f"{path['name']}: the held pin {node} is wired to a net in the deck")
                connected.append(LEVELS[held[node]])
                levels[instance.name][port] = held[node]
            elif instance.name in loads and node in path["load_pins"]:
                # write_path_spice ties low a load pin off the net that it writes the cell under
                joined = path["load_pins"][node]
                if joined not in nets:
                    raise RewriteError(f"{path['name']}: the load pin {node} joins {joined}, which the deck lacks")
                connected.append(nets[joined])
                inputs[instance.name][port] = nets[joined]
            elif node in written.ties:
                raise RewriteError(f"{path['name']}: the deck ties {node}, which the held path does not hold")
            else:
                connected.append(nets[node])
                if port in cells[instance.cell].inputs:
                    inputs[instance.name][port] = nets[node]
        instances.append((instance.name, instance.cell, connected))
    present = {instance.name for instance in written.instances}
    missing = [pin for stage in path["stages"] for pin in (f"{stage['instance']}/{side}" for side in stage["side"])
               if pin not in written.ties]
    missing += [pin for pin in path["still"] if pin not in written.ties]
    missing += [name for name in [stage["instance"] for stage in path["stages"]] + list(loads) if name not in present]
    if missing:
        raise RewriteError(f"{path['name']}: the deck lacks {', '.join(missing)}")
    check_drivers(path, written, nets, instances, cells)

    port_loads = []
    for port, load in sorted(path["ports"].items()):
        if port not in nets:
            raise RewriteError(f"{path['name']}: the port {port} with its SDC load is on no net of the deck")
        port_loads.append((port, nets[port], alpha * load * 1e-12, (1 - alpha) * load * 1e-12))

    probes = [(path["start"], nets[written.start])]
    for stage in path["stages"]:
        for pin in (stage["input"], stage["output"]):
            node = f"{stage['instance']}/{pin}"
            probes.append((node, nets[node]))
    if nets.get(path["end"]) != probes[-1][1]:
        raise RewriteError(f"{path['name']}: the end pin {path['end']} is not on the net of the last stage")

    rise_slew = path["edges"]["rise"]["stages"][0]["slew"]
    fall_slew = path["edges"]["fall"]["stages"][0]["slew"]
    rise_ramp = characterise.ramp_of(rise_slew, header, True)
    fall_ramp = characterise.ramp_of(fall_slew, header, False)
    longest = max(path["edges"][edge]["arrival"] for edge in ("rise", "fall")) * 1e-9
    half = math.ceil((2 * longest + SETTLE + max(rise_ramp, fall_ramp)) / ROUND - 1e-9) * ROUND
    fall_start = START + half
    ramp = [(0.0, 0.0), (START, 0.0), (START + rise_ramp, vdd), (fall_start, vdd), (fall_start + fall_ramp, 0.0)]
    stop = float(f"{START + 2 * half:.6e}")     # as the deck writes it, so that the run ends there exactly
    return Circuit(written.title, nets[written.start], instances, port_loads, probes, ramp,
                   START + rise_ramp / 2, fall_start + fall_ramp / 2, stop, vdd, nets, inputs, levels)


def check_drivers(path, written, nets, instances, cells):
    """Every input net has a driver, and no load cell drives anything."""
    driven = {nets[written.start]}
    for name, cell, connected in instances:
        if name not in path["loads"]:
            driven.update(net for port, net in zip(cells[cell].ports, connected) if port in cells[cell].outputs)
    for name, cell, connected in instances:
        for port, net in zip(cells[cell].ports, connected):
            if port in cells[cell].outputs:
                users = [other for other, _, nodes in instances if net in nodes]
                if name in path["loads"] and users != [name]:
                    raise RewriteError(f"{path['name']}: the output of the load cell {name} reaches {', '.join(users)}")
            elif net not in RAILS.values() and net not in driven:
                raise RewriteError(f"{path['name']}: {name}/{port} is on net {net}, which nothing drives")


# DECK

def deck_instances(circuit):
    """The instances with names that ngspice takes, none of them twice."""
    instances = [(re.sub(r"[^A-Za-z0-9_]", "_", name), cell, nets) for name, cell, nets in circuit.instances]
    names = [name for name, _, _ in instances]
    doubled = sorted({name for name in names if names.count(name) > 1})
    if doubled:
        raise RewriteError(f"two instances take the name X{doubled[0]} in the deck")
    return instances


def deck(circuit, variant, models, temp, file):
    if variant not in VARIANTS:
        raise RewriteError(f"no deck variant {variant!r}")
    instances = deck_instances(circuit)
    ramp = " ".join(f"{time:.6e} {volts:g}" for time, volts in circuit.ramp)
    return spice.render("path.sp.j2", title=f"{circuit.title}, {variant}", models=models, temp=temp,
                        supplies=package.supplies(circuit.vdd, VARIANTS[variant]), start=circuit.start, ramp=ramp,
                        instances=instances, loads=circuit.loads, step=f"{MAX_STEP / 2:.3e}", stop=f"{circuit.stop:.6e}",
                        max_step=f"{MAX_STEP:.3e}", file=file,
                        probes=list(dict.fromkeys(net for _, net in circuit.probes)))
