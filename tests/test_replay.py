import copy
from pathlib import Path

import numpy as np
import pytest

from halo_rail import arcs, characterise, kit, rail, replay, rerun, spice
from halo_rail.replay import ReplayError

CASES = Path(__file__).parent / "cases"
INV, NAND = "sg13g2_inv_1", "sg13g2_nand2_1"
VDD = 1.2

# inverter into a NAND2 with B high and a 100 fF port load on the inverter's output, and an idle NAND2
CHAIN = {"name": "chain", "corner": "tt", "slew": 0.1, "start": "a",
         "instance": [{"name": "drv", "cell": INV, "pins": {"A": "a", "Y": "y"}},
                      {"name": "rcv", "cell": NAND, "pins": {"A": "y", "B": 1}},
                      {"name": "idle", "cell": NAND, "pins": {"A": 0, "B": 1}}],
         "load": [{"net": "y", "pf": 0.1}]}


@pytest.fixture(scope="module")
def described(cells):
    return {name: arcs.describe(cell) for name, cell in cells.items()}


@pytest.fixture(scope="module")
def prepared(cells, header):
    return {"corner": {"vdd": VDD, "temp": 25}, "header": header,
            "cells": {name: {"ports": cell.ports, "inputs": cell.inputs, "outputs": cell.outputs,
                             "alpha": 0.6} for name, cell in cells.items()}}


def rails_of(cell, inputs):
    """A rail record with R, C and holding resistance numbered by vector, so that each vector can be told apart."""
    vectors = []
    for number, vector in enumerate(rail.vectors(inputs), start=1):
        vectors.append({"vector": vector, "branches": [{"r": 100.0 * number, "c": number * 1e-15}],
                        "hold_r": 1000.0 * number})
    return {"cell": cell, "vdd": VDD, "vectors": vectors}


@pytest.fixture(scope="module")
def rails(cells):
    return {name: rails_of(name, cell.inputs) for name, cell in cells.items()}


@pytest.fixture(scope="module")
def exponents(described):
    """k 1.5 on every rising and 2.5 on every falling arc edge, hidden edges unscaled."""
    found = {}
    for name, cell in described.items():
        edges = {}
        for state in cell["arcs"]:
            edges[characterise.edge_key(state, True)] = {"k": 1.5}
            edges[characterise.edge_key(state, False)] = {"k": 2.5}
        for state in cell["hidden"]:
            for rising in (True, False):
                edges[characterise.edge_key(state, rising)] = {"k": None, "unscaled": "a small peak"}
        found[name] = {"vdd": VDD, "edges": edges}
    return found


@pytest.fixture(scope="module")
def bench(prepared, described, rails, exponents):
    return replay.probe_bench(CHAIN, "rise", prepared, described, rails, exponents, "* models")


def lines(deck, first):
    return [line for line in deck.splitlines() if line.split()[:1] == [first]]


# CASE FILE

def test_case_file_holds_the_probes_and_the_mux2_case():
    cases = {case["name"]: case for case in replay.read_cases()}
    assert sorted(cases) == ["mux2_s", "probe1", "probe2"]
    assert [instance["cell"] for instance in cases["probe2"]["instance"]] == \
        ["sg13g2_nand3_1", "sg13g2_a21oi_2", "sg13g2_xor2_1", "sg13g2_buf_8"]
    assert cases["probe2"]["load"] == [{"net": "out", "pf": 0.15}]
    assert cases["mux2_s"]["slopes"] and not cases["probe1"].get("slopes", False)


def test_missing_case_file_raises(tmp_path):
    with pytest.raises(ReplayError, match="can't read the replay cases"):
        replay.read_cases(tmp_path / "none.toml")


@pytest.mark.parametrize("text, match", [
    ("[[case]\nname = 1", "is not TOML"),
    ("title = 'no cases'\n", "holds no"),
    ("[[case]]\nname = 'x'\ncorner = 'tt'\nstart = 'a'\n", "is garbled"),
    ("[[case]]\nname = 'x'\ncorner = 'tt'\nstart = 'a'\nslew = -0.1\n", "slew of -0.1"),
    ("[[case]]\nname = 'x'\ncorner = 'tt'\nstart = 'a'\nslew = 0.1\n[[case.instance]]\nname = 'u'\n"
     "cell = 'sg13g2_inv_1'\npins = { A = 2 }\n", "neither a net nor 0 or 1"),
    ("[[case]]\nname = 'x'\ncorner = 'tt'\nstart = 'a'\nslew = 0.1\n[[case.instance]]\nname = 'u'\n"
     "cell = 'sg13g2_inv_1'\npins = { A = 'a' }\n[[case.load]]\nnet = 'y'\npf = 0\n", "a load of 0 pF"),
])
def test_garbled_case_file_raises(tmp_path, text, match):
    path = tmp_path / "cases.toml"
    path.write_text(text)
    with pytest.raises(ReplayError, match=match):
        replay.read_cases(path)


@pytest.mark.parametrize("name, match", [("u-1", "no name of letters"), ("u", "names an instance twice")])
def test_instance_name_that_ngspice_would_misread_or_that_stands_twice_raises(tmp_path, name, match):
    path = tmp_path / "cases.toml"
    path.write_text("[[case]]\nname = 'x'\ncorner = 'tt'\nstart = 'a'\nslew = 0.1\n"
                    f"[[case.instance]]\nname = '{name}'\ncell = 'sg13g2_inv_1'\npins = {{ A = 'a' }}\n"
                    "[[case.instance]]\nname = 'u'\ncell = 'sg13g2_inv_1'\npins = { A = 'a' }\n")
    with pytest.raises(ReplayError, match=match):
        replay.read_cases(path)


def test_missing_build_files_raise(tmp_path):
    with pytest.raises(ReplayError, match=f"missing: {tmp_path}/kit/tt.json, .*rail/tt/sg13g2_nand3_1.json"):
        replay.benches(tmp_path, "tt", replay.read_cases(), path=None)


def test_corner_with_no_case_raises(tmp_path):
    with pytest.raises(ReplayError, match="no case at ss"):
        replay.benches(tmp_path, "ss", replay.read_cases(), path=None)


def test_case_named_twice_raises(tmp_path):
    text = (CASES / "replay_probes.toml").read_text()
    path = tmp_path / "cases.toml"
    path.write_text(text + text[text.index('[[case]]\nname = "probe1"'):text.index('[[case]]\nname = "probe2"')])
    with pytest.raises(ReplayError, match="probe1 stands twice"):
        replay.read_cases(path)


# LOGIC AND SETTINGS

def test_levels_follow_the_truth_tables(described):
    assert replay.net_levels(CHAIN, described, 0) == {"a": 0, "y": 1, "rcv_Y": 0, "idle_Y": 1}
    assert replay.net_levels(CHAIN, described, 1) == {"a": 1, "y": 0, "rcv_Y": 1, "idle_Y": 1}


def test_input_that_nothing_drives_raises(described):
    case = copy.deepcopy(CHAIN)
    case["instance"][1]["pins"]["B"] = "nowhere"
    with pytest.raises(ReplayError, match="rcv has an input on a net that nothing drives"):
        replay.net_levels(case, described, 0)


def test_instance_that_switches_two_inputs_raises(prepared, described, rails, exponents):
    case = copy.deepcopy(CHAIN)
    case["instance"][1]["pins"]["B"] = "a"
    with pytest.raises(ReplayError, match="rcv switches A and B at once"):
        replay.probe_bench(case, "rise", prepared, described, rails, exponents, "")


def test_switching_instances_take_their_own_edge_and_the_vector_after_it(bench):
    driver, receiver, idle = (bench.settings["rise"][name] for name in ("drv", "rcv", "idle"))
    assert (driver.key, driver.k, driver.vector) == ("A.any.rise", 1.5, {"A": 1})
    assert driver.branches == [(200.0, 2e-15)]
    assert (receiver.key, receiver.k, receiver.vector) == ("A.B1.fall", 2.5, {"A": 0, "B": 1})
    assert receiver.branches == [(200.0, 2e-15)]


def test_idle_instance_takes_its_static_vector_and_no_supply_term(bench):
    idle = bench.settings["rise"]["idle"]
    assert (idle.key, idle.k, idle.vector, idle.branches) == (None, 0.0, {"A": 0, "B": 1}, [(200.0, 2e-15)])


def test_port_branch_is_the_driver_holding_resistance_and_the_part_facing_the_other_rail(prepared, described, rails,
                                                                                          exponents, bench):
    # the inverter output falls on the rising start, so the low output faces VDD through Cp = alpha C
    assert bench.settings["rise"]["drv"].port == (pytest.approx(2000.0), pytest.approx(0.6 * 0.1e-12))
    fall = replay.probe_bench(CHAIN, "fall", prepared, described, rails, exponents, "")
    assert fall.settings["fall"]["drv"].port == (pytest.approx(1000.0), pytest.approx(0.4 * 0.1e-12))
    assert bench.settings["rise"]["rcv"].port is None and bench.settings["rise"]["idle"].port is None


def test_unscaled_edge_takes_k_zero(exponents):
    assert replay.exponent(exponents[NAND], NAND, "A.B0.rise") == 0.0
    with pytest.raises(ReplayError, match="no exponent for A.B9.rise"):
        replay.exponent(exponents[NAND], NAND, "A.B9.rise")


# DECK TEXT

def test_every_vdd_pin_and_the_port_load_cp_sit_on_their_own_meters(bench):
    deck = replay.transistor_deck(bench, 0.0, "t.txt")
    assert lines(deck, "VMdrv") == ["VMdrv vdd_i vdd_drv 0"]
    assert lines(deck, "VMrcv") == ["VMrcv vdd_i vdd_rcv 0"]
    assert lines(deck, "VMidle") == ["VMidle vdd_i vdd_idle 0"]
    assert lines(deck, "VMCP1") == ["VMCP1 vdd_i vdd_cp1 0"]
    assert lines(deck, "CP1") == ["CP1 n_y vdd_cp1 6.000000e-14"]
    assert lines(deck, "CN1") == ["CN1 n_y vss_i 4.000000e-14"]
    wrdata = lines(deck, "wrdata")[0].split()
    assert {"i(VMdrv)", "i(VMrcv)", "i(VMidle)", "i(VMCP1)", "v(vss_i)", "i(VDD)"} <= set(wrdata)
    cells = [line for line in deck.splitlines() if line.startswith("X")]
    assert sum("vdd_i" in line.split() for line in cells) == 2


def test_held_pins_tie_straight_to_the_rails_and_the_ramp_hangs_from_vss(bench):
    deck = replay.transistor_deck(bench, 0.0, "t.txt")
    assert lines(deck, "Xdrv") == ["Xdrv n_y n_a vdd_drv vss_i sg13g2_inv_1"]
    assert lines(deck, "Xrcv") == ["Xrcv n_rcv_Y n_y vdd_i vdd_rcv vss_i sg13g2_nand2_1"]
    assert lines(deck, "Xidle") == ["Xidle n_idle_Y vss_i vdd_i vdd_idle vss_i sg13g2_nand2_1"]
    assert lines(deck, "VIN")[0].startswith("VIN n_a vss_i PWL(0.000000e+00 0 1.000000e-10 0 ")


def test_transistor_deck_behind_the_package_adds_the_inductors_and_nothing_else(bench):
    ideal, packaged = (replay.transistor_deck(bench, inductance, "t.txt") for inductance in (0.0, 2.0))
    assert lines(ideal, "VDD") == ["VDD vdd_i 0 1.2"]
    assert lines(packaged, "LVDD") == ["LVDD vdd_p vdd_i 2n"] and lines(packaged, "LVSS") == ["LVSS vss_i vss_p 2n"]
    changed = set(packaged.splitlines()) ^ set(ideal.splitlines())
    assert all(line.startswith(("VDD", "VSS", "LVDD", "LVSS", "* halo-rail")) for line in changed)


def replay_text(bench, variant):
    time = np.array([0.0, 1e-10, 2e-10])
    currents = {name: np.array([1e-6, 2e-4, 1e-6]) for name, _, _ in bench.instances}
    return replay.replay_deck(bench, "rise", time, currents, variant, "r.txt")


def test_macro_replay_carries_the_supply_term_elements_and_port_branch(bench):
    deck = replay_text(bench, "macro")
    assert lines(deck, "BIdrv") == ["BIdrv vdd_i vss_i I=v(i_drv) * pow(max((v(vdd_i) - v(vss_i)) / 1.2, 0.01), 1.5)"]
    assert lines(deck, "BIidle")[0].endswith(", 0)")
    assert lines(deck, "VIdrv") == ["VIdrv i_drv 0 PWL("]
    assert lines(deck, "REdrv_1") == ["REdrv_1 vdd_i e_drv_1 2.000000e+02"]
    assert lines(deck, "CEdrv_1") == ["CEdrv_1 e_drv_1 vss_i 2.000000e-15"]
    assert lines(deck, "RPdrv") == ["RPdrv vdd_i p_drv 2.000000e+03"]
    assert lines(deck, "CPdrv") == ["CPdrv p_drv vss_i 6.000000e-14"]
    assert lines(deck, "LVDD") and not lines(deck, "Xdrv")


def test_element_replay_drops_the_supply_term_and_bare_drops_the_elements(bench):
    element, bare = replay_text(bench, "element"), replay_text(bench, "bare")
    assert lines(element, "BIdrv")[0].endswith(", 0)") and lines(element, "REdrv_1") and lines(element, "RPdrv")
    assert lines(bare, "BIdrv")[0].endswith(", 0)")
    assert not [line for line in bare.splitlines() if line[:2] in ("RE", "CE", "RP", "CP")]
    with pytest.raises(ReplayError, match="no replay variant"):
        replay_text(bench, "other")


def test_negative_supply_exponent_raises():
    with pytest.raises(ReplayError, match="supply exponent"):
        replay.source_expression("i_x", VDD, -0.5)


def test_path_bench_meters_every_instance_and_books_port_loads_to_their_drivers(described, rails, exponents):
    netlist = kit.stdcell_path("spice", "sg13g2_stdcell.spice")
    study = rerun.Study(CASES / "written_path.json", CASES / "header_tt.lib", netlist, "* models")
    bench = replay.path_bench(study, "path0", described, rails, exponents, 0.6)
    assert bench.case == "gt" and sorted(bench.windows) == ["fall", "rise"]
    assert sorted(meter for meter, _ in bench.meters) == sorted(
        [f"VM{name}" for name, _, _ in bench.instances] + ["VMCP1", "VMCP2"])
    for name, cell, nets in bench.instances:
        assert nets[study.cells[cell].ports.index("VDD")] == f"vdd_{name}"
    drivers = {net: name for name, cell, nets in bench.instances for port, net in zip(study.cells[cell].ports, nets)
               if port in study.cells[cell].outputs}
    for number, (net, _, _, node) in enumerate(bench.loads, start=1):
        assert bench.booked[f"VMCP{number}"] == drivers[net] and node == f"vdd_cp{number}"
        for half in ("rise", "fall"):
            assert bench.settings[half][drivers[net]].port is not None


# CURRENTS

def metered_data(bench, time):
    data = {"time": np.asarray(time, float), "i(vdd)": np.zeros(len(time))}
    for number, (meter, _) in enumerate(bench.meters, start=1):
        data[f"i({meter.lower()})"] = np.full(len(time), 1e-6 * number)
    return data


def test_driver_takes_its_port_load_cp_current(bench):
    data = metered_data(bench, [0.0, 1e-10, 2e-10])
    data["i(vmcp1)"] = np.array([0.0, -5e-5, 0.0])
    _, currents = replay.instance_currents(bench, data)
    assert currents["drv"] == pytest.approx(data["i(vmdrv)"] + data["i(vmcp1)"])
    assert currents["rcv"] == pytest.approx(data["i(vmrcv)"])
    assert replay.unmetered(bench, data) == pytest.approx(np.max(np.abs(sum(
        data[f"i({meter.lower()})"] for meter, _ in bench.meters))))


def test_time_written_twice_keeps_its_last_sample(bench):
    data = metered_data(bench, [0.0, 1e-10, 1e-10, 2e-10])
    data["i(vmdrv)"] = np.array([0.0, 1.0, 2.0, 3.0])
    time, currents = replay.instance_currents(bench, data)
    assert list(time) == [0.0, 1e-10, 2e-10]
    assert list(currents["drv"] - data["i(vmcp1)"][:3]) == [0.0, 2.0, 3.0]


def test_missing_or_garbled_meter_column_raises(bench):
    data = metered_data(bench, [0.0, 1e-10])
    del data["i(vmcp1)"]
    with pytest.raises(ReplayError, match=r"no i\(vmcp1\)"):
        replay.instance_currents(bench, data)
    data = metered_data(bench, [0.0, 1e-10])
    data["i(vmrcv)"] = np.array([0.0, np.nan])
    with pytest.raises(ReplayError, match="not finite"):
        replay.instance_currents(bench, data)


# LOBES AND SLOPES

@pytest.mark.parametrize("value, high, low", [([0.0, 0.03, -0.05, 0.0], 0.03, -0.05),
                                              ([0.0, -0.05, 0.03, 0.0], 0.03, -0.05)])
def test_lobes_are_the_highest_and_lowest_sample_in_either_order(value, high, low):
    assert replay.lobes([0.0, 1.0, 2.0, 3.0], value) == (high, low)


def test_lobes_within_a_window_leave_out_the_other_half():
    time, value = [0.0, 1.0, 2.0, 3.0, 4.0], [0.0, 0.08, 0.0, 0.02, 0.0]
    assert replay.lobes(time, value, (2.0, 4.0)) == (0.02, 0.0)
    with pytest.raises(ReplayError, match="does not hold the window"):
        replay.lobes(time, value, (2.0, 5.0))


@pytest.mark.parametrize("time, value", [([0.0, 1.0], [0.0, np.nan]), ([0.0, 1.0, 2.0], [0.0, 1.0]),
                                         ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0])])
def test_lobes_of_a_garbled_waveform_raise(time, value):
    with pytest.raises(ReplayError):
        replay.lobes(time, value)


def test_missing_column_raises():
    with pytest.raises(ReplayError, match=r"no v\(vss_i\)"):
        replay.column({"time": [0.0, 1.0]}, "v(vss_i)")


def pulse(rise, fall, top, start=0.0):
    """A triangle that rises to top in rise seconds and falls back in fall seconds, sampled every picosecond."""
    time = np.arange(0, 2e-9, 1e-12)
    value = np.interp(time, [start, start + rise, start + rise + fall], [0.0, top, 0.0])
    return time, value


def test_slopes_between_20_and_80_percent_of_the_peak_on_each_side():
    time, value = pulse(100e-12, 300e-12, 1e-3, 200e-12)
    rising, falling = replay.slopes(time, value)
    assert rising == pytest.approx(1e-3 / 100e-12, rel=1e-6) and falling == pytest.approx(1e-3 / 300e-12, rel=1e-6)


@pytest.mark.parametrize("first_top, second_top", [(1e-3, 2e-3), (2e-3, 1e-3)])
def test_slopes_are_those_of_the_larger_pulse_in_either_order(first_top, second_top):
    time, first = pulse(100e-12, 100e-12, first_top, 100e-12)
    _, second = pulse(50e-12, 200e-12, second_top, 800e-12)
    rising, falling = replay.slopes(time, first + second)
    if second_top > first_top:
        assert (rising, falling) == (pytest.approx(2e-3 / 50e-12, rel=1e-6), pytest.approx(2e-3 / 200e-12, rel=1e-6))
    else:
        assert (rising, falling) == (pytest.approx(2e-3 / 100e-12, rel=1e-6), pytest.approx(2e-3 / 100e-12, rel=1e-6))


@pytest.mark.parametrize("value", [[0.0, -1.0, 0.0], [0.0, 1.0, 1.0], [0.0, np.nan, 0.0]])
def test_slopes_of_a_current_with_no_whole_pulse_raise(value):
    with pytest.raises(ReplayError, match="no slopes"):
        replay.slopes([0.0, 1.0, 2.0], value)


def test_slope_error_against_a_zero_slope_raises():
    assert replay.slope_error(1.05, 1.0) == pytest.approx(0.05)
    with pytest.raises(ReplayError):
        replay.slope_error(1.0, 0.0)


def row(ratio, errors=None):
    found = {"ratios": {"macro": ratio}}
    if errors is not None:
        found["slopes"] = {"error": errors}
    return found


def test_ratio_just_past_one_misses():
    assert replay.judge(row(1.0)) and not replay.judge(row(1.001))


@pytest.mark.parametrize("errors", [[0.0401, 0.0], [0.0, -0.0401]])
def test_slope_just_past_four_percent_misses_on_either_side(errors):
    assert not replay.judge(row(0.5, errors))
    assert replay.judge(row(0.5, [0.0399, -0.0399]))


# RUN

def test_bare_source_behind_the_package_lifts_ground_by_l_di_dt(tmp_path, bench):
    """One current that rises by 1 mA over 1 ns from an idle level of 0: 2 nH gives 2 mV on vss_i while it rises."""
    time = np.array([0.0, 0.2e-9, 1.2e-9, 2.1e-9])
    currents = {name: np.zeros(time.size) for name, _, _ in bench.instances}
    currents["drv"] = np.interp(time, [0.0, 0.2e-9, 1.2e-9, 2.1e-9], [0.0, 0.0, 1e-3, 1e-3])
    deck = replay.replay_deck(bench, "rise", time, currents, "bare", "bare.txt")
    (job,) = spice.Runner(tmp_path, 1).run([spice.Job("bare", deck, ["bare.txt"])])
    data = job.results["bare.txt"]
    high, low = replay.lobes(data["time"], data["v(vss_i)"])
    assert high == pytest.approx(2e-3, rel=0.01) and abs(low) < 1e-5
    assert job.iterations > 0
