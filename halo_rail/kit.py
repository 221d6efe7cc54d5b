import argparse
import json
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

CELLS = ["sg13g2_nand3_1", "sg13g2_a21oi_2", "sg13g2_xor2_1", "sg13g2_mux2_1",
         "sg13g2_nor4_2", "sg13g2_buf_8", "sg13g2_inv_1", "sg13g2_nand2_1"]
SUPPLIES = ("VDD", "VSS")


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    section: str        # cornerMOSlv.lib section
    vdd: float
    temp: float
    liberty: str        # shipped library whose header we follow


CORNERS = {
    "tt": Corner("tt", "mos_tt", 1.20, 25, "sg13g2_stdcell_typ_1p20V_25C"),
    "ss": Corner("ss", "mos_ss", 1.08, 125, "sg13g2_stdcell_slow_1p08V_125C"),
    "ff": Corner("ff", "mos_ff", 1.32, -40, "sg13g2_stdcell_fast_1p32V_m40C"),
}


def corner(name):
    try:
        return CORNERS[name]
    except KeyError:
        raise KitError(f"unknown corner {name!r}; known: {' '.join(CORNERS)}") from None


def kit_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def stdcell_path(*parts):
    path = kit_root().joinpath("libs.ref", "sg13g2_stdcell", *parts)
    if not path.exists():
        raise KitError(f"kit file {path} is missing")
    return path


# SPICE NUMBERS

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise KitError(f"not a SPICE number: {text!r}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


# NETLIST

@dataclass
class Device:
    name: str
    kind: str           # nmos or pmos
    drain: str
    gate: str
    source: str
    bulk: str
    w: float            # metres, all fingers
    l: float
    m: int


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    text: str = ""

    @property
    def inputs(self):
        channel = {node for device in self.devices for node in (device.drain, device.source)}
        return [port for port in self.ports if port not in SUPPLIES and port not in channel]

    @property
    def outputs(self):
        channel = {node for device in self.devices for node in (device.drain, device.source)}
        return [port for port in self.ports if port not in SUPPLIES and port in channel]


def parse_subckt(text, name):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            start = index
            break
    if start is None:
        raise KitError(f"no .subckt {name} in the netlist")
    ports = lines[start].split()[2:]
    if not ports or not set(SUPPLIES) <= set(ports):
        raise KitError(f"{name}: .subckt line has no VDD and VSS ports: {lines[start]!r}")
    cell = Subckt(name, ports)
    body = [lines[start]]
    for line in lines[start + 1:]:
        body.append(line)
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".ends":
            break
        cell.devices.append(_device(name, words))
    else:
        raise KitError(f"{name}: no .ends")
    if not cell.devices:
        raise KitError(f"{name}: no transistors")
    if not cell.outputs or not cell.inputs:
        raise KitError(f"{name}: can't tell inputs from outputs among {cell.ports}")
    cell.text = "\n".join(body) + "\n"
    return cell


def _device(cell, words):
    if not words[0].upper().startswith("X") or len(words) < 6:
        raise KitError(f"{cell}: not a transistor line: {' '.join(words)!r}")
    model = words[5].lower()
    kind = "nmos" if "nmos" in model else "pmos" if "pmos" in model else None
    if kind is None:
        raise KitError(f"{cell}: {words[0]} has model {words[5]}, neither nmos nor pmos")
    params = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals:
            raise KitError(f"{cell}: {words[0]}: garbled parameter {word!r}")
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise KitError(f"{cell}: {words[0]} has no {key}")
    width, length = spice_number(params["w"]), spice_number(params["l"])
    multiplier = int(spice_number(params.get("m", "1")))
    if width <= 0 or length <= 0 or multiplier < 1:
        raise KitError(f"{cell}: {words[0]} has w={params['w']} l={params['l']} m={multiplier}")
    return Device(words[0], kind, *words[1:5], width, length, multiplier)


def alpha(cell):
    """PMOS share of the total gate width; w already holds every finger."""
    pmos = sum(device.w * device.m for device in cell.devices if device.kind == "pmos")
    nmos = sum(device.w * device.m for device in cell.devices if device.kind == "nmos")
    if pmos <= 0 or nmos <= 0:
        raise KitError(f"{cell.name}: needs both PMOS and NMOS for alpha")
    return pmos / (pmos + nmos)


def read_netlists(names, path=None):
    text = Path(path or stdcell_path("spice", "sg13g2_stdcell.spice")).read_text()
    return {name: parse_subckt(text, name) for name in names}


# LEF

def lef_area(text, name):
    match = re.search(rf"(?ms)^MACRO {re.escape(name)}\s*$(.*?)^END {re.escape(name)}\s*$", text)
    if not match:
        raise KitError(f"no MACRO {name} in the LEF")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", match[1], re.M)
    if not size:
        raise KitError(f"MACRO {name} has no SIZE")
    return round(float(size[1]) * float(size[2]), 6)


# LIBERTY HEADER

UNITS = {"time_unit": "s", "voltage_unit": "V", "current_unit": "A", "leakage_power_unit": "W",
         "pulling_resistance_unit": "ohm"}
THRESHOLDS = ["input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
              "slew_derate_from_library"]
NOMINAL = ["nom_process", "nom_temperature", "nom_voltage", "default_max_transition"]
PREFIX = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "k": 1e3}


def unit_scale(text, base):
    match = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*([munpfk]?)" + re.escape(base) + r"\s*", text, re.I if base == "ohm" else 0)
    if not match:
        raise KitError(f"can't read the unit {text!r} (expected a multiple of {base})")
    return float(match[1]) * PREFIX[match[2]]


def header_text(text):
    match = re.search(r"(?m)^\s*cell\s*\(", text)
    if not match:
        raise KitError("the Liberty file has no cell group, so its header has no end")
    return text[:match.start()] + "}\n"


def read_header(text, vdd=None, temp=None):
    """Units, thresholds and operating conditions of a Liberty header; no cell is read."""
    head = header_text(text)
    try:
        library = parse_liberty(head)
    except Exception as error:
        raise KitError(f"can't parse the Liberty header: {error}") from None

    def attribute(key):
        value = library[key]
        if value is None:
            raise KitError(f"the Liberty header has no {key}")
        return value

    def number(key, value):
        try:
            return float(value)
        except (TypeError, ValueError):
            raise KitError(f"the Liberty header's {key} is not a number: {value!r}") from None

    header = {"library": str(library.args[0]).strip('"')}
    for key, base in UNITS.items():
        text_value = str(attribute(key)).strip('"')
        header[key] = text_value
        header[key + "_si"] = unit_scale(text_value, base)
    load = attribute("capacitive_load_unit")
    if not isinstance(load, list) or len(load) != 2 or str(load[1]).lower() not in ("pf", "ff"):
        raise KitError(f"can't read capacitive_load_unit {load!r}")
    scale = number("capacitive_load_unit", load[0])
    header["capacitive_load_unit"] = [scale, str(load[1]).lower()]
    header["capacitive_load_unit_si"] = scale * (1e-12 if str(load[1]).lower() == "pf" else 1e-15)
    for key in THRESHOLDS + NOMINAL:
        header[key] = number(key, attribute(key))
    conditions = library.get_groups("operating_conditions")
    if len(conditions) != 1:
        raise KitError(f"the Liberty header has {len(conditions)} operating_conditions groups, expected one")
    header["operating_conditions"] = {"name": str(conditions[0].args[0]).strip('"')}
    for key in ("process", "temperature", "voltage"):
        value = conditions[0][key]
        if value is None:
            raise KitError(f"operating_conditions has no {key}")
        header["operating_conditions"][key] = number(f"operating_conditions {key}", value)
    if vdd is not None and not math.isclose(header["nom_voltage"], vdd, abs_tol=1e-6):
        raise KitError(f"nom_voltage {header['nom_voltage']} is not the corner's {vdd} V")
    if temp is not None and not math.isclose(header["nom_temperature"], temp, abs_tol=1e-6):
        raise KitError(f"nom_temperature {header['nom_temperature']} is not the corner's {temp} C")
    return header


# STEP

def prepare(corner_name, names, out):
    this = corner(corner_name)
    liberty = stdcell_path("lib", this.liberty + ".lib")
    header = read_header(liberty.read_text(), this.vdd, this.temp)
    lef = stdcell_path("lef", "sg13g2_stdcell.lef").read_text()
    netlists = read_netlists(names)
    out = Path(out)
    (out / "netlists").mkdir(parents=True, exist_ok=True)
    cells = {}
    for name, cell in netlists.items():
        path = (out / "netlists" / f"{name}.spice").resolve()
        path.write_text(cell.text)
        cells[name] = {"ports": cell.ports, "inputs": cell.inputs, "outputs": cell.outputs,
                       "area": lef_area(lef, name), "alpha": alpha(cell), "netlist": str(path)}
    result = {"corner": this.__dict__, "header": header, "cells": cells}
    (out / f"{corner_name}.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def load(out, corner_name):
    path = Path(out) / f"{corner_name}.json"
    if not path.exists():
        raise KitError(f"{path} is missing: run python -m halo_rail.kit first")
    return json.loads(path.read_text())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m halo_rail.kit", description="Read the kit for one corner.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cells", nargs="+", default=CELLS)
    parser.add_argument("--out", default="build/kit")
    args = parser.parse_args(argv)
    try:
        result = prepare(args.corner, args.cells, args.out)
    except KitError as error:
        print(f"kit: {error}", file=sys.stderr)
        return 1
    for name, cell in result["cells"].items():
        print(f"{name:16s} area {cell['area']:8.3f} um2  alpha {cell['alpha']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
