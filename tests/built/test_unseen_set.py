import bisect
import json
import os
from pathlib import Path

import pytest

from halo_rail import grid, kit

BUILD = Path(os.environ.get("HALO_RAIL_BUILD", Path(__file__).resolve().parents[2] / "build"))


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
