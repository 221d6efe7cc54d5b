import pytest

from halo_rail import arcs, characterise, kit, liberty, table
from halo_rail.table import TableError

# Every corner differs, so a wrong interval or swapped axes give another value
SLEWS = [0.01, 0.1, 1.0]
LOADS = [0.0, 0.01, 0.05, 0.2]
VALUES = [[1.0, 2.0, 4.0, 9.0],
          [3.0, 5.0, 8.0, 17.0],
          [7.0, 11.0, 19.0, 41.0]]


def between(low, high, share):
    return low + share * (high - low)


# LINEAR

def test_linear_between_points():
    axis, values = [0.0, 0.5, 2.0], [1.0, 4.0, -2.0]
    assert table.linear(axis, values, 0.2) == pytest.approx(1.0 + 0.4 * 3.0)


def test_linear_in_the_last_interval():
    axis, values = [0.0, 0.5, 2.0], [1.0, 4.0, -2.0]
    assert table.linear(axis, values, 1.7) == pytest.approx(4.0 + (1.2 / 1.5) * -6.0)


def test_linear_on_grid_points():
    axis, values = [0.0, 0.5, 2.0], [1.0, 4.0, -2.0]
    assert [table.linear(axis, values, x) for x in axis] == pytest.approx(values)


def test_linear_extrapolates_beyond_the_last_point():
    axis, values = [0.0, 0.5, 2.0], [1.0, 4.0, -2.0]
    assert table.linear(axis, values, 3.0) == pytest.approx(-2.0 + 1.0 * (-6.0 / 1.5))


def test_linear_extrapolates_below_the_first_point():
    axis, values = [0.0, 0.5, 2.0], [1.0, 4.0, -2.0]
    assert table.linear(axis, values, -0.25) == pytest.approx(1.0 - 0.25 * 6.0)


def test_linear_values_longer_than_index():
    with pytest.raises(TableError):
        table.linear([0.0, 1.0], [1.0, 2.0, 3.0], 0.5)


def test_linear_index_not_increasing():
    with pytest.raises(TableError):
        table.linear([0.0, 1.0, 1.0], [1.0, 2.0, 3.0], 0.5)


def test_linear_single_point_index():
    with pytest.raises(TableError):
        table.linear([1.0], [2.0], 1.0)


# BILINEAR

def test_bilinear_on_every_grid_point():
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            assert table.bilinear(SLEWS, LOADS, VALUES, slew, load) == pytest.approx(VALUES[i][j])


def test_bilinear_off_grid_in_both_axes():
    slew, load = 0.04, 0.03
    u, v = (slew - 0.01) / (0.1 - 0.01), (load - 0.01) / (0.05 - 0.01)
    low_slew = between(2.0, 4.0, v)
    high_slew = between(5.0, 8.0, v)
    assert table.bilinear(SLEWS, LOADS, VALUES, slew, load) == pytest.approx(between(low_slew, high_slew, u))


def test_bilinear_in_the_last_interval_of_both_axes():
    slew, load = 0.7, 0.15
    u, v = (0.7 - 0.1) / 0.9, (0.15 - 0.05) / 0.15
    expected = (1 - u) * (1 - v) * 8.0 + u * (1 - v) * 19.0 + (1 - u) * v * 17.0 + u * v * 41.0
    assert table.bilinear(SLEWS, LOADS, VALUES, slew, load) == pytest.approx(expected)


def test_bilinear_axes_are_not_swapped():
    square = [[1.0, 2.0], [10.0, 30.0]]
    assert table.bilinear([0.0, 1.0], [0.0, 1.0], square, 1.0, 0.0) == pytest.approx(10.0)
    assert table.bilinear([0.0, 1.0], [0.0, 1.0], square, 0.0, 1.0) == pytest.approx(2.0)


def test_bilinear_extrapolates_beyond_the_last_point_in_both_axes():
    slew, load = 1.5, 0.3
    u, v = (1.5 - 0.1) / 0.9, (0.3 - 0.05) / 0.15
    low_slew = 8.0 + v * (17.0 - 8.0)
    high_slew = 19.0 + v * (41.0 - 19.0)
    assert table.bilinear(SLEWS, LOADS, VALUES, slew, load) == pytest.approx(low_slew + u * (high_slew - low_slew))


def test_bilinear_extrapolates_below_the_first_point():
    slew, load = 0.005, 0.005
    u, v = (0.005 - 0.01) / 0.09, 0.005 / 0.01
    low_slew = 1.0 + v * (2.0 - 1.0)
    high_slew = 3.0 + v * (5.0 - 3.0)
    assert table.bilinear(SLEWS, LOADS, VALUES, slew, load) == pytest.approx(low_slew + u * (high_slew - low_slew))


def test_bilinear_reproduces_a_bilinear_surface_everywhere():
    def surface(x, y):
        return 0.3 + 2.0 * x - 5.0 * y + 7.0 * x * y

    grid = [[surface(x, y) for y in LOADS] for x in SLEWS]
    for x, y in [(0.02, 0.004), (0.5, 0.12), (2.2, 0.31), (0.003, 0.4)]:
        assert table.bilinear(SLEWS, LOADS, grid, x, y) == pytest.approx(surface(x, y))


def test_bilinear_row_too_short():
    rows = [row[:-1] for row in VALUES]
    with pytest.raises(TableError):
        table.bilinear(SLEWS, LOADS, rows, 0.1, 0.01)


def test_bilinear_missing_row():
    with pytest.raises(TableError):
        table.bilinear(SLEWS, LOADS, VALUES[:-1], 0.1, 0.01)


def test_bilinear_index_decreasing():
    with pytest.raises(TableError):
        table.bilinear(list(reversed(SLEWS)), LOADS, VALUES, 0.1, 0.01)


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
    tables, hidden, _ = table.read_tables(text, "sg13g2_nand2_1")
    index_1, index_2, values = tables[("A", "B")]["fall_power"]
    assert index_1 == slews and index_2 == loads and values == energy
    index_1, index_2, values = hidden[("A", "!B")]["rise_power"]
    assert index_2 is None and values == [0.001, 0.002, 0.003, 0.004]


def test_missing_state_names_the_pin_and_when():
    text, *_ = small_library()
    tables, _, _ = table.read_tables(text, "sg13g2_nand2_1")
    with pytest.raises(TableError, match="when !B"):
        table.lookup(tables, ("A", "!B"), "fall_power", "sg13g2_nand2_1 A")
    with pytest.raises(TableError, match="rise_power"):
        table.lookup(tables, ("A", "B"), "rise_power", "sg13g2_nand2_1 A")


def test_missing_cell_fails():
    text, *_ = small_library()
    with pytest.raises(TableError, match="0 cells named sg13g2_inv_1"):
        table.read_tables(text, "sg13g2_inv_1")


def test_garbled_liberty_fails():
    text, *_ = small_library()
    with pytest.raises(TableError, match="can't parse"):
        table.read_tables(text.replace("  cell (sg13g2_nand2_1) {", "  cell (sg13g2_nand2_1) {{"), "sg13g2_nand2_1")


def test_table_without_values_fails():
    text, *_ = small_library()
    broken = text.replace('          values ("0.001, 0.002, 0.003, 0.004");\n', "")
    with pytest.raises(TableError, match="no index_1 or values"):
        table.read_tables(broken, "sg13g2_nand2_1")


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
    tables, _, transitions = table.read_tables(text, "sg13g2_inv_1")
    _, _, fall = tables[("A", "")]["fall_power"]
    _, _, rise = tables[("A", "")]["rise_power"]
    assert fall[1][2] == pytest.approx(1e-3 * 4)       # input rising makes the output fall
    assert rise[1][2] == pytest.approx(2e-3 * 4)
    assert ("A", "") in transitions
