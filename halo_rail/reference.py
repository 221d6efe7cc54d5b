import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from halo_rail import kit, package, rail, rerun, rewrite, spice

STATES = {"start low": 0, "start high": 1}    # level of the start pin in each AC run
STATE = "start low"                           # the static state before the rising start edge
FIELDS = ("corner", "path", "instances", "state", "r", "c", "fit_error", "inductance_nh")


class NetworkError(Exception):
    pass


# DECK

def deck(circuit, level, models, temp, file):
    """AC run of a rewritten path circuit at ideal supplies with the start pin held low (level 0) or high (1)."""
    if level not in (0, 1):
        raise NetworkError(f"the start pin has no level {level!r}")
    try:
        instances = rewrite.deck_instances(circuit)
    except rewrite.RewriteError as error:
        raise NetworkError(str(error)) from None
    first, last, points = rail.SWEEP
    return spice.render("reference.sp.j2", title=f"{circuit.title}, AC, start {'high' if level else 'low'}",
                        models=models, temp=temp, vdd=circuit.vdd, start=circuit.start,
                        level=f"{circuit.vdd * level:g}", ac=level, instances=instances, loads=circuit.loads,
                        points=points, first=f"{first:g}", last=f"{last:g}", file=file)


# MEASUREMENT

def admittance(data, level):
    """Admittance between the rails, the current drawn from VDD and, when it is held high, from the start source;
    the current returned through VSS must match it. The start source hangs from vss_i, so its own current passes
    through VSS and is taken off there."""
    start = rail.current(data, "vin") * level
    drawn = -(rail.current(data, "vdd") + start)
    returned = rail.current(data, "vss") - start
    with np.errstate(divide="ignore", invalid="ignore"):
        mismatch = float(np.max(np.abs(drawn - returned) / np.abs(drawn)))
    if not mismatch <= rail.AGREE:
        raise NetworkError(f"the current drawn from VDD and the current returned through VSS differ by "
                           f"{mismatch:.2e} of it")
    return drawn


def fitted(data, level):
    """One series R and C fitted to the admittance between the rails over the band, with its worst error."""
    frequency = rail.column(data, "frequency")
    [(r, c)], error = rail.fit(frequency, admittance(data, level), 1)
    return {"r": r, "c": c, "fit_error": error}


# PICK

def read_records(path):
    """Path records of the ideal runs of a corner, each with its name and its qualifying reasons."""
    try:
        records = json.loads(Path(path).read_text())
    except OSError as error:
        raise NetworkError(f"can't read the ideal runs: {error}") from None
    except ValueError as error:
        raise NetworkError(f"{path} is not JSON: {error}") from None
    if not isinstance(records, list) or not records:
        raise NetworkError(f"{path} holds no path record")
    for number, record in enumerate(records):
        if not isinstance(record, dict) or not isinstance(record.get("name"), str) or \
                not isinstance(record.get("qualifies"), list):
            raise NetworkError(f"{path}: path record {number} lacks a name or a list of qualifying reasons")
    return records


def pick(records, sizes):
    """The qualifying path with the fewest cell instances, the first by name among equals. sizes holds the
    instance count of each rewritten path."""
    gated = []
    for record in records:
        if record["name"] not in sizes:
            raise NetworkError(f"{record['name']} has a record of its ideal run but no rewritten circuit")
        if record["qualifies"] == []:
            gated.append((sizes[record["name"]], record["name"]))
    if not gated:
        raise NetworkError(f"none of the {len(records)} paths qualifies")
    return min(gated)[1]


def reference(corner, study, records, runner):
    """The reference network of a corner from AC runs of its smallest qualifying path in both states of the
    start pin, the figures of the start-low state on top and those of the start-high state beside them."""
    sizes = {name: len(circuit.instances) for name, circuit in study.circuits.items()}
    name = pick(records, sizes)
    circuit = study.circuits[name]
    jobs = []
    for state, level in STATES.items():
        file = f"{name}_{state.replace(' ', '_')}.txt"
        jobs.append(spice.Job(file[:-4], deck(circuit, level, study.models, study.temp, file), [file], tag=state,
                              account=name))

    found = {}
    try:
        for job in runner.run(jobs):
            found[job.tag] = fitted(job.results[job.files[0]], STATES[job.tag])
    except (spice.SpiceError, rail.RailError, NetworkError) as error:
        raise NetworkError(f"{name} at {corner}: {error}") from None

    network = {"corner": corner, "path": name, "instances": sizes[name], "state": STATE, **found[STATE],
               "inductance_nh": package.INDUCTANCE}
    network["start_high"] = found["start high"]
    return network


# USE

def check(network, where="the reference network"):
    """The network with a positive R and C and an inductance that is not negative."""
    if not isinstance(network, dict):
        raise NetworkError(f"{where} is not a record")
    for key in ("r", "c", "inductance_nh"):
        value = network.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise NetworkError(f"{where} has no number {key}: {value!r}")
        if key == "inductance_nh" and value < 0:
            raise NetworkError(f"{where} has a package of {value:g} nH")
        if key != "inductance_nh" and value <= 0:
            raise NetworkError(f"{where} has {key} {value:g}, which is not positive")
    return network


def load(path):
    """A reference network as main writes it."""
    try:
        network = json.loads(Path(path).read_text())
    except OSError as error:
        raise NetworkError(f"can't read the reference network: {error}") from None
    except ValueError as error:
        raise NetworkError(f"{path} is not JSON: {error}") from None
    check(network, str(path))
    missing = [key for key in FIELDS if key not in network]
    if missing:
        raise NetworkError(f"{path} lacks {', '.join(missing)}")
    return network


def network_lines(vdd, network):
    """Deck lines of the reference network: the package inductors to the ideal supplies and the series R and C
    across the local rails."""
    check(network)
    return package.supplies(vdd, network["inductance_nh"]) + [f"RREF vdd_i ref_mid {network['r']:.6e}",
                                                              f"CREF ref_mid vss_i {network['c']:.6e}"]


def summary(network):
    """One line on the network for the report of a step that runs behind it."""
    return (f"reference network of {network['corner']}: {network['inductance_nh']:g} nH per supply pin, "
            f"{network['r']:.1f} ohm and {network['c'] * 1e15:.1f} fF across the rails ({network['path']}, "
            f"{network['state']})")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m halo_rail.reference",
                                     description="Fit the series R and C across the rails of the smallest qualifying "
                                                 "path from AC runs at ideal supplies, the reference network of "
                                                 "cell-level checks behind the package.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--time", default="build/time", help="folder of the time step")
    parser.add_argument("--lib", default="build/lib")
    parser.add_argument("--rerun", default="build/rerun", help="folder of the path study")
    parser.add_argument("--out", help="reference network file (default: RERUN/CORNER/reference.json)")
    parser.add_argument("--run", default="build/reference_run", help="folder of the AC runs")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    corner = args.corner
    out = Path(args.out) if args.out else Path(args.rerun) / corner / "reference.json"
    try:
        netlist = kit.stdcell_path("spice", "sg13g2_stdcell.spice")
        study = rerun.Study(Path(args.time) / corner / "paths.json", Path(args.lib) / corner / f"halo_rail_{corner}.lib",
                            netlist, spice.models(corner, netlist))
        records = read_records(Path(args.rerun) / corner / "ideal.json")
        runner = spice.Runner(Path(args.run) / corner, min(args.jobs, len(STATES)))
        network = reference(corner, study, records, runner)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(json.dumps(network, indent=1) + "\n")
    except (NetworkError, rerun.RerunError, rewrite.RewriteError, spice.SpiceError, kit.KitError, OSError) as error:
        print(f"reference: {error}", file=sys.stderr)
        return 1
    high = network["start_high"]
    print(f"reference {corner}: {network['path']} ({network['instances']} instances), start low "
          f"{network['r']:.1f} ohm and {network['c'] * 1e15:.1f} fF (fit error {network['fit_error']:.2%}), start high "
          f"{high['r']:.1f} ohm and {high['c'] * 1e15:.1f} fF (fit error {high['fit_error']:.2%}), "
          f"{network['inductance_nh']:g} nH per supply pin, {runner.runs} AC runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
