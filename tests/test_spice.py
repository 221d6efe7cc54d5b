from pathlib import Path

import jinja2
import numpy as np
import pytest

from halo_rail import characterise, kit, spice
from halo_rail.spice import SpiceError

DIVIDER = """* halo-rail divider
V1 a 0 1.2
R1 a b 1k
R2 b 0 3k
.control
set wr_singlescale
set wr_vecnames
op
wrdata divider.txt v(a) v(b)
quit
.endc
.end
"""

UNKNOWN_SUBCIRCUIT = """* halo-rail unknown subcircuit
V1 a 0 1.2
X1 a 0 nokit_inv
.control
op
quit
.endc
.end
"""

BAD_INCLUDE = """* halo-rail bad include
.include nokit/sg13g2_stdcell.spice
V1 a 0 1.2
R1 a 0 1k
.control
op
quit
.endc
.end
"""

UNKNOWN_VECTOR = """* halo-rail unknown vector
V1 a 0 1.2
R1 a 0 1k
.control
set wr_singlescale
set wr_vecnames
op
wrdata vector.txt v(nokit)
quit
.endc
.end
"""


@pytest.fixture
def runner(tmp_path):
    return spice.Runner(tmp_path / "run", 2)


# RUNS

def test_run_reads_back_its_wrdata(runner):
    (job,) = runner.run([spice.Job("divider", DIVIDER, ["divider.txt"])])
    assert job.results["divider.txt"]["v(b)"][0] == pytest.approx(0.9)
    assert job.cpu > 0 and runner.cpu >= job.cpu


def test_workers_have_their_own_folder_and_spiceinit(tmp_path):
    spice.Runner(tmp_path / "run", 3)
    folders = sorted(path.name for path in (tmp_path / "run").iterdir())
    assert folders == ["w00", "w01", "w02"]
    for folder in folders:
        assert (tmp_path / "run" / folder / ".spiceinit").read_text() == spice.spiceinit().read_text()


def test_many_jobs_on_few_workers(runner):
    jobs = [spice.Job(f"divider{index}", DIVIDER, ["divider.txt"], tag=index) for index in range(5)]
    for job in runner.run(jobs):
        assert job.results["divider.txt"]["v(a)"][0] == pytest.approx(1.2), job.tag


def test_kit_models_load_whatever_pdk_the_shell_names(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "sky130A")
    prepared = kit.prepare("tt", ["sg13g2_inv_1"], tmp_path / "kit")
    deck = "\n".join([
        "* halo-rail inverter operating point",
        spice.models("tt", prepared["cells"]["sg13g2_inv_1"]["netlist"]),
        "VDD vdd 0 1.2", "VSS vss 0 0", "VA a 0 0",
        "X0 y a vdd vss sg13g2_inv_1",
        ".control", "set wr_singlescale", "set wr_vecnames", "op", "wrdata inverter.txt v(y) i(VDD)", "quit", ".endc",
        ".end", ""])
    (job,) = spice.Runner(tmp_path / "run", 1).run([spice.Job("inverter", deck, ["inverter.txt"])])
    data = job.results["inverter.txt"]
    assert data["v(y)"][0] == pytest.approx(1.2, abs=1e-3)
    assert np.isfinite(data["i(vdd)"][0]) and abs(data["i(vdd)"][0]) < 1e-6


def test_environment_overrides_the_shell(monkeypatch):
    monkeypatch.setenv("PDK", "sky130A")
    monkeypatch.setenv("OMP_NUM_THREADS", "8")
    environment = spice.environment()
    assert environment["PDK"] == "ihp-sg13g2"
    assert environment["OMP_NUM_THREADS"] == "1"


def test_models_of_an_unknown_corner():
    with pytest.raises(kit.KitError, match="nokit"):
        spice.models("nokit", "cell.spice")


# FAILED RUNS

def test_unknown_subcircuit_names_the_log(runner, tmp_path):
    with pytest.raises(SpiceError) as failure:
        runner.run([spice.Job("unknown", UNKNOWN_SUBCIRCUIT, [])])
    message = str(failure.value)
    assert "nokit_inv" in message
    log = Path(message.split("see ")[-1])
    assert log.name == "unknown.out" and tmp_path / "run" in log.parents
    assert "unknown subckt" in log.read_text()


def test_bad_include_names_the_log(runner):
    with pytest.raises(SpiceError, match=r"include.*see .*include\.out"):
        runner.run([spice.Job("include", BAD_INCLUDE, [])])


def test_error_in_the_log_fails_a_run_that_exits_cleanly(runner):
    with pytest.raises(SpiceError, match=r"no such vector.*vector\.out"):
        runner.run([spice.Job("vector", UNKNOWN_VECTOR, ["vector.txt"])])


def test_run_that_leaves_no_wrdata_names_the_file_and_the_log(runner):
    with pytest.raises(SpiceError, match=r"missing\.txt.*missing\.out"):
        runner.run([spice.Job("missing", DIVIDER, ["missing.txt"])])


def test_stale_wrdata_is_not_read_again(runner, tmp_path):
    runner.run([spice.Job("divider", DIVIDER, ["divider.txt"])])
    stale = "* halo-rail no output\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nquit\n.endc\n.end\n"
    for folder in (tmp_path / "run").iterdir():
        (folder / "divider.txt").write_text("v(a) v(b)\n1 2\n")
    with pytest.raises(SpiceError, match="divider.txt"):
        runner.run([spice.Job("stale", stale, ["divider.txt"])])


def test_runner_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="ngspice"):
        spice.Runner(tmp_path / "run", 1)


def test_runner_without_the_kit_spiceinit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "empty"))
    with pytest.raises(SpiceError, match="spiceinit"):
        spice.Runner(tmp_path / "run", 1)


# WRDATA FILES

def test_read_wrdata_by_name(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a) i(VDD)\n 0 0.0 -1e-9\n 1e-12 0.6 -2e-9\n")
    data = spice.read_wrdata(path)
    assert sorted(data) == ["i(vdd)", "time", "v(a)"]
    assert data["i(vdd)"] == pytest.approx([-1e-9, -2e-9])


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(SpiceError, match="wave.txt"):
        spice.read_wrdata(tmp_path / "wave.txt")


@pytest.mark.parametrize("text, match", [("", "no data"), ("time v(a)\n", "no data"),
                                         ("time v(a)\n0 0.0\n1e-12 0.6V?\n", "not a number"),
                                         ("time v(a)\n0 0.0\n1e-12\n", "line 3 holds 1 values under 2 names")])
def test_read_wrdata_empty_or_garbled(tmp_path, text, match):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(SpiceError, match=match):
        spice.read_wrdata(path)


def test_read_wrdata_more_columns_than_names(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(a)\n0 0.0 1.0\n1e-12 0.6 1.0\n")
    with pytest.raises(SpiceError, match="names"):
        spice.read_wrdata(path)


# TEMPLATES

def test_edge_template_needs_every_value():
    with pytest.raises(jinja2.UndefinedError):
        spice.render("edge.sp.j2", title="incomplete")


def test_edge_template_splits_the_load():
    context = {"vdd": 1.2, "temp": 25, "header": {"slew_lower_threshold_pct_rise": 20.0, "slew_upper_threshold_pct_rise": 80.0,
                                                   "slew_derate_from_library": 1.0},
               "models": lambda cell: "* models",
               "cells": {"sg13g2_inv_1": {"inputs": ["A"], "outputs": ["Y"], "ports": ["Y", "A", "VDD", "VSS"], "alpha": 0.6}},
               "described": {"sg13g2_inv_1": {"inputs": ["A"], "outputs": ["Y"], "drive": {"0": {"Y": "strong"}, "1": {"Y": "strong"}}}}}
    state = {"pin": "A", "side": {}, "sense": "negative"}
    point = characterise.make_point(context, "sg13g2_inv_1", state, True, 0.1, 0.01, 20e-12, "split.txt")
    deck = characterise.edge_deck(context, "sg13g2_inv_1", [point], "split")
    assert deck.startswith("* halo-rail split\n")
    assert "alter CPY = 6.000000e-15" in deck and "alter CNY = 4.000000e-15" in deck
    assert f"alter @VA[pwl] = [ 0.000000e+00 0 2.000000e-11 0 {20e-12 + 0.1e-9 / 0.6:.6e} 1.2 ]" in deck
    assert "set num_threads=1" in deck
