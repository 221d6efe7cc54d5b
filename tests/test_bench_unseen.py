import pytest

from halo_rail import arcs, bench_energy, characterise, kit, liberty
from halo_rail.bench_energy import BenchError

FJ = 1e-15


# RATIO AND WORST

def test_ratio_uses_five_percent_above_forty_femtojoule():
    assert bench_energy.ratio(105 * FJ, 100 * FJ) == pytest.approx(1.0)
    assert bench_energy.ratio(105.1 * FJ, 100 * FJ) > 1
    assert bench_energy.ratio(94.9 * FJ, 100 * FJ) > 1


def test_ratio_uses_two_femtojoule_below_forty():
    assert bench_energy.ratio(3 * FJ, 1 * FJ) == pytest.approx(1.0)
    assert bench_energy.ratio(3.01 * FJ, 1 * FJ) > 1
    assert bench_energy.ratio(-1.01 * FJ, 1 * FJ) > 1


@pytest.mark.parametrize("order", [[0.4, 1.2], [1.2, 0.4]])
def test_worst_takes_the_largest_ratio_in_either_order(order):
    rows = [{"edge": str(value), "ratio": value} for value in order]
    assert bench_energy.worst(rows)["ratio"] == 1.2


def test_worst_of_nothing_fails():
    with pytest.raises(BenchError, match="no point"):
        bench_energy.worst([])


# LIBERTY AS READ

def small_library(when="B"):
    slews, loads = [0.005, 0.1, 2.0, 2.5074], [0.0, 0.005, 0.015, 0.6]
    energy = [[(i + 1) * 0.001 + j * 0.01 for j in range(4)] for i in range(4)]
    lines = ["library (probe) {", "  cell (sg13g2_nand2_1) {", "    pin (A) {", "      direction : input;",
             "      internal_power () {", f'        when : "!{when}";', "        rise_power (hidden) {",
             f'          index_1 ("{", ".join(map(str, slews))}");', '          values ("0.001, 0.002, 0.003, 0.004");',
             "        }", "      }", "    }", "    pin (Y) {", "      direction : output;",
             "      internal_power () {", '        related_pin : "A";', f'        when : "{when}";',
             "        fall_power (energy) {", f'          index_1 ("{", ".join(map(str, slews))}");',
             f'          index_2 ("{", ".join(map(str, loads))}");',
             "          values (" + ", ".join('"' + ", ".join(map(str, row)) + '"' for row in energy) + ");",
             "        }", "      }", "    }", "  }", "}"]
    return "\n".join(lines) + "\n", slews, loads, energy


def test_read_tables_keys_by_pin_and_when():
    text, slews, loads, energy = small_library()
    tables, hidden, _ = bench_energy.read_tables(text, "sg13g2_nand2_1")
    index_1, index_2, values = tables[("A", "B")]["fall_power"]
    assert index_1 == slews and index_2 == loads and values == energy
    index_1, index_2, values = hidden[("A", "!B")]["rise_power"]
    assert index_2 is None and values == [0.001, 0.002, 0.003, 0.004]


def test_missing_state_names_the_pin_and_when():
    text, *_ = small_library()
    tables, _, _ = bench_energy.read_tables(text, "sg13g2_nand2_1")
    with pytest.raises(BenchError, match="when !B"):
        bench_energy.lookup(tables, ("A", "!B"), "fall_power", "sg13g2_nand2_1 A")
    with pytest.raises(BenchError, match="rise_power"):
        bench_energy.lookup(tables, ("A", "B"), "rise_power", "sg13g2_nand2_1 A")


def test_missing_cell_fails():
    text, *_ = small_library()
    with pytest.raises(BenchError, match="0 cells named sg13g2_inv_1"):
        bench_energy.read_tables(text, "sg13g2_inv_1")


def test_garbled_liberty_fails():
    text, *_ = small_library()
    with pytest.raises(BenchError, match="can't parse"):
        bench_energy.read_tables(text.replace("  cell (sg13g2_nand2_1) {", "  cell (sg13g2_nand2_1) {{"), "sg13g2_nand2_1")


def test_table_without_values_fails():
    text, *_ = small_library()
    broken = text.replace('          values ("0.001, 0.002, 0.003, 0.004");\n', "")
    with pytest.raises(BenchError, match="no index_1 or values"):
        bench_energy.read_tables(broken, "sg13g2_nand2_1")


def test_written_library_reads_back_as_written(tmp_path):
    """Energy tables of a file from the Liberty writer come back under the keys that the bench looks up."""
    prepared = kit.prepare("tt", ["sg13g2_inv_1"], tmp_path / "kit")
    netlist = kit.parse_subckt((tmp_path / "kit" / "netlists" / "sg13g2_inv_1.spice").read_text(), "sg13g2_inv_1")
    described = arcs.describe(netlist)
    slews, loads = [0.005, 0.1, 2.0, 2.5074], [0.0, 0.005, 0.6, 1.2]
    record = {"vdd": 1.2, "slews": slews, "loads": loads, "leakage": {"0": 3e-11, "1": 2e-11}, "edges": {}}
    for kind, state, rising in characterise.edges(described):
        grid_values = [[(i + 1) * 1e-9 + j * 1e-10 for j in range(4)] for i in range(4)]
        record["edges"][characterise.edge_key(state, rising)] = {
            "delay": grid_values, "transition": [[value * (3 if j == 3 else 1) for j, value in enumerate(row)] for row in grid_values],
            "energy": [[(1 if rising else 2) * (i + j + 1) * 1e-15 for j in range(4)] for i in range(4)],
            "input_charge": [[1e-15] * 4 for _ in range(4)]}
    text = liberty.write_cell("tt", "sg13g2_inv_1", prepared, described, record)
    tables, _, transitions = bench_energy.read_tables(text, "sg13g2_inv_1")
    _, _, fall = tables[("A", "")]["fall_power"]
    _, _, rise = tables[("A", "")]["rise_power"]
    assert fall[1][2] == pytest.approx(1e-3 * 4)       # input rising makes the output fall
    assert rise[1][2] == pytest.approx(2e-3 * 4)
    assert ("A", "") in transitions
