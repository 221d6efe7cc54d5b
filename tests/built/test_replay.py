import json
import os
from pathlib import Path

import pytest

from halo_rail import replay

BUILD = Path(os.environ.get("HALO_RAIL_BUILD", Path(__file__).resolve().parents[2] / "build"))
CORNER = "tt"
WORKERS = min(4, int(os.environ.get("HALO_RAIL_REPLAY_JOBS", 4)))
CASES = [f"replay_{case}_{half}" for case in ("probe1", "probe2", "mux2_s", "y6") for half in ("rise", "fall")]


@pytest.fixture(scope="module")
def rows(tmp_path_factory):
    """The two probes, sg13g2_mux2_1 S and y[6], each metered at ideal supplies, run behind 2 nH and replayed."""
    benches = replay.benches(BUILD, CORNER, replay.read_cases())
    run = replay.Replay(benches, tmp_path_factory.mktemp("replay"), WORKERS)
    found = {replay.case_name(row): row for row in run.run()}
    print(f"replay {CORNER}: {run.runner.runs} runs, {run.runner.total_iterations} transient iterations, "
          f"ngspice CPU {run.runner.cpu:.1f} s")
    return found


def test_every_case_ran_in_every_variant(rows):
    assert sorted(rows) == sorted(CASES)
    for row in rows.values():
        assert sorted(row["lobes"]) == sorted(("transistor",) + tuple(replay.VARIANTS))
        assert row["iterations"]["transistor"] > 0 and row["iterations"]["replay"] > 0


def test_y6_transistor_run_is_the_path_package_run(rows):
    """The meters are 0 V sources, so the metered deck behind 2 nH gives the peak bounce of the rerun step."""
    path = BUILD / "rerun" / CORNER / "package.json"
    assert path.exists(), f"{path} is missing: run make study first"
    record = next(record for record in json.loads(path.read_text()) if record["name"] == replay.PATH)
    for half in ("rise", "fall"):
        high, low = rows[f"replay_y6_{half}"]["lobes"]["transistor"]
        peak = record["edges"][half]["supply"]["bounce"]["peak"]
        print(f"y[6] {half}: lobes {replay.lobe_text((high, low))}, rerun peak {peak * 1e3:+.3f} mV")
        assert max(high, low, key=abs) == pytest.approx(peak, abs=1e-4)


@pytest.mark.parametrize("name", CASES)
def test_replay_against_the_transistor_circuit(rows, name, listed):
    row = rows[name]
    print(replay.row_line(row))
    print(replay.settings_line(row))
    words = [f"macro lobes {replay.lobe_text(row['lobes']['macro'])} against "
             f"{replay.lobe_text(row['lobes']['transistor'])}, ratio {row['ratios']['macro']:.3f}"]
    if "slopes" in row:
        words.append("LVDD slopes " + ", ".join(f"{side} {error:+.1%}" for side, error
                                                in zip(("rising", "falling"), row["slopes"]["error"])))
    listed(name, replay.judge(row), "; ".join(words))
