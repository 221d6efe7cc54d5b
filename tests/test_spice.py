import shutil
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


# CACHE

CACHED = """* halo-rail cached divider
.include {include}
V1 a 0 1.2
R1 a b {upper}
.control
set wr_singlescale
set wr_vecnames
op
wrdata cached.txt v(a) v(b)
quit
.endc
.end
"""


def cached_deck(include, upper="1k"):
    return CACHED.format(include=include, upper=upper)


@pytest.fixture
def parts(tmp_path):
    """Lower leg of the divider in two files, the second included by the first."""
    folder = tmp_path / "parts"
    folder.mkdir()
    (folder / "lower.inc").write_text("R2 b 0 3k\n.include nested.inc\n")
    (folder / "nested.inc").write_text("R3 b 0 6k\n")
    return folder


@pytest.fixture
def cached(tmp_path):
    return spice.Runner(tmp_path / "run", 2, cache=tmp_path / "cache")


def run_cached(runner, deck):
    (job,) = runner.run([spice.Job("cached", deck, ["cached.txt"])])
    return job


def test_same_deck_comes_from_the_cache(cached, parts):
    first = run_cached(cached, cached_deck(parts / "lower.inc"))
    second = run_cached(cached, cached_deck(parts / "lower.inc"))
    assert first.results["cached.txt"]["v(b)"][0] == pytest.approx(1.2 * 2 / 3)
    assert not first.cached and first.cpu > 0
    assert second.cached and second.cpu == 0
    for name in ("v(a)", "v(b)"):
        assert np.array_equal(second.results["cached.txt"][name], first.results["cached.txt"][name])
    assert (cached.hits, cached.runs) == (1, 1)


def test_copy_of_the_includes_elsewhere_hits(cached, parts, tmp_path):
    run_cached(cached, cached_deck(parts / "lower.inc"))
    shutil.copytree(parts, tmp_path / "copy" / "parts")
    job = run_cached(cached, cached_deck(tmp_path / "copy" / "parts" / "lower.inc"))
    assert job.cached and (cached.hits, cached.runs) == (1, 1)


def test_another_ngspice_misses(parts, tmp_path, monkeypatch):
    run_cached(spice.Runner(tmp_path / "run", 1, cache=tmp_path / "cache"), cached_deck(parts / "lower.inc"))
    monkeypatch.setattr(spice, "ngspice_version", lambda: "ngspice-0 : nokit build")
    other = spice.Runner(tmp_path / "run", 1, cache=tmp_path / "cache")
    assert not run_cached(other, cached_deck(parts / "lower.inc")).cached


# Each change also changes the file's size, because a rewrite within one clock tick keeps its mtime.
@pytest.mark.parametrize("name, text, lower", [("lower.inc", "R2 b 0 2.0k\n.include nested.inc\n", 1.2 * 1.5 / 2.5),
                                               ("nested.inc", "R3 b 0 1.5k\n", 1.2 * 1 / 2)])
def test_changed_include_misses(cached, parts, name, text, lower):
    run_cached(cached, cached_deck(parts / "lower.inc"))
    (parts / name).write_text(text)
    job = run_cached(cached, cached_deck(parts / "lower.inc"))
    assert not job.cached and (cached.hits, cached.runs) == (0, 2)
    assert job.results["cached.txt"]["v(b)"][0] == pytest.approx(lower)


def test_changed_deck_line_misses(cached, parts):
    run_cached(cached, cached_deck(parts / "lower.inc"))
    job = run_cached(cached, cached_deck(parts / "lower.inc", upper="2k"))
    assert not job.cached and (cached.hits, cached.runs) == (0, 2)
    assert job.results["cached.txt"]["v(b)"][0] == pytest.approx(1.2 * 2 / 4)


@pytest.mark.parametrize("name", ["lower.inc", "nested.inc"])
def test_missing_include_fails_before_the_run(cached, parts, name):
    (parts / name).unlink()
    with pytest.raises(SpiceError, match=name):
        run_cached(cached, cached_deck(parts / "lower.inc"))
    assert (cached.hits, cached.runs) == (0, 0)


def test_kit_corner_library_is_found_on_the_sourcepath(tmp_path):
    path = spice.resolve("cornerMOSlv.lib", tmp_path, "a probe")
    assert path.parent.name == "models"
    assert len(spice.file_digest(path)) == 64


def test_include_of_itself_fails(tmp_path):
    (tmp_path / "loop.inc").write_text("R1 a 0 1k\n.include loop.inc\n")
    with pytest.raises(SpiceError, match="includes itself"):
        spice.file_digest(tmp_path / "loop.inc")


@pytest.mark.parametrize("text", [b"not an npz file", b"PK\x03\x04 cut short"])
def test_garbled_cache_file_fails(cached, parts, tmp_path, text):
    run_cached(cached, cached_deck(parts / "lower.inc"))
    (stored,) = (tmp_path / "cache").glob("*.npz")
    stored.write_bytes(text)
    with pytest.raises(SpiceError, match=rf"cache file .*{stored.name} can't be read"):
        run_cached(cached, cached_deck(parts / "lower.inc"))


def test_cache_file_of_other_outputs_fails(cached, parts, tmp_path):
    job = run_cached(cached, cached_deck(parts / "lower.inc"))
    (stored,) = (tmp_path / "cache").glob("*.npz")
    job.files = ["other.txt"]
    job.results = {"other.txt": job.results["cached.txt"]}
    spice.store_results(stored, job)
    with pytest.raises(SpiceError, match="other.txt"):
        run_cached(cached, cached_deck(parts / "lower.inc"))


def test_cache_without_an_osdi_file_of_the_spiceinit_fails(tmp_path, monkeypatch):
    folder = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("osdi '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/psp103.osdi'\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    with pytest.raises(SpiceError, match="psp103.osdi, which is missing"):
        spice.Runner(tmp_path / "run", 1, cache=tmp_path / "cache")


def test_runner_without_a_cache_runs_every_deck(runner, parts):
    first = run_cached(runner, cached_deck(parts / "lower.inc"))
    second = run_cached(runner, cached_deck(parts / "lower.inc"))
    assert not second.cached and second.cpu > 0 and first.cpu > 0
    assert (runner.hits, runner.runs) == (0, 2)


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


# TRANSIENT ITERATIONS

def transient_deck(closing="rusage traniter", stop="20n"):
    return f"""* halo-rail transient count
V1 a 0 PULSE(0 1.2 1n 1n 1n 5n 10n)
R1 a b 1k
C1 b 0 1p
.control
set wr_singlescale
set wr_vecnames
tran 10p {stop}
wrdata transient.txt v(b)
{closing}
quit
.endc
.end
"""


def test_transient_count_is_what_ngspice_printed(runner):
    (job,) = runner.run([spice.Job("counted", transient_deck(), ["transient.txt"], account="rc")])
    log = next((runner.root).glob("w*/counted.out")).read_text()
    printed = [line for line in log.splitlines() if line.strip().startswith("Transient iterations")]
    assert printed and job.iterations == int(printed[-1].split("=")[1]) > 0
    assert runner.iterations == {"rc": job.iterations} and runner.total_iterations == job.iterations


def test_transient_count_sums_over_the_runs_of_one_process(runner):
    (single,) = runner.run([spice.Job("single", transient_deck(), ["transient.txt"])])
    twice = transient_deck(closing="tran 10p 20n\nrusage traniter")
    (double,) = runner.run([spice.Job("double", twice, ["transient.txt"])])
    assert double.iterations == 2 * single.iterations


def test_transient_counts_are_booked_per_account(runner):
    jobs = [spice.Job(f"run{index}", transient_deck(stop=stop), ["transient.txt"], account=account)
            for index, (stop, account) in enumerate([("20n", "a"), ("40n", "b"), ("20n", "a")])]
    runner.run(jobs)
    assert runner.iterations == {"a": jobs[0].iterations + jobs[2].iterations, "b": jobs[1].iterations}
    assert jobs[1].iterations > jobs[0].iterations == jobs[2].iterations


def test_operating_point_counts_no_iterations(runner):
    (job,) = runner.run([spice.Job("divider", DIVIDER, ["divider.txt"])])
    assert job.iterations == 0 and runner.total_iterations == 0


def test_transient_without_a_count_fails(runner):
    with pytest.raises(SpiceError, match=r"no transient iteration count; see .*silent\.out"):
        runner.run([spice.Job("silent", transient_deck(closing=""), ["transient.txt"])])


def test_garbled_transient_count_fails(runner):
    with pytest.raises(SpiceError, match="'12x' is not a whole number"):
        runner.run([spice.Job("garbled", transient_deck(closing="echo Transient iterations = 12x"), ["transient.txt"])])


def test_cached_result_counts_what_its_run_counted(cached):
    first, = cached.run([spice.Job("cached", transient_deck(), ["transient.txt"], account="rc")])
    second, = cached.run([spice.Job("cached", transient_deck(), ["transient.txt"], account="rc")])
    assert second.cached and not first.cached
    assert second.iterations == first.iterations > 0
    assert cached.iterations == {"rc": 2 * first.iterations}


def test_cache_file_without_a_count_fails(cached, tmp_path):
    job, = cached.run([spice.Job("cached", transient_deck(), ["transient.txt"])])
    (stored,) = (tmp_path / "cache").glob("*.npz")
    with np.load(stored) as kept:
        arrays = {name: kept[name] for name in kept.files if name != "iterations"}
    with open(stored, "wb") as handle:
        np.savez(handle, **arrays)
    with pytest.raises(SpiceError, match="can't be read"):
        cached.run([spice.Job("cached", transient_deck(), ["transient.txt"])])
