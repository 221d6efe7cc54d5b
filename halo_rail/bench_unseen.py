import argparse
import json
import os
import sys
from pathlib import Path

from liberty.parser import parse_liberty

from halo_rail import arcs as arcs_step
from halo_rail import characterise, grid, kit, measure, spice
from halo_rail.table import TableError, bilinear, linear

RELATIVE = 0.05
ABSOLUTE = 2e-15      # J


class BenchError(Exception):
    pass


def ratio(table, direct):
    """Error over the larger of 5 % and 2 fJ."""
    return abs(table - direct) / max(RELATIVE * abs(direct), ABSOLUTE)


def worst(rows):
    if not rows:
        raise BenchError("no point was compared")
    return max(rows, key=lambda row: row["ratio"])


# LIBERTY AS READ

def _floats(text):
    return [float(word) for word in str(text).strip('"').replace("\\", " ").replace(",", " ").split()]


def _lut(group):
    index_1 = group["index_1"]
    index_2 = group["index_2"]
    values = group["values"]
    if index_1 is None or values is None:
        raise BenchError(f"table {group.group_name} has no index_1 or values")
    index_1 = _floats(index_1[0] if isinstance(index_1, list) else index_1)
    rows = [_floats(row) for row in (values if isinstance(values, list) else [values])]
    if index_2 is None:
        if len(rows) != 1:
            raise BenchError(f"one-axis table {group.group_name} holds {len(rows)} rows")
        return index_1, None, rows[0]
    return index_1, _floats(index_2[0] if isinstance(index_2, list) else index_2), rows


def read_tables(text, cell_name):
    """Energy and transition tables of one cell, keyed by (pin, when)."""
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise BenchError(f"can't parse the Liberty file: {error}") from None
    cells = [cell for cell in library.get_groups("cell") if str(cell.args[0]).strip('"') == cell_name]
    if len(cells) != 1:
        raise BenchError(f"the Liberty file holds {len(cells)} cells named {cell_name}")
    energy, hidden, transition = {}, {}, {}
    for pin in cells[0].get_groups("pin"):
        name = str(pin.args[0]).strip('"')
        for group in pin.get_groups("internal_power"):
            when = str(group["when"]).strip('"') if group["when"] is not None else ""
            related = group["related_pin"]
            tables = {kind: _lut(group.get_groups(kind)[0]) for kind in ("rise_power", "fall_power") if group.get_groups(kind)}
            if related is None:
                hidden[(name, when)] = tables
            else:
                energy[(str(related).strip('"'), when)] = tables
        for group in pin.get_groups("timing"):
            when = str(group["when"]).strip('"') if group["when"] is not None else ""
            related = str(group["related_pin"]).strip('"')
            transition[(related, when)] = {kind: _lut(group.get_groups(kind)[0])
                                           for kind in ("rise_transition", "fall_transition", "cell_rise", "cell_fall")
                                           if group.get_groups(kind)}
    return energy, hidden, transition


def lookup(tables, key, kind, what):
    if key not in tables or kind not in tables[key]:
        raise BenchError(f"the Liberty file has no {kind} for {what} (pin {key[0]}, when {key[1]})")
    return tables[key][kind]


# BENCH

class Bench:
    def __init__(self, lib, header_file, netlist, cells, out, workers, corner):
        text = Path(lib).read_text()
        self.header = kit.read_header(text)
        self.text = text
        self.cells = cells
        netlist_text = Path(netlist).read_text()
        info = {}
        self.described = {}
        for name in cells:
            subckt = kit.parse_subckt(netlist_text, name)
            info[name] = {"ports": subckt.ports, "inputs": subckt.inputs, "outputs": subckt.outputs,
                          "alpha": kit.alpha(subckt)}
            self.described[name] = arcs_step.describe(subckt)
        if header_file:
            models = f".include {Path(header_file).resolve()}\n.include {Path(netlist).resolve()}"
        else:
            models = f".lib cornerMOSlv.lib {kit.corner(corner).section}\n.include {Path(netlist).resolve()}"
        self.context = {"vdd": self.header["nom_voltage"], "temp": self.header["nom_temperature"], "header": self.header,
                        "cells": info, "described": self.described, "models": lambda cell: models}
        self.runner = spice.Runner(Path(out) / "run", workers)

    def jobs(self):
        energy_unit = self.header["capacitive_load_unit_si"] * self.header["voltage_unit_si"] ** 2
        time_unit = self.header["time_unit_si"]
        jobs = []
        for cell in self.cells:
            energy, hidden, transition = read_tables(self.text, cell)
            for kind, state, rising in characterise.edges(self.described[cell]):
                key = characterise.edge_key(state, rising)
                points, expected_values = [], []
                if kind == "arcs":
                    out_rising = characterise.output_rising(state, rising)
                    sense = "rise" if out_rising else "fall"
                    slews, loads, values = lookup(energy, (state["pin"], state["when"]), f"{sense}_power", f"{cell} {key}")
                    t_slews, t_loads, t_values = lookup(transition, (state["pin"], state["when"]), f"{sense}_transition",
                                                        f"{cell} {key}")
                    d_slews, d_loads, d_values = lookup(transition, (state["pin"], state["when"]), f"cell_{sense}",
                                                        f"{cell} {key}")
                    for number, (slew, load) in enumerate(grid.unseen_points(slews, loads)):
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
                    for number, slew in enumerate(grid.unseen_slews(slews)):
                        table = linear(slews, values, slew) * energy_unit
                        points.append(characterise.make_point(self.context, cell, state, rising, slew, grid.HIDDEN_LOAD,
                                                               characterise.estimate(None, slew, grid.HIDDEN_LOAD),
                                                               f"energy_{cell}_{key}_{number}.txt", number))
                        expected_values.append(table)
                deck = characterise.edge_deck(self.context, cell, points, f"energy bench {cell} {key}")
                jobs.append(spice.Job(f"energy_{cell}_{key}", deck, [point["file"] for point in points],
                                      tag=(cell, kind, state, rising, expected_values, points)))
        return jobs

    def run(self):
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
        rows = []
        for job in jobs:
            cell, kind, state, rising, expected_values, points = job.tag
            for point, table in zip(points, expected_values):
                measured = found[(job.name, point["file"])]
                rows.append({"cell": cell, "edge": characterise.edge_key(state, rising), "kind": kind,
                             "when": state["when"], "slew_ns": point["slew"], "load_pf": point["cl"] * 1e12,
                             "table_fj": table * 1e15, "ngspice_fj": measured["energy"] * 1e15,
                             "ratio": ratio(table, measured["energy"])})
        return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m halo_rail.bench_energy",
                                     description="Internal energy of the Liberty tables against direct ngspice runs at unseen points.")
    parser.add_argument("--lib", required=True)
    parser.add_argument("--netlist", required=True, help="SPICE file holding the cells")
    parser.add_argument("--header", help="model and corner lines to include, as signoff writes them")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--out", default="build/bench/energy")
    parser.add_argument("--jobs", type=int, default=min(8, os.cpu_count() or 1))
    args = parser.parse_args(argv)
    try:
        bench = Bench(args.lib, args.header, args.netlist, args.cells, args.out, args.jobs, args.corner)
        rows = bench.run()
        top = worst(rows)
    except (BenchError, TableError, kit.KitError, arcs_step.ArcError, spice.SpiceError, characterise.CharacteriseError,
            OSError) as error:
        print(f"energy bench failed: {error}", file=sys.stderr)
        return 1
    Path(args.out).mkdir(parents=True, exist_ok=True)
    (Path(args.out) / "energy.json").write_text(json.dumps(rows, indent=1) + "\n")
    for row in sorted(rows, key=lambda row: -row["ratio"]):
        if row["ratio"] > 1:
            print(f"miss: {row['cell']} {row['edge']} when {row['when']} at {row['slew_ns']:.4g} ns, {row['load_pf']:.4g} pF: "
                  f"table {row['table_fj']:.4g} fJ, ngspice {row['ngspice_fj']:.4g} fJ, ratio {row['ratio']:.3f}")
    print(f"worst: {top['cell']} {top['edge']} at {top['slew_ns']:.4g} ns, {top['load_pf']:.4g} pF: "
          f"table {top['table_fj']:.4g} fJ, ngspice {top['ngspice_fj']:.4g} fJ")
    points, edge_count, rerun_cpu = bench.reruns
    print(f"points: {len(rows)} compared, ngspice CPU {bench.runner.cpu:.1f} s, of which {rerun_cpu:.1f} s reran "
          f"{points} points of {edge_count} edges for a longer tail or a finer output edge")
    print(f"energy_ratio = {top['ratio']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
