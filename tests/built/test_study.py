import json
import os
import re
import shutil
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from halo_rail import kit
from halo_rail import map as mapping
from halo_rail import time as timing
from halo_rail.table import bilinear, linear, read_tables

BUILD = Path(os.environ.get("HALO_RAIL_BUILD", Path(__file__).resolve().parents[2] / "build"))
CASES = Path(__file__).resolve().parents[1] / "cases"
CORNERS = ["tt", "ss", "ff"]
PERIOD = 2e-9        # s, the virtual clock of the design's SDC
TRANSITION = 0.0437  # ns, its input transition
PORT_LOAD = 0.0123   # pF, its port load


def paths(corner):
    path = BUILD / "time" / corner / "paths.json"
    assert path.exists(), f"{path} is missing: run make study first"
    return json.loads(path.read_text())


# PATH DELAY, SECOND SOURCE

@pytest.mark.parametrize("corner", CORNERS)
def test_report_dcalc_stages_add_up_to_the_held_arrival(corner):
    for path in paths(corner):
        for edge, held in path["edges"].items():
            total = sum(stage["dcalc"][edge] for stage in path["stages"])
            print(f"{corner} {path['name']} {edge}: report_dcalc stages {total * 1e3:.3f} ps, arrival "
                  f"{held['arrival'] * 1e3:.3f} ps")
            assert abs(total - held["arrival"]) <= 1e-3


# THE TEN PATHS

# The time step takes any design's paths as they come, and designs/csp.v is drawn so that each study cell lies on
# one of its ten worst paths at every corner.

@pytest.mark.parametrize("corner", CORNERS)
def test_paths_of_the_design_hold_every_study_cell(corner):
    found = paths(corner)
    assert len(found) == 10 and len({path["end"] for path in found}) == 10
    cells = {stage["cell"] for path in found for stage in path["stages"]}
    assert set(timing.STUDY) <= cells, f"at {corner} no path runs through {set(timing.STUDY) - cells}"


def test_paths_at_tt_hold_the_senses_the_study_needs():
    found = paths("tt")
    stages = [stage for path in found for stage in path["stages"]]
    xor = {stage["sense"] for stage in stages if stage["cell"] == "sg13g2_xor2_1"}
    assert xor == {"positive", "negative"}
    assert any(stage["cell"] == "sg13g2_mux2_1" and stage["input"] == "S" for stage in stages)
    assert any(stage["cell"] == "sg13g2_a21oi_2" and stage["input"] == "B1" for stage in stages)


def test_buf_8_drives_sixteen_gate_inputs():
    netlist = (BUILD / "map" / "tt" / "csp.v").read_text()
    assert mapping.instances(netlist)["u_sel"] == "sg13g2_buf_8"
    net = re.search(r"sg13g2_buf_8 u_sel \(.*?\.X\((\S+?)\)", netlist, re.S).group(1)
    assert len(re.findall(rf"\.\w+\({re.escape(net)}\)", netlist)) - 1 >= 16


# SDF

def test_sdf_iopath_of_buf_8_against_report_dcalc():
    sdf = (BUILD / "time" / "tt" / "csp.sdf").read_text()
    cell = re.search(r'\(CELLTYPE "sg13g2_buf_8"\)\s*\(INSTANCE u_sel\)(.*?)(?:\(CELL\b|\Z)', sdf, re.S).group(1)
    iopath = re.search(r"\(IOPATH A X \(([^)]*)\) \(([^)]*)\)\)", cell)
    rise, fall = (float(value.split(":")[0]) for value in iopath.groups())
    stage = paths("tt")[0]["stages"][0]
    assert stage["instance"] == "u_sel" and stage["sense"] == "positive"
    print(f"u_sel A to X: SDF {rise:.6f} and {fall:.6f} ns, report_dcalc {stage['dcalc']['rise']:.6f} and "
          f"{stage['dcalc']['fall']:.6f} ns")
    assert rise == pytest.approx(stage["dcalc"]["rise"], abs=2e-6)
    assert fall == pytest.approx(stage["dcalc"]["fall"], abs=2e-6)
    assert abs(rise - fall) > 1e-3       # a swapped edge would show


# POWER OF A SMALL DESIGN
# sg13g2_inv_1 drives a port and the A pin of sg13g2_nand2_1, whose B the deck holds low. The held session
# lets the path from a to y switch once each way in a period of 2 ns.

@pytest.fixture(scope="module")
def small(tmp_path_factory):
    folder = tmp_path_factory.mktemp("p4")
    lib = (BUILD / "lib" / "tt" / "halo_rail_tt.lib").resolve()
    timing.write_ports(folder / "ports.spice", kit.CELLS)
    (folder / "models.spice").write_text("* models\n")
    settings = {"lib": lib, "netlist": CASES.resolve() / "p4.v", "sdc": CASES.resolve() / "p4.sdc", "top": "p4", "held": [], "start": "a",
                "end": "y", "through": ["u1/A", "u1/Y"], "switching": ["u1/Y"],
                "instances": ["u1"], "spice": folder / "p4", "ports": folder / "ports.spice",
                "models": folder / "models.spice"}
    printed = timing.run_sta("held.tcl", settings, folder, "p4")
    rows = timing.power_rows(timing.sections(printed, "power")[()])
    text = lib.read_text()
    library = parse_liberty(text)
    return rows, printed, text, library


def pin_capacitance(library, cell, pin):
    (found,) = [group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == cell]
    (group,) = [group for group in found.get_groups("pin") if str(group.args[0]).strip('"') == pin]
    return float(group["capacitance"])


def test_inverter_power_against_its_liberty_entries(small):
    rows, _, text, library = small
    load = PORT_LOAD + pin_capacitance(library, "sg13g2_nand2_1", "A")
    energy = read_tables(text, "sg13g2_inv_1")[0][("A", "")]
    joules = sum(bilinear(*energy[kind], TRANSITION, load) for kind in ("rise_power", "fall_power")) * 1e-12
    internal = joules / PERIOD
    switching = load * 1e-12 * 1.2 ** 2 / PERIOD
    print(f"sg13g2_inv_1: internal {rows['u1']['internal'] * 1e6:.4f} uW against {internal * 1e6:.4f} uW, "
          f"switching {rows['u1']['switching'] * 1e6:.4f} uW against {switching * 1e6:.4f} uW")
    assert rows["u1"]["internal"] == pytest.approx(internal, rel=0.01)
    assert rows["u1"]["switching"] == pytest.approx(switching, rel=0.01)


def test_nand2_with_b_held_low_draws_its_hidden_energy_and_no_switching(small):
    rows, printed, text, library = small
    assert "halo still u2/B 0" in printed
    load = PORT_LOAD + pin_capacitance(library, "sg13g2_nand2_1", "A")
    transitions = read_tables(text, "sg13g2_inv_1")[2][("A", "")]
    hidden = read_tables(text, "sg13g2_nand2_1")[1][("A", "!B")]
    joules = 0.0
    for power, transition in (("rise_power", "rise_transition"), ("fall_power", "fall_transition")):
        slew = bilinear(*transitions[transition], TRANSITION, load)
        slews, _, values = hidden[power]
        joules += linear(slews, values, slew) * 1e-12
    print(f"sg13g2_nand2_1 with B low: internal {rows['u2']['internal'] * 1e9:.4f} nW against the hidden energy "
          f"{joules / PERIOD * 1e9:.4f} nW, switching {rows['u2']['switching']:.3g} W")
    assert rows["u2"]["internal"] == pytest.approx(joules / PERIOD, rel=0.01)
    assert rows["u2"]["switching"] == 0.0


# FAILED INPUTS

def timer_inputs(tmp_path):
    shutil.copytree(BUILD / "lib" / "tt", tmp_path / "lib" / "tt")
    shutil.copy(BUILD / "map" / "tt" / "csp.v", tmp_path / "csp.v")
    shutil.copy(Path(__file__).resolve().parents[2] / "designs" / "csp.sdc", tmp_path / "csp.sdc")
    return tmp_path / "lib", tmp_path / "csp.v", tmp_path / "csp.sdc"


def test_time_without_its_liberty_fails(tmp_path):
    lib, netlist, sdc = timer_inputs(tmp_path)
    (lib / "tt" / "halo_rail_tt.lib").unlink()
    with pytest.raises(timing.TimeError, match=r"halo_rail_tt\.lib is missing"):
        timing.Timer("tt", lib, BUILD / "arcs", netlist, sdc, "csp", tmp_path / "time")


def test_time_of_a_garbled_netlist_fails(tmp_path):
    lib, netlist, sdc = timer_inputs(tmp_path)
    netlist.write_text(netlist.read_text().replace(");", ")", 3))
    with pytest.raises(timing.TimeError, match="sta"):
        timing.Timer("tt", lib, BUILD / "arcs", netlist, sdc, "csp", tmp_path / "time").run()


def test_time_with_an_sdc_that_names_a_missing_port_fails(tmp_path):
    lib, netlist, sdc = timer_inputs(tmp_path)
    sdc.write_text(sdc.read_text() + "set_load 0.02 [get_ports nokit]\n")
    with pytest.raises(timing.TimeError, match="nokit"):
        timing.Timer("tt", lib, BUILD / "arcs", netlist, sdc, "csp", tmp_path / "time").run()


def test_map_of_a_design_with_an_unknown_cell_fails(tmp_path):
    design = tmp_path / "nokit.v"
    design.write_text("// One cell that no library holds.\nmodule csp (input a, output y);\n"
                      "  sg13g2_nokit_1 u (.A(a), .Y(y));\nendmodule\n")
    with pytest.raises(mapping.MapError):
        mapping.map_corner(design, "csp", BUILD / "lib", "tt", kit.CELLS, tmp_path / "map")
