import os
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

BUILD = Path(os.environ.get("HALO_RAIL_BUILD", Path(__file__).resolve().parents[2] / "build"))
CORNER = "tt"


@pytest.fixture(scope="module")
def library():
    path = BUILD / "lib" / CORNER / f"halo_rail_{CORNER}.lib"
    assert path.exists(), f"{path} is missing: run make lib first"
    return parse_liberty(path.read_text())


def floats(text):
    return [float(word) for word in str(text).strip('"').replace("\\", " ").replace(",", " ").split()]


def table(group, kind):
    (lut,) = group.get_groups(kind)
    return floats(lut["index_1"][0]), floats(lut["index_2"][0]), np.array([floats(row) for row in lut["values"]])


def cell(library, name):
    (found,) = [group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == name]
    return found


def output_pin(library, name, pin):
    (found,) = [group for group in cell(library, name).get_groups("pin") if str(group.args[0]).strip('"') == pin]
    return found


# MAX CAPACITANCE

def test_buf_8_max_capacitance_is_where_its_table_reaches_the_limit(library):
    limit = float(library["default_max_transition"])
    pin = output_pin(library, "sg13g2_buf_8", "X")
    max_capacitance = float(pin["max_capacitance"])
    reached = []
    for group in pin.get_groups("timing"):
        for kind in ("rise_transition", "fall_transition"):
            _, loads, values = table(group, kind)
            assert loads[0] < max_capacitance < loads[-1]
            reached += [float(np.interp(max_capacitance, loads, row)) for row in values]
    assert max(reached) == pytest.approx(limit, rel=1e-6)


def test_buf_8_load_axis_reaches_past_the_limit(library):
    limit = float(library["default_max_transition"])
    pin = output_pin(library, "sg13g2_buf_8", "X")
    (group,) = pin.get_groups("timing")
    _, loads, values = table(group, "rise_transition")
    assert loads[-1] > 4.8 and values[0][-1] > limit


# FASTEST STAGE AT FF

def test_inv_1_into_one_inv_1_input_lies_inside_the_ff_slew_axis():
    path = BUILD / "lib" / "ff" / "halo_rail_ff.lib"
    assert path.exists(), f"{path} is missing: run make lib first"
    ff = parse_liberty(path.read_text())
    (pin_a,) = [group for group in cell(ff, "sg13g2_inv_1").get_groups("pin") if str(group.args[0]).strip('"') == "A"]
    load = float(pin_a["capacitance"])
    (group,) = output_pin(ff, "sg13g2_inv_1", "Y").get_groups("timing")
    for kind in ("rise_transition", "fall_transition"):
        slews, loads, values = table(group, kind)

        # The least output transition over every input slew of the axis, at that load
        at_load = [float(np.interp(load, loads, row)) for row in values]
        fastest = min(at_load)
        print(f"sg13g2_inv_1 at ff into one input ({load * 1e3:.2f} fF): {kind} at least {fastest * 1e3:.1f} ps, "
              f"at the {slews[at_load.index(fastest)] * 1e3:g} ps input")
        assert slews[0] < fastest < slews[-1]


# PIN CHARGE IN HELD STATES

def test_liberty_pin_capacitance_is_the_largest_pin_charge_of_the_arc_states(library):
    from halo_rail import characterise, compress, kit

    for name in kit.CELLS:
        written = compress.load(BUILD / "pwl" / CORNER / f"{name}.json")
        for group in cell(library, name).get_groups("pin"):
            if str(group["direction"]).strip('"') != "input":
                continue
            pin = str(group.args[0]).strip('"')
            charges = {key: compress.pin_charge(written, key, *characterise.REFERENCE) / written["vdd"]
                       for key, edge in written["edges"].items() if edge["state"]["pin"] == pin}
            largest = max(abs(value) for key, value in charges.items() if written["edges"][key]["kind"] == "arcs")
            assert float(group["capacitance"]) * 1e-12 == pytest.approx(largest, rel=1e-3), f"{name} {pin}"
            least = min(charges.items(), key=lambda item: abs(item[1]))
            print(f"{name} {pin}: {float(group['capacitance']) * 1e3:.3f} fF in Liberty, {abs(least[1]) * 1e15:.3f} fF "
                  f"over the swing in {least[0]}, the least of {len(charges)} edges")
