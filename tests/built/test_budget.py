import os
from pathlib import Path

from halo_rail import characterise, kit

BUILD = Path(os.environ.get("HALO_RAIL_BUILD", Path(__file__).resolve().parents[2] / "build"))
CORNERS = ["tt", "ss", "ff"]


def test_characterisation_holds_its_iteration_budget(budgeted):
    totals = {}
    for corner in CORNERS:
        counts = characterise.corner_iterations(BUILD / "char", corner, kit.CELLS)
        totals[corner] = sum(counts.values())
        largest = max(counts, key=counts.get)
        print(f"{corner}: {totals[corner] / 1e6:.3f} M transient iterations for {len(counts)} cells, "
              f"most in {largest} ({counts[largest] / 1e6:.3f} M)")
    over = characterise.over_budget(totals)
    budgeted("characterise", not over, ", ".join(f"{corner} {total / 1e6:.3f} M" for corner, total in over.items())
             + f" against {characterise.ITERATION_BUDGET / 1e6:g} M")
