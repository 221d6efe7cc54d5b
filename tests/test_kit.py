import json
import tomllib
from pathlib import Path

import pytest

from halo_rail import kit
from halo_rail.kit import KitError

CASES = Path(__file__).parent / "cases"
FIXTURES = Path(__file__).parent / "fixtures"
A21OI = (FIXTURES / "sg13g2_a21oi_2.spice").read_text()
HEADER = (CASES / "header_tt.lib").read_text()


def widths(cell):
    return tomllib.loads((CASES / "alpha_widths.toml").read_text())[cell]


# CORNERS

@pytest.mark.parametrize("name, section, vdd, temp", [("tt", "mos_tt", 1.20, 25), ("ss", "mos_ss", 1.08, 125),
                                                      ("ff", "mos_ff", 1.32, -40)])
def test_corner_table(name, section, vdd, temp):
    corner = kit.corner(name)
    assert (corner.section, corner.vdd, corner.temp) == (section, vdd, temp)


def test_unknown_corner():
    with pytest.raises(KitError, match="nokit"):
        kit.corner("nokit")


# SPICE NUMBERS

@pytest.mark.parametrize("text, value", [("1.48u", 1.48e-6), ("130.00n", 130e-9), ("740.00n", 740e-9),
                                         ("2meg", 2e6), ("1e-6", 1e-6), ("3", 3.0), (".5p", 0.5e-12), ("10fF", 10e-15)])
def test_spice_number(text, value):
    assert kit.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u1", "1.48.2u", "w=1u"])
def test_spice_number_garbled(text):
    with pytest.raises(KitError):
        kit.spice_number(text)


# NETLIST

def test_parse_a21oi_2_ports_and_devices():
    cell = kit.parse_subckt(A21OI, "sg13g2_a21oi_2")
    assert cell.ports == ["Y", "A1", "A2", "B1", "VDD", "VSS"]
    assert cell.inputs == ["A1", "A2", "B1"] and cell.outputs == ["Y"]
    assert sorted(device.name for device in cell.devices) == ["XN0", "XN1", "XN2", "XP0", "XP1", "XP2"]
    assert {device.kind for device in cell.devices if device.name.startswith("XP")} == {"pmos"}
    assert cell.text.startswith(".subckt sg13g2_a21oi_2") and cell.text.rstrip().endswith(".ends")


def test_parse_joins_continuation_lines():
    text = A21OI.replace(" ng=2 ad=2.812e-13", "\n+ ng=2 ad=2.812e-13", 1)
    cell = kit.parse_subckt(text, "sg13g2_a21oi_2")
    assert len(cell.devices) == 6
    assert cell.devices[0].w == pytest.approx(1.48e-6)


@pytest.mark.parametrize("old, new, match", [
    ("XN2 net2 A2 VSS VSS sg13_lv_nmos w=1.48u", "XN2 net2 A2 VSS VSS sg13_lv_nmos w1.48u", "XN2"),
    ("XN1 Y A1 net2 VSS sg13_lv_nmos", "XN1 Y A1 net2", "XN1"),
    ("XP1 net1 A2 VDD VDD sg13_lv_pmos w=2.24u ", "XP1 net1 A2 VDD VDD sg13_lv_pmos ", "no w"),
    ("XP1 net1 A2 VDD VDD sg13_lv_pmos w=2.24u", "XP1 net1 A2 VDD VDD sg13_lv_pmos w=wide", "wide"),
    ("XN0 Y B1 VSS VSS sg13_lv_nmos", "XN0 Y B1 VSS VSS rppd", "neither"),
    ("pd=2.24e-06 ps=4.32e-06 m=1", "pd=2.24e-06 ps=4.32e-06 m=0", "m=0"),
], ids=["garbled parameter", "truncated line", "missing width", "unreadable width", "neither nmos nor pmos",
        "zero multiplier"])
def test_parse_broken_transistor_line(old, new, match):
    text = A21OI.replace(old, new, 1)
    assert text != A21OI
    with pytest.raises(KitError, match=match):
        kit.parse_subckt(text, "sg13g2_a21oi_2")


def test_parse_missing_ends():
    with pytest.raises(KitError, match="no .ends"):
        kit.parse_subckt(A21OI.replace(".ends", "*"), "sg13g2_a21oi_2")


def test_parse_cell_not_in_netlist():
    with pytest.raises(KitError, match="sg13g2_nand3_1"):
        kit.parse_subckt(A21OI, "sg13g2_nand3_1")


def test_parse_subckt_without_supplies():
    text = A21OI.replace(".subckt sg13g2_a21oi_2 Y A1 A2 B1 VDD VSS", ".subckt sg13g2_a21oi_2 Y A1 A2 B1 VPWR VGND")
    with pytest.raises(KitError, match="VDD and VSS"):
        kit.parse_subckt(text, "sg13g2_a21oi_2")


def test_parse_subckt_without_transistors():
    with pytest.raises(KitError):
        kit.parse_subckt(".subckt empty Y A VDD VSS\n.ends\n", "empty")


def test_fixture_still_matches_the_kit():
    from_kit = kit.read_netlists(["sg13g2_a21oi_2"])["sg13g2_a21oi_2"]
    assert from_kit.text == kit.parse_subckt(A21OI, "sg13g2_a21oi_2").text


# ALPHA

def test_alpha_of_a21oi_2_from_summed_widths():
    sums = widths("sg13g2_a21oi_2")
    pmos, nmos = sum(sums["pmos"]), sum(sums["nmos"])
    assert pmos == pytest.approx(6.72) and nmos == pytest.approx(4.44)
    assert 6.72 / (6.72 + 4.44) == pytest.approx(pmos / (pmos + nmos))
    assert kit.alpha(kit.parse_subckt(A21OI, "sg13g2_a21oi_2")) == pytest.approx(6.72 / (6.72 + 4.44), rel=1e-9)


SUMMED_WIDTHS = [("sg13g2_nand3_1", 3.36, 2.22), ("sg13g2_a21oi_2", 6.72, 4.44), ("sg13g2_xor2_1", 5.36, 3.32),
                 ("sg13g2_mux2_1", 5.96, 4.25), ("sg13g2_nor4_2", 8.96, 5.92), ("sg13g2_buf_8", 12.32, 8.14),
                 ("sg13g2_inv_1", 1.12, 0.74), ("sg13g2_nand2_1", 2.24, 1.48)]      # um


def test_summed_widths_cover_every_cell():
    assert sorted(tomllib.loads((CASES / "alpha_widths.toml").read_text())) == sorted(kit.CELLS)
    assert sorted(row[0] for row in SUMMED_WIDTHS) == sorted(kit.CELLS)


@pytest.mark.parametrize("name, pmos_sum, nmos_sum", SUMMED_WIDTHS)
def test_alpha_from_summed_widths(name, pmos_sum, nmos_sum):
    sums = widths(name)
    pmos, nmos = sum(sums["pmos"]), sum(sums["nmos"])
    assert (pmos, nmos) == (pytest.approx(pmos_sum), pytest.approx(nmos_sum))
    cell = kit.read_netlists([name])[name]
    assert len(sums["pmos"]) + len(sums["nmos"]) == len(cell.devices)
    assert kit.alpha(cell) == pytest.approx(pmos / (pmos + nmos), rel=1e-9)


def test_alpha_counts_the_multiplier():
    text = A21OI.replace("pd=2.24e-06 ps=4.32e-06 m=1", "pd=2.24e-06 ps=4.32e-06 m=2", 1)
    pmos, nmos = 3 * 2.24, 4 * 1.48
    assert kit.alpha(kit.parse_subckt(text, "sg13g2_a21oi_2")) == pytest.approx(pmos / (pmos + nmos))


@pytest.mark.parametrize("cell, low, high", [("sg13g2_mux2_1", 0.575, 0.59), ("sg13g2_xor2_1", 0.61, 0.625)])
def test_alpha_near_0p6_for_study_cells(cell, low, high):
    assert low < kit.alpha(kit.read_netlists([cell])[cell]) < high


def test_alpha_without_pmos():
    text = ".subckt pulldown Y A VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=130.00n m=1\n.ends\n"
    with pytest.raises(KitError, match="PMOS"):
        kit.alpha(kit.parse_subckt(text, "pulldown"))


# LEF

LEF = """MACRO case_inv
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
END case_inv
MACRO case_nosize
  CLASS CORE ;
END case_nosize
"""


def test_lef_area():
    assert kit.lef_area(LEF, "case_inv") == pytest.approx(1.44 * 3.78)


def test_lef_area_without_size():
    with pytest.raises(KitError, match="SIZE"):
        kit.lef_area(LEF, "case_nosize")


def test_lef_area_missing_macro():
    with pytest.raises(KitError, match="case_nand"):
        kit.lef_area(LEF, "case_nand")


# LIBERTY HEADER

def test_unit_scale():
    assert kit.unit_scale("1ns", "s") == pytest.approx(1e-9)
    assert kit.unit_scale("10ps", "s") == pytest.approx(1e-11)
    assert kit.unit_scale("1kohm", "ohm") == pytest.approx(1e3)


def test_unit_scale_wrong_base():
    with pytest.raises(KitError):
        kit.unit_scale("1nW", "s")


def test_read_header_of_the_case():
    header = kit.read_header(HEADER, 1.2, 25)
    assert header["time_unit_si"] == pytest.approx(1e-9)
    assert header["capacitive_load_unit_si"] == pytest.approx(1e-12)
    assert header["leakage_power_unit_si"] == pytest.approx(1e-12)
    assert header["slew_lower_threshold_pct_rise"] == 20.0
    assert header["default_max_transition"] == pytest.approx(2.5074)
    assert header["operating_conditions"] == {"name": "case_tt", "process": 1.0, "temperature": 25.0, "voltage": 1.2}


def test_read_header_ignores_the_cells():
    header = kit.read_header(HEADER.replace("area : 1;", "area : ; garbled {"), 1.2, 25)
    assert header["nom_voltage"] == pytest.approx(1.2)


def test_header_without_nom_voltage():
    with pytest.raises(KitError, match="nom_voltage"):
        kit.read_header(HEADER.replace("  nom_voltage : 1.2;\n", ""), 1.2, 25)


def test_header_without_a_threshold():
    with pytest.raises(KitError, match="slew_upper_threshold_pct_fall"):
        kit.read_header(HEADER.replace("  slew_upper_threshold_pct_fall : 80;\n", ""))


def test_header_with_a_garbled_nom_voltage():
    with pytest.raises(KitError, match="nom_voltage"):
        kit.read_header(HEADER.replace("nom_voltage : 1.2;", "nom_voltage : high;"))


def test_header_of_another_corner():
    with pytest.raises(KitError, match="nom_voltage"):
        kit.read_header(HEADER, 1.08, 25)


def test_header_of_another_temperature():
    with pytest.raises(KitError, match="nom_temperature"):
        kit.read_header(HEADER, 1.2, 125)


def header_of(vdd, temp):
    return HEADER.replace("  nom_temperature : 25;", f"  nom_temperature : {temp:g};").replace(
        "  nom_voltage : 1.2;", f"  nom_voltage : {vdd:g};")


@pytest.mark.parametrize("name", ["tt", "ss", "ff"])
def test_header_of_each_corner_is_read(name):
    this = kit.corner(name)
    header = kit.read_header(header_of(this.vdd, this.temp), this.vdd, this.temp)
    assert (header["nom_voltage"], header["nom_temperature"]) == pytest.approx((this.vdd, this.temp))


@pytest.mark.parametrize("name", ["tt", "ss", "ff"])
def test_header_voltage_off_the_corner_stops_the_step(name):
    this = kit.corner(name)
    with pytest.raises(KitError, match="nom_voltage"):
        kit.read_header(header_of(this.vdd + 0.01, this.temp), this.vdd, this.temp)


@pytest.mark.parametrize("name", ["tt", "ss", "ff"])
def test_header_temperature_off_the_corner_stops_the_step(name):
    this = kit.corner(name)
    with pytest.raises(KitError, match="nom_temperature"):
        kit.read_header(header_of(this.vdd, this.temp + 1), this.vdd, this.temp)


def test_header_with_an_unknown_time_unit():
    with pytest.raises(KitError, match="unit"):
        kit.read_header(HEADER.replace('time_unit : "1ns";', 'time_unit : "1 fortnight";'))


def test_header_with_a_load_unit_in_nanofarads():
    with pytest.raises(KitError, match="capacitive_load_unit"):
        kit.read_header(HEADER.replace("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,nf);"))


def test_header_with_two_operating_conditions():
    second = "  operating_conditions (case_ss) {\n    process : 1;\n    temperature : 125;\n    voltage : 1.08;\n  }\n"
    with pytest.raises(KitError, match="operating_conditions"):
        kit.read_header(HEADER.replace("  cell (case_inv)", second + "  cell (case_inv)"))


def test_header_operating_conditions_without_voltage():
    with pytest.raises(KitError, match="voltage"):
        kit.read_header(HEADER.replace("    voltage : 1.2;\n", ""))


def test_header_without_a_cell():
    with pytest.raises(KitError, match="no cell"):
        kit.read_header(HEADER[:HEADER.index("  cell (")] + "}\n")


def test_header_that_does_not_parse():
    with pytest.raises(KitError, match="parse"):
        kit.read_header(HEADER.replace("  operating_conditions (case_tt) {", "  operating_conditions (case_tt) {{"))


@pytest.mark.parametrize("name", ["tt", "ss", "ff"])
def test_shipped_header_matches_its_corner(name):
    corner = kit.corner(name)
    text = kit.stdcell_path("lib", corner.liberty + ".lib").read_text()
    header = kit.read_header(text, corner.vdd, corner.temp)
    assert header["operating_conditions"]["voltage"] == pytest.approx(corner.vdd)
    assert header["default_max_transition"] > 2.0


# STEP

def test_prepare_writes_netlists_and_cell_data(tmp_path):
    result = kit.prepare("tt", ["sg13g2_inv_1", "sg13g2_a21oi_2"], tmp_path)
    assert result == kit.load(tmp_path, "tt")
    inv = result["cells"]["sg13g2_inv_1"]
    assert inv["area"] == pytest.approx(1.44 * 3.78)
    assert inv["inputs"] == ["A"] and inv["outputs"] == ["Y"]
    netlist = Path(inv["netlist"])
    assert netlist.is_absolute() and netlist.parent == (tmp_path / "netlists").resolve()
    assert kit.parse_subckt(netlist.read_text(), "sg13g2_inv_1").ports == ["Y", "A", "VDD", "VSS"]
    assert result["header"]["nom_voltage"] == pytest.approx(1.2)
    assert json.loads((tmp_path / "tt.json").read_text())["corner"]["section"] == "mos_tt"


def test_prepare_unknown_corner(tmp_path):
    with pytest.raises(KitError, match="nokit"):
        kit.prepare("nokit", ["sg13g2_inv_1"], tmp_path)


def test_prepare_unknown_cell(tmp_path):
    with pytest.raises(KitError, match="sg13g2_nokit_1"):
        kit.prepare("tt", ["sg13g2_nokit_1"], tmp_path)


def test_prepare_without_the_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "empty"))
    with pytest.raises(KitError, match="missing"):
        kit.prepare("tt", ["sg13g2_inv_1"], tmp_path / "out")


def test_load_before_prepare(tmp_path):
    with pytest.raises(KitError, match="missing"):
        kit.load(tmp_path, "tt")
