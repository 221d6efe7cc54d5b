import os
from pathlib import Path

import pytest

from halo_rail import kit, macro, package, reference

BUILD = Path(os.environ.get("HALO_RAIL_BUILD", Path(__file__).resolve().parents[2] / "build"))
CORNER = "tt"
WORKERS = int(os.environ.get("HALO_RAIL_MACRO_JOBS", 4))
VARIANTS = ("macro", "bare", "element", "macro_before")
EDGES = ("rise", "fall")


@pytest.fixture(scope="module")
def check(tmp_path_factory):
    """Every case of the corner in its transistor deck and in the macro deck with and without the element and
    the supply term."""
    missing = [str(path) for path in macro.inputs(BUILD, CORNER, kit.CELLS) if not path.exists()]
    assert not missing, f"missing: {', '.join(missing)}; run make lib and the supply, rail and reference steps first"
    check = macro.Check(CORNER, kit.CELLS, BUILD, tmp_path_factory.mktemp("macro"), WORKERS)
    rows = check.run(VARIANTS)
    return check, {(row["cell"], row["edge"].rsplit(".", 1)[1], row["load"]): row for row in rows}


def test_reference_network_is_the_package_with_its_fitted_rails(check):
    network = check[0].network
    print(reference.summary(network))
    assert network["corner"] == CORNER
    assert network["inductance_nh"] == package.INDUCTANCE
    assert check[0].bench["network"] == reference.network_lines(check[0].bench["vdd"], network)


def test_every_case_ran(check):
    _, rows = check
    assert len(rows) == len(kit.CELLS) * len(EDGES) * len(macro.LOADS)
    for row in rows.values():
        assert sorted(row["peaks"]) == sorted(("transistor",) + VARIANTS)
        assert row["iterations"] > 0


@pytest.mark.parametrize("load", macro.LOADS)
@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("cell", kit.CELLS)
def test_macro_bounce_against_the_transistor_cell(check, cell, edge, load, listed):
    row = check[1][(cell, edge, load)]
    print(macro.row_line(row))
    transistor, found = row["lobes"]["transistor"], row["lobes"]["macro"]
    listed(f"element_{CORNER}_{cell}_{edge}_{load:g}pF", row["ratios"]["macro"] <= 1,
           f"{row['edge']} at {row['slew']:g} ns: macro lobes {macro.lobe_text(found)} against "
           f"{macro.lobe_text(transistor)}, ratio {row['ratios']['macro']:.3f}")
