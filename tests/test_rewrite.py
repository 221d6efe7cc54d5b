import json
from pathlib import Path

import pytest

from halo_rail import kit, package, rewrite, spice
from halo_rail.rewrite import RewriteError

CASES = Path(__file__).parent / "cases"
WRITTEN = (CASES / "written_path.sp").read_text()
INV, NAND = "sg13g2_inv_1", "sg13g2_nand2_1"
VDD = 1.2


def held_path():
    return json.loads((CASES / "written_path.json").read_text())[0]


def edited(old, new, text=WRITTEN):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def rewritten(cells, header, text=WRITTEN, path=None, alpha=0.62):
    return rewrite.rewrite(rewrite.parse(text, "written_path.sp"), path or held_path(), cells, header, VDD, alpha)


def nets_of(circuit, name):
    return next(nets for instance, _, nets in circuit.instances if instance == name)


def rendered(circuit):
    return rewrite.deck(circuit, "ideal", ".include models.spice", 25, "path0_ideal.txt")


def elements(deck, letters):
    return [line.split() for line in deck.splitlines() if line and line[0].upper() in letters]


# PARSE

def test_parse_reads_the_written_deck():
    written = rewrite.parse(WRITTEN)
    assert written.title == "Path from a ^ to gt ^" and written.start == "a"
    assert [(instance.name, instance.cell) for instance in written.instances] == [("u1", INV), ("u3", NAND), ("u2", NAND)]
    assert written.instances[0].nodes == ["u1/Y", "u1/A", "u1/VDD", "u1/VSS"]
    assert written.ties["u2/B"] == 0.0 and written.ties["u3/VDD"] == 1.2
    assert ("u1/Y", "y[7]") in written.wires and ("u2/Y", "gt") in written.wires


def test_parse_reads_names_whose_brackets_write_path_spice_escaped():
    text = WRITTEN.replace("u3", "m.s\\[0\\].u3")
    written = rewrite.parse(text)
    assert [instance.name for instance in written.instances] == ["u1", "m.s[0].u3", "u2"]
    assert ("u1/Y", "m.s[0].u3/A") in written.wires and written.ties["m.s[0].u3/B"] == 0.0


def test_deck_names_an_instance_with_brackets_in_plain_characters(cells, header):
    path = held_path()
    path["loads"] = {"m.s[0].u3": NAND}
    path["load_pins"] = {"m.s[0].u3/A": "u1/Y"}
    path["still"] = {"m.s[0].u3/B": 0}
    deck = rendered(rewritten(cells, header, WRITTEN.replace("u3", "m.s\\[0\\].u3"), path))
    assert [words[0] for words in elements(deck, "X")] == ["Xu1", "Xm_s_0__u3", "Xu2"]


def test_two_instances_of_one_deck_name_fail(cells, header):
    circuit = rewritten(cells, header)
    circuit.instances.append(("u/1", INV, circuit.instances[0][2]))
    circuit.instances.append(("u.1", INV, circuit.instances[0][2]))
    with pytest.raises(RewriteError, match="two instances take the name Xu_1"):
        rendered(circuit)


def test_merge_names_each_net_after_its_port():
    nets = rewrite.merge(rewrite.parse(WRITTEN))
    assert nets["u1/A"] == nets["a"] == "n_a"
    assert nets["u1/Y"] == nets["u2/A"] == nets["u3/A"] == nets["y[7]"] == "n_y_7_"
    assert nets["u2/Y"] == "n_gt"


def test_merge_names_a_net_without_a_port_after_its_driver():
    written = rewrite.Written(start="eq", wires=[("u4/A", "u5/Y")])
    assert rewrite.merge(written, {"u5/Y"})["u4/A"] == "n_u5_Y"
    assert rewrite.merge(written)["u4/A"] == "n_u4_A"
    assert rewrite.merge(written)["eq"] == "n_eq"


def test_merge_gives_a_tied_pin_no_net():
    written = rewrite.Written(start="u1_B", ties={"u1/B": 0.0},
                              instances=[rewrite.Instance("u1", NAND, ["u1/Y", "u1/A", "u1/B"], "stage1")])
    nets = rewrite.merge(written)
    assert "u1/B" not in nets and nets["u1_B"] == "n_u1_B"


def test_merge_refuses_two_nets_of_one_name():
    written = rewrite.Written(start="u1_A", instances=[rewrite.Instance("u1", INV, ["u1/A"], "stage1")])
    with pytest.raises(RewriteError, match="named n_u1_A"):
        rewrite.merge(written)


# HELD PINS AND SUPPLIES

def test_side_pin_takes_the_held_level_where_the_deck_ties_it_low(cells, header):
    circuit = rewritten(cells, header)
    assert nets_of(circuit, "u2") == ["n_gt", "n_y_7_", "vdd_i", "vdd_i", "vss_i"]
    assert circuit.held["u2"] == {"B": 1}


def test_side_pin_takes_the_held_level_where_the_deck_ties_it_high(cells, header):
    path = held_path()
    path["stages"][1]["side"] = {"B": 0}
    circuit = rewritten(cells, header, edited("v1 u2/B 0 0.000", "v1 u2/B 0 1.200"), path)
    assert nets_of(circuit, "u2")[2] == "vss_i"


def test_held_pin_of_a_load_cell_goes_to_the_local_rail(cells, header):
    circuit = rewritten(cells, header)
    assert nets_of(circuit, "u3") == ["n_u3_Y", "n_y_7_", "vss_i", "vdd_i", "vss_i"]
    path = held_path()
    path["still"] = {"u3/B": 1}
    assert nets_of(rewritten(cells, header, path=path), "u3")[2] == "vdd_i"


def test_supplies_go_to_the_local_rails(cells, header):
    circuit = rewritten(cells, header)
    for name, cell, nets in circuit.instances:
        ports = dict(zip(cells[cell].ports, nets))
        assert (ports["VDD"], ports["VSS"]) == ("vdd_i", "vss_i"), name


@pytest.mark.parametrize("level", [1.2011, 1.1989])
def test_supply_tie_just_past_a_millivolt_fails(cells, header, level):
    text = edited("v1 u1/VDD 0 1.200", f"v1 u1/VDD 0 {level}")
    with pytest.raises(RewriteError, match="u1/VDD is not tied to 1.2 V"):
        rewritten(cells, header, text)


@pytest.mark.parametrize("level", [1.2009, 1.1991])
def test_supply_tie_just_inside_a_millivolt_passes(cells, header, level):
    rewritten(cells, header, edited("v1 u1/VDD 0 1.200", f"v1 u1/VDD 0 {level}"))


# LOAD CELLS THE DECK LACKS
# The start port a also drives sg13g2_nand2_1 u4 (B held low) and sg13g2_inv_1 u5, and y[7] drives sg13g2_inv_1
# u6, none of which the written deck holds.

def start_loads(path):
    path["loads"].update(u4=NAND, u5=INV)
    path["load_pins"].update({"u4/A": "u1/A", "u5/A": "u1/A"})
    path["still"]["u4/B"] = 0


def test_load_cells_of_the_start_net_are_added_at_their_held_pins(cells, header):
    path = held_path()
    start_loads(path)
    circuit = rewritten(cells, header, path=path)
    assert nets_of(circuit, "u4") == ["n_u4_Y", "n_a", "vss_i", "vdd_i", "vss_i"]
    assert nets_of(circuit, "u5") == ["n_u5_Y", "n_a", "vdd_i", "vss_i"]
    assert circuit.inputs["u4"] == {"A": "n_a"} and circuit.inputs["u5"] == {"A": "n_a"}
    assert circuit.held["u4"] == {"B": 0} and circuit.held["u5"] == {}
    assert nets_of(circuit, "u3") == ["n_u3_Y", "n_y_7_", "vss_i", "vdd_i", "vss_i"]
    lines = [words for words in elements(rendered(circuit), "X") if words[0] in ("Xu4", "Xu5")]
    assert lines == [["Xu4", "n_u4_Y", "n_a", "vss_i", "vdd_i", "vss_i", NAND], ["Xu5", "n_u5_Y", "n_a", "vdd_i", "vss_i", INV]]


def test_a_load_cell_held_high_is_added_on_the_supply(cells, header):
    path = held_path()
    start_loads(path)
    path["still"]["u4/B"] = 1
    assert nets_of(rewritten(cells, header, path=path), "u4")[2] == "vdd_i"


def test_a_load_cell_of_an_inner_net_that_the_deck_lacks_is_added(cells, header):
    path = held_path()
    path["loads"]["u6"] = INV
    path["load_pins"]["u6/A"] = "u1/Y"
    circuit = rewritten(cells, header, path=path)
    assert nets_of(circuit, "u6") == ["n_u6_Y", "n_y_7_", "vdd_i", "vss_i"]


def test_the_written_deck_is_left_as_it_was(cells, header):
    written = rewrite.parse(WRITTEN)
    path = held_path()
    start_loads(path)
    completed = rewrite.complete(written, path, cells, VDD)
    assert [instance.name for instance in completed.instances] == ["u1", "u3", "u2", "u4", "u5"]
    assert [instance.name for instance in written.instances] == ["u1", "u3", "u2"]
    assert "u4/B" not in written.ties and completed.ties["u4/B"] == 0.0 and completed.ties["u5/VDD"] == VDD


def test_a_load_pin_that_the_deck_ties_low_takes_its_path_net(cells, header):
    """write_path_spice writes a load cell with pins on two path nets under one of them, ties the other pin low and
    still wires it to its own net."""
    text = edited("R1 a u1/A 1.000e-04\n", "R1 a u1/A 1.000e-04\nR2 a u3/B 1.000e-04\n")
    path = held_path()
    path["still"] = {}
    path["load_pins"]["u3/B"] = "u1/A"
    circuit = rewritten(cells, header, text, path)
    assert nets_of(circuit, "u3") == ["n_u3_Y", "n_y_7_", "n_a", "vdd_i", "vss_i"]
    assert circuit.inputs["u3"] == {"A": "n_y_7_", "B": "n_a"} and circuit.held["u3"] == {}


def test_an_added_load_cell_of_a_cell_the_kit_lacks_fails(cells, header):
    path = held_path()
    path["loads"]["u4"] = "sg13g2_nokit_1"
    path["load_pins"]["u4/A"] = "u1/A"
    with pytest.raises(RewriteError, match="the load cell u4 is a sg13g2_nokit_1, which the kit netlist lacks"):
        rewritten(cells, header, path=path)


# RENDERED DECK

def test_only_the_ideal_supplies_return_to_ground(cells, header):
    circuit = rewritten(cells, header)
    sources = elements(rendered(circuit), "VI")
    assert {words[0] for words in sources} == {"VDD", "VSS", "VIN"}
    for words in sources:
        if "0" in words[1:3]:
            assert words[0] in ("VDD", "VSS"), words
    assert next(words for words in sources if words[0] == "VDD")[1:3] == ["vdd_i", "0"]
    assert next(words for words in sources if words[0] == "VSS")[1:3] == ["vss_i", "0"]
    assert next(words for words in sources if words[0] == "VIN")[1:3] == ["n_a", "vss_i"]


def test_port_loads_split_by_alpha(cells, header):
    alpha = kit.alpha(cells[INV])
    assert abs(alpha - 0.5) > 0.05
    deck = rendered(rewritten(cells, header, alpha=alpha))
    capacitors = {}
    for words in elements(deck, "C"):
        capacitors[(words[1], words[2])] = float(words[3])
    for port, net in (("y[7]", "n_y_7_"), ("gt", "n_gt")):
        load = held_path()["ports"][port] * 1e-12
        cp, cn = capacitors[(net, "vdd_i")], capacitors[(net, "vss_i")]
        assert cp + cn == pytest.approx(load, rel=1e-6)
        assert cp / (cp + cn) == pytest.approx(alpha, rel=1e-6)
    assert len(capacitors) == 4


def test_port_loads_follow_an_alpha_that_is_not_the_inverter_one(cells, header):
    circuit = rewritten(cells, header, alpha=0.62)
    assert circuit.loads == [("gt", "n_gt", pytest.approx(0.62 * 0.0123e-12), pytest.approx(0.38 * 0.0123e-12)),
                             ("y[7]", "n_y_7_", pytest.approx(0.62 * 0.02e-12), pytest.approx(0.38 * 0.02e-12))]


def test_every_net_takes_the_prefix_and_loses_its_brackets(cells, header):
    deck = rendered(rewritten(cells, header))
    assert "[" not in deck and "]" not in deck
    for words in elements(deck, "X"):
        assert all(net.startswith("n_") or net in ("vdd_i", "vss_i") for net in words[1:-1]), words
    probes = next(line for line in deck.splitlines() if line.startswith("wrdata"))
    assert probes.split()[2:] == ["v(n_a)", "v(n_y_7_)", "v(n_gt)", "v(vdd_i)", "v(vss_i)", "i(VDD)", "i(VSS)"]


def test_stop_time_is_the_one_that_the_deck_writes(cells, header):
    circuit = rewritten(cells, header)
    written = next(line for line in rendered(circuit).splitlines() if line.startswith("tran ")).split()[2]
    assert float(written) == circuit.stop


def test_package_deck_differs_from_the_ideal_one_by_its_inductors_alone(cells, header):
    circuit = rewritten(cells, header)
    ideal = rendered(circuit).splitlines()
    package_deck = rewrite.deck(circuit, "package", ".include models.spice", 25, "path0_ideal.txt")
    assert package.inductors(package_deck) == {"vdd": pytest.approx(2e-9), "vss": pytest.approx(2e-9)}
    lines = package_deck.splitlines()
    assert lines[0] == ideal[0].replace(", ideal", ", package")
    added = [line for line in lines[1:] if line not in ideal]
    dropped = [line for line in ideal[1:] if line not in lines]
    assert added == ["VDD vdd_p 0 1.2", "LVDD vdd_p vdd_i 2n", "VSS vss_p 0 0", "LVSS vss_i vss_p 2n"]
    assert dropped == ["VDD vdd_i 0 1.2", "VSS vss_i 0 0"]
    assert [line for line in lines[1:] if not line.startswith(("VDD", "VSS", "LVDD", "LVSS"))] == \
        [line for line in ideal[1:] if not line.startswith(("VDD", "VSS"))]


def test_unknown_variant_fails(cells, header):
    with pytest.raises(RewriteError, match="no deck variant 'nokit'"):
        rewrite.deck(rewritten(cells, header), "nokit", "", 25, "path0.txt")


# START RAMP

def edge_time(ramp, first, level):
    (t0, v0), (t1, v1) = ramp[first], ramp[first + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def test_ramp_slews_are_those_of_the_first_stage(cells, header):
    ramp = rewritten(cells, header).ramp
    assert edge_time(ramp, 1, 0.8 * VDD) - edge_time(ramp, 1, 0.2 * VDD) == pytest.approx(0.05e-9)
    assert edge_time(ramp, 3, 0.2 * VDD) - edge_time(ramp, 3, 0.8 * VDD) == pytest.approx(0.08e-9)


def test_ramp_rises_first_and_falls_later(cells, header):
    circuit = rewritten(cells, header)
    times, volts = zip(*circuit.ramp)
    assert list(volts) == [0.0, 0.0, VDD, VDD, 0.0]
    assert all(earlier < later for earlier, later in zip(times, times[1:]))
    assert circuit.rise_at == pytest.approx((times[1] + times[2]) / 2)
    assert circuit.fall_at == pytest.approx((times[3] + times[4]) / 2)
    assert circuit.stop - times[3] == pytest.approx(times[3] - times[1])


@pytest.mark.parametrize("arrivals", [(0.07, 1.9), (1.9, 0.07)])
def test_fall_comes_after_twice_the_longer_arrival(cells, header, arrivals):
    path = held_path()
    for edge, arrival in zip(("rise", "fall"), arrivals):
        path["edges"][edge]["arrival"] = arrival
    ramp = rewritten(cells, header, path=path).ramp
    assert ramp[3][0] - ramp[2][0] > 2 * 1.9e-9
    assert ramp[3][0] - ramp[1][0] < 2 * 1.9e-9 + 1e-9


def test_vdd_comes_from_the_corner(cells, header):
    written = rewrite.parse(WRITTEN.replace("1.200", "1.080"))
    circuit = rewrite.rewrite(written, held_path(), cells, header, 1.08, 0.62)
    assert circuit.ramp[2][1] == 1.08 and "VDD vdd_i 0 1.08" in rendered(circuit)


# GARBLED DECKS

GARBLED = {
    "unparsed": (edited("R3 u1/Y u3/A 1.000e-04", "R3 u1/Y u3/A 1.000e-04\nL1 u1/Y u3/A 1n"), "unparsed line 53"),
    "inner ends dropped": (edited(".ends\n\n.subckt stage3", "\n.subckt stage3"), "inside another that has no .ends"),
    "truncated": (WRITTEN[:WRITTEN.rindex(".ends")], "no .ends"),
    "second source": (edited("+)\n", "+)\nv2 b 0 pwl(0 0 1e-9 1.2)\n"), "line 17 is a second input source"),
    "source to a rail": (edited("v1 a 0 pwl(", "v1 a vss pwl("), "returns to vss, not 0"),
    "no source": (edited("v1 a 0 pwl(", "* v1 a 0 pwl("), "no input source"),
    "no stage": (edited("xstage1 a u1/A stage1\nxstage2 u1/A u1/Y u2/A stage2\nxstage3 u2/A u2/Y gt stage3\n", ""),
                 "no stage"),
    "call nodes": (edited("xstage3 u2/A u2/Y gt stage3", "xstage3 u2/A u2/Y y[7] stage3"), "stage3 is called"),
    "resistance": (edited("R2 u1/Y u2/A 1.000e-04", "R2 u1/Y u2/A 1.0e-4ohm"), "'1.0e-4ohm' is not a number"),
    "tie": (edited("v1 u1/VDD 0 1.200", "v1 u1/VDD 0 1.2V"), "'1.2V' is not a number"),
    "title": (edited("* Path from a ^ to gt ^", "* halo-rail path deck"), "line 1 is not a write_path_spice title"),
    "empty": ("", "line 1 is not a write_path_spice title"),
    "instance twice": (edited("v1 u2/B 0 0.000", "v1 u2/B 0 0.000\nxu3 u3/Y u3/A u3/B u3/VDD u3/VSS sg13g2_nand2_1"),
                       "u3 stands in the deck twice"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_deck_fails(case):
    text, match = GARBLED[case]
    with pytest.raises(RewriteError, match=match):
        rewrite.parse(text, "written_path.sp")


# DECKS THAT DO NOT MATCH THE HELD PATH

def no_loads(path):
    path["loads"] = {}


def held_wired_pin(path):
    path["still"]["u3/A"] = 1


def nothing_still(path):
    path["still"] = {}


def side_pin_of_no_port(path):
    path["stages"][1]["side"]["C"] = 1


def stage_not_in_deck(path):
    path["stages"].append(dict(path["stages"][0], instance="u4"))


def port_on_no_net(path):
    path["ports"]["zz"] = 0.01


def other_cell(path):
    path["stages"][1]["cell"] = "sg13g2_nand3_1"


def end_off_the_last_stage(path):
    path["end"] = "y[7]"


def load_cell_without_a_load_pin(path):
    path["loads"]["u9"] = NAND
    path["still"]["u9/B"] = 0


def load_pin_on_no_deck_node(path):
    start_loads(path)
    path["load_pins"]["u4/A"] = "u7/A"


def still_pin_not_in_deck(path):
    path["still"]["u3/C"] = 0


MISMATCHED = {
    "load cell not listed": (no_loads, WRITTEN, "u3 is neither on the path nor a load cell"),
    "held pin wired": (held_wired_pin, WRITTEN, "held pin u3/A is wired to a net"),
    "tie not held": (nothing_still, WRITTEN, "the deck ties u3/B, which the held path does not hold"),
    "side pin missing": (side_pin_of_no_port, WRITTEN, "the deck lacks u2/C"),
    "stage missing": (stage_not_in_deck, WRITTEN, "the deck lacks u4"),
    "port load": (port_on_no_net, WRITTEN, "port zz with its SDC load is on no net"),
    "stage cell": (other_cell, WRITTEN, "u2 is a sg13g2_nand2_1 in the deck and a sg13g2_nand3_1"),
    "end pin": (end_off_the_last_stage, WRITTEN, "end pin y\\[7\\] is not on the net"),
    "load cell without a load pin": (load_cell_without_a_load_pin, WRITTEN,
                                     "the input u9/A of the load cell u9 is neither held nor on a path net"),
    "load pin on no deck node": (load_pin_on_no_deck_node, WRITTEN, "the load pin u4/A joins u7/A, which the deck lacks"),
    "still pin missing": (still_pin_not_in_deck, WRITTEN, "the deck lacks u3/C"),
    "pin order": (None, edited("xu1 u1/Y u1/A", "xu1 u1/A u1/Y"), "u1 is connected to"),
    "load output used": (None, edited("R1 u2/Y gt 1.000e-04", "R1 u2/Y gt 1.000e-04\nR2 u3/Y gt 1.000e-04"),
                         "output of the load cell u3 reaches u3, u2"),
    "input undriven": (None, edited("R2 u1/Y u2/A 1.000e-04\n", ""), "u2/A is on net n_u2_A, which nothing drives"),
}


@pytest.mark.parametrize("case", MISMATCHED)
def test_deck_that_does_not_match_the_held_path_fails(cells, header, case):
    change, text, match = MISMATCHED[case]
    path = held_path()
    if change:
        change(path)
    with pytest.raises(RewriteError, match=match):
        rewritten(cells, header, text, path)


def test_cell_missing_from_the_kit_netlist_fails(cells, header):
    with pytest.raises(RewriteError, match="u3 is a sg13g2_nand2_1, which the kit netlist lacks"):
        rewritten({INV: cells[INV]}, header)


# OPERATING POINT WITH FLOATING NODES
# Five sg13g2_xor2_1 in a chain with A held low and the start low leave the node between N3 and N4 of each
# floating. With KLU's default pivot threshold every stepping method fails on it.

def xor_chain():
    instances = [(f"u{index}", "sg13g2_xor2_1", [f"n_{index}", "vss_i", f"n_{index - 1}", "vdd_i", "vss_i"])
                 for index in range(1, 6)]
    ramp = [(0.0, 0.0), (0.1e-9, 0.0), (0.15e-9, VDD), (1.0e-9, VDD), (1.05e-9, 0.0)]
    return rewrite.Circuit("xor chain", "n_0", instances, [], [("a", "n_0"), ("u5/X", "n_5")], ramp, 0.125e-9,
                           1.025e-9, 2.0e-9, VDD)


def test_a_chain_of_xor2_with_floating_nodes_reaches_its_operating_point(tmp_path):
    netlist = kit.stdcell_path("spice", "sg13g2_stdcell.spice")
    deck = rewrite.deck(xor_chain(), "ideal", spice.models("tt", netlist), 25, "chain.txt")
    (job,) = spice.Runner(tmp_path / "run", 1).run([spice.Job("chain", deck, ["chain.txt"])])
    end = job.results["chain.txt"]["v(n_5)"]
    assert end[0] < 0.01 and max(end) > 0.99 * VDD


def test_the_same_chain_without_the_pivot_threshold_fails(tmp_path):
    netlist = kit.stdcell_path("spice", "sg13g2_stdcell.spice")
    deck = rewrite.deck(xor_chain(), "ideal", spice.models("tt", netlist), 25, "chain.txt")
    assert deck.count(" pivrel=1e-1") == 1
    with pytest.raises(spice.SpiceError, match="gmin stepping failed"):
        spice.Runner(tmp_path / "run", 1).run([spice.Job("chain", deck.replace(" pivrel=1e-1", ""), ["chain.txt"])])
