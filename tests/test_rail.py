import json

import numpy as np
import pytest

from halo_rail import kit, rail, spice
from halo_rail.rail import RailError

FREQUENCY = np.logspace(8, 11, 61)      # Hz, the sweep of the step
OMEGA = 2 * np.pi * FREQUENCY
BARE = {"ports": [], "inputs": [], "outputs": ["Y"]}


def known_deck(elements):
    """The supplies of the rail deck around elements of known value between the rails."""
    return f"""* known rail element
VDD vdd_i 0 DC 1.2 AC 1
VSS vss_i 0 0
{elements}
.control
set wr_singlescale
set wr_vecnames
ac dec 20 1e8 1e11
wrdata known.txt real(i(VDD)) imag(i(VDD)) real(i(VSS)) imag(i(VSS))
quit
.endc
.end
"""


def measured(tmp_path, elements):
    (job,) = spice.Runner(tmp_path / "run", 1).run([spice.Job("known", known_deck(elements), ["known.txt"])])
    data = job.results["known.txt"]
    return rail.column(data, "frequency"), rail.rail_admittance(data, BARE, {})


# FIT AGAINST KNOWN ELEMENTS

def test_known_series_r_and_c_is_fitted_back(tmp_path):
    frequency, admittance = measured(tmp_path, "R1 vdd_i mid 300\nC1 mid vss_i 10f")
    found = rail.fit_rails(frequency, admittance, "known")
    assert len(found["branches"]) == 1
    assert found["branches"][0]["r"] == pytest.approx(300, rel=0.01)
    assert found["branches"][0]["c"] == pytest.approx(10e-15, rel=0.01)
    assert found["fit_error"] < 0.01


def test_capacitor_alone_has_no_dc_path_and_fits_with_a_small_resistance(tmp_path):
    frequency, admittance = measured(tmp_path, "C1 vdd_i vss_i 5f")
    found = rail.fit_rails(frequency, admittance, "known")
    assert found["branches"][0]["c"] == pytest.approx(5e-15, rel=0.01)
    assert found["branches"][0]["r"] < 1.0


def test_resistor_between_the_rails_is_not_capacitive_and_fails(tmp_path):
    frequency, admittance = measured(tmp_path, "R1 vdd_i vss_i 1k")
    with pytest.raises(RailError, match="not capacitive"):
        rail.fit_rails(frequency, admittance, "known")


def test_dc_path_beside_a_capacitor_is_not_taken_for_a_large_capacitor(tmp_path):
    # over the band a series R and C with a large C passes for the 20 kOhm, and only the total gives it away
    frequency, admittance = measured(tmp_path, "R1 vdd_i vss_i 20k\nC1 vdd_i vss_i 5f")
    with pytest.raises(RailError, match="known: the branches hold .* fF where the admittance at 0.1 GHz gives 5.000 fF"):
        rail.fit_rails(frequency, admittance, "known")


@pytest.mark.parametrize("share, fails", [(1.0499, False), (1.0501, True), (0.9501, False), (0.9499, True)])
def test_total_capacitance_just_past_five_percent_fails(monkeypatch, share, fails):
    monkeypatch.setattr(rail, "fit", lambda frequency, admittance, count: ([(1.0, share * 1e-15)], 0.001))
    admittance = 1j * OMEGA * 1e-15
    if fails:
        with pytest.raises(RailError, match="past 5%"):
            rail.fit_rails(FREQUENCY, admittance, "case")
    else:
        assert rail.fit_rails(FREQUENCY, admittance, "case")["low_c"] == pytest.approx(1e-15)


def test_vector_that_needs_a_second_branch_gets_it():
    # sg13g2_buf_8 with its input low gave about these two branches at tt
    truth = [(16.0, 7.5e-15), (1000.0, 12.7e-15)]
    found = rail.fit_rails(FREQUENCY, rail.model(truth, OMEGA), "two")
    assert found["one_branch_error"] > rail.FIT_BOUND
    assert len(found["branches"]) == 2 and found["fit_error"] < 1e-3
    for branch, (r, c) in zip(found["branches"], truth):
        assert branch["r"] == pytest.approx(r, rel=0.01) and branch["c"] == pytest.approx(c, rel=0.01)


def split(errors):
    """A fit that gives the errors in turn, with branches that add up to 1 fF."""
    return lambda frequency, admittance, count: ([(1.0, 1e-15 / count)] * count, errors[count - 1])


@pytest.mark.parametrize("errors, branches", [((0.0199, None), 1), ((0.0201, 0.0199), 2)])
def test_bound_decides_the_count_of_branches(monkeypatch, errors, branches):
    monkeypatch.setattr(rail, "fit", split(errors))
    assert len(rail.fit_rails(FREQUENCY, 1j * OMEGA * 1e-15, "case")["branches"]) == branches


def test_two_branches_just_past_the_bound_fail(monkeypatch):
    monkeypatch.setattr(rail, "fit", split((0.0201, 0.0201)))
    with pytest.raises(RailError, match="case: 2 series R and C branches miss the admittance by 2.0% of it"):
        rail.fit_rails(FREQUENCY, 1j * OMEGA * 1e-15, "case")


def test_model_of_one_branch_by_hand():
    # 1 kOhm and 1 fF at 1/(2 pi R C) = 159.2 GHz: the admittance is (1 + j) / 2 kOhm there
    corner = 1 / (2 * np.pi * 1e3 * 1e-15)
    assert rail.model([(1e3, 1e-15)], 2 * np.pi * corner) == pytest.approx((1 + 1j) / 2e3)


def test_band_without_enough_points_fails():
    with pytest.raises(RailError, match="the sweep holds 2 points"):
        rail.fit(np.array([1e8, 2e9, 5e9, 2e10]), np.ones(4) * 1j, 1)


# CURRENTS OF A RUN

def run_data(vdd, vss, pins=None, output=(1000.0, 0.0)):
    data = {"frequency": FREQUENCY, "real(i(vdd))": np.full(61, vdd.real), "imag(i(vdd))": np.full(61, vdd.imag),
            "real(i(vss))": np.full(61, vss.real), "imag(i(vss))": np.full(61, vss.imag),
            "real(v(n_y))": np.full(61, output[0]), "imag(v(n_y))": np.full(61, output[1])}
    for pin, value in (pins or {}).items():
        data[f"real(i(vin{pin.lower()}))"] = np.full(61, value.real)
        data[f"imag(i(vin{pin.lower()}))"] = np.full(61, value.imag)
    return data


CELL = {"ports": ["Y", "A", "B", "VDD", "VSS"], "inputs": ["A", "B"], "outputs": ["Y"]}


def test_rail_admittance_counts_a_high_input_with_vdd_and_a_low_one_with_vss():
    data = run_data(-3e-6j, 2e-6j, {"A": -1e-6j, "B": 2e-6j})
    assert rail.rail_admittance(data, CELL, {"A": 1, "B": 0})[0] == pytest.approx(4e-6j)


def test_currents_that_do_not_balance_fail():
    data = run_data(-3e-6j, 2e-6j, {"A": -1e-6j, "B": 2.1e-6j})
    with pytest.raises(RailError, match="differ by"):
        rail.rail_admittance(data, CELL, {"A": 1, "B": 0})


def test_pin_admittance_goes_to_the_rail_of_each_other_input():
    data = run_data(1e-6j, 2e-6j, {"A": -4e-6j, "B": 0.5e-6j})
    toward = rail.pin_admittance(data, CELL, {"A": 0, "B": 1}, "A")
    assert toward["vdd"][0] == pytest.approx(1.5e-6j) and toward["vss"][0] == pytest.approx(2e-6j)


def test_output_that_no_device_holds_fails():
    with pytest.raises(RailError, match="held by no device"):
        rail.hold_resistance(run_data(0j, 0j, output=(-5.0, 0.0)), "n_Y")


@pytest.mark.parametrize("name", ["real(i(vss))", "imag(i(vdd))"])
def test_run_without_a_column_fails(name):
    data = run_data(-1e-6j, 1e-6j)
    del data[name]
    with pytest.raises(RailError, match="the run left no"):
        rail.rail_admittance(data, {"inputs": []}, {})


def test_capacitance_of_a_pure_capacitor_has_no_spread():
    value, spread = rail.capacitance(FREQUENCY, 1j * OMEGA * 3e-15)
    assert value == pytest.approx(3e-15) and spread == pytest.approx(0, abs=1e-9)


# DECKS

def test_rails_drive_moves_vdd_and_the_high_inputs_only():
    cells = kit.read_netlists(["sg13g2_nand2_1"])
    cell = {"ports": cells["sg13g2_nand2_1"].ports, "inputs": cells["sg13g2_nand2_1"].inputs, "outputs": ["Y"]}
    text = rail.deck(cell, "sg13g2_nand2_1", {"A": 1, "B": 0}, "rails", 1.2, 25, "* models", "x.txt")
    assert "VDD vdd_i 0 DC 1.2 AC 1" in text and "VINA n_A 0 DC 1.2 AC 1" in text and "VINB n_B 0 DC 0 AC 0" in text
    assert "IOUT 0 n_Y DC 0 AC 0" in text
    text = rail.deck(cell, "sg13g2_nand2_1", {"A": 1, "B": 0}, "B", 1.2, 25, "* models", "x.txt")
    assert "VDD vdd_i 0 DC 1.2 AC 0" in text and "VINA n_A 0 DC 1.2 AC 0" in text and "VINB n_B 0 DC 0 AC 1" in text


def test_deck_of_an_unknown_pin_fails():
    with pytest.raises(RailError, match="has no input C"):
        rail.deck(CELL, "cell", {"A": 0, "B": 0}, "C", 1.2, 25, "", "x.txt")


def test_vectors_cover_every_level_of_every_input():
    assert [rail.vector_name(vector) for vector in rail.vectors(["A", "B"])] == ["00", "01", "10", "11"]


# THE CELL ALONE

@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rail")
    kit.prepare("tt", ["sg13g2_inv_1"], folder / "kit")
    step = rail.Rail("tt", ["sg13g2_inv_1"], folder / "kit", folder / "rail", 2)
    found = step.run()
    step.write(found)
    return folder, found


def test_inverter_fits_one_branch_per_vector_and_writes_its_file(inverter):
    folder, found = inverter
    written = json.loads((folder / "rail" / "tt" / "sg13g2_inv_1.json").read_text())
    assert [record["vector"] for record in written["vectors"]] == [{"A": 0}, {"A": 1}]
    for record in written["vectors"]:
        assert record["fit_error"] <= rail.FIT_BOUND
        assert set(record["pins"]["A"]) == {"vdd", "vss"}
        assert 0.5e-15 < record["pins"]["A"]["vdd"]["c"] + record["pins"]["A"]["vss"]["c"] < 10e-15


def inverter_deck(title, sources, control):
    """sg13g2_inv_1 at tt on ideal rails, with its input and output nodes driven by the sources given."""
    netlist = kit.stdcell_path("spice", "sg13g2_stdcell.spice")
    return f"""* {title}
{spice.models("tt", netlist)}
.temp 25
VDD vdd_i 0 1.2
VSS vss_i 0 0
{sources}
X1 n_Y n_A vdd_i vss_i sg13g2_inv_1
.control
{control}
quit
.endc
.end
"""


def test_hold_resistance_against_a_dc_run(inverter, tmp_path):
    # second source: with A high, a 10 mV source on the output draws 10 mV over the NMOS on resistance
    _, found = inverter
    deck = inverter_deck("hold resistance", "VINA n_A 0 1.2\nVOUT n_Y 0 0.01", 'op\nlet r = -0.01 / i(VOUT)\necho "r = $&r"')
    spice.Runner(tmp_path / "run", 1).run([spice.Job("hold", deck, [])])
    log = (tmp_path / "run" / "w00" / "hold.out").read_text()
    direct = float(log.split("r = ")[1].split()[0])
    print(f"sg13g2_inv_1 A=1: output held by {found['sg13g2_inv_1']['1']['hold_r']:.1f} ohm in the AC run, "
          f"{direct:.1f} ohm from 10 mV in DC")
    assert found["sg13g2_inv_1"]["1"]["hold_r"] == pytest.approx(direct, rel=0.02)


def test_garbled_ac_line_fails_the_step(tmp_path, garbled_output, capsys):
    kit.prepare("tt", ["sg13g2_inv_1"], tmp_path / "kit")
    garbled_output("1e11 0.1\n")
    assert rail.main(["--corner", "tt", "--cells", "sg13g2_inv_1", "--kit", str(tmp_path / "kit"),
                      "--out", str(tmp_path / "rail"), "--jobs", "1"]) == 1
    assert "holds 2 values under" in capsys.readouterr().err


def test_pin_capacitance_against_the_charge_of_a_small_step(inverter, tmp_path):
    # second source: a 10 mV step on A with A low, and the charge that returns through each rail
    _, found = inverter
    deck = inverter_deck("pin charge", "VINA n_A 0 PWL(0 0 100p 0 110p 0.01)",
                         "set wr_singlescale\nset wr_vecnames\ntran 0.1p 600p 0 1p\nwrdata step.txt i(VDD) i(VSS)\n"
                         "rusage traniter")
    (job,) = spice.Runner(tmp_path / "run", 1).run([spice.Job("step", deck, ["step.txt"])])
    data = job.results["step.txt"]
    time = data["time"]
    settled = time >= 90e-12
    for rail_name, column in (("vdd", "i(vdd)"), ("vss", "i(vss)")):
        current = data[column] - data[column][np.searchsorted(time, 90e-12)]
        charge = np.trapezoid(current[settled], time[settled])
        from_step = charge / 0.01
        from_ac = found["sg13g2_inv_1"]["0"]["pins"]["A"][rail_name]["c"]
        print(f"sg13g2_inv_1 A=0, A toward {rail_name.upper()}: {from_ac * 1e15:.3f} fF in the AC run, "
              f"{from_step * 1e15:.3f} fF from the charge of a 10 mV step")
        assert from_step == pytest.approx(from_ac, rel=0.05)
