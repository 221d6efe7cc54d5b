from pathlib import Path

import pytest

from halo_rail import bench_paths, kit
from halo_rail.rerun import RerunError

CASES = Path(__file__).parent / "cases"


def row(path, edge, sta, ngspice, ratio):
    return {"path": path, "start": "a", "end": "gt", "edge": edge, "sta_ps": sta, "ngspice_ps": ngspice, "ratio": ratio}


# ROWS

def test_rows_take_one_row_per_path_and_edge():
    records = [{"name": "path0", "start": "a", "end": "gt",
                "edges": {"rise": {"sta_ps": 70.0, "ngspice_ps": 77.0, "ratio": 0.909},
                          "fall": {"sta_ps": 90.0, "ngspice_ps": 90.0, "ratio": 0.0}}}]
    rows = bench_paths.rows_of(records)
    assert [(item["path"], item["edge"], item["ratio"]) for item in rows] == [("path0", "rise", 0.909),
                                                                            ("path0", "fall", 0.0)]
    assert rows[0]["end"] == "gt" and rows[1]["sta_ps"] == 90.0


# REPORT

@pytest.mark.parametrize("order", [1, -1])
def test_report_returns_the_worst_ratio_in_either_order(order, capsys):
    rows = [row("path0", "rise", 110.1, 100.0, 1.001), row("path1", "fall", 109.9, 100.0, 0.999)][::order]
    assert bench_paths.report(rows) == 1.001
    printed = capsys.readouterr().out
    misses = [line for line in printed.splitlines() if line.startswith("miss:")]
    assert misses == ["miss: path delay path0 to gt, start rise: ratio 1.001"]
    assert "worst path delay: path0 to gt, start rise" in printed
    assert "error +10.1%" in printed and "error +9.9%" in printed


def test_report_of_rows_just_inside_prints_no_miss(capsys):
    assert bench_paths.report([row("path0", "rise", 109.9, 100.0, 0.999), row("path0", "fall", 91.0, 100.0, 0.9)]) == 0.999
    assert "miss:" not in capsys.readouterr().out


def test_report_of_no_row_fails():
    with pytest.raises(RerunError, match="no path"):
        bench_paths.report([])


# COMMAND LINE

def run(tmp_path, paths):
    header = tmp_path / "header.spice"
    header.write_text("* models of the corner\n")
    return bench_paths.main(["--paths", str(paths), "--lib", str(CASES / "header_tt.lib"),
                             "--netlist", str(kit.stdcell_path("spice", "sg13g2_stdcell.spice")),
                             "--header", str(header), "--out", str(tmp_path / "out"), "--cache", str(tmp_path / "cache")])


def test_missing_paths_file_fails(tmp_path, capsys):
    assert run(tmp_path, tmp_path / "paths.json") == 1
    assert "path delay bench failed: can't read the paths" in capsys.readouterr().err


def test_paths_file_that_is_not_json_fails(tmp_path, capsys):
    paths = tmp_path / "paths.json"
    paths.write_text('[{"name": "path0",\n')
    assert run(tmp_path, paths) == 1
    assert "is not JSON" in capsys.readouterr().err


def test_path_without_its_written_deck_fails(tmp_path, capsys):
    paths = tmp_path / "paths.json"
    paths.write_text((CASES / "written_path.json").read_text())
    assert run(tmp_path, paths) == 1
    printed = capsys.readouterr()
    assert "path0: can't read the written deck" in printed.err and "delay_ratio" not in printed.out
    assert not (tmp_path / "out").exists()


def test_path_with_a_garbled_deck_fails(tmp_path, capsys):
    paths = tmp_path / "paths.json"
    paths.write_text((CASES / "written_path.json").read_text())
    deck = (CASES / "written_path.sp").read_text()
    (tmp_path / "written_path.sp").write_text(deck.replace("v1 a 0 pwl(", "v1 a vss pwl("))
    assert run(tmp_path, paths) == 1
    assert "written_path.sp: line 12: the input source returns to vss, not 0" in capsys.readouterr().err
