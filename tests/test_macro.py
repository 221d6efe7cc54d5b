import json
import math

import pytest

from halo_rail import macro, package, spice
from halo_rail.macro import MacroError

NAND = {"ports": ["Y", "A", "B", "VDD", "VSS"], "inputs": ["A", "B"], "outputs": ["Y"]}
ALPHA = 0.6
VDD = 1.2


def nand_edge(rising, load=0.15):
    """A edge of a two-input NAND with B high, at one slew of 0.1 ns and one load, and a hand waveform."""
    state = {"pin": "A", "output": "Y", "side": {"B": 1}, "sense": "negative", "key": "A.B1"}
    point = {"t": [-100e-12, 0.0, 50e-12, 300e-12], "i": [0.0, 1e-4, 2e-4, 0.0]}
    return {"kind": "arcs", "state": state, "rising": rising, "slews": [0.1], "loads": [load], "points": [[point]]}


def nand_case(rising, load=0.15):
    return macro.Case("sg13g2_nand2_1", NAND, f"A.B1.{'rise' if rising else 'fall'}", nand_edge(rising, load), 0, 0,
                      ALPHA)


RAILS = {"cell": "sg13g2_nand2_1", "vdd": VDD, "vectors": [
    {"vector": {"A": 0, "B": 1}, "branches": [{"r": 300.0, "c": 4e-15}], "hold_r": 1700.0},
    {"vector": {"A": 1, "B": 1}, "branches": [{"r": 90.0, "c": 1.5e-15}, {"r": 2000.0, "c": 3e-15}], "hold_r": 1900.0},
]}


@pytest.fixture
def bench(header):
    return {"vdd": VDD, "temp": 25, "header": header, "models": lambda cell: "* models",
            "network": package.supplies(VDD, package.INDUCTANCE) + ["RREF vdd_i ref_mid 55", "CREF ref_mid vss_i 220f"]}


def lines(deck, first):
    return [line for line in deck.splitlines() if line.split()[:1] == [first]]


# DECK TEXT

def test_supply_term_scales_the_source_by_the_local_supply(bench):
    assert macro.supply_expression(1.2, 1.7) == "v(ipower) * pow(max((v(vdd_i) - v(vss_i)) / 1.2, 0.01), 1.7)"
    deck = macro.case_macro_deck(nand_case(True), bench, RAILS, 1.7, "m.txt")
    assert lines(deck, "BIPOWER") == ["BIPOWER vdd_i vss_i I=v(ipower) * pow(max((v(vdd_i) - v(vss_i)) / 1.2, 0.01), 1.7)"]
    off = macro.case_macro_deck(nand_case(True), bench, RAILS, 1.7, "m.txt", supply_on=False)
    assert lines(off, "BIPOWER")[0].endswith(", 0)")


def test_element_branches_are_those_of_the_vector_before_or_after_the_edge(bench):
    before = macro.case_macro_deck(nand_case(True), bench, RAILS, 0, "m.txt", after=False)
    assert lines(before, "RE1") == ["RE1 vdd_i e1 3.000000e+02"] and lines(before, "CE1") == ["CE1 e1 vss_i 4.000000e-15"]
    assert not lines(before, "RE2")
    after = macro.case_macro_deck(nand_case(True), bench, RAILS, 0, "m.txt")
    assert lines(after, "RE2") == ["RE2 vdd_i e2 2.000000e+03"] and lines(after, "CE2") == ["CE2 e2 vss_i 3.000000e-15"]
    bare = macro.case_macro_deck(nand_case(True), bench, RAILS, 0, "m.txt", element_on=False, port_on=False)
    assert not [line for line in bare.splitlines() if line[:2] in ("RE", "CE", "RP", "CP")]


def test_port_branch_takes_the_part_of_the_load_facing_the_other_rail(bench):
    # A rising on the NAND with B high: Y is high before the edge, held by the PMOS, and low after it.
    high = macro.case_macro_deck(nand_case(True), bench, RAILS, 0, "m.txt", after=False)
    assert lines(high, "RPORT") == ["RPORT vdd_i port 1.700000e+03"]
    assert lines(high, "CPORT") == [f"CPORT port vss_i {(1 - ALPHA) * 0.15e-12:.6e}"]
    low = macro.case_macro_deck(nand_case(True), bench, RAILS, 0, "m.txt")
    assert lines(low, "RPORT") == ["RPORT vdd_i port 1.900000e+03"]
    assert lines(low, "CPORT") == [f"CPORT port vss_i {ALPHA * 0.15e-12:.6e}"]
    falling = macro.case_macro_deck(nand_case(False), bench, RAILS, 0, "m.txt", after=False)
    assert lines(falling, "CPORT") == [f"CPORT port vss_i {ALPHA * 0.15e-12:.6e}"]
    assert not lines(macro.case_macro_deck(nand_case(True, 0.0), bench, RAILS, 0, "m.txt"), "RPORT")
    assert not lines(macro.case_macro_deck(nand_case(True), bench, RAILS, 0, "m.txt", port_on=False), "RPORT")


def test_hidden_edge_with_a_port_load_has_no_output_level():
    with pytest.raises(MacroError, match="output level"):
        macro.output_high({"key": "A.B0", "sense": "hidden"}, True)


def test_transistor_deck_ties_side_inputs_to_the_rails_and_ramps_from_vss(bench):
    ramp = 0.1e-9 / 0.6
    rising = macro.transistor_deck(nand_case(True), bench, "t.txt")
    assert lines(rising, "X1") == ["X1 n_Y n_A vdd_i vdd_i vss_i sg13g2_nand2_1"]
    assert lines(rising, "VRAMP") == [f"VRAMP ramp 0 PWL(0 0 {macro.START:.6e} 0 {macro.START + ramp:.6e} 1)"]
    assert lines(rising, "BIN") == ["BIN n_A vss_i V=v(ramp)*(v(vdd_i)-v(vss_i))"]
    assert lines(rising, "CP") == [f"CP n_Y vdd_i {ALPHA * 0.15e-12:.6e}"]
    assert lines(rising, "CN") == [f"CN n_Y vss_i {(1 - ALPHA) * 0.15e-12:.6e}"]
    falling = macro.transistor_deck(nand_case(False, 0.0), bench, "t.txt")
    assert lines(falling, "VRAMP") == [f"VRAMP ramp 0 PWL(0 1 {macro.START:.6e} 1 {macro.START + ramp:.6e} 0)"]
    assert not lines(falling, "CP") and not lines(falling, "CN")


def test_waveform_zero_falls_on_the_ramp_threshold_crossing(bench):
    ramp, middle = macro.timing(0.1, bench["header"], True)
    assert ramp == pytest.approx(0.1e-9 / 0.6)
    assert middle == pytest.approx(macro.START + ramp / 2)
    deck = macro.case_macro_deck(nand_case(True), bench, RAILS, 0, "m.txt")
    text = deck[deck.index("VIPOWER"):deck.index("BIPOWER")]
    words = [word for line in text.splitlines()[1:] for word in line.lstrip("+").split()]
    pairs = [(float(time), float(value)) for time, value in zip(words[::2], words[1::2])]
    expected = [(0.0, 0.0), (middle - 100e-12, 0.0), (middle, 1e-4), (middle + 50e-12, 2e-4), (middle + 300e-12, 0.0)]
    assert pairs == [pytest.approx(pair, abs=1e-18) for pair in expected]
    # run ends RING past the last sample at 1 % of the peak
    assert float(lines(deck, "tran")[0].split()[2]) == pytest.approx(middle + 50e-12 + macro.RING, rel=1e-6)


def test_waveform_that_starts_before_the_run_is_refused():
    with pytest.raises(MacroError, match="before the run"):
        macro.shifted({"t": [-200e-12, 0.0], "i": [0.0, 1e-4]}, 100e-12)
    with pytest.raises(MacroError, match="do not increase"):
        macro.shifted({"t": [0.0, 0.0], "i": [0.0, 1e-4]}, 100e-12)
    with pytest.raises(MacroError, match="garbled"):
        macro.shifted({"t": [0.0, 1e-12]}, 100e-12)


def test_vectors_before_and_after_each_edge():
    state = {"pin": "A", "side": {"B": 1}}
    assert macro.edge_vector(["A", "B"], state, True) == {"A": 0, "B": 1}
    assert macro.edge_vector(["A", "B"], state, True, after=True) == {"A": 1, "B": 1}
    assert macro.edge_vector(["A", "B"], state, False) == {"A": 1, "B": 1}
    assert macro.edge_vector(["A", "B"], state, False, after=True) == {"A": 0, "B": 1}
    with pytest.raises(MacroError):
        macro.edge_vector(["A", "B", "C"], state, True)


def test_missing_or_garbled_rail_record_is_refused(tmp_path):
    with pytest.raises(MacroError, match="can't read"):
        macro.read_rails(tmp_path / "none.json")
    (tmp_path / "garbled.json").write_text(json.dumps({"vectors": [{"vector": {"A": 0}, "branches": []}]}))
    with pytest.raises(MacroError, match="garbled"):
        macro.read_rails(tmp_path / "garbled.json")
    (tmp_path / "negative.json").write_text(json.dumps({"vectors": [{"vector": {"A": 0}, "hold_r": 10.0,
                                                                    "branches": [{"r": 1.0, "c": -1e-15}]}]}))
    with pytest.raises(MacroError, match="no positive branches"):
        macro.read_rails(tmp_path / "negative.json")
    with pytest.raises(MacroError, match="no rail element"):
        macro.element(RAILS, {"A": 0, "B": 0})


# PEAK AND RATIO

def test_peak_is_the_sample_of_largest_magnitude_in_both_orders():
    time = [0.0, 1e-10, 2e-10, 3e-10]
    assert macro.peak({"time": time, "v(vss_i)": [0.0, 5e-3, -7e-3, 0.0]}) == (-7e-3, 2e-10)
    assert macro.peak({"time": time, "v(vss_i)": [0.0, -7e-3, 5e-3, 0.0]}) == (-7e-3, 1e-10)
    assert macro.peak({"time": time, "v(vss_i)": [0.0, 7e-3, -5e-3, 0.0]}) == (7e-3, 1e-10)
    assert macro.peak({"time": time, "v(vss_i)": [0.0, -5e-3, 7e-3, 0.0]}) == (7e-3, 2e-10)


def test_peak_of_a_missing_or_garbled_column_raises():
    with pytest.raises(MacroError, match="no v\\(vss_i\\)"):
        macro.peak({"time": [0.0, 1.0], "v(vdd_i)": [1.2, 1.2]})
    with pytest.raises(MacroError, match="no time"):
        macro.peak({"v(vss_i)": [0.0, 1.0]})
    with pytest.raises(MacroError, match="3 times and 2 values"):
        macro.peak({"time": [0.0, 1.0, 2.0], "v(vss_i)": [0.0, 1.0]})
    with pytest.raises(MacroError, match="not finite"):
        macro.peak({"time": [0.0, 1.0, 2.0], "v(vss_i)": [0.0, math.nan, 0.0]})
    with pytest.raises(MacroError, match="go back"):
        macro.peak({"time": [0.0, 2.0, 1.0], "v(vss_i)": [0.0, 1.0, 0.0]})


@pytest.mark.parametrize("sign", [1, -1])
def test_ratio_on_the_floor_side(sign):
    # 10 % of 10 mV is under the 3 mV floor.
    assert macro.ratio(sign * 12.99e-3, sign * 10e-3) < 1 < macro.ratio(sign * 13.01e-3, sign * 10e-3)
    assert macro.ratio(sign * 7.01e-3, sign * 10e-3) < 1 < macro.ratio(sign * 6.99e-3, sign * 10e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_ratio_on_the_relative_side(sign):
    assert macro.ratio(sign * 54.99e-3, sign * 50e-3) < 1 < macro.ratio(sign * 55.01e-3, sign * 50e-3)
    assert macro.ratio(sign * 45.01e-3, sign * 50e-3) < 1 < macro.ratio(sign * 44.99e-3, sign * 50e-3)


@pytest.mark.parametrize("macro_lobes, transistor_lobes, worse", [
    ((12e-3, -20e-3), (10e-3, -20e-3), 2e-3 / 3e-3),     # the high lobes differ
    ((10e-3, -24e-3), (10e-3, -20e-3), 4e-3 / 3e-3),     # the low lobes differ
    ((33e-3, -31e-3), (32e-3, -34e-3), 3e-3 / 3.4e-3),   # the peak changes sign, each lobe holds
])
def test_lobe_ratio_is_the_worse_of_the_two_lobes(macro_lobes, transistor_lobes, worse):
    assert macro.lobe_ratio(macro_lobes, transistor_lobes) == pytest.approx(worse)
    assert macro.lobe_ratio(macro_lobes[::-1], transistor_lobes[::-1]) == pytest.approx(worse)


def test_ratio_of_a_bounce_that_is_not_a_number_raises():
    with pytest.raises(MacroError):
        macro.ratio(math.nan, 1e-3)


# HAND WAVEFORM

def test_bare_source_behind_the_inductors_gives_l_di_dt(tmp_path, header):
    """A triangle of 2 mA rising over 200 ps and falling over 100 ps, drawn behind the package inductors alone, so
    that the bounce is L*dI/dt on each side: +20 mV and then -40 mV, the peak."""
    bench = {"vdd": VDD, "header": header, "network": package.supplies(VDD, package.INDUCTANCE)}
    point = {"t": [-100e-12, 0.0, 200e-12, 300e-12], "i": [0.0, 0.0, 2e-3, 0.0]}
    deck = macro.macro_deck("hand triangle", bench, True, 0.1, point, 0.0, [], None, 1e-9, "hand.txt")
    (job,) = spice.Runner(tmp_path / "run", 1).run([spice.Job("hand", deck, ["hand.txt"])])
    value, at = macro.peak(job.results["hand.txt"])
    hand = package.INDUCTANCE * 1e-9 * -2e-3 / 100e-12
    assert value == pytest.approx(hand, rel=0.02)
    _, middle = macro.timing(0.1, header, True)
    assert middle + 200e-12 <= at <= middle + 300e-12
    assert job.iterations > 0


@pytest.mark.parametrize("k", [-0.5, math.nan, math.inf])
def test_supply_exponent_that_is_negative_or_not_finite_raises(k):
    with pytest.raises(macro.MacroError, match="supply exponent"):
        macro.supply_expression(1.2, k)


def test_lobes_within_a_window_and_a_window_past_the_run():
    data = {"time": [0.0, 1.0, 2.0, 3.0, 4.0], "v(vss_i)": [0.0, -0.08, 0.0, 0.02, -0.01]}
    assert macro.lobes(data) == (0.02, -0.08)
    assert macro.lobes(data, window=(2.0, 4.0)) == pytest.approx((0.02, -0.01), abs=1e-15)
    with pytest.raises(macro.MacroError):
        macro.lobes(data, window=(2.0, 5.0))
