import numpy as np
import pytest

from halo_rail import bench_package
from halo_rail.bench_package import BenchError

VDD = 1.2
HAND = 0.04     # V, 2 nH times 2 mA in 100 ps


def triangle_run(scale=(1.0, 1.0), droop_scale=(1.0, 1.0)):
    """The ideal answer sampled every picosecond: L*dI/dt on each ramp, zero elsewhere."""
    time = np.arange(0.0, 400.5e-12, 1e-12)
    rising = (time > 100e-12) & (time < 200e-12)
    falling = (time > 200e-12) & (time < 300e-12)
    bounce = HAND * (scale[0] * rising - scale[1] * falling)
    droop = HAND * (droop_scale[0] * rising - droop_scale[1] * falling)
    return {"time": time, "v(vss_i)": bounce, "v(vdd_i)": VDD - droop}


def test_exact_plateaus_give_no_error():
    rows, ratio = bench_package.judge(triangle_run(), VDD)
    assert ratio == pytest.approx(0.0, abs=1e-9)
    assert [(row["ramp"], row["figure"]) for row in rows] == [
        ("rising", "ground bounce"), ("rising", "supply droop"), ("falling", "ground bounce"), ("falling", "supply droop")]
    assert [row["hand"] for row in rows] == pytest.approx([HAND, HAND, -HAND, -HAND])


@pytest.mark.parametrize("scale, expected", [((1.0101, 1.0), 1.01), ((1.0, 0.9899), 1.01), ((1.0099, 1.0), 0.99)])
def test_error_just_past_and_just_inside_one_percent(scale, expected):
    _, ratio = bench_package.judge(triangle_run(scale), VDD)
    assert ratio == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("first, second", [((1.02, 1.0), (1.0, 1.0)), ((1.0, 1.0), (1.0, 1.02))])
def test_worst_is_taken_from_either_figure(first, second):
    _, ratio = bench_package.judge(triangle_run(first, second), VDD)
    assert ratio == pytest.approx(2.0, rel=1e-6)


def test_reversed_current_is_named_and_fails(capsys):
    rows, ratio = bench_package.judge(triangle_run((-1.0, -1.0), (-1.0, -1.0)), VDD)
    assert ratio == pytest.approx(200.0)
    assert all(row["reversed"] for row in rows)
    bench_package.report(rows)
    assert "miss: ground bounce on the rising ramp has the opposite sign of L*dI/dt" in capsys.readouterr().out


def test_run_without_its_rail_columns_fails():
    data = triangle_run()
    del data["v(vss_i)"]
    with pytest.raises(BenchError, match="the run left no v\\(vss_i\\)"):
        bench_package.judge(data, VDD)


def test_run_with_too_few_samples_on_a_ramp_fails():
    data = {key: value[::40] for key, value in triangle_run().items()}
    with pytest.raises(BenchError, match="samples on the inner part of the rising ramp"):
        bench_package.judge(data, VDD)


# NGSPICE

def test_bench_against_the_hand_value(tmp_path, capsys):
    assert bench_package.main(["--out", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "package network as written: 2 nH to vdd_i, 2 nH to vss_i" in printed
    assert "rising ramp, ground bounce: +40.000 mV mean" in printed
    assert "falling ramp, supply droop: -40.000 mV mean" in printed
    ratio = float(printed.split("network_ratio = ")[1])
    assert ratio < 0.01


def test_bench_with_the_current_reversed_in_the_deck(tmp_path, monkeypatch, capsys):
    written = bench_package.deck
    monkeypatch.setattr(bench_package, "deck", lambda vdd: written(vdd).replace("ITRI vdd_i vss_i", "ITRI vss_i vdd_i"))
    assert bench_package.main(["--out", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "has the opposite sign of L*dI/dt" in printed
    assert float(printed.split("network_ratio = ")[1]) == pytest.approx(200.0, rel=1e-3)


def test_bench_with_the_inductor_line_missing_fails(tmp_path, monkeypatch, capsys):
    written = bench_package.deck
    monkeypatch.setattr(bench_package, "deck",
                        lambda vdd: "\n".join(line for line in written(vdd).splitlines() if not line.startswith("LVSS")))
    assert bench_package.main(["--out", str(tmp_path)]) == 1
    assert "holds 0 inductors between vss_i and vss_p" in capsys.readouterr().err


def test_bench_with_an_unparsed_output_line_fails(tmp_path, garbled_output, capsys):
    garbled_output("4.1e-10 1.2 0.0\n")
    assert bench_package.main(["--out", str(tmp_path)]) == 1
    assert "values under 5 names" in capsys.readouterr().err


def test_bench_of_a_microhenry_network_misses_by_a_thousandfold(tmp_path, monkeypatch, capsys):
    written = bench_package.deck
    monkeypatch.setattr(bench_package, "deck", lambda vdd: written(vdd, inductance=2000.0))
    assert bench_package.main(["--out", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "2000 nH to vdd_i" in printed
    # 40 V against 40 mV is an error of 999 times the hand value, 99,900 times its 1 %
    assert float(printed.split("network_ratio = ")[1]) == pytest.approx(99900, rel=1e-3)
