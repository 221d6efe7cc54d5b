import copy
import json
import re
from pathlib import Path

import numpy as np
import pytest

from halo_rail import arcs, kit, rerun, rewrite
from halo_rail.rerun import RerunError

CASES = Path(__file__).parent / "cases"
INV, NAND = "sg13g2_inv_1", "sg13g2_nand2_1"
VDD = 1.2
SLEWS = [0.005, 0.01, 0.1, 0.2, 2.0]     # ns
LOADS = [0.0, 0.005, 0.015, 0.6]         # pF


@pytest.fixture(scope="module")
def described(cells):
    return {name: arcs.describe(cell) for name, cell in cells.items()}


def held_path():
    return json.loads((CASES / "written_path.json").read_text())[0]


def circuit_of(cells, header, path=None):
    written = rewrite.parse((CASES / "written_path.sp").read_text(), "written_path.sp")
    return rewrite.rewrite(written, path or held_path(), cells, header, VDD, 0.62)


# RATIO AND WORST

def test_ratio_just_past_ten_percent_is_a_miss():
    assert rerun.ratio(110.1, 100) > 1
    assert rerun.ratio(89.9, 100) > 1


def test_ratio_just_inside_ten_percent_passes():
    assert rerun.ratio(109.9, 100) < 1
    assert rerun.ratio(90.1, 100) < 1
    assert rerun.ratio(110, 100) == pytest.approx(1.0)


@pytest.mark.parametrize("ngspice", [0.0, -50.0])
def test_ratio_of_a_delay_that_is_not_positive_fails(ngspice):
    with pytest.raises(RerunError, match="not positive"):
        rerun.ratio(100, ngspice)


@pytest.mark.parametrize("order", [[0.7, 1.02], [1.02, 0.7]])
def test_worst_takes_the_largest_ratio_in_either_order(order):
    rows = [{"path": f"path{index}", "ratio": value} for index, value in enumerate(order)]
    assert rerun.worst(rows)["ratio"] == 1.02


def test_worst_of_nothing_fails():
    with pytest.raises(RerunError, match="no path"):
        rerun.worst([])


# PATHS FILE

def test_read_paths_of_the_case():
    assert [path["name"] for path in rerun.read_paths(CASES / "written_path.json")] == ["path0"]


@pytest.mark.parametrize("text, match", [(None, "can't read the paths"), ("[{", "is not JSON"), ("[]", "holds no path"),
                                         ('{"name": "path0"}', "holds no path")])
def test_read_paths_of_a_bad_file_fails(tmp_path, text, match):
    path = tmp_path / "paths.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(RerunError, match=match):
        rerun.read_paths(path)


def garbled_record(change):
    records = json.loads((CASES / "written_path.json").read_text())
    change(records[0])
    return json.dumps(records)


@pytest.mark.parametrize("change, match", [
    (lambda record: record.pop("still"), "path record 0 lacks still"),
    (lambda record: record["edges"].pop("fall"), "lacks edges.fall.arrival"),
    (lambda record: record["edges"]["rise"].pop("deck"), "lacks edges.rise.deck"),
    (lambda record: record["edges"]["fall"]["stages"].pop(), "lacks a held stage of each edge"),
])
def test_read_paths_of_a_garbled_record_fails(tmp_path, change, match):
    path = tmp_path / "paths.json"
    path.write_text(garbled_record(change))
    with pytest.raises(RerunError, match=match):
        rerun.read_paths(path)


# STUDY

def test_study_renders_one_deck_per_path():
    netlist = kit.stdcell_path("spice", "sg13g2_stdcell.spice")
    study = rerun.Study(CASES / "written_path.json", CASES / "header_tt.lib", netlist, ".include models.spice")
    assert study.vdd == 1.2 and study.alpha == pytest.approx(kit.alpha(study.cells[INV]))
    (job,) = study.jobs()
    assert job.name == "path0_ideal" and job.files == ["path0_ideal.txt"]
    assert ".include models.spice" in job.deck and "VIN n_a vss_i PWL(" in job.deck


def test_study_without_the_written_deck_fails(tmp_path):
    (tmp_path / "paths.json").write_text((CASES / "written_path.json").read_text())
    netlist = kit.stdcell_path("spice", "sg13g2_stdcell.spice")
    with pytest.raises(RerunError, match="path0: can't read the written deck"):
        rerun.Study(tmp_path / "paths.json", CASES / "header_tt.lib", netlist, "")


# PIN CROSSINGS

TIME = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0]) * 1e-10
WINDOW = (0.5e-10, 4.5e-10)


def test_clean_rise_crosses_at_the_interpolated_time():
    value = [0.0, 0.0, 0.3, 0.9, 1.2, 1.2]
    assert rerun.pin_crossing(TIME, value, VDD, True, WINDOW, "u2/Y") == pytest.approx(2.5e-10)


def test_clean_fall_crosses_at_the_interpolated_time():
    value = [1.2, 1.2, 1.0, 0.2, 0.0, 0.0]
    assert rerun.pin_crossing(TIME, value, VDD, False, WINDOW, "u1/Y") == pytest.approx(2.5e-10)


def test_pin_that_goes_the_wrong_way_fails():
    with pytest.raises(RerunError, match="u1/Y does not make its rise edge"):
        rerun.pin_crossing(TIME, [1.2, 1.2, 1.0, 0.2, 0.0, 0.0], VDD, True, WINDOW, "u1/Y")


@pytest.mark.parametrize("rising, level", [(True, 0.0), (False, 1.2)])
def test_pin_that_stays_at_its_rail_fails(rising, level):
    with pytest.raises(RerunError, match="u2/A does not make its"):
        rerun.pin_crossing(TIME, [level] * 6, VDD, rising, WINDOW, "u2/A")


def test_pin_that_stops_short_of_the_rail_fails():
    # 0.2 V short of VDD is past the 10 % band that the end of a half cycle must reach
    with pytest.raises(RerunError, match="u2/Y does not make its rise edge"):
        rerun.pin_crossing(TIME, [0.0, 0.0, 0.3, 0.9, 1.0, 1.0], VDD, True, WINDOW, "u2/Y")


def test_pin_that_glitches_fails():
    with pytest.raises(RerunError, match="u2/Y crosses 0.6 V 3 times"):
        rerun.pin_crossing(TIME, [0.0, 0.0, 1.0, 0.1, 1.2, 1.2], VDD, True, WINDOW, "u2/Y")


# PIN CROSSINGS AGAINST THE LOCAL RAILS OF A PACKAGE RUN

BOUNCE = np.array([0.0, -0.02, -0.07, -0.07, -0.07, -0.07])     # V, v(vss_i)
DROOP = VDD + BOUNCE                                              # V, v(vdd_i)


@pytest.mark.parametrize("rails", [None, (BOUNCE, DROOP)])
def test_pin_that_starts_away_from_its_rail_fails(rails):
    with pytest.raises(RerunError, match="u2/Y does not make its rise edge: it goes from 0.500 V to 1.200 V, starting"):
        rerun.pin_crossing(TIME, [0.5, 0.5, 0.6, 0.9, 1.2, 1.2], VDD, True, WINDOW, "u2/Y", rails)


def test_pin_that_falls_to_a_bounced_ground_passes():
    # -70 mV is 5.8 % of VDD below node 0, where the edge check against node 0 would still pass; the pin that
    # follows its ground there and the rail 70 mV down must cross at the middle of the moved rails
    value = [1.2, 1.18, 0.6 - 0.07, -0.07, -0.07, -0.07]
    assert rerun.pin_crossing(TIME, value, VDD, False, WINDOW, "u1/Y", (BOUNCE, DROOP)) == pytest.approx(2e-10)


def test_pin_that_falls_to_node_0_under_a_ground_far_below_fails():
    ground = np.array([0.0, -0.1, -0.2, -0.2, -0.2, -0.2])
    value = [1.2, 1.1, 0.5, 0.0, 0.0, 0.0]
    with pytest.raises(RerunError, match="u1/Y does not make its fall edge.*against its local rails"):
        rerun.pin_crossing(TIME, value, VDD, False, WINDOW, "u1/Y", (ground, VDD + ground))


@pytest.mark.parametrize("rising", [True, False])
def test_pin_that_stops_a_fifth_short_of_its_local_rail_fails(rising):
    short = 0.2 * VDD
    value = ([-0.07, -0.07, 0.3, 0.9, VDD - 0.07 - short, VDD - 0.07 - short] if rising
             else [1.2, 1.18, 0.6, 0.2, -0.07 + short, -0.07 + short])
    with pytest.raises(RerunError, match=f"u2/Y does not make its {'rise' if rising else 'fall'} edge"):
        rerun.pin_crossing(TIME, value, VDD, rising, WINDOW, "u2/Y", (BOUNCE, DROOP))


def test_pin_that_glitches_across_the_middle_of_its_local_rails_fails():
    value = [-0.07, -0.07, 0.6, 0.45, 1.13, 1.13]
    with pytest.raises(RerunError, match="u2/Y crosses the middle of its local rails 3 times"):
        rerun.pin_crossing(TIME, value, VDD, True, WINDOW, "u2/Y", (BOUNCE, DROOP))


def test_window_with_one_sample_fails():
    with pytest.raises(RerunError, match="u2/Y: the run holds no samples"):
        rerun.pin_crossing(TIME, [0.0, 0.0, 0.3, 0.9, 1.2, 1.2], VDD, True, (1.5e-10, 2.5e-10), "u2/Y")


# MEASUREMENT

def test_windows_split_the_cycle_at_the_falling_ramp(cells, header):
    circuit = circuit_of(cells, header)
    assert rerun.windows(circuit) == {"rise": (pytest.approx(1e-10), pytest.approx(1e-9)),
                                      "fall": (pytest.approx(1e-9), pytest.approx(1.9e-9))}


def test_pin_edges_follow_the_held_query():
    assert rerun.pin_edges(held_path(), "rise") == [("a", "rise"), ("u1/A", "rise"), ("u1/Y", "fall"), ("u2/A", "fall"),
                                                   ("u2/Y", "rise")]


def edge(time, middle, rising, transition=20e-12):
    share = np.clip((time - middle) / transition + 0.5, 0.0, 1.0)
    return VDD * (share if rising else 1 - share)


def synthetic_run(circuit, delays):
    """Waveforms of the three path nets: each output is the start pin delayed, inverted at u1."""
    time = np.linspace(0.0, circuit.stop, 1901)
    start = np.interp(time, *zip(*circuit.ramp))
    first = VDD - edge(time, circuit.rise_at + delays["u1"][0], True) + edge(time, circuit.fall_at + delays["u1"][1], True)
    last = edge(time, circuit.rise_at + delays["u2"][0], True) - edge(time, circuit.fall_at + delays["u2"][1], True)
    supply = -(1e-6 + 1e-3 * np.exp(-((time - 0.3e-9) / 10e-12) ** 2) + 1e-3 * np.exp(-((time - 1.2e-9) / 10e-12) ** 2))
    return {"time": time, "v(n_a)": start, "v(n_y_7_)": first, "v(n_gt)": last, "i(vdd)": supply, "i(vss)": -supply,
            "v(vdd_i)": np.full_like(time, VDD), "v(vss_i)": np.zeros_like(time)}


def test_measure_path_on_synthetic_waveforms(cells, header):
    circuit = circuit_of(cells, header)
    data = synthetic_run(circuit, {"u1": (30e-12, 40e-12), "u2": (77e-12, 90e-12)})
    record = rerun.measure_path(held_path(), circuit, data)
    rise, fall = record["edges"]["rise"], record["edges"]["fall"]
    assert rise["ngspice_ps"] == pytest.approx(77, abs=0.01) and rise["sta_ps"] == pytest.approx(70)
    assert rise["ratio"] == pytest.approx(7 / 7.7, rel=1e-3)
    assert fall["ngspice_ps"] == pytest.approx(90, abs=0.01) and fall["ratio"] == pytest.approx(0, abs=1e-3)
    assert [stage["ngspice_ps"] for stage in rise["stages"]] == pytest.approx([30, 47], abs=0.01)
    assert [stage["dcalc_ps"] for stage in fall["stages"]] == pytest.approx([40, 50])
    assert rise["stages"][1]["input_edge"] == "fall"


@pytest.mark.parametrize("column", ["v(n_gt)", "v(n_a)", "i(vdd)", "i(vss)", "v(vss_i)", "time"])
def test_measure_path_without_a_column_fails(cells, header, column):
    circuit = circuit_of(cells, header)
    data = synthetic_run(circuit, {"u1": (30e-12, 40e-12), "u2": (77e-12, 90e-12)})
    del data[column]
    with pytest.raises(RerunError, match=re.escape(f"the run left no {column}")):
        rerun.measure_path(held_path(), circuit, data)


def test_measure_path_names_a_pin_that_misses_its_edge(cells, header):
    circuit = circuit_of(cells, header)
    data = synthetic_run(circuit, {"u1": (30e-12, 40e-12), "u2": (77e-12, 90e-12)})
    data["v(n_gt)"] = VDD - data["v(n_gt)"]
    with pytest.raises(RerunError, match="u2/Y does not make its rise edge"):
        rerun.measure_path(held_path(), circuit, data)


# ENERGY

def triangle(time, middle, peak, base=20e-12):
    return np.interp(time, [middle - base / 2, middle, middle + base / 2], [0.0, peak, 0.0])


def test_cycle_energy_less_a_constant_leakage(cells, header):
    circuit = circuit_of(cells, header)
    time = np.linspace(0.0, circuit.stop, 1901)
    supply = -(1e-6 + triangle(time, 0.3e-9, 1e-3) + triangle(time, 1.2e-9, 0.5e-3))
    energy = rerun.cycle_energy(held_path(), circuit, time, supply)
    # pulses of 10 and 5 fC drawn at 1.2 V, and 1 uA over two halves of 0.9 ns
    assert energy["ngspice_fj"] == pytest.approx(18.0, rel=1e-3)
    assert energy["leakage_fj"] == pytest.approx(1.2 * 1e-6 * 1.8e-9 * 1e15, rel=1e-3)
    assert energy["sta_fj"] == pytest.approx((2e-6 + 3e-6 + 1e-6 + 2e-6 + 4e-10) * 2e-9 * 1e15)
    assert energy["error"] == pytest.approx(16.0008 / 18.0 - 1, rel=1e-3)


def test_cycle_energy_leaves_out_the_switching_of_load_cells(cells, header):
    circuit = circuit_of(cells, header)
    time = np.linspace(0.0, circuit.stop, 1901)
    supply = -(1e-6 + triangle(time, 0.3e-9, 1e-3))
    path = held_path()
    before = rerun.cycle_energy(path, circuit, time, supply)
    path["power"]["u3"]["switching"] = 5e-6
    path["power"]["u2"]["switching"] = 7e-6
    after = rerun.cycle_energy(path, circuit, time, supply)
    assert after["load_switching_fj"] == pytest.approx(10.0) and before["load_switching_fj"] == 0.0
    assert after["sta_fj"] - before["sta_fj"] == pytest.approx(10.0)


def test_cycle_energy_less_the_leakage_of_each_state(cells, header):
    circuit = circuit_of(cells, header)
    time = np.linspace(0.0, circuit.stop, 1901)
    high = (time > 0.3e-9) & (time < 1.2e-9)
    leakage = np.where(high, 3e-6, 1e-6)
    supply = -(leakage + triangle(time, 0.3e-9, 1e-3) + triangle(time, 1.2e-9, 0.5e-3))
    energy = rerun.cycle_energy(held_path(), circuit, time, supply)
    assert energy["ngspice_fj"] == pytest.approx(18.0, rel=1e-3)
    assert energy["leakage_fj"] == pytest.approx(1.2 * (1e-6 + 3e-6) * 0.9e-9 * 1e15, rel=1e-3)


# TIME ORIGINS

def test_origins_add_the_held_arrival_past_the_start(cells, header):
    circuit = circuit_of(cells, header)
    found = rerun.origins(held_path(), circuit)
    rise_at = (0.1 + 0.05 / 0.6 / 2) * 1e-9
    fall_at = (1.0 + 0.08 / 0.6 / 2) * 1e-9
    assert circuit.rise_at == pytest.approx(rise_at) and circuit.fall_at == pytest.approx(fall_at)
    assert found["u1"] == {"rise": {"A": pytest.approx(rise_at)}, "fall": {"A": pytest.approx(fall_at)}}
    for name in ("u2", "u3"):
        assert found[name]["rise"]["A"] == pytest.approx(rise_at + 0.03e-9), name
        assert found[name]["fall"]["A"] == pytest.approx(fall_at + 0.04e-9), name


def start_loads(path):
    path["loads"].update(u4=NAND)
    path["load_pins"].update({"u4/A": "u1/A"})
    path["still"]["u4/B"] = 0
    return path


def test_origin_of_a_load_cell_on_the_start_net_is_the_start_crossing(cells, header):
    path = start_loads(held_path())
    found = rerun.origins(path, circuit_of(cells, header, path))
    assert found["u4"]["rise"]["A"] == pytest.approx(found["u1"]["rise"]["A"])
    assert found["u4"]["fall"]["A"] == pytest.approx(found["u1"]["fall"]["A"])


def test_origin_of_an_input_on_a_net_without_an_arrival_fails(cells, header):
    circuit = circuit_of(cells, header)
    circuit.inputs["u3"]["B"] = "n_u3_Y"
    with pytest.raises(RerunError, match="u3/B is on net n_u3_Y, which has no held arrival"):
        rerun.origins(held_path(), circuit)


# QUALIFYING RULE

def libraries(keys, left_out=None, loads=LOADS):
    found = {INV: {"edges": {}, "left_out": {}}, NAND: {"edges": {}, "left_out": {}}}
    for cell, key in keys:
        found[cell]["edges"][key] = {"slews": SLEWS, "loads": loads}
    for cell, key in left_out or []:
        found[cell]["left_out"][key] = "listed"
    return found


ALL_KEYS = [(INV, "A.any.rise"), (INV, "A.any.fall"), (NAND, "A.B1.rise"), (NAND, "A.B1.fall"), (NAND, "A.B0.rise"),
            (NAND, "A.B0.fall")]


def test_switching_holds_the_load_cell_at_no_load(cells, header):
    rows = rerun.switching(held_path(), circuit_of(cells, header), "rise")
    assert [(row["instance"], row["pin"], row["rising"], row["slew"], row["load"]) for row in rows] == [
        ("u1", "A", True, 0.05, 0.0265), ("u2", "A", False, 0.04, 0.0135), ("u3", "A", False, 0.04, 0.0)]
    assert rows[2]["side"] == {"B": 0} and rows[1]["side"] == {"B": 1}


def test_switching_holds_a_load_cell_of_the_start_net_at_the_start_slew(cells, header):
    path = start_loads(held_path())
    rows = rerun.switching(path, circuit_of(cells, header, path), "fall")
    assert ("u4", "A", False, 0.08, 0.0) in [(row["instance"], row["pin"], row["rising"], row["slew"], row["load"])
                                             for row in rows]


def test_path_off_the_grid_qualifies(cells, header, described):
    assert rerun.qualify(held_path(), circuit_of(cells, header), described, libraries(ALL_KEYS)) == []


def test_load_cell_on_an_arc_edge_qualifies_at_no_load(cells, header, described):
    path = held_path()
    path["still"] = {"u3/B": 1}
    circuit = circuit_of(cells, header, path)
    assert rerun.qualify(path, circuit, described, libraries(ALL_KEYS)) == []
    reasons = rerun.qualify(path, circuit, described, libraries(ALL_KEYS, loads=[0.001] + LOADS[1:]))
    assert [reason.split(" at ")[0] for reason in reasons] == ["u3 (sg13g2_nand2_1 A.B1.fall)",
                                                               "u3 (sg13g2_nand2_1 A.B1.rise)"]
    assert all(reason.endswith("load outside the grid (0.001 to 0.6 pF)") for reason in reasons)


def test_load_cell_with_two_inputs_on_path_nets_gives_its_reason(cells, header, described):
    path = held_path()
    path["still"] = {}
    path["load_pins"]["u3/B"] = "u1/A"
    written = rewrite.parse((CASES / "written_path.sp").read_text().replace(
        "R1 a u1/A 1.000e-04\n", "R1 a u1/A 1.000e-04\nR2 a u3/B 1.000e-04\n"), "written_path.sp")
    circuit = rewrite.rewrite(written, path, cells, header, VDD, 0.62)
    reasons = rerun.qualify(path, circuit, described, libraries(ALL_KEYS))
    assert len(reasons) == 4
    assert reasons[0] == ("u3 (sg13g2_nand2_1) pin A, start rise: its inputs A, B all lie on path nets, and no "
                          "characterised edge switches two inputs of a cell")


def test_path_stage_on_a_grid_point_gives_its_reason(cells, header, described):
    path = held_path()
    circuit = circuit_of(cells, header, path)
    path["edges"]["rise"]["stages"][1].update(slew=0.1, load=0.015)
    (reason,) = rerun.qualify(path, circuit, described, libraries(ALL_KEYS))
    assert reason.startswith("u2 (sg13g2_nand2_1 A.B1.fall) at 0.1 ns, 0.015 pF, start rise: at a grid point")


def test_edge_left_out_of_the_library_gives_its_reason(cells, header, described):
    keys = [key for key in ALL_KEYS if key != (NAND, "A.B0.fall")]
    (reason,) = rerun.qualify(held_path(), circuit_of(cells, header), described, libraries(keys, [(NAND, "A.B0.fall")]))
    assert reason.startswith("u3 (sg13g2_nand2_1 A.B0.fall)") and reason.endswith("edge left out of the PWL library")


def test_cell_missing_from_the_library_fails(cells, header, described):
    found = libraries(ALL_KEYS)
    del found[INV]
    with pytest.raises(RerunError, match="the PWL library holds no sg13g2_inv_1"):
        rerun.qualify(held_path(), circuit_of(cells, header), described, found)


def test_edge_missing_from_the_library_fails(cells, header, described):
    keys = [key for key in ALL_KEYS if key != (NAND, "A.B0.rise")]
    with pytest.raises(RerunError, match="sg13g2_nand2_1 has no edge A.B0.rise"):
        rerun.qualify(held_path(), circuit_of(cells, header), described, libraries(keys))


def test_state_that_the_cell_lacks_fails(described):
    with pytest.raises(RerunError, match="sg13g2_nand2_1 has 0 states of A"):
        rerun.state_of(described[NAND], "A", {"B": 2})


@pytest.mark.parametrize("slew, load, loads", [(0.07, 0.0, None), (0.07, 0.0, LOADS), (0.07, 0.3, LOADS),
                                               (0.005, 0.01, LOADS), (2.0, 0.01, LOADS), (0.07, 0.6, LOADS),
                                               (0.07, 5.0, None)])
def test_placement_inside_the_grid_qualifies(slew, load, loads):
    assert rerun.placement(slew, load, SLEWS, loads) is None


@pytest.mark.parametrize("slew, load, loads, reason", [(0.00499, 0.01, LOADS, "slew outside"),
                                                       (2.001, 0.01, LOADS, "slew outside"),
                                                       (0.00499, 0.0, None, "slew outside"),
                                                       (2.001, 0.0, None, "slew outside"),
                                                       (0.07, 0.601, LOADS, "load outside"),
                                                       (0.07, -0.0001, LOADS, "load outside")])
def test_placement_past_the_grid_gives_its_reason(slew, load, loads, reason):
    assert rerun.placement(slew, load, SLEWS, loads).startswith(reason)


@pytest.mark.parametrize("slew, load", [(0.1 * 1.0099, 0.015 * 1.0099), (0.1 * 0.9901, 0.015 * 0.9901),
                                        (0.2 * 1.0099, 0.0000499), (0.005, 0.0), (2.0, 0.6)])
def test_placement_within_one_percent_in_both_axes(slew, load):
    assert rerun.placement(slew, load, SLEWS, LOADS).startswith("at a grid point")


@pytest.mark.parametrize("slew, load", [(0.1 * 1.0101, 0.015 * 1.0099), (0.1 * 1.0099, 0.015 * 1.0101),
                                        (0.1 * 0.9899, 0.015 * 0.9901), (0.2 * 1.0099, 0.0000501)])
def test_placement_within_one_percent_in_one_axis_only_qualifies(slew, load):
    assert rerun.placement(slew, load, SLEWS, LOADS) is None


def test_placement_of_a_hidden_edge_counts_the_slew_alone():
    assert rerun.placement(0.1 * 1.0099, 0.3, SLEWS, None).startswith("at a grid point")
    assert rerun.placement(0.1 * 1.0101, 0.0, SLEWS, None) is None


# REPORT

@pytest.mark.parametrize("values, median, worst", [([0.1, -0.3, 0.2], 0.1, -0.3), ([0.2, -0.3, 0.1], 0.1, -0.3),
                                                   ([0.25, -0.2], 0.025, 0.25), ([-0.2, 0.25], 0.025, 0.25)])
def test_spread_keeps_the_sign_of_the_worst(values, median, worst):
    assert rerun.spread(values) == (pytest.approx(median), worst)


def test_spread_of_nothing_fails():
    with pytest.raises(RerunError, match="no error"):
        rerun.spread([])


def record(name, stage_errors, energy_error):
    stages = [{"instance": f"u{index}", "cell": INV, "input": "A", "dcalc_ps": 10 * (1 + error), "ngspice_ps": 10.0}
              for index, error in enumerate(stage_errors)]
    edges = {"rise": {"sta_ps": 70.0, "ngspice_ps": 77.0, "ratio": 0.909, "stages": stages}}
    return {"name": name, "start": "a", "end": "gt", "edges": edges,
            "energy": {"error": energy_error, "sta_fj": 16.0, "ngspice_fj": 18.0}}


@pytest.mark.parametrize("order", [1, -1])
def test_report_names_the_worst_stage_in_either_order(order, capsys):
    records = [record("path0", [0.05, -0.12], 0.3), record("path1", [0.08], -0.4)][::order]
    rerun.report("tt", records, {"path0": [], "path1": ["u1: slew outside the grid"]})
    printed = capsys.readouterr().out
    assert "worst -12.0% (path0 rise, u1" in printed
    assert "worst -40.0% (path1:" in printed
    assert "qualifying paths at tt: 1 (path0)" in printed
    assert "path1 does not qualify: u1: slew outside the grid" in printed


@pytest.mark.parametrize("order", [1, -1])
def test_report_lists_the_path_delays_past_the_bound_worst_first(order, capsys):
    records = [record("path0", [0.05], 0.1), record("path1", [0.05], 0.1), record("path2", [0.05], 0.1)]
    for item, ratio in zip(records, (1.001, 0.999, 1.577)):
        item["edges"]["rise"]["ratio"] = ratio
    rerun.report("tt", records[::order], {"path0": [], "path1": [], "path2": []})
    assert ("path delays past 10% of ngspice at tt: path2 start rise (ratio 1.577), path0 start rise (ratio 1.001)\n"
            in capsys.readouterr().out)


def test_report_of_no_path_past_the_bound_says_none(capsys):
    rerun.report("tt", [record("path0", [0.05], 0.1)], {"path0": []})
    assert "path delays past 10% of ngspice at tt: none" in capsys.readouterr().out


def test_report_leaves_the_records_alone(capsys):
    records = [record("path0", [0.05], 0.1)]
    kept = copy.deepcopy(records)
    rerun.report("tt", records, {"path0": []})
    assert records == kept


# SUPPLY FIGURES

WAVE_TIME = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0]) * 1e-10


@pytest.mark.parametrize("sign", [1, -1])
def test_excursion_keeps_the_sign_of_the_larger_side(sign):
    # 30 mV one way at 0.2 ns, 50 mV the other way at 0.4 ns
    value = sign * np.array([0.0, 0.01, 0.03, -0.02, -0.05, 0.01, 0.0])
    assert rerun.excursion(WAVE_TIME, value, (0.0, 6e-10)) == (pytest.approx(-sign * 0.05), pytest.approx(4e-10))


def test_excursion_looks_inside_its_window_only():
    value = np.array([0.0, 0.01, 0.03, -0.02, -0.05, 0.01, 0.0])
    assert rerun.excursion(WAVE_TIME, value, (0.0, 3e-10)) == (pytest.approx(0.03), pytest.approx(2e-10))


def test_excursion_between_two_samples_takes_the_interpolated_ends():
    value = np.array([0.0, 0.01, 0.03, -0.02, -0.05, 0.01, 0.0])
    assert rerun.excursion(WAVE_TIME, value, (1.2e-10, 1.8e-10)) == (pytest.approx(0.026), pytest.approx(1.8e-10))


@pytest.mark.parametrize("window", [(1e-10, 7e-10), (-1e-10, 2e-10)])
def test_excursion_of_a_window_past_the_run_fails(window):
    with pytest.raises(RerunError, match="does not hold the window"):
        rerun.excursion(WAVE_TIME, np.zeros(7), window)


def test_excursion_of_a_garbled_waveform_fails():
    with pytest.raises(RerunError, match="empty or garbled"):
        rerun.excursion(WAVE_TIME, np.zeros(6), (1e-10, 2e-10))


def test_rms_of_a_triangle_by_hand():
    # a triangle of height h over the whole window has an RMS of h / sqrt(3)
    time = np.array([0.0, 1.0, 2.0]) * 1e-10
    fine = np.linspace(0.0, 2e-10, 2001)
    triangle = np.interp(fine, time, [0.0, 0.06, 0.0])
    assert rerun.rms(fine, triangle, (0.0, 2e-10)) == pytest.approx(0.06 / np.sqrt(3), rel=1e-5)


def test_rms_of_a_window_that_ends_halfway_up_a_ramp():
    # the waveform is straight between samples, so a ramp from 0 to 50 mV has an RMS of 50 mV / sqrt(3)
    assert rerun.rms([0.0, 1e-10, 2e-10], [0.0, 0.1, 0.1], (0.0, 0.5e-10)) == pytest.approx(0.05 / np.sqrt(3))
    assert rerun.rms([0.0, 1e-10, 2e-10], [0.0, 0.1, 0.1], (0.5e-10, 2e-10)) == \
        pytest.approx(np.sqrt((0.5 * (0.05 ** 2 + 0.05 * 0.1 + 0.1 ** 2) / 3 + 0.1 ** 2) / 1.5))


def test_window_edges_on_a_time_written_twice_take_the_inside_segment():
    time = np.array([0.0, 1.0, 3.0, 3.0, 6.0]) * 1e-10
    value = np.array([0.05, 0.05, 0.05, 0.0, 0.0])
    assert rerun.rms(time, value, (1e-10, 3e-10)) == pytest.approx(0.05)
    assert rerun.rms(time, value, (3e-10, 6e-10)) == pytest.approx(0.0)
    assert rerun.excursion(time, value, (3e-10, 6e-10))[0] == pytest.approx(0.0)
    assert rerun.excursion(time, value, (0.0, 3e-10)) == (pytest.approx(0.05), pytest.approx(0.0))


def test_rms_of_a_square_wave_over_part_of_it():
    # -50 mV from 0.1 to 0.3 ns and +50 mV after, each step written as two samples at one time
    time = np.array([0.0, 1.0, 1.0, 3.0, 3.0, 6.0]) * 1e-10
    value = np.array([0.0, 0.0, -0.05, -0.05, 0.05, 0.05])
    assert rerun.rms(time, value, (2e-10, 4e-10)) == pytest.approx(0.05)
    assert rerun.rms(time, value, (0.0, 2e-10)) == pytest.approx(0.05 / np.sqrt(2))


def test_rms_of_a_window_past_the_run_fails():
    with pytest.raises(RerunError, match="does not hold the window"):
        rerun.rms(WAVE_TIME, np.zeros(7), (1e-10, 7e-10))


def test_rms_window_ends_past_the_held_arrival_of_each_edge(cells, header):
    circuit = circuit_of(cells, header)
    path = held_path()
    for edge, ramp_start, middle in (("rise", 1e-10, circuit.rise_at), ("fall", circuit.ramp[3][0], circuit.fall_at)):
        begin, end = rerun.rms_window(path, circuit, edge)
        assert begin == pytest.approx(ramp_start)
        assert end == pytest.approx(middle + path["edges"][edge]["arrival"] * 1e-9 + rerun.RING)
        assert end <= rerun.windows(circuit)[edge][1]


def package_run(circuit):
    """The synthetic run with its rails moved: ground bounce of +40 mV at 0.3 ns and -60 mV at 1.2 ns."""
    data = synthetic_run(circuit, {"u1": (30e-12, 40e-12), "u2": (77e-12, 90e-12)})
    time = data["time"]
    bounce = 0.04 * np.exp(-((time - 0.3e-9) / 20e-12) ** 2) - 0.06 * np.exp(-((time - 1.2e-9) / 20e-12) ** 2)
    for column in ("v(n_a)", "v(n_y_7_)", "v(n_gt)"):
        data[column] = data[column] + bounce
    data["v(vss_i)"] = bounce
    data["v(vdd_i)"] = VDD + 0.5 * bounce
    return data


def test_measure_path_of_a_package_run_records_bounce_and_droop(cells, header):
    circuit = circuit_of(cells, header)
    record = rerun.measure_path(held_path(), circuit, package_run(circuit), package=True)
    rise, fall = (record["edges"][edge]["supply"] for edge in ("rise", "fall"))
    for edge, supply in (("rise", rise), ("fall", fall)):
        assert supply["window_s"] == pytest.approx(list(rerun.rms_window(held_path(), circuit, edge)))
    assert rise["bounce"]["peak"] == pytest.approx(0.04, rel=1e-3) and rise["bounce"]["at_s"] == pytest.approx(0.3e-9, abs=2e-12)
    assert fall["bounce"]["peak"] == pytest.approx(-0.06, rel=1e-3) and fall["bounce"]["at_s"] == pytest.approx(1.2e-9, abs=2e-12)
    assert rise["droop"]["peak"] == pytest.approx(-0.02, rel=1e-3) and fall["droop"]["peak"] == pytest.approx(0.03, rel=1e-3)
    # a gaussian of height h and width w has a square integral of h^2 w sqrt(pi / 2)
    begin, end = rerun.rms_window(held_path(), circuit, "rise")
    width = end - begin
    assert begin < 0.3e-9 - 5 * 20e-12 and end > 0.3e-9 + 5 * 20e-12
    assert rise["bounce"]["rms"] == pytest.approx(np.sqrt(0.04 ** 2 * 20e-12 * np.sqrt(np.pi / 2) / width), rel=1e-3)
    assert rise["vss_current"]["peak"] == pytest.approx(1e-3 + 1e-6, rel=1e-3)


def test_measure_path_of_an_ideal_run_records_the_vss_current_only(cells, header):
    circuit = circuit_of(cells, header)
    record = rerun.measure_path(held_path(), circuit, synthetic_run(circuit, {"u1": (30e-12, 40e-12), "u2": (77e-12, 90e-12)}))
    for edge in ("rise", "fall"):
        supply = record["edges"][edge]["supply"]
        assert sorted(supply) == ["half_s", "vss_current", "window_s"]
        assert supply["half_s"] == pytest.approx(list(rerun.windows(circuit)[edge]))
        assert supply["vss_current"]["peak"] == pytest.approx(1e-3 + 1e-6, rel=1e-3)


def test_the_same_package_run_read_against_node_0_fails(cells, header):
    circuit = circuit_of(cells, header)
    data = package_run(circuit)
    shift = np.where(data["time"] > 1.1e-9, -0.15, 0.0)
    for column in ("v(n_a)", "v(n_y_7_)", "v(n_gt)", "v(vss_i)", "v(vdd_i)"):
        data[column] = data[column] + shift
    assert rerun.measure_path(held_path(), circuit, data, package=True)
    with pytest.raises(RerunError, match="does not make its (fall|rise) edge"):
        rerun.measure_path(held_path(), circuit, data)


def package_records(peaks):
    return [{"name": name, "start": "a", "end": "gt",
             "edges": {edge: {"supply": {"bounce": {"peak": peak, "rms": 0.01}, "droop": {"peak": peak, "rms": 0.01},
                                         "vss_current": {"peak": 1e-3, "rms": 2e-4}}}
                       for edge, peak in zip(("rise", "fall"), pair)}} for name, pair in peaks.items()]


@pytest.mark.parametrize("order", [1, -1])
def test_report_package_names_the_largest_bounce_in_either_order(order, capsys):
    peaks = dict(list({"path0": (-0.03, 0.02), "path1": (0.01, -0.05)}.items())[::order])
    rerun.report_package("tt", package_records(peaks), package_records(peaks))
    printed = capsys.readouterr().out
    assert "largest ground bounce at tt: 50.0 mV (path1 start fall)" in printed
    assert "path0 a to gt, start rise: ground bounce -30.0 mV peak, 10.00 mV RMS" in printed
    assert "VSS current at 0 nH +1.000 mA peak, 0.200 mA RMS" in printed


@pytest.mark.parametrize("corners, named, expected", [(["tt", "ss", "ff"], None, ["tt"]), (["ss", "ff"], None, []),
                                                     (["ss", "ff"], ["ff"], ["ff"]), (["tt"], [], [])])
def test_package_corners_default_to_tt_where_it_runs(corners, named, expected):
    assert rerun.package_corners(corners, named) == expected


def test_package_corner_outside_the_corners_fails(capsys):
    assert rerun.main(["--corners", "ss", "--package-corners", "tt"]) == 1
    assert "the package corners tt are not among --corners" in capsys.readouterr().err


def test_missing_kit_netlist_fails_with_a_message(monkeypatch, capsys):
    def missing(*parts):
        raise rerun.kit.KitError("kit file nokit/sg13g2_stdcell.spice is missing")
    monkeypatch.setattr(rerun.kit, "stdcell_path", missing)
    assert rerun.main(["--corners", "tt"]) == 1
    assert "rerun: kit file nokit/sg13g2_stdcell.spice is missing" in capsys.readouterr().err
