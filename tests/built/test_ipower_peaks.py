import os
import tomllib
from pathlib import Path

import pytest

from halo_rail import bench_unseen, compress, kit, waveform

BUILD = Path(os.environ.get("HALO_RAIL_BUILD", Path(__file__).resolve().parents[2] / "build"))
CASES = Path(__file__).resolve().parents[1] / "cases"
PEAKS = tomllib.loads((CASES / "ipower_peaks.toml").read_text())["case"]
CELLS = sorted({case["cell"] for case in PEAKS})


@pytest.fixture(scope="module")
def direct(tmp_path_factory):
    """Every case run in ngspice at its point through the unseen-point bench, one bench per corner."""
    found = {}
    for corner in sorted({case["corner"] for case in PEAKS}):
        cases = [case for case in PEAKS if case["corner"] == corner]
        chosen = {}
        for case in cases:
            chosen.setdefault((case["cell"], case["edge"]), []).append((case["slew"], case["load"]))
        bench = bench_unseen.Bench(BUILD / "lib" / corner / f"halo_rail_{corner}.lib", None,
                                   kit.stdcell_path("spice", "sg13g2_stdcell.spice"), CELLS,
                                   tmp_path_factory.mktemp(corner), 2, corner, CASES / "alpha_widths.toml",
                                   BUILD / "cache" / "direct", BUILD / "pwl" / corner, chosen=chosen)
        _, ipower = bench.run()
        for row in ipower:
            found[(corner, row["cell"], row["edge"], round(row["slew_ns"], 9), round(row["load_pf"], 9))] = row
    return found


@pytest.mark.parametrize("case", PEAKS, ids=[case["name"] for case in PEAKS])
def test_ipower_peak_at_a_point_that_missed(case, direct, listed):
    row = direct[(case["corner"], case["cell"], case["edge"], round(case["slew"], 9), round(case["load"], 9))]
    library = compress.load(BUILD / "pwl" / case["corner"] / f"{case['cell']}.json")["edges"][case["edge"]]
    time, current, _ = waveform.interpolate(library, case["slew"], case["load"])
    assert waveform.peak(time, current)[0] * 1e6 == pytest.approx(row["peak_ua"], rel=1e-9)
    print(f"{case['name']}: {case['cell']} {case['edge']} at {case['corner']}, {case['slew'] * 1e3:.2f} ps, "
          f"{case['load'] * 1e3:.2f} fF: library {row['peak_ua']:.1f} uA, ngspice {row['ngspice_peak_ua']:.1f} uA, "
          f"ratio {row['peak_ratio']:.3f} (found at {case['library_ua']} against {case['ngspice_ua']} uA, "
          f"ratio {case['ratio']})")
    listed(f"ipower_peak_{case['name']}", row["peak_ratio"] <= 1,
           f"library {row['peak_ua']:.1f} uA against ngspice {row['ngspice_peak_ua']:.1f} uA, ratio {row['peak_ratio']:.3f}")


def chosen_bench(tmp_path, chosen):
    return bench_unseen.Bench(BUILD / "lib" / "tt" / "halo_rail_tt.lib", None,
                              kit.stdcell_path("spice", "sg13g2_stdcell.spice"), ["sg13g2_nand2_1"], tmp_path, 1, "tt",
                              CASES / "alpha_widths.toml", None, BUILD / "pwl" / "tt", chosen=chosen)


def test_a_chosen_hidden_point_off_its_load_fails(tmp_path):
    with pytest.raises(bench_unseen.BenchError, match="hidden edge, run at 0.005 pF alone"):
        chosen_bench(tmp_path, {("sg13g2_nand2_1", "A.B0.rise"): [(0.03, 0.01)]}).run()


def test_a_chosen_edge_that_the_cell_lacks_fails(tmp_path):
    with pytest.raises(bench_unseen.BenchError, match="no such edge: sg13g2_nand2_1 A.nokit.rise"):
        chosen_bench(tmp_path, {("sg13g2_nand2_1", "A.nokit.rise"): [(0.03, 0.01)]}).run()
