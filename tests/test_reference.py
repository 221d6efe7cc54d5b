import json
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from halo_rail import rail, reference, rewrite, spice
from halo_rail.reference import NetworkError

CASES = Path(__file__).parent / "cases"
VDD = 1.2
FREQUENCY = np.logspace(8, 11, 61)      # Hz, the sweep of the AC runs
OMEGA = 2 * np.pi * FREQUENCY


def written_circuit(cells, header):
    path = json.loads((CASES / "written_path.json").read_text())[0]
    written = rewrite.parse((CASES / "written_path.sp").read_text(), "written_path.sp")
    return rewrite.rewrite(written, path, cells, header, VDD, 0.62)


def bare(loads=()):
    """A circuit of no cells: the start net alone, with port loads on it."""
    return rewrite.Circuit("bare", "n_a", [], list(loads), [], [], 0.0, 0.0, 0.0, VDD)


def lines_of(deck, letters):
    return [line for line in deck.splitlines() if line and line[0].upper() in letters]


# DECK

def test_low_deck_holds_the_start_pin_on_vss_and_runs_ac_alone(cells, header):
    deck = reference.deck(written_circuit(cells, header), 0, ".include models.spice", 25, "low.txt")
    assert "VDD vdd_i 0 DC 1.2 AC 1" in deck.splitlines() and "VSS vss_i 0 0" in deck.splitlines()
    assert lines_of(deck, "V") == ["VDD vdd_i 0 DC 1.2 AC 1", "VSS vss_i 0 0", "VIN n_a vss_i DC 0 AC 0"]
    assert "tran" not in deck.lower() and "pwl" not in deck.lower()
    (sweep,) = [line.split() for line in deck.splitlines() if line.startswith("ac ")]
    assert sweep[:3] == ["ac", "dec", "20"] and [float(word) for word in sweep[3:]] == [1e8, 1e11]
    assert "wrdata low.txt real(i(VDD)) imag(i(VDD)) real(i(VSS)) imag(i(VSS)) real(i(VIN)) imag(i(VIN))" in deck


def test_high_deck_moves_the_start_pin_with_vdd(cells, header):
    deck = reference.deck(written_circuit(cells, header), 1, ".include models.spice", 25, "high.txt")
    assert "VIN n_a vss_i DC 1.2 AC 1" in deck.splitlines()
    assert "VDD vdd_i 0 DC 1.2 AC 1" in deck.splitlines()


@pytest.mark.parametrize("level", [0, 1])
def test_deck_keeps_every_instance_and_port_load_of_the_ideal_path_deck(cells, header, level):
    circuit = written_circuit(cells, header)
    ideal = rewrite.deck(circuit, "ideal", ".include models.spice", 25, "ideal.txt")
    deck = reference.deck(circuit, level, ".include models.spice", 25, "ac.txt")
    assert len(lines_of(deck, "X")) == len(circuit.instances) == 3
    assert lines_of(deck, "XC") == lines_of(ideal, "XC")
    assert len(lines_of(deck, "C")) == 2 * len(circuit.loads) == 4


def test_start_level_that_is_not_a_logic_level_fails(cells, header):
    with pytest.raises(NetworkError, match="no level 2"):
        reference.deck(written_circuit(cells, header), 2, "", 25, "ac.txt")


# ADMITTANCE

def run_data(vdd, vss, vin):
    data = {"frequency": FREQUENCY}
    for source, value in (("vdd", vdd), ("vss", vss), ("vin", vin)):
        data[f"real(i({source}))"] = np.real(value) * np.ones(FREQUENCY.size)
        data[f"imag(i({source}))"] = np.imag(value) * np.ones(FREQUENCY.size)
    return data


def state_data(admittance, level, start=0.2):
    """Currents of an AC run whose rails see the admittance, the start source drawing a share of it when high and
    passing a current through VSS when low."""
    if level:
        vin = -start * admittance
        return run_data(-admittance - vin, admittance + vin, vin)
    return run_data(-admittance, admittance, 0.3 * admittance)


def test_low_state_takes_vdd_alone():
    assert reference.admittance(state_data(4e-6j, 0), 0)[0] == pytest.approx(4e-6j)


def test_high_state_adds_the_start_source_to_vdd():
    assert reference.admittance(state_data(4e-6j, 1), 1)[0] == pytest.approx(4e-6j)
    assert reference.admittance(state_data(4e-6j, 1), 0)[0] == pytest.approx(3.2e-6j)


@pytest.mark.parametrize("share, fails", [(0.999e-6, False), (1.001e-6, True)])
def test_currents_that_do_not_balance_just_past_agree_fail(share, fails):
    data = run_data(-1e-3j, 1e-3j * (1 + share), 0)
    if fails:
        with pytest.raises(NetworkError, match="differ by 1.00e-06"):
            reference.admittance(data, 0)
    else:
        reference.admittance(data, 0)


def test_run_that_draws_no_current_fails():
    with pytest.raises(NetworkError, match="differ by nan"):
        reference.admittance(run_data(0, 0, 0), 0)


def test_run_without_the_start_current_fails():
    data = state_data(4e-6j, 1)
    del data["imag(i(vin))"]
    with pytest.raises(rail.RailError, match=r"imag\(i\(vin\)\)"):
        reference.admittance(data, 1)


# KNOWN ELEMENTS IN NGSPICE

def measured(tmp_path, circuit, level, elements=""):
    """Columns of the AC run of a circuit, with elements put in beside its cells."""
    deck = reference.deck(circuit, level, "", 27, "known.txt").replace(".control", f"{elements}\n.control", 1)
    (job,) = spice.Runner(tmp_path / f"run{level}", 1).run([spice.Job("known", deck, ["known.txt"])])
    return job.results["known.txt"]


@pytest.mark.parametrize("level", [0, 1])
def test_known_series_r_and_c_is_fitted_back(tmp_path, level):
    found = reference.fitted(measured(tmp_path, bare(), level, "RK vdd_i mid 55\nCK mid vss_i 220f"), level)
    assert found["r"] == pytest.approx(55, rel=0.01) and found["c"] == pytest.approx(220e-15, rel=0.01)
    assert found["fit_error"] < 0.01


@pytest.mark.parametrize("level, farads", [(0, 30e-15), (1, 70e-15)])
def test_port_load_on_the_start_net_lies_across_the_rails_of_the_other_level(tmp_path, level, farads):
    # low, the start net sits on vss_i and CP spans the rails; high, it moves with vdd_i and CN does
    circuit = bare([("a", "n_a", 30e-15, 70e-15)])
    data = measured(tmp_path, circuit, level)
    value, spread = rail.capacitance(rail.column(data, "frequency"), reference.admittance(data, level))
    assert value == pytest.approx(farads, rel=0.01) and spread < 0.01


# PICK

def records_of(*rows):
    return [{"name": name, "qualifies": [] if gated else ["off the grid"]} for name, gated in rows]


def test_pick_takes_the_fewest_instances_in_either_order():
    sizes = {"path1": 22, "path2": 21}
    assert reference.pick(records_of(("path1", True), ("path2", True)), sizes) == "path2"
    assert reference.pick(records_of(("path2", True), ("path1", True)), sizes) == "path2"


def test_pick_skips_a_smaller_path_that_does_not_qualify():
    sizes = {"path1": 22, "path2": 21}
    assert reference.pick(records_of(("path1", True), ("path2", False)), sizes) == "path1"


@pytest.mark.parametrize("order", [("path7", "path6"), ("path6", "path7")])
def test_pick_breaks_a_tie_by_name_in_either_order(order):
    records = records_of(*[(name, True) for name in order])
    assert reference.pick(records, {"path6": 21, "path7": 21}) == "path6"


def test_pick_without_a_qualifying_path_fails():
    with pytest.raises(NetworkError, match="none of the 2 paths qualifies"):
        reference.pick(records_of(("path1", False), ("path2", False)), {"path1": 22, "path2": 21})


def test_pick_of_a_record_without_a_circuit_fails():
    with pytest.raises(NetworkError, match="path3 has a record"):
        reference.pick(records_of(("path3", True)), {"path1": 22})


@pytest.mark.parametrize("text, match", [(None, "can't read"), ("[{", "not JSON"), ("[]", "no path record"),
                                         ('[{"name": "path0"}]', "record 0 lacks"),
                                         ('[{"name": "path0", "qualifies": "none"}]', "record 0 lacks")])
def test_read_records_of_a_bad_file_fails(tmp_path, text, match):
    path = tmp_path / "ideal.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(NetworkError, match=match):
        reference.read_records(path)


# REFERENCE

LOW, HIGH = (55.0, 220e-15), (57.0, 210e-15)


class Runner:
    """Answers each AC job with the currents of a known branch for its state, less the columns named."""

    def __init__(self, drop=()):
        self.drop = drop
        self.runs = 0

    def run(self, jobs):
        for job in jobs:
            level = reference.STATES[job.tag]
            data = state_data(rail.model([HIGH if level else LOW], OMEGA), level)
            data["frequency"] = FREQUENCY
            job.results[job.files[0]] = {key: value for key, value in data.items() if key not in self.drop}
            self.runs += 1
        return jobs


def study_of(sizes):
    circuits = {name: bare() for name in sizes}
    for name, count in sizes.items():
        circuits[name].instances = [(f"u{index}", "sg13g2_inv_1", []) for index in range(count)]
    return SimpleNamespace(circuits=circuits, models="", temp=27)


def test_reference_takes_the_start_low_state_and_gives_the_high_one_beside_it():
    study = study_of({"path5": 22, "path6": 21})
    network = reference.reference("tt", study, records_of(("path5", True), ("path6", True)), Runner())
    assert {key: network[key] for key in ("corner", "path", "instances", "state", "inductance_nh")} == \
        {"corner": "tt", "path": "path6", "instances": 21, "state": "start low", "inductance_nh": 2.0}
    assert (network["r"], network["c"]) == (pytest.approx(LOW[0], rel=1e-3), pytest.approx(LOW[1], rel=1e-3))
    high = network["start_high"]
    assert (high["r"], high["c"]) == (pytest.approx(HIGH[0], rel=1e-3), pytest.approx(HIGH[1], rel=1e-3))
    assert network["fit_error"] < 1e-3 and high["fit_error"] < 1e-3


def test_reference_of_a_run_that_leaves_a_column_out_fails():
    study = study_of({"path6": 21})
    with pytest.raises(NetworkError, match=r"path6 at tt: the run left no real\(i\(vss\)\)"):
        reference.reference("tt", study, records_of(("path6", True)), Runner(drop=("real(i(vss))",)))


def test_reference_of_a_failed_run_fails():
    class Failing:
        def run(self, jobs):
            raise spice.SpiceError("ngspice failed on path6_start_low")

    with pytest.raises(NetworkError, match="path6 at tt: ngspice failed"):
        reference.reference("tt", study_of({"path6": 21}), records_of(("path6", True)), Failing())


# USE

NETWORK = {"corner": "tt", "path": "path6", "instances": 21, "state": "start low", "r": 55.3, "c": 224.6e-15,
           "fit_error": 0.2, "inductance_nh": 2.0, "start_high": {"r": 57.4, "c": 211.4e-15, "fit_error": 0.2}}


def test_network_lines():
    assert reference.network_lines(1.2, NETWORK) == [
        "VDD vdd_p 0 1.2", "LVDD vdd_p vdd_i 2n", "VSS vss_p 0 0", "LVSS vss_i vss_p 2n",
        "RREF vdd_i ref_mid 5.530000e+01", "CREF ref_mid vss_i 2.246000e-13"]


def test_network_lines_of_a_capacitor_of_nothing_fail():
    with pytest.raises(NetworkError, match="c 0, which is not positive"):
        reference.network_lines(1.2, dict(NETWORK, c=0.0))


def test_load_reads_back_what_was_written(tmp_path):
    (tmp_path / "reference.json").write_text(json.dumps(NETWORK))
    assert reference.load(tmp_path / "reference.json") == NETWORK


@pytest.mark.parametrize("change, match", [
    ({"r": 0.0}, "r 0, which is not positive"),
    ({"c": -1e-15}, "c -1e-15, which is not positive"),
    ({"r": None}, "no number r"),
    ({"c": "220f"}, "no number c"),
    ({"inductance_nh": -0.001}, "a package of -0.001 nH"),
])
def test_load_of_a_bad_value_fails(tmp_path, change, match):
    (tmp_path / "reference.json").write_text(json.dumps(dict(NETWORK, **change)))
    with pytest.raises(NetworkError, match=match):
        reference.load(tmp_path / "reference.json")


@pytest.mark.parametrize("change", [{"r": 1e-6}, {"c": 1e-21}, {"inductance_nh": 0.0}])
def test_load_of_a_value_just_inside_passes(tmp_path, change):
    (tmp_path / "reference.json").write_text(json.dumps(dict(NETWORK, **change)))
    assert reference.load(tmp_path / "reference.json")["r"] > 0


@pytest.mark.parametrize("text, match", [(None, "can't read"), ('{"r": 55', "not JSON"), ("[55, 2e-13]", "not a record"),
                                         (json.dumps({"r": 55.3, "c": 2e-13, "inductance_nh": 2.0}), "lacks corner")])
def test_load_of_a_missing_or_garbled_file_fails(tmp_path, text, match):
    path = tmp_path / "reference.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(NetworkError, match=match):
        reference.load(path)


def test_main_without_the_time_step_fails(tmp_path, capsys):
    code = reference.main(["--time", str(tmp_path / "time"), "--lib", str(tmp_path / "lib"), "--rerun",
                           str(tmp_path / "rerun"), "--run", str(tmp_path / "run")])
    assert code == 1 and capsys.readouterr().err.startswith("reference: ")
    assert not (tmp_path / "rerun").exists()
