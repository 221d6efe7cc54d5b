import math

import pytest

from halo_rail import arcs, characterise, compress, kit, waveform

BUF = "sg13g2_buf_8"
LOAD = 0.15                      # pF, a grid load
SLEWS = [0.1, 0.2]               # ns, the grid slews around the case
MIDDLE = math.sqrt(0.1 * 0.2)    # ns
SLOPE_BOUND = 0.05


# SG13G2_BUF_8 FALLING AT 150 FF BETWEEN THE 0.1 AND 0.2 NS SLEWS
# Aligned at the input crossing, the falling dI/dt of this case interpolated 17.5 % low (DR-11).

@pytest.fixture(scope="module")
def buffer(tmp_path_factory):
    root = tmp_path_factory.mktemp("buf")
    kit.prepare("tt", [BUF], root / "kit")
    assert arcs.main(["--kit", str(root / "kit"), "--corner", "tt", "--cells", BUF, "--out", str(root / "arcs")]) == 0
    runs = characterise.Characteriser("tt", [BUF], root / "kit", root / "arcs", root / "out", 2)
    leakage, _ = runs.leakage()
    _, probes = runs.probe()
    runs.slews = SLEWS + [MIDDLE]
    results = runs.sweep(leakage, {BUF: [LOAD]}, probes, runs.transfer())
    vdd = runs.context["vdd"]
    cases = {}
    for key, table in results[BUF].items():
        grid_points = [[compress.compress_point(*table["points"][(index, 0)]["wave"], vdd)[0]] for index in range(2)]
        edge = {"slews": SLEWS, "loads": [LOAD], "points": grid_points}
        cases[key] = (waveform.interpolate(edge, MIDDLE, LOAD), table["points"][(2, 0)]["wave"])
    return cases


@pytest.mark.parametrize("side", ["rise", "fall"])
def test_buf_8_falling_current_slopes_between_the_slews(buffer, side, listed):
    (time, current, _), direct = buffer["A.any.fall"]
    model = dict(zip(("rise", "fall"), waveform.slopes(time, current)))
    found = dict(zip(("rise", "fall"), waveform.slopes(*direct[:2])))
    error = model[side] / found[side] - 1
    print(f"{BUF} A falling at {MIDDLE:.4f} ns, {LOAD} pF: {side} slope of Ipower {model[side] * 1e-6:.4g} mA/ns "
          f"interpolated, {found[side] * 1e-6:.4g} mA/ns in ngspice, error {error:+.1%}")
    listed(f"buf8_fall_{side}_slope", abs(error) <= SLOPE_BOUND, f"slope error {error:+.1%} past {SLOPE_BOUND:.0%}")


@pytest.mark.parametrize("key", ["A.any.rise", "A.any.fall"])
def test_buf_8_charge_and_peak_between_the_slews(buffer, key):
    (time, current, _), direct = buffer[key]
    direct_time, direct_current = direct[:2]
    charge, direct_charge = waveform.charge(time, current), waveform.charge(direct_time, direct_current)
    peak, direct_peak = waveform.peak(time, current)[0], waveform.peak(direct_time, direct_current)[0]
    assert abs(charge - direct_charge) <= max(0.05 * abs(direct_charge), 2e-15)
    assert abs(peak - direct_peak) <= max(0.05 * abs(direct_peak), 20e-6)
