import os
from pathlib import Path

import pytest

from halo_rail import bench_unseen, kit
from halo_rail.table import bilinear, lookup, read_tables

BUILD = Path(os.environ.get("HALO_RAIL_BUILD", Path(__file__).resolve().parents[2] / "build"))
CASES = Path(__file__).resolve().parents[1] / "cases"
CELL, EDGE, WHEN = "sg13g2_xor2_1", "B.A0.fall", "!A"
POINTS = [(0.005, 0.0), (0.006, 0.001)]      # ns, pF: a grid point and the middle of its grid cell
BOUND = (0.05, 2.0)                          # share, ps


# XOR2 B FALLING WITH A LOW
# N3 couples the falling B onto X, which dips through the 80 % level at 5 ps into no load (tt, and 5 and 7 ps at
# ss) and recovers before it makes its own edge.

@pytest.fixture(scope="module", params=["tt", "ss"])
def measured(request, tmp_path_factory):
    corner = request.param
    lib = BUILD / "lib" / corner / f"halo_rail_{corner}.lib"
    assert lib.exists(), f"{lib} is missing: run make lib first"
    bench = bench_unseen.Bench(lib, None, kit.stdcell_path("spice", "sg13g2_stdcell.spice"), [CELL],
                               tmp_path_factory.mktemp(corner), 2, corner, CASES / "alpha_widths.toml",
                               BUILD / "cache" / "direct", BUILD / "pwl" / corner, chosen={(CELL, EDGE): POINTS})
    rows, _ = bench.run()
    _, _, timing = read_tables(lib.read_text(), CELL)
    return corner, timing, rows


@pytest.mark.parametrize("kind, column", [("fall_transition", "transition_ps"), ("cell_fall", "delay_ps")])
def test_table_against_a_direct_run_at_the_fastest_slews(measured, kind, column, listed):
    corner, timing, rows = measured
    slews, loads, values = lookup(timing, ("B", WHEN), kind, f"{CELL} {EDGE}")
    assert len(rows) == len(POINTS)
    for row in rows:
        table = bilinear(slews, loads, values, row["slew_ns"], row["load_pf"]) * 1e3
        direct = row[column]
        ratio = bench_unseen.ratio(table, direct, *BOUND)
        message = f"table {table:.2f} ps, ngspice {direct:.2f} ps, ratio {ratio:.3f}"
        name = f"coupled_xor2_b_fall_{corner}_{row['slew_ns'] * 1e3:g}ps_{row['load_pf'] * 1e3:g}ff_{kind}"
        print(f"{name}: {message}")
        listed(name, ratio <= 1, message)
