import json
import math
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from halo_rail import arcs, characterise, grid, kit, measure, spice, timestep, waveform
from halo_rail.characterise import CharacteriseError

CASES = Path(__file__).parent / "cases"
INV = "sg13g2_inv_1"
NOR = "sg13g2_nor4_2"
TT_VDD = 1.2                  # V
DR9_SLEWS = [0.005, 0.1, 2.0]  # ns


def summed_alpha(cell):
    widths = tomllib.loads((CASES / "alpha_widths.toml").read_text())[cell]
    return sum(widths["pmos"]) / (sum(widths["pmos"]) + sum(widths["nmos"]))


def recorded(runs):
    """Every job that the characteriser's runner runs from now on, in order."""
    jobs = []
    run = runs.runner.run

    def recording(batch):
        jobs.extend(batch)
        return run(batch)
    runs.runner.run = recording
    return jobs


def characteriser(root, corner, cell):
    kit.prepare(corner, [cell], root / "kit")
    assert arcs.main(["--kit", str(root / "kit"), "--corner", corner, "--cells", cell, "--out", str(root / "arcs")]) == 0
    return characterise.Characteriser(corner, [cell], root / "kit", root / "arcs", root / "out", 2)


# INV_1 SUPPLY CHARGE AT A LARGE LOAD

@pytest.fixture(scope="module")
def inverters(tmp_path_factory):
    """sg13g2_inv_1 at one slew and the largest load of its axis, run once per corner that a test asks for."""
    made = {}

    def at(corner):
        if corner not in made:
            runs = characteriser(tmp_path_factory.mktemp(f"inv_{corner}"), corner, INV)
            leakage, _ = runs.leakage()
            axes, probes = runs.probe()
            # One slew at the largest load of the axis keeps the sweep to two transients.
            runs.slews = [0.1]
            bands = runs.transfer()
            results = runs.sweep(leakage, {INV: [axes[INV][-1]]}, probes, bands)
            points = {key: table["points"][(0, 0)] for key, table in results[INV].items()}
            made[corner] = {"runs": runs, "leakage": leakage, "axes": axes, "probes": probes, "bands": bands,
                            "points": points, "load": axes[INV][-1] * 1e-12, "vdd": kit.corner(corner).vdd}
        return made[corner]
    return at


@pytest.fixture
def inverter(inverters):
    return inverters("tt")


# The hand values at each supply voltage: the load's split capacitance charged through VDD
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_inv_1_rising_output_draws_cn_times_vdd(inverters, corner):
    found = inverters(corner)
    expected = (1 - summed_alpha(INV)) * found["load"] * found["vdd"]
    print(f"{INV} at {corner}, {found['load'] * 1e12:g} pF, A falling: {found['points']['A.any.fall']['charge'] * 1e15:.1f} fC "
          f"against Cn * VDD = {expected * 1e15:.1f} fC")
    assert found["points"]["A.any.fall"]["charge"] == pytest.approx(expected, rel=0.03)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_inv_1_falling_output_draws_cp_times_vdd(inverters, corner):
    found = inverters(corner)
    expected = summed_alpha(INV) * found["load"] * found["vdd"]
    print(f"{INV} at {corner}, {found['load'] * 1e12:g} pF, A rising: {found['points']['A.any.rise']['charge'] * 1e15:.1f} fC "
          f"against Cp * VDD = {expected * 1e15:.1f} fC")
    assert found["points"]["A.any.rise"]["charge"] == pytest.approx(expected, rel=0.03)


# The load charge that the energy subtracts is metered in the deck. Its hand value is the half of the load
# that the edge charges from VDD: Cn on a rising output, Cp on a falling one.
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
@pytest.mark.parametrize("key, share", [("A.any.fall", lambda alpha: 1 - alpha), ("A.any.rise", lambda alpha: alpha)],
                         ids=["output_rising", "output_falling"])
def test_inv_1_metered_load_charge_against_the_split_capacitance(inverters, corner, key, share):
    found = inverters(corner)
    point = found["points"][key]
    metered = point["charge"] - point["energy"] / found["vdd"]
    expected = share(summed_alpha(INV)) * found["load"] * found["vdd"]
    assert metered == pytest.approx(expected, rel=0.005)


@pytest.mark.parametrize("key", ["A.any.rise", "A.any.fall"])
def test_inv_1_internal_energy_small_against_c_vdd_squared(inverter, key):
    energy = inverter["points"][key]["energy"]
    assert math.isfinite(energy)
    assert abs(energy) < 0.02 * inverter["load"] * TT_VDD ** 2


def test_inv_1_load_axis_closes_one_doubling_past_the_base(inverter):
    limit = inverter["runs"].header["default_max_transition"] * 1e-9
    probes = inverter["probes"][INV].values()
    assert inverter["axes"][INV] == grid.loads(INV) + [1.2]
    assert min(probe[0.6][1] for probe in probes) <= limit < min(probe[1.2][1] for probe in probes)


def test_inv_1_point_without_a_probe_fails_by_name(inverter):
    with pytest.raises(CharacteriseError, match=r"sg13g2_inv_1 .*0\.6 pF"):
        inverter["runs"].sweep(inverter["leakage"], {INV: [0.6]}, {INV: {}}, inverter["bands"])


# TRANSIENT ITERATIONS OF A SMALL CHARACTERISATION
# The second source runs every deck of the step again in ngspice with 'rusage all' in place of the deck's own
# count, and sums the transient iterations that ngspice prints there.

def test_iteration_count_of_a_small_characterisation_against_rusage_of_each_deck(tmp_path):
    runs = characteriser(tmp_path, "tt", INV)
    jobs = recorded(runs)
    leakage, _ = runs.leakage()
    _, probes = runs.probe()
    runs.slews = [0.01, 0.1]
    runs.sweep(leakage, {INV: [0.005, 0.015]}, probes, runs.transfer())

    folder = tmp_path / "again"
    folder.mkdir()
    shutil.copy(spice.spiceinit(), folder / ".spiceinit")
    total = 0
    decks = [job.deck for job in jobs]
    for number, deck in enumerate(decks):
        assert deck.count("rusage traniter") == (1 if "tran " in deck else 0)
        (folder / f"deck{number}.sp").write_text(deck.replace("rusage traniter", "rusage all"))
        printed = subprocess.run(["ngspice", "-b", f"deck{number}.sp"], cwd=folder, env=spice.environment(),
                                 capture_output=True, text=True, check=True).stdout
        counts = [int(line.split("=")[1]) for line in printed.splitlines() if line.strip().startswith("Transient iterations =")]
        total += counts[-1] if counts else 0
    print(f"{INV} at tt, {len(decks)} decks: {runs.runner.total_iterations} transient iterations counted by the step, "
          f"{total} by rusage all")
    assert total > 0 and runs.runner.iterations == {INV: total}


# DR-9 HIDDEN EDGE OF NOR4_2 AT SS

def dr9_state(described):
    return next(state for state in described["hidden"] if state["pin"] == "D" and state["side"] == {"A": 1, "B": 0, "C": 0})


@pytest.fixture(scope="module")
def stack(tmp_path_factory):
    """The D edges settled as the sweep settles them, and a second run of each to twice its settled window."""
    runs = characteriser(tmp_path_factory.mktemp("nor"), "ss", NOR)
    baselines, _ = runs.leakage()
    state = dr9_state(runs.described[NOR])
    jobs = []
    for rising in (True, False):
        points = characterise.point_list(runs.context, NOR, state, rising, DR9_SLEWS, [grid.HIDDEN_LOAD], None,
                                         f"dr9_{'rise' if rising else 'fall'}")
        deck = characterise.edge_deck(runs.context, NOR, points, f"hidden {NOR} DR-9")
        jobs.append(spice.Job(f"dr9_{rising}", deck, [point["file"] for point in points], tag=(rising, points)))

    def deck_of(job, points):
        return characterise.edge_deck(runs.context, NOR, points, f"hidden {NOR} DR-9 tail")

    def measure_one(job, point, data):
        return characterise.measure_point(runs.context, NOR, "hidden", state, job.tag[0], point, data, baselines[NOR])

    settled, creeping = characterise.settle(runs.runner, jobs, deck_of, measure_one)
    doubled = []
    for job in jobs:
        rising, points = job.tag
        longer = []
        for point in points:
            start, span = point["start_s"], point["span_s"]
            end = measure.window_end(start, span, settled[(job.name, point["file"])]["doublings"])
            doublings = math.ceil(math.log2(2 * (end - start) / span))
            longer.append(dict(point, **timestep.breakpoints(span, point["edge_s"], float(point["tstep"]), doublings,
                                                                 start=start), end=end))
        deck = characterise.edge_deck(runs.context, NOR, longer, f"hidden {NOR} DR-9 doubled")
        doubled.append(spice.Job(f"dr9_doubled_{rising}", deck, [point["file"] for point in longer], tag=(rising, longer)))
    runs.runner.run(doubled)
    found = {}
    for job, again in zip(jobs, doubled):
        rising, points = job.tag
        for point, longer in zip(points, again.tag[1]):
            found[(rising, point["slew"])] = (longer, again.results[point["file"]], settled[(job.name, point["file"])])
    return baselines[NOR], found, creeping


def ipower_of(data, baseline, rising):
    before, after = ("1000", "1001") if rising else ("1001", "1000")
    t_in = measure.crossing(data["time"], data["v(d)"], 0.5 * kit.corner("ss").vdd, rising)
    return t_in, -data["i(vdd)"], baseline["current"][before], baseline["current"][after]


def test_dr9_d_fall_starts_after_a_rise_and_the_rise_from_the_operating_point(stack):
    longer, data, _ = stack[1][(False, DR9_SLEWS[0])]
    assert longer["start_s"] > timestep.START
    assert measure.crossing(data["time"], data["v(d)"], 0.54, True) < longer["start_s"]
    assert stack[1][(True, DR9_SLEWS[0])][0]["start_s"] == timestep.START


@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
@pytest.mark.parametrize("slew", DR9_SLEWS)
def test_dr9_d_edge_settles_within_the_doublings(stack, rising, slew):
    _, _, result = stack[1][(rising, slew)]
    assert 0 <= result["doublings"] < measure.DOUBLINGS
    assert math.isfinite(result["charge"]) and math.isfinite(result["energy"])


def cycle_point(runs, state, period, slew):
    """The state's pin toggled twice with the given period; idle breakpoint sources parked, so ngspice's own
    error control sets the step, and the ramp corners are breakpoints."""
    vdd = runs.context["vdd"]
    pin = state["pin"]
    ramp = characterise.ramp_of(slew, runs.header, True)
    first = timestep.START
    times = [0, first]
    for number in range(4):
        times += [first + number * period / 2, first + number * period / 2 + ramp]
    levels = [0, 0] + [value for number in range(4) for value in ((0, vdd) if number % 2 == 0 else (vdd, 0))]
    pwl = {name: f"0 {vdd * value:g}" for name, value in state["side"].items()}
    pwl[pin] = "0 0 " + " ".join(f"{time:.6e} {level:g}" for time, level in zip(times[1:], levels[1:]))
    stop = first + 2 * period + period / 4
    return {"file": f"cycle_{period:g}.txt", "pin": pin, "pwl": pwl, "cp": "0", "cn": "0", "start": f"{first:.6e}",
            "dense": "1e-12", "period": "4e-12", "count": 1, "dense_start": f"{first:.6e}", "fine_start": f"{first:.6e}",
            "fine": "1e-12", "fine_period": "4e-12", "fine_count": 1, "lead": "1e-12", "lead_period": "4e-12",
            "lead_count": 1, "tail": [f"{stop * 1.5:.6e}"], "tstep": "1e-12",
            "tstop": f"{stop:.6e}", "tmax": f"{stop:.6e}", "begin": first + period * 0.75, "end": first + period * 1.75}


# Hidden states whose node floats before one of the edges: the DR-9 stack of sg13g2_nor4_2, and the node
# between the B1 PMOS and the A1/A2 pair of sg13g2_a21oi_2, where signoff's operating-point start at ss
# gives 0.85 fJ against a table of 0.005 fJ (pending row halo-rail:arcs:sg13g2_a21oi_2/ss/energy/B1).
CYCLES = {"nor4_2_d_tt": (NOR, "D", {"A": 1, "B": 0, "C": 0}, "tt"),
          "nor4_2_d_ss": (NOR, "D", {"A": 1, "B": 0, "C": 0}, "ss"),
          "a21oi_2_b1_ss": ("sg13g2_a21oi_2", "B1", {"A1": 1, "A2": 1}, "ss")}


@pytest.fixture(scope="module", params=sorted(CYCLES))
def cycle(request, tmp_path_factory):
    """Rise plus fall hidden energy of a state from the characterisation path, and the energy per cycle, less
    leakage, of a direct run that toggles its pin at 10 ns and at 1 us."""
    cell, pin, side, corner = CYCLES[request.param]
    runs = characteriser(tmp_path_factory.mktemp(f"cycle_{request.param}"), corner, cell)
    baselines, _ = runs.leakage()
    state = next(state for state in runs.described[cell]["hidden"] if state["pin"] == pin and state["side"] == side)
    jobs = []
    for rising in (True, False):
        points = characterise.point_list(runs.context, cell, state, rising, [DR9_SLEWS[0]], [grid.HIDDEN_LOAD], None,
                                         f"edge_{'rise' if rising else 'fall'}")
        jobs.append(spice.Job(f"edge_{rising}", characterise.edge_deck(runs.context, cell, points, "cycle edge"),
                              [point["file"] for point in points], tag=(rising, points)))
    found, _ = characterise.settle(
        runs.runner, jobs, lambda job, points: characterise.edge_deck(runs.context, cell, points, "cycle edge tail"),
        lambda job, point, data: characterise.measure_point(runs.context, cell, "hidden", state, job.tag[0], point, data,
                                                            baselines[cell]))
    table = sum(result["energy"] for result in found.values())
    points = [cycle_point(runs, state, period, DR9_SLEWS[0]) for period in (10e-9, 1e-6)]
    job = spice.Job("cycle", characterise.edge_deck(runs.context, cell, points, "cycle"), [point["file"] for point in points])
    runs.runner.run([job])
    vdd = runs.context["vdd"]
    inputs = runs.context["cells"][cell]["inputs"]
    low = characterise.vector_key(inputs, dict(side, **{pin: 0}))
    high = characterise.vector_key(inputs, dict(side, **{pin: 1}))
    direct = {}
    for period, point in zip((10e-9, 1e-6), points):
        data = job.results[point["file"]]
        leakage = np.where(data[f"v({pin.lower()})"] > vdd / 2, baselines[cell]["current"][high],
                           baselines[cell]["current"][low])
        keep = (data["time"] >= point["begin"]) & (data["time"] <= point["end"])
        direct[period] = vdd * float(np.trapezoid((-data["i(vdd)"] - leakage)[keep], data["time"][keep]))
    return request.param, table, direct


@pytest.mark.parametrize("period", [10e-9, 1e-6], ids=["10ns", "1us"])
def test_hidden_rise_plus_fall_against_a_direct_cycle(cycle, period):
    name, table, direct = cycle
    print(f"{name} toggled: table {table * 1e15:.3f} fJ, direct {direct[period] * 1e15:.3f} fJ per cycle at {period:g} s")
    assert abs(table - direct[period]) <= max(0.05 * abs(direct[period]), 2e-15)


@pytest.mark.parametrize("slew", DR9_SLEWS)
def test_dr9_d_rise_baseline_after_the_edge_is_the_after_vector(stack, slew):
    baseline, found = stack[0], stack[1]
    longer, data, result = found[(True, slew)]
    data = characterise.from_time(data, longer["start_s"])
    t_in, supply, before, after = ipower_of(data, baseline, True)
    assert abs(before - after) > 1e-9
    times, current, _ = result["wave"]

    # The last sample is placed on the window end between two of the run's own
    size = times.size - 1
    expected = supply[:size] - np.where(data["time"][:size] < t_in, before, after)
    assert current[:size] == pytest.approx(expected, abs=1e-15)
    assert current[-1] == pytest.approx(np.interp(times[-1] + t_in, data["time"], supply) - after, abs=1e-15)


@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
@pytest.mark.parametrize("slew", DR9_SLEWS)
def test_dr9_d_charge_holds_over_a_doubled_window(stack, rising, slew, listed):
    baseline, found = stack[0], stack[1]
    longer, data, result = found[(rising, slew)]
    data = characterise.from_time(data, longer["start_s"])
    t_in, supply, before, after = ipower_of(data, baseline, rising)
    current = measure.ipower(data["time"], supply, t_in, before, after)
    doubled = measure.charge(data["time"], current, longer["start_s"] + 2 * (longer["end"] - longer["start_s"]))
    # The leakage allowance of the rule is left out here, so this holds the charge to 0.1 % or 0.01 fC alone.
    ok = abs(doubled - result["charge"]) <= max(measure.SETTLE_SHARE * abs(doubled), measure.SETTLE_FLOOR)
    listed(f"dr9_nor4_d_{'rise' if rising else 'fall'}_{slew}", ok,
           f"settled {result['charge'] * 1e15:.4f} fC after {result['doublings']} doublings, "
           f"{doubled * 1e15:.4f} fC over twice the window")


# A TAIL BELOW THE LEAKAGE CURRENT

MUX = "sg13g2_mux2_1"


@pytest.fixture(scope="module")
def weak(tmp_path_factory):
    """net3 of sg13g2_mux2_1, passed high through an NMOS after A0 falls with A1=1 and S=0, creeps for
    microseconds at tt. Each point is settled as the sweep settles it and run again to twice its window."""
    runs = characteriser(tmp_path_factory.mktemp("mux"), "tt", MUX)
    baselines, _ = runs.leakage()
    state = next(state for state in runs.described[MUX]["arcs"] if state["key"] == "A0.A11.S0")
    points = characterise.point_list(runs.context, MUX, state, False, DR9_SLEWS, [0.005], None, "weak")
    job = spice.Job("weak", characterise.edge_deck(runs.context, MUX, points, "weak node"), [point["file"] for point in points],
                    tag=(False, points))
    settled, _ = characterise.settle(
        runs.runner, [job], lambda job, points: characterise.edge_deck(runs.context, MUX, points, "weak node again"),
        lambda job, point, data: characterise.measure_point(runs.context, MUX, "arcs", state, False, point, data, baselines[MUX]))
    found = {}
    for point in points:
        result = settled[("weak", point["file"])]
        end = measure.window_end(point["start_s"], point["span_s"], result["doublings"])
        longer = dict(point, **timestep.breakpoints(point["span_s"], point["edge_s"], float(point["tstep"]),
                                                        result["doublings"] + 1, point["fine_s"], start=point["start_s"]))
        again = spice.Job("weak_doubled", characterise.edge_deck(runs.context, MUX, [longer], "weak node doubled"),
                          [longer["file"]])
        runs.runner.run([again])
        data = characterise.from_time(again.results[longer["file"]], longer["start_s"])
        t_in = measure.crossing(data["time"], data["v(a0)"], 0.6, False)
        current = measure.ipower(data["time"], -data["i(vdd)"], t_in, baselines[MUX]["current"]["110"],
                                 baselines[MUX]["current"]["010"])
        found[point["slew"]] = (result, measure.charge(data["time"], current, point["start_s"] + 2 * (end - point["start_s"])))
    return found


@pytest.mark.parametrize("slew", DR9_SLEWS)
def test_weak_node_tail_over_a_doubled_window(weak, slew, listed):
    result, doubled = weak[slew]
    ok = abs(doubled - result["charge"]) <= max(measure.SETTLE_SHARE * abs(doubled), measure.SETTLE_FLOOR)
    listed(f"weak_mux2_a0_fall_{slew}", ok,
           f"settled {result['charge'] * 1e15:.4f} fC after {result['doublings']} doublings, "
           f"{doubled * 1e15:.4f} fC over twice the window")


# LEAKAGE RECORD

def leakage_case(seen_y, drop_node=False):
    """An inverter with one made-up internal node, so that the record must read a node inside X0."""
    described = {"cell": INV, "inputs": ["A"], "outputs": ["Y"], "truth": {"0": {"Y": 1}, "1": {"Y": 0}},
                 "drive": {"0": {"Y": "strong", "mid": "strong"}, "1": {"Y": "strong", "mid": "floating"}}}
    context = {"vdd": TT_VDD, "temp": 25, "models": lambda cell: "* models", "described": {INV: described},
               "cells": {INV: {"inputs": ["A"], "outputs": ["Y"], "ports": ["Y", "A", "VDD", "VSS"]}}}
    job = characterise.leakage_job(context, INV)
    assert "v(x0.mid)" in job.deck
    _, vectors = job.tag
    results = {}
    for vector in vectors:
        high = vector["key"] == "1"
        results[vector["file"]] = {"i(vdd)": np.array([-2e-11 if high else -3e-11]),
                                   "i(va)": np.array([-1e-12 if high else 0.0]),
                                   "v(y)": np.array([seen_y[vector["key"]] * TT_VDD]),
                                   "v(x0.mid)": np.array([0.3 if high else 0.9])}
        if drop_node:
            del results[vector["file"]]["v(x0.mid)"]
    return characterise.leakage_record(context, described, vectors, results)


def test_leakage_record_counts_every_source():
    baseline, powers = leakage_case({"0": 1.0, "1": 0.0})
    assert baseline["current"] == pytest.approx({"0": 3e-11, "1": 2e-11})
    assert powers["0"] == pytest.approx(TT_VDD * 3e-11)
    assert powers["1"] == pytest.approx(TT_VDD * 2e-11 + TT_VDD * 1e-12)
    assert baseline["nodes"] == {"0": {"Y": pytest.approx(TT_VDD), "mid": 0.9}, "1": {"Y": 0.0, "mid": 0.3}}
    assert baseline["inputs"] == {"0": {"A": 0.0}, "1": {"A": 1e-12}}


def test_leakage_record_without_a_node_column():
    with pytest.raises(CharacteriseError, match=r"v\(x0.mid\)"):
        leakage_case({"0": 1.0, "1": 0.0}, drop_node=True)


@pytest.mark.parametrize("seen", [{"0": 0.89, "1": 0.0}, {"0": 1.0, "1": 0.11}])
def test_leakage_record_output_just_off_its_level(seen):
    with pytest.raises(CharacteriseError, match="sg13g2_inv_1"):
        leakage_case(seen)


@pytest.mark.parametrize("seen", [{"0": 0.91, "1": 0.0}, {"0": 1.0, "1": 0.09}])
def test_leakage_record_output_just_inside_its_level(seen):
    baseline, _ = leakage_case(seen)
    assert sorted(baseline["current"]) == ["0", "1"]


# STIMULUS AND WINDOW

def test_ramp_covers_the_slew_between_the_thresholds():
    header = {"slew_lower_threshold_pct_rise": 20.0, "slew_upper_threshold_pct_rise": 80.0, "slew_derate_from_library": 1.0}
    assert characterise.ramp_of(0.1, header, True) == pytest.approx(0.1e-9 / 0.6)
    assert characterise.ramp_of(0.1, dict(header, slew_derate_from_library=0.5), True) == pytest.approx(0.05e-9 / 0.6)


def test_estimate_between_and_beyond_the_probe_loads():
    probe = {0.015: (30e-12, 50e-12), 0.6: (1.1e-9, 1.8e-9)}
    slope = (1.8e-9 - 50e-12) / (0.6 - 0.015)
    assert timestep.estimate(probe, 0.005, 0.3) == pytest.approx(50e-12 + slope * 0.285)
    assert timestep.estimate(probe, 0.005, 1.2) == pytest.approx(1.8e-9 + slope * 0.6)
    assert timestep.estimate(probe, 0.005, 0.0) == pytest.approx(max(50e-12 - slope * 0.015, 3e-12))


def test_expected_delay_from_the_probe_and_none_for_a_hidden_edge():
    probe = {0.015: (30e-12, 50e-12), 0.6: (1.1e-9, 1.8e-9)}
    slope = (1.1e-9 - 30e-12) / (0.6 - 0.015)
    assert timestep.expected_delay(probe, 0.3) == pytest.approx(30e-12 + slope * 0.285)
    assert timestep.expected_delay(probe, 0.0) == pytest.approx(30e-12 - slope * 0.015)
    assert timestep.expected_delay({0.015: (-5e-12, 5e-12), 0.6: (1e-9, 1e-9)}, 0.0) == 0.0
    assert timestep.expected_delay(None, 0.3) == 0.0


def test_window_and_edge_follow_ramp_delay_and_transition():
    window, step, edge = timestep.timing(100e-12, 30e-12, 200e-12)
    assert window == pytest.approx(timestep.START + 100e-12 + 200e-12 + 6 * 30e-12 + 50e-12)
    assert step == pytest.approx(3e-12)
    assert edge == pytest.approx(timestep.START + 100e-12 + 200e-12 + timestep.EDGE_TRANSITIONS * 30e-12)


def test_breakpoints_cover_the_edge_and_reach_the_last_doubling():
    found = timestep.breakpoints(200e-12, 150e-12, 1e-12, 3)
    assert float(found["dense"]) == pytest.approx(timestep.DENSE * 1e-12)
    assert float(found["period"]) == pytest.approx(4 * float(found["dense"]))
    assert float(found["period"]) * found["count"] >= 150e-12 > float(found["period"]) * (found["count"] - 1)
    assert float(found["tstop"]) == pytest.approx((timestep.START + 200e-12 * 8) * timestep.STOP_MARGIN)
    shares = [float(share) for share in timestep.tail_shares(timestep.PER_DOUBLING, measure.DOUBLINGS)]
    assert all(later > earlier for earlier, later in zip(shares, shares[1:]))
    assert timestep.START + 150e-12 * shares[-1] >= measure.window_end(timestep.START, 200e-12, measure.DOUBLINGS)


def test_tail_is_finer_near_the_edge():
    shares = [float(share) for share in timestep.tail_shares(4, 8)]
    assert shares[0] == pytest.approx(2 ** 0.25)
    assert shares[4 * timestep.NEAR_DOUBLINGS - 1] == pytest.approx(2 ** timestep.NEAR_DOUBLINGS)
    assert shares[4 * timestep.NEAR_DOUBLINGS] == pytest.approx(2 ** (timestep.NEAR_DOUBLINGS + 0.5))


@pytest.mark.parametrize("pin, side, rising, creeps", [
    ("D", {"A": 1, "B": 0, "C": 0}, False, True),       # stack held low through PMOS
    ("D", {"A": 1, "B": 0, "C": 0}, True, False),       # stack floats between two off PMOS
    ("A", {"B": 0, "C": 0, "D": 0}, True, True),        # D, C and B pass the low output up the stack
    ("A", {"B": 0, "C": 0, "D": 0}, False, False),      # every stack node tied to VDD
])
def test_creeping_edges_of_nor4_2(pin, side, rising, creeps):
    described = arcs.describe(kit.read_netlists([NOR])[NOR])
    assert characterise.creeps(described, {"pin": pin, "side": side}, rising) is creeps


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


# RERUNS

class FakeRunner:
    """Stands in for spice.Runner: every job leaves an empty result per point and costs one second."""

    def __init__(self):
        self.cpu = 0.0
        self.ran = []

    def run(self, jobs):
        for job in jobs:
            self.ran.append(job.name)
            job.results = {name: {} for name in job.files}
            self.cpu += 1.0
        return jobs


def fake_point(file, doublings=timestep.FIRST_DOUBLINGS):
    return {"file": file, **timestep.breakpoints(100e-12, 80e-12, 1e-12, doublings)}


def fake_jobs(*names):
    return [spice.Job(name, "* deck", [f"{name}.txt"], tag=("cell", [fake_point(f"{name}.txt")])) for name in names]


def run_settle(answers):
    """answers maps a point file to the replies of measure_one on successive runs."""
    calls = {}

    def measure_one(job, point, data):
        calls.setdefault(point["file"], []).append(point)
        return answers[point["file"]][len(calls[point["file"]]) - 1]

    runner = FakeRunner()
    found, reruns = characterise.settle(runner, fake_jobs(*[name[:-4] for name in answers]), lambda job, points: "* deck",
                                        measure_one)
    return found, reruns, calls, runner


def test_settle_keeps_a_point_that_settled_first_time():
    found, reruns, calls, runner = run_settle({"a.txt": [{"charge": 1.0}]})
    assert found == {("a", "a.txt"): {"charge": 1.0}}
    assert reruns == (0, 0, 0.0, 0) and runner.ran == ["a"]


@pytest.mark.parametrize("order", [("a.txt", "b.txt"), ("b.txt", "a.txt")])
def test_settle_reruns_only_the_point_that_did_not_settle(order):
    answers = {"a.txt": [None, {"charge": 2.0}], "b.txt": [{"charge": 1.0}]}
    found, reruns, calls, runner = run_settle({name: answers[name] for name in order})
    assert found[("a", "a.txt")] == {"charge": 2.0} and found[("b", "b.txt")] == {"charge": 1.0}
    assert reruns[:2] == (1, 1)
    assert calls["a.txt"][1]["doublings"] == measure.doublings_within(timestep.START, 100e-12)
    assert runner.ran[-1] == "a_again1"


def test_settle_refines_a_fast_edge_then_keeps_its_tail():
    found, _, calls, _ = run_settle({"a.txt": [{"refine": (300e-12, 20e-12)}, {"charge": 3.0}]})
    again = calls["a.txt"][1]
    assert again["fine_s"] == (pytest.approx(260e-12), pytest.approx(2e-12), 10)
    assert again["doublings"] == timestep.FIRST_DOUBLINGS
    assert found[("a", "a.txt")] == {"charge": 3.0}


def test_settle_refines_again_while_the_transition_shrinks():
    found, _, calls, _ = run_settle({"a.txt": [{"refine": (300e-12, 40e-12)}, {"refine": (300e-12, 20e-12)},
                                               {"charge": 3.0}]})
    assert [point["fine_s"][1] for point in calls["a.txt"][1:]] == [pytest.approx(4e-12), pytest.approx(2e-12)]


def test_settle_fails_when_a_finer_window_does_not_help():
    with pytest.raises(timestep.StepError, match="fine window"):
        run_settle({"a.txt": [{"refine": (300e-12, 20e-12)}, {"refine": (300e-12, 19e-12)}]})


def test_settle_fails_when_the_full_tail_does_not_settle():
    with pytest.raises(timestep.StepError, match="full tail"):
        run_settle({"a.txt": [None, None]})


def test_settle_fails_after_the_last_rerun():
    replies = [{"refine": (300e-12, 40e-12 / 2 ** n)} for n in range(characterise.RERUNS + 1)]
    with pytest.raises(CharacteriseError, match="after 3 reruns"):
        run_settle({"a.txt": replies})


def lead_point(file):
    return {"file": file, **timestep.breakpoints(3e-9, 2.5e-9, 10e-12, timestep.FIRST_DOUBLINGS,
                                                     lead=(1e-9, 100e-12))}


def test_settle_widens_a_point_whose_edge_began_among_the_sparse_breakpoints():
    calls = []

    def measure_one(job, point, data):
        calls.append(point)
        return {"widen": True} if len(calls) == 1 else {"charge": 4.0}

    job = spice.Job("a", "* deck", ["a.txt"], tag=("cell", [lead_point("a.txt")]))
    found, reruns = characterise.settle(FakeRunner(), [job], lambda job, points: "* deck", measure_one)
    assert found[("a", "a.txt")] == {"charge": 4.0} and reruns[:2] == (1, 1)
    again = calls[1]
    assert again["lead_s"] is None and again["dense_start_s"] == again["start_s"]
    assert again["doublings"] == timestep.FIRST_DOUBLINGS


def test_settle_fails_when_a_widened_point_still_asks_to_widen():
    job = spice.Job("a", "* deck", ["a.txt"], tag=("cell", [lead_point("a.txt")]))
    with pytest.raises(timestep.StepError, match="from the start of its ramp"):
        characterise.settle(FakeRunner(), [job], lambda job, points: "* deck", lambda job, point, data: {"widen": True})


# STILL START OF A SLOW RAMP

def transfer_case(rising):
    """An inverter-like transfer whose output is 1.99 % of its swing off the end value at 0.3 V and 0.9 V, and
    2.01 % off at 0.5 V and 0.7 V, so that the output moves between 0.3 and 0.9 V."""
    levels = [0.0, 0.3, 0.5, 0.6, 0.7, 0.9, 1.2]
    falling = [1.2, 1.2 - 0.0199 * 1.2, 1.2 - 0.0201 * 1.2, 0.6, 0.0201 * 1.2, 0.0199 * 1.2, 0.0]
    return levels, [1.2 - value for value in falling] if rising else falling


@pytest.mark.parametrize("rising", [True, False], ids=["rising", "falling"])
def test_still_band_ends_where_the_output_moves_two_percent(rising):
    assert characterise.still_band(*transfer_case(rising), TT_VDD) == (pytest.approx(0.25), pytest.approx(0.75))


def test_still_band_of_an_output_that_jumps_between_two_levels():
    levels = [0.0, 0.4, 0.6, 0.61, 1.2]
    assert characterise.still_band(levels, [1.2, 1.2, 1.2, 0.0, 0.0], TT_VDD) == (pytest.approx(0.5), pytest.approx(0.6 / 1.2 + 0.01 / 1.2))


@pytest.mark.parametrize("levels, output, message", [
    ([0.0, 0.6, 1.2], [1.2, 0.6], "garbled"),
    ([], [], "garbled"),
    ([0.0, 0.9, 0.6, 1.2], [1.2, 1.2, 0.0, 0.0], "garbled"),
    ([0.0, 0.6, 1.1], [1.2, 0.6, 0.0], "not over the supply"),
    ([0.0, 0.6, 1.2], [1.2, 0.9, 0.61], "under half the supply"),
])
def test_still_band_refuses_a_bad_sweep(levels, output, message):
    with pytest.raises(CharacteriseError, match=message):
        characterise.still_band(levels, output, TT_VDD)


def test_still_share_follows_the_ramp_direction():
    assert characterise.still_share((0.35, 0.62), True) == 0.35
    assert characterise.still_share((0.35, 0.62), False) == pytest.approx(0.38)


def test_transfer_record_names_a_missing_column():
    sweep = {"file": "dc.txt", "key": "A.any", "output": "Y"}
    with pytest.raises(CharacteriseError, match=r"sg13g2_inv_1: .*A\.any.* v\(y\)"):
        characterise.transfer_record({"vdd": TT_VDD}, INV, [sweep], {"dc.txt": {"v-sweep": np.array([0.0, 1.2])}})


def test_slow_ramp_leads_with_sparse_breakpoints_while_the_output_is_still():
    ramp, step = 4e-9, 10e-12
    quiet, spacing = timestep.leading(ramp, step, 0.4)
    assert quiet == pytest.approx(ramp * (0.4 - timestep.LEAD_MARGIN))
    assert spacing == pytest.approx(ramp / timestep.LEAD_SPACINGS)
    assert timestep.leading(ramp, step, None) is None


def test_no_lead_where_the_sparse_spacing_is_no_sparser():
    ramp = 1e-9
    just_under = ramp / timestep.LEAD_SPACINGS / timestep.DENSE * 1.001
    just_over = ramp / timestep.LEAD_SPACINGS / timestep.DENSE * 0.999
    assert timestep.leading(ramp, just_under, 0.45) is None
    assert timestep.leading(ramp, just_over, 0.45) is not None


def test_no_lead_where_the_still_start_holds_under_one_period():
    ramp, step = 4e-9, 1e-12
    least = timestep.LEAD_MARGIN + 4 / timestep.LEAD_SPACINGS
    assert timestep.leading(ramp, step, least * 0.999) is None
    assert timestep.leading(ramp, step, least * 1.001) is not None


def test_breakpoints_lead_then_dense():
    found = timestep.breakpoints(3e-9, 2.5e-9, 10e-12, 2, lead=(1e-9, 100e-12))
    assert float(found["dense_start"]) == pytest.approx(timestep.START + 1e-9)
    assert float(found["start"]) == pytest.approx(timestep.START)
    assert float(found["lead"]) == pytest.approx(100e-12)
    assert 4 * 100e-12 * found["lead_count"] >= 1e-9 > 4 * 100e-12 * (found["lead_count"] - 1)
    dense = float(found["period"])
    assert dense * found["count"] >= 1.5e-9 > dense * (found["count"] - 1)


def test_breakpoints_without_a_lead_repeat_the_first_dense_period():
    found = timestep.breakpoints(3e-9, 2.5e-9, 10e-12, 2)
    assert found["lead_s"] is None and found["lead_count"] == 1
    assert found["lead"] == found["dense"] and found["dense_start"] == found["start"]


@pytest.mark.parametrize("quiet", [2.5e-9, -1e-12])
def test_breakpoints_refuse_a_lead_outside_the_edge(quiet):
    with pytest.raises(timestep.StepError, match="lead"):
        timestep.breakpoints(3e-9, 2.5e-9, 10e-12, 2, lead=(quiet, 100e-12))


def test_edge_ahead_of_the_dense_breakpoints_just_past_the_guard():
    point = lead_point("a.txt")
    start, transition = point["dense_start_s"], 50e-12
    middle = start + timestep.GUARD_TRANSITIONS * transition
    assert timestep.ahead_of_dense(point, middle * (1 - 1e-6), transition)
    assert not timestep.ahead_of_dense(point, middle * (1 + 1e-6), transition)
    assert not timestep.ahead_of_dense(dict(point, lead_s=None), start, transition)


# The still start against a transient: sg13g2_a21oi_2 B1 rising with A1=1 and A2=0 at the slowest slew,
# where the sparse lead covers about a third of the ramp.
SLOW = "sg13g2_a21oi_2"


@pytest.fixture(scope="module")
def slow(tmp_path_factory):
    runs = characteriser(tmp_path_factory.mktemp("slow"), "tt", SLOW)
    baselines, _ = runs.leakage()
    bands = runs.transfer()
    state = next(state for state in runs.described[SLOW]["arcs"] if state["key"] == "B1.A11.A20")
    slew = runs.slews[-1]
    still = characterise.still_share(bands[SLOW][state["key"]], True)
    cases = {"trimmed": still, "dense": None, "late": 0.95}
    points = [characterise.make_point(runs.context, SLOW, state, True, slew, load, 0.05 * slew * 1e-9, f"{name}_{load:g}.txt",
                                      still=share)
              for name, share in cases.items() for load in (0.0, 0.015)]
    job = spice.Job("slow", characterise.edge_deck(runs.context, SLOW, points, "slow ramp"), [point["file"] for point in points])
    runs.runner.run([job])
    found = {point["file"]: (point, job.results[point["file"]],
                             characterise.measure_point(runs.context, SLOW, "arcs", state, True, point,
                                                        job.results[point["file"]], baselines[SLOW]))
             for point in points}
    return still, found


@pytest.mark.parametrize("load", [0.0, 0.015])
def test_output_still_until_the_input_reaches_the_dc_band(slow, load):
    still, found = slow
    point, data, _ = found[f"dense_{load:g}.txt"]
    assert point["lead_s"] is None
    reached = data["time"] < characterise.measure.crossing(data["time"], data["v(b1)"], still * TT_VDD, True)
    output = data["v(y)"][reached]
    assert np.max(np.abs(output - output[0])) <= characterise.MOTION * TT_VDD


@pytest.mark.parametrize("load", [0.0, 0.015])
def test_trimmed_slow_point_against_the_dense_one(slow, load):
    _, found = slow
    trimmed, dense = found[f"trimmed_{load:g}.txt"], found[f"dense_{load:g}.txt"]
    assert trimmed[0]["lead_s"] is not None
    assert trimmed[1]["time"].size < 0.9 * dense[1]["time"].size
    for name in ("delay", "transition"):
        allowance = max(0.05 * dense[2][name], 2e-12)
        assert abs(trimmed[2][name] - dense[2][name]) <= 0.1 * allowance, name
    assert abs(trimmed[2]["charge"] - dense[2]["charge"]) <= 0.1 * max(0.05 * abs(dense[2]["charge"]), 2e-15)


@pytest.mark.parametrize("load", [0.0, 0.015])
def test_lead_over_the_output_edge_asks_for_dense_breakpoints(slow, load):
    _, found = slow
    assert found[f"late_{load:g}.txt"][2] == {"widen": True}


# SETTLED POINTS AGAINST A FINER STEP
# A case runs one grid point as the sweep settles it and again with breakpoints 16 times as dense, and
# holds the difference to a tenth of the bound. The fine-window test lets a step of a fifth of the
# transition stand over the output edge, which leaves about 1 % of a sharp output's transition under a
# slow ramp. The energy at the heaviest loads is the small difference between the supply charge and the
# load's charge, so the integration error of the load current lands in it whole.

@pytest.fixture(scope="module")
def prepared(tmp_path_factory):
    """Baselines, DC bands, probes and load axes of a cell at a corner, made once."""
    made = {}

    def at(cell, corner):
        if (cell, corner) not in made:
            runs = characteriser(tmp_path_factory.mktemp(f"{cell}_{corner}"), corner, cell)
            baselines, _ = runs.leakage()
            bands = runs.transfer()
            axes, probes = runs.probe()
            made[(cell, corner)] = (runs, baselines[cell], bands[cell], axes[cell], probes[cell])
        return made[(cell, corner)]
    return at


def against_finer_step(prepared, cell, key, rising, corner, slew, load_index):
    runs, baseline, bands, axes, probes = prepared(cell, corner)
    slew_index = len(runs.slews) - 1 if slew is None else runs.slews.index(slew)
    state = next(state for state in runs.described[cell]["arcs"] if state["key"] == key)
    probe = probes[characterise.edge_key(state, rising)]
    points = characterise.point_list(runs.context, cell, state, rising, [runs.slews[slew_index]], [axes[load_index]],
                                     probe, f"{key}_{rising}",
                                     still=characterise.still_share(bands[key], rising))
    point = points[0]
    finer = dict(point, file=f"finer_{key}_{rising}.txt", **timestep.breakpoints(
        point["span_s"], point["edge_s"], float(point["tstep"]) / 16, point["doublings"], start=point["start_s"]))

    def deck_of(job, points):
        return characterise.edge_deck(runs.context, cell, points, "finer step")

    def measure_one(job, point, data):
        return characterise.measure_point(runs.context, cell, "arcs", state, rising, point, data, baseline)

    first = spice.Job(f"settled_{key}_{rising}", deck_of(None, points), [point["file"]], tag=(points,))
    found, _ = characterise.settle(runs.runner, [first], deck_of, measure_one)
    job = spice.Job(f"finer_{key}_{rising}", deck_of(None, [finer]), [finer["file"]])
    runs.runner.run([job])
    return found[(first.name, point["file"])], measure_one(job, finer, job.results[finer["file"]])


# name: cell, state, input rising, corner, slew index, load index
# Slews in ns, None for default_max_transition; loads by their index on the axis
REFINE_CASES = {
    "mux2_a0_rise_ff": ("sg13g2_mux2_1", "A0.A10.S0", True, "ff", None, 1),
    "mux2_a1_rise_ff": ("sg13g2_mux2_1", "A1.A00.S1", True, "ff", None, 1),
    "mux2_s_rise_ff_1.2ns": ("sg13g2_mux2_1", "S.A00.A11", True, "ff", 1.2, 0),
    "mux2_s_rise_tt_0ff": ("sg13g2_mux2_1", "S.A00.A11", True, "tt", 2.0, 0),
    "mux2_s_rise_tt_2ff": ("sg13g2_mux2_1", "S.A00.A11", True, "tt", 2.0, 1),
    "xor2_a_rise_ff_0ff": ("sg13g2_xor2_1", "A.B0", True, "ff", 2.0, 0),
    "xor2_a_rise_ff_2ff": ("sg13g2_xor2_1", "A.B0", True, "ff", 2.0, 1),
    "buf8_a_fall_ff": ("sg13g2_buf_8", "A.any", False, "ff", None, 0),
}


@pytest.mark.parametrize("name", sorted(REFINE_CASES))
def test_settled_transition_against_a_finer_step(prepared, name, listed):
    settled, reference = against_finer_step(prepared, *REFINE_CASES[name])
    allowance = max(0.05 * reference["transition"], 2e-12)
    share = abs(settled["transition"] - reference["transition"]) / allowance
    listed(f"refine_{name}", share <= 0.1,
           f"{settled['transition'] * 1e12:.2f} ps against {reference['transition'] * 1e12:.2f} ps, "
           f"{share:.2f} of the arcs bound")


# The output of sg13g2_xor2_1 with A=0 leaves its band ahead of the DC level as B falls, because N3 (gate B,
# drain X) couples the falling input onto X in the direction of its own edge.
# name: cell, state, input rising, corner, slew (ns), load index
STILL_CASES = {
    "xor2_b_fall_ss": ("sg13g2_xor2_1", "B.A0", False, "ss", 0.1, 0),
    "xor2_b_fall_ff": ("sg13g2_xor2_1", "B.A0", False, "ff", 0.05, 0),
}


@pytest.mark.parametrize("name", sorted(STILL_CASES))
def test_output_still_ahead_of_the_dc_level(prepared, name, listed):
    cell, key, rising, corner, slew, load_index = STILL_CASES[name]
    runs, _, bands, axes, _ = prepared(cell, corner)
    slew_index = runs.slews.index(slew)
    state = next(state for state in runs.described[cell]["arcs"] if state["key"] == key)
    still = characterise.still_share(bands[key], rising)
    point = characterise.make_point(runs.context, cell, state, rising, runs.slews[slew_index], axes[load_index], 20e-12,
                                    f"still_{name}.txt")
    job = spice.Job(f"still_{name}", characterise.edge_deck(runs.context, cell, [point], "still"), [point["file"]])
    runs.runner.run([job])
    data = job.results[point["file"]]
    ramp = characterise.ramp_of(runs.slews[slew_index], runs.header, rising)
    output = data[f"v({state['output'].lower()})"][data["time"] < point["start_s"] + still * ramp]
    moved = np.max(np.abs(output - output[0])) / runs.context["vdd"]
    listed(f"still_{name}", moved <= characterise.MOTION,
           f"the output moves {moved:.2%} of the supply before the input reaches its DC level")


# name: cell, state, input rising, corner, slew (ns), load index (the last of the axis)
ENERGY_CASES = {
    "buf8_a_fall_tt": ("sg13g2_buf_8", "A.any", False, "tt", 0.005, -1),
    "buf8_a_fall_ff": ("sg13g2_buf_8", "A.any", False, "ff", 0.005, -1),
}


@pytest.mark.parametrize("name", sorted(ENERGY_CASES))
def test_internal_energy_at_the_heaviest_load_against_a_finer_step(prepared, name, listed):
    settled, reference = against_finer_step(prepared, *ENERGY_CASES[name])
    allowance = max(0.05 * abs(reference["energy"]), 2e-15)
    share = abs(settled["energy"] - reference["energy"]) / allowance
    print(f"{name}: internal energy {settled['energy'] * 1e15:.2f} fJ, {reference['energy'] * 1e15:.2f} fJ at a sixteenth "
          f"of the step, {share:.3f} of the energy bound")
    listed(f"energy_step_{name}", share <= 0.1,
           f"{settled['energy'] * 1e15:.2f} fJ against {reference['energy'] * 1e15:.2f} fJ, "
           f"{share:.2f} of the energy bound")


# RAMP END OF A CREEPING RUN
# A creeping edge runs for microseconds with the step limit lifted to the run's length, and ngspice takes a
# pending breakpoint as reached when a step lands within 1e-10 of that limit ahead of it. The corner at the
# end of the input ramp was lost that way among the dense breakpoints, and one step spanned it. The same point
# run to two doublings keeps the corner and is the reference. As for the finer-step cases, a tenth of the
# bound is held.

def creeping_point(prepared, cell, corner, key, rising, slew, load, expected=None, delay=None):
    """The point's first run as the sweep makes it with the point as the sweep settles it, and the same point
    run to two doublings, each as (point, data, settled result, reruns). Without expected and delay the
    point takes them from the probe, as the sweep does."""
    runs, baseline, bands, _, probes = prepared(cell, corner)
    state = next(state for state in runs.described[cell]["arcs"] if state["key"] == key)

    def deck_of(job, points):
        return characterise.edge_deck(runs.context, cell, points, "ramp end")

    def measure_one(job, point, data):
        return characterise.measure_point(runs.context, cell, "arcs", state, rising, point, data, baseline)

    found = {}
    for doublings in (None, timestep.FIRST_DOUBLINGS):
        name = f"ramp_end_{key}_{doublings}"
        if expected is None:
            (point,) = characterise.point_list(runs.context, cell, state, rising, [slew], [load],
                                               probes[characterise.edge_key(state, rising)], name, doublings,
                                               characterise.still_share(bands[key], rising))
        else:
            point = characterise.make_point(runs.context, cell, state, rising, slew, load, expected, f"{name}.txt",
                                            doublings=doublings, delay=delay)
        job = spice.Job(name, deck_of(None, [point]), [point["file"]], tag=([point],))
        if doublings is None:
            settled, reruns = characterise.settle(runs.runner, [job], deck_of, measure_one)
            found[doublings] = (point, job.results[point["file"]], settled[(job.name, point["file"])], reruns)
        else:
            runs.runner.run([job])
            found[doublings] = (point, job.results[point["file"]], None, None)
    return runs, found


def supply_peak(data, point):
    early = data["time"] < point["start_s"] + 200e-12
    return float(np.max(-data["i(vdd)"][early]))


@pytest.fixture(scope="module")
def nor4_ramp_end(prepared):
    # Expected transition and delay as the unseen-point bench took them from the tt tables of a build
    return creeping_point(prepared, NOR, "tt", "A.B0.C0.D0", True, math.sqrt(0.01 * 0.015), math.sqrt(0.002 * 0.005),
                          21.0e-12, 22.52e-12)


@pytest.fixture(scope="module")
def mux2_ramp_start(prepared):
    # A grid point of the tt sweep that lost a corner of its input ramp: A0 falling at 20 ps into no load
    return creeping_point(prepared, "sg13g2_mux2_1", "tt", "A0.A11.S0", False, 0.02, 0.0)


def test_creeping_run_of_mux2_1_keeps_its_input_corners_after_the_rerun(mux2_ramp_start):
    runs, found = mux2_ramp_start
    point, data, settled, reruns = found[None]
    short_point, short_data, _, _ = found[timestep.FIRST_DOUBLINGS]
    gap = timestep.lost_corner(data["time"], point)
    assert gap is not None and reruns[3] == 1
    kept = timestep.kept_corner(point, gap)
    job = spice.Job("kept_corner_mux2", characterise.edge_deck(runs.context, "sg13g2_mux2_1", [kept], "kept"), [kept["file"]])
    runs.runner.run([job])
    assert timestep.lost_corner(job.results[kept["file"]]["time"], kept) is None
    assert timestep.lost_corner(short_data["time"], short_point) is None
    peak, expected = waveform.peak(*settled["wave"][:2])[0], supply_peak(short_data, short_point)
    error = abs(peak - expected) / max(0.05 * expected, 20e-6)
    print(f"sg13g2_mux2_1 A0 falling at tt, 20 ps, 0 fF: lost a corner by {gap:.3g} s; settled Ipower peak "
          f"{peak * 1e6:.1f} uA against {expected * 1e6:.1f} uA, {error:.2f} of the Ipower peak bound")
    assert error <= 0.1


def test_creeping_run_that_lost_its_ramp_end_gave_the_wrong_peak(nor4_ramp_end):
    runs, found = nor4_ramp_end
    point, data, _, _ = found[None]
    short_point, short_data, _, _ = found[timestep.FIRST_DOUBLINGS]
    assert float(point["tstop"]) > 1e-6 > float(short_point["tstop"])
    assert timestep.lost_corner(data["time"], point) > 1e-15
    assert timestep.lost_corner(short_data["time"], short_point) is None
    creeping, short = supply_peak(data, point), supply_peak(short_data, short_point)
    error = abs(creeping - short) / max(0.05 * short, 20e-6)
    print(f"{NOR} A rising at tt: first run {creeping * 1e6:.1f} uA, two doublings {short * 1e6:.1f} uA, "
          f"{error:.2f} of the Ipower peak bound")
    assert error > 0.5


def test_creeping_run_keeps_its_ramp_end_after_the_rerun(nor4_ramp_end):
    runs, found = nor4_ramp_end
    _, _, settled, reruns = found[None]
    short_point, short_data, _, _ = found[timestep.FIRST_DOUBLINGS]
    assert reruns[3] == 1
    # Ipower is the supply current less the DC current of each vector, some nanoamperes here
    peak, expected = waveform.peak(*settled["wave"][:2])[0], supply_peak(short_data, short_point)
    error = abs(peak - expected) / max(0.05 * expected, 20e-6)
    print(f"{NOR} A rising at tt, settled: Ipower peak {peak * 1e6:.1f} uA against {expected * 1e6:.1f} uA, "
          f"{error:.2f} of the Ipower peak bound")
    assert error <= 0.1


# HIDDEN EDGES IN SHARED PROCESSES

NAND = "sg13g2_nand2_1"


@pytest.fixture(scope="module")
def nand_sweep(tmp_path_factory):
    """sg13g2_nand2_1 at one slew and one load, swept as the step sweeps it, and each hidden edge again in a
    process of its own."""
    runs = characteriser(tmp_path_factory.mktemp("nand"), "tt", NAND)
    baselines, _ = runs.leakage()
    bands = runs.transfer()
    _, probes = runs.probe()
    runs.slews = [0.1]
    jobs = recorded(runs)
    results = runs.sweep(baselines, {NAND: [0.005]}, probes, bands)
    names = [job.name for job in jobs]
    alone = {}
    for state in runs.described[NAND]["hidden"]:
        for rising in (True, False):
            key = characterise.edge_key(state, rising)
            points = characterise.point_list(runs.context, NAND, state, rising, [0.1], [grid.HIDDEN_LOAD], None, f"alone_{key}")
            job = spice.Job(f"alone_{key}", characterise.edge_deck(runs.context, NAND, points, "alone"), [points[0]["file"]])
            runs.runner.run([job])
            alone[key] = characterise.measure_point(runs.context, NAND, "hidden", state, rising, points[0],
                                                    job.results[points[0]["file"]], baselines[NAND])
    return runs, results, names, alone


def test_hidden_edges_of_a_cell_share_a_process_for_each_kind_of_tail(nand_sweep):
    runs, results, names, alone = nand_sweep
    described = runs.described[NAND]
    kinds = {characterise.creeps(described, state, rising) for state in described["hidden"] for rising in (True, False)}
    assert kinds == {True, False}
    assert sorted(name for name in names if "hidden" in name) == [f"{NAND}_hidden_creeping_0", f"{NAND}_hidden_plain_0"]
    assert sorted(key for key, table in results[NAND].items() if table["kind"] == "hidden") == sorted(alone)


@pytest.mark.parametrize("edges, processes", [(characterise.HIDDEN_GROUP, 1), (characterise.HIDDEN_GROUP + 1, 2)])
def test_hidden_edges_fill_a_process_before_the_next(edges, processes):
    groups = [[{"file": f"{edge}_{slew}"} for slew in range(3)] for edge in range(edges)]
    found = characterise.shared(groups)
    assert len(found) == processes
    assert [point["file"] for chunk in found for point in chunk] == [point["file"] for group in groups for point in group]


def test_hidden_edge_in_a_shared_process_against_its_own_run(nand_sweep):
    _, results, _, alone = nand_sweep
    for key, found in alone.items():
        table = results[NAND][key]
        assert table["points"][(0, 0)]["charge"] == pytest.approx(found["charge"], rel=1e-6), key
    rises = [key for key in alone if key.endswith("rise")]
    assert all(abs(alone[key]["charge"] - alone[key[:-4] + "fall"]["charge"]) > 1e-16 for key in rises)


# OPPOSITE EDGE FIRST

@pytest.mark.parametrize("pin, side, rising, expected", [
    ("D", {"A": 1, "B": 0, "C": 0}, False, True),       # stack floats between two off PMOS before D falls
    ("D", {"A": 1, "B": 0, "C": 0}, True, False),       # held low through PMOS before D rises
    ("A", {"B": 0, "C": 0, "D": 1}, True, False),       # stack tied to VDD before A rises
])
def test_hidden_edges_of_nor4_2_that_run_the_opposite_edge_first(pin, side, rising, expected):
    described = arcs.describe(kit.read_netlists([NOR])[NOR])
    state = {"pin": pin, "side": side, "sense": "hidden"}
    assert characterise.preconditioned(described, state, rising) is expected


def test_arcs_start_from_the_operating_point_even_over_a_floating_node():
    described = arcs.describe(kit.read_netlists(["sg13g2_xor2_1"])["sg13g2_xor2_1"])
    state = next(state for state in described["arcs"] if state["key"] == "B.A1")
    assert "floating" in described["drive"]["11"].values()
    assert characterise.preconditioned(described, state, False) is False


def test_stimulus_runs_the_opposite_edge_one_window_ahead():
    context = {"vdd": TT_VDD}
    state = {"pin": "D", "side": {"A": 1}}
    plain = characterise.stimulus(context, state, False, 10e-12, timestep.START)
    assert plain["D"] == f"0.000000e+00 1.2 {timestep.START:.6e} 1.2 {timestep.START + 10e-12:.6e} 0"
    first = characterise.stimulus(context, state, False, 10e-12, 200e-12)
    assert first["D"].split() == ["0.000000e+00", "0", f"{timestep.START:.6e}", "0", f"{timestep.START + 10e-12:.6e}",
                                  "1.2", "2.000000e-10", "1.2", "2.100000e-10", "0"]
    assert first["A"].split()[1::2] == ["1.2"] * 5


@pytest.mark.parametrize("side, rising, full", [({"A": 1, "B": 0, "C": 0}, False, True),   # stack held low through PMOS
                                                ({"A": 1, "B": 0, "C": 0}, True, False)])  # stack floats
def test_make_point_gives_a_creeping_edge_its_full_tail(side, rising, full):
    described = arcs.describe(kit.read_netlists([NOR])[NOR])
    context = {"vdd": TT_VDD, "described": {NOR: described}, "cells": {NOR: {"alpha": 0.6}},
               "header": {"slew_lower_threshold_pct_rise": 20.0, "slew_upper_threshold_pct_rise": 80.0,
                          "slew_lower_threshold_pct_fall": 20.0, "slew_upper_threshold_pct_fall": 80.0,
                          "slew_derate_from_library": 1.0}}
    state = {"pin": "D", "side": side, "sense": "hidden"}
    point = characterise.make_point(context, NOR, state, rising, 0.1, 0.005, 20e-12, "point.txt")
    most = measure.doublings_within(point["start_s"], point["span_s"])
    assert point["doublings"] == (most if full else timestep.FIRST_DOUBLINGS)
    capped = characterise.make_point(context, NOR, state, rising, 0.1, 0.005, 20e-12, "point.txt", doublings=99)
    assert capped["doublings"] == most


# ITERATION BUDGET

def write_records(folder, counts):
    (folder / "tt").mkdir(parents=True, exist_ok=True)
    for cell, count in counts.items():
        (folder / "tt" / f"{cell}.json").write_text(json.dumps({"cell": cell, "iterations": count}))


def test_corner_iterations_reads_each_record(tmp_path):
    write_records(tmp_path, {"sg13g2_inv_1": 120, "sg13g2_nand2_1": 4000})
    assert characterise.corner_iterations(tmp_path, "tt", ["sg13g2_inv_1", "sg13g2_nand2_1"]) == {
        "sg13g2_inv_1": 120, "sg13g2_nand2_1": 4000}


@pytest.mark.parametrize("count", [None, 0, -5, 1.5, "120", True])
def test_corner_iterations_refuses_a_record_without_a_count(tmp_path, count):
    write_records(tmp_path, {"sg13g2_inv_1": count})
    with pytest.raises(characterise.CharacteriseError, match="no transient iteration count"):
        characterise.corner_iterations(tmp_path, "tt", ["sg13g2_inv_1"])


def test_corner_iterations_of_a_missing_record_fails(tmp_path):
    write_records(tmp_path, {"sg13g2_inv_1": 120})
    with pytest.raises(characterise.CharacteriseError, match="can't read .*sg13g2_nand2_1.json"):
        characterise.corner_iterations(tmp_path, "tt", ["sg13g2_inv_1", "sg13g2_nand2_1"])


def test_corner_iterations_of_a_garbled_record_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "sg13g2_inv_1.json").write_text('{"iterations": 12')
    with pytest.raises(characterise.CharacteriseError, match="not a characterisation record"):
        characterise.corner_iterations(tmp_path, "tt", ["sg13g2_inv_1"])


def test_budget_holds_on_its_limit_and_not_just_past_it():
    assert characterise.over_budget({"tt": 8_000_000}) == {}
    assert characterise.over_budget({"tt": 8_000_001}) == {"tt": 8_000_001}


@pytest.mark.parametrize("order", [["tt", "ff"], ["ff", "tt"]])
def test_budget_names_every_corner_over_it_in_either_order(order):
    totals = dict(zip(order, [7_990_000, 8_100_000]))
    assert characterise.over_budget(totals) == {order[1]: 8_100_000}


# WHERE THE ITERATIONS GO

def split_job(kind, doublings, iterations):
    job = spice.Job("a", "* deck", ["a.txt"], tag=("sg13g2_nand2_1", [{"edge": (kind, {}, True), "doublings": doublings}]))
    job.iterations = iterations
    return job


def test_iteration_split_books_first_runs_by_kind_and_tail_and_the_rest_to_reruns():
    jobs = [split_job("arcs", timestep.FIRST_DOUBLINGS, 100), split_job("arcs", 12, 40), split_job("hidden", 2, 7),
            split_job("hidden", 9, 3), split_job("arcs", 2, 50)]
    assert characterise.iteration_split(jobs, 230) == {"arcs": 150, "creeping arcs": 40, "hidden": 7, "creeping hidden": 3,
                                                       "reruns": 30}


def test_iteration_split_without_reruns_books_none():
    assert characterise.iteration_split([split_job("arcs", 2, 100)], 100)["reruns"] == 0


def test_iteration_split_of_first_runs_past_the_total_fails():
    with pytest.raises(CharacteriseError, match="more than the 99"):
        characterise.iteration_split([split_job("arcs", 2, 100)], 99)
