import argparse
import itertools
import json
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

from halo_rail import kit
from halo_rail import tools


SUPPLY_NODES = ("VDD", "VSS")


class ArcError(Exception):
    pass


# SWITCH-LEVEL EVALUATION

def evaluate(cell, vector):
    """Node values of a static CMOS netlist for one input vector: 0, 1 or None for a floating node."""
    missing = set(cell.inputs) - set(vector)
    if missing:
        raise ArcError(f"{cell.name}: no value for {' '.join(sorted(missing))}")
    values = {"VDD": 1, "VSS": 0, **{pin: int(vector[pin]) for pin in cell.inputs}}
    sources = set(values)
    for _ in range(len(cell.devices) + 2):
        parent = {}

        def find(node):
            return tools.root(parent, node)

        for device in cell.devices:
            gate = values.get(device.gate)
            find(device.drain), find(device.source)
            if gate is None:
                continue
            if (device.kind == "nmos" and gate == 1) or (device.kind == "pmos" and gate == 0):
                parent[find(device.drain)] = find(device.source)
        driven = {}
        for node in sources:
            root = find(node)
            if driven.setdefault(root, values[node]) != values[node]:
                raise ArcError(f"{cell.name}: VDD fights VSS at {node} for {vector}")
        new = {node: values[node] for node in sources}
        for node in list(parent):
            if node not in sources and find(node) in driven:
                new[node] = driven[find(node)]
        if new == values:
            return values
        values = new
    raise ArcError(f"{cell.name}: node values never settle for {vector}")


def conducts(device, values):
    gate = values.get(device.gate)
    return (device.kind == "nmos" and gate == 1) or (device.kind == "pmos" and gate == 0)


def drive(cell, vector):
    """How each internal node and output is held for one input vector: 'strong' through a path of on
    devices that passes the level whole (PMOS from VDD, NMOS from VSS), 'weak' only through a path with a
    threshold drop, and 'floating' through no path at all."""
    values = evaluate(cell, vector)
    on = [device for device in cell.devices if conducts(device, values)]

    def reach(rail, kinds):
        found, frontier = {rail}, [rail]
        while frontier:
            node = frontier.pop()
            for device in on:
                if device.kind not in kinds or node not in (device.drain, device.source):
                    continue
                other = device.source if node == device.drain else device.drain
                if other not in found and other not in SUPPLY_NODES:
                    found.add(other)
                    frontier.append(other)
        return found

    strong = reach("VDD", {"pmos"}) | reach("VSS", {"nmos"})
    any_path = reach("VDD", {"pmos", "nmos"}) | reach("VSS", {"pmos", "nmos"})
    nodes = sorted({node for device in cell.devices for node in (device.drain, device.source, device.gate)}
                   - set(cell.inputs) - set(SUPPLY_NODES))
    return {node: "strong" if node in strong else "weak" if node in any_path else "floating" for node in nodes}


def truth_table(cell):
    table = {}
    for bits in itertools.product((0, 1), repeat=len(cell.inputs)):
        vector = dict(zip(cell.inputs, bits))
        values = evaluate(cell, vector)
        for output in cell.outputs:
            if values.get(output) is None:
                raise ArcError(f"{cell.name}: {output} floats for {vector}")
        table[bits] = {output: values[output] for output in cell.outputs}
    return table


# FUNCTION STRINGS

def _cover(names, minterms):
    """A small sum of products over the minterms (Quine-McCluskey, then a greedy cover)."""
    width = len(names)
    if not minterms:
        return "0"
    if len(minterms) == 2 ** width:
        return "1"
    terms = {tuple(str(bit) for bit in bits) for bits in minterms}
    primes = set()
    while terms:
        merged, used = set(), set()
        for one, two in itertools.combinations(sorted(terms), 2):
            differ = [i for i in range(width) if one[i] != two[i]]
            if len(differ) == 1 and "-" not in (one[differ[0]], two[differ[0]]):
                term = list(one)
                term[differ[0]] = "-"
                merged.add(tuple(term))
                used.update((one, two))
        primes |= terms - used
        terms = merged
    left = {tuple(str(bit) for bit in bits) for bits in minterms}
    chosen = []
    while left:
        best = max(sorted(primes), key=lambda term: (sum(_covers(term, bits) for bits in left), -sum(x != "-" for x in term)))
        chosen.append(best)
        left = {bits for bits in left if not _covers(best, bits)}
    products = []
    for term in sorted(chosen, key=lambda term: [value == "-" for value in term]):
        literals = [name if value == "1" else "!" + name for name, value in zip(names, term) if value != "-"]
        products.append("*".join(literals))
    return "+".join(products)


def _covers(term, bits):
    return all(value == "-" or value == bit for value, bit in zip(term, bits))


def function_string(inputs, table, output):
    ones = [bits for bits, outs in table.items() if outs[output] == 1]
    zeros = [bits for bits, outs in table.items() if outs[output] == 0]
    direct = _cover(inputs, ones)
    inverse = _cover(inputs, zeros)
    inverted = "!" + (inverse if "+" not in inverse and "*" not in inverse else f"({inverse})")
    return direct if len(direct) < len(inverted) else inverted


# ARCS AND STATES

@dataclass
class State:
    pin: str
    output: str
    side: dict          # values of the other inputs
    sense: str          # positive, negative, or hidden
    level: int = -1     # output value of a hidden state

    @property
    def when(self):
        return "&".join(name if value else "!" + name for name, value in self.side.items())

    @property
    def sdf_cond(self):
        return " && ".join(f"{name} == 1'b{value}" for name, value in self.side.items())

    @property
    def key(self):
        return f"{self.pin}." + (".".join(f"{name}{value}" for name, value in self.side.items()) or "any")


def states(cell, table=None):
    """Sensitising and hidden states of every input, in netlist order."""
    table = table or truth_table(cell)
    found = []
    for output in cell.outputs:
        for pin in cell.inputs:
            others = [name for name in cell.inputs if name != pin]
            for bits in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, bits))
                low = table[tuple({**side, pin: 0}[name] for name in cell.inputs)][output]
                high = table[tuple({**side, pin: 1}[name] for name in cell.inputs)][output]
                if low == high:
                    found.append(State(pin, output, side, "hidden", low))
                else:
                    found.append(State(pin, output, side, "positive" if high == 1 else "negative"))
    return found


def describe(cell):
    table = truth_table(cell)
    found = states(cell, table)
    arcs = [state for state in found if state.sense != "hidden"]
    hidden = [state for state in found if state.sense == "hidden"]
    return {
        "cell": cell.name,
        "inputs": cell.inputs,
        "outputs": cell.outputs,
        "functions": {output: function_string(cell.inputs, table, output) for output in cell.outputs},
        "arcs": [dict(asdict(state), when=state.when, sdf_cond=state.sdf_cond, key=state.key) for state in arcs],
        "hidden": [dict(asdict(state), when=state.when, sdf_cond=state.sdf_cond, key=state.key) for state in hidden],
        "arc_edges": 2 * len(arcs),
        "hidden_edges": 2 * len(hidden),
        "truth": {"".join(map(str, bits)): outs for bits, outs in table.items()},
        "drive": {"".join(map(str, bits)): drive(cell, dict(zip(cell.inputs, bits))) for bits in table},
    }


def load(out, name):
    path = Path(out) / f"{name}.json"
    if not path.exists():
        raise ArcError(f"{path} is missing: run python -m halo_rail.arcs first")
    return json.loads(path.read_text())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m halo_rail.arcs", description="Arcs and states from the netlists.")
    parser.add_argument("--kit", default="build/kit")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cells", nargs="+", default=kit.CELLS)
    parser.add_argument("--out", default="build/arcs")
    args = parser.parse_args(argv)
    try:
        prepared = kit.load(args.kit, args.corner)
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        for name in args.cells:
            if name not in prepared["cells"]:
                raise ArcError(f"{name} is not in {args.kit}/{args.corner}.json")
            netlist = Path(prepared["cells"][name]["netlist"]).read_text()
            result = describe(kit.parse_subckt(netlist, name))
            (out / f"{name}.json").write_text(json.dumps(result, indent=1) + "\n")
            functions = " ".join(f"{pin}={text}" for pin, text in result["functions"].items())
            print(f"{name:16s} arcs {result['arc_edges']:3d}  hidden {result['hidden_edges']:3d}  {functions}")
    except (kit.KitError, ArcError) as error:
        print(f"arcs: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
