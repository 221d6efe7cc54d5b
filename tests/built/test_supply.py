import os
from pathlib import Path

import pytest

from conftest import PENDING, judge_miss, listed_misses
from halo_rail import kit, supply

BUILD = Path(os.environ.get("HALO_RAIL_BUILD", Path(__file__).resolve().parents[2] / "build"))
CORNERS = ["tt", "ss", "ff"]


def written(corner):
    found = {}
    for cell in kit.CELLS:
        path = BUILD / "supply" / corner / f"{cell}.json"
        assert path.exists(), f"{path} is missing: run make lib first"
        found[cell] = supply.load(path)
    return found


@pytest.mark.parametrize("corner", CORNERS)
def test_every_edge_has_its_exponent_or_its_reason(corner):
    for cell, record in written(corner).items():
        described = supply.arcs_step.load(BUILD / "arcs", cell)
        keys = {supply.characterise.edge_key(state, rising) for _, state, rising in supply.characterise.edges(described)}
        assert set(record["edges"]) == keys, cell
        assert record["share"] == supply.SHARE
        for key, entry in record["edges"].items():
            if entry["k"] is None and "k_measured" not in entry:
                assert entry["peak"] < supply.FLOOR, f"{cell} {key}"


@pytest.fixture(scope="module")
def direct(tmp_path_factory):
    """Every edge of every cell at tt rerun at CHECK_SHARE of VDD."""
    out = tmp_path_factory.mktemp("supply")
    runs = supply.Supply("tt", kit.CELLS, BUILD / "kit", BUILD / "arcs", BUILD / "char", BUILD / "wave", out,
                         os.cpu_count() or 1, supply.CHECK_SHARE)
    found = runs.run()
    print(f"\ncheck runs at {supply.CHECK_SHARE:g} of VDD: {runs.runs.runner.total_iterations} transient iterations, "
          f"ngspice CPU {runs.runs.runner.cpu:.1f} s")
    return found


def test_exponent_predicts_the_peak_of_a_direct_run_at_another_lowered_supply(direct):
    left_out = listed_misses(PENDING.read_text(), supply.LEFT_OUT)
    rows = []
    for cell, record in written("tt").items():
        for key, entry in record["edges"].items():
            check = direct[cell][key]
            assert check["peak"] == pytest.approx(entry["peak"], rel=1e-12), f"{cell} {key} read another nominal waveform"
            k = entry.get("k_measured", entry["k"])
            if k is None:
                # an edge under the floor stays at leakage size at the other supply too
                assert check["peak_lowered"] < supply.FLOOR, f"{cell} {key}: {check['peak_lowered'] * 1e6:.3g} uA"
                continue
            error = supply.check_error(entry["peak"], k, check["peak_lowered"])
            miss = abs(entry["peak"] * supply.CHECK_SHARE ** k / check["peak_lowered"] - 1)
            rows.append((error, miss, cell, key, k, check["k"]))
            # a miss stays in, its exponent left out of the written record while its row stands
            judge_miss(f"tt/{cell}/{key}", error <= supply.CHECK_CHANGE,
                       f"k {k:.3f} predicts the peak at {supply.CHECK_SHARE:g} of VDD {miss:.2%} off, {error:.1%} of its "
                       f"change against {supply.CHECK_CHANGE:.0%}", left_out, supply.LEFT_OUT)
            assert (entry["k"] is None) == (f"tt/{cell}/{key}" in left_out), f"{cell} {key}"
    for error, miss, cell, key, k, other in sorted(rows, reverse=True)[:10]:
        print(f"{cell} {key}: k {k:.3f} at {supply.SHARE:g} and {other:.3f} at {supply.CHECK_SHARE:g} of VDD, "
              f"peak missed by {miss:.2%}, {error:.1%} of its change")
    print(f"{len(rows)} edges, worst {max(rows)[0]:.1%} of the change against {supply.CHECK_CHANGE:.0%}, "
          f"worst peak {max(row[1] for row in rows):.2%}")
