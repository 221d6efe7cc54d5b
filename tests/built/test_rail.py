import json
import os
from pathlib import Path

import pytest

from halo_rail import kit, rail

BUILD = Path(os.environ.get("HALO_RAIL_BUILD", Path(__file__).resolve().parents[2] / "build"))
CORNERS = ["tt", "ss", "ff"]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", kit.CELLS)
def test_every_vector_of_every_cell_has_its_rail_element(corner, cell):
    path = BUILD / "rail" / corner / f"{cell}.json"
    assert path.exists(), f"{path} is missing: run make lib first"
    written = json.loads(path.read_text())
    inputs = kit.load(BUILD / "kit", corner)["cells"][cell]["inputs"]
    assert [record["vector"] for record in written["vectors"]] == rail.vectors(inputs)
    for record in written["vectors"]:
        assert 1 <= len(record["branches"]) <= rail.MOST_BRANCHES
        assert record["fit_error"] <= rail.FIT_BOUND
        assert sum(branch["c"] for branch in record["branches"]) == pytest.approx(record["low_c"], rel=rail.TOTAL_BOUND)
        assert record["hold_r"] > 0
        assert sorted(record["pins"]) == sorted(inputs)
