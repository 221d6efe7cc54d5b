import copy
import json
import os
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from halo_rail import arcs as arcs_step
from halo_rail import bench_unseen, characterise, grid, kit, measure, rerun, rewrite, spice
from halo_rail.table import bilinear, linear, read_tables

BUILD = Path(os.environ.get("HALO_RAIL_BUILD", Path(__file__).resolve().parents[2] / "build"))
CASES = Path(__file__).resolve().parents[1] / "cases"
CORNERS = ["tt", "ss", "ff"]
TRANSITION = 0.0437  # ns, the SDC's input transition
PORT_LOAD = 0.0123   # pF, its port load
INPUT_DELAY = 0.3    # ns, its input delay
SECOND = (0.05, 2.0)  # stage delay against a second run: 5 % or 2 ps
ENERGY = 0.10        # path energy against the hand sum
INDUCTANCE = 2e-9    # H per supply pin, for L*dI/dt
VDD = 1.2            # V at tt
SAME_RAILS = 1e-4    # V, supply droop against ground bounce where every current returns through the package


def paths(corner):
    path = BUILD / "time" / corner / "paths.json"
    assert path.exists(), f"{path} is missing: run make study first"
    return json.loads(path.read_text())


def records(corner, variant="ideal"):
    path = BUILD / "rerun" / corner / f"{variant}.json"
    assert path.exists(), f"{path} is missing: run make study first"
    return {record["name"]: record for record in json.loads(path.read_text())}


def study(corner):
    netlist = kit.stdcell_path("spice", "sg13g2_stdcell.spice")
    return rerun.Study(BUILD / "time" / corner / "paths.json", BUILD / "lib" / corner / f"halo_rail_{corner}.lib",
                       netlist, spice.models(corner, netlist))


# PATHS THROUGH THE CELLS OF THE STUDY (DR-2, P-1)

CASES_OF_SENSE = {
    "xor2_1 positive": lambda stage: stage["cell"] == "sg13g2_xor2_1" and stage["sense"] == "positive",
    "xor2_1 negative": lambda stage: stage["cell"] == "sg13g2_xor2_1" and stage["sense"] == "negative",
    "mux2_1 S": lambda stage: stage["cell"] == "sg13g2_mux2_1" and stage["input"] == "S",
    "a21oi_2 B1": lambda stage: stage["cell"] == "sg13g2_a21oi_2" and stage["input"] == "B1",
}


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("case", CASES_OF_SENSE)
def test_held_arrival_against_the_ideal_run(corner, case):
    found = records(corner)
    chosen = [path for path in paths(corner) if any(CASES_OF_SENSE[case](stage) for stage in path["stages"])]
    assert chosen, f"no path at {corner} runs through {case}"
    for path in chosen:
        for edge, entry in found[path["name"]]["edges"].items():
            print(f"{corner} {case}: {path['name']} start {edge}: OpenSTA {entry['sta_ps']:.1f} ps, ngspice "
                  f"{entry['ngspice_ps']:.1f} ps, ratio {entry['ratio']:.3f}")
            assert entry["ratio"] <= 1


def other_sense(described, stage):
    """Side values of the same pin that give the opposite sense."""
    sense = "negative" if stage["sense"] == "positive" else "positive"
    states = [state for state in described["arcs"] if state["pin"] == stage["input"] and state["sense"] == sense]
    assert states, f"{stage['cell']} {stage['input']} has no {sense} state"
    return {pin: int(level) for pin, level in states[0]["side"].items()}


@pytest.mark.parametrize("case", ["xor2_1 positive", "xor2_1 negative", "mux2_1 S"])
def test_side_pin_of_the_other_sense_fails_the_edge_check(case, tmp_path):
    held = study("tt")
    path = next(path for path in held.paths if any(CASES_OF_SENSE[case](stage) for stage in path["stages"]))
    path = copy.deepcopy(path)
    stage = next(stage for stage in path["stages"] if CASES_OF_SENSE[case](stage))
    stage["side"] = other_sense(arcs_step.load(BUILD / "arcs", stage["cell"]), stage)
    deck = BUILD / "time" / "tt" / path["edges"]["rise"]["deck"]
    circuit = rewrite.rewrite(rewrite.parse(deck.read_text()), path, held.cells, held.header, held.vdd, held.alpha)
    job = spice.Job("flipped", rewrite.deck(circuit, "ideal", held.models, held.temp, "flipped.txt"), ["flipped.txt"])
    spice.Runner(tmp_path, 1, cache=BUILD / "cache" / "paths").run([job])
    pin = f"{stage['instance']}/{stage['output']}"
    with pytest.raises(rerun.RerunError) as error:
        rerun.measure_path(path, circuit, job.results["flipped.txt"])
    print(f"{path['name']}, {stage['instance']} side set to {stage['side']}: {error.value}")
    assert str(error.value).startswith(pin + " ")


# PORT LOAD (DR-3)

def test_port_loads_of_every_deck_equal_the_sdc_load_split_by_alpha():
    alpha = bench_unseen.summed_alpha(CASES / "alpha_widths.toml", "sg13g2_inv_1")
    held = study("tt")
    for path in held.paths:
        circuit = held.circuits[path["name"]]
        assert sorted(port for port, *_ in circuit.loads) == sorted(path["ports"]) and path["ports"]
        for port, net, cp, cn in circuit.loads:
            assert cp + cn == pytest.approx(PORT_LOAD * 1e-12, rel=1e-6)
            assert cp / (cp + cn) == pytest.approx(alpha, rel=1e-6)
    print(f"{len(held.paths)} decks: every port holds {PORT_LOAD * 1e3:g} fF, {alpha:.4f} of it to vdd_i")


@pytest.mark.parametrize("corner", CORNERS)
def test_stage_that_drives_a_port_alone_holds_its_delay(corner):
    path = paths(corner)[0]
    last = path["stages"][-1]
    assert path["ports"] == {**path["ports"], path["end"]: PORT_LOAD}
    for edge, entry in records(corner)[path["name"]]["edges"].items():
        stage = entry["stages"][-1]
        held = path["edges"][edge]["stages"][-1]
        assert held["load"] == pytest.approx(PORT_LOAD, abs=1e-6), "the last stage drives more than its port"
        error = stage["dcalc_ps"] / stage["ngspice_ps"] - 1
        print(f"{corner} {path['name']} {last['instance']} ({last['cell']}) into {path['end']} start {edge}: "
              f"report_dcalc {stage['dcalc_ps']:.1f} ps, ngspice {stage['ngspice_ps']:.1f} ps ({error:+.1%})")
        assert abs(error) <= rerun.RELATIVE


# TIME ORIGIN (DR-4)

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_source_time_with_an_input_delay(edge):
    path = paths("tt")[0]
    record = records("tt")[path["name"]]
    held = path["edges"][edge]
    assert held["start_arrival"] == pytest.approx(INPUT_DELAY)
    stage = held["stages"][2]
    middle = record["edges"][edge]["pins"][path["start"]]
    expected = middle + (stage["input_arrival"] - INPUT_DELAY) * 1e-9
    found = record["origins"][stage["instance"]][edge][stage["input"]]
    measured = record["edges"][edge]["pins"][f"{stage['instance']}/{stage['input']}"]
    print(f"{stage['instance']}/{stage['input']} start {edge}: source at {found * 1e12:.3f} ps, from the deck input's "
          f"crossing at {middle * 1e12:.3f} ps and OpenSTA's arrivals {expected * 1e12:.3f} ps, ngspice crossing of the "
          f"pin {measured * 1e12:.3f} ps")
    assert found == pytest.approx(expected, abs=0.01e-12)
    assert abs(found - measured) <= rerun.RELATIVE * record["edges"][edge]["ngspice_ps"] * 1e-12


# SLEW AXIS (DR-8)

def test_slew_axis_covers_the_fastest_stage_of_the_design():
    slews = []
    for corner in CORNERS:
        for path in paths(corner):
            for edge, held in path["edges"].items():
                for stage in held["stages"]:
                    slews += [(stage["slew"], corner, path["name"], edge, stage["instance"], "input"),
                              (stage["output_slew"], corner, path["name"], edge, stage["instance"], "output")]
    fastest, slowest = min(slews), max(slews)
    print(f"fastest stage slew {fastest}, slowest {slowest}, slew axis {grid.SLEWS[0]} to {grid.SLEWS[-1]} ns")
    assert grid.SLEWS[0] <= fastest[0] and slowest[0] <= grid.SLEWS[-1]


# QUALIFYING PATHS

@pytest.mark.parametrize("corner", CORNERS)
def test_load_cells_at_zero_load_keep_no_path_from_qualifying(corner):
    found = records(corner)
    assert len(found) == 10
    load_cells = 0
    for path in paths(corner):
        reasons = found[path["name"]]["qualifies"]
        load_cells += len(path["loads"])
        for reason in reasons:
            print(f"{corner} {path['name']}: {reason}")
            assert reason.split()[0] not in path["loads"], "a load cell with a floating output must qualify"
    print(f"{corner}: {load_cells} load cells; qualifying "
          + " ".join(name for name, record in found.items() if not record["qualifies"]))


# FIRST STAGE, SECOND SOURCE
# sg13g2_buf_8 at the start drives the S pins of 16 sg13g2_mux2_1, one on the path with A0=1 and A1=0 and 15 load
# cells with A0 and A1 low.

def first_stage(corner, edge):
    return records(corner)["path0"]["edges"][edge]["stages"][0]


def alone(corner, load, tmp_path):
    """The first stage in the characterisation deck at the SDC's input transition and the given load."""
    chosen = {("sg13g2_buf_8", f"A.any.{edge}"): [(TRANSITION, load)] for edge in ("rise", "fall")}
    bench = bench_unseen.Bench(BUILD / "lib" / corner / f"halo_rail_{corner}.lib", None,
                               kit.stdcell_path("spice", "sg13g2_stdcell.spice"), ["sg13g2_buf_8"], tmp_path, 2, corner,
                               CASES / "alpha_widths.toml", BUILD / "cache" / "direct", BUILD / "pwl" / corner,
                               chosen=chosen)
    rows, _ = bench.run()
    return {row["edge"].split(".")[-1]: row["delay_ps"] for row in rows}


def judge(case, edge, alone_ps, path_ps, listed):
    error = abs(alone_ps - path_ps)
    ok = error <= max(SECOND[0] * path_ps, SECOND[1])
    message = f"alone {alone_ps:.2f} ps, in the path {path_ps:.2f} ps ({alone_ps / path_ps - 1:+.1%})"
    print(f"{case} {edge}: {message}")
    listed(f"{case}_{edge}", ok, message)


def test_first_stage_alone_at_the_stage_load_of_opensta(listed, tmp_path):
    load = paths("tt")[0]["edges"]["rise"]["stages"][0]["load"]
    delays = alone("tt", load, tmp_path)
    for edge in ("rise", "fall"):
        judge("first_stage_lumped_tt", edge, delays[edge], first_stage("tt", edge)["ngspice_ps"], listed)


def test_first_stage_with_its_own_receivers_in_a_small_deck(tmp_path):
    """The same stage in a deck written here: a ramp into sg13g2_buf_8 and 16 sg13g2_mux2_1 S pins."""
    netlist = kit.stdcell_path("spice", "sg13g2_stdcell.spice")
    ramp = TRANSITION * 1e-9 / 0.6
    lines = ["* first stage of path0 with its receivers", spice.models("tt", netlist), ".temp 25",
             ".option klu method=gear reltol=1e-4", "VDD vdd 0 1.2", "VSS vss 0 0",
             f"VIN a vss PWL(0 0 0.1n 0 {0.1e-9 + ramp:.6e} 1.2 2n 1.2 {2e-9 + ramp:.6e} 0)",
             "XB x a vdd vss sg13g2_buf_8", "XM0 y0 vdd vss x vdd vss sg13g2_mux2_1"]
    lines += [f"XM{index} y{index} vss vss x vdd vss sg13g2_mux2_1" for index in range(1, 16)]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "tran 1e-12 4n 0 2e-12",
              "wrdata first.txt v(a) v(x)", "rusage traniter", "quit", ".endc", ".end"]
    job = spice.Job("first", "\n".join(lines) + "\n", ["first.txt"])
    spice.Runner(tmp_path, 1, cache=BUILD / "cache" / "paths").run([job])
    data = job.results["first.txt"]
    for edge, after in (("rise", 0.0), ("fall", 1.5e-9)):
        rising = edge == "rise"
        start = measure.crossing(data["time"], data["v(a)"], 0.6, rising, after)
        end = measure.crossing(data["time"], data["v(x)"], 0.6, rising, after)
        small, path = (end - start) * 1e12, first_stage("tt", edge)["ngspice_ps"]
        print(f"{edge}: small deck {small:.2f} ps, path run {path:.2f} ps")
        assert abs(small - path) <= max(SECOND[0] * path, SECOND[1])


# PATH ENERGY, SECOND SOURCE

def test_cycle_energy_of_the_worst_path_against_a_hand_sum():
    """Liberty internal energy of every switching input at its slew and load, and C VDD^2 of every net that
    a cell drives, over both edges of the cycle."""
    held = study("tt")
    path = held.paths[0]
    circuit = held.circuits[path["name"]]
    text = (BUILD / "lib" / "tt" / "halo_rail_tt.lib").read_text()
    library = parse_liberty(text)
    tables = {cell: read_tables(library, cell) for cell in kit.CELLS}
    described = {cell: arcs_step.load(BUILD / "arcs", cell) for cell in kit.CELLS}
    vdd = held.vdd
    internal = switching = 0.0
    for edge in ("rise", "fall"):
        for row in rerun.switching(path, circuit, edge):
            kind, state = rerun.state_of(described[row["cell"]], row["pin"], row["side"])
            energy, hidden, _ = tables[row["cell"]]
            if kind == "hidden":
                slews, _, values = hidden[(row["pin"], state["when"])]["rise_power" if row["rising"] else "fall_power"]
                internal += linear(slews, values, row["slew"]) * 1e-12
            else:
                out_rising = row["rising"] == (state["sense"] == "positive")
                table = energy[(row["pin"], state["when"])]["rise_power" if out_rising else "fall_power"]
                internal += bilinear(*table, row["slew"], row["load"]) * 1e-12
        for entry in path["edges"][edge]["stages"]:
            switching += 0.5 * entry["load"] * 1e-12 * vdd ** 2
    hand = internal + switching
    ngspice = records("tt")[path["name"]]["energy"]["ngspice_fj"] * 1e-15
    print(f"{path['name']} at tt: internal {internal * 1e15:.1f} fJ, switching {switching * 1e15:.1f} fJ, hand sum "
          f"{hand * 1e15:.1f} fJ, ngspice {ngspice * 1e15:.1f} fJ ({hand / ngspice - 1:+.1%}), report_power "
          f"{records('tt')[path['name']]['energy']['sta_fj']:.1f} fJ")
    assert abs(hand / ngspice - 1) <= ENERGY


# BUDGET

@pytest.mark.parametrize("corner", CORNERS)
def test_ideal_and_package_runs_hold_their_iteration_budget(corner):
    # make study runs the package variant at tt alone unless the corners are named
    found = list(records(corner).values())
    package = BUILD / "rerun" / corner / "package.json"
    assert package.exists() or corner != "tt", f"{package} is missing: run make study first"
    extra = json.loads(package.read_text()) if package.exists() else []
    total = sum(record["iterations"] for record in found + extra)
    print(f"{corner}: {total} transient iterations in {len(found)} ideal and {len(extra)} package runs, budget "
          f"{rerun.ITERATION_BUDGET}")
    assert 0 < total <= rerun.ITERATION_BUDGET


# PACKAGE RUNS

def test_every_path_and_edge_at_tt_has_its_package_figures():
    ideal, package = records("tt", "ideal"), records("tt", "package")
    assert sorted(package) == sorted(ideal) and len(package) == 10
    for name, record in package.items():
        for edge, entry in record["edges"].items():
            supply, zero = entry["supply"], ideal[name]["edges"][edge]["supply"]
            assert supply["window_s"] == zero["window_s"]
            print(f"{name} {record['end']} start {edge}: bounce {supply['bounce']['peak'] * 1e3:+.1f} mV peak, "
                  f"{supply['bounce']['rms'] * 1e3:.2f} mV RMS; VSS current at 0 nH {zero['vss_current']['peak'] * 1e3:+.3f} "
                  f"mA peak, {zero['vss_current']['rms'] * 1e3:.3f} mA RMS; path delay {entry['ngspice_ps']:.1f} ps "
                  f"against {ideal[name]['edges'][edge]['ngspice_ps']:.1f} ps at ideal supplies")
            assert 0 < abs(supply["bounce"]["peak"]) < 0.1 * VDD
            assert 0 < supply["bounce"]["rms"] < abs(supply["bounce"]["peak"])
            assert 0 < zero["vss_current"]["rms"] < abs(zero["vss_current"]["peak"])


def test_supply_droop_equals_ground_bounce_because_every_current_returns_through_the_package():
    for name, record in records("tt", "package").items():
        for edge, entry in record["edges"].items():
            bounce, droop = entry["supply"]["bounce"], entry["supply"]["droop"]
            assert abs(bounce["peak"] - droop["peak"]) <= SAME_RAILS, (name, edge)
            assert abs(bounce["rms"] - droop["rms"]) <= SAME_RAILS, (name, edge)


def test_ground_bounce_of_the_y6_path_against_l_di_dt_of_its_own_current(tmp_path):
    # a second source for the bounce figure: v(vss_i) from 2 nH times the slope of the run's own VSS current
    built = study("tt")
    path = next(path for path in built.paths if path["end"] == "y[6]")
    job = next(job for job in built.jobs("package") if job.tag is path)
    spice.Runner(tmp_path / "run", 1, cache=BUILD / "cache" / "paths").run([job])
    data = job.results[f"{job.name}.txt"]
    time, current, bounce = data["time"], data["i(vss)"], data["v(vss_i)"]
    record = records("tt", "package")[path["name"]]
    for edge, (begin, end) in rerun.windows(built.circuits[path["name"]]).items():
        inside = (time > begin) & (time < end)
        slope = np.gradient(current, time)
        hand = INDUCTANCE * slope[inside]
        peak = record["edges"][edge]["supply"]["bounce"]["peak"]
        at = int(np.argmax(np.abs(hand)))
        print(f"y[6] start {edge}: recorded peak {peak * 1e3:+.2f} mV, 2 nH x dI/dt of i(VSS) {hand[at] * 1e3:+.2f} mV")
        assert hand[at] == pytest.approx(peak, rel=0.05)


# DESIGN REVIEW ROW P-2 AT 2 NH
# sg13g2_inv_1 driving one sg13g2_nand2_1 with B high and two with B low, whose outputs float, as the rewrite
# writes it (held pins on vdd_i and vss_i, the ramp on vss_i) and as write_path_spice writes it (both on node 0).

def probe_circuit(high, low):
    vdd = VDD
    header = kit.read_header((CASES / "header_tt.lib").read_text())
    ramp = characterise.ramp_of(0.0437, header, True)
    instances = [("u1", "sg13g2_inv_1", ["n_y", "n_a", "vdd_i", "vss_i"]),
                 ("u2", "sg13g2_nand2_1", ["n_z", "n_y", high, "vdd_i", "vss_i"]),
                 ("u3", "sg13g2_nand2_1", ["n_l3", "n_y", low, "vdd_i", "vss_i"]),
                 ("u4", "sg13g2_nand2_1", ["n_l4", "n_y", low, "vdd_i", "vss_i"])]
    points = [(0.0, 0.0), (1e-10, 0.0), (1e-10 + ramp, vdd), (1e-9, vdd), (1e-9 + ramp, 0.0)]
    return rewrite.Circuit("P-2 probe", "n_a", instances, [], [("a", "n_a"), ("u1/Y", "n_y"), ("u2/Y", "n_z")], points,
                           1e-10 + ramp / 2, 1e-9 + ramp / 2, 1.9e-9, vdd)


def probe_decks():
    netlist = kit.stdcell_path("spice", "sg13g2_stdcell.spice")
    models = spice.models("tt", netlist)
    local = rewrite.deck(probe_circuit("vdd_i", "vss_i"), "package", models, 25, "local.txt")
    ground = rewrite.deck(probe_circuit("n_high", "n_low"), "package", models, 25, "ground.txt")
    written = f"* START PIN\nVHIGH n_high 0 {VDD}\nVLOW n_low 0 0\n"
    ground = ground.replace("* START PIN\n", written).replace("VIN n_a vss_i", "VIN n_a 0")
    assert ground.count("VIN n_a 0") == 1 and ground.count("VHIGH") == 1
    return local, ground


def test_held_pins_and_ramp_on_node_0_against_the_rewritten_deck(tmp_path):
    local, ground = probe_decks()
    jobs = [spice.Job("local", local, ["local.txt"]), spice.Job("ground", ground, ["ground.txt"])]
    spice.Runner(tmp_path / "run", 2).run(jobs)
    circuit = probe_circuit("vdd_i", "vss_i")
    found = {}
    for job in jobs:
        data = job.results[f"{job.name}.txt"]
        for edge, window in rerun.windows(circuit).items():
            found[job.name, edge] = {rail: rerun.excursion(data["time"], wave, window)[0] for rail, wave in
                                     (("bounce", data["v(vss_i)"]), ("droop", VDD - data["v(vdd_i)"]))}
    for edge in ("rise", "fall"):
        rewritten, written = found["local", edge], found["ground", edge]
        print(f"P-2 at 2 nH, start {edge}: peak ground bounce {rewritten['bounce'] * 1e3:+.2f} mV with held pins and "
              f"ramp on the local rails, {written['bounce'] * 1e3:+.2f} mV on node 0, difference "
              f"{(written['bounce'] - rewritten['bounce']) * 1e3:+.2f} mV; supply droop {rewritten['droop'] * 1e3:+.2f} "
              f"and {written['droop'] * 1e3:+.2f} mV")
        # on the local rails every current returns through the package, so droop and bounce are one waveform
        assert abs(rewritten["bounce"] - rewritten["droop"]) <= SAME_RAILS
        assert abs(written["bounce"] - written["droop"]) > SAME_RAILS
