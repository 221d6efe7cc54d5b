import json
import math
from pathlib import Path

import numpy as np
import pytest

from halo_rail import arcs, kit, supply
from halo_rail.supply import SupplyError

INV = "sg13g2_inv_1"


def triangle(peak=150e-6, rise=20e-12, fall=60e-12):
    time = np.array([0.0, rise, rise + fall, 200e-12])
    return time, np.array([0.0, peak, 0.0, 0.0])


# EXPONENT

def test_hand_waveform_scaled_by_a_known_exponent_is_fitted_back():
    time, current = triangle()
    lowered = supply.scaled(current, 0.94, 2.7)
    high, _ = supply.peak(time, current)
    low, _ = supply.peak(time, lowered)
    assert supply.exponent(high, low, 0.94) == pytest.approx(2.7, rel=1e-12)


@pytest.mark.parametrize("first, second", [(3e-4, 1e-4), (1e-4, 3e-4)])
def test_peak_is_the_larger_of_unequal_maxima_in_either_order(first, second):
    time = np.array([0.0, 1e-11, 2e-11, 3e-11, 4e-11])
    found, at = supply.peak(time, np.array([0.0, first, 0.0, second, 0.0]))
    assert found == max(first, second)
    assert at == (1e-11 if first > second else 3e-11)


def test_peak_takes_the_current_drawn_and_not_the_largest_magnitude():
    time = np.array([0.0, 1e-11, 2e-11, 3e-11])
    assert supply.peak(time, np.array([0.0, -5e-4, 1e-4, 0.0]))[0] == 1e-4


@pytest.mark.parametrize("time, current", [
    ([], []),
    ([0.0, 1e-11], [1e-4]),
    ([0.0, 1e-11, 2e-11], [0.0, float("nan"), 0.0]),
    ([0.0, 2e-11, 1e-11], [0.0, 1e-4, 0.0]),
])
def test_garbled_waveform_fails(time, current):
    with pytest.raises(SupplyError, match="empty or garbled"):
        supply.peak(time, current)


def test_exponent_just_over_the_floor_and_none_just_under():
    assert supply.exponent(supply.FLOOR * 1.01, supply.FLOOR * 1.01 * 0.94 ** 2, 0.94) == pytest.approx(2)
    assert supply.exponent(supply.FLOOR * 0.99, supply.FLOOR * 0.5, 0.94) is None


@pytest.mark.parametrize("lowered", [0.0, -1e-6])
def test_edge_that_draws_no_current_at_the_lowered_supply_fails(lowered):
    with pytest.raises(SupplyError, match="draws no current"):
        supply.exponent(supply.FLOOR * 2, lowered, 0.94)


@pytest.mark.parametrize("share", [0.0, 1.0, 1.06, -0.94])
def test_supply_outside_zero_to_vdd_fails(share):
    with pytest.raises(SupplyError, match="lowered supply"):
        supply.exponent(1e-4, 0.9e-4, share)


# CHECK

def test_check_error_of_the_exact_exponent_is_zero():
    direct = 1e-4 * supply.CHECK_SHARE ** 2.5
    assert supply.check_error(1e-4, 2.5, direct) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("wrong", [5.0, 1.25, -2.5])
def test_check_catches_a_doubled_halved_or_negated_exponent(wrong):
    direct = 1e-4 * supply.CHECK_SHARE ** 2.5
    assert supply.check_error(1e-4, wrong, direct) > supply.CHECK_CHANGE


@pytest.mark.parametrize("share, past", [(0.99, False), (1.01, True)])
def test_check_error_just_inside_and_just_past_its_limit(share, past):
    nominal, k = 1e-4, 2.0
    direct = nominal * supply.CHECK_SHARE ** k
    # the direct peak moved so that the exact prediction misses by the given share of the limit
    change = nominal - direct
    miss = share * supply.CHECK_CHANGE * change / (1 - share * supply.CHECK_CHANGE)
    assert (supply.check_error(nominal, k, direct - miss) > supply.CHECK_CHANGE) is past


def test_check_without_a_change_fails():
    with pytest.raises(SupplyError, match="no change"):
        supply.check_error(1e-4, 2.0, 1e-4)


# STEP

@pytest.fixture(scope="module")
def prepared(tmp_path_factory):
    """The kit and arcs steps of sg13g2_inv_1 at tt, and a characterisation record whose waveform at the middle
    grid point is a hand triangle, so that k follows from the lowered run's own peak."""
    root = tmp_path_factory.mktemp("supply")
    kit.prepare("tt", [INV], root / "kit")
    assert arcs.main(["--kit", str(root / "kit"), "--corner", "tt", "--cells", INV, "--out", str(root / "arcs")]) == 0
    slews, loads = [0.01, 0.1, 1.0], [0.0, 0.01, 0.1]
    row = [20e-12, 25e-12, 60e-12]
    edges = {key: {"kind": "arcs", "loads": loads, "delay": [row] * 3, "transition": [row] * 3}
             for key in ("A.any.rise", "A.any.fall")}
    (root / "char" / "tt").mkdir(parents=True)
    (root / "char" / "tt" / f"{INV}.json").write_text(json.dumps({"vdd": 1.2, "slews": slews, "edges": edges}))
    (root / "wave" / "tt" / INV).mkdir(parents=True)
    time, current = triangle()
    for key in edges:
        np.savez(root / "wave" / "tt" / INV / f"{key}.npz", t_1_1=time, i_1_1=current, v_1_1=np.zeros_like(time))
    return root


def arguments(root, out, pending=""):
    (Path(out).parent / "pending").write_text(pending)
    return ["--corner", "tt", "--cells", INV, "--kit", str(root / "kit"), "--arcs", str(root / "arcs"),
            "--char", str(root / "char"), "--wave", str(root / "wave"), "--out", str(out), "--jobs", "1",
            "--pending", str(Path(out).parent / "pending")]


def test_step_writes_the_exponent_of_each_edge_from_its_lowered_run(prepared, tmp_path, capsys):
    assert supply.main(arguments(prepared, tmp_path / "out")) == 0
    record = supply.load(tmp_path / "out" / "tt" / f"{INV}.json")
    assert set(record["edges"]) == {"A.any.rise", "A.any.fall"}
    for entry in record["edges"].values():
        assert (entry["slew"], entry["load"]) == (0.1, 0.01)
        assert entry["peak"] == 150e-6
        assert entry["k"] == pytest.approx(math.log(entry["peak_lowered"] / 150e-6) / math.log(supply.SHARE))
    assert record["iterations"] > 0
    assert "transient iterations" in capsys.readouterr().out


def test_edge_on_the_pending_list_is_left_out_with_its_measured_exponent(prepared, tmp_path, capsys):
    pending = "study:supply:tt/sg13g2_inv_1/A.any.fall  missed its check\nstudy:supply:ss/sg13g2_inv_1/A.any.rise  other corner\n"
    assert supply.main(arguments(prepared, tmp_path / "out", pending)) == 0
    edges = supply.load(tmp_path / "out" / "tt" / f"{INV}.json")["edges"]
    assert edges["A.any.fall"]["k"] is None and edges["A.any.fall"]["unscaled"] == "left out: missed its check"
    assert edges["A.any.fall"]["k_measured"] > 0
    assert edges["A.any.rise"]["k"] > 0 and "k_measured" not in edges["A.any.rise"]


def test_pending_row_of_a_cell_that_the_step_does_not_run_is_kept_for_its_own_run(prepared, tmp_path):
    pending = "study:supply:tt/sg13g2_nand3_1/B.A1.C0.rise  missed its check\n"
    assert supply.main(arguments(prepared, tmp_path / "out", pending)) == 0
    assert all(entry["k"] is not None for entry in supply.load(tmp_path / "out" / "tt" / f"{INV}.json")["edges"].values())


@pytest.mark.parametrize("pending, message", [
    ("study:supply:tt/sg13g2_inv_1/A.none.rise  no such edge\n", "did not run"),
    ("study:supply:tt/sg13g2_inv_1  no edge named\n", "is not study:supply:CORNER/CELL/EDGE"),
    ("study:supply:tt/sg13g2_inv_1/A.any.rise\n", "gives no reason"),
])
def test_pending_row_that_names_no_edge_run_or_no_reason_fails(prepared, tmp_path, pending, message, capsys):
    assert supply.main(arguments(prepared, tmp_path / "out", pending)) == 1
    assert message in capsys.readouterr().err


def test_missing_pending_list_fails(prepared, tmp_path, capsys):
    words = arguments(prepared, tmp_path / "out")
    (tmp_path / "pending").unlink()
    assert supply.main(words) == 1
    assert "can't read the pending list" in capsys.readouterr().err


def test_runs_past_the_iteration_budget_fail_the_step(prepared, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(supply, "ITERATION_BUDGET", 10)
    assert supply.main(arguments(prepared, tmp_path / "out")) == 1
    assert "past the budget of 10" in capsys.readouterr().err
    assert not (tmp_path / "out" / "tt" / f"{INV}.json").exists()


def test_garbled_line_of_the_lowered_run_fails_the_step(prepared, tmp_path, garbled_output, capsys):
    garbled_output("1e-10 0.1\n")
    assert supply.main(arguments(prepared, tmp_path / "out")) == 1
    assert "supply:" in capsys.readouterr().err
    assert not (tmp_path / "out" / "tt").exists()


def test_failed_lowered_run_fails_the_step_and_leaves_no_earlier_record(prepared, tmp_path, monkeypatch, capsys):
    (tmp_path / "out" / "tt").mkdir(parents=True)
    (tmp_path / "out" / "tt" / f"{INV}.json").write_text("{}")
    deck = supply.characterise.edge_deck
    monkeypatch.setattr(supply.characterise, "edge_deck",
                        lambda *args: deck(*args).replace(".control", "XBAD nowhere nocell\n.control", 1))
    assert supply.main(arguments(prepared, tmp_path / "out")) == 1
    assert "ngspice failed" in capsys.readouterr().err
    assert not (tmp_path / "out" / "tt" / f"{INV}.json").exists()


def test_missing_waveform_of_the_middle_point_fails(prepared, tmp_path, capsys):
    wave = tmp_path / "wave" / "tt" / INV
    wave.mkdir(parents=True)
    for key in ("A.any.rise", "A.any.fall"):
        np.savez(wave / f"{key}.npz", t_0_0=np.zeros(2), i_0_0=np.zeros(2), v_0_0=np.zeros(2))
    words = arguments(prepared, tmp_path / "out")
    words[words.index("--wave") + 1] = str(tmp_path / "wave")
    assert supply.main(words) == 1
    assert "no waveform at grid point (1, 1)" in capsys.readouterr().err


def test_record_of_another_supply_fails(prepared, tmp_path):
    char = tmp_path / "char" / "tt"
    char.mkdir(parents=True)
    record = json.loads((prepared / "char" / "tt" / f"{INV}.json").read_text())
    (char / f"{INV}.json").write_text(json.dumps(dict(record, vdd=1.08)))
    with pytest.raises(SupplyError, match="characterised at 1.08 V"):
        supply.Supply("tt", [INV], prepared / "kit", prepared / "arcs", tmp_path / "char", prepared / "wave", tmp_path, 1)


# RECORD

def written(tmp_path, edges, share=0.94):
    path = tmp_path / "cell.json"
    path.write_text(json.dumps({"share": share, "edges": edges}))
    return path


def test_load_keeps_an_unscaled_edge_with_its_reason(tmp_path):
    record = supply.load(written(tmp_path, {"A.rise": {"k": 2.5}, "A.fall": {"k": None, "unscaled": "a peak of 0.01 uA"}}))
    assert record["edges"]["A.fall"]["k"] is None


@pytest.mark.parametrize("edges, share", [
    ({"A.rise": {"k": None}}, 0.94),
    ({"A.rise": {}}, 0.94),
    ({"A.rise": {"k": "2"}}, 0.94),
    ({"A.rise": {"k": float("nan")}}, 0.94),
    ({"A.rise": {"k": True}}, 0.94),
    ({}, 0.94),
    ({"A.rise": {"k": 2.0}}, 1.0),
])
def test_load_refuses_a_record_without_its_figures(tmp_path, edges, share):
    with pytest.raises(SupplyError):
        supply.load(written(tmp_path, edges, share))


@pytest.mark.parametrize("text", ["", "{", "[]", '{"edges": {"A.rise": {"k": 2}}}'])
def test_load_refuses_a_garbled_or_short_file(tmp_path, text):
    path = tmp_path / "cell.json"
    path.write_text(text)
    with pytest.raises(SupplyError):
        supply.load(path)


def test_load_of_a_missing_file_fails(tmp_path):
    with pytest.raises(SupplyError, match="can't read"):
        supply.load(tmp_path / "none.json")


def test_exponent_of_an_edge_is_zero_where_the_record_leaves_it_unscaled():
    record = {"cell": INV, "edges": {"A.any.rise": {"k": 2.5}, "A.any.fall": {"k": None, "unscaled": "left out"}}}
    assert supply.exponent_of(record, "A.any.rise") == 2.5
    assert supply.exponent_of(record, "A.any.fall") == 0.0
    with pytest.raises(SupplyError, match="sg13g2_inv_1 has no exponent for A.none.rise"):
        supply.exponent_of(record, "A.none.rise")
