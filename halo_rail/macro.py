import argparse
import json
import math
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from halo_rail import characterise, compress, kit, rail, reference, rerun, spice, supply

# The bounce bound of the specification is 10 % or 5 mV, and the plan's error budget gives 3 mV of the 5 mV to the
# rail element with the supply term.
FLOOR = 3e-3              # V
RELATIVE = 0.10           # of the transistor-level bounce
LOADS = (0.0, 0.015, 0.15)  # pF, the loads of the time-domain check
START = 100e-12           # s, ramp start
MAX_STEP = 2e-12          # s, tran step limit
TAIL = 0.01               # of the peak supply current, the last sample that sets the end of the run
RING = 0.5e-9             # s, past that sample, over which the rails ring down
PAIRS = 4                 # time and value pairs on one line of a written PWL
LEAST_SUPPLY = 0.01       # of VDD, the floor of the local supply in the supply term

# Switches of the macro deck for each variant of the check: rail element, supply term, port-load branch, and the
# input vector after the edge or before it. The model takes the element and port branch of the vector after the
# edge, because the lobes of the bounce fall while the rails ring after the output edge, when the cell holds its
# new state. With the vector before the edge, sg13g2_buf_8 A rising into 150 fF at tt missed by 1.15 of its
# bound, and it held at 0.87 with the one after.
VARIANTS = {
    "macro": {"element": True, "supply": True, "port": True, "after": True},
    "bare": {"element": False, "supply": False, "port": False, "after": True},
    "element": {"element": True, "supply": False, "port": True, "after": True},
    "macro_before": {"element": True, "supply": True, "port": True, "after": False},
    "element_before": {"element": True, "supply": False, "port": True, "after": False},
}


class MacroError(Exception):
    pass


@dataclass
class Case:
    """One cell, edge and grid point of the PWL library."""
    cell: str
    info: dict            # the kit's record of the cell
    key: str              # edge key, state key and .rise or .fall
    edge: dict            # the library's entry of the edge
    row: int              # slew index
    column: int           # load index
    alpha: float

    @property
    def state(self):
        return self.edge["state"]

    @property
    def rising(self):
        return self.edge["rising"]

    @property
    def slew(self):
        return self.edge["slews"][self.row]

    @property
    def load(self):
        return self.edge["loads"][self.column]

    @property
    def point(self):
        return self.edge["points"][self.row][self.column]

    @property
    def name(self):
        return f"{self.cell}_{self.key.replace('.', '_')}_{self.load:g}pF"


# EDGE

def edge_vector(inputs, state, rising, after=False):
    """Input levels before the edge, or after it, in the kit's input order."""
    levels = dict(state["side"])
    levels[state["pin"]] = int(rising == after)
    if sorted(levels) != sorted(inputs):
        raise MacroError(f"the edge of {state['pin']} holds {' '.join(sorted(levels))}, the cell has {' '.join(inputs)}")
    return {pin: int(levels[pin]) for pin in inputs}


def output_high(state, rising, after=False):
    """Whether the output is high before the edge, or after it."""
    if state.get("sense") not in ("positive", "negative"):
        raise MacroError(f"the {state.get('key')} edge is of sense {state.get('sense')}, and its output level is unknown")
    return characterise.output_rising(state, rising) == after


def port_branch(load, alpha, high, hold_r):
    """Series R and C of the part of a port load that faces the other rail, through the device that holds the
    output; None at zero load."""
    if load == 0:
        return None
    if not load > 0 or not 0 < alpha < 1 or not hold_r > 0:
        raise MacroError(f"a port load of {load:g} pF with alpha {alpha:g} behind {hold_r:g} ohm")
    return hold_r, (1 - alpha if high else alpha) * load * 1e-12


# RAIL ELEMENTS

def read_rails(path):
    """A rail record as the rail step writes it, refused when a vector lacks its branches or its holding device."""
    try:
        record = json.loads(Path(path).read_text())
    except OSError as error:
        raise MacroError(f"can't read the rail element: {error}") from None
    except ValueError as error:
        raise MacroError(f"{path} is not JSON: {error}") from None
    try:
        if not record["vectors"]:
            raise MacroError(f"{path} holds no vectors")
        for entry in record["vectors"]:
            values = [entry["hold_r"]] + [value for branch in entry["branches"] for value in (branch["r"], branch["c"])]
            if not isinstance(entry["vector"], dict) or not entry["branches"] or \
                    not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0 for value in values):
                raise MacroError(f"{path}: vector {entry['vector']} has no positive branches or holding resistance")
    except (KeyError, TypeError) as error:
        raise MacroError(f"{path} is garbled: {type(error).__name__} {error}") from None
    return record


def element(record, vector):
    """The rail element of one input vector."""
    for entry in record["vectors"]:
        if entry["vector"] == vector:
            return entry
    raise MacroError(f"{record.get('cell')} has no rail element for the vector {rail.vector_name(vector)}")


# TIMING

def timing(slew, header, rising, start=START):
    """Full ramp of a grid slew and the time at which the input crosses its threshold."""
    sense = "rise" if rising else "fall"
    ramp = characterise.ramp_of(slew, header, rising)
    share = header[f"input_threshold_pct_{sense}"] / 100
    return ramp, start + ramp * (share if rising else 1 - share)


def ramp_pwl(ramp, rising, start=START):
    """A unit ramp, 0 to 1 rising or 1 to 0 falling."""
    first, last = (0, 1) if rising else (1, 0)
    return f"0 {first} {start:.6e} {first} {start + ramp:.6e} {last}"


def shifted(point, middle):
    """Times and currents of a waveform with its t = 0 placed at middle, held at its first value from the start
    of the run."""
    try:
        times, current = np.asarray(point["t"], float), np.asarray(point["i"], float)
    except (KeyError, TypeError, ValueError) as error:
        raise MacroError(f"the current waveform is garbled: {type(error).__name__} {error}") from None
    if times.ndim != 1 or times.size < 2 or times.shape != current.shape:
        raise MacroError(f"the current waveform has {times.size} times and {current.size} currents")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(current)) and np.all(np.diff(times) > 0)):
        raise MacroError("the current waveform has times that do not increase or values that are not finite")
    times = times + middle
    if times[0] < 0:
        raise MacroError(f"the current waveform starts {-times[0]:g} s before the run")
    if times[0] > 0:
        times, current = np.concatenate([[0.0], times]), np.concatenate([[current[0]], current])
    return times, current


def stop_time(times, current):
    """The last sample at which the current reaches TAIL of its peak, plus RING."""
    size = np.abs(np.asarray(current, float))
    if not size.max() > 0:
        raise MacroError("the current waveform is zero throughout")
    last = np.asarray(times, float)[np.nonzero(size >= TAIL * size.max())[0][-1]]
    return float(f"{last + RING:.6e}")


def pwl_lines(times, values):
    pairs = [f"{time:.9e} {value:.6e}" for time, value in zip(times, values)]
    return [" ".join(pairs[start:start + PAIRS]) for start in range(0, len(pairs), PAIRS)]


def window(case, header):
    """Ramp, threshold crossing and end of the run of a case, alike in both decks."""
    ramp, middle = timing(case.slew, header, case.rising)
    return ramp, middle, stop_time(*shifted(case.point, middle))


# DECKS

def supply_expression(vdd, k, node="ipower"):
    """The source current on its own node scaled by the local supply to the power k. The supply is held to at
    least LEAST_SUPPLY rather than 0, because for k under 1 the derivative of the power is infinite at 0, and with
    the floor at 0 ngspice stopped the operating point of a probe ('out of range for pwr', sg13g2_a21oi_2 A1
    falling with A2 = B1 = 0, k 0.98)."""
    if not math.isfinite(k) or k < 0:
        raise MacroError(f"a supply exponent of {k}")
    return f"v({node}) * pow(max((v(vdd_i) - v(vss_i)) / {vdd:g}, {LEAST_SUPPLY:g}), {k:.6g})"


def transistor_deck(case, bench, file):
    """The cell at one grid point behind the network, its side inputs on the local rails, the switching input
    on a ramp scaled by them and the load split between them."""
    info, state = case.info, case.state
    if len(info["outputs"]) != 1 or state["output"] != info["outputs"][0]:
        raise MacroError(f"{case.cell} has outputs {' '.join(info['outputs'])}, and the edge drives {state['output']}")
    nodes = []
    for port in info["ports"]:
        if port in ("VDD", "VSS"):
            nodes.append(port.lower() + "_i")
        elif port in state["side"]:
            nodes.append("vdd_i" if state["side"][port] else "vss_i")
        elif port == state["pin"] or port == state["output"]:
            nodes.append(f"n_{port}")
        else:
            raise MacroError(f"{case.cell} port {port} is neither a supply, an input of the edge nor its output")
    ramp, middle, stop = window(case, bench["header"])
    load = case.load * 1e-12
    return spice.render("cell_transistor.sp.j2", title=f"cell {case.cell} {case.key} at {case.slew:g} ns, "
                        f"{case.load:g} pF", models=bench["models"](case.cell), temp=bench["temp"],
                        network=bench["network"], ramp=ramp_pwl(ramp, case.rising), input=f"n_{state['pin']}",
                        output=f"n_{state['output']}", nodes=nodes, cell=case.cell,
                        cp=f"{case.alpha * load:.6e}" if load else None, cn=f"{(1 - case.alpha) * load:.6e}",
                        step=f"{MAX_STEP / 2:.3e}", stop=f"{stop:.6e}", max_step=f"{MAX_STEP:.3e}", file=file)


def macro_deck(title, bench, rising, slew, point, k, branches, port, stop, file):
    """The supply current of one waveform between the local rails behind the network, with the rail element's
    branches ((r, c) pairs) and the port-load branch (an (r, c) pair or None)."""
    _, middle = timing(slew, bench["header"], rising)
    times, current = shifted(point, middle)
    if not math.isfinite(k) or k < 0:
        raise MacroError(f"a supply exponent of {k}")
    return spice.render("cell_macro.sp.j2", title=title, network=bench["network"],
                        current=pwl_lines(times, current), expression=supply_expression(bench["vdd"], k),
                        branches=[(f"{r:.6e}", f"{c:.6e}") for r, c in branches],
                        port=None if port is None else tuple(f"{value:.6e}" for value in port),
                        step=f"{MAX_STEP / 2:.3e}", stop=f"{stop:.6e}", max_step=f"{MAX_STEP:.3e}", file=file)


def case_macro_deck(case, bench, rails, k, file, element_on=True, supply_on=True, port_on=True, after=True):
    """The macro deck of a case, with the rail element, the supply term and the port-load branch each on or off,
    and the element and output level of the vector before the edge or after it."""
    vector = edge_vector(case.info["inputs"], case.state, case.rising, after)
    entry = element(rails, vector)
    branches = [(branch["r"], branch["c"]) for branch in entry["branches"]] if element_on else []
    port = None
    if port_on and case.load:
        port = port_branch(case.load, case.alpha, output_high(case.state, case.rising, after), entry["hold_r"])
    _, _, stop = window(case, bench["header"])
    switches = (f"element of {rail.vector_name(vector)}" if element_on else "no element",
                f"k {k:g}" if supply_on else "k 0", "port branch" if port else "no port branch")
    return macro_deck(f"macro {case.cell} {case.key} at {case.slew:g} ns, {case.load:g} pF, {', '.join(switches)}",
                      bench, case.rising, case.slew, case.point, k if supply_on else 0.0, branches, port, stop, file)


# MEASUREMENT

def waveform(data, column):
    """Times and values of one column, refused when either is missing or garbled."""
    for name in ("time", column):
        if name not in data:
            raise MacroError(f"the run left no {name}")
    time, value = np.asarray(data["time"], float), np.asarray(data[column], float)
    if time.ndim != 1 or time.size < 2 or time.shape != value.shape:
        raise MacroError(f"the run left {time.size} times and {value.size} values of {column}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))) or np.any(np.diff(time) < 0):
        raise MacroError(f"{column} holds values that are not finite or times that go back")
    return time, value


def peak(data, column="v(vss_i)"):
    """The sample of largest magnitude over the run, with its sign and time."""
    time, value = waveform(data, column)
    index = int(np.argmax(np.abs(value)))
    return float(value[index]), float(time[index])


def lobes(data, column="v(vss_i)", window=None):
    """Highest and lowest sample over the run, or within a window (begin, end) in seconds. Each lobe is judged on
    its own, because a ringing bounce can have two lobes of nearly equal size, and then the sign of the peak turns
    on a small difference (sg13g2_buf_8 A rising into 15 fF at tt: +32.77 and -34.48 mV)."""
    time, value = waveform(data, column)
    if window is not None:
        try:
            _, value = rerun.clipped(time, value, window)
        except rerun.RerunError as error:
            raise MacroError(str(error)) from None
    return float(value.max()), float(value.min())


def lobe_ratio(macro, transistor):
    """The worse ratio of the high lobes and of the low lobes."""
    return max(ratio(macro[0], transistor[0]), ratio(macro[1], transistor[1]))


def ratio(macro, transistor):
    """Bounce error over the larger of FLOOR and RELATIVE of the transistor-level bounce."""
    if not (math.isfinite(macro) and math.isfinite(transistor)):
        raise MacroError(f"a bounce of {macro} V against {transistor} V")
    return abs(macro - transistor) / max(FLOOR, RELATIVE * abs(transistor))


# CASES

def first_arc(library):
    """The rise and fall keys of the first arc of a library."""
    for key, edge in library["edges"].items():
        if edge["kind"] == "arcs":
            state = edge["state"]["key"]
            keys = [f"{state}.rise", f"{state}.fall"]
            missing = [name for name in keys if name not in library["edges"]]
            if missing:
                raise MacroError(f"{library['cell']} has no edge {missing[0]}")
            return keys
    raise MacroError(f"{library['cell']} has no arc")


def cell_cases(cell, info, library, loads=LOADS):
    """Both edges of the first arc at the middle slew and each load."""
    cases = []
    for key in first_arc(library):
        edge = library["edges"][key]
        for load in loads:
            found = [column for column, value in enumerate(edge["loads"]) if math.isclose(value, load, abs_tol=1e-9)]
            if not found:
                raise MacroError(f"{cell} {key} has no grid load of {load:g} pF")
            cases.append(Case(cell, info, key, edge, len(edge["slews"]) // 2, found[0], library["alpha"]))
    return cases


def inputs(build, corner, cells):
    """Every file that the check of a corner reads."""
    build = Path(build)
    files = [build / "kit" / f"{corner}.json", build / "rerun" / corner / "reference.json"]
    for cell in cells:
        files += [build / step / corner / f"{cell}.json" for step in ("pwl", "rail", "supply")]
    return files


class Check:
    """Transistor and macro runs of every case of a corner behind the reference network."""

    def __init__(self, corner, cells, build, run, workers, k=None):
        build = Path(build)
        prepared = kit.load(build / "kit", corner)
        self.corner = corner
        vdd = prepared["corner"]["vdd"]
        self.network = reference.load(build / "rerun" / corner / "reference.json")
        self.bench = {"vdd": vdd, "temp": prepared["corner"]["temp"], "header": prepared["header"],
                      "network": reference.network_lines(vdd, self.network),
                      "models": lambda cell: spice.models(corner, prepared["cells"][cell]["netlist"])}
        self.k = k
        self.cases, self.rails, self.exponents = [], {}, {}
        for cell in cells:
            if cell not in prepared["cells"]:
                raise MacroError(f"the kit step of {corner} holds no {cell}")
            info = prepared["cells"][cell]
            library = compress.load(build / "pwl" / corner / f"{cell}.json")
            self.rails[cell] = read_rails(build / "rail" / corner / f"{cell}.json")
            records = [("PWL library", library), ("rail element", self.rails[cell])]
            if k is None:
                self.exponents[cell] = supply.load(build / "supply" / corner / f"{cell}.json")
                records.append(("supply record", self.exponents[cell]))
            for what, record in records:
                if abs(record["vdd"] - vdd) > 1e-9:
                    raise MacroError(f"the {what} of {cell} is at {record['vdd']:g} V, the kit's {corner} at {vdd:g} V")
            if abs(library["alpha"] - info["alpha"]) > 1e-9:
                raise MacroError(f"{cell} has alpha {library['alpha']:g} in its PWL library and {info['alpha']:g} in the kit")
            self.cases += cell_cases(cell, info, library)
        self.runner = spice.Runner(run, workers)

    def exponent(self, case):
        if self.k is not None:
            return self.k
        return supply.exponent_of(self.exponents[case.cell], case.key)

    def jobs(self, variants):
        jobs = []
        for case in self.cases:
            file = f"{case.name}_transistor.txt"
            jobs.append(spice.Job(file[:-4], transistor_deck(case, self.bench, file), [file], tag=(case, "transistor"),
                                  account=case.cell))
            for variant in variants:
                switches = VARIANTS[variant]
                file = f"{case.name}_{variant}.txt"
                deck = case_macro_deck(case, self.bench, self.rails[case.cell], self.exponent(case), file,
                                       switches["element"], switches["supply"], switches["port"], switches["after"])
                jobs.append(spice.Job(file[:-4], deck, [file], tag=(case, variant), account=case.cell))
        return jobs

    def run(self, variants=("macro", "bare", "element")):
        """A row of peaks and ratios for every case."""
        unknown = [variant for variant in variants if variant not in VARIANTS]
        if unknown:
            raise MacroError(f"no variant {unknown[0]}; known: {' '.join(VARIANTS)}")
        rows = {}
        for job in self.runner.run(self.jobs(variants)):
            case, variant = job.tag
            try:
                found = peak(job.results[job.files[0]])
                extremes = lobes(job.results[job.files[0]])
            except MacroError as error:
                raise MacroError(f"{case.cell} {case.key} at {case.load:g} pF, {variant} run: {error}") from None
            row = rows.setdefault(case.name, {"cell": case.cell, "edge": case.key, "slew": case.slew,
                                              "load": case.load, "k": self.exponent(case), "peaks": {},
                                              "lobes": {}, "iterations": 0})
            row["peaks"][variant] = found
            row["lobes"][variant] = extremes
            row["iterations"] += job.iterations
        for row in rows.values():
            transistor = row["lobes"]["transistor"]
            row["ratios"] = {variant: lobe_ratio(row["lobes"][variant], transistor) for variant in variants}
        return list(rows.values())


# REPORT

def lobe_text(extremes):
    return f"{extremes[0] * 1e3:+.3f} and {extremes[1] * 1e3:+.3f} mV"


def row_line(row):
    peaks = row["peaks"]
    words = [f"{row['cell']} {row['edge']} {row['slew']:g} ns {row['load']:g} pF k {row['k']:.3f}: transistor "
             f"{peaks['transistor'][0] * 1e3:+.3f} mV at {peaks['transistor'][1] * 1e12:.0f} ps "
             f"({lobe_text(row['lobes']['transistor'])})"]
    for variant, value in row["ratios"].items():
        words.append(f"{variant} {peaks[variant][0] * 1e3:+.3f} mV ({lobe_text(row['lobes'][variant])}) ratio "
                     f"{value:.3f}")
    return ", ".join(words)


def report(corner, rows):
    for row in rows:
        print(f"  {row_line(row)}")
    for variant in rows[0]["ratios"]:
        top = max(rows, key=lambda row: row["ratios"][variant])
        past = sum(row["ratios"][variant] > 1 for row in rows)
        print(f"macro {corner} {variant}: {len(rows)} cases, worst ratio {top['ratios'][variant]:.3f} ({top['cell']} "
              f"{top['edge']} at {top['load']:g} pF), {past} past 1")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m halo_rail.macro",
                                     description="Peak ground bounce of the macro deck of each cell against its "
                                                 "transistor deck behind the reference network.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cells", nargs="+", default=kit.CELLS)
    parser.add_argument("--build", default="build")
    parser.add_argument("--variants", nargs="+", default=["macro", "bare", "element", "macro_before"],
                        choices=list(VARIANTS))
    parser.add_argument("--k", type=float, help="one supply exponent for every edge in place of the supply records")
    parser.add_argument("--run", default="build/macro_run")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        check = Check(args.corner, args.cells, args.build, Path(args.run) / args.corner, args.jobs, args.k)
        print(reference.summary(check.network))
        rows = check.run(args.variants)
        report(args.corner, rows)
    except (MacroError, kit.KitError, compress.CompressError, supply.SupplyError, reference.NetworkError,
            spice.SpiceError, OSError) as error:
        print(f"macro: {error}", file=sys.stderr)
        return 1
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"macro {args.corner}: {check.runner.runs} runs, {check.runner.total_iterations} transient iterations, "
          f"ngspice CPU {check.runner.cpu:.1f} s, process CPU {own.ru_utime + own.ru_stime:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
