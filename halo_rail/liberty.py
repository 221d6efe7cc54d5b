import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

from halo_rail import arcs as arcs_step
from halo_rail import kit
from halo_rail.characterise import REFERENCE, output_rising

TEMPLATE_KINDS = ("lu_table_template", "power_lut_template")


class LibertyError(Exception):
    pass


def number(value):
    text = f"{value:.6g}"
    return "0" if text in ("-0", "0") else text


def index(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def table(name, template, rows, slews, loads=None, indent="        "):
    lines = [f"{indent}{name} ({template}) {{", f"{indent}  index_1 ({index(slews)});"]
    if loads is not None:
        lines.append(f"{indent}  index_2 ({index(loads)});")
        body = [index(row) for row in rows]
    else:
        body = [index(rows)]
    joined = f", \\\n{indent}    ".join(body)
    lines += [f"{indent}  values ({joined});", f"{indent}}}"]
    return lines


# HEADER

def header_lines(library, header, vdd, templates):
    conditions = header["operating_conditions"]
    load_unit = header["capacitive_load_unit"]
    lines = [f"library ({library}) {{",
             '  comment : "Written by halo_rail.liberty from halo-rail ngspice runs; do not edit";',
             "  delay_model : table_lookup;",
             f'  time_unit : "{header["time_unit"]}";',
             f'  voltage_unit : "{header["voltage_unit"]}";',
             f'  current_unit : "{header["current_unit"]}";',
             f'  leakage_power_unit : "{header["leakage_power_unit"]}";',
             f'  pulling_resistance_unit : "{header["pulling_resistance_unit"]}";',
             f"  capacitive_load_unit ({number(load_unit[0])},{load_unit[1]});"]
    lines += [f"  {key} : {number(header[key])};" for key in kit.THRESHOLDS]
    lines += [f"  {key} : {number(header[key])};" for key in kit.NOMINAL]
    lines += [f"  operating_conditions ({conditions['name']}) {{",
              f"    process : {number(conditions['process'])};",
              f"    temperature : {number(conditions['temperature'])};",
              f"    voltage : {number(conditions['voltage'])};",
              "  }",
              f"  default_operating_conditions : {conditions['name']};",
              f"  voltage_map (VDD, {number(vdd)});",
              "  voltage_map (VSS, 0);"]
    for text in templates:
        lines += text
    return lines


def templates_for(cell, slews, loads):
    delay = [f"  lu_table_template (delay_{cell}) {{", "    variable_1 : input_net_transition;",
             "    variable_2 : total_output_net_capacitance;", f"    index_1 ({index(slews)});",
             f"    index_2 ({index(loads)});", "  }"]
    energy = [f"  power_lut_template (energy_{cell}) {{", "    variable_1 : input_transition_time;",
              "    variable_2 : total_output_net_capacitance;", f"    index_1 ({index(slews)});",
              f"    index_2 ({index(loads)});", "  }"]
    hidden = [f"  power_lut_template (hidden_{cell}) {{", "    variable_1 : input_transition_time;",
              f"    index_1 ({index(slews)});", "  }"]
    return [delay, energy, hidden]


# CELL

def cell_lines(cell, info, described, record, header):
    time_unit = header["time_unit_si"]
    cap_unit = header["capacitive_load_unit_si"]
    energy_unit = cap_unit * header["voltage_unit_si"] ** 2
    power_unit = header["leakage_power_unit_si"]
    slews, loads = record["slews"], record["loads"]
    edges = record["edges"]
    inputs = described["inputs"]

    lines = [f"  cell ({cell}) {{", f"    area : {number(info['area'])};"]
    leakage = record["leakage"]
    if sorted(leakage) != sorted("".join(bits) for bits in described["truth"]):
        raise LibertyError(f"{cell}: leakage states do not cover every input vector")
    lines.append(f"    cell_leakage_power : {number(np.mean(list(leakage.values())) / power_unit)};")
    for key in sorted(leakage):
        when = "&".join(name if bit == "1" else "!" + name for name, bit in zip(inputs, key))
        lines += ["    leakage_power () {", f'      when : "{when}";', f"      value : {number(leakage[key] / power_unit)};",
                  "      related_pg_pin : VDD;", "    }"]
    lines += ["    pg_pin (VDD) {", "      voltage_name : VDD;", "      pg_type : primary_power;", "    }",
              "    pg_pin (VSS) {", "      voltage_name : VSS;", "      pg_type : primary_ground;", "    }"]

    def edge(state, rising):
        key = f"{state['key']}.{'rise' if rising else 'fall'}"
        if key not in edges:
            raise LibertyError(f"{cell}: no characterisation of {key}")
        return edges[key]

    if REFERENCE[0] not in slews or REFERENCE[1] not in loads:
        raise LibertyError(f"{cell}: the grid lacks the point {REFERENCE[0]} ns, {REFERENCE[1]} pF where pin capacitance is read")
    reference = (slews.index(REFERENCE[0]), loads.index(REFERENCE[1]))

    # INPUT PINS
    for pin in inputs:
        charges = {True: [], False: []}
        for state in described["arcs"]:
            if state["pin"] == pin:
                for rising in (True, False):
                    charges[rising].append(abs(edge(state, rising)["input_charge"][reference[0]][reference[1]]))
        if not charges[True] or not charges[False]:
            raise LibertyError(f"{cell}: pin {pin} has no arc to read its capacitance from")
        rise = max(charges[True]) / record["vdd"] / cap_unit
        fall = max(charges[False]) / record["vdd"] / cap_unit
        lines += [f"    pin ({pin}) {{", "      direction : input;", "      related_power_pin : VDD;",
                  "      related_ground_pin : VSS;", f"      capacitance : {number(max(rise, fall))};",
                  f"      rise_capacitance : {number(rise)};", f"      fall_capacitance : {number(fall)};"]
        for state in described["hidden"]:
            if state["pin"] != pin:
                continue
            lines += ["      internal_power () {", *when_lines(state, "        "), "        related_pg_pin : VDD;"]
            for name, rising in (("rise_power", True), ("fall_power", False)):
                values = [row[0] / energy_unit for row in edge(state, rising)["energy"]]
                lines += table(name, f"hidden_{cell}", values, slews)
            lines.append("      }")
        lines.append("    }")

    # OUTPUT PINS
    limit = header["default_max_transition"]
    for output in described["outputs"]:
        states = [state for state in described["arcs"] if state["output"] == output]
        lines += [f"    pin ({output}) {{", "      direction : output;", f'      function : "{described["functions"][output]}";',
                  "      related_power_pin : VDD;", "      related_ground_pin : VSS;",
                  f"      max_capacitance : {number(max_capacitance(states, edge, loads, limit, time_unit))};"]
        for pin in inputs:
            group = [state for state in states if state["pin"] == pin]
            if not group:
                continue
            senses = {state["sense"] for state in group}
            for state in group:
                lines += timing_group(cell, pin, state["sense"], [state], edge, slews, loads, time_unit, state)
            if len(group) > 1:
                sense = senses.pop() if len(senses) == 1 else "non"
                lines += timing_group(cell, pin, sense, group, edge, slews, loads, time_unit, None)
            for state in group:
                lines += ["      internal_power () {", f'        related_pin : "{pin}";', *when_lines(state, "        "),
                          "        related_pg_pin : VDD;"]
                for name, out_rising in (("rise_power", True), ("fall_power", False)):
                    rising = out_rising if state["sense"] == "positive" else not out_rising
                    values = np.array(edge(state, rising)["energy"]) / energy_unit
                    lines += table(name, f"energy_{cell}", values, slews, loads)
                lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def when_lines(state, indent, sdf=False):
    """A cell whose only input is the related pin has no side state to name."""
    if not state["when"]:
        return []
    lines = [f'{indent}when : "{state["when"]}";']
    return lines + [f'{indent}sdf_cond : "{state["sdf_cond"]}";'] if sdf else lines


def timing_group(cell, pin, sense, group, edge, slews, loads, time_unit, state):
    lines = ["      timing () {", f'        related_pin : "{pin}";', f"        timing_sense : {sense}_unate;",
             "        timing_type : combinational;"]
    if state is not None:
        lines += when_lines(state, "        ", sdf=True)
    for out_rising, delay_name, transition_name in ((True, "cell_rise", "rise_transition"), (False, "cell_fall", "fall_transition")):
        delays, transitions = [], []
        for member in group:
            rising = out_rising if member["sense"] == "positive" else not out_rising
            entry = edge(member, rising)
            delays.append(np.array(entry["delay"]))
            transitions.append(np.array(entry["transition"]))
        # The group without when holds, at each entry, the state with the largest delay.
        slowest = np.argmax(np.stack(delays), axis=0)
        delay = np.take_along_axis(np.stack(delays), slowest[None], axis=0)[0] / time_unit
        transition = np.take_along_axis(np.stack(transitions), slowest[None], axis=0)[0] / time_unit
        lines += table(delay_name, f"delay_{cell}", delay, slews, loads)
        lines += table(transition_name, f"delay_{cell}", transition, slews, loads)
    lines.append("      }")
    return lines


def max_capacitance(states, edge, loads, limit, time_unit):
    """Smallest load at which any arc's output transition reaches the limit, over every slew."""
    found = []
    for state in states:
        for rising in (True, False):
            for row in np.array(edge(state, rising)["transition"]) / time_unit:
                over = np.nonzero(row >= limit)[0]
                if over.size == 0:
                    continue
                j = over[0]
                if j == 0:
                    found.append(loads[0])
                else:
                    found.append(loads[j - 1] + (limit - row[j - 1]) * (loads[j] - loads[j - 1]) / (row[j] - row[j - 1]))
    if not found:
        raise LibertyError(f"no output transition reaches {limit} at the largest load {loads[-1]}")
    return min(found)


# FILES

def write_cell(corner, cell, prepared, described, record):
    header = prepared["header"]
    info = prepared["cells"][cell]
    lines = header_lines(f"halo_rail_{corner}_{cell}", header, record["vdd"],
                         templates_for(cell, record["slews"], record["loads"]))
    lines += cell_lines(cell, info, described, record, header)
    lines.append("}")
    return "\n".join(lines) + "\n"


def top_groups(text):
    """The library's attributes and its top-level groups, as text, from a file we wrote."""
    if not re.match(r"\s*library\s*\([^)]*\)\s*\{", text):
        raise LibertyError("the file does not open with a library group")
    start = text.index("{") + 1
    depth, position, attributes, groups = 0, start, [], []
    head = re.compile(r"\s*(\w+)\s*\(([^)]*)\)\s*\{")
    while position < len(text):
        match = head.match(text, position)
        if match:
            depth, end = 1, match.end()
            while depth:
                if end >= len(text):
                    raise LibertyError(f"group {match[1]} ({match[2]}) is not closed")
                depth += {"{": 1, "}": -1}.get(text[end], 0)
                end += 1
            groups.append((match[1], match[2].strip(), text[position:end].strip("\n")))
            position = end
            continue
        line_end = text.find("\n", position)
        line_end = len(text) if line_end < 0 else line_end
        line = text[position:line_end].strip()
        if line == "}":
            return attributes, groups
        if line:
            attributes.append(line)
        position = line_end + 1
    raise LibertyError("library group is not closed")


def merge(texts, library):
    """One library from per-cell files: their headers must agree, and each template is kept once."""
    if not texts:
        raise LibertyError("nothing to merge")
    attributes, templates, cells, singles = None, {}, {}, {}
    for text in texts:
        these, groups = top_groups(text)
        these = [line for line in these if not line.startswith("comment")]
        if attributes is None:
            attributes = these
        elif these != attributes:
            raise LibertyError("per-cell headers differ: " + "; ".join(sorted(set(these) ^ set(attributes)))[:300])
        for kind, name, body in groups:
            if kind in TEMPLATE_KINDS:
                if templates.setdefault(name, body) != body:
                    raise LibertyError(f"template {name} differs between files")
            elif kind == "cell":
                if name in cells:
                    raise LibertyError(f"cell {name} appears twice")
                cells[name] = body
            else:
                if singles.setdefault((kind, name), body) != body:
                    raise LibertyError(f"{kind} ({name}) differs between files")
    lines = [f"library ({library}) {{", '  comment : "Merged by halo_rail.liberty from per-cell files; do not edit";']
    # default_operating_conditions must follow the group it names, or OpenSTA can't find it.
    late = [line for line in attributes if line.startswith("default_operating_conditions")]
    lines += [f"  {line}" for line in attributes if line not in late]
    lines += [body for body in singles.values()]
    lines += [f"  {line}" for line in late]
    lines += [body for body in templates.values()]
    lines += [cells[name] for name in cells]
    lines.append("}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m halo_rail.liberty", description="Write and merge Liberty files.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cells", nargs="+")
    parser.add_argument("--kit", default="build/kit")
    parser.add_argument("--arcs", default="build/arcs")
    parser.add_argument("--char", default="build/char")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--merge", nargs="+", metavar="LIB", help="merge these per-cell files into --output")
    parser.add_argument("--output")
    args = parser.parse_args(argv)
    try:
        if args.merge:
            if not args.output:
                raise LibertyError("--merge needs --output")
            texts = [Path(path).read_text() for path in args.merge]
            Path(args.output).write_text(merge(texts, f"halo_rail_{args.corner}"))
            print(f"liberty: merged {len(texts)} files into {args.output}")
            return 0
        if not args.cells:
            raise LibertyError("--cells is required")
        prepared = kit.load(args.kit, args.corner)
        folder = Path(args.out) / args.corner
        folder.mkdir(parents=True, exist_ok=True)
        for cell in args.cells:
            path = Path(args.char) / args.corner / f"{cell}.json"
            if not path.exists():
                raise LibertyError(f"{path} is missing: characterise {cell} first")
            record = json.loads(path.read_text())
            text = write_cell(args.corner, cell, prepared, arcs_step.load(args.arcs, cell), record)
            (folder / f"{cell}.lib").write_text(text)
            print(f"liberty: wrote {folder / (cell + '.lib')}")
    except (LibertyError, kit.KitError, arcs_step.ArcError, OSError) as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
