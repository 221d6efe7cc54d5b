import bisect
import json
import os
from pathlib import Path

import pytest

from halo_rail import bench_unseen, characterise, grid, kit, rerun

BUILD = Path(os.environ.get("HALO_RAIL_BUILD", Path(__file__).resolve().parents[2] / "build"))
CASES = Path(__file__).resolve().parents[1] / "cases"


def interval(axis, value):
    index = bisect.bisect_right(axis, value) - 1
    assert 0 <= index < len(axis) - 1 and axis[index] < value < axis[index + 1], (value, axis)
    return index


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_unseen_set_of_every_edge_visits_every_interval_of_its_axes(corner):
    edges = 0
    for cell in kit.CELLS:
        record = json.loads((BUILD / "char" / corner / f"{cell}.json").read_text())
        slews = record["slews"]
        for key, edge in record["edges"].items():
            loads = edge["loads"]
            if edge["kind"] == "arcs":
                unseen = grid.unseen_points(slews, loads)
                assert {interval(loads, load) for _, load in unseen} == set(range(len(loads) - 1)), (cell, key)
            else:
                unseen = [(slew, None) for slew in grid.unseen_slews(slews)]
            assert {interval(slews, slew) for slew, _ in unseen} == set(range(len(slews) - 1)), (cell, key)
            edges += 1
    print(f"{corner}: {edges} edges, each with unseen points in every interval of its axes")
    assert edges == 52 + 104


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_unseen_set_holds_the_grid_cell_of_every_path_stage(corner, tmp_path):
    paths = rerun.read_paths(BUILD / "time" / corner / "paths.json")
    bench = bench_unseen.Bench(BUILD / "lib" / corner / f"halo_rail_{corner}.lib", None,
                               kit.stdcell_path("spice", "sg13g2_stdcell.spice"), kit.CELLS, tmp_path, 1, corner,
                               CASES / "alpha_widths.toml", tmp_path / "cache", BUILD / "pwl" / corner, paths=paths)
    run = {}
    for job in bench.jobs():
        cell, kind, state, rising, _, points = job.tag
        run[(cell, characterise.edge_key(state, rising))] = [(point["slew"], point["cl"] * 1e12) for point in points]
    record = {cell: json.loads((BUILD / "char" / corner / f"{cell}.json").read_text()) for cell in kit.CELLS}
    stages = 0
    for (cell, key), places in bench_unseen.stage_points(paths, bench.described).items():
        slews, loads = record[cell]["slews"], record[cell]["edges"][key]["loads"]
        for slew, load in places:
            middle = grid.cell_midpoint(slews, loads, slew, load)
            assert middle is not None, f"{cell} {key} at {slew} ns, {load} pF lies outside the grid"
            assert any(abs(middle[0] - found[0]) < 1e-12 and abs(middle[1] - found[1]) < 1e-12
                       for found in run[(cell, key)]), (cell, key, slew, load)
            stages += 1
    print(f"{corner}: {stages} stage points of {len(bench.stages)} arc edges lie in grid cells that the bench runs")
    assert stages > 0


def test_review_runs_every_grid_cell_of_every_arc_edge_and_every_slew_of_a_hidden_one(tmp_path):
    bench = bench_unseen.Bench(BUILD / "lib" / "tt" / "halo_rail_tt.lib", None,
                               kit.stdcell_path("spice", "sg13g2_stdcell.spice"), ["sg13g2_buf_8", "sg13g2_nand2_1"],
                               tmp_path, 1, "tt", CASES / "alpha_widths.toml", tmp_path / "cache", BUILD / "pwl" / "tt",
                               every_cell=True)
    for job in bench.jobs():
        cell, kind, state, rising, _, points = job.tag
        record = json.loads((BUILD / "char" / "tt" / f"{cell}.json").read_text())
        slews, loads = record["slews"], record["edges"][characterise.edge_key(state, rising)]["loads"]
        places = [(point["slew"], point["cl"] * 1e12) for point in points]
        if kind == "arcs":
            expected = grid.every_cell(slews, loads)
            assert len(places) == len(expected) == (len(slews) - 1) * (len(loads) - 1)
            assert [value for place in places for value in place] == pytest.approx(
                [value for place in expected for value in place], rel=1e-9)
        else:
            assert [slew for slew, _ in places] == pytest.approx(grid.unseen_slews(slews))
