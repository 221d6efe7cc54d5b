import contextlib
import io
import json
import os
import re
from pathlib import Path

import pytest

from halo_rail import map as mapping
from halo_rail import kit, rerun, rewrite
from halo_rail import time as timing

BUILD = Path(os.environ.get("HALO_RAIL_BUILD", Path(__file__).resolve().parents[2] / "build"))
CASES = Path(__file__).resolve().parents[1] / "cases"
TOP = "cmp8"
START = "inv"        # the port that drives one XOR of every bit


# MAP, TIME AND RERUN AT TT
# tests/cases/cmp8.v holds two levels of modules above its gates, four outputs and a start port that drives an
# XOR in every bit. It runs as a user's design would, into folders of its own, and is not a signoff bench.

def run_study(folder, design, top, sdc=CASES / "cmp8.sdc"):
    """Map, time and rerun a design at tt into a folder of its own, and return its paths and records."""
    common = ["--corners", "tt", "--lib", str(BUILD / "lib")]
    assert mapping.main(["--design", str(design), "--top", top, *common, "--out", str(folder / "map")]) == 0
    assert timing.main([*common, "--arcs", str(BUILD / "arcs"), "--netlist", str(folder / "map" / "tt" / f"{top}.v"),
                        "--sdc", str(sdc), "--top", top, "--out", str(folder / "time")]) == 0
    assert rerun.main(["--corners", "tt", "--time", str(folder / "time"), "--lib", str(BUILD / "lib"),
                       "--pwl", str(BUILD / "pwl"), "--arcs", str(BUILD / "arcs"), "--cache", str(BUILD / "cache" / "paths"),
                       "--out", str(folder / "rerun"), "--jobs", str(os.cpu_count() or 1)]) == 0
    return (json.loads((folder / "time" / "tt" / "paths.json").read_text()),
            json.loads((folder / "rerun" / "tt" / "ideal.json").read_text()))


def decks_of(folder):
    """The rewritten decks of a study's time folder, without running them."""
    return rerun.Study(folder / "time" / "tt" / "paths.json", BUILD / "lib" / "tt" / "halo_rail_tt.lib",
                       kit.stdcell_path("spice", "sg13g2_stdcell.spice"), "* models")


@pytest.fixture(scope="module")
def study(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cmp8")
    return (folder, *run_study(folder, CASES / "cmp8.v", TOP))


def test_the_case_has_a_hierarchy_few_outputs_and_a_wide_start_port():
    text = (CASES / "cmp8.v").read_text()
    modules = re.findall(r"^module (\w+)", text, re.M)
    assert len(modules) == 3
    assert re.search(r"^\s*nibble \w+ \(", text, re.M) and re.search(r"^\s*bit_cell \w+ \(", text, re.M)
    top = text[text.index(f"module {TOP}"):]
    assert len(re.findall(r"^\s*output\b", top, re.M)) <= 7


def test_the_flattened_netlist_keeps_the_named_cells_of_the_inner_modules(study):
    folder, _, _ = study
    found = mapping.instances((folder / "map" / "tt" / f"{TOP}.v").read_text())
    assert found["\\low.u_eq"] == "sg13g2_nor4_2" and found["\\high.u_ne"] == "sg13g2_inv_1"
    assert not {"nibble", "bit_cell"} & set(found.values())


def test_the_start_port_drives_three_cells_or_more(study):
    folder, _, _ = study
    netlist = (folder / "map" / "tt" / f"{TOP}.v").read_text()
    assert len(re.findall(rf"\.\w+\({START}\)", netlist)) >= 3


def test_four_endpoints_give_ten_paths(study):
    _, paths, _ = study
    assert len(paths) == 10
    assert len({path["end"] for path in paths}) == 4
    assert len({tuple([path["start"]] + [stage["instance"] for stage in path["stages"]] + [path["end"]])
                for path in paths}) == 10
    firsts = [path for path in paths if path["endpoint_rank"] == 0]
    assert len(firsts) == 4 and paths[:4] == firsts
    slacks = [path["slack"] for path in paths]
    assert slacks[:4] == sorted(slacks[:4]) and slacks[4:] == sorted(slacks[4:])


def test_load_cells_of_the_start_net_that_the_deck_lacks_are_added(study):
    folder, paths, _ = study
    study_decks = decks_of(folder)
    checked = 0
    for path in paths:
        if path["start"] != START:
            continue
        written = rewrite.parse((folder / "time" / "tt" / path["edges"]["rise"]["deck"]).read_text())
        present = {instance.name for instance in written.instances}
        start_pin = f"{path['stages'][0]['instance']}/{path['stages'][0]['input']}"
        on_start = {pin.rsplit("/", 1)[0] for pin, joined in path["load_pins"].items() if joined == start_pin}
        assert len(on_start) >= 2, path["name"]
        assert not on_start & present, f"{path['name']}: write_path_spice now writes the start net's load cells"
        circuit = study_decks.circuits[path["name"]]
        start_net = circuit.start
        for name in on_start:
            assert start_net in circuit.inputs[name].values(), f"{path['name']}: {name}"
        checked += 1
    assert checked >= 2


def test_path_delays_against_ngspice_within_ten_percent(study):
    _, _, records = study
    for record in records:
        for edge, entry in record["edges"].items():
            print(f"{TOP} tt {record['name']} {record['start']} to {record['end']} start {edge}: OpenSTA "
                  f"{entry['sta_ps']:.1f} ps, ngspice {entry['ngspice_ps']:.1f} ps, ratio {entry['ratio']:.3f}")
    worst = rerun.worst([entry for record in records for entry in record["edges"].values()])
    assert worst["ratio"] <= 1.0


def test_the_package_runs_at_tt_and_a_rerun_without_it_leaves_no_stale_file(study, capsys):
    folder, paths, _ = study
    package = folder / "rerun" / "tt" / "package.json"
    assert len(json.loads(package.read_text())) == len(paths)
    assert rerun.main(["--corners", "tt", "--package-corners", "--time", str(folder / "time"), "--lib", str(BUILD / "lib"),
                       "--pwl", str(BUILD / "pwl"), "--arcs", str(BUILD / "arcs"), "--cache", str(BUILD / "cache" / "paths"),
                       "--out", str(folder / "rerun"), "--jobs", str(os.cpu_count() or 1)]) == 0
    assert "behind 2 nH" not in capsys.readouterr().out
    assert not package.exists() and (folder / "rerun" / "tt" / "ideal.json").exists()


# FEWER THAN TEN DISTINCT PATHS
# tests/cases/p4.v has three: a to y, a to z and b to z.

def test_a_design_with_three_paths_gives_three(tmp_path, capsys):
    code = timing.main(["--corners", "tt", "--lib", str(BUILD / "lib"), "--arcs", str(BUILD / "arcs"),
                        "--netlist", str(CASES / "p4.v"), "--sdc", str(CASES / "p4.sdc"), "--top", "p4",
                        "--out", str(tmp_path)])
    out = capsys.readouterr().out
    assert code == 0
    assert "the design has 3 distinct paths, fewer than 10" in out
    assert "paths from each endpoint: z 2, y 1" in out or "paths from each endpoint: y 1, z 2" in out
    paths = json.loads((tmp_path / "tt" / "paths.json").read_text())
    assert sorted((path["start"], path["end"]) for path in paths) == [("a", "y"), ("a", "z"), ("b", "z")]


# REFUSALS
# Each names the design, the step and what to do, on one line.

def time_of(tmp_path, sdc_text, capsys):
    sdc = tmp_path / "nokit.sdc"
    sdc.write_text(sdc_text)
    code = timing.main(["--corners", "tt", "--lib", str(BUILD / "lib"), "--arcs", str(BUILD / "arcs"),
                        "--netlist", str(CASES / "p4.v"), "--sdc", str(sdc), "--top", "p4", "--out", str(tmp_path)])
    return code, capsys.readouterr().err.strip().splitlines()


def test_an_sdc_that_constrains_no_path_is_refused(tmp_path, capsys):
    code, lines = time_of(tmp_path, "create_clock -name vclk -period 2.0\n", capsys)
    assert code == 1 and len(lines) == 1
    assert lines[0].startswith("time: design p4: OpenSTA found no timed path to any output; give the inputs")


def test_an_unreadable_sdc_is_refused(tmp_path, capsys):
    code, lines = time_of(tmp_path, "create_clock -name vclk -period 2.0\nset_input_delay 0.3 -clock vclk [all_inputs\n",
                          capsys)
    assert code == 1 and len(lines) == 1
    assert re.match(r"time: design p4: OpenSTA can't read the SDC nokit\.sdc: .*; correct that line of the SDC$", lines[0])


def map_of(tmp_path, capsys, top, text):
    """The lines that a refused map step printed, after it failed."""
    design = tmp_path / f"{top}.v"
    design.write_text(text)
    code = mapping.main(["--design", str(design), "--top", top, "--corners", "tt", "--lib", str(BUILD / "lib"),
                         "--out", str(tmp_path / "map")])
    lines = capsys.readouterr().err.strip().splitlines()
    assert code == 1 and len(lines) == 1
    return design, lines


def test_a_cell_that_the_library_lacks_is_refused(tmp_path, capsys):
    design, lines = map_of(tmp_path, capsys, "nokit", "// One cell that no library holds.\nmodule nokit (input a, "
                           "output y);\n  sg13g2_nokit_1 u (.A(a), .Y(y));\nendmodule\n")
    assert lines[0].startswith(f"map: design nokit ({design}): Yosys stops on a cell that neither the design nor the "
                               f"library holds")
    assert "sg13g2_nokit_1" in lines[0] and lines[0].endswith("or describe that logic for Yosys to map")


# RECONVERGENT FANOUT
# In tests/cases/reconvergent.v, u3 sees n1 and n2 and u5 sees a and n1. The paths to z through u3/B and to w
# through u5/B need a side input that their own start switches, so they are left out. The path to y keeps both
# NANDs as load cells with every pin on its path net.

@pytest.fixture(scope="module")
def reconverging(tmp_path_factory):
    """The folder of the time step and rerun of the design, and what each printed."""
    folder = tmp_path_factory.mktemp("reconvergent")
    printed = {}
    with contextlib.redirect_stdout(io.StringIO()) as out:
        assert timing.main(["--corners", "tt", "--lib", str(BUILD / "lib"), "--arcs", str(BUILD / "arcs"),
                            "--netlist", str(CASES / "reconvergent.v"), "--sdc", str(CASES / "reconvergent.sdc"),
                            "--top", "reconvergent", "--out", str(folder / "time")]) == 0
    printed["time"] = out.getvalue()
    with contextlib.redirect_stdout(io.StringIO()) as out:
        assert rerun.main(["--corners", "tt", "--time", str(folder / "time"), "--lib", str(BUILD / "lib"),
                           "--pwl", str(BUILD / "pwl"), "--arcs", str(BUILD / "arcs"),
                           "--cache", str(BUILD / "cache" / "paths"), "--out", str(folder / "rerun"), "--jobs", "2"]) == 0
    printed["rerun"] = out.getvalue()
    return folder, printed


def test_paths_whose_side_input_lies_on_their_own_net_are_left_out(reconverging):
    folder, printed = reconverging
    out = printed["time"]
    assert "left out, the path to z from a" in out and "(u3/A on n1)" in out
    assert "left out, the path to w from a" in out and "(u5/A on a)" in out
    assert "the design has 3 distinct paths that case analysis can hold, fewer than 10" in out
    paths = json.loads((folder / "time" / "tt" / "paths.json").read_text())
    assert [(path["end"], [stage["instance"] for stage in path["stages"]]) for path in paths] == [
        ("y", ["u1", "u2", "u4"]), ("z", ["u1", "u3"]), ("w", ["u5"])]


def test_load_cells_on_two_path_nets_switch_on_both(reconverging):
    folder, printed = reconverging
    circuit = decks_of(folder).circuits["path0"]
    assert circuit.inputs["u3"] == {"A": circuit.nets["u1/Y"], "B": circuit.nets["u2/Y"]}
    assert circuit.inputs["u5"] == {"A": circuit.start, "B": circuit.nets["u1/Y"]}
    assert circuit.held["u3"] == {} and circuit.held["u5"] == {}
    assert ("path0 does not qualify: u3 (sg13g2_nand2_1) pin A, start rise: its inputs A, B all lie on path nets"
            in printed["rerun"])
    records = json.loads((folder / "rerun" / "tt" / "ideal.json").read_text())
    assert rerun.worst([entry for record in records for entry in record["edges"].values()])["ratio"] <= 1.0


# NAMES, CONSTANTS AND REGISTERS

def test_names_that_a_generate_loop_gave_run_through(tmp_path):
    paths, records = run_study(tmp_path, CASES / "generate.v", "generate_top")
    assert len(paths) == 8
    assert {stage["instance"] for path in paths for stage in path["stages"]} == {
        f"m.slice[{index}].u.u_{kind}" for index in range(4) for kind in ("nand", "inv")}
    assert rerun.worst([entry for record in records for entry in record["edges"].values()])["ratio"] <= 1.0
    study_decks = decks_of(tmp_path)
    deck = study_decks.jobs()[0].deck
    cells = deck.split("* CELLS")[1].split("* PORT LOADS")[0]
    assert "Xm_slice_0__u_u_nand " in cells and "[" not in cells and "\\" not in cells


def test_a_constant_of_the_netlist_holds_its_level(tmp_path):
    paths, records = run_study(tmp_path, CASES / "constants.v", "constants")
    by_end = {(path["start"], path["end"]): path for path in paths}
    assert by_end[("a", "y")]["still"] == {"u3/B": 1}
    assert [stage["side"] for stage in by_end[("a", "z")]["stages"]] == [{"B": 0}, {"B": 1}, {}]
    assert rerun.worst([entry for record in records for entry in record["edges"].values()])["ratio"] <= 1.0


def test_a_constant_of_the_sdc_holds_its_level(tmp_path):
    paths, records = run_study(tmp_path, CASES / "fanout.v", "fanout", CASES / "fanout_case.sdc")
    through_s = next(path for path in paths if path["stages"][0]["input"] == "S")
    assert through_s["stages"][0]["side"] == {"A0": 1, "A1": 0}
    assert through_s["still"]["u2/B"] == 1 and through_s["still"]["u4/A2"] == 1
    loads = {pin.rsplit("/", 1)[0] for pin in through_s["load_pins"]}
    assert loads == {"u1", "u2", "u4"}
    assert rerun.worst([entry for record in records for entry in record["edges"].values()])["ratio"] <= 1.0


def test_a_register_is_refused_at_the_map_step(tmp_path, capsys):
    design, lines = map_of(tmp_path, capsys, "register", "// A register between two inverters.\nmodule register "
                           "(input clk, input a, output y);\n    reg q;\n    always @(posedge clk) q <= ~a;\n"
                           "    assign y = ~q;\nendmodule\n")
    assert lines[0].startswith(f"map: design register ({design}): the mapped design keeps cells that no library cell "
                               f"took (1: ")
    assert lines[0].endswith("the study takes combinational designs, so give it one without registers or latches")
