import itertools
import json
import re
from pathlib import Path

import pytest

from halo_rail import arcs, kit
from halo_rail.arcs import ArcError

CASES = Path(__file__).parent / "cases"

EDGES = {"sg13g2_nand3_1": (6, 18), "sg13g2_a21oi_2": (10, 14), "sg13g2_xor2_1": (8, 0), "sg13g2_mux2_1": (12, 12),
         "sg13g2_nor4_2": (8, 56), "sg13g2_buf_8": (2, 0), "sg13g2_inv_1": (2, 0), "sg13g2_nand2_1": (4, 4)}

LOGIC = {
    "sg13g2_nand3_1": lambda A, B, C: not (A and B and C),
    "sg13g2_a21oi_2": lambda A1, A2, B1: not ((A1 and A2) or B1),
    "sg13g2_xor2_1": lambda A, B: A != B,
    "sg13g2_mux2_1": lambda A0, A1, S: A1 if S else A0,
    "sg13g2_nor4_2": lambda A, B, C, D: not (A or B or C or D),
    "sg13g2_buf_8": lambda A: A,
    "sg13g2_inv_1": lambda A: not A,
    "sg13g2_nand2_1": lambda A, B: not (A and B),
}


@pytest.fixture(scope="module")
def described():
    cells = kit.read_netlists(kit.CELLS)
    return {name: arcs.describe(cell) for name, cell in cells.items()}


def liberty_function(text, values):
    """Value of a Liberty function string (! before * before +) for one input vector."""
    expression = re.sub(r"\w+", lambda match: str(bool(values[match[0]])), text)
    expression = expression.replace("!", " not ").replace("*", " and ").replace("+", " or ")
    return int(eval(expression))


# COUNTS

def test_plan_lists_every_cell():
    assert sorted(EDGES) == sorted(kit.CELLS)


@pytest.mark.parametrize("name", kit.CELLS)
def test_arc_and_hidden_edge_counts(described, name):
    assert (described[name]["arc_edges"], described[name]["hidden_edges"]) == EDGES[name]
    assert described[name]["arc_edges"] == 2 * len(described[name]["arcs"])
    assert described[name]["hidden_edges"] == 2 * len(described[name]["hidden"])


@pytest.mark.parametrize("name", kit.CELLS)
def test_every_side_vector_is_an_arc_or_hidden(described, name):
    inputs = described[name]["inputs"]
    assert len(described[name]["arcs"]) + len(described[name]["hidden"]) == len(inputs) * 2 ** (len(inputs) - 1)


# FUNCTIONS

@pytest.mark.parametrize("name", kit.CELLS)
def test_truth_table_matches_the_cell_logic(described, name):
    inputs = described[name]["inputs"]
    (output,) = described[name]["outputs"]
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        expected = int(LOGIC[name](**dict(zip(inputs, bits))))
        assert described[name]["truth"]["".join(map(str, bits))][output] == expected, bits


@pytest.mark.parametrize("name", kit.CELLS)
def test_function_string_evaluates_to_the_truth_table(described, name):
    inputs = described[name]["inputs"]
    (output,) = described[name]["outputs"]
    text = described[name]["functions"][output]
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        values = dict(zip(inputs, bits))
        assert liberty_function(text, values) == int(LOGIC[name](**values)), (text, bits)


def test_function_string_of_a_constant():
    table = {(0,): {"Y": 1}, (1,): {"Y": 1}}
    assert arcs.function_string(["A"], table, "Y") == "1"


# STATES

def test_a21oi_2_b1_has_three_when_states(described):
    b1 = [state for state in described["sg13g2_a21oi_2"]["arcs"] if state["pin"] == "B1"]
    assert sorted(state["when"] for state in b1) == sorted(["!A1&!A2", "!A1&A2", "A1&!A2"])
    assert {state["sense"] for state in b1} == {"negative"}
    assert "A1 == 1'b1 && A2 == 1'b0" in {state["sdf_cond"] for state in b1}


def test_a21oi_2_b1_hidden_only_with_a1_and_a2_high(described):
    hidden = [state for state in described["sg13g2_a21oi_2"]["hidden"] if state["pin"] == "B1"]
    assert [(state["when"], state["level"]) for state in hidden] == [("A1&A2", 0)]


@pytest.mark.parametrize("pin, other", [("A", "B"), ("B", "A")])
def test_xor2_senses_split_by_the_other_input(described, pin, other):
    states = {state["side"][other]: state for state in described["sg13g2_xor2_1"]["arcs"] if state["pin"] == pin}
    assert states[0]["sense"] == "positive" and states[0]["when"] == "!" + other
    assert states[1]["sense"] == "negative" and states[1]["when"] == other


def test_mux2_select_senses(described):
    select = {state["when"]: state["sense"] for state in described["sg13g2_mux2_1"]["arcs"] if state["pin"] == "S"}
    assert select == {"!A0&A1": "positive", "A0&!A1": "negative"}


def test_nor4_2_d_hidden_state_of_the_settling_case(described):
    keys = {state["key"]: state for state in described["sg13g2_nor4_2"]["hidden"]}
    assert keys["D.A1.B0.C0"]["when"] == "A&!B&!C"
    assert keys["D.A1.B0.C0"]["level"] == 0


def test_inv_1_arc_has_no_side_inputs(described):
    (state,) = described["sg13g2_inv_1"]["arcs"]
    assert state["when"] == "" and state["key"] == "A.any" and state["sense"] == "negative"


# DRIVE STRENGTH

@pytest.mark.parametrize("vector, expected", [
    ("0001", {"Y": "strong", "net1": "strong", "net2": "strong", "net3": "strong"}),
    ("1000", {"Y": "strong", "net1": "weak", "net2": "weak", "net3": "weak"}),
    ("1001", {"Y": "strong", "net1": "floating", "net2": "floating", "net3": "floating"}),
    ("0101", {"Y": "strong", "net1": "floating", "net2": "floating", "net3": "strong"}),
])
def test_nor4_2_stack_nodes(described, vector, expected):
    assert described["sg13g2_nor4_2"]["drive"][vector] == expected


def test_mux2_1_node_passed_high_through_an_nmos_is_weak(described):
    drive = described["sg13g2_mux2_1"]["drive"]["010"]
    assert drive["net3"] == "weak" and drive["net5"] == "floating"
    assert all(drive[node] == "strong" for node in ("X", "Sb", "net1", "net4", "net6"))


def test_drive_covers_outputs_and_internal_nodes_only(described):
    for name, cell in described.items():
        for drive in cell["drive"].values():
            assert set(cell["outputs"]) <= set(drive)
            assert not set(drive) & set(cell["inputs"] + ["VDD", "VSS"])


def test_weak_output_of_a_pass_nmos():
    cell = case_cell("pass")
    assert arcs.drive(cell, {"A": 0, "B": 1}) == {"Y": "weak", "net1": "strong"}
    assert arcs.drive(cell, {"A": 1, "B": 1}) == {"Y": "strong", "net1": "strong"}
    assert arcs.drive(cell, {"A": 1, "B": 0}) == {"Y": "floating", "net1": "strong"}


# BROKEN NETLISTS

def case_cell(name):
    return kit.parse_subckt((CASES / f"{name}.spice").read_text(), f"case_{name}")


def test_vdd_fighting_vss():
    with pytest.raises(ArcError, match="fights"):
        arcs.describe(case_cell("fight"))


def test_floating_output():
    with pytest.raises(ArcError, match="floats"):
        arcs.describe(case_cell("floating"))


def test_floating_output_only_for_its_vector():
    cell = case_cell("floating")
    assert arcs.evaluate(cell, {"A": 0, "B": 0})["Y"] == 1
    assert arcs.evaluate(cell, {"A": 0, "B": 1}).get("Y") is None


def test_evaluate_without_every_input():
    cell = kit.read_netlists(["sg13g2_nand2_1"])["sg13g2_nand2_1"]
    with pytest.raises(ArcError, match="B"):
        arcs.evaluate(cell, {"A": 1})


# STEP

def test_step_writes_one_file_per_cell(tmp_path):
    kit.prepare("tt", ["sg13g2_nand2_1"], tmp_path / "kit")
    assert arcs.main(["--kit", str(tmp_path / "kit"), "--cells", "sg13g2_nand2_1", "--out", str(tmp_path / "arcs")]) == 0
    written = json.loads((tmp_path / "arcs" / "sg13g2_nand2_1.json").read_text())
    assert written == arcs.load(tmp_path / "arcs", "sg13g2_nand2_1")
    assert (written["arc_edges"], written["hidden_edges"]) == (4, 4)


def test_step_with_a_cell_not_prepared(tmp_path, capsys):
    kit.prepare("tt", ["sg13g2_nand2_1"], tmp_path / "kit")
    assert arcs.main(["--kit", str(tmp_path / "kit"), "--cells", "sg13g2_inv_1", "--out", str(tmp_path / "arcs")]) == 1
    assert "sg13g2_inv_1" in capsys.readouterr().err


def test_load_before_the_step(tmp_path):
    with pytest.raises(ArcError, match="missing"):
        arcs.load(tmp_path, "sg13g2_inv_1")
