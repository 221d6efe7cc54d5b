import pytest

from halo_rail import time as timing
from halo_rail.time import TimeError

REPORT = """\
        Cap        Slew       Delay        Time   Description
---------------------------------------------------------------------------------------
               0.000000    0.000000    0.000000   clock vclk (rise edge)
                           0.300000    0.300000 ^ input external delay
   0.009687    0.043700    0.000000    0.300000 ^ sel (in)
               0.043700    0.000000    0.300000 ^ u_sel/A (sg13g2_buf_8)
   0.097737    0.057223    0.094234    0.394234 ^ u_sel/X (sg13g2_buf_8)
               0.057223    0.000000    0.394234 ^ _092_/S (sg13g2_mux2_1)
   0.036886    0.158277    0.201069    0.595303 ^ _092_/X (sg13g2_mux2_1)
               0.158277    0.000000    0.595303 ^ _162_/B (sg13g2_xor2_1)
   0.005898    0.071541    0.111799    0.707101 v _162_/X (sg13g2_xor2_1)
               0.071541    0.000000    0.707101 v py (out)
                                       0.707101   data arrival time
               0.000000    2.000000    2.000000   clock vclk (rise edge)
   0.005898    0.071541    0.111799    0.707101 v _999_/X (sg13g2_xor2_1)
"""


# ENDPOINTS AND PATHS

def candidate_lines(paths):
    """One candidate line per (endpoint, slack, start) of OpenSTA's listing, through pins named after the start."""
    return [f"halo candidate {endpoint} {slack} {start} u_{start}/A u_{start}/Y {endpoint}"
            for endpoint, slack, start in paths]


def chosen(found):
    return [(entry["endpoint"], entry["slack"], entry["pins"][0]) for entry in timing.choose(found)]


@pytest.mark.parametrize("order", [1, -1])
def test_ten_or_more_endpoints_give_the_worst_path_of_each_of_the_ten_least_slack(order):
    listing = []
    for index in range(14):
        listing += [(f"y[{index}]", 1.0 + 0.01 * index, "a"), (f"y[{index}]", 1.05 + 0.01 * index, "b")]
    found, _ = timing.candidates(candidate_lines(listing[::order] if order == 1 else
                                                 [row for pair in zip(listing[-2::-2], listing[::-2]) for row in pair]))
    assert chosen(found) == [(f"y[{index}]", 1.0 + 0.01 * index, "a") for index in range(10)]


def test_a_tie_in_slack_goes_by_endpoint_name():
    found, _ = timing.candidates(candidate_lines([(f"z{index:02d}", 0.5, "a") for index in range(12)][::-1]))
    assert [endpoint for endpoint, _, _ in chosen(found)] == [f"z{index:02d}" for index in range(10)]


def test_a_negative_slack_comes_first():
    found, _ = timing.candidates(candidate_lines([(f"y{index}", 1.0, "a") for index in range(10)] + [("gt", -0.071, "a")]))
    assert chosen(found)[0] == ("gt", -0.071, "a")


@pytest.mark.parametrize("order", [1, -1])
def test_fewer_than_ten_endpoints_give_ten_paths_worst_of_each_first(order):
    listing = {"eq": [0.2, 0.25, 0.9, 0.95], "gt": [0.3, 0.31, 0.32, 0.8], "ne": [0.5, 0.6], "par": [0.1, 0.7, 0.75]}
    lines = [(endpoint, slack, f"s{rank}") for endpoint, slacks in listing.items() for rank, slack in enumerate(slacks)]
    endpoints = list(listing)[::order]
    found, _ = timing.candidates(candidate_lines([row for row in lines if row[0] in endpoints[:2]] +
                                                 [row for row in lines if row[0] in endpoints[2:]]))
    assert chosen(found) == [("par", 0.1, "s0"), ("eq", 0.2, "s0"), ("gt", 0.3, "s0"), ("ne", 0.5, "s0"),
                             ("eq", 0.25, "s1"), ("gt", 0.31, "s1"), ("gt", 0.32, "s2"), ("ne", 0.6, "s1"),
                             ("par", 0.7, "s1"), ("par", 0.75, "s2")]


def test_fewer_than_ten_distinct_paths_give_what_the_design_has():
    found, _ = timing.candidates(candidate_lines([("y", 0.4, "a"), ("y", 0.5, "b"), ("z", 0.3, "a")]))
    assert chosen(found) == [("z", 0.3, "a"), ("y", 0.4, "a"), ("y", 0.5, "b")]


def test_a_pin_sequence_under_another_timing_group_is_kept_once():
    found, returned = timing.candidates(candidate_lines([("y", 0.4, "a"), ("y", 0.41, "a"), ("y", 0.5, "b")]))
    assert found == {"y": [(0.4, ("a", "u_a/A", "u_a/Y", "y")), (0.5, ("b", "u_b/A", "u_b/Y", "y"))]}
    assert returned == {"y": 3}


def test_a_listing_out_of_slack_order_fails():
    with pytest.raises(TimeError, match="out of slack order"):
        timing.candidates(candidate_lines([("y", 0.5, "a"), ("y", 0.4, "b")]))


def test_a_port_wired_to_an_output_is_no_path():
    found, returned = timing.candidates(["halo candidate y 0.2 a y"] + candidate_lines([("y", 0.5, "b")]) +
                                        ["halo candidate z 0.1 c z"])
    assert found == {"y": [(0.5, ("b", "u_b/A", "u_b/Y", "y"))]} and returned == {"y": 2, "z": 1}


@pytest.mark.parametrize("line", ["halo candidate y 0.5 a", "halo candidate y nokit a u/A u/Y y", "halo candidate y"])
def test_garbled_candidate_line_fails(line):
    with pytest.raises(TimeError, match="unparsed candidate line"):
        timing.candidates([line])


def test_a_path_that_ends_off_its_endpoint_fails():
    with pytest.raises(TimeError, match="a path to y ends at z"):
        timing.candidates(["halo candidate y 0.5 a u/A u/Y z"])


def test_a_path_from_a_register_fails_with_what_to_do():
    found, _ = timing.candidates(["halo candidate y 0.5 r/CLK r/Q u/A u/Y y"])
    with pytest.raises(TimeError, match="starts at r/CLK, not at an input port.*without registers"):
        timing.choose(found)


def test_choose_with_no_count_gives_every_path_in_its_order():
    found, _ = timing.candidates(candidate_lines([("y", 0.4, "a"), ("y", 0.5, "b"), ("z", 0.3, "a"), ("z", 0.6, "c")]))
    assert chosen(found) == [("z", 0.3, "a"), ("y", 0.4, "a"), ("y", 0.5, "b"), ("z", 0.6, "c")]
    assert [entry["rank"] for entry in timing.choose(found, None)] == [0, 0, 1, 1]
    assert len(timing.choose(found, 3)) == 3


def test_a_left_out_path_gives_its_place_to_the_next_path_of_its_endpoint():
    # Eleven endpoints; the worst path to y[1] is left out, and its next path still beats the eleventh endpoint
    listing = [(f"y[{index}]", 0.80 + 0.01 * index, "a") for index in range(11)] + [("y[1]", 0.812, "b")]
    found, _ = timing.candidates(candidate_lines(sorted(listing, key=lambda row: (row[0], row[1]))))
    left_out = {("a", "u_a/A", "u_a/Y", "y[1]")}
    taken = [(entry["endpoint"], entry["slack"], entry["pins"][0]) for entry in timing.choose(found, 10, left_out)]
    assert ("y[1]", 0.812, "b") in taken and ("y[10]", 0.9, "a") not in taken
    assert [endpoint for endpoint, _, _ in taken] == [f"y[{index}]" for index in range(10)]
    assert timing.choose(found, 10, left_out)[1]["rank"] == 1


def test_an_endpoint_whose_every_path_is_left_out_gives_none():
    found, _ = timing.candidates(candidate_lines([("y", 0.5, "a"), ("z", 0.6, "a")]))
    assert chosen(found) == [("y", 0.5, "a"), ("z", 0.6, "a")]
    assert [entry["endpoint"] for entry in timing.choose(found, 10, {("a", "u_a/A", "u_a/Y", "y")})] == ["z"]


# SIDE INPUTS ON A NET OF THE PATH
# u3 is a sg13g2_nand2_1 whose B is the path pin; its A is the start net in the first case.

PINS = ["a", "u1/A", "u1/Y", "u3/B", "u3/Y", "z"]


def net_lines(a_net, a_level="X"):
    return ["halo net query0 u1/A a X", "halo net query0 u1/A a X", "halo net query0 u1/Y n1 X",
            "halo net query0 u3/B n1 X", f"halo net query0 u3/A {a_net} {a_level}", "halo net query0 u3/B n1 X",
            "halo net query0 u3/Y z X", "halo net query1 u3/A a X"]


def test_a_side_input_on_the_start_net_is_found():
    inputs = timing.path_inputs(net_lines("a"), "query0", PINS)
    assert timing.reconvergent(inputs, PINS) == ["u3/A on a"]


def test_a_side_input_off_the_path_nets_is_not():
    inputs = timing.path_inputs(net_lines("n2"), "query0", PINS)
    assert timing.reconvergent(inputs, PINS) == []
    assert inputs["u3/A"] == ("n2", None) and "query1" not in str(inputs)


@pytest.mark.parametrize("level", [0, 1])
def test_a_constant_of_the_netlist_or_the_sdc_is_read(level):
    assert timing.path_inputs(net_lines("n2", str(level)), "query0", PINS)["u3/A"] == ("n2", level)


def test_a_path_pin_without_a_net_fails():
    with pytest.raises(TimeError, match="query0: OpenSTA gave no net of u3/Y"):
        timing.path_inputs([line for line in net_lines("a") if "u3/Y" not in line], "query0", PINS)


@pytest.mark.parametrize("line", ["halo net query0 u1/A a", "halo net query0 u1/A a 2", "halo net query0 u1/A a X X"])
def test_garbled_net_line_fails(line):
    with pytest.raises(TimeError, match="unparsed net line"):
        timing.path_inputs([line], "query0", PINS)


class Listing:
    """OpenSTA's listing as a query: each endpoint gives its rows up to the count asked, with every distinct path
    repeated under eight timing groups."""

    def __init__(self, distinct):
        self.distinct = distinct
        self.asked = []

    def __call__(self, asked):
        self.asked.append(asked)
        rows = []
        for endpoint, count in self.distinct.items():
            listing = [(endpoint, 0.1 * rank, f"s{rank}") for rank in range(count) for _ in range(8)]
            rows += listing[:asked]
        return candidate_lines(rows)


def test_gather_asks_again_until_each_endpoint_has_ten_distinct_paths():
    query = Listing({"y": 30, "z": 2})
    found = timing.gather(query)
    assert query.asked == [40, 160]
    assert len(found["y"]) == 20 and len(found["z"]) == 2


def test_gather_stops_where_every_endpoint_gave_all_it_has():
    query = Listing({"y": 3, "z": 1})
    assert [len(paths) for paths in timing.gather(query).values()] == [3, 1]
    assert query.asked == [40]


def test_gather_past_its_limit_fails():
    with pytest.raises(TimeError, match="the first 64 paths that OpenSTA lists to y hold only 8 pin sequences"):
        timing.gather(Listing({"y": 1000}), count=10, first=16, limit=64)


def test_gather_just_inside_its_limit_passes():
    assert len(timing.gather(Listing({"y": 1000}), count=10, first=16, limit=80)["y"]) == 10


def test_gather_of_no_path_fails_with_what_to_do():
    with pytest.raises(TimeError, match="no timed path to any output; give the inputs set_input_delay"):
        timing.gather(lambda asked: ["halo end"])


# PATH REPORTS

def test_path_points_stop_at_the_arrival_time():
    points = timing.path_points(REPORT.splitlines())
    assert [point["pin"] for point in points] == ["sel", "u_sel/A", "u_sel/X", "_092_/S", "_092_/X", "_162_/B",
                                                  "_162_/X", "py"]
    assert points[2] == {"pin": "u_sel/X", "cell": "sg13g2_buf_8", "edge": "rise", "arrival": 0.394234,
                         "slew": 0.057223, "cap": 0.097737}
    assert points[6]["edge"] == "fall" and points[5]["cap"] is None


def test_stages_pair_input_and_output_of_each_cell():
    found = timing.stages(timing.path_points(REPORT.splitlines()))
    assert [(stage["instance"], stage["input"], stage["output"]) for stage in found] == [
        ("u_sel", "A", "X"), ("_092_", "S", "X"), ("_162_", "B", "X")]
    xor = found[2]
    assert (xor["input_edge"], xor["output_edge"], xor["slew"], xor["load"]) == ("rise", "fall", 0.158277, 0.005898)
    assert xor["arrival"] - xor["input_arrival"] == pytest.approx(0.111799, abs=2e-6)


def test_report_with_too_few_pins_fails():
    with pytest.raises(TimeError, match="fewer than two pins"):
        timing.path_points(REPORT.splitlines()[:5])


def test_path_that_leaves_a_cell_between_its_pins_fails():
    lines = REPORT.splitlines()
    lines[8] = lines[8].replace("_092_/X", "_093_/X")
    with pytest.raises(TimeError, match="_092_/S to _093_/X inside no one cell"):
        timing.stages(timing.path_points(lines))


def test_path_with_an_unpaired_pin_fails():
    lines = [line for line in REPORT.splitlines() if "_162_/X" not in line]
    with pytest.raises(TimeError, match="pairs no input"):
        timing.stages(timing.path_points(lines))


# SENSITISATION
# xor2_1 A to X: B=0 is positive and B=1 negative. The delays of each state are flat tables, so the slowest
# state is plain to see.

def flat(value):
    return [0.01, 1.0], [0.0, 1.0], [[value, value], [value, value]]


def xor_tables(positive, negative):
    return {("A", "!B"): {"cell_rise": flat(positive[0]), "cell_fall": flat(positive[1])},
            ("A", "B"): {"cell_rise": flat(negative[0]), "cell_fall": flat(negative[1])}}


XOR = {"arcs": [{"pin": "A", "output": "X", "side": {"B": 0}, "sense": "positive", "when": "!B"},
                {"pin": "A", "output": "X", "side": {"B": 1}, "sense": "negative", "when": "B"}]}


def stage(input_edge, output_edge, pin="A"):
    return {"instance": "_162_", "cell": "sg13g2_xor2_1", "input": pin, "output": "X", "input_edge": input_edge,
            "output_edge": output_edge, "slew": 0.05, "load": 0.005}


@pytest.mark.parametrize("edges, side", [(("rise", "rise"), 0), (("fall", "fall"), 0), (("rise", "fall"), 1),
                                         (("fall", "rise"), 1)])
def test_xor2_stage_gets_the_side_value_of_its_sense(edges, side):
    state = timing.sensitise(stage(*edges), XOR, xor_tables((0.05, 0.06), (0.07, 0.08)))
    assert state["side"] == {"B": side}


def test_p1_case_takes_the_slowest_state_of_the_right_sense():
    # B=0 (positive) is the slowest overall, but the stage's edge pair is negative
    state = timing.sensitise(stage("rise", "fall"), XOR, xor_tables((0.102, 0.09), (0.060, 0.055)))
    assert state["side"] == {"B": 1}


A21OI = [{"pin": "B1", "output": "Y", "side": side, "sense": "negative", "when": when}
         for side, when in [({"A1": 0, "A2": 0}, "!A1&!A2"), ({"A1": 0, "A2": 1}, "!A1&A2"), ({"A1": 1, "A2": 0}, "A1&!A2")]]


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_state_in_either_order(order):
    delays = {"!A1&!A2": (0.040, 0.030), "!A1&A2": (0.046, 0.029), "A1&!A2": (0.055, 0.030)}
    tables = {("B1", when): {"cell_rise": flat(rise), "cell_fall": flat(fall)} for when, (rise, fall) in delays.items()}
    state = timing.sensitise(dict(stage("fall", "rise", "B1"), cell="sg13g2_a21oi_2", output="Y"),
                             {"arcs": A21OI[::order]}, tables)
    assert state["when"] == "A1&!A2"


def test_slowest_over_both_edges_counts_the_return_edge():
    # The first state is slower on the stage's own edge, the second on the return edge, by more
    delays = {"!A1&!A2": (0.050, 0.030), "!A1&A2": (0.046, 0.060), "A1&!A2": (0.040, 0.030)}
    tables = {("B1", when): {"cell_rise": flat(rise), "cell_fall": flat(fall)} for when, (rise, fall) in delays.items()}
    state = timing.sensitise(dict(stage("fall", "rise", "B1"), cell="sg13g2_a21oi_2", output="Y"), {"arcs": A21OI}, tables)
    assert state["when"] == "!A1&A2"


A21OI_TABLES = {("B1", when): {"cell_rise": flat(rise), "cell_fall": flat(fall)}
                for when, (rise, fall) in {"!A1&!A2": (0.040, 0.030), "!A1&A2": (0.046, 0.029),
                                           "A1&!A2": (0.055, 0.030)}.items()}


def a21oi_stage():
    return dict(stage("fall", "rise", "B1"), cell="sg13g2_a21oi_2", output="Y")


def test_a_constant_side_pin_takes_the_slowest_state_that_agrees_with_it():
    # A1&!A2 is the slowest, but the netlist ties A1 low
    state = timing.sensitise(a21oi_stage(), {"arcs": A21OI}, A21OI_TABLES, {"_162_/A1": 0})
    assert state["when"] == "!A1&A2"
    state = timing.sensitise(a21oi_stage(), {"arcs": A21OI}, A21OI_TABLES, {"_162_/A1": 0, "_162_/A2": 0})
    assert state["when"] == "!A1&!A2"


def test_a_constant_of_another_instance_changes_nothing():
    state = timing.sensitise(a21oi_stage(), {"arcs": A21OI}, A21OI_TABLES, {"_163_/A1": 0, "_1620/A2": 0})
    assert state["when"] == "A1&!A2"


def test_constants_that_no_state_agrees_with_fail():
    with pytest.raises(TimeError, match="no state of B1 with that edge agrees with the constants"):
        timing.sensitise(a21oi_stage(), {"arcs": A21OI}, A21OI_TABLES, {"_162_/A1": 1, "_162_/A2": 1})


def test_edge_pair_that_no_state_gives_fails():
    with pytest.raises(TimeError, match="no state of A gives X rise on A rise"):
        timing.sensitise(stage("rise", "rise"), {"arcs": XOR["arcs"][1:]}, xor_tables((0.05, 0.06), (0.07, 0.08)))


def test_state_without_its_timing_group_fails():
    tables = xor_tables((0.05, 0.06), (0.07, 0.08))
    del tables[("A", "B")]
    with pytest.raises(TimeError, match="no timing group for A when B"):
        timing.sensitise(stage("rise", "fall"), XOR, tables)


# REPORT_DCALC
# OpenSTA prints the groups of a pin in the reverse of file order: two arcs for a unate group, four for a
# non-unate one.

MUX_ORDER = [("!A0&A1", "positive_unate"), ("A0&!A1", "negative_unate"), ("", "non_unate")]
MUX_DCALC = """\
S v -> X v
Delay = 0.230370
S ^ -> X v
Delay = 0.234265
S ^ -> X ^
Delay = 0.217965
S v -> X ^
Delay = 0.214155
S ^ -> X v
Delay = 0.234265
S v -> X ^
Delay = 0.214155
S ^ -> X ^
Delay = 0.184399
S v -> X v
Delay = 0.202570
""".splitlines()


@pytest.mark.parametrize("when, edges, delay", [("A0&!A1", ("rise", "fall"), 0.234265), ("A0&!A1", ("fall", "rise"), 0.214155),
                                                ("!A0&A1", ("rise", "rise"), 0.184399), ("!A0&A1", ("fall", "fall"), 0.202570),
                                                ("", ("fall", "fall"), 0.230370)])
def test_stage_delay_of_each_group_and_edge(when, edges, delay):
    assert timing.stage_delay(MUX_DCALC, MUX_ORDER, when, *edges) == delay


def test_stage_delay_of_a_unate_group_with_the_wrong_edges_fails():
    with pytest.raises(TimeError, match="0 arcs rise to rise"):
        timing.stage_delay(MUX_DCALC, MUX_ORDER, "A0&!A1", "rise", "rise")


def test_stage_delay_with_an_arc_missing_fails():
    with pytest.raises(TimeError, match="7 arcs"):
        timing.stage_delay(MUX_DCALC[:-2], MUX_ORDER, "A0&!A1", "rise", "fall")


def test_dcalc_without_a_delay_fails():
    with pytest.raises(TimeError, match="no delay for"):
        timing.dcalc_delays(["S v -> X v", "S ^ -> X v", "Delay = 0.2"])


def test_stage_delay_of_an_unknown_when_fails():
    with pytest.raises(TimeError, match="no timing group with when nokit"):
        timing.stage_delay(MUX_DCALC, MUX_ORDER, "nokit", "rise", "fall")


# REPORT_POWER

POWER = """\
        Internal       Switching         Leakage           Total
           Power           Power           Power           Power (Watts)
----------------------------------------------------------------
 3.229597860e-05 7.037581236e-05 6.614264692e-10 1.026724567e-04 u_sel
 0.000000000e+00 0.000000000e+00 4.065879924e-11 4.065879924e-11 _093_
""".splitlines()


def test_power_rows_by_instance():
    rows = timing.power_rows(POWER)
    assert rows["u_sel"] == {"internal": 3.229597860e-05, "switching": 7.037581236e-05, "leakage": 6.614264692e-10}
    assert rows["_093_"]["internal"] == 0.0


def test_power_row_of_a_name_with_escaped_brackets_keys_by_the_plain_name():
    rows = timing.power_rows(POWER[:3] + [" 1.0e-06 2.0e-06 3.0e-10 3.0003e-06 m.slice\\[0\\].u.u_inv"])
    assert list(rows) == ["m.slice[0].u.u_inv"]


def test_power_row_that_does_not_add_up_fails():
    lines = POWER[:3] + [" 3.2e-05 7.0e-05 6.6e-10 1.1e-04 u_sel"]
    with pytest.raises(TimeError, match="u_sel does not add up"):
        timing.power_rows(lines)


def test_power_report_without_rows_fails():
    with pytest.raises(TimeError, match="no instance row"):
        timing.power_rows(POWER[:3])


# OUTPUT SCAN

def test_one_warning_line_fails_the_session(tmp_path):
    script = tmp_path / "warns.tcl"
    script.write_text('puts "all fine"\nputs "Warning: nokit is not a library"\n')
    with pytest.raises(TimeError, match="Warning: nokit is not a library"):
        timing.run_sta(script, {}, tmp_path, "run")


def test_a_quiet_session_passes(tmp_path):
    script = tmp_path / "quiet.tcl"
    script.write_text('puts "halo endpoint y 1.5"\n')
    assert "halo endpoint y 1.5" in timing.run_sta(script, {"top": "csp"}, tmp_path, "run")


def test_settings_with_spaces_and_lists_reach_tcl_as_words(tmp_path):
    script = tmp_path / "echo.tcl"
    script.write_text('puts "halo words [llength $halo(held)] [lindex $halo(held) 2] $halo(name)"\n')
    printed = timing.run_sta(script, {"held": ["_111_/A1", 1, "_111_/A2", 0], "name": "a b"}, tmp_path, "run")
    assert "halo words 4 _111_/A2 a b" in printed


# STUDY CELLS

def study_path(cells):
    stages = [{"cell": cell, "input": "A"} for cell in cells]
    return {"name": "path0", "start": "sel", "end": "gt", "slack": 0.5, "stages": stages,
            "edges": {"rise": {"arrival": 0.7}, "fall": {"arrival": 0.9}}}


def test_report_names_the_study_cells_on_the_paths_and_on_none(capsys):
    held = timing.report("tt", [study_path(timing.STUDY[:2]), study_path(["sg13g2_inv_1", "sg13g2_nor4_2"])],
                         {"gt": [(0.5, ())]})
    out = capsys.readouterr().out
    assert held == ["sg13g2_nand3_1", "sg13g2_a21oi_2", "sg13g2_nor4_2"]
    assert "study cells on the paths at tt: sg13g2_nand3_1 sg13g2_a21oi_2 sg13g2_nor4_2; on no path: sg13g2_xor2_1 " \
           "sg13g2_mux2_1 sg13g2_buf_8" in out


def test_report_counts_the_paths_of_each_endpoint(capsys):
    paths = [dict(study_path(["sg13g2_inv_1"]), end=end) for end in ("gt", "eq", "gt")]
    timing.report("tt", paths, {"eq": [(0.4, ())], "gt": [(0.3, ())], "ne": [(0.9, ())]})
    out = capsys.readouterr().out
    assert "paths from each endpoint: gt 2, eq 1, ne 0" in out
    assert "the design has 3 distinct paths, fewer than 10" in out


def test_report_of_ten_paths_says_nothing_of_fewer(capsys):
    timing.report("tt", [study_path(["sg13g2_inv_1"])] * 10, {"gt": [(0.5, ())]})
    assert "fewer than" not in capsys.readouterr().out


# PORT LOADS AND CLOCK

def test_port_loads_add_pin_and_wire_capacitance():
    printed = ["halo port gt 1.23e-14 0.0", "halo port y[7] 1.0e-14 2.0e-15", "halo load _113_ sg13g2_inv_1"]
    assert timing.port_loads(printed) == {"gt": 0.0123, "y[7]": 0.012}


@pytest.mark.parametrize("line", ["halo port gt 1.23e-14", "halo port gt nokit 0.0", "halo port gt 1e-14 0 0"])
def test_garbled_port_line_fails(line):
    with pytest.raises(TimeError, match="unparsed port line"):
        timing.port_loads([line])


def test_clock_period_of_one_line():
    assert timing.clock_period(["halo period 2.000000", "halo end"]) == 2.0


@pytest.mark.parametrize("printed, match", [([], "0 clock period lines"),
                                            (["halo period 2.0", "halo period 3.0"], "2 clock period lines"),
                                            (["halo period nokit"], "unparsed clock period"),
                                            (["halo period 0.0"], "the clock period is 0.0 ns")])
def test_missing_or_garbled_clock_period_fails(printed, match):
    with pytest.raises(TimeError, match=match):
        timing.clock_period(printed)
