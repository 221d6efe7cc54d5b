import pytest

from halo_rail import package
from halo_rail.package import PackageError


def test_ideal_supplies_sit_on_the_local_rails():
    assert package.supplies(1.2) == ["VDD vdd_i 0 1.2", "VSS vss_i 0 0"]


def test_package_puts_one_inductor_between_each_source_and_its_rail():
    lines = package.supplies(1.08, 2.0)
    assert lines == ["VDD vdd_p 0 1.08", "LVDD vdd_p vdd_i 2n", "VSS vss_p 0 0", "LVSS vss_i vss_p 2n"]
    assert package.inductors("\n".join(lines)) == {"vdd": pytest.approx(2e-9), "vss": pytest.approx(2e-9)}


def test_negative_inductance_fails():
    with pytest.raises(PackageError, match="-2 nH"):
        package.supplies(1.2, -2.0)


@pytest.mark.parametrize("dropped", ["LVDD", "LVSS"])
def test_deck_without_one_inductor_fails(dropped):
    deck = "\n".join(line for line in package.supplies(1.2, 2.0) if not line.startswith(dropped))
    with pytest.raises(PackageError, match="holds 0 inductors"):
        package.inductors(deck)


def test_deck_with_two_inductors_on_one_rail_fails():
    deck = "\n".join(package.supplies(1.2, 2.0) + ["LVSS2 vss_p vss_i 1n"])
    with pytest.raises(PackageError, match="holds 2 inductors between vss_i and vss_p"):
        package.inductors(deck)


def test_inductor_off_the_package_network_fails():
    deck = "\n".join(package.supplies(1.2, 2.0) + ["LX n_a vss_i 1n"])
    with pytest.raises(PackageError, match="line 5 is an inductor off the package network"):
        package.inductors(deck)


@pytest.mark.parametrize("value, match", [("two", "not a SPICE number"), (None, "without a value")])
def test_inductor_with_a_garbled_value_fails(value, match):
    lines = package.supplies(1.2, 2.0)
    lines[3] = "LVSS vss_i vss_p" + (f" {value}" if value else "")
    with pytest.raises(PackageError, match=match):
        package.inductors("\n".join(lines))


def test_inductors_read_the_unit_as_written():
    lines = package.supplies(1.2, 2.0)
    lines[1] = lines[1].replace("2n", "2u")
    assert package.inductors("\n".join(lines)) == {"vdd": pytest.approx(2e-6), "vss": pytest.approx(2e-9)}
