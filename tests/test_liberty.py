import re
import subprocess

import numpy as np
import pytest
from liberty.parser import parse_liberty

from halo_rail import arcs, kit, liberty
from halo_rail.liberty import LibertyError

SLEWS = [0.01, 0.1, 1.0]               # ns, holds the 0.1 ns reference slew
LOADS = [0.0, 0.005, 0.05]             # pF, holds the 5 fF reference load
DELAY = [[10e-12, 20e-12, 90e-12], [15e-12, 25e-12, 95e-12], [40e-12, 50e-12, 120e-12]]
TRANSITION = [[20e-12, 40e-12, 3.0e-9], [30e-12, 50e-12, 3.1e-9], [60e-12, 90e-12, 3.2e-9]]
NS = 1e-9


@pytest.fixture(scope="module")
def prepared(tmp_path_factory):
    return kit.prepare("tt", kit.CELLS, tmp_path_factory.mktemp("kit"))


@pytest.fixture(scope="module")
def described():
    cells = kit.read_netlists(kit.CELLS)
    return {name: arcs.describe(cell) for name, cell in cells.items()}


def edge_key(state, rising):
    return f"{state['key']}.{'rise' if rising else 'fall'}"


def make_record(described, changes=None, slews=SLEWS, loads=LOADS):
    """Small tables for every edge of a cell; changes maps an edge key to tables that replace the defaults."""
    edges = {}
    for kind in ("arcs", "hidden"):
        for state in described[kind]:
            for rising in (True, False):
                columns = len(loads) if kind == "arcs" else 1
                entry = {"kind": kind, "state": state, "rising": rising,
                         "loads": loads if kind == "arcs" else [0.005],
                         "energy": np.full((len(slews), columns), 2e-15).tolist(),
                         "charge": np.full((len(slews), columns), 5e-15).tolist(),
                         "input_charge": np.full((len(slews), columns), 1.2e-15 if rising else -1.2e-15).tolist()}
                if kind == "arcs":
                    entry["delay"] = DELAY
                    entry["transition"] = TRANSITION
                entry.update((changes or {}).get(edge_key(state, rising), {}))
                edges[edge_key(state, rising)] = entry
    leakage = {key: (10 + number) * 1e-12 for number, key in enumerate(sorted(described["truth"]))}
    return {"cell": described["cell"], "corner": "tt", "vdd": 1.2, "slews": slews, "loads": loads, "alpha": 0.6,
            "leakage": leakage, "edges": edges}


def write(prepared, described, changes=None, **axes):
    return liberty.write_cell("tt", described["cell"], prepared, described, make_record(described, changes, **axes))


def cell_group(text):
    (cell,) = parse_liberty(text).get_groups("cell")
    return cell


def pin_group(text, name):
    (pin,) = [pin for pin in cell_group(text).get_groups("pin") if str(pin.args[0]).strip('"') == name]
    return pin


def filled(value):
    return np.full((3, 3), value).tolist()


def sta_messages(tmp_path, path):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nexit\n")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                         timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    return [line for line in (run.stdout + run.stderr).splitlines() if re.match(r"\s*(Warning|Error)\b", line)]


# FORMAT

def test_number_format():
    assert liberty.number(-0.0) == "0"
    assert liberty.number(0.00123456789) == "0.00123457"
    assert liberty.index([0.0, 0.005, 2.5074]) == '"0, 0.005, 2.5074"'


# MAX CAPACITANCE

def transition_edges(tables):
    return lambda state, rising: {"transition": tables[(state["key"], rising)]}


def crossing_rows(loads_crossing):
    """A transition table (s) whose rows reach 2.5 ns at the given loads of the axis [0, 0.1, 0.2] pF."""
    rows = []
    for load in loads_crossing:
        slope = 2.5 / load
        rows.append([slope * value * NS for value in (0.0, 0.1, 0.2)])
    return rows


def one_arc_edges():
    table = [[1.0 * NS, 2.0 * NS, 3.0 * NS]]
    return transition_edges({("A.any", True): table, ("A.any", False): table})


@pytest.mark.parametrize("limit, expected", [(2.5, 0.15), (2.0, 0.1), (0.5, 0.0), (3.0, 0.2)],
                         ids=["at the crossing", "on a grid load", "at the first load", "at the largest load"])
def test_max_capacitance_of_one_arc(limit, expected):
    assert liberty.max_capacitance([{"key": "A.any"}], one_arc_edges(), [0.0, 0.1, 0.2], limit, NS) == pytest.approx(expected)


def test_max_capacitance_just_past_the_largest_load():
    with pytest.raises(LibertyError):
        liberty.max_capacitance([{"key": "A.any"}], one_arc_edges(), [0.0, 0.1, 0.2], 3.0001, NS)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_max_capacitance_least_over_arcs(order):
    states = [{"key": "A.B1"}, {"key": "B.A1"}]
    tables = {("A.B1", True): crossing_rows([0.15]), ("A.B1", False): crossing_rows([0.15]),
              ("B.A1", True): crossing_rows([0.12]), ("B.A1", False): crossing_rows([0.12])}
    chosen = [states[index] for index in order]
    assert liberty.max_capacitance(chosen, transition_edges(tables), [0.0, 0.1, 0.2], 2.5, NS) == pytest.approx(0.12)


@pytest.mark.parametrize("rise, fall", [(0.15, 0.12), (0.12, 0.15)])
def test_max_capacitance_least_over_rise_and_fall(rise, fall):
    tables = {("A.any", True): crossing_rows([rise]), ("A.any", False): crossing_rows([fall])}
    assert liberty.max_capacitance([{"key": "A.any"}], transition_edges(tables), [0.0, 0.1, 0.2], 2.5, NS) \
        == pytest.approx(0.12)


@pytest.mark.parametrize("rows", [[0.15, 0.12], [0.12, 0.15]])
def test_max_capacitance_least_over_slews(rows):
    tables = {("A.any", True): crossing_rows(rows), ("A.any", False): crossing_rows(rows)}
    assert liberty.max_capacitance([{"key": "A.any"}], transition_edges(tables), [0.0, 0.1, 0.2], 2.5, NS) \
        == pytest.approx(0.12)


def test_max_capacitance_written_is_the_least_over_b1_states(prepared, described):
    a21oi = described["sg13g2_a21oi_2"]
    slow = next(state for state in a21oi["arcs"] if state["pin"] == "B1" and state["when"] == "!A1&A2")
    early = [[20e-12, 40e-12, 1.5e-9], [30e-12, 50e-12, 1.5e-9], [60e-12, 90e-12, 5.0e-9]]
    text = write(prepared, a21oi, {edge_key(slow, False): {"transition": early}})
    expected = 0.005 + (2.5074 - 0.09) / (5.0 - 0.09) * (0.05 - 0.005)
    assert float(pin_group(text, "Y")["max_capacitance"]) == pytest.approx(expected, rel=1e-5)


# TIMING GROUPS

def timing_values(lines, name):
    text = "\n".join(lines)
    match = re.search(rf"{name} \(\w+\) \{{.*?values \((.*?)\);", text, re.S)
    return np.array([[float(word) for word in row.split(",")] for row in re.findall(r'"([^"]*)"', match[1])])


def two_states():
    first = {"key": "B1.A10.A20", "sense": "negative", "when": "!A1&!A2", "sdf_cond": "A1 == 1'b0 && A2 == 1'b0"}
    second = {"key": "B1.A11.A20", "sense": "negative", "when": "A1&!A2", "sdf_cond": "A1 == 1'b1 && A2 == 1'b0"}
    tables = {
        (first["key"], False): {"delay": [[1e-12, 5e-12], [3e-12, 2e-12]], "transition": [[10e-12, 50e-12], [30e-12, 20e-12]]},
        (second["key"], False): {"delay": [[2e-12, 4e-12], [1e-12, 6e-12]], "transition": [[200e-12, 400e-12], [100e-12, 600e-12]]},
        (first["key"], True): {"delay": [[7e-12, 1e-12], [1e-12, 1e-12]], "transition": [[70e-12, 1e-12], [1e-12, 1e-12]]},
        (second["key"], True): {"delay": [[1e-12, 8e-12], [1e-12, 1e-12]], "transition": [[1e-12, 80e-12], [1e-12, 1e-12]]},
    }
    return first, second, lambda state, rising: tables[(state["key"], rising)]


@pytest.mark.parametrize("swap", [False, True])
def test_timing_group_without_when_takes_the_slowest_state_per_entry(swap):
    first, second, edge = two_states()
    group = [second, first] if swap else [first, second]
    lines = liberty.timing_group("cell", "B1", "negative", group, edge, [0.01, 0.1], [0.0, 0.005], 1e-9, None)
    assert timing_values(lines, "cell_rise") == pytest.approx(np.array([[0.002, 0.005], [0.003, 0.006]]))
    assert timing_values(lines, "rise_transition") == pytest.approx(np.array([[0.2, 0.05], [0.03, 0.6]]))
    assert timing_values(lines, "cell_fall") == pytest.approx(np.array([[0.007, 0.008], [0.001, 0.001]]))
    assert timing_values(lines, "fall_transition") == pytest.approx(np.array([[0.07, 0.08], [0.001, 0.001]]))
    assert not any("when" in line for line in lines)


def test_timing_group_of_one_state_carries_its_when():
    first, _, edge = two_states()
    lines = liberty.timing_group("cell", "B1", "negative", [first], edge, [0.01, 0.1], [0.0, 0.005], 1e-9, first)
    assert '        when : "!A1&!A2";' in lines
    assert "        sdf_cond : \"A1 == 1'b0 && A2 == 1'b0\";" in lines
    assert timing_values(lines, "cell_rise") == pytest.approx(np.array([[0.001, 0.005], [0.003, 0.002]]))


def test_timing_group_rise_comes_from_the_falling_input_of_a_negative_arc():
    first, _, edge = two_states()
    lines = liberty.timing_group("cell", "B1", "negative", [first], edge, [0.01, 0.1], [0.0, 0.005], 1e-9, first)
    assert timing_values(lines, "cell_fall") == pytest.approx(np.array([[0.007, 0.001], [0.001, 0.001]]))


def test_a21oi_2_b1_has_three_timing_groups_and_a_worst_one(prepared, described):
    text = write(prepared, described["sg13g2_a21oi_2"])
    groups = [group for group in pin_group(text, "Y").get_groups("timing") if str(group["related_pin"]).strip('"') == "B1"]
    whens = sorted(str(group["when"]).strip('"') for group in groups if group["when"] is not None)
    assert whens == sorted(["!A1&!A2", "!A1&A2", "A1&!A2"])
    assert len(groups) == 4


@pytest.mark.parametrize("pin, other", [("A", "B"), ("B", "A")])
def test_xor2_1_senses_split_by_the_other_input(prepared, described, pin, other):
    text = write(prepared, described["sg13g2_xor2_1"])
    groups = [group for group in pin_group(text, "X").get_groups("timing") if str(group["related_pin"]).strip('"') == pin]
    senses = {str(group["when"]).strip('"') if group["when"] is not None else None: str(group["timing_sense"])
              for group in groups}
    assert senses == {"!" + other: "positive_unate", other: "negative_unate", None: "non_unate"}
    assert len(groups) == 3


def test_xor2_1_group_without_when_takes_the_slower_sense(prepared, described):
    slow = [[value * 3 for value in row] for row in DELAY]
    arc = next(state for state in described["sg13g2_xor2_1"]["arcs"] if state["pin"] == "A" and state["side"] == {"B": 1})
    text = write(prepared, described["sg13g2_xor2_1"], {edge_key(arc, False): {"delay": slow}})
    (worst,) = [group for group in pin_group(text, "X").get_groups("timing")
                if str(group["related_pin"]).strip('"') == "A" and group["when"] is None]
    rise = np.array([[float(value) for value in str(row).strip('"').split(",")]
                     for row in worst.get_groups("cell_rise")[0]["values"]])
    assert rise == pytest.approx(np.array(slow) / NS)


def test_mux2_1_select_carries_hidden_power_where_the_output_stays(prepared, described):
    text = write(prepared, described["sg13g2_mux2_1"])
    groups = pin_group(text, "S").get_groups("internal_power")
    assert sorted(str(group["when"]).strip('"') for group in groups) == ["!A0&!A1", "A0&A1"]
    for group in groups:
        assert group["related_pin"] is None and str(group["related_pg_pin"]) == "VDD"
        assert group.get_groups("rise_power") and group.get_groups("fall_power")
    timing = [str(group["when"]).strip('"') for group in pin_group(text, "X").get_groups("timing")
              if str(group["related_pin"]).strip('"') == "S" and group["when"] is not None]
    assert sorted(timing) == ["!A0&A1", "A0&!A1"]


# PIN CAPACITANCE

def b1_charges(described, rise, fall):
    states = [state for state in described["arcs"] if state["pin"] == "B1"]
    changes = {}
    for state, up, down in zip(states, rise, fall):
        changes[edge_key(state, True)] = {"input_charge": filled(up)}
        changes[edge_key(state, False)] = {"input_charge": filled(-down)}
    return changes


@pytest.mark.parametrize("rise", [[3.6e-15, 2.4e-15, 1.2e-15], [1.2e-15, 2.4e-15, 3.6e-15]])
def test_pin_capacitance_takes_the_largest_state(prepared, described, rise):
    changes = b1_charges(described["sg13g2_a21oi_2"], rise, [1.2e-15, 1.2e-15, 1.2e-15])
    pin = pin_group(write(prepared, described["sg13g2_a21oi_2"], changes), "B1")
    assert float(pin["rise_capacitance"]) == pytest.approx(3.6e-15 / 1.2 / 1e-12, rel=1e-5)
    assert float(pin["fall_capacitance"]) == pytest.approx(1.2e-15 / 1.2 / 1e-12, rel=1e-5)


@pytest.mark.parametrize("rise, fall", [(3.6e-15, 2.4e-15), (2.4e-15, 3.6e-15)])
def test_pin_capacitance_is_the_larger_of_rise_and_fall(prepared, described, rise, fall):
    changes = b1_charges(described["sg13g2_a21oi_2"], [rise] * 3, [fall] * 3)
    pin = pin_group(write(prepared, described["sg13g2_a21oi_2"], changes), "B1")
    assert float(pin["capacitance"]) == pytest.approx(3.6e-15 / 1.2 / 1e-12, rel=1e-5)


def test_pin_capacitance_read_at_the_reference_point(prepared, described):
    (state,) = described["sg13g2_inv_1"]["arcs"]
    table = filled(9e-15)
    table[1][1] = 2.4e-15
    pin = pin_group(write(prepared, described["sg13g2_inv_1"], {edge_key(state, True): {"input_charge": table}}), "A")
    assert float(pin["rise_capacitance"]) == pytest.approx(2.0e-3, rel=1e-5)


# POWER

def test_internal_power_rise_comes_from_the_falling_input_of_an_inverter(prepared, described):
    (state,) = described["sg13g2_inv_1"]["arcs"]
    changes = {edge_key(state, False): {"energy": filled(3e-15)}, edge_key(state, True): {"energy": filled(5e-15)}}
    (group,) = pin_group(write(prepared, described["sg13g2_inv_1"], changes), "Y").get_groups("internal_power")
    assert group.get_groups("rise_power")[0].get_array("values") == pytest.approx(np.full((3, 3), 0.003))
    assert group.get_groups("fall_power")[0].get_array("values") == pytest.approx(np.full((3, 3), 0.005))
    assert group["when"] is None


def test_hidden_power_follows_the_input_edge(prepared, described):
    nand = described["sg13g2_nand2_1"]
    state = next(state for state in nand["hidden"] if state["pin"] == "A")
    changes = {edge_key(state, True): {"energy": [[1e-15], [2e-15], [3e-15]]},
               edge_key(state, False): {"energy": [[4e-15], [5e-15], [6e-15]]}}
    pin = pin_group(write(prepared, nand, changes), "A")
    (group,) = pin.get_groups("internal_power")
    assert str(group["when"]).strip('"') == "!B"
    assert group.get_groups("rise_power")[0].get_array("values") == pytest.approx(np.array([[0.001, 0.002, 0.003]]))
    assert group.get_groups("fall_power")[0].get_array("values") == pytest.approx(np.array([[0.004, 0.005, 0.006]]))


def test_leakage_per_state_and_cell_mean(prepared, described):
    nand = described["sg13g2_nand2_1"]
    cell = cell_group(write(prepared, nand))
    values = {str(group["when"]).strip('"'): float(group["value"]) for group in cell.get_groups("leakage_power")}
    assert values == {"!A&!B": 10.0, "!A&B": 11.0, "A&!B": 12.0, "A&B": 13.0}
    assert float(cell["cell_leakage_power"]) == pytest.approx(11.5)


def test_every_power_group_names_its_supply(prepared, described):
    text = write(prepared, described["sg13g2_a21oi_2"])
    cell = cell_group(text)
    supplies = {str(group.args[0]): str(group["pg_type"]) for group in cell.get_groups("pg_pin")}
    assert supplies == {"VDD": "primary_power", "VSS": "primary_ground"}
    for pin in cell.get_groups("pin"):
        assert (str(pin["related_power_pin"]), str(pin["related_ground_pin"])) == ("VDD", "VSS")
        for group in pin.get_groups("internal_power"):
            assert str(group["related_pg_pin"]) == "VDD"
    assert all(str(group["related_pg_pin"]) == "VDD" for group in cell.get_groups("leakage_power"))
    assert str(pin_group(text, "Y")["function"]).strip('"') == described["sg13g2_a21oi_2"]["functions"]["Y"]
    assert float(cell["area"]) == pytest.approx(prepared["cells"]["sg13g2_a21oi_2"]["area"])


# MISSING OR GARBLED RECORDS

def test_record_without_a_leakage_state(prepared, described):
    nand = described["sg13g2_nand2_1"]
    record = make_record(nand)
    del record["leakage"]["11"]
    with pytest.raises(LibertyError, match="leakage"):
        liberty.write_cell("tt", nand["cell"], prepared, nand, record)


def test_record_without_an_edge(prepared, described):
    nand = described["sg13g2_nand2_1"]
    record = make_record(nand)
    del record["edges"]["A.B1.fall"]
    with pytest.raises(LibertyError, match="A.B1.fall"):
        liberty.write_cell("tt", nand["cell"], prepared, nand, record)


def test_record_whose_grid_lacks_the_reference_point(prepared, described):
    inv = described["sg13g2_inv_1"]
    record = make_record(inv, slews=[0.01, 0.2, 1.0])
    with pytest.raises(LibertyError):
        liberty.write_cell("tt", inv["cell"], prepared, inv, record)


def test_record_whose_transition_never_reaches_the_limit(prepared, described):
    inv = described["sg13g2_inv_1"]
    (state,) = inv["arcs"]
    short = {"transition": filled(1e-9)}
    with pytest.raises(LibertyError):
        write(prepared, inv, {edge_key(state, True): short, edge_key(state, False): short})


def test_input_pin_without_an_arc(prepared, described):
    nand = dict(described["sg13g2_nand2_1"])
    nand["arcs"] = [state for state in nand["arcs"] if state["pin"] != "B"]
    with pytest.raises(LibertyError, match="pin B"):
        write(prepared, nand)


# MERGE

def test_merge_keeps_one_header_and_each_template_once(prepared, described):
    texts = [write(prepared, described["sg13g2_inv_1"]), write(prepared, described["sg13g2_nand2_1"])]
    merged = liberty.merge(texts, "halo_rail_tt")
    assert merged.count("library (") == 1
    assert merged.count("nom_voltage") == 1
    assert merged.count("operating_conditions (") == 1
    assert merged.index("operating_conditions (") < merged.index("default_operating_conditions")
    for cell in ("sg13g2_inv_1", "sg13g2_nand2_1"):
        for template in ("delay", "energy", "hidden"):
            assert len(re.findall(rf"_template \({template}_{cell}\)", merged)) == 1
    cells = [str(cell.args[0]) for cell in parse_liberty(merged).get_groups("cell")]
    assert cells == ["sg13g2_inv_1", "sg13g2_nand2_1"]


def test_merge_with_differing_headers(prepared, described):
    other = dict(prepared, header=dict(prepared["header"], slew_lower_threshold_pct_rise=10.0))
    texts = [write(prepared, described["sg13g2_inv_1"]), write(other, described["sg13g2_nand2_1"])]
    with pytest.raises(LibertyError, match="headers differ"):
        liberty.merge(texts, "halo_rail_tt")


def test_merge_with_a_template_defined_twice_differently(prepared, described):
    texts = [write(prepared, described["sg13g2_inv_1"]),
             write(prepared, described["sg13g2_inv_1"], loads=[0.0, 0.005, 0.06])]
    with pytest.raises(LibertyError, match="template"):
        liberty.merge(texts, "halo_rail_tt")


def test_merge_with_a_cell_twice(prepared, described):
    text = write(prepared, described["sg13g2_inv_1"])
    with pytest.raises(LibertyError, match="twice"):
        liberty.merge([text, text], "halo_rail_tt")


def test_merge_of_nothing():
    with pytest.raises(LibertyError):
        liberty.merge([], "halo_rail_tt")


def test_unclosed_cell_group(prepared, described):
    text = write(prepared, described["sg13g2_inv_1"])
    cut = text.rstrip()[:-1].rstrip()[:-1]
    with pytest.raises(LibertyError, match="not closed"):
        liberty.top_groups(cut)


def test_unclosed_library_group(prepared, described):
    text = write(prepared, described["sg13g2_inv_1"])
    with pytest.raises(LibertyError, match="not closed"):
        liberty.top_groups(text.rstrip()[:-1])


def test_empty_per_cell_file():
    with pytest.raises(LibertyError):
        liberty.top_groups("")


# OPENSTA

def test_sta_reads_each_file_and_the_merge_without_warnings(tmp_path, prepared, described):
    paths = []
    for name in kit.CELLS:
        path = tmp_path / f"{name}.lib"
        path.write_text(write(prepared, described[name]))
        paths.append(path)
    merged = tmp_path / "halo_rail_tt.lib"
    merged.write_text(liberty.merge([path.read_text() for path in paths], "halo_rail_tt"))
    for path in paths + [merged]:
        assert sta_messages(tmp_path, path) == [], path.name


def test_sta_check_sees_a_broken_file(tmp_path, prepared, described):
    path = tmp_path / "broken.lib"
    path.write_text(write(prepared, described["sg13g2_inv_1"]).replace("cell_rise (delay_sg13g2_inv_1)",
                                                                       "cell_rise (delay_nokit)"))
    assert sta_messages(tmp_path, path)
