import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from halo_rail import arcs, characterise, grid, kit, measure, spice
from halo_rail.characterise import CharacteriseError

CASES = Path(__file__).parent / "cases"
INV = "sg13g2_inv_1"
NOR = "sg13g2_nor4_2"
TT_VDD = 1.2                  # V
DR9_SLEWS = [0.005, 0.1, 2.0]  # ns


def summed_alpha(cell):
    widths = tomllib.loads((CASES / "alpha_widths.toml").read_text())[cell]
    return sum(widths["pmos"]) / (sum(widths["pmos"]) + sum(widths["nmos"]))


def characteriser(root, corner, cell):
    kit.prepare(corner, [cell], root / "kit")
    assert arcs.main(["--kit", str(root / "kit"), "--corner", corner, "--cells", cell, "--out", str(root / "arcs")]) == 0
    return characterise.Characteriser(corner, [cell], root / "kit", root / "arcs", root / "out", 2)


# INV_1 SUPPLY CHARGE AT A LARGE LOAD

@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    runs = characteriser(tmp_path_factory.mktemp("inv"), "tt", INV)
    leakage, _ = runs.leakage()
    axes, probes = runs.probe()
    # One slew at the largest load of the axis keeps the sweep to two transients.
    runs.slews = [0.1]
    results = runs.sweep(leakage, {INV: [axes[INV][-1]]}, probes)
    points = {key: table["points"][(0, 0)] for key, table in results[INV].items()}
    return {"runs": runs, "leakage": leakage, "axes": axes, "probes": probes, "points": points,
            "load": axes[INV][-1] * 1e-12}


def test_inv_1_rising_output_draws_cn_times_vdd(inverter):
    expected = (1 - summed_alpha(INV)) * inverter["load"] * TT_VDD
    assert inverter["points"]["A.any.fall"]["charge"] == pytest.approx(expected, rel=0.03)


def test_inv_1_falling_output_draws_cp_times_vdd(inverter):
    expected = summed_alpha(INV) * inverter["load"] * TT_VDD
    assert inverter["points"]["A.any.rise"]["charge"] == pytest.approx(expected, rel=0.03)


@pytest.mark.parametrize("key", ["A.any.rise", "A.any.fall"])
def test_inv_1_internal_energy_small_against_c_vdd_squared(inverter, key):
    energy = inverter["points"][key]["energy"]
    assert math.isfinite(energy)
    assert abs(energy) < 0.02 * inverter["load"] * TT_VDD ** 2


def test_inv_1_load_axis_closes_one_doubling_past_the_base(inverter):
    limit = inverter["runs"].header["default_max_transition"] * 1e-9
    probes = inverter["probes"][INV].values()
    assert inverter["axes"][INV] == grid.LOADS + [1.2]
    assert min(probe[0.6] for probe in probes) <= limit < min(probe[1.2] for probe in probes)


def test_inv_1_point_without_a_probe_fails_by_name(inverter):
    with pytest.raises(CharacteriseError, match=r"sg13g2_inv_1 .*0\.6 pF"):
        inverter["runs"].sweep(inverter["leakage"], {INV: [0.6]}, {INV: {}})


# DR-9 HIDDEN EDGE OF NOR4_2 AT SS

def dr9_state(described):
    return next(state for state in described["hidden"] if state["pin"] == "D" and state["side"] == {"A": 1, "B": 0, "C": 0})


@pytest.fixture(scope="module")
def stack(tmp_path_factory):
    runs = characteriser(tmp_path_factory.mktemp("nor"), "ss", NOR)
    leakage, _ = runs.leakage()
    state = dr9_state(runs.described[NOR])
    jobs = []
    for rising in (True, False):
        points = characterise.point_list(runs.context, state, rising, DR9_SLEWS, [grid.HIDDEN_LOAD], None,
                                         f"dr9_{'rise' if rising else 'fall'}")
        for point in points:
            # Room for every extension, and for twice the window to judge the settled charge.
            stop = max(point["window"] + measure.EXTENSIONS * point["extension"], 2 * point["window"])
            point["tstop"] = f"{stop:.6e}"
        deck = characterise.edge_deck(runs.context, NOR, points, f"hidden {NOR} DR-9")
        jobs.append(spice.Job(f"dr9_{rising}", deck, [point["file"] for point in points], tag=(rising, points)))
    found = {}
    for job in runs.runner.run(jobs):
        rising, points = job.tag
        for point in points:
            data = job.results[point["file"]]
            result = characterise.measure_point(runs.context, NOR, "hidden", state, rising, point, data, leakage[NOR])
            found[(rising, point["slew"])] = (point, data, result)
    return leakage[NOR], found


def ipower_of(data, leakage, rising):
    before, after = ("1000", "1001") if rising else ("1001", "1000")
    t_in = measure.crossing(data["time"], data["v(d)"], 0.5 * kit.corner("ss").vdd, rising)
    supply = -data["i(vdd)"]
    return t_in, supply, leakage[before], leakage[after]


@pytest.mark.parametrize("slew", DR9_SLEWS)
def test_dr9_d_rise_settles_within_three_extensions(stack, slew):
    _, _, result = stack[1][(True, slew)]
    assert result is not None
    assert 1 <= result["extensions"] <= measure.EXTENSIONS
    assert math.isfinite(result["charge"]) and math.isfinite(result["energy"])


@pytest.mark.parametrize("slew", DR9_SLEWS)
def test_dr9_d_rise_baseline_after_the_edge_is_the_after_vector(stack, slew):
    leakage, found = stack
    _, data, result = found[(True, slew)]
    t_in, supply, before, after = ipower_of(data, leakage, True)
    assert abs(before - after) > 1e-9
    times, current, _ = result["wave"]
    expected = supply[:times.size] - np.where(data["time"][:times.size] < t_in, before, after)
    assert current == pytest.approx(expected, abs=1e-15)


@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
@pytest.mark.parametrize("slew", DR9_SLEWS)
def test_dr9_d_charge_holds_over_a_doubled_window(stack, rising, slew, listed):
    leakage, found = stack
    point, data, result = found[(rising, slew)]
    assert result is not None
    t_in, supply, before, after = ipower_of(data, leakage, rising)
    current = measure.ipower(data["time"], supply, t_in, before, after)
    longer = measure.charge(data["time"], current, 2 * point["window"])
    listed(f"dr9_nor4_d_{'rise' if rising else 'fall'}_{slew}", abs(longer - result["charge"]) <= max(0.02 * abs(longer), 0.02e-15),
           f"settled {result['charge'] * 1e15:.3f} fC, {longer * 1e15:.3f} fC over twice the window")


# LEAKAGE RECORD

def leakage_case(seen_y):
    context = {"vdd": TT_VDD, "temp": 25, "models": lambda cell: "* models",
               "cells": {INV: {"inputs": ["A"], "outputs": ["Y"], "ports": ["Y", "A", "VDD", "VSS"]}}}
    job = characterise.leakage_job(context, INV)
    _, vectors = job.tag
    results = {}
    for vector in vectors:
        high = vector["key"] == "1"
        results[vector["file"]] = {"i(vdd)": np.array([-2e-11 if high else -3e-11]),
                                   "i(va)": np.array([-1e-12 if high else 0.0]),
                                   "v(y)": np.array([seen_y[vector["key"]] * TT_VDD])}
    described = {"cell": INV, "truth": {"0": {"Y": 1}, "1": {"Y": 0}}}
    return characterise.leakage_record(context, described, vectors, results)


def test_leakage_record_counts_every_source():
    currents, powers = leakage_case({"0": 1.0, "1": 0.0})
    assert currents == pytest.approx({"0": 3e-11, "1": 2e-11})
    assert powers["0"] == pytest.approx(TT_VDD * 3e-11)
    assert powers["1"] == pytest.approx(TT_VDD * 2e-11 + TT_VDD * 1e-12)


@pytest.mark.parametrize("seen", [{"0": 0.89, "1": 0.0}, {"0": 1.0, "1": 0.11}])
def test_leakage_record_output_just_off_its_level(seen):
    with pytest.raises(CharacteriseError, match="sg13g2_inv_1"):
        leakage_case(seen)


@pytest.mark.parametrize("seen", [{"0": 0.91, "1": 0.0}, {"0": 1.0, "1": 0.09}])
def test_leakage_record_output_just_inside_its_level(seen):
    currents, _ = leakage_case(seen)
    assert sorted(currents) == ["0", "1"]


# STIMULUS AND WINDOW

def test_ramp_covers_the_slew_between_the_thresholds():
    header = {"slew_lower_threshold_pct_rise": 20.0, "slew_upper_threshold_pct_rise": 80.0, "slew_derate_from_library": 1.0}
    assert characterise.ramp_of(0.1, header, True) == pytest.approx(0.1e-9 / 0.6)
    assert characterise.ramp_of(0.1, dict(header, slew_derate_from_library=0.5), True) == pytest.approx(0.05e-9 / 0.6)


def test_estimate_between_and_beyond_the_probe_loads():
    probe = {0.015: 50e-12, 0.6: 1.8e-9}
    slope = (1.8e-9 - 50e-12) / (0.6 - 0.015)
    assert characterise.estimate(probe, 0.005, 0.3) == pytest.approx(50e-12 + slope * 0.285)
    assert characterise.estimate(probe, 0.005, 1.2) == pytest.approx(1.8e-9 + slope * 0.6)
    assert characterise.estimate(probe, 0.005, 0.0) == pytest.approx(max(50e-12 - slope * 0.015, 3e-12))


def test_window_extension_has_a_floor():
    _, extension, _ = characterise.timing(0.0, 0.0)
    assert extension == pytest.approx(1e-12)


def test_side_inputs_held_while_the_pin_switches():
    state = {"pin": "B1", "side": {"A1": 1, "A2": 0}}
    assert characterise.levels({"vdd": TT_VDD}, state, False) == {"A1": (TT_VDD, TT_VDD), "A2": (0, 0), "B1": (TT_VDD, 0)}


def test_output_edge_follows_the_sense():
    assert characterise.output_rising({"sense": "negative"}, True) is False
    assert characterise.output_rising({"sense": "negative"}, False) is True
    assert characterise.output_rising({"sense": "positive"}, True) is True


# STEP INPUTS

def test_characteriser_without_the_kit_step(tmp_path):
    with pytest.raises(kit.KitError):
        characterise.Characteriser("tt", [INV], tmp_path / "kit", tmp_path / "arcs", tmp_path / "out", 1)


def test_characteriser_without_the_arcs_step(tmp_path):
    kit.prepare("tt", [INV], tmp_path / "kit")
    with pytest.raises(arcs.ArcError):
        characterise.Characteriser("tt", [INV], tmp_path / "kit", tmp_path / "arcs", tmp_path / "out", 1)


def test_write_refuses_a_table_with_holes(tmp_path):
    runs = characteriser(tmp_path, "tt", INV)
    state = runs.described[INV]["arcs"][0]
    wave = (np.zeros(2), np.zeros(2), np.zeros(2))
    measured = {"delay": 1e-11, "transition": 2e-11, "charge": 1e-15, "energy": 1e-15, "input_charge": 1e-15, "wave": wave}
    points = {(i, 0): measured for i in range(len(runs.slews) - 1)}
    tables = {"A.any.rise": {"kind": "arcs", "state": state, "rising": True, "slews": runs.slews, "loads": [0.0],
                             "points": points}}
    with pytest.raises(CharacteriseError, match="holes"):
        runs.write(INV, {"0": 1e-11, "1": 1e-11}, [0.0], tables)
