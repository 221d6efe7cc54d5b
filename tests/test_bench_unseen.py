import json
from pathlib import Path

import numpy as np
import pytest

from halo_rail import arcs, bench_unseen, kit, rerun, waveform
from halo_rail.bench_unseen import BenchError

FJ = 1e-15
WIDTHS = Path(__file__).parent / "cases" / "alpha_widths.toml"


# RATIO AND WORST

def test_ratio_uses_five_percent_above_forty_femtojoule():
    assert bench_unseen.ratio(105 * FJ, 100 * FJ) == pytest.approx(1.0)
    assert bench_unseen.ratio(105.1 * FJ, 100 * FJ) > 1
    assert bench_unseen.ratio(94.9 * FJ, 100 * FJ) > 1


def test_ratio_uses_two_femtojoule_below_forty():
    assert bench_unseen.ratio(3 * FJ, 1 * FJ) == pytest.approx(1.0)
    assert bench_unseen.ratio(3.01 * FJ, 1 * FJ) > 1
    assert bench_unseen.ratio(-1.01 * FJ, 1 * FJ) > 1


@pytest.mark.parametrize("order", [[0.4, 1.2], [1.2, 0.4]])
def test_worst_takes_the_largest_ratio_in_either_order(order):
    rows = [{"edge": str(value), "ratio": value} for value in order]
    assert bench_unseen.worst(rows)["ratio"] == 1.2


def test_worst_of_nothing_fails():
    with pytest.raises(BenchError, match="no point"):
        bench_unseen.worst([])


# IPOWER

UA = 1e-6
FC = 1e-15


def test_charge_ratio_uses_two_femtocoulomb_below_forty():
    assert bench_unseen.ratio(3 * FC, 1 * FC, 0.05, bench_unseen.CHARGE_ABSOLUTE) == pytest.approx(1.0)
    assert bench_unseen.ratio(3.01 * FC, 1 * FC, 0.05, bench_unseen.CHARGE_ABSOLUTE) > 1
    assert bench_unseen.ratio(105.1 * FC, 100 * FC, 0.05, bench_unseen.CHARGE_ABSOLUTE) > 1


def test_peak_ratio_uses_twenty_microampere_below_four_hundred():
    assert bench_unseen.ratio(120 * UA, 100 * UA, 0.05, bench_unseen.PEAK_ABSOLUTE) == pytest.approx(1.0)
    assert bench_unseen.ratio(120.1 * UA, 100 * UA, 0.05, bench_unseen.PEAK_ABSOLUTE) > 1
    assert bench_unseen.ratio(1051 * UA, 1000 * UA, 0.05, bench_unseen.PEAK_ABSOLUTE) > 1


def pulse(top, height, end=100e-12):
    time = np.linspace(-20e-12, end, 241)
    return time, np.interp(time, [0.0, top, 2 * top], [0.0, height, 0.0])


def library_edge(heights):
    """A two by two grid of triangles of one shape and given heights, as the PWL library holds them."""
    points = []
    for row in heights:
        points.append([])
        for height in row:
            time, current = pulse(10e-12, height)
            points[-1].append({"t": list(time), "i": list(current), "v": list(np.zeros_like(time))})
    charges = [[0.5 * height * 20e-12 for height in row] for row in heights]
    return {"slews": [0.01, 0.02], "loads": [0.0, 0.01], "points": points, "charge": charges}


def test_ipower_of_a_matching_direct_run_is_exact():
    edge = library_edge([[1e-3, 1.2e-3], [0.8e-3, 1.0e-3]])
    direct = pulse(10e-12, 1e-3)     # the bilinear height at the middle of the grid
    row = bench_unseen.compare_ipower(edge, 0.015, 0.005, direct + (np.zeros_like(direct[0]),), peaks="blend")
    assert row["peak_ratio"] == pytest.approx(0.0, abs=1e-9)
    assert row["charge_ratio"] == pytest.approx(0.0, abs=1e-9)
    assert row["rise_slope_error"] == pytest.approx(0.0, abs=1e-9)


def test_ipower_peak_of_the_monotone_rule_against_a_hand_value():
    # Two points an axis, so the rule is the chord in load and in the logarithm of the slew: at the geometric
    # middle of the slews and the middle of the loads it is the mean of the four heights, 1 mA
    edge = library_edge([[1e-3, 1.2e-3], [0.8e-3, 1.0e-3]])
    direct = pulse(10e-12, 1e-3)
    row = bench_unseen.compare_ipower(edge, (0.01 * 0.02) ** 0.5, 0.005, direct + (np.zeros_like(direct[0]),))
    assert row["peak_ua"] == pytest.approx(1000.0, rel=1e-9) and row["peak_ratio"] == pytest.approx(0.0, abs=1e-9)
    # The charge stays bilinear in the slew itself, a share of sqrt(2) - 1 of the way from 10 to 20 ps
    assert row["charge_fc"] == pytest.approx(10.0 * (1.1 - 0.2 * (2 ** 0.5 - 1)), rel=1e-9)


def test_ipower_peak_just_past_its_allowance_is_a_miss():
    edge = library_edge([[1e-3, 1.2e-3], [0.8e-3, 1.0e-3]])
    time, current = pulse(10e-12, 1e-3 / 1.051)
    row = bench_unseen.compare_ipower(edge, 0.015, 0.005, (time, current, np.zeros_like(time)), peaks="blend")
    assert row["peak_ratio"] == pytest.approx(1.02, rel=1e-3) and row["ratio"] >= row["peak_ratio"]


def test_ipower_slope_errors_keep_their_side():
    # The library pulse rises and falls in 10 ps; the direct one rises in 5 ps and falls in 15 ps
    edge = library_edge([[1e-3, 1.2e-3], [0.8e-3, 1.0e-3]])
    time = np.linspace(-20e-12, 100e-12, 241)
    current = np.interp(time, [0.0, 5e-12, 20e-12], [0.0, 1e-3, 0.0])
    row = bench_unseen.compare_ipower(edge, 0.015, 0.005, (time, current, np.zeros_like(time)), peaks="blend")
    assert row["rise_slope_error"] == pytest.approx((1 / 10) / (1 / 5) - 1, rel=1e-6)
    assert row["fall_slope_error"] == pytest.approx((1 / 10) / (1 / 15) - 1, rel=1e-6)


def test_ipower_refuses_a_charge_table_that_is_not_the_waveforms():
    edge = library_edge([[1e-3, 1.2e-3], [0.8e-3, 1.0e-3]])
    edge["charge"][1][1] *= 1.05
    with pytest.raises(BenchError, match="bilinear charge"):
        bench_unseen.compare_ipower(edge, 0.015, 0.005, pulse(10e-12, 1e-3) + (np.zeros(241),))


@pytest.mark.parametrize("share, fails", [(0.9, False), (1.1, True)])
def test_charge_check_of_grid_charges_that_nearly_cancel_has_a_floor(share, fails):
    # Pulses of a few nanoamperes carry some 1e-20 C, so 0.5 % of their charge is far under the floor
    edge = library_edge([[2e-9, 2.4e-9], [1.6e-9, 2e-9]])
    edge["charge"][1][1] += 4 * share * bench_unseen.BILINEAR_FLOOR   # a quarter of the weight at the middle
    direct = pulse(10e-12, 2e-9)
    if fails:
        with pytest.raises(BenchError, match="bilinear charge"):
            bench_unseen.compare_ipower(edge, 0.015, 0.005, direct + (np.zeros(241),))
    else:
        assert bench_unseen.compare_ipower(edge, 0.015, 0.005, direct + (np.zeros(241),))["peak_ratio"] < 1


def test_ipower_of_a_direct_run_with_a_repeated_time_fails():
    edge = library_edge([[1e-3, 1.2e-3], [0.8e-3, 1.0e-3]])
    time, current = pulse(10e-12, 1e-3)
    time, current = np.insert(time, 50, time[50]), np.insert(current, 50, current[50])
    with pytest.raises(waveform.WaveformError, match="does not rise"):
        bench_unseen.compare_ipower(edge, 0.015, 0.005, (time, current, np.zeros_like(time)))


@pytest.mark.parametrize("cell, key, match", [("sg13g2_inv_1", "A.any.rise", "holds no sg13g2_inv_1"),
                                              ("sg13g2_nand2_1", "A.B1.rise", "no edge A.B1.rise")])
def test_missing_library_edge_fails(cell, key, match):
    libraries = {"sg13g2_nand2_1": {"edges": {"A.B1.fall": {}}, "left_out": {"B.A1.rise": "listed"}}}
    with pytest.raises(BenchError, match=match):
        bench_unseen.library_edge(libraries, cell, key)


def test_edge_left_out_with_a_reason_is_not_compared():
    libraries = {"sg13g2_nand2_1": {"edges": {"A.B1.fall": {}}, "left_out": {"B.A1.rise": "listed"}}}
    assert bench_unseen.library_edge(libraries, "sg13g2_nand2_1", "B.A1.rise") is None
    assert bench_unseen.library_edge(libraries, "sg13g2_nand2_1", "A.B1.fall") == {}


@pytest.mark.parametrize("order", [[0.4, 1.3], [1.3, 0.4]])
def test_ipower_report_picks_the_worst_in_either_order(order, capsys):
    rows = [{"cell": "sg13g2_inv_1", "edge": f"A.any.{index}", "kind": "arcs", "when": "", "slew_ns": 0.1, "load_pf": 0.01,
             "charge_ratio": value / 2, "peak_ratio": value, "ratio": value, "charge_fc": 1.0, "ngspice_charge_fc": 1.0,
             "peak_ua": 1.0, "ngspice_peak_ua": 1.0, "rise_slope_error": 0.0, "fall_slope_error": value}
            for index, value in enumerate(order)]
    assert bench_unseen.report_ipower(rows) == 1.3
    printed = capsys.readouterr().out
    assert printed.count("miss: ipower peak") == 1 and f"A.any.{order.index(1.3)}" in printed.split("miss:")[1]


# ALPHA FROM SUMMED WIDTHS

def test_summed_alpha_of_xor2_1_from_its_netlist_widths():
    pmos = 1.0 + 1.0 + 1.12 + 1.12 + 1.12        # XP0 XP1 XP2 XP4 XP3
    nmos = 0.55 + 0.74 + 0.74 + 0.74 + 0.55      # XN0 XN3 XN2 XN4 XN1
    assert bench_unseen.summed_alpha(WIDTHS, "sg13g2_xor2_1") == pytest.approx(5.36 / 8.68, rel=1e-12)
    assert 5.36 / 8.68 == pytest.approx(pmos / (pmos + nmos))


def test_summed_alpha_of_a_missing_cell_fails():
    with pytest.raises(BenchError, match="no widths for sg13g2_nor2_1"):
        bench_unseen.summed_alpha(WIDTHS, "sg13g2_nor2_1")


def test_summed_alpha_without_the_file_fails(tmp_path):
    with pytest.raises(BenchError, match="can't read the widths in .*nokit.toml"):
        bench_unseen.summed_alpha(tmp_path / "nokit.toml", "sg13g2_inv_1")


@pytest.mark.parametrize("entry, match", [("pmos = [1.12]\nnmos = 0.74\n", "nmos must be a list"),
                                          ("pmos = [1.12, -0.5]\nnmos = [0.74]\n", "pmos must be a list"),
                                          ("pmos = [1.12]\nnmos = []\n", "nmos must be a list"),
                                          ('pmos = ["1.12u"]\nnmos = [0.74]\n', "pmos must be a list"),
                                          ("pmos = [1.12]\n", "exactly pmos and nmos"),
                                          ("pmos = [1.12]\nnmos = [0.74]\nm = 2\n", "exactly pmos and nmos"),
                                          ("pmos = [1.12\nnmos = [0.74]\n", "not TOML")])
def test_summed_alpha_of_a_garbled_entry_fails(tmp_path, entry, match):
    path = tmp_path / "widths.toml"
    path.write_text("[sg13g2_inv_1]\n" + entry)
    with pytest.raises(BenchError, match=match):
        bench_unseen.summed_alpha(path, "sg13g2_inv_1")


def test_summed_alpha_of_a_cell_that_is_no_table_fails(tmp_path):
    path = tmp_path / "widths.toml"
    path.write_text("sg13g2_inv_1 = 0.6\n")
    with pytest.raises(BenchError, match="exactly pmos and nmos"):
        bench_unseen.summed_alpha(path, "sg13g2_inv_1")


# PATH STAGES

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def described():
    cells = kit.read_netlists(["sg13g2_inv_1", "sg13g2_nand2_1"])
    return {name: arcs.describe(cell) for name, cell in cells.items()}


def case_paths():
    return rerun.read_paths(CASES / "written_path.json")


def test_stage_points_key_by_cell_and_input_edge(described):
    assert bench_unseen.stage_points(case_paths(), described) == {
        ("sg13g2_inv_1", "A.any.rise"): [(0.05, 0.0265)], ("sg13g2_nand2_1", "A.B1.fall"): [(0.04, 0.0135)],
        ("sg13g2_inv_1", "A.any.fall"): [(0.08, 0.0265)], ("sg13g2_nand2_1", "A.B1.rise"): [(0.05, 0.0135)]}


def test_stage_points_keep_one_copy_of_a_point(described):
    paths = case_paths() * 2
    other = json.loads(json.dumps(paths[0]))
    other["name"] = "path1"
    other["edges"]["rise"]["stages"][1]["slew"] = 0.045
    found = bench_unseen.stage_points(paths + [other], described)
    assert found[("sg13g2_nand2_1", "A.B1.fall")] == [(0.04, 0.0135), (0.045, 0.0135)]
    assert found[("sg13g2_inv_1", "A.any.rise")] == [(0.05, 0.0265)]


def test_stage_of_a_cell_the_bench_does_not_run_fails(described):
    with pytest.raises(BenchError, match="path0: u2 is a sg13g2_nand2_1, which the bench does not run"):
        bench_unseen.stage_points(case_paths(), {"sg13g2_inv_1": described["sg13g2_inv_1"]})


def test_stage_whose_side_matches_no_arc_fails(described):
    paths = case_paths()
    paths[0]["stages"][1]["side"] = {"B": 0}
    with pytest.raises(BenchError, match="sg13g2_nand2_1 has 0 arcs of A with {'B': 0}"):
        bench_unseen.stage_points(paths, described)


def test_stage_missing_from_a_held_edge_fails(described):
    paths = case_paths()
    paths[0]["edges"]["fall"]["stages"].pop()
    with pytest.raises(BenchError, match="the held path from fall has no stage u2"):
        bench_unseen.stage_points(paths, described)
