import json

import numpy as np
import pytest

from halo_rail import compress
from halo_rail.compress import CompressError

VDD = 1.2
PEAK = 1e-3                                   # A
CELL = "sg13g2_nand2_1"
SLEWS = [0.01, 0.1]                           # ns
LOADS = [0.0, 0.015]                          # pF
ARC = "A.B1.rise"
HIDDEN = "A.B0.fall"


def triangle(samples=101, apex=50):
    t = np.linspace(0.0, 1e-9, samples)
    i = PEAK * np.interp(np.arange(samples), [0, apex, samples - 1], [0.0, 1.0, 0.0])
    return t, i, np.linspace(0.0, VDD, samples)


def edge_wave(scale=1.0, width=30e-12, rising=True):
    """An Ipower pulse and an output edge on a fine grid over the edge and a geometric tail to 20 ns."""
    t = np.concatenate([np.linspace(-30e-12, 300e-12, 331), 300e-12 + np.geomspace(1e-12, 20e-9, 80)])
    after = np.clip(t, 0.0, None)
    i = scale * PEAK * (np.exp(-after / (3 * width)) - np.exp(-after / width)) * 2.6
    share = 1 / (1 + np.exp(-(t - 2 * width) / (0.3 * width)))
    return t, i, VDD * (share if rising else 1 - share)


def hidden_wave(scale=1.0, rest=0.9):
    """Two lobes of opposite sign whose net charge is 1 - rest of the first."""
    t = np.linspace(-20e-12, 400e-12, 421)
    i = scale * PEAK * (np.exp(-((t - 40e-12) / 15e-12) ** 2) - rest * np.exp(-((t - 150e-12) / 15e-12) ** 2))
    return t, i, np.zeros(t.size)


def by_hand(t, i, v, point):
    """The three figures from the full waveform and the stored lists, without the step's own code."""
    kept_t, kept_i, kept_v = (np.array(point[name]) for name in ("t", "i", "v"))
    full = np.sum(np.diff(t) * (i[1:] + i[:-1]) / 2)
    stored = np.sum(np.diff(kept_t) * (kept_i[1:] + kept_i[:-1]) / 2)
    return {"current_of_peak": np.max(np.abs(np.interp(t, kept_t, kept_i) - i)) / np.max(np.abs(i)),
            "charge": abs(stored - full) / abs(full),
            "voltage_of_vdd": np.max(np.abs(np.interp(t, kept_t, kept_v) - v)) / VDD}


# BOUNDS

def just_off(name, factor):
    """A reconstruction holding every sample, moved off the waveform by factor times one bound."""
    t, i, v = triangle()
    kept_i, kept_v = i.copy(), v.copy()
    if name == "current_of_peak":
        kept_i[30] += factor * 0.01 * PEAK
    elif name == "charge":
        kept_i *= 1 + factor * 0.005
    else:
        kept_v[70] -= factor * 0.005 * VDD
    return compress.errors(t, i, v, t, kept_i, kept_v, VDD)


@pytest.mark.parametrize("name, bound", list(compress.BOUNDS.items()))
@pytest.mark.parametrize("factor, fails", [(1.01, True), (0.99, False)])
def test_bound_just_past_and_just_inside(name, bound, factor, fails):
    figures = just_off(name, factor)
    assert figures[name] == pytest.approx(factor * bound, rel=1e-6)
    assert compress.breaches(figures) == ([name] if fails else [])


@pytest.mark.parametrize("sign", [1.0, -1.0])
@pytest.mark.parametrize("error, fails", [(0.019, False), (0.021, True)])
def test_current_bound_follows_the_larger_lobe_of_either_sign(sign, error, fails):
    t = np.linspace(0.0, 1e-9, 201)
    i = sign * PEAK * (np.exp(-((t - 0.3e-9) / 0.05e-9) ** 2) - 2 * np.exp(-((t - 0.6e-9) / 0.05e-9) ** 2))
    kept_i = i.copy()
    kept_i[20] += error * PEAK
    figures = compress.errors(t, i, np.zeros(t.size), t, kept_i, np.zeros(t.size), VDD)
    assert figures["current_of_peak"] == pytest.approx(error / 2)
    assert ("current_of_peak" in compress.breaches(figures)) == fails


def test_zero_charge_allows_no_charge_error():
    t = np.linspace(0.0, 1.0, 5)
    i = np.array([0.0, 1.0, 0.0, -1.0, 0.0])
    assert compress.errors(t, i, i, t, i, i, VDD)["charge"] == 0.0
    moved = i.copy()
    moved[1] *= 1.001
    assert compress.errors(t, i, i, t, moved, i, VDD)["charge"] == float("inf")


def test_kept_times_that_do_not_increase():
    t, i, v = triangle()
    with pytest.raises(CompressError, match="do not increase"):
        compress.errors(t, i, v, [0.0, 1e-9, 1e-9], [0.0, 0.0, 0.0], [0.0, 0.0, 0.0], VDD)


# SIMPLIFICATION

def test_triangle_is_kept_as_three_points():
    t, i, v = triangle()
    assert compress.simplify(t, i, v, VDD).tolist() == [0, 50, 100]


def test_short_spike_is_kept():
    t, i, v = edge_wave()
    spike = 250
    i = i.copy()
    i[spike] += 0.5 * PEAK
    kept = compress.simplify(t, i, v, VDD)
    assert spike in kept
    assert {spike - 1, spike + 1} <= set(kept)
    assert not compress.breaches(compress.errors(t, i, v, t[kept], i[kept], v[kept], VDD))


def test_output_edge_is_kept_within_its_bound():
    t, i, v = edge_wave()
    kept = compress.simplify(t, i, np.full(t.size, VDD), VDD)
    moving = compress.simplify(t, i, v, VDD)
    assert moving.size > kept.size
    assert compress.errors(t, i, v, t[moving], i[moving], v[moving], VDD)["voltage_of_vdd"] <= 0.005


def test_simplified_edge_meets_every_bound_with_few_points():
    t, i, v = edge_wave()
    kept = compress.simplify(t, i, v, VDD)
    assert kept[0] == 0 and kept[-1] == t.size - 1
    assert kept.size < t.size / 4
    assert not compress.breaches(compress.errors(t, i, v, t[kept], i[kept], v[kept], VDD))


def test_long_tail_is_held_to_the_charge_bound():
    t, i, v = edge_wave()
    i = i + 0.005 * PEAK * np.exp(-t / 5e-9) * (t > 0)
    pointwise = compress.greedy(t, i, v, 0.0098 * np.max(np.abs(i)), 0.0049 * VDD, np.full(t.size, np.inf))
    assert compress.errors(t, i, v, t[pointwise], i[pointwise], v[pointwise], VDD)["charge"] > 0.05
    kept = compress.simplify(t, i, v, VDD)
    assert not compress.breaches(compress.errors(t, i, v, t[kept], i[kept], v[kept], VDD))
    assert kept.size < t.size / 4


def test_nearly_cancelling_charge_is_held_to_its_own_bound():
    t, i, v = hidden_wave(rest=0.98)
    kept = compress.simplify(t, i, v, VDD)
    assert compress.errors(t, i, v, t[kept], i[kept], v[kept], VDD)["charge"] <= 0.005
    assert kept.size < t.size


def test_vanishing_net_charge_keeps_every_sample_at_every_digit():
    t = np.linspace(0.0, 1e-9, 201)
    i = PEAK * np.random.default_rng(7).normal(size=t.size)
    i -= np.trapezoid(i, t) / 1e-9 - 1e-9 * PEAK
    point, _ = compress.compress_point(t, i, np.zeros(t.size), VDD)
    assert point["t"] == t.tolist() and point["i"] == i.tolist()


# STEP

def make_inputs(root, edges=None):
    """A char record of one arc edge and one hidden edge, and their wave files."""
    if edges is None:
        edges = {ARC: ("arcs", LOADS), HIDDEN: ("hidden", [0.005])}
    record = {"cell": CELL, "corner": "tt", "vdd": VDD, "slews": SLEWS, "loads": LOADS, "alpha": 0.6, "edges": {}}
    waves = {}
    for key, (kind, loads) in edges.items():
        shape = (len(SLEWS), len(loads))
        entry = {"kind": kind, "state": {"pin": "A", "key": key.rsplit(".", 1)[0]}, "rising": key.endswith("rise"),
                 "loads": loads, "charge": np.full(shape, 1e-14).tolist(), "energy": np.full(shape, 1e-15).tolist(),
                 "input_charge": (np.arange(1, shape[0] * shape[1] + 1).reshape(shape) * 1e-15).tolist()}
        if kind == "arcs":
            entry["delay"] = [[20e-12, 40e-12], [30e-12, 50e-12]]
            entry["transition"] = [[25e-12, 60e-12], [35e-12, 70e-12]]
        arrays = {}
        for row in range(len(SLEWS)):
            for column in range(len(loads)):
                scale = 1 + row + 0.5 * column
                wave = edge_wave(scale, rising=entry["rising"]) if kind == "arcs" else hidden_wave(scale)
                waves[(key, row, column)] = wave
                for label, values in zip("tiv", wave):
                    arrays[f"{label}_{row}_{column}"] = values
        folder = root / "wave" / "tt" / CELL
        folder.mkdir(parents=True, exist_ok=True)
        np.savez(folder / f"{key}.npz", **arrays)
        record["edges"][key] = entry
    (root / "char" / "tt").mkdir(parents=True, exist_ok=True)
    (root / "char" / "tt" / f"{CELL}.json").write_text(json.dumps(record))
    return waves


def run_step(root, pending=""):
    (root / "pending").write_text(pending)
    return compress.main(["--corner", "tt", "--cells", CELL, "--char", str(root / "char"), "--wave",
                          str(root / "wave"), "--out", str(root / "pwl"), "--pending", str(root / "pending")])


# EDGES LEFT OUT

def test_edge_on_the_pending_list_is_left_out_with_its_reason(tmp_path, capsys):
    make_inputs(tmp_path)
    assert run_step(tmp_path, f"study:pwl:tt/{CELL}/{ARC}  peak 1.149 of its allowance at 5.9 ps, 1 fF\n"
                              f"study:pwl:ff/{CELL}/{HIDDEN}  another corner\n") == 0
    library = compress.load(tmp_path / "pwl" / "tt" / f"{CELL}.json")
    assert library["left_out"] == {ARC: "peak 1.149 of its allowance at 5.9 ps, 1 fF"}
    assert list(library["edges"]) == [HIDDEN]
    assert f"{ARC} left out" in capsys.readouterr().out


def test_pending_row_for_an_edge_that_does_not_exist_fails(tmp_path, capsys):
    make_inputs(tmp_path)
    assert run_step(tmp_path, f"study:pwl:tt/{CELL}/A.nokit.rise  no such edge\n") == 1
    assert "no edge A.nokit.rise to leave out" in capsys.readouterr().err


@pytest.mark.parametrize("row, match", [(f"study:pwl:tt/{CELL}  no edge named", "CORNER/CELL/EDGE"),
                                        (f"study:pwl:tt/{CELL}/{ARC}", "gives no reason")])
def test_garbled_pending_row_fails(tmp_path, capsys, row, match):
    make_inputs(tmp_path)
    assert run_step(tmp_path, row + "\n") == 1
    assert match in capsys.readouterr().err


def test_library_that_both_holds_and_leaves_out_an_edge_fails(tmp_path):
    make_inputs(tmp_path)
    assert run_step(tmp_path) == 0
    path = tmp_path / "pwl" / "tt" / f"{CELL}.json"
    library = json.loads(path.read_text())
    library["left_out"] = {ARC: "listed"}
    path.write_text(json.dumps(library))
    with pytest.raises(CompressError, match="both holds and leaves out"):
        compress.load(path)
    del library["left_out"]
    path.write_text(json.dumps(library))
    with pytest.raises(CompressError, match="states no reasons"):
        compress.load(path)


def test_written_bounds_match_the_bounds_recomputed_on_the_full_waveform(tmp_path, capsys):
    waves = make_inputs(tmp_path)
    assert run_step(tmp_path) == 0
    assert "bytes" in capsys.readouterr().out
    library = compress.load(tmp_path / "pwl" / "tt" / f"{CELL}.json")
    assert library["generator"] == "python -m halo_rail.compress"
    assert library["bounds"] == {"current_of_peak": 0.01, "charge": 0.005, "voltage_of_vdd": 0.005}
    assert set(library["edges"]) == {ARC, HIDDEN}
    assert library["edges"][ARC]["delay"] == [[20e-12, 40e-12], [30e-12, 50e-12]]
    assert "delay" not in library["edges"][HIDDEN]
    kept = samples = 0
    for (key, row, column), (t, i, v) in waves.items():
        edge = library["edges"][key]
        point = edge["points"][row][column]
        figures = by_hand(t, i, v, point)
        for name, bound in library["bounds"].items():
            assert figures[name] <= bound
            assert point["error"][name] == pytest.approx(figures[name], rel=1e-4, abs=1e-12)
        assert point["samples"] == t.size
        assert point["t"][0] == pytest.approx(t[0]) and point["t"][-1] == pytest.approx(t[-1])
        assert edge["charge"][row][column] == pytest.approx(np.trapezoid(point["i"], point["t"]), rel=1e-12)
        kept += len(point["t"])
        samples += t.size
    assert kept < samples / 3


def test_write_refuses_a_point_past_its_bound(tmp_path):
    make_inputs(tmp_path)
    library, waves, _ = compress.compress_cell(tmp_path / "char", tmp_path / "wave", "tt", CELL)
    point = library["edges"][ARC]["points"][1][0]
    point["i"][len(point["i"]) // 2] += 0.03 * PEAK
    path = tmp_path / "pwl" / f"{CELL}.json"
    with pytest.raises(CompressError, match=rf"{CELL} {ARC} at 0\.1 ns, 0\.0 pF: current_of_peak"):
        compress.write(path, library, waves)
    assert not path.exists()


def test_write_refuses_a_charge_that_is_not_the_stored_integral(tmp_path):
    make_inputs(tmp_path)
    library, waves, _ = compress.compress_cell(tmp_path / "char", tmp_path / "wave", "tt", CELL)
    library["edges"][HIDDEN]["charge"][0][0] *= 1.001
    with pytest.raises(CompressError, match=rf"{HIDDEN} at 0\.01 ns, 0\.005 pF: charge"):
        compress.write(tmp_path / "lib.json", library, waves)


# MISSING AND GARBLED INPUTS

def wave_file(root, key=ARC):
    return root / "wave" / "tt" / CELL / f"{key}.npz"


def test_garbled_wave_file(tmp_path):
    make_inputs(tmp_path)
    wave_file(tmp_path).write_bytes(b"not a wave file")
    with pytest.raises(CompressError, match=rf"{ARC}\.npz is garbled"):
        compress.compress_cell(tmp_path / "char", tmp_path / "wave", "tt", CELL)


def test_truncated_wave_file(tmp_path):
    make_inputs(tmp_path)
    data = wave_file(tmp_path).read_bytes()
    wave_file(tmp_path).write_bytes(data[:len(data) // 2])
    with pytest.raises(CompressError, match=rf"{ARC}\.npz is garbled or truncated"):
        compress.compress_cell(tmp_path / "char", tmp_path / "wave", "tt", CELL)


def test_missing_point(tmp_path):
    make_inputs(tmp_path)
    with np.load(wave_file(tmp_path)) as data:
        arrays = {name: data[name] for name in data.files if name != "i_1_0"}
    np.savez(wave_file(tmp_path), **arrays)
    with pytest.raises(CompressError, match=rf"{ARC}\.npz lacks i_1_0 \(slew 0\.1 ns, load 0\.0 pF\)"):
        compress.compress_cell(tmp_path / "char", tmp_path / "wave", "tt", CELL)


def test_point_that_the_record_does_not_name(tmp_path):
    make_inputs(tmp_path)
    with np.load(wave_file(tmp_path, HIDDEN)) as data:
        arrays = {name: data[name] for name in data.files}
    arrays.update(t_0_1=arrays["t_0_0"], i_0_1=arrays["i_0_0"], v_0_1=arrays["v_0_0"])
    np.savez(wave_file(tmp_path, HIDDEN), **arrays)
    with pytest.raises(CompressError, match="i_0_1, t_0_1, v_0_1, which the char record does not name"):
        compress.compress_cell(tmp_path / "char", tmp_path / "wave", "tt", CELL)


def test_waveform_with_times_that_do_not_increase(tmp_path):
    make_inputs(tmp_path)
    with np.load(wave_file(tmp_path)) as data:
        arrays = {name: data[name] for name in data.files}
    arrays["t_0_1"][5] = arrays["t_0_1"][4]
    np.savez(wave_file(tmp_path), **arrays)
    with pytest.raises(CompressError, match="point 0_1 has times that do not increase"):
        compress.compress_cell(tmp_path / "char", tmp_path / "wave", "tt", CELL)


def test_missing_wave_file(tmp_path, capsys):
    make_inputs(tmp_path)
    wave_file(tmp_path, HIDDEN).unlink()
    assert run_step(tmp_path) == 1
    assert f"{HIDDEN}.npz is missing" in capsys.readouterr().err
    assert not (tmp_path / "pwl" / "tt" / f"{CELL}.json").exists()


def test_char_record_without_edges(tmp_path):
    make_inputs(tmp_path, {})
    with pytest.raises(CompressError, match=rf"{CELL}\.json holds no edges"):
        compress.compress_cell(tmp_path / "char", tmp_path / "wave", "tt", CELL)


def test_garbled_char_record(tmp_path):
    make_inputs(tmp_path)
    path = tmp_path / "char" / "tt" / f"{CELL}.json"
    path.write_text(path.read_text()[:200])
    with pytest.raises(CompressError, match=rf"{CELL}\.json is garbled"):
        compress.compress_cell(tmp_path / "char", tmp_path / "wave", "tt", CELL)


def test_missing_char_record(tmp_path):
    with pytest.raises(CompressError, match=rf"{CELL}\.json is missing"):
        compress.compress_cell(tmp_path / "char", tmp_path / "wave", "tt", CELL)


# LIBRARY FILE

@pytest.fixture
def written(tmp_path):
    make_inputs(tmp_path)
    assert run_step(tmp_path) == 0
    return tmp_path / "pwl" / "tt" / f"{CELL}.json"


def test_empty_library_file(tmp_path):
    path = tmp_path / "empty.json"
    path.write_text("")
    with pytest.raises(CompressError, match="empty.json is not a readable PWL library"):
        compress.load(path)


def test_truncated_library_file(written):
    written.write_text(written.read_text()[:1000])
    with pytest.raises(CompressError, match=rf"{CELL}\.json is not a readable PWL library"):
        compress.load(written)


def test_library_without_edges(written):
    library = json.loads(written.read_text())
    library["edges"] = {}
    written.write_text(json.dumps(library))
    with pytest.raises(CompressError, match=rf"{CELL}\.json holds no edges"):
        compress.load(written)


def test_library_without_its_bounds(written):
    library = json.loads(written.read_text())
    del library["bounds"]["charge"]
    written.write_text(json.dumps(library))
    with pytest.raises(CompressError, match=r"states the bounds .*, not \{'current_of_peak': 0\.01"):
        compress.load(written)


def test_library_stating_a_point_past_its_bound(written):
    library = json.loads(written.read_text())
    library["edges"][HIDDEN]["points"][1][0]["error"]["voltage_of_vdd"] = 0.0051
    written.write_text(json.dumps(library))
    with pytest.raises(CompressError, match=rf"{HIDDEN} states voltage_of_vdd past its bound"):
        compress.load(written)


def test_library_with_looser_bounds(written):
    library = json.loads(written.read_text())
    library["bounds"]["current_of_peak"] = 0.02
    written.write_text(json.dumps(library))
    with pytest.raises(CompressError, match="states the bounds"):
        compress.load(written)


# PIN CHARGE

def test_library_carries_the_pin_charge_of_every_edge(tmp_path):
    make_inputs(tmp_path)
    assert run_step(tmp_path) == 0
    library = compress.load(tmp_path / "pwl" / "tt" / f"{CELL}.json")
    assert np.allclose(library["edges"][ARC]["input_charge"], [[1e-15, 2e-15], [3e-15, 4e-15]], rtol=1e-12, atol=0)
    assert np.allclose(library["edges"][HIDDEN]["input_charge"], [[1e-15], [2e-15]], rtol=1e-12, atol=0)


def test_record_without_a_pin_charge_table_fails(tmp_path, capsys):
    make_inputs(tmp_path)
    path = tmp_path / "char" / "tt" / f"{CELL}.json"
    record = json.loads(path.read_text())
    del record["edges"][HIDDEN]["input_charge"]
    path.write_text(json.dumps(record))
    assert run_step(tmp_path) == 1
    assert "input_charge" in capsys.readouterr().err


def charge_library():
    # corners 1, 2, 4 and 8 fC, so that every weight shows
    return {"cell": CELL, "edges": {ARC: {"slews": [0.01, 0.1, 1.0], "loads": [0.0, 0.01, 0.1],
                                          "input_charge": [[1e-15, 1.5e-15, 2e-15], [2e-15, 3e-15, 4e-15],
                                                           [4e-15, 6e-15, 8e-15]]}}}


@pytest.mark.parametrize("slew, load, expected", [
    (0.1, 0.01, 3e-15),                                    # on the grid
    (0.55, 0.055, (3 + 4 + 6 + 8) / 4 * 1e-15),            # middle of the last interval in both axes
    (0.325, 0.01, 3.75e-15),                               # off the grid in slew only
    (0.1, 0.0325, 3.25e-15),                               # off the grid in load only
    (0.0325, 0.0025, (0.75 * 0.75 * 1 + 0.25 * 0.75 * 2 + 0.75 * 0.25 * 1.5 + 0.25 * 0.25 * 3) * 1e-15),
])
def test_pin_charge_bilinear_off_the_grid_in_both_axes(slew, load, expected):
    assert compress.pin_charge(charge_library(), ARC, slew, load) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("slew, expected", [(0.1, 2e-15), (0.55, 3e-15), (0.0325, 1.25e-15)])
def test_pin_charge_of_a_hidden_edge_is_linear_in_slew_at_any_load(slew, expected):
    library = {"cell": CELL, "edges": {HIDDEN: {"slews": [0.01, 0.1, 1.0], "loads": [0.005],
                                                "input_charge": [[1e-15], [2e-15], [4e-15]]}}}
    for load in (0.0, 0.005, 0.3):
        assert compress.pin_charge(library, HIDDEN, slew, load) == pytest.approx(expected, rel=1e-12)


def test_pin_charge_of_a_missing_edge_or_table_fails():
    library = charge_library()
    with pytest.raises(CompressError, match="holds no edge"):
        compress.pin_charge(library, HIDDEN, 0.1, 0.0)
    del library["edges"][ARC]["input_charge"]
    with pytest.raises(CompressError, match="holds no pin charge"):
        compress.pin_charge(library, ARC, 0.1, 0.0)


def test_pin_charge_of_a_garbled_table_fails():
    library = charge_library()
    library["edges"][ARC]["input_charge"] = [[1e-15, 2e-15]]
    with pytest.raises(CompressError, match="pin charge"):
        compress.pin_charge(library, ARC, 0.1, 0.0)
